* Logic in the loop

* reset released after the rings have started
Vrst rst_src 0 pwl(0 0 200n 0 202n {vddd})

* samples and clock into the logic
* One threshold: an unknown between two thresholds would reach the logic as an extra clock edge.
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
Abridge [rst_src clk qb10 qb9 qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 qa10 qa9 qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0]
+ [rst_n clk_d qbd10 qbd9 qbd8 qbd7 qbd6 qbd5 qbd4 qbd3 qbd2 qbd1 qbd0 qad10 qad9 qad8 qad7 qad6 qad5 qad4 qad3 qad2 qad1 qad0] to_logic

* decode, difference and subtract; each sample's code goes to codes.txt
.model vco_logic d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/logic/vco_cosim.vvp"]
Alogic [rst_n clk_d qbd10 qbd9 qbd8 qbd7 qbd6 qbd5 qbd4 qbd3 qbd2 qbd1 qbd0 qad10 qad9 qad8 qad7 qad6 qad5 qad4 qad3 qad2 qad1 qad0]
+ [valid ovr s7 s6 s5 s4 s3 s2 s1 s0 d7 d6 d5 d4 d3 d2 d1 d0] vco_logic
