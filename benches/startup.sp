* Start-up from two states
.include cells/channel.spice
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc

* mid-scale input
.param vcm=0.2
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}

* Relative tolerance 1e-4: at the default 1e-3 the simulator's own scatter moved the frequency
* over the last 0.3 us by 0.065% of span with the clock held low, against 0.001% at 1e-4 (runs
* noclk_tt, noclk4_tt; Design failures, section Start-up drift, fifth cut).
.option reltol=1e-4

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

* start state: TUNE as a share of the supply
.param tune0=0
.ic v(xdut.tunea)={tune0*vdd} v(xdut.tuneb)={tune0*vdd}

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)

.control
set wr_singlescale
set wr_vecnames

* every node at 0 V, supplies ramped over tramp
tran 0.5n 1.8u uic
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
wrdata startup_cold.txt ring_a ring_b

* supplies up at once, TUNE at VDD: the loop's dead state
alterparam tramp=1p
alterparam tune0=1
reset
tran 0.5n 1.8u uic
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
wrdata startup_dead.txt ring_a ring_b
.endc
.end
