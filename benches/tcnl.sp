* Tuning-curve nonlinearity, loops closed
.include cells/channel.spice
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc
.include benches/tcnl_windows.inc
.include benches/levels9.inc

* Relative tolerance 2e-4: at the default 1e-3 the run at tt stopped on a too small time step at a
* sampling-clock edge, and the simulator scattered a ring's four-cycle frequency by 0.19% of span.
* At 2e-4 the runs at tt, ss_cold and ff_hot ran through, and tt read the same nonlinearity as at
* 1e-4 in 17% less time (Design failures, section Time-step stops and bench cost, fourth cut).
.option reltol=2e-4

* channel under test, samplers clocked (the ring's view of them, benches/sampler_front.inc)
Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)
.tran 0.5n {tstop}

.control
run

* ring phase 0 as the samplers see it
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
set wr_singlescale
set wr_vecnames
wrdata tcnl_wave.txt ring_a ring_b
.endc
.end
