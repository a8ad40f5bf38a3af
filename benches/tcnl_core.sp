* Tuning-curve nonlinearity of the drawn core alone
* Converter, loops and the ring core (extracted where signoff supplies its layout) with the
* counters and sampler loads of benches/core_load.inc: the core's own bends, without the samplers'
* kickback. The channel's tcnl bench runs the same levels with the samplers clocked.
* At the default relative tolerance (1e-3) with the 0.5 ns longest step the simulator's own error
* scattered a ring's four-cycle frequency near 105 MHz by 0.29 MHz (0.19% of span) and this bench
* resolved only 0.13 to 0.17% of span; at 1e-4 the scatter was 0.03 MHz and the resolution 0.02 to
* 0.03% (runs step1, step_rt, tcnl_fix1_tt, tcnl_acc_fix1_tt, tcnl_acc_fix1_ss_cold), at about three
* times the run time (12 to 15 minutes), which this short deck can afford.
.option reltol=1e-4
.include benches/sources.inc
.include benches/tcnl_windows.inc
.include benches/levels9.inc
.include benches/core_load.inc

* bias, converter and loops as in the channel
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya yb vi_conv
Xloopa vdd 0 ya vra tunea ibotaa loop_ota
Xloopb vdd 0 yb vrb tuneb ibotab loop_ota
Xcore vdd 0 tunea tuneb ya yb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* wire estimates between blocks, as in the channel level
Cw_ibias ibias 0 10f
Cw_ibconv ibconv 0 10f
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea tunea 0 10f
Cw_tuneb tuneb 0 10f

.save v(ba0) v(ban0) v(bb0) v(bbn0)
.tran 0.5n {tstop}

.control
run

* ring phase 0 as the samplers would see it
let ring_a = v(ba0) - v(ban0)
let ring_b = v(bb0) - v(bbn0)
set wr_singlescale
set wr_vecnames
wrdata tcnl_wave.txt ring_a ring_b
.endc
.end
