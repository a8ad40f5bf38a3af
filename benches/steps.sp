* Whole channel, eight DC steps
.include cells/channel.spice
.include cells/rings.spice
.include cells/sampler.spice
.include benches/sources.inc
.include benches/qload.inc
.include benches/samples.inc

* Relative tolerance 2e-4: with the samplers' kickback dummies the run at tt stopped at the default
* 1e-3 on a too small time step while the saffs regenerated at 345.7 ns, and ran through at 2e-4
* in about the same time (Design failures, section Samplers' kickback, fourth cut).
.option reltol=2e-4

* plan: the first level, start-up included, ends at tstart; each level lasts 28 samples
.param tstart=1.56u tdwell=560n nlevels=8 nsettle=12 nmean=16
.param vfs=0.25 vcm=0.2 tedge=2n
.param lev0={-vfs} lev1={-vfs*5/7} lev2={-vfs*3/7} lev3={-vfs/7}
.param lev4={vfs/7} lev5={vfs*3/7} lev6={vfs*5/7} lev7={vfs}

* differential input steps
Vinp inp_src 0 pwl(0 {vcm+lev0/2} {tstart} {vcm+lev0/2}
+ {tstart+tedge} {vcm+lev1/2} {tstart+tdwell} {vcm+lev1/2}
+ {tstart+tdwell+tedge} {vcm+lev2/2} {tstart+2*tdwell} {vcm+lev2/2}
+ {tstart+2*tdwell+tedge} {vcm+lev3/2} {tstart+3*tdwell} {vcm+lev3/2}
+ {tstart+3*tdwell+tedge} {vcm+lev4/2} {tstart+4*tdwell} {vcm+lev4/2}
+ {tstart+4*tdwell+tedge} {vcm+lev5/2} {tstart+5*tdwell} {vcm+lev5/2}
+ {tstart+5*tdwell+tedge} {vcm+lev6/2} {tstart+6*tdwell} {vcm+lev6/2}
+ {tstart+6*tdwell+tedge} {vcm+lev7/2})
Vinn inn_src 0 pwl(0 {vcm-lev0/2} {tstart} {vcm-lev0/2}
+ {tstart+tedge} {vcm-lev1/2} {tstart+tdwell} {vcm-lev1/2}
+ {tstart+tdwell+tedge} {vcm-lev2/2} {tstart+2*tdwell} {vcm-lev2/2}
+ {tstart+2*tdwell+tedge} {vcm-lev3/2} {tstart+3*tdwell} {vcm-lev3/2}
+ {tstart+3*tdwell+tedge} {vcm-lev4/2} {tstart+4*tdwell} {vcm-lev4/2}
+ {tstart+4*tdwell+tedge} {vcm-lev5/2} {tstart+5*tdwell} {vcm-lev5/2}
+ {tstart+5*tdwell+tedge} {vcm-lev6/2} {tstart+6*tdwell} {vcm-lev6/2}
+ {tstart+6*tdwell+tedge} {vcm-lev7/2})

* channel under test
Xdut vdd vddd 0 inp inn ibias clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 channel

.save i(vvdd) i(vvddd) v(vdd) v(vddd)

.tran 0.5n 5.48u

.control
run

* supply power over the steps, bias included, logic excluded
let supply_power = -(i(vvdd)*v(vdd) + i(vvddd)*v(vddd))
meas tran power_w avg supply_power from=1u to=5.48u
let power_mw = power_w*1e3
print power_mw
* sampler outputs on the run's own step grid, for the logic's replay
linearize v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
set wr_singlescale
set wr_vecnames
wrdata samples.txt v(clk) v(qa0) v(qa1) v(qa2) v(qa3) v(qa4) v(qa5) v(qa6) v(qa7) v(qa8) v(qa9) v(qa10) v(qb0) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10)
.endc
.end
