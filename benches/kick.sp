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

* plan: mid-scale through start-up, then three levels that put ring A at 98, 100 and 102 MHz,
* around twice the clock; each level is measured over its last tmeas, first with the clock
* running, then held low
* The window holds nine rising edges of ring B at its slowest level (15.3 MHz at ss_cold), two
* four-cycle groups for the wander. Ring B takes 0.2 us to settle after the step from mid-scale at
* ss_cold: after 0.1 us its first group still read 1.5% slow (run kick2_ss). The mid-scale window
* opens 0.88 us after the supply: from 0.58 us it still held the start-up's tail, 0.3 to 0.4% of
* four-cycle wander with the clock held (runs kick4_ss_cold, kick4_ff_hot).
.param tstart=1.5u tdwell=0.82u tmeas=0.62u nlevels=4 vfs=0.25 vcm=0.2 tedge=2n
.csparam main_stop={tstart+(nlevels-1)*tdwell} main_start={tstart} main_dwell={tdwell}
* The levels stay at mid-scale unless the probe sets them, so that a failed probe fails the post's
* test for a level near 100 MHz.
.param lev0=0 lev1=0 lev2=0 lev3=0

* The span moves with rsil, so 100 MHz lies at 0.54 FS at ff_hot, 0.82 FS at tt and 0.95 FS at
* ss_cold (run ci9, tcnl). A probe run first reads ring A at half and full scale, and the levels
* are set on the line through both.
.param probe_start=0.9u probe_dwell=0.35u probe_skip=0.2u probe_cycles=8
.param probe_low={0.5*vfs} probe_high={vfs}
.csparam probe_stop={probe_start+2*probe_dwell}
.csparam probe_from_low={probe_start+probe_skip}
.csparam probe_from_high={probe_start+probe_dwell+probe_skip}
.csparam probe_cycles={probe_cycles} probe_start={probe_start} probe_dwell={probe_dwell}
.csparam probe_low={probe_low} probe_high={probe_high} vfs={vfs}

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

* keep the plan: a reset evaluates the .csparam lines again
let tstop = main_stop
let tstart = main_start
let tdwell = main_dwell

* probe: ring A at half and at full scale
alterparam tstart = $&probe_start
alterparam tdwell = $&probe_dwell
alterparam lev1 = $&probe_low
alterparam lev2 = $&probe_high
alterparam lev3 = $&probe_high
reset
tran 0.5n $&probe_stop
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
meas tran probe_low_time trig ring_a val=0 rise=1 td=$&probe_from_low targ ring_a val=0 rise=$&probe_cycles td=$&probe_from_low
meas tran probe_high_time trig ring_a val=0 rise=1 td=$&probe_from_high targ ring_a val=0 rise=$&probe_cycles td=$&probe_from_high
let probe_low_mhz = (probe_cycles - 1) / probe_low_time / 1e6
let probe_high_mhz = (probe_cycles - 1) / probe_high_time / 1e6
print probe_low_mhz probe_high_mhz

* levels on the line through the probe, none beyond full scale
let slope = (probe_high - probe_low) / (probe_high_mhz - probe_low_mhz)
let level1 = probe_low + (98 - probe_low_mhz) * slope
let level2 = probe_low + (100 - probe_low_mhz) * slope
let level3 = probe_low + (102 - probe_low_mhz) * slope
if level3 > vfs
  let level3 = vfs
end
if level2 > vfs
  let level2 = vfs
end
if level1 > vfs
  let level1 = vfs
end
let level1_fs = level1 / vfs
let level2_fs = level2 / vfs
let level3_fs = level3 / vfs
print level1_fs level2_fs level3_fs
alterparam tstart = $&tstart
alterparam tdwell = $&tdwell
alterparam lev1 = $&level1
alterparam lev2 = $&level2
alterparam lev3 = $&level3
reset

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
