* Input-referred noise of converter and loops
.include cells/channel.spice
.include cells/rings.spice
.include cells/sampler.spice

* supplies, bias current, clock held low
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Ibias vdd ibias 10u
* source resistance and line of the bias generator, as in benches/sources.inc
Rbias_source vdd ibias 20meg
Cbias_line ibias 0 1p
Vclk clkin 0 0

* charge amplifier output, 1 kohm rsil in series with each input
.param vcm=0.2
Vinp inp_src 0 dc {vcm} ac 1
Vinn inn_src 0 dc {vcm}
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel
.include benches/qload.inc

* bench loads on the ring supplies
* A static ring draws I0 only with VR near 1 V at ss_cold, where the loop amplifier's input leaves
* its common-mode range and its output sits at the rail. 20 kohm from each VR carries most of I0,
* so the loops sit near the VR of the running rings. The counted terms act through MS and hardly
* depend on this load: 113.7 uV without it and 112.2 uV with it at tt (runs noise7_noload, noise7).
XRloada xdut.vra 0 0 rsil w=0.5u l=1428.6u
XRloadb xdut.vrb 0 0 rsil w=0.5u l=1428.6u

* ring supplies carry the ring current error of each loop
* The rings sit at their static equilibrium here, so their own devices' noise is not that of the
* oscillating ring; it belongs to jitter and is listed but not counted. Counted are the converter,
* the bias, the loop amplifiers and the core's starving and copy devices, which the post finds as
* the core's PMOS with the gate on TUNEA or TUNEB (scripts/noise_post.tcl).
* A 10 Gohm shunt on every node and Gear integration let the operating point converge at ss_cold,
* where the static rings otherwise stop gmin and source stepping; the shunts add 1.3 fA/rtHz.
.option method=gear rshunt=1e10

* Start the loops' operating point near a running ring's. With it tt, ss_cold, ff_hot and four of
* the five crossed corners find their point (runs noise7, crossed_noise7); ss_cold_passives (ss,
* 1.08 V, 0 C, highest rsil) does not: op finds one by source stepping, but the noise analysis's
* own operating point fails it, and its transient operating point stops on a too small step.
.nodeset v(xdut.vra)=0.5 v(xdut.vrb)=0.5 v(xdut.ya)=0.5 v(xdut.yb)=0.5 v(xdut.tunea)=0.49 v(xdut.tuneb)=0.49
.noise v(xdut.vra, xdut.vrb) vinp dec 20 1 1meg 1

.control
* operating point of the loops, against a loop sitting at a rail
op
print v(xdut.vra) v(xdut.vrb) v(xdut.ya) v(xdut.yb) v(xdut.tunea) v(xdut.tuneb)
run
setplot noise2
let vin_all_uv = inoise_total*1e6
print vin_all_uv
print all
.endc
.end
