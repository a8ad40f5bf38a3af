* voltage to current converter
.subckt vi_conv VDD VSS INP INN IB IOUTA IOUTB

* bias diode
* About 15 pF of tail and source gates hang on this line. It starts at VDD after
* the supply ramp, so the reference must first slew it down and then settle it
* with the diode's gm: 40 uA does both in 0.7 us (0.03% of I0), where 20 uA
* left 0.1% after 1 us. The gate area stays, because it sets the flicker noise.
Xbias_diode IB IB VDD VDD sg13_lv_pmos w=80u l=4u ng=8 as=20.6p ad=15.2p ps=122.2u pd=83.04u $ 40 uA, eight 10u fingers

* tails
Xtail_a sa IB VDD VDD sg13_lv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ 80 uA keeps x = 21/80 = 0.26 at full scale
Xtail_b sb IB VDD VDD sg13_lv_pmos w=160u l=4u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u $ W/L 40 for Vdsat 0.2 V

* input pair, each in its own well
Xinput_n da INN sa sa sg13_lv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ weak inversion, 2/gm about 1 kohm of 12.7 kohm
Xinput_p db INP sb sb sg13_lv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ INP raises IOUTA through the B side

* degeneration, 10.8 kohm for m = 0.6 at tt
Xdegeneration0 sa degeneration1 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration1 degeneration1 degeneration2 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration2 degeneration2 degeneration3 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration3 degeneration3 degeneration4 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration4 degeneration4 degeneration5 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration5 degeneration5 degeneration6 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration6 degeneration6 degeneration7 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration7 degeneration7 degeneration8 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration8 degeneration8 degeneration9 VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt
Xdegeneration9 degeneration9 sb VSS rsil w=0.5u l=77u $ 1.08 kohm each; 10.8 kohm sets m = 0.6 at tt

* loads
Xload_a da da VSS VSS sg13_lv_nmos w=240u l=6u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u $ W/L 40 keeps da <= 0.29 V at ff_hot
Xload_b db db VSS VSS sg13_lv_nmos w=240u l=6u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u $ long L against flicker
Xmirror_a ma da VSS VSS sg13_lv_nmos w=240u l=6u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u $ 1:1
Xmirror_b mb db VSS VSS sg13_lv_nmos w=240u l=6u ng=12 as=51.6p ad=45.6p ps=285.16u pd=244.56u $ 1:1

* subtraction sources
* Subtract at the regulated mirror drains, not at da, because a sink on da sees
* its log-shaped swing and bends the transfer by 0.07%.
Xsubtract_a ma IB VDD VDD sg13_lv_pmos w=90u l=4u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u $ 45 uA leaves I0 = 35 uA
Xsubtract_b mb IB VDD VDD sg13_lv_pmos w=90u l=4u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u $ 45 uA leaves I0 = 35 uA

* output cascodes
Xcascode_a IOUTA ga ma VSS sg13_lv_nmos w=120u l=2u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u $ weak inversion, VGS < regulator swing
Xcascode_b IOUTB gb mb VSS sg13_lv_nmos w=120u l=2u ng=8 as=27.3p ad=22.8p ps=153.64u pd=123.04u $ weak inversion, VGS < regulator swing

* cascode regulators
* Each holds its mirror drain at the diode voltage, so the 1:1 copy holds over
* 0.45 to 0.8 V at the output; a plain mirror gave 78 kohm.
* A full-range rise in 5 ns moves Y by 0.2 V while the mirror's current steps.
* At 1 uA the regulator slewed, the cascode gate followed its drain and source,
* and the mirror drain fell 0.14 V below the diode, so output A lost 3% of the
* pulse's charge. The hold capacitor to the diode node divides that coupling and
* the 10 uA tail keeps the regulator out of slew. A faster regulator alone takes
* away the damping that the slow one gave Y near the loop's crossover (4 degrees
* of phase at 16 MHz with 8 uA); with the capacitor it stays within a degree.
Xregulator_tail_a regulator_common_a IB VDD VDD sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 10 uA, two 10 um fingers like the diode
Xregulator_sense_a regulator_mirror_a da regulator_common_a regulator_common_a sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pair, own well
Xregulator_feedback_a ga ma regulator_common_a regulator_common_a sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pair, own well
Xregulator_diode_a regulator_mirror_a regulator_mirror_a VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ load, ten 2 um fingers
Xregulator_load_a ga regulator_mirror_a VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ load, ten 2 um fingers
Xhold_a ga da cap_cmim w=26u l=26u $ 1 pF, several times the cascode gate's coupling to Y
Xregulator_tail_b regulator_common_b IB VDD VDD sg13_lv_pmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 10 uA, two 10 um fingers like the diode
Xregulator_sense_b regulator_mirror_b db regulator_common_b regulator_common_b sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pair, own well
Xregulator_feedback_b gb mb regulator_common_b regulator_common_b sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pair, own well
Xregulator_diode_b regulator_mirror_b regulator_mirror_b VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ load, ten 2 um fingers
Xregulator_load_b gb regulator_mirror_b VSS VSS sg13_lv_nmos w=20u l=4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ load, ten 2 um fingers
Xhold_b gb db cap_cmim w=26u l=26u $ 1 pF, several times the cascode gate's coupling to Y

Cwsa sa VSS 2.2f $ wire estimate
Cwsb sb VSS 2.2f $ wire estimate
Cwda da VSS 2.8f $ wire estimate
Cwdb db VSS 2.8f $ wire estimate
Cwma ma VSS 2.2f $ wire estimate
Cwmb mb VSS 2.2f $ wire estimate
Cwga ga VSS 1.9f $ wire estimate
Cwgb gb VSS 1.9f $ wire estimate
Cwregulator_common_a regulator_common_a VSS 1.9f $ wire estimate
Cwregulator_common_b regulator_common_b VSS 1.9f $ wire estimate
Cwregulator_mirror_a regulator_mirror_a VSS 2.2f $ wire estimate
Cwregulator_mirror_b regulator_mirror_b VSS 2.2f $ wire estimate
.ends
