* Tuning-curve nonlinearity of the drawn core alone
* The ring core (extracted where signoff supplies its layout) driven as the loops drive it, with
* ideal parts in place of the blocks that are not drawn: each ring's input current is an ideal
* sink on Y, I0 (1 + m x) for ring A and I0 (1 - m x) for ring B at input x of full scale; RY is an
* ideal 16 kohm between Y and VR; the loop amplifier is an ideal integrator from Y - VR to TUNE,
* clamped to the rails. The loop then holds MC's current equal to the sink, and the figure holds
* the core's own bends: its starving pair's match and the rings' frequency against current. The
* buffers carry the sampler inputs and wires (benches/buffer_load.inc) and phase 0 the counter's
* clock input, 16.4 um of 0.13 um gates, 27 fF as the sampler input's 1.95 fF on 1.2 x 0.13 um
* scales. The counters and their current from VR are not here, so the ring gets all of MS's
* current: with the converter's 34.6 uA and +-55% the rings ran from 44.1 to 130.9 MHz at tt (run
* sp/icore_tt). I0 = 25.8 uA and m = 0.645 aim at the channel's span at tt, 29.4 to 105.3 MHz
* (tuning-curve runs at tt), on the line through those two points; the rings then ran from 27.3
* to 106.9 MHz at tt (run core3).
* The relative tolerance is 1e-4: at 1e-3 with the 0.5 ns longest step the simulator scattered a
* ring's four-cycle frequency near 105 MHz by 0.29 MHz (0.19% of span), at 1e-4 by 0.03 MHz (runs
* step1, step_rt).
.option reltol=1e-4
.include benches/tcnl_windows.inc
.include benches/levels9.inc
.include benches/buffer_load.inc

* supply ramped from 0 V
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})

* input currents, ramped with the supply
.param i0=25.8u modulation=0.645
Bin_a ya 0 I = {i0} * (1 + {modulation} * (v(inp_src) - v(inn_src)) / {vfs}) * min(time / {tramp}, 1)
Bin_b yb 0 I = {i0} * (1 - {modulation} * (v(inp_src) - v(inn_src)) / {vfs}) * min(time / {tramp}, 1)

* sense resistors and ideal integrating amplifiers
* 40 uS into 1 pF and TUNE's own gate load (about 1.4 pF): unity loop gain near 11 MHz at the
* lowest ring current, where gm_MC RY is about 4. With 20 uS the slow ring still moved by 0.25 MHz
* between the halves of a window (run sp/icore_tt2).
.param rsense=16k gamp=40u
Rsense_a ya vra {rsense}
Rsense_b yb vrb {rsense}
Bamp_a 0 tunea I = {gamp} * (v(ya) - v(vra))
Bamp_b 0 tuneb I = {gamp} * (v(yb) - v(vrb))
Cint_a tunea 0 1p
Cint_b tuneb 0 1p
Rleak_a tunea 0 1g
Rleak_b tuneb 0 1g
.model rail d is=1e-15 n=1
Dlow_a 0 tunea rail
Dhigh_a tunea vdd rail
Dlow_b 0 tuneb rail
Dhigh_b tuneb vdd rail

* the core
Xcore vdd 0 tunea tuneb ya yb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* the counters' clock inputs on phase 0, and the wires between blocks as in the channel level
Cclock_a ba0 0 27f
Cclock_b bb0 0 27f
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
