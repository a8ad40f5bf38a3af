* Supply rejection, reference without loops, ripple on the whole VDD
.param ripple_conv=1 ripple_amps=1 ripple_core=1
.include benches/psrr_plan.inc
.include benches/channel_open.inc
.end
