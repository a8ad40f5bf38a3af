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

* plan: +FS from start-up, measured over tmeas, then -FS after tswitch; the whole plan twice, with
* the tones as they are and with every tone inverted (tonesign -1), so that the post can take the
* mean of both and even-order products and lines that do not follow the tones cancel
* Tones lie on odd multiples of 1 MHz, the bin of a 1 us window: each is orthogonal to the others,
* to the 50 MHz clock and to every second-order product of two tones (even multiples of 1 MHz),
* and no two add up to 50 MHz, where the clock would fold one onto the other. Each stays at least
* 0.3 MHz off every multiple of a quarter of either ring's frequency at both ends of the span at
* tt, ss_cold, ff_hot and ff_cold_low (the round-trip counter's lines); the post refuses a run where
* one lies within a quarter of a bin of such a line.
* Start-up 1 us: with 0.8 us the slow ring's loop at +FS at ss_cold read 2.3 degrees less at full
* tone amplitude than at half, 1.8 with 1 us, while its mirror at -FS agreed within 0.3. 0.3 us
* after the switch (0.4 us with 0.5 us windows) saves CPU time: what still drifts is the same in both
* runs and leaves the mean.
.param tfirst=1u tswitch=0.3u tmeas=1u vfs=0.25 vcm=0.2 vtone=1.5m itone=1u tonescale=1 tonesign=1
.csparam tstop={tfirst+tmeas+tswitch+tmeas}
.param vtone1=3meg vtone2=7meg vtone3=13meg vtone4=21meg vtone5=31meg
.param itone1=1meg itone2=5meg itone3=9meg itone4=17meg itone5=23meg itone6=35meg
.param va={tonesign*tonescale*vtone} ia={tonesign*tonescale*itone}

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

* loop A: voltage injection in series with the OTA output (Schroeder phases)
Vinj_a1 inj_a1 ota_a sin(0 {va} {vtone1} 0 0 0.0)
Vinj_a2 inj_a2 inj_a1 sin(0 {va} {vtone2} 0 0 288.0)
Vinj_a3 inj_a3 inj_a2 sin(0 {va} {vtone3} 0 0 144.0)
Vinj_a4 inj_a4 inj_a3 sin(0 {va} {vtone4} 0 0 288.0)
Vinj_a5 join_a inj_a4 sin(0 {va} {vtone5} 0 0 0.0)
* loop A: current injection at the same point
Iinj_a1 0 join_a sin(0 {ia} {itone1} 0 0 0.0)
Iinj_a2 0 join_a sin(0 {ia} {itone2} 0 0 300.0)
Iinj_a3 0 join_a sin(0 {ia} {itone3} 0 0 180.0)
Iinj_a4 0 join_a sin(0 {ia} {itone4} 0 0 0.0)
Iinj_a5 0 join_a sin(0 {ia} {itone5} 0 0 120.0)
Iinj_a6 0 join_a sin(0 {ia} {itone6} 0 0 180.0)
* loop A: ammeter into TUNE
Vsense_a join_a tunea 0

* loop B: voltage injection in series with the OTA output (Schroeder phases)
Vinj_b1 inj_b1 ota_b sin(0 {va} {vtone1} 0 0 0.0)
Vinj_b2 inj_b2 inj_b1 sin(0 {va} {vtone2} 0 0 288.0)
Vinj_b3 inj_b3 inj_b2 sin(0 {va} {vtone3} 0 0 144.0)
Vinj_b4 inj_b4 inj_b3 sin(0 {va} {vtone4} 0 0 288.0)
Vinj_b5 join_b inj_b4 sin(0 {va} {vtone5} 0 0 0.0)
* loop B: current injection at the same point
Iinj_b1 0 join_b sin(0 {ia} {itone1} 0 0 0.0)
Iinj_b2 0 join_b sin(0 {ia} {itone2} 0 0 300.0)
Iinj_b3 0 join_b sin(0 {ia} {itone3} 0 0 180.0)
Iinj_b4 0 join_b sin(0 {ia} {itone4} 0 0 0.0)
Iinj_b5 0 join_b sin(0 {ia} {itone5} 0 0 120.0)
Iinj_b6 0 join_b sin(0 {ia} {itone6} 0 0 180.0)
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

.save v(ota_a) v(join_a) i(vinj_a5) i(vsense_a) v(ota_b) v(join_b) i(vinj_b5) i(vsense_b) v(vra) v(vrb)
.save v(xrings.ba0) v(xrings.ban0) v(xrings.bb0) v(xrings.bbn0)
.save @n.xloopa.xinput_plus.nsg13_lv_nmos[vds] @n.xloopa.xinput_minus.nsg13_lv_nmos[vds]
.save @n.xloopa.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopa.xinput_minus.nsg13_lv_nmos[vdss]
.save @n.xloopb.xinput_plus.nsg13_lv_nmos[vds] @n.xloopb.xinput_minus.nsg13_lv_nmos[vds]
.save @n.xloopb.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_minus.nsg13_lv_nmos[vdss]
.csparam tpos0={tfirst} tpos1={tfirst+tmeas} tneg0={tfirst+tmeas+tswitch}

.control
set wr_singlescale
set wr_vecnames

* tones as they are
tran 0.5n $&tstop
wrdata loop_wave.txt v(ota_a) v(join_a) i(vinj_a5) i(vsense_a) v(ota_b) v(join_b) i(vinj_b5) i(vsense_b)
let ring_a = v(xrings.ba0) - v(xrings.ban0)
let ring_b = v(xrings.bb0) - v(xrings.bbn0)
wrdata loop_ring.txt ring_a ring_b

* ring supplies at each end
meas tran vra_pos avg v(vra) from=$&tpos0 to=$&tpos1
meas tran vrb_pos avg v(vrb) from=$&tpos0 to=$&tpos1
meas tran vra_neg avg v(vra) from=$&tneg0 to=$&tstop
meas tran vrb_neg avg v(vrb) from=$&tneg0 to=$&tstop

* input pair drain-source voltages and saturation voltages
wrdata loop_pair.txt @n.xloopa.xinput_plus.nsg13_lv_nmos[vds] @n.xloopa.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopa.xinput_minus.nsg13_lv_nmos[vds] @n.xloopa.xinput_minus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_plus.nsg13_lv_nmos[vds] @n.xloopb.xinput_plus.nsg13_lv_nmos[vdss] @n.xloopb.xinput_minus.nsg13_lv_nmos[vds] @n.xloopb.xinput_minus.nsg13_lv_nmos[vdss]

* every tone inverted
alterparam tonesign=-1
reset
tran 0.5n $&tstop
wrdata loop_wave_inverted.txt v(ota_a) v(join_a) i(vinj_a5) i(vsense_a) v(ota_b) v(join_b) i(vinj_b5) i(vsense_b)
.endc
.end
