* Round-trip counter settling at the ends of the span
.include cells/channel.spice
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc

* Relative tolerance 2e-4: with the samplers' kickback dummies the run at tt stopped at the default
* 1e-3 on a too small time step while the saffs regenerated at 345.7 ns, and ran through at 2e-4
* in about the same time (Design failures, section Samplers' kickback, fourth cut).
.option reltol=2e-4

* plan: -FS through start-up, then +FS, then 1.4 FS, which puts ring A above 1.1 times the top of
* the span; each level is measured over its last tmeas, after the loop's full-range transient
.param tstart=1.2u tdwell=0.4u tmeas=0.2u nlevels=3 vfs=0.25 vcm=0.2 tedge=2n
.param lev0={-vfs} lev1={vfs} lev2={1.4*vfs}

* the decoder's read windows: C from 6 steps after phase 0 rises, D from 6 after it falls
.param read_c_from=6 read_d_from=13

* differential input levels
Vinp inp_src 0 pwl(0 {vcm+lev0/2} {tstart} {vcm+lev0/2}
+ {tstart+tedge} {vcm+lev1/2} {tstart+tdwell} {vcm+lev1/2}
+ {tstart+tdwell+tedge} {vcm+lev2/2})
Vinn inn_src 0 pwl(0 {vcm-lev0/2} {tstart} {vcm-lev0/2}
+ {tstart+tedge} {vcm-lev1/2} {tstart+tdwell} {vcm-lev1/2}
+ {tstart+tdwell+tedge} {vcm-lev2/2})

Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save v(xdut.xrings.ba0) v(xdut.xrings.ban0) v(xdut.xrings.ca0) v(xdut.xrings.ca0n)
+ v(xdut.xrings.ca1) v(xdut.xrings.ca1n) v(xdut.xrings.da0) v(xdut.xrings.da0n)
+ v(xdut.xrings.da1) v(xdut.xrings.da1n)
+ v(xdut.xrings.bb0) v(xdut.xrings.bbn0) v(xdut.xrings.cb0) v(xdut.xrings.cb0n)
+ v(xdut.xrings.cb1) v(xdut.xrings.cb1n) v(xdut.xrings.db0) v(xdut.xrings.db0n)
+ v(xdut.xrings.db1) v(xdut.xrings.db1n)
.tran 0.5n 2.0u

.control
run

* phase 0 and each count bit against its complement, as the samplers compare them
let ring_a = v(xdut.xrings.ba0) - v(xdut.xrings.ban0)
let c0_a = v(xdut.xrings.ca0) - v(xdut.xrings.ca0n)
let c1_a = v(xdut.xrings.ca1) - v(xdut.xrings.ca1n)
let d0_a = v(xdut.xrings.da0) - v(xdut.xrings.da0n)
let d1_a = v(xdut.xrings.da1) - v(xdut.xrings.da1n)
let ring_b = v(xdut.xrings.bb0) - v(xdut.xrings.bbn0)
let c0_b = v(xdut.xrings.cb0) - v(xdut.xrings.cb0n)
let c1_b = v(xdut.xrings.cb1) - v(xdut.xrings.cb1n)
let d0_b = v(xdut.xrings.db0) - v(xdut.xrings.db0n)
let d1_b = v(xdut.xrings.db1) - v(xdut.xrings.db1n)
set wr_singlescale
set wr_vecnames
wrdata counter_wave.txt ring_a c0_a c1_a d0_a d1_a ring_b c0_b c1_b d0_b d1_b
.endc
.end
