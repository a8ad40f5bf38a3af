* Model block run: each ring with its loop over the current span
* Included after the corner's header, the cells and the bench currents Iin_a and Iin_b on ya and
* yb, which the model bench writes into the run's deck with tstop.
* A 0 V source between each copy device's drain and Y measures I_MC.

* supply and bias current, ramped together
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Ibias vdd ibias pwl(0 0 {tramp} 10u)
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Vconv_bias ibconv 0 {vdd/2}

* loops
Xloopa vdd 0 ya vra tunea ibotaa loop_ota
Xloopb vdd 0 yb vrb tuneb ibotab loop_ota

* ring core, copy currents measured
Vmca yca ya 0
Vmcb ycb yb 0
Xcore vdd 0 tunea tuneb yca ycb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* counters, sampler inputs and wires as in the channel
.include benches/counter_load.inc
.include benches/buffer_load.inc
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea tunea 0 10f
Cw_tuneb tuneb 0 10f

* Relative tolerance 2e-4 as in the tuning-curve bench, which found the simulator's scatter of a
* ring's frequency at 1e-3 too large for a curvature of a few tenths of a percent.
.option reltol=2e-4
.save v(ba0) v(ban0) v(bb0) v(bbn0) i(vmca) i(vmcb)
.tran 0.5n {tstop}

.control
run
let ring_a = v(ba0) - v(ban0)
let ring_b = v(bb0) - v(bbn0)
let copy_a = i(vmca)
let copy_b = i(vmcb)
set wr_singlescale
set wr_vecnames
wrdata rings_wave.txt ring_a ring_b copy_a copy_b
.endc
