# Ring pair logic constraints
current_design vco_logic

# sampling clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.11 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Sample words from the samplers
# The samplers are clocked by CLK at this block's clock port and resolve on its rising edge; the
# words are registered on the falling edge, so the tree's latency here counts against the inputs
# and no port budget is moved to the mean arrival at the registers.
#
# A StrongARM's clock to Q grows without bound as its input goes to zero, so the late bound is
# taken at the smallest input at which the logic needs the sampled bit. A ring node's buffered
# output swings at least 0.3 V (the lowest VR, at over-range) within two ring steps, so an input
# under 15 mV means that the node crosses within 0.1 step of the sampling instant; either reading
# then puts the position within 0.6 step of the truth, against 0.5 for a settled bit, and the round
# counts are read only away from their edges. A bit that resolves late keeps the sampler's previous
# Q or reaches the sample register while it changes; the register then has half a period to settle
# before the decode registers read it.
# clock to Q at 15 mV, ss_cold (run saff_edge/ss_cold, schematic)
set clk_q_late 1.83
# clock to Q of a full-swing input, ff_hot (run saff_edge/ff_hot, schematic)
set clk_q_early 0.39
set samples [get_ports {qa[*] qb[*]}]
set_input_delay -clock clk -max $clk_q_late $samples
set_input_delay -clock clk -min $clk_q_early $samples
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $samples

# Reset
# rst_n is taken as leaving a register on CLK's rising edge elsewhere on the chip, with 2 ns of
# that register and its wire at most.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min $clk_q_early [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports rst_n]

# Outputs to the next block
# d, s, ovr and valid leave registers on the rising edge and are read on the next rising edge
# there: half the period is left to the reader, which holds them for no time past its edge.
set outputs [get_ports {d[*] s[*] ovr valid}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs
