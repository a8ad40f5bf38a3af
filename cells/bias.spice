* bias current tree
.subckt bias VDD VSS IBIAS IBCONV IBOTAA IBOTAB

* Cascode every copy: a plain mirror gave 8 to 12% too much current at the
* 0.5 to 0.9 V that the PMOS diodes downstream hold.
* VDD stays unconnected because every output is an NMOS sink.

* reference
Xdiode middle middle VSS VSS sg13_lv_nmos w=40u l=4u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 10 uA, ten 4u fingers so that one finger is exactly 1 uA
Xdiode_cascode IBIAS IBIAS middle VSS sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ weak inversion, compliance 0.4 V

* converter copy
Xconverter converter_middle middle VSS VSS sg13_lv_nmos w=160u l=4u ng=40 as=32.4p ad=31.2p ps=192.2u pd=183.6u $ 40 uA, four times the diode, for the converter's start-up
Xconverter_cascode IBCONV IBIAS converter_middle VSS sg13_lv_nmos w=80u l=1u ng=40 as=16.2p ad=15.6p ps=104.2u pd=95.6u $ cascode

* loop copies
Xloop_a loop_middle_a middle VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA, one finger
Xloop_cascode_a IBOTAA IBIAS loop_middle_a VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode
Xloop_b loop_middle_b middle VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA, one finger
Xloop_cascode_b IBOTAB IBIAS loop_middle_b VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode

Cwmiddle middle VSS 2.8f $ wire estimate
Cwconverter_middle converter_middle VSS 1.6f $ wire estimate
Cwloop_middle_a loop_middle_a VSS 1.6f $ wire estimate
Cwloop_middle_b loop_middle_b VSS 1.6f $ wire estimate
.ends
