* Pulse energy against the DC transfer
.include cells/channel.spice
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc

* Relative tolerance 2e-4, as in the tuning-curve and loop decks: at the default 1e-3 the run at
* ss_cold stopped on a too small time step at 0.254 us during power-up (run ci6). At 2e-4 the runs at
* tt and ss_cold ran through in 8.2 and 8.9 CPU-minutes (runs pulse/rt2_pulse_tt, pulse/rt2_pulse_ss_cold).
.option reltol=2e-4

* plan: start-up at mid-scale, three DC levels at the pulse heights, back to -FS, then three pulses
* Each pulse rises from -FS in trise and returns linearly over tfall, as a shaped charge amplifier
* output does. The first two DC levels last tlevel and are measured over their last tmeasdc, the
* third (+FS, where ring B is slowest) lasts tlast and is measured over its last tmeaslast. The
* baseline at -FS is measured over the tpre before the first pulse, and each pulse's window lasts
* tperiod.
* The rings start at mid-scale: from 0 V at -FS ring A first ran 0.59 us after the supply at tt,
* inside the first level's window, which then read ring A 3% fast (run pulse/core_base_tt).
* Each level gets 120 ns to settle, 4.5 time constants of a 6 MHz loop.
.param tstart=0.7u tlevel=0.32u tmeasdc=0.2u tlast=0.57u tmeaslast=0.45u tbase=0.65u tpre=0.5u
.param tperiod=0.4u trise=5n tfall=200n tedge=2n vfs=0.25 vcm=0.2
.param h1=0.2 h2=0.6 h3=1.0
.param tback={tstart+2*tlevel+tlast} tfirst={tback+tbase}

* differential input, heights as a share of the range from -FS to +FS
Vinp inp_src 0 pwl(0 {vcm+(-vfs+0.5*2*vfs)/2}
+ {tstart} {vcm+(-vfs+0.5*2*vfs)/2}
+ {tstart+tedge} {vcm+(-vfs+h1*2*vfs)/2}
+ {tstart+tlevel} {vcm+(-vfs+h1*2*vfs)/2}
+ {tstart+tlevel+tedge} {vcm+(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel} {vcm+(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel+tedge} {vcm+(-vfs+h3*2*vfs)/2}
+ {tback} {vcm+(-vfs+h3*2*vfs)/2}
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
Vinn inn_src 0 pwl(0 {vcm-(-vfs+0.5*2*vfs)/2}
+ {tstart} {vcm-(-vfs+0.5*2*vfs)/2}
+ {tstart+tedge} {vcm-(-vfs+h1*2*vfs)/2}
+ {tstart+tlevel} {vcm-(-vfs+h1*2*vfs)/2}
+ {tstart+tlevel+tedge} {vcm-(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel} {vcm-(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel+tedge} {vcm-(-vfs+h3*2*vfs)/2}
+ {tback} {vcm-(-vfs+h3*2*vfs)/2}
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

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)
.tran 0.5n {tfirst+3*tperiod}

.control
run

let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt ring_a ring_b
.endc
.end
