* Channel without its loops, each block on its own supply line
* The reference of benches/tcnl_open.sp: plain starving mirrors, TUNE tied to Y so that MC is the
* diode of the mirror, no amplifiers and no RY. Supplies split as in benches/psrr_loops.inc;
* vdd_amps feeds nothing here.

.include cells/rings.spice

* bias and converter
Xbias vdd_conv 0 ibias ibconv ibotaa ibotab bias
Xconv vdd_conv 0 inp inn ibconv ya yb vi_conv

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
