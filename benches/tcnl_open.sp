* Tuning-curve nonlinearity, reference without loops
* The closed bench (benches/tcnl.sp) with only the loops taken out (benches/channel_open.inc): the
* same converter, bias, rings, counters, clocked sampler front ends, clock, sources and tolerance.
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc
.include benches/tcnl_windows.inc
.include benches/levels9.inc
.include benches/channel_open.inc

* Relative tolerance 2e-4 as in benches/tcnl.sp, so that the loops are the only difference.
.option reltol=2e-4

* converter and bias on VDD, the core's supply through a probe
Vconv vdd_conv vdd 0
Vcore vdd_core vdd 0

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
