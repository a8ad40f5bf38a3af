* Model comparison run: bias, converter, both loops and the ring core together
* Included after the corner's header, the cells and the input sources Vinp and Vinn on inp_src and
* inn_src with tstop, which the model bench writes. The samplers are their input capacitance and
* the clock is held, so that no kickback beat scatters the frequencies. A 0 V source between each
* converter output and Y measures the converter's current.

* supply and bias current, ramped together
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Ibias vdd ibias pwl(0 0 {tramp} 10u)
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p

* charge amplifier output, 1 kohm rsil in series with each input
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* bias, converter, loops and ring core
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv yconva yconvb vi_conv
Vconva ya yconva 0
Vconvb yb yconvb 0
Xloopa vdd 0 ya vra tunea ibotaa loop_ota
Xloopb vdd 0 yb vrb tuneb ibotab loop_ota
Xcore vdd 0 tunea tuneb ya yb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* counters, sampler inputs and wires as in the channel
.include benches/counter_load.inc
.include benches/buffer_load.inc
Cw_ibconv ibconv 0 10f
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea tunea 0 10f
Cw_tuneb tuneb 0 10f

.option reltol=2e-4
.save v(ba0) v(ban0) v(bb0) v(bbn0) i(vconva) i(vconvb)
.tran 0.5n {tstop}

.control
run
let ring_a = v(ba0) - v(ban0)
let ring_b = v(bb0) - v(bbn0)
let conv_a = i(vconva)
let conv_b = i(vconvb)
set wr_singlescale
set wr_vecnames
wrdata channel_wave.txt ring_a ring_b conv_a conv_b
.endc
