* Noise run deck as signoff writes it, cut down: the channel's hierarchy down to the ring core,
* with the cells in cells.spice. The model library is not read by the noise post.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include cells.spice
.subckt channel VDD VSS INP INN IBIAS
Xconv VDD VSS INP INN IBIAS ya yb vi_conv
Xloopa VDD VSS ya vra tunea IBIAS loop_ota
Xloopb VDD VSS yb vrb tuneb IBIAS loop_ota
Xrings VDD VSS tunea tuneb ya yb vra vrb rings
.ends
.subckt rings VDD VSS TUNEA TUNEB YA YB VRA VRB
Xcore VDD VSS TUNEA TUNEB YA YB VRA VRB ba0 ban0
+ bb0 bbn0 ring_core
.ends
Vvdd vdd 0 1.2
Xdut vdd 0 inp inn ibias channel
.control
* a control line is not a device
xrun
.endc
.end
