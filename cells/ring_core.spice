* Ring core: two starved rings
* Per ring: starving PMOS MS and its copy MC (k = 1), a 7-stage ring on VR, a buffer pair per
* stage and a decap. Frequency f = I / (C VR) with C the charge per volt of one cycle.
.subckt ring_core VDD VSS TUNEA TUNEB YA YB VRA VRB BA0 BA1 BA2 BA3 BA4 BA5 BA6 BAN0 BAN1 BAN2 BAN3 BAN4 BAN5 BAN6
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BBN0 BBN1 BBN2 BBN3 BBN4 BBN5 BBN6
* The ring and buffer PMOS wells sit on VDD, not on VR: the reverse body bias raises |Vth|,
* so VR climbs less with current and f(I) bends less.
* ring A supply pair
XMSA VRA TUNEA VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u ; 80 um2 against flicker, 57 uA saturated at VSD 0.33 V at ss_cold
XMCA YA TUNEA VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u ; equal to MS, k = 1
* ring A stages
XMRNA0 ra1 ra0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA0 ra1 ra0 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA1 ra2 ra1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA1 ra2 ra1 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA2 ra3 ra2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA2 ra3 ra2 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA3 ra4 ra3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA3 ra4 ra3 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA4 ra5 ra4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA4 ra5 ra4 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA5 ra6 ra5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA5 ra6 ra5 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNA6 ra0 ra6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPA6 ra0 ra6 VRA VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
* ring A node capacitors
XCRA0 ra0 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA1 ra1 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA2 ra2 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA3 ra3 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA4 ra4 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA5 ra5 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRA6 ra6 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
* ring A output buffers
XMBNAN0 BAN0 ra0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN0 BAN0 ra0 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA0 BA0 BAN0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA0 BA0 BAN0 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN1 BAN1 ra1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN1 BAN1 ra1 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA1 BA1 BAN1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA1 BA1 BAN1 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN2 BAN2 ra2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN2 BAN2 ra2 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA2 BA2 BAN2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA2 BA2 BAN2 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN3 BAN3 ra3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN3 BAN3 ra3 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA3 BA3 BAN3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA3 BA3 BAN3 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN4 BAN4 ra4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN4 BAN4 ra4 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA4 BA4 BAN4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA4 BA4 BAN4 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN5 BAN5 ra5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN5 BAN5 ra5 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA5 BA5 BAN5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA5 BA5 BAN5 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNAN6 BAN6 ra6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPAN6 BAN6 ra6 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNA6 BA6 BAN6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPA6 BA6 BAN6 VRA VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
* ring A decap
XCDA0 VRA VSS cap_cmim w=22.33u l=22.33u ; two halves of 1.50 pF, ripple near 20 mV; the kit's generator stops at 30 um
XCDA1 VRA VSS cap_cmim w=22.33u l=22.33u ; same area and perimeter capacitance as one 31.6 um square
* ring B supply pair
XMSB VRB TUNEB VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u ; 80 um2 against flicker, 57 uA saturated at VSD 0.33 V at ss_cold
XMCB YB TUNEB VDD VDD sg13_lv_pmos w=40u l=2u ng=8 as=8.5p ad=6.8p ps=53.4u pd=42.72u ; equal to MS, k = 1
* ring B stages
XMRNB0 rb1 rb0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB0 rb1 rb0 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB1 rb2 rb1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB1 rb2 rb1 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB2 rb3 rb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB2 rb3 rb2 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB3 rb4 rb3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB3 rb4 rb3 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB4 rb5 rb4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB4 rb5 rb4 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB5 rb6 rb5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB5 rb6 rb5 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
XMRNB6 rb0 rb6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; minimum L, Vth near 0.5 V
XMRPB6 rb0 rb6 VRB VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS, well on VDD
* ring B node capacitors
XCRB0 rb0 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB1 rb1 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB2 rb2 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB3 rb3 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB4 rb4 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB5 rb5 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
XCRB6 rb6 VSS cap_cmim w=2.85u l=2.85u ; sets 70 MHz at 35 uA
* ring B output buffers
XMBNBN0 BBN0 rb0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN0 BBN0 rb0 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB0 BB0 BBN0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB0 BB0 BBN0 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN1 BBN1 rb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN1 BBN1 rb1 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB1 BB1 BBN1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB1 BB1 BBN1 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN2 BBN2 rb2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN2 BBN2 rb2 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB2 BB2 BBN2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB2 BB2 BBN2 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN3 BBN3 rb3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN3 BBN3 rb3 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB3 BB3 BBN3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB3 BB3 BBN3 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN4 BBN4 rb4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN4 BBN4 rb4 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB4 BB4 BBN4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB4 BB4 BBN4 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN5 BBN5 rb5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN5 BBN5 rb5 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB5 BB5 BBN5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB5 BB5 BBN5 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNBN6 BBN6 rb6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edge within a stage delay
XMBPBN6 BBN6 rb6 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMBNB6 BB6 BBN6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches complement delay
XMBPB6 BB6 BBN6 VRB VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
* ring B decap
XCDB0 VRB VSS cap_cmim w=22.33u l=22.33u ; two halves of 1.50 pF, ripple near 20 mV; the kit's generator stops at 30 um
XCDB1 VRB VSS cap_cmim w=22.33u l=22.33u ; same area and perimeter capacitance as one 31.6 um square
.ends ring_core
