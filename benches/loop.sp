* Loop gain of both loops at both ends of the span
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc

* Relative tolerance 1e-4: at the default 1e-3 the run at tt stopped on a too small time step at a
* sampling-clock edge during start-up (Design failures, section Time-step stops and bench cost,
* fourth cut); with the samplers' kickback dummies the run at ss_cold also stopped at 2e-4, at
* 252 ns of start-up, and ran through at 1e-4 (section Samplers' kickback, fourth cut).
.option reltol=1e-4

* plan: +FS from start-up, measured over tmeas, then -FS after tswitch
* Tones lie on the 2 MHz grid of a 0.5 us window, so each is orthogonal to the others and to
* the 50 MHz clock; voltage tones on multiples of 4 MHz, current tones between them.
.param tfirst=1u tswitch=0.4u tmeas=0.5u vfs=0.25 vcm=0.2 vtone=1.5m itone=1u
.param vtone1=4meg vtone2=8meg vtone3=12meg vtone4=16meg vtone5=20meg vtone6=24meg vtone7=28meg vtone8=32meg vtone9=36meg vtone10=40meg vtone11=44meg vtone12=56meg vtone13=60meg
.param itone1=2meg itone2=6meg itone3=10meg itone4=14meg itone5=18meg itone6=22meg itone7=26meg itone8=30meg itone9=34meg itone10=38meg itone11=42meg itone12=46meg itone13=54meg itone14=58meg itone15=62meg

* differential input at +FS, then -FS
Vinp inp_src 0 pwl(0 {vcm+vfs/2} {tfirst+tmeas} {vcm+vfs/2} {tfirst+tmeas+2n} {vcm-vfs/2})
Vinn inn_src 0 pwl(0 {vcm-vfs/2} {tfirst+tmeas} {vcm-vfs/2} {tfirst+tmeas+2n} {vcm+vfs/2})

* converter, bias and loops as in the channel, OTA outputs apart from TUNE
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya yb vi_conv
Xloopa vdd 0 ya vra ota_a ibotaa loop_ota
Xloopb vdd 0 yb vrb ota_b ibotab loop_ota
Xrings vdd vddd 0 tunea tuneb ya yb vra vrb clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 rings

* loop A: voltage injection in series with the OTA output
Vinj_a1 inj_a1 ota_a sin(0 {vtone} {vtone1} 0 0 0.0)
Vinj_a2 inj_a2 inj_a1 sin(0 {vtone} {vtone2} 0 0 346.2)
Vinj_a3 inj_a3 inj_a2 sin(0 {vtone} {vtone3} 0 0 304.6)
Vinj_a4 inj_a4 inj_a3 sin(0 {vtone} {vtone4} 0 0 235.4)
Vinj_a5 inj_a5 inj_a4 sin(0 {vtone} {vtone5} 0 0 138.5)
Vinj_a6 inj_a6 inj_a5 sin(0 {vtone} {vtone6} 0 0 13.8)
Vinj_a7 inj_a7 inj_a6 sin(0 {vtone} {vtone7} 0 0 221.5)
Vinj_a8 inj_a8 inj_a7 sin(0 {vtone} {vtone8} 0 0 41.5)
Vinj_a9 inj_a9 inj_a8 sin(0 {vtone} {vtone9} 0 0 193.8)
Vinj_a10 inj_a10 inj_a9 sin(0 {vtone} {vtone10} 0 0 318.5)
Vinj_a11 inj_a11 inj_a10 sin(0 {vtone} {vtone11} 0 0 55.4)
Vinj_a12 inj_a12 inj_a11 sin(0 {vtone} {vtone12} 0 0 124.6)
Vinj_a13 join_a inj_a12 sin(0 {vtone} {vtone13} 0 0 166.2)
* loop A: current injection at the same point
Iinj_a1 0 join_a sin(0 {itone} {itone1} 0 0 0.0)
Iinj_a2 0 join_a sin(0 {itone} {itone2} 0 0 348.0)
Iinj_a3 0 join_a sin(0 {itone} {itone3} 0 0 312.0)
Iinj_a4 0 join_a sin(0 {itone} {itone4} 0 0 252.0)
Iinj_a5 0 join_a sin(0 {itone} {itone5} 0 0 168.0)
Iinj_a6 0 join_a sin(0 {itone} {itone6} 0 0 60.0)
Iinj_a7 0 join_a sin(0 {itone} {itone7} 0 0 288.0)
Iinj_a8 0 join_a sin(0 {itone} {itone8} 0 0 132.0)
Iinj_a9 0 join_a sin(0 {itone} {itone9} 0 0 312.0)
Iinj_a10 0 join_a sin(0 {itone} {itone10} 0 0 108.0)
Iinj_a11 0 join_a sin(0 {itone} {itone11} 0 0 240.0)
Iinj_a12 0 join_a sin(0 {itone} {itone12} 0 0 348.0)
Iinj_a13 0 join_a sin(0 {itone} {itone13} 0 0 72.0)
Iinj_a14 0 join_a sin(0 {itone} {itone14} 0 0 132.0)
Iinj_a15 0 join_a sin(0 {itone} {itone15} 0 0 168.0)
* loop A: ammeter into TUNE
Vsense_a join_a tunea 0

* loop B: voltage injection in series with the OTA output
Vinj_b1 inj_b1 ota_b sin(0 {vtone} {vtone1} 0 0 0.0)
Vinj_b2 inj_b2 inj_b1 sin(0 {vtone} {vtone2} 0 0 346.2)
Vinj_b3 inj_b3 inj_b2 sin(0 {vtone} {vtone3} 0 0 304.6)
Vinj_b4 inj_b4 inj_b3 sin(0 {vtone} {vtone4} 0 0 235.4)
Vinj_b5 inj_b5 inj_b4 sin(0 {vtone} {vtone5} 0 0 138.5)
Vinj_b6 inj_b6 inj_b5 sin(0 {vtone} {vtone6} 0 0 13.8)
Vinj_b7 inj_b7 inj_b6 sin(0 {vtone} {vtone7} 0 0 221.5)
Vinj_b8 inj_b8 inj_b7 sin(0 {vtone} {vtone8} 0 0 41.5)
Vinj_b9 inj_b9 inj_b8 sin(0 {vtone} {vtone9} 0 0 193.8)
Vinj_b10 inj_b10 inj_b9 sin(0 {vtone} {vtone10} 0 0 318.5)
Vinj_b11 inj_b11 inj_b10 sin(0 {vtone} {vtone11} 0 0 55.4)
Vinj_b12 inj_b12 inj_b11 sin(0 {vtone} {vtone12} 0 0 124.6)
Vinj_b13 join_b inj_b12 sin(0 {vtone} {vtone13} 0 0 166.2)
* loop B: current injection at the same point
Iinj_b1 0 join_b sin(0 {itone} {itone1} 0 0 0.0)
Iinj_b2 0 join_b sin(0 {itone} {itone2} 0 0 348.0)
Iinj_b3 0 join_b sin(0 {itone} {itone3} 0 0 312.0)
Iinj_b4 0 join_b sin(0 {itone} {itone4} 0 0 252.0)
Iinj_b5 0 join_b sin(0 {itone} {itone5} 0 0 168.0)
Iinj_b6 0 join_b sin(0 {itone} {itone6} 0 0 60.0)
Iinj_b7 0 join_b sin(0 {itone} {itone7} 0 0 288.0)
Iinj_b8 0 join_b sin(0 {itone} {itone8} 0 0 132.0)
Iinj_b9 0 join_b sin(0 {itone} {itone9} 0 0 312.0)
Iinj_b10 0 join_b sin(0 {itone} {itone10} 0 0 108.0)
Iinj_b11 0 join_b sin(0 {itone} {itone11} 0 0 240.0)
Iinj_b12 0 join_b sin(0 {itone} {itone12} 0 0 348.0)
Iinj_b13 0 join_b sin(0 {itone} {itone13} 0 0 72.0)
Iinj_b14 0 join_b sin(0 {itone} {itone14} 0 0 132.0)
Iinj_b15 0 join_b sin(0 {itone} {itone15} 0 0 168.0)
* loop B: ammeter into TUNE
Vsense_b join_b tuneb 0

* wire estimates between blocks
Cw_ibconv ibconv 0 10f
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea tunea 0 10f
Cw_tuneb tuneb 0 10f

.save v(ota_a) v(join_a) i(vinj_a13) i(vsense_a) v(ota_b) v(join_b) i(vinj_b13) i(vsense_b) v(vra) v(vrb)
.save @n.xloopa.xinput_plus.nsg13_lv_nmos[vds] @n.xloopa.xinput_minus.nsg13_lv_nmos[vds]
.save @n.xloopa.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopa.xinput_minus.nsg13_lv_nmos[vdss]
.save @n.xloopb.xinput_plus.nsg13_lv_nmos[vds] @n.xloopb.xinput_minus.nsg13_lv_nmos[vds]
.save @n.xloopb.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_minus.nsg13_lv_nmos[vdss]
.tran 0.5n 2.4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(ota_a) v(join_a) i(vinj_a13) i(vsense_a) v(ota_b) v(join_b) i(vinj_b13) i(vsense_b)

* ring supplies at each end
meas tran vra_pos avg v(vra) from=1u to=1.5u
meas tran vrb_pos avg v(vrb) from=1u to=1.5u
meas tran vra_neg avg v(vra) from=1.9u to=2.4u
meas tran vrb_neg avg v(vrb) from=1.9u to=2.4u

* input pair drain-source voltages and saturation voltages
wrdata loop_pair.txt @n.xloopa.xinput_plus.nsg13_lv_nmos[vds] @n.xloopa.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopa.xinput_minus.nsg13_lv_nmos[vds] @n.xloopa.xinput_minus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_plus.nsg13_lv_nmos[vds] @n.xloopb.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_minus.nsg13_lv_nmos[vds] @n.xloopb.xinput_minus.nsg13_lv_nmos[vdss]
.endc
.end
