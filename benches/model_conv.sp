* Model block run: converter alone, DC sweep
* Included after the corner's header and the cells; as the converter bench, with each output held
* where the loop holds Y.

* supply and bias
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Vota_a ibotaa 0 {vdd/2}
Vota_b ibotab 0 {vdd/2}

* differential input around 0.2 V through the charge amplifier's 1 kohm
.param vcm=0.2 vy=0.6
Vd vd 0 0
Einp inp_src 0 vol='vcm+v(vd)/2'
Einn inn_src 0 vol='vcm-v(vd)/2'
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* outputs held near VR
Vya ya 0 {vy}
Vyb yb 0 {vy}
Xconv vdd 0 inp inn ibconv ya yb vi_conv
Cw_ibconv ibconv 0 10f

.control
* sweep to 1.1 full scale; each output's sunk current
dc Vd -0.275 0.275 0.005
let current_a = -i(vya)
let current_b = -i(vyb)
set wr_singlescale
set wr_vecnames
wrdata conv_sweep.txt current_a current_b
.endc
