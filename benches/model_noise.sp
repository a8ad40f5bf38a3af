* Model block run: input-referred noise of converter and loops
* Included after the corner's header and the cells, with lload. As the noise bench, but with the
* ring core and counters in place of the rings level and the sampler inputs as their capacitance,
* clock held; the blocks sit in xdut as in the channel, so that the noise bench's measurement
* reads the contributions.

* supplies and bias current
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p

* charge amplifier output, 1 kohm rsil in series with each input
.param vcm=0.2
Vinp inp_src 0 dc {vcm} ac 1
Vinn inn_src 0 dc {vcm}
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* bias, converter, loops and ring core with their loads
.subckt model_front vdd inp inn ibias
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya yb vi_conv
Xloopa vdd 0 ya vra tunea ibotaa loop_ota
Xloopb vdd 0 yb vrb tuneb ibotab loop_ota
Xcore vdd 0 tunea tuneb ya yb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core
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
.ends
Xdut vdd inp inn ibias model_front

* bench loads on the ring supplies, as in the noise bench
* The static rings draw little; a load from each VR carries most of the mid-scale current so that
* the loops sit near the VR of the running rings. The model bench sets its length lload so that
* it carries 87% of the converter's mid-scale current at 0.6 V, as the noise bench's 20 kohm does
* at tt (1428.6 um of 0.5 um rsil).
XRloada xdut.vra 0 0 rsil w=0.5u l={lload}
XRloadb xdut.vrb 0 0 rsil w=0.5u l={lload}

* Gear integration and a 10 Gohm shunt on every node, as in the noise bench, for the operating
* point of the static rings at ss_cold.
.option method=gear rshunt=1e10
.noise v(xdut.vra, xdut.vrb) vinp dec 20 1 1meg 1

.control
run
setplot noise2
print all
.endc
