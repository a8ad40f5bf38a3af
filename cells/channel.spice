* ADC channel top level
.subckt channel VDD VDDD VSS INP INN IBIAS CLKIN CLK QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10

* bias and converter
Xbias VDD VSS IBIAS ibconv ibotaa ibotab bias
Xconv VDD VSS INP INN ibconv ya yb vi_conv

* current loops
Xloopa VDD VSS ya vra tunea ibotaa loop_ota
Xloopb VDD VSS yb vrb tuneb ibotab loop_ota

* rings, counters and samplers
Xrings VDD VDDD VSS tunea tuneb ya yb vra vrb CLKIN CLK QA0 QA1 QA2 QA3 QA4 QA5 QA6 QA7 QA8 QA9 QA10
+ QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 rings

* wire estimates between blocks
Cw_ibias IBIAS VSS 10f
Cw_ibconv ibconv VSS 10f
Cw_ibotaa ibotaa VSS 10f
Cw_ibotab ibotab VSS 10f
Cw_ya ya VSS 10f
Cw_yb yb VSS 10f
Cw_vra vra VSS 10f
Cw_vrb vrb VSS 10f
Cw_tunea tunea VSS 10f
Cw_tuneb tuneb VSS 10f
.ends
