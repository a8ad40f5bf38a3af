* StrongARM sampling flip-flop
* PMOS-input StrongARM latch, precharged low, and a NAND set-reset latch with buffered outputs.
* The inputs swing 0..VR (VR 0.45 to 0.75 V), so near their crossing both sit at 0.22 to 0.38 V:
* an NMOS pair there would carry no current, a PMOS pair has VSG 0.7 to 1.1 V.
* Q = 1 if INP > INN at the rising edge of CLK, held until the next rising edge.
* Input offset only moves the sampling instant of a crossing by offset / slew, a few ps.
.subckt saff VDDD VSS CLK INP INN Q QN

* local clock inverter
* evaluation while clock_bar is low, reset while it is high
Xclock_n clock_bar CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ CLK pin 2.3 fF
Xclock_p clock_bar CLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice NMOS, balanced edges

* tail switch
Xtail tail clock_bar VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1.7x pair, fast start

* input pair
Xinput_p inner_p INP tail VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 4.4 fF, budget 5 fF
Xinput_n inner_n INN tail VDDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 4.4 fF, budget 5 fF

* cross-coupled pair
Xupper_n out_n out_p inner_p VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as strong as pair
Xupper_p out_p out_n inner_n VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as strong as pair
Xlower_n out_n out_p VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 mV in 2 ns, ss_cold
Xlower_p out_p out_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 5 mV in 2 ns, ss_cold

* reset to ground
* inner nodes are reset too, so no decision is remembered
Xreset_inner_p inner_p clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears 5 fF in 10 ns
Xreset_inner_n inner_n clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears 5 fF in 10 ns
Xreset_out_p out_p clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears 8 fF in 10 ns
Xreset_out_n out_n clock_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ clears 8 fF in 10 ns

* isolating inverters
* a latch hung directly on out_p and out_n loads them by its state and the decision follows it
Xset_n set_bar out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, threshold above common rise
Xset_p set_bar out_p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V
Xreset_n reset_bar out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, threshold above common rise
Xreset_p reset_bar out_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V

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
Cwclock_bar clock_bar VSS 3.1f $ wire estimate
Cwtail tail VSS 1.9f $ wire estimate
Cwinner_p inner_p VSS 1.9f $ wire estimate
Cwinner_n inner_n VSS 1.9f $ wire estimate
Cwout_p out_p VSS 3.1f $ wire estimate
Cwout_n out_n VSS 3.1f $ wire estimate
Cwset_bar set_bar VSS 2.2f $ wire estimate
Cwreset_bar reset_bar VSS 2.2f $ wire estimate
Cwstack_p stack_p VSS 1.6f $ wire estimate
Cwstack_n stack_n VSS 1.6f $ wire estimate
Cwhold_p hold_p VSS 3.1f $ wire estimate
Cwhold_n hold_n VSS 3.1f $ wire estimate
.ends saff
