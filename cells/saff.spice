* StrongARM sampling flip-flop
* PMOS-input StrongARM latch, precharged low, and a NAND set-reset latch with buffered outputs.
* The inputs swing 0..VR (VR 0.45 to 0.75 V), so near their crossing both sit at 0.22 to 0.38 V:
* an NMOS pair there would carry no current, a PMOS pair has VSG 0.7 to 1.1 V.
* Q = 1 if INP > INN at the rising edge of CLK, held until the next rising edge.
* Input offset only moves the sampling instant of a crossing by offset / slew, a few ps.
.subckt saff VDDD VSS CLK INP INN Q QN

* StrongARM latch and isolating inverters (cells/saff_front.spice)
Xfront VDDD VSS CLK INP INN set_bar reset_bar saff_front

* set-reset latch
* set_bar and reset_bar are high during reset: the latch holds
Xhold_p_set hold_p set_bar VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up, set
Xhold_p_keep hold_p hold_n VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up, hold
Xhold_p_top hold_p hold_n stack_p VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-down
Xhold_p_bottom stack_p set_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-down
Xhold_n_set hold_n reset_bar VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up, set
Xhold_n_keep hold_n hold_p VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ NAND pull-up, hold
Xhold_n_top hold_n hold_p stack_n VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-down
Xhold_n_bottom stack_n reset_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ series pull-down

* output buffers
Xq_n Q hold_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives 10 fF net
Xq_p Q hold_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 10 fF net
Xqn_n QN hold_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirrors hold_n load
Xqn_p QN hold_p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirrors hold_n load

* wire estimates
Cwstack_p stack_p VSS 1.6f $ wire estimate
Cwstack_n stack_n VSS 1.6f $ wire estimate
Cwhold_p hold_p VSS 3.1f $ wire estimate
Cwhold_n hold_n VSS 3.1f $ wire estimate
.ends saff
