* StrongARM front end of the sampling flip-flop
* PMOS-input StrongARM latch, precharged low, with the isolating inverters that the set-reset latch
* of cells/saff.spice hangs on. All that a ring node sees of a sampler is here: the input pair's
* gate and Miller charge and the inverters' gates; the latch behind the inverters does not reach it.
* SET_BAR falls if INP > INN at the rising edge of CLK, RESET_BAR falls otherwise; both are high
* during reset.
.subckt saff_front VDDD VSS CLK INP INN SET_BAR RESET_BAR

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
Xset_n SET_BAR out_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, threshold above common rise
Xset_p SET_BAR out_p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V
Xreset_n RESET_BAR out_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, threshold above common rise
Xreset_p RESET_BAR out_n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ threshold near 0.6 V

* wire estimates
Cwclock_bar clock_bar VSS 3.1f $ wire estimate
Cwtail tail VSS 1.9f $ wire estimate
Cwinner_p inner_p VSS 1.9f $ wire estimate
Cwinner_n inner_n VSS 1.9f $ wire estimate
Cwout_p out_p VSS 3.1f $ wire estimate
Cwout_n out_n VSS 3.1f $ wire estimate
Cwset_bar SET_BAR VSS 2.2f $ wire estimate
Cwreset_bar RESET_BAR VSS 2.2f $ wire estimate
.ends saff_front
