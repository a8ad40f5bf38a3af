* The cells of the noise run, cut down: a ring core as Magic extracts it, its fingers named by
* number, with the node order of the extracted netlist (X2 and X7 list their source first)
.subckt ring_core VDD VSS TUNEA TUNEB YA YB VRA VRB BA0 BAN0 BB0 BBN0
X0 VRA TUNEA VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X1 VRB rb1 BBN0 VDD sg13_lv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X2 VDD TUNEB YB VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X3 BAN0 ra0 VRA VDD sg13_lv_pmos ad=0.85p pd=5.68u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X4 YA TUNEA VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X5 VSS rb0 BBN0 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 rb0 VSS cap_cmim l=2.85u w=2.85u
X7 VDD TUNEB VRB VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X8 VRA
+ TUNEA VDD VDD sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
.ends
.subckt loop_ota VDD VSS Y VR OUT IB
XM3 OUT Y VSS VSS sg13_lv_nmos w=2u l=1u
Xmiller OUT n1 rppd w=0.5u l=5u
.ends
