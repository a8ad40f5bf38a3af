* Ring phase sampler as the ring sees it, for the benches that judge the rings and loops
* The same ports as cells/sampler.spice. Each ring node and each count line drives the StrongARM
* front end of its saff (cells/saff_front.spice), clocked as in the channel, so the ring and its
* counter carry the samplers' real kickback. What the ring cannot see is left out: the set-reset
* latches and output buffers behind the isolating inverters (their gates stay as capacitors), which
* takes 264 devices of the 22 saffs out of a run. Steps, overrange, counter and pulse keep the whole
* sampler because they read its outputs.
.subckt sampler VDDD VSS CLK B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 C0 C0N C1 C1N D0 D0N D1 D1N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10

* ring nodes
Xnode0 VDDD VSS CLK B0 BN0 set0 reset0 saff_front
Xnode1 VDDD VSS CLK B1 BN1 set1 reset1 saff_front
Xnode2 VDDD VSS CLK B2 BN2 set2 reset2 saff_front
Xnode3 VDDD VSS CLK B3 BN3 set3 reset3 saff_front
Xnode4 VDDD VSS CLK B4 BN4 set4 reset4 saff_front
Xnode5 VDDD VSS CLK B5 BN5 set5 reset5 saff_front
Xnode6 VDDD VSS CLK B6 BN6 set6 reset6 saff_front

* the set-reset latch's two gates on each inverter output: 0.6 um PMOS and NMOS, scaled from the
* 1.95 fF that a 1.2 um input gate took while it evaluated (`make saff-cin` before the pair narrowed
* to 0.6 um and took its dummies); the latch itself did not change
Cset0 set0 VSS 1.8f
Cset1 set1 VSS 1.8f
Cset2 set2 VSS 1.8f
Cset3 set3 VSS 1.8f
Cset4 set4 VSS 1.8f
Cset5 set5 VSS 1.8f
Cset6 set6 VSS 1.8f
Creset0 reset0 VSS 1.8f
Creset1 reset1 VSS 1.8f
Creset2 reset2 VSS 1.8f
Creset3 reset3 VSS 1.8f
Creset4 reset4 VSS 1.8f
Creset5 reset5 VSS 1.8f
Creset6 reset6 VSS 1.8f

* round count and its half-cycle copy
Xcount0 VDDD VSS CLK C0 C0N set7 reset7 saff_front
Xcount1 VDDD VSS CLK C1 C1N set8 reset8 saff_front
Xdelayed0 VDDD VSS CLK D0 D0N set9 reset9 saff_front
Xdelayed1 VDDD VSS CLK D1 D1N set10 reset10 saff_front
Cset7 set7 VSS 1.8f
Cset8 set8 VSS 1.8f
Cset9 set9 VSS 1.8f
Cset10 set10 VSS 1.8f
Creset7 reset7 VSS 1.8f
Creset8 reset8 VSS 1.8f
Creset9 reset9 VSS 1.8f
Creset10 reset10 VSS 1.8f

* the outputs are not modelled: each is held at VSS so that a bench's output load stays defined
Rq0 Q0 VSS 1meg
Rq1 Q1 VSS 1meg
Rq2 Q2 VSS 1meg
Rq3 Q3 VSS 1meg
Rq4 Q4 VSS 1meg
Rq5 Q5 VSS 1meg
Rq6 Q6 VSS 1meg
Rq7 Q7 VSS 1meg
Rq8 Q8 VSS 1meg
Rq9 Q9 VSS 1meg
Rq10 Q10 VSS 1meg

* wire estimate as in cells/sampler.spice
CwCLK CLK VSS 4.6f
.ends sampler
