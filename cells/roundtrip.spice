* Round-trip counter
* C = {C1, C0} counts rising edges of CLKIN; D = C taken on the falling edge. Static
* master-slave flip-flops, no reset. The rising-edge slaves take CLKIN itself on their NMOS
* clock devices, which saves a gate delay on the C outputs. While a count slave is opaque its
* outputs are held by the keepers alone and still feed the masters, so the NMOS keepers must hold a
* low against charge sharing with the master and the samplers' kick; near the NMOS threshold at
* ss_cold a lifted low left the master undecided at the next rise.
.subckt roundtrip VR VSS CLKIN C0 C0N C1 C1N D0 D0N D1 D1N
* local clock
XMNCK1 clock_inverted CLKIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; fast inverted clock edge
XMPCK1 clock_inverted CLKIN VR VR sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 2.5 x NMOS
XMNCK2 clock_restored clock_inverted VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; D slave clocks; 0.6 um left D 4.8 steps late at ss_cold
XMPCK2 clock_restored clock_inverted VR VR sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.3 x NMOS, edge off the D path
* next count
XMNX1 C1N C0 next1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; toggle path
XMPX1 C1N C0N next1 VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; toggle path
XMNX0 C1 C0N next1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; hold path
XMPX0 C1 C0 next1 VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; hold path
* count0 master
XMNcount0I C0N clock_inverted count0_master VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; passes a low from a held output at ss_cold
XMPcount0I C0N CLKIN count0_master VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small load on source
XMNcount0M1 count0_master_inverted count0_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPcount0M1 count0_master_inverted count0_master VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNcount0M2 count0_master_restored count0_master_inverted VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPcount0M2 count0_master_restored count0_master_inverted VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNcount0K count0_master_restored CLKIN count0_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds only
XMPcount0K count0_master_restored clock_inverted count0_master VR sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
* count0 slave drives the outputs
XMNcount0QC C0 CLKIN count0_drive_stack_low VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 15 fF in 3 steps at ss_cold, no more current than before the keepers grew
XMNcount0QD count0_drive_stack_low count0_master_inverted VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stack
XMPcount0QC C0 clock_inverted count0_drive_stack_high VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 x NMOS
XMPcount0QD count0_drive_stack_high count0_master_inverted VR VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stack
XMNcount0QNC C0N CLKIN count0_drive_inverted_stack_low VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 15 fF in 3 steps at ss_cold, no more current than before the keepers grew
XMNcount0QND count0_drive_inverted_stack_low count0_master_restored VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stack
XMPcount0QNC C0N clock_inverted count0_drive_inverted_stack_high VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 x NMOS
XMPcount0QND count0_drive_inverted_stack_high count0_master_restored VR VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stack
XMNcount0HQC C0 clock_inverted count0_keep_stack_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds a low against the master and the sampler kick
XMNcount0HQD count0_keep_stack_low C0N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack
XMPcount0HQC C0 CLKIN count0_keep_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPcount0HQD count0_keep_stack_high C0N VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
XMNcount0HQNC C0N clock_inverted count0_keep_inverted_stack_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds a low against the master and the sampler kick
XMNcount0HQND count0_keep_inverted_stack_low C0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack
XMPcount0HQNC C0N CLKIN count0_keep_inverted_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPcount0HQND count0_keep_inverted_stack_high C0 VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
* count1 master
XMNcount1I next1 clock_inverted count1_master VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; passes a low from a held output at ss_cold
XMPcount1I next1 CLKIN count1_master VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small load on source
XMNcount1M1 count1_master_inverted count1_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPcount1M1 count1_master_inverted count1_master VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNcount1M2 count1_master_restored count1_master_inverted VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPcount1M2 count1_master_restored count1_master_inverted VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNcount1K count1_master_restored CLKIN count1_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds only
XMPcount1K count1_master_restored clock_inverted count1_master VR sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
* count1 slave drives the outputs
XMNcount1QC C1 CLKIN count1_drive_stack_low VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 15 fF in 3 steps at ss_cold, no more current than before the keepers grew
XMNcount1QD count1_drive_stack_low count1_master_inverted VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stack
XMPcount1QC C1 clock_inverted count1_drive_stack_high VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 x NMOS
XMPcount1QD count1_drive_stack_high count1_master_inverted VR VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stack
XMNcount1QNC C1N CLKIN count1_drive_inverted_stack_low VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 15 fF in 3 steps at ss_cold, no more current than before the keepers grew
XMNcount1QND count1_drive_inverted_stack_low count1_master_restored VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; stack
XMPcount1QNC C1N clock_inverted count1_drive_inverted_stack_high VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 x NMOS
XMPcount1QND count1_drive_inverted_stack_high count1_master_restored VR VR sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stack
XMNcount1HQC C1 clock_inverted count1_keep_stack_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds a low against the master and the sampler kick
XMNcount1HQD count1_keep_stack_low C1N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack
XMPcount1HQC C1 CLKIN count1_keep_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPcount1HQD count1_keep_stack_high C1N VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
XMNcount1HQNC C1N clock_inverted count1_keep_inverted_stack_low VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; holds a low against the master and the sampler kick
XMNcount1HQND count1_keep_inverted_stack_low C1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; stack
XMPcount1HQNC C1N CLKIN count1_keep_inverted_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPcount1HQND count1_keep_inverted_stack_high C1 VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
* delayed0 master
XMNdelayed0I C0 clock_restored delayed0_master VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small load on source
XMPdelayed0I C0 clock_inverted delayed0_master VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small load on source
XMNdelayed0M1 delayed0_master_inverted delayed0_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPdelayed0M1 delayed0_master_inverted delayed0_master VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNdelayed0M2 delayed0_master_restored delayed0_master_inverted VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPdelayed0M2 delayed0_master_restored delayed0_master_inverted VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNdelayed0K delayed0_master_restored clock_inverted delayed0_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds only
XMPdelayed0K delayed0_master_restored clock_restored delayed0_master VR sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
* delayed0 slave drives the outputs
XMNdelayed0QC D0 clock_inverted delayed0_drive_stack_low VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 fF in a quarter period
XMNdelayed0QD delayed0_drive_stack_low delayed0_master_inverted VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack
XMPdelayed0QC D0 clock_restored delayed0_drive_stack_high VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMPdelayed0QD delayed0_drive_stack_high delayed0_master_inverted VR VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; stack
XMNdelayed0QNC D0N clock_inverted delayed0_drive_inverted_stack_low VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 fF in a quarter period
XMNdelayed0QND delayed0_drive_inverted_stack_low delayed0_master_restored VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack
XMPdelayed0QNC D0N clock_restored delayed0_drive_inverted_stack_high VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMPdelayed0QND delayed0_drive_inverted_stack_high delayed0_master_restored VR VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; stack
XMNdelayed0HQC D0 clock_restored delayed0_keep_stack_low VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak output keeper
XMNdelayed0HQD delayed0_keep_stack_low D0N VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; stack
XMPdelayed0HQC D0 clock_inverted delayed0_keep_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPdelayed0HQD delayed0_keep_stack_high D0N VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
XMNdelayed0HQNC D0N clock_restored delayed0_keep_inverted_stack_low VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak output keeper
XMNdelayed0HQND delayed0_keep_inverted_stack_low D0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; stack
XMPdelayed0HQNC D0N clock_inverted delayed0_keep_inverted_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPdelayed0HQND delayed0_keep_inverted_stack_high D0 VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
* delayed1 master
XMNdelayed1I C1 clock_restored delayed1_master VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; small load on source
XMPdelayed1I C1 clock_inverted delayed1_master VR sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; small load on source
XMNdelayed1M1 delayed1_master_inverted delayed1_master VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPdelayed1M1 delayed1_master_inverted delayed1_master VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNdelayed1M2 delayed1_master_restored delayed1_master_inverted VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives one output stack
XMPdelayed1M2 delayed1_master_restored delayed1_master_inverted VR VR sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 x NMOS
XMNdelayed1K delayed1_master_restored clock_inverted delayed1_master VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds only
XMPdelayed1K delayed1_master_restored clock_restored delayed1_master VR sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds only
* delayed1 slave drives the outputs
XMNdelayed1QC D1 clock_inverted delayed1_drive_stack_low VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 fF in a quarter period
XMNdelayed1QD delayed1_drive_stack_low delayed1_master_inverted VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack
XMPdelayed1QC D1 clock_restored delayed1_drive_stack_high VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMPdelayed1QD delayed1_drive_stack_high delayed1_master_inverted VR VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; stack
XMNdelayed1QNC D1N clock_inverted delayed1_drive_inverted_stack_low VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 fF in a quarter period
XMNdelayed1QND delayed1_drive_inverted_stack_low delayed1_master_restored VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stack
XMPdelayed1QNC D1N clock_restored delayed1_drive_inverted_stack_high VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 2.5 x NMOS
XMPdelayed1QND delayed1_drive_inverted_stack_high delayed1_master_restored VR VR sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; stack
XMNdelayed1HQC D1 clock_restored delayed1_keep_stack_low VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak output keeper
XMNdelayed1HQD delayed1_keep_stack_low D1N VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; stack
XMPdelayed1HQC D1 clock_inverted delayed1_keep_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPdelayed1HQD delayed1_keep_stack_high D1N VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
XMNdelayed1HQNC D1N clock_restored delayed1_keep_inverted_stack_low VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; weak output keeper
XMNdelayed1HQND delayed1_keep_inverted_stack_low D1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u ; stack
XMPdelayed1HQNC D1N clock_inverted delayed1_keep_inverted_stack_high VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak output keeper
XMPdelayed1HQND delayed1_keep_inverted_stack_high D1 VR VR sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; stack
* wire estimates, none on stack midpoints
Cwclock_inverted clock_inverted VSS 9.4f ; wire estimate
Cwclock_restored clock_restored VSS 5.2f ; wire estimate
Cwcount0_master count0_master VSS 2.8f ; wire estimate
Cwcount0_master_inverted count0_master_inverted VSS 2.8f ; wire estimate
Cwcount0_master_restored count0_master_restored VSS 2.8f ; wire estimate
Cwcount1_master count1_master VSS 2.8f ; wire estimate
Cwcount1_master_inverted count1_master_inverted VSS 2.8f ; wire estimate
Cwcount1_master_restored count1_master_restored VSS 2.8f ; wire estimate
Cwdelayed0_master delayed0_master VSS 2.8f ; wire estimate
Cwdelayed0_master_inverted delayed0_master_inverted VSS 2.8f ; wire estimate
Cwdelayed0_master_restored delayed0_master_restored VSS 2.8f ; wire estimate
Cwdelayed1_master delayed1_master VSS 2.8f ; wire estimate
Cwdelayed1_master_inverted delayed1_master_inverted VSS 2.8f ; wire estimate
Cwdelayed1_master_restored delayed1_master_restored VSS 2.8f ; wire estimate
Cwnext1 next1 VSS 2.8f ; wire estimate
.ends roundtrip
