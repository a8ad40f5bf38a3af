* Ring modulation by the samplers
.include cells/channel.spice
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc

* Relative tolerance 1e-4: at the default 1e-3 the run stopped on a too small time step at a
* sampling-clock edge, and its scatter of a ring's frequency, 0.19% of span, is as large as the
* wander that the bench judges (Design failures, section Time-step stops).
.option reltol=1e-4

* plan: mid-scale through start-up, then three levels 2 MHz apart around the one that puts ring
* A at 100 MHz, twice the clock; each level is measured over its last tmeas, first with the clock
* running, then held low
.param tstart=1.2u tdwell=0.4u tmeas=0.3u nlevels=4 vfs=0.25 vcm=0.2 tedge=2n
* The window holds eight periods of ring B at its slowest level (35.6 MHz at tt, run s2/kick_tt),
* two four-cycle groups for the wander.
.csparam tstop={tstart+(nlevels-1)*tdwell}
.param lev0=0 lev1={0.77*vfs} lev2={0.82*vfs} lev3={0.87*vfs}

* differential input levels
Vinp inp_src 0 pwl(0 {vcm+lev0/2} {tstart} {vcm+lev0/2}
+ {tstart+tedge} {vcm+lev1/2} {tstart+tdwell} {vcm+lev1/2}
+ {tstart+tdwell+tedge} {vcm+lev2/2} {tstart+2*tdwell} {vcm+lev2/2}
+ {tstart+2*tdwell+tedge} {vcm+lev3/2})
Vinn inn_src 0 pwl(0 {vcm-lev0/2} {tstart} {vcm-lev0/2}
+ {tstart+tedge} {vcm-lev1/2} {tstart+tdwell} {vcm-lev1/2}
+ {tstart+tdwell+tedge} {vcm-lev2/2} {tstart+2*tdwell} {vcm-lev2/2}
+ {tstart+2*tdwell+tedge} {vcm-lev3/2})

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)

.control
set wr_singlescale
set wr_vecnames

* clock running
tran 0.5n $&tstop
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
wrdata kick_on.txt ring_a ring_b

* clock held low
alter @vclk[pulse] = [ 0 0 5n 200p 200p 9.8n 20n ]
tran 0.5n $&tstop
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
wrdata kick_off.txt ring_a ring_b
.endc
.end
