* Loop gain of both loops at both ends of the span
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc

* plan: +FS from start-up, measured over tmeas, then -FS after tswitch; tones on a 2 MHz grid
.param tfirst=1u tswitch=0.4u tmeas=0.5u vfs=0.25 vcm=0.2 vtone=2m
.param tone1=2meg tone2=4meg tone3=6meg tone4=8meg tone5=10meg tone6=12meg tone7=14meg tone8=16meg tone9=18meg tone10=20meg tone11=24meg tone12=30meg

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

* voltage injection in series with each OTA output, Schroeder phases
Vinj_a1 inj_a1 ota_a sin(0 {vtone} {tone1} 0 0 0.0)
Vinj_a2 inj_a2 inj_a1 sin(0 {vtone} {tone2} 0 0 330.0)
Vinj_a3 inj_a3 inj_a2 sin(0 {vtone} {tone3} 0 0 270.0)
Vinj_a4 inj_a4 inj_a3 sin(0 {vtone} {tone4} 0 0 180.0)
Vinj_a5 inj_a5 inj_a4 sin(0 {vtone} {tone5} 0 0 60.0)
Vinj_a6 inj_a6 inj_a5 sin(0 {vtone} {tone6} 0 0 270.0)
Vinj_a7 inj_a7 inj_a6 sin(0 {vtone} {tone7} 0 0 90.0)
Vinj_a8 inj_a8 inj_a7 sin(0 {vtone} {tone8} 0 0 240.0)
Vinj_a9 inj_a9 inj_a8 sin(0 {vtone} {tone9} 0 0 0.0)
Vinj_a10 inj_a10 inj_a9 sin(0 {vtone} {tone10} 0 0 90.0)
Vinj_a11 inj_a11 inj_a10 sin(0 {vtone} {tone11} 0 0 150.0)
Vinj_a12 tunea inj_a11 sin(0 {vtone} {tone12} 0 0 180.0)
Vinj_b1 inj_b1 ota_b sin(0 {vtone} {tone1} 0 0 0.0)
Vinj_b2 inj_b2 inj_b1 sin(0 {vtone} {tone2} 0 0 330.0)
Vinj_b3 inj_b3 inj_b2 sin(0 {vtone} {tone3} 0 0 270.0)
Vinj_b4 inj_b4 inj_b3 sin(0 {vtone} {tone4} 0 0 180.0)
Vinj_b5 inj_b5 inj_b4 sin(0 {vtone} {tone5} 0 0 60.0)
Vinj_b6 inj_b6 inj_b5 sin(0 {vtone} {tone6} 0 0 270.0)
Vinj_b7 inj_b7 inj_b6 sin(0 {vtone} {tone7} 0 0 90.0)
Vinj_b8 inj_b8 inj_b7 sin(0 {vtone} {tone8} 0 0 240.0)
Vinj_b9 inj_b9 inj_b8 sin(0 {vtone} {tone9} 0 0 0.0)
Vinj_b10 inj_b10 inj_b9 sin(0 {vtone} {tone10} 0 0 90.0)
Vinj_b11 inj_b11 inj_b10 sin(0 {vtone} {tone11} 0 0 150.0)
Vinj_b12 tuneb inj_b11 sin(0 {vtone} {tone12} 0 0 180.0)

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

.save v(ota_a) v(tunea) v(ota_b) v(tuneb) v(vra) v(vrb)
.tran 0.5n 2.4u

.control
run
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(ota_a) v(tunea) v(ota_b) v(tuneb)

* ring supplies at each end
meas tran vra_pos avg v(vra) from=1u to=1.5u
meas tran vrb_pos avg v(vrb) from=1u to=1.5u
meas tran vra_neg avg v(vra) from=1.9u to=2.4u
meas tran vrb_neg avg v(vrb) from=1.9u to=2.4u
.endc
.end
