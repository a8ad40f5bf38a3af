* Over-range and recovery
.include cells/channel.spice
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc
.include benches/samples.inc

* plan: +2 FS from power-up, mid-scale, -2 FS, mid-scale
* The first phase includes start-up so that the run fits its time. Each over-range phase lasts
* until the starved ring's TUNE has reached the amplifier's upper limit, about 0.96 V at tt, which
* it approaches at under 10 mV per 100 ns once its ring has stopped. At ff_hot the converter still
* sinks about 4 uA at 2 FS, so the starved ring runs on at about 11 MHz, out of range, and the
* recovery leg restarts it once near 0.65 us, while that current rises after power-up. With phases
* of 0.9 and 0.55 us TUNE still rose by 10.9 and 11.6 mV in their last 100 ns at tt (run
* sp/overrange_tt2), so they last 1.1 and 0.75 us.
.param tplus=1.1u tminus=0.75u tmid=0.45u
.param vfs=0.25 vcm=0.2 tedge=2n
.param t1={tplus} t2={t1+tmid} t3={t2+tminus} tstop={t3+tmid}

* differential input: +2 FS, 0, -2 FS, 0
Vinp inp_src 0 pwl(0 {vcm+vfs} {t1} {vcm+vfs} {t1+tedge} {vcm} {t2} {vcm}
+ {t2+tedge} {vcm-vfs} {t3} {vcm-vfs} {t3+tedge} {vcm})
Vinn inn_src 0 pwl(0 {vcm-vfs} {t1} {vcm-vfs} {t1+tedge} {vcm} {t2} {vcm}
+ {t2+tedge} {vcm+vfs} {t3} {vcm+vfs} {t3+tedge} {vcm})

* channel under test
Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.bb0) v(xdut.xrings.bbn0)
+ v(xdut.tunea) v(xdut.tuneb) v(xdut.vra) v(xdut.vrb)
* Relative tolerance 2e-4: at the default 1e-3 the runs at tt and ss_cold stopped on a too small
* time step at a sampling-clock edge (run ci6); at 1e-4 the tt run took 33 minutes (Design failures,
* sections Time-step stops, and Over-range recovery, fourth cut).
.option reltol=2e-4
.tran 0.5n {tstop}

.control
run

* ring phase 0 as the samplers see it, loop outputs and ring supplies
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
let tune_a = v(xdut.tunea)
let tune_b = v(xdut.tuneb)
let vr_a = v(xdut.vra)
let vr_b = v(xdut.vrb)
set wr_singlescale
set wr_vecnames
wrdata overrange_wave.txt ring_a ring_b tune_a tune_b vr_a vr_b

* sampler outputs on the run's own step grid, for the logic's replay
linearize v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
wrdata samples.txt v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
.endc
.end
