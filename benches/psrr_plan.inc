* Supply-rejection plan: sources, ripple, input levels and the rings' phases
* The deck sets ripple_conv, ripple_amps and ripple_core (1 puts the ripple on that block's supply,
* 0 keeps it clean) and includes the channel (benches/psrr_loops.inc or benches/channel_open.inc).
* The ripple's frequency ripple_hz comes from the run (signoff sim --at ripple_hz=1e6).
* The sampling clock is held low: the samplers' front ends sit in reset as the rings' load, and
* their kickback, whose beat with the rings would lie in the difference, stays out.
.include benches/sampler_front.inc
.include benches/qload.inc

* Relative tolerance 2e-4 as in the tuning-curve benches: the simulator's scatter of a four-cycle
* frequency stays under the tone.
.option reltol=2e-4

* plan: the rings start at +FS/2 with the ripple on from time 0; from tstart the tone is read over
* twindow, and tguard later, which holds each ring's next cycle at ss_cold, -FS and then +FS give
* the span, each settled for tsettle and read over tspan
.param tstart=0.8u twindow=2u tguard=50n tsettle=120n tedge=2n vdd_long=1.15
.param tspan_short=250n tspan_long=400n
.param tspan={vdd < vdd_long ? tspan_long : tspan_short}
.param vfs=0.25 vcm=0.2 ripple=10m level={vfs/2}
.param t0={tstart+twindow+tguard} t1={t0+tedge+tsettle+tspan} tstop={t1+tedge+tsettle+tspan}

* supplies ramped from 0 V; the ripple in series with each block's supply
.param tramp=20n
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvddd vddd 0 pwl(0 0 {tramp} {vddd})
Vripple_conv vdd_conv vdd sin(0 {ripple*ripple_conv} {ripple_hz})
Vripple_amps vdd_amps vdd sin(0 {ripple*ripple_amps} {ripple_hz})
Vripple_core vdd_core vdd sin(0 {ripple*ripple_core} {ripple_hz})

* bias current as in benches/sources.inc, its 20 Mohm source on the converter's supply
.param tbias=20n
Ibias vdd ibias pwl(0 0 {tbias} 10u)
Rbias_source vdd_conv ibias 20meg
Cbias_line ibias 0 1p

* charge amplifier output, 1 kohm rsil in series with each input
XRinp inp_src inp 0 rsil w=1u l=145.3u
XRinn inn_src inn 0 rsil w=1u l=145.3u

* sampling clock held low through its 50 ohm rsil
Vclk clk_src 0 0
XRclk clk_src clkin 0 rsil w=4u l=27.6u

* differential input: +FS/2, then -FS, then +FS
Vinp inp_src 0 pwl(0 {vcm+level/2} {t0} {vcm+level/2} {t0+tedge} {vcm-vfs/2} {t1} {vcm-vfs/2}
+ {t1+tedge} {vcm+vfs/2})
Vinn inn_src 0 pwl(0 {vcm-level/2} {t0} {vcm-level/2} {t0+tedge} {vcm+vfs/2} {t1} {vcm+vfs/2}
+ {t1+tedge} {vcm-vfs/2})

.save v(xrings.ba0) v(xrings.ban0) v(xrings.bb0) v(xrings.bbn0)
.tran 0.5n {tstop}

.control
run

* ring phase 0 as the samplers see it
let ring_a = v(xrings.ba0) - v(xrings.ban0)
let ring_b = v(xrings.bb0) - v(xrings.bbn0)
set wr_singlescale
set wr_vecnames
wrdata psrr_wave.txt ring_a ring_b
.endc
