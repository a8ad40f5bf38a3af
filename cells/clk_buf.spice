* Sampling clock buffer
* Two tapered inverters, CLK in phase with CLKIN. The load is 22 saff clock pins (2.3 fF each),
* two sampler clock nets, the nets to the samplers and the logic's clock pin: under 100 fF.
.subckt clk_buf VDDD VSS CLKIN CLK

* first inverter
Xfirst_n middle CLKIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout 4 into second stage
Xfirst_p middle CLKIN VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice NMOS for mobility

* second inverter
Xsecond_n CLK middle VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fanout 4 into 100 fF
Xsecond_p CLK middle VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ edges 110 ps at tt

* wire estimates
Cwmiddle middle VSS 2.2f $ wire estimate
.ends clk_buf
