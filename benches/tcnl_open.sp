* Tuning-curve nonlinearity, reference without loops
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc
.include benches/levels9.inc

* converter and bias as in the channel
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya_conv yb_conv vi_conv

* current probes between converter and mirrors
Vmirror_a ya ya_conv 0
Vmirror_b yb yb_conv 0

* plain starving mirrors: TUNE tied to Y, no RY, rings on their own supply source
Vcore vcore 0 {vdd}
Xrings vcore vddd 0 ya yb ya yb vra vrb clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 rings

* wire estimates between blocks
Cw_ibconv ibconv 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f

.save v(xrings.ba0) v(xrings.ban0) v(xrings.bb0) v(xrings.bbn0) i(vmirror_a) i(vmirror_b) i(vcore)
.tran 0.5n {tstop}

* mid-scale window for the gain
.csparam gain_from={t4+tedge+tsettle} gain_to={t5}

.control
run

* ring phase 0 as the samplers see it
let ring_a = v(xrings.ba0) - v(xrings.ban0)
let ring_b = v(xrings.bb0) - v(xrings.bbn0)
set wr_singlescale
set wr_vecnames
wrdata tcnl_wave.txt ring_a ring_b

* ring current per converter current at mid-scale
let mirror_sum = i(vmirror_a) + i(vmirror_b)
let ring_sum = -i(vcore) - mirror_sum
meas tran mirror_avg avg mirror_sum from=$&gain_from to=$&gain_to
meas tran ring_avg avg ring_sum from=$&gain_from to=$&gain_to
let gain = ring_avg/mirror_avg
print gain
.endc
.end
