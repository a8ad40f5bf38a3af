* Tuning-curve nonlinearity, reference without loops
* Converter, bias and the ring core with its counters, sampler inputs as capacitors
* (benches/buffer_load.inc, benches/counter_load.inc), and plain starving mirrors: TUNE tied to Y,
* so MC is the diode of the mirror and RY is absent. Without the samplers it holds no kickback.
.include benches/sources.inc
.include benches/tcnl_windows.inc
.include benches/levels9.inc
.include benches/buffer_load.inc
.include benches/counter_load.inc

* converter and bias as in the channel
Xbias vdd 0 ibias ibconv ibotaa ibotab bias
Xconv vdd 0 inp inn ibconv ya_conv yb_conv vi_conv

* current probes between converter and mirrors
Vmirror_a ya ya_conv 0
Vmirror_b yb yb_conv 0

* the core on its own supply source, which gives the ring current
Vcore vcore 0 {vdd}
Xcore vcore 0 ya yb ya yb vra vrb ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* wire estimates between blocks
Cw_ibias ibias 0 10f
Cw_ibconv ibconv 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f

.save v(ba0) v(ban0) v(bb0) v(bbn0) i(vmirror_a) i(vmirror_b) i(vcore)
.tran 0.5n {tstop}

* mid-scale window for the gain
.csparam gain_from={t4+tedge+tsettle} gain_to={t5}

.control
run

* ring phase 0 as the samplers would see it
let ring_a = v(ba0) - v(ban0)
let ring_b = v(bb0) - v(bbn0)
set wr_singlescale
set wr_vecnames
wrdata tcnl_wave.txt ring_a ring_b

* ring current per converter current at mid-scale
let mirror_sum = i(vmirror_a) + i(vmirror_b)
let ring_sum = -i(vcore) - mirror_sum
meas tran mirror_avg avg mirror_sum from=$&gain_from to=$&gain_to
meas tran ring_avg avg ring_sum from=$&gain_from to=$&gain_to
let gain = ring_avg/mirror_avg
print gain
.endc
.end
