* Supply rejection, loops closed, ripple on the loop amplifiers alone
.param ripple_conv=0 ripple_amps=1 ripple_core=0
.include benches/psrr_plan.inc
.include benches/psrr_loops.inc
.end
