* Noise run deck beside noise_run.log, cut down to the devices that the log lists: the ring core
* as the schematic names it (cells/ring_core.spice), one starving device and one ring device
.subckt ring_core VDD VSS TUNEA TUNEB YA YB VRA VRB
XMSA VRA TUNEA VDD VDD sg13_lv_pmos w=40u l=2u ng=8 ; starving device of ring A
XMRNA0 ba0 ra0 VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt rings VDD VSS TUNEA TUNEB YA YB VRA VRB
Xcore VDD VSS TUNEA TUNEB YA YB VRA VRB ring_core
.ends
.subckt channel VDD VSS INP INN
Xconv VDD VSS INP INN ya yb vi_conv
Xloopa VDD VSS ya vra tunea loop_ota
Xrings VDD VSS tunea tuneb ya yb vra vrb rings
.ends
Xdut vdd 0 inp inn channel
.end
