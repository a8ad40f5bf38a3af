* Supply rejection, loops closed, ripple on the converter and bias alone
.param ripple_conv=1 ripple_amps=0 ripple_core=0
.include benches/psrr_plan.inc
.include benches/psrr_loops.inc
.end
