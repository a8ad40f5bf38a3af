* Channel without its loops, the reference of the loops
* The nets and blocks of cells/channel.spice without the two loop amplifiers: plain starving
* mirrors, TUNE tied to Y so that MC is the diode of the mirror and MS its copy, no RY. The
* including deck gives the supply lines: vdd_conv (converter and bias) and vdd_core (the ring core)
* tied to VDD through current probes (benches/tcnl_open.sp) or each with its own ripple
* (benches/psrr_open.sp). Between converter and mirrors a current probe on each side.

.include cells/rings.spice

* bias and converter
Xbias vdd_conv 0 ibias ibconv ibotaa ibotab bias
Xconv vdd_conv 0 inp inn ibconv ya_conv yb_conv vi_conv

* current probes between converter and mirrors
Vmirror_a ya ya_conv 0
Vmirror_b yb yb_conv 0

* rings, counters and samplers, TUNE tied to Y
Xrings vdd_core vddd 0 ya yb ya yb vra vrb clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 rings

* wire estimates between blocks, as in the channel
Cw_ibias ibias 0 10f
Cw_ibconv ibconv 0 10f
Cw_ibotaa ibotaa 0 10f
Cw_ibotab ibotab 0 10f
Cw_ya ya 0 10f
Cw_yb yb 0 10f
Cw_vra vra 0 10f
Cw_vrb vrb 0 10f
Cw_tunea ya 0 10f
Cw_tuneb yb 0 10f
