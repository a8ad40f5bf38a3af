* Channel with its loops, each block on its own supply line
* The nets and blocks of cells/channel.spice with VDD split into vdd_conv (converter and bias),
* vdd_amps (the two loop amplifiers) and vdd_core (the ring core: starving devices, rings, buffers
* and their wells), so that a ripple can be put on one block's supply at a time. Counters sit on
* the rings' own supplies VRA and VRB, samplers and clock buffer on VDDD.

.include cells/rings.spice

* bias and converter
Xbias vdd_conv 0 ibias ibconv ibotaa ibotab bias
Xconv vdd_conv 0 inp inn ibconv ya yb vi_conv

* current loops
Xloopa vdd_amps 0 ya vra tunea ibotaa loop_ota
Xloopb vdd_amps 0 yb vrb tuneb ibotab loop_ota

* rings, counters and samplers
Xrings vdd_core vddd 0 tunea tuneb ya yb vra vrb clkin clk qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10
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
Cw_tunea tunea 0 10f
Cw_tuneb tuneb 0 10f
