* Rings, counters and samplers
.subckt rings VDD VDDD VSS TUNEA TUNEB YA YB VRA VRB CLKIN CLK QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10

* rings with their buffers
Xcore VDD VSS TUNEA TUNEB YA YB VRA VRB ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6 ring_core

* round-trip counters on each ring supply
Xcounta VRA VSS ba0 ca0 ca0n ca1 ca1n da0 da0n da1 da1n roundtrip
Xcountb VRB VSS bb0 cb0 cb0n cb1 cb1n db0 db0n db1 db1n roundtrip

* sampling clock and samplers
Xclock VDDD VSS CLKIN CLK clk_buf
Xsampa VDDD VSS CLK ba0 ba1 ba2 ba3 ba4 ba5 ba6 ban0 ban1 ban2 ban3 ban4 ban5 ban6
+ ca0 ca0n ca1 ca1n da0 da0n da1 da1n QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10 sampler
Xsampb VDDD VSS CLK bb0 bb1 bb2 bb3 bb4 bb5 bb6 bbn0 bbn1 bbn2 bbn3 bbn4 bbn5 bbn6
+ cb0 cb0n cb1 cb1n db0 db0n db1 db1n QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 sampler

* wire estimates between blocks
Cw_clk CLK VSS 10f
Cw_ba0 ba0 VSS 10f
Cw_ba1 ba1 VSS 10f
Cw_ba2 ba2 VSS 10f
Cw_ba3 ba3 VSS 10f
Cw_ba4 ba4 VSS 10f
Cw_ba5 ba5 VSS 10f
Cw_ba6 ba6 VSS 10f
Cw_ban0 ban0 VSS 10f
Cw_ban1 ban1 VSS 10f
Cw_ban2 ban2 VSS 10f
Cw_ban3 ban3 VSS 10f
Cw_ban4 ban4 VSS 10f
Cw_ban5 ban5 VSS 10f
Cw_ban6 ban6 VSS 10f
Cw_bb0 bb0 VSS 10f
Cw_bb1 bb1 VSS 10f
Cw_bb2 bb2 VSS 10f
Cw_bb3 bb3 VSS 10f
Cw_bb4 bb4 VSS 10f
Cw_bb5 bb5 VSS 10f
Cw_bb6 bb6 VSS 10f
Cw_bbn0 bbn0 VSS 10f
Cw_bbn1 bbn1 VSS 10f
Cw_bbn2 bbn2 VSS 10f
Cw_bbn3 bbn3 VSS 10f
Cw_bbn4 bbn4 VSS 10f
Cw_bbn5 bbn5 VSS 10f
Cw_bbn6 bbn6 VSS 10f
Cw_ca0 ca0 VSS 10f
Cw_ca0n ca0n VSS 10f
Cw_ca1 ca1 VSS 10f
Cw_ca1n ca1n VSS 10f
Cw_da0 da0 VSS 10f
Cw_da0n da0n VSS 10f
Cw_da1 da1 VSS 10f
Cw_da1n da1n VSS 10f
Cw_cb0 cb0 VSS 10f
Cw_cb0n cb0n VSS 10f
Cw_cb1 cb1 VSS 10f
Cw_cb1n cb1n VSS 10f
Cw_db0 db0 VSS 10f
Cw_db0n db0n VSS 10f
Cw_db1 db1 VSS 10f
Cw_db1n db1n VSS 10f
.ends
