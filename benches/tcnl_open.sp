* Tuning-curve nonlinearity, reference without loops
* The closed bench (benches/tcnl.sp) with only the loops taken out: the same converter, bias, rings,
* counters, clocked sampler front ends, clock, sources and tolerance, and plain starving mirrors.
* TUNE is tied to Y, so MC is the diode of the mirror and MS its copy; RY and the amplifiers are
* absent. cells/channel.spice stays the product, so the channel without its two amplifiers is
* written here.
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc
.include benches/tcnl_windows.inc
.include benches/levels9.inc

* Relative tolerance 2e-4 as in benches/tcnl.sp, so that the loops are the only difference.
.option reltol=2e-4

* bias and converter as in the channel
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya_conv yb_conv vi_conv

* current probes between converter and mirrors
Vmirror_a ya ya_conv 0
Vmirror_b yb yb_conv 0

* rings, counters and samplers, TUNE tied to Y; the core's supply through a probe
Vcore vcore vdd 0
Xrings vcore vddd 0 ya yb ya yb vra vrb clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 rings

* wire estimates between blocks, as in the channel
Cw_ibias ibias 0 10f
Cw_ibconv ibconv 0 10f
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea ya 0 10f
Cw_tuneb yb 0 10f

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

* ring current per converter current at mid-scale: MS against its diode MC
let mirror_sum = i(vmirror_a) + i(vmirror_b)
let ring_sum = -i(vcore) - mirror_sum
meas tran mirror_avg avg mirror_sum from=$&gain_from to=$&gain_to
meas tran ring_avg avg ring_sum from=$&gain_from to=$&gain_to
let gain = ring_avg/mirror_avg
print gain
.endc
.end
