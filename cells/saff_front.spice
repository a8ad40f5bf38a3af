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
Xtail tail clock_bar VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 3.3x pair, fast start

* input pair
* Half the earlier 1.2 um: the pair's gate charge, which a ring buffer returns to VR at every
* rising clock edge, halves (1.29 to 0.63 fC at tt, benches/saff_edge.sp); clock to Q for 10 uV at
* ss_cold grows from 3.06 to 3.64 ns with the dummies, inside the 10 ns evaluation half-period.
Xinput_p inner_p INP tail VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1.40 fF in reset, 1.48 fF evaluating, with its dummy (make saff-cin); budget 5 fF
Xinput_n inner_n INN tail VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 1.40 fF in reset, 1.48 fF evaluating, with its dummy (make saff-cin); budget 5 fF

* kickback dummies
* Source and drain on clock_bar, well on VDDD: the channel is on in reset and off in evaluation,
* opposite to the input pair, so at each clock edge a dummy's gate charge moves the other way to its
* input device's. 0.5 um leaves -0.13 to +0.09 fC per rising edge into VR over tt, ss_cold and
* ff_hot; 0.45 um leaves up to +0.16 fC (ff_hot), 0.55 um and the 0.6 um of the first trial up to
* -0.18 fC (ss_cold) (benches/saff_edge.sp).
Xdummy_p clock_bar INP clock_bar VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cancels input_p's edge charge
Xdummy_n clock_bar INN clock_bar VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cancels input_n's edge charge

* cross-coupled pair
Xupper_n out_n out_p inner_p VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.7x pair, regenerates at once
Xupper_p out_p out_n inner_n VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1.7x pair, regenerates at once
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
