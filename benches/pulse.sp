* Pulse energy against the DC transfer
.include cells/channel.spice
.include cells/rings.spice
.include benches/sampler_front.inc
.include benches/sources.inc
.include benches/qload.inc

* plan: start-up at -FS, three DC levels at the pulse heights, back to -FS, then three pulses
* Each pulse rises from -FS in trise and returns linearly over tfall, as a shaped charge amplifier
* output does; each DC level lasts tlevel and is measured over its last tmeasdc. The baseline at
* -FS is measured over the tpre before the first pulse, and each pulse's window lasts tperiod.
.param tstart=0.5u tlevel=0.28u tmeasdc=0.2u tbase=0.55u tpre=0.45u tperiod=0.4u
.param trise=5n tfall=200n tedge=2n vfs=0.25 vcm=0.2
.param h1=0.2 h2=0.6 h3=1.0

* differential input, heights as a share of the range from -FS to +FS
Vinp inp_src 0 pwl(0 {vcm+(-vfs)/2}
+ {tstart} {vcm+(-vfs)/2}
+ {tstart+0*tlevel+tedge} {vcm+(-vfs+h1*2*vfs)/2}
+ {tstart+1*tlevel} {vcm+(-vfs+h1*2*vfs)/2}
+ {tstart+1*tlevel+tedge} {vcm+(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel} {vcm+(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel+tedge} {vcm+(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel} {vcm+(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel+tedge} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod+trise} {vcm+(-vfs+h1*2*vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod+trise+tfall} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod+trise} {vcm+(-vfs+h2*2*vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod+trise+tfall} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod} {vcm+(-vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod+trise} {vcm+(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod+trise+tfall} {vcm+(-vfs)/2})
Vinn inn_src 0 pwl(0 {vcm-(-vfs)/2}
+ {tstart} {vcm-(-vfs)/2}
+ {tstart+0*tlevel+tedge} {vcm-(-vfs+h1*2*vfs)/2}
+ {tstart+1*tlevel} {vcm-(-vfs+h1*2*vfs)/2}
+ {tstart+1*tlevel+tedge} {vcm-(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel} {vcm-(-vfs+h2*2*vfs)/2}
+ {tstart+2*tlevel+tedge} {vcm-(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel} {vcm-(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel+tedge} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod+trise} {vcm-(-vfs+h1*2*vfs)/2}
+ {tstart+3*tlevel+tbase+0*tperiod+trise+tfall} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod+trise} {vcm-(-vfs+h2*2*vfs)/2}
+ {tstart+3*tlevel+tbase+1*tperiod+trise+tfall} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod} {vcm-(-vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod+trise} {vcm-(-vfs+h3*2*vfs)/2}
+ {tstart+3*tlevel+tbase+2*tperiod+trise+tfall} {vcm-(-vfs)/2})

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)
.tran 0.5n 3.09u

.control
run

let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt ring_a ring_b
.endc
.end
