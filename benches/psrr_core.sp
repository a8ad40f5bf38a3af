* Supply rejection, loops closed, ripple on the ring core alone
.param ripple_conv=0 ripple_amps=0 ripple_core=1
.include benches/psrr_plan.inc
.include benches/psrr_loops.inc
.end
