* Pulse energy through the logic against the DC transfer
.include cells/channel.spice
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc
.include benches/samples.inc

* Relative tolerance 2e-4, as in the steps and over-range decks: at the default 1e-3 the run at
* ss_cold stopped on a too small time step at 0.254 us during power-up (run ci6).
.option reltol=2e-4

* plan: start-up at mid-scale, then the middle height, DC levels at the top and the bottom height,
* -FS, three pulses
* The input holds mid-scale until tmid, before the rings run: from 0.6 of the range at once the run
* at ss_cold stopped on a too small time step at node ibias at 188 ns (run pz2_ss_cold), a rare
* stop of the numerics (Design failures, section Time-step stops and bench cost, fourth cut) that
* the same deck passes from mid-scale. The rings run by 0.42 us at tt and 0.52 us at ss_cold at 0.6
* of the range (runs pz1_tt, pz1_ss_cold); ring B still moved by 1.7%
* between 0.45 and 0.6 us (run pz1_tt), so the start-up level is read over 0.55 to 0.7 us. From
* 0 V at -FS ring A first ran 0.59 us after the supply at tt (run pulse/core_base_tt). Each later
* level settles for 120 ns (4.5 time constants of a 6 MHz loop) and is read from the rings'
* phase-0 crossings over its last tmeas*, which hold three crossings or more of the slowest ring
* there at ss_cold (near 15 MHz); the baseline before the pulses holds five, one whole group of
* the round-trip counter's four-cycle pattern. Each pulse rises from -FS in trise and returns
* linearly over tfall, as a shaped charge amplifier output does; after tsettle the rest of tperiod
* is flat -FS, over which the post averages the logic's sum: the logic reads a ring in steps of a
* fourteenth of a cycle, and five samples a side take that to about 0.15% of the largest pulse
* while both rings run fast at -FS; a ring near 15 MHz there (ss_cold) shows under half of the
* round-trip counter's four-cycle pattern in a flat, and the bench then resolves about 0.5%
* (tests/pulse.test.tcl).
* What the loops have not settled by then is in proportion to the pulse and leaves with the
* two-point correction.
* The whole channel with its samplers ran 2.55 us in 12.0 CPU-minutes at tt (run pz1_tt); this
* plan of 2.83 us took 15.2 at tt (run pz2_tt), over the 12 a corner, for the flats above.
.param tmid=0.3u tup=0.7u tmeasup=0.15u ttop=0.38u tmeastop=0.26u tlow=0.25u tmeaslow=0.13u
.param tbase=0.45u tpre=0.33u tperiod=0.35u trise=5n tfall=200n tsettle=40n tedge=2n
.param vfs=0.25 vcm=0.2 h1=0.2 h2=0.6 h3=1.0
.param tback={tup+ttop+tlow} tfirst={tback+tbase} tstop={tfirst+3*tperiod}

* differential input, heights as a share of the range from -FS to +FS
Vinp inp_src 0 pwl(0 {vcm} {tmid} {vcm} {tmid+tedge} {vcm+(-vfs+h2*2*vfs)/2}
+ {tup} {vcm+(-vfs+h2*2*vfs)/2}
+ {tup+tedge} {vcm+(-vfs+h3*2*vfs)/2}
+ {tup+ttop} {vcm+(-vfs+h3*2*vfs)/2}
+ {tup+ttop+tedge} {vcm+(-vfs+h1*2*vfs)/2}
+ {tback} {vcm+(-vfs+h1*2*vfs)/2}
+ {tback+tedge} {vcm+(-vfs)/2}
+ {tfirst+0*tperiod} {vcm+(-vfs)/2}
+ {tfirst+0*tperiod+trise} {vcm+(-vfs+h1*2*vfs)/2}
+ {tfirst+0*tperiod+trise+tfall} {vcm+(-vfs)/2}
+ {tfirst+1*tperiod} {vcm+(-vfs)/2}
+ {tfirst+1*tperiod+trise} {vcm+(-vfs+h2*2*vfs)/2}
+ {tfirst+1*tperiod+trise+tfall} {vcm+(-vfs)/2}
+ {tfirst+2*tperiod} {vcm+(-vfs)/2}
+ {tfirst+2*tperiod+trise} {vcm+(-vfs+h3*2*vfs)/2}
+ {tfirst+2*tperiod+trise+tfall} {vcm+(-vfs)/2})
Vinn inn_src 0 pwl(0 {vcm} {tmid} {vcm} {tmid+tedge} {vcm-(-vfs+h2*2*vfs)/2}
+ {tup} {vcm-(-vfs+h2*2*vfs)/2}
+ {tup+tedge} {vcm-(-vfs+h3*2*vfs)/2}
+ {tup+ttop} {vcm-(-vfs+h3*2*vfs)/2}
+ {tup+ttop+tedge} {vcm-(-vfs+h1*2*vfs)/2}
+ {tback} {vcm-(-vfs+h1*2*vfs)/2}
+ {tback+tedge} {vcm-(-vfs)/2}
+ {tfirst+0*tperiod} {vcm-(-vfs)/2}
+ {tfirst+0*tperiod+trise} {vcm-(-vfs+h1*2*vfs)/2}
+ {tfirst+0*tperiod+trise+tfall} {vcm-(-vfs)/2}
+ {tfirst+1*tperiod} {vcm-(-vfs)/2}
+ {tfirst+1*tperiod+trise} {vcm-(-vfs+h2*2*vfs)/2}
+ {tfirst+1*tperiod+trise+tfall} {vcm-(-vfs)/2}
+ {tfirst+2*tperiod} {vcm-(-vfs)/2}
+ {tfirst+2*tperiod+trise} {vcm-(-vfs+h3*2*vfs)/2}
+ {tfirst+2*tperiod+trise+tfall} {vcm-(-vfs)/2})

* channel under test
Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

* recovery detector probe: a loop amplifier of its own, on its own supply and a 1 uA reference
* as the bias tree gives each loop, with Y and VR tied and swept after the transient. It shares
* no node with the channel.
Vprobe_vdd probe_vdd 0 {vdd}
Iprobe_ib probe_ib 0 1u
Vprobe_vr probe_vr 0 0.6
Xprobe probe_vdd 0 probe_vr probe_vr probe_out probe_ib loop_ota

* ring phase 0 for the edge counts, ring supplies for the detector margin, the probe's detector
.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)
+ v(xdut.vra) v(xdut.vrb) v(probe_vdd) v(probe_vr) v(xprobe.detect)

.tran 0.5n {tstop}

.control
run

* ring phase 0 as the samplers see it, and the ring supplies
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
let vr_a = v(xdut.vra)
let vr_b = v(xdut.vrb)
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt ring_a ring_b vr_a vr_b

* sampler outputs on the run's own step grid, for the logic's replay
linearize v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
wrdata samples.txt v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)

* detector trip: the probe's VR swept at the corner, 1 mV steps
dc vprobe_vr 0.1 0.8 1m
let probe_vr = v(probe_vr)
let probe_detect = v(xprobe.detect)
let probe_supply = v(probe_vdd)
wrdata detector_sweep.txt probe_vr probe_detect probe_supply
.endc
.end
