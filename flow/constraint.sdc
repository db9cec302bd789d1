current_design sequencer

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# clk_i and clk_q clock only their own toggles, whose outputs cross into clk through
# two-flop synchronisers, so the crossings are left untimed
create_clock -name clk_i -period 1000.0 [get_ports clk_i]
create_clock -name clk_q -period 1000.0 [get_ports clk_q]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks clk_i] -group [get_clocks clk_q]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# analog side
set_input_transition 1.0 [all_inputs]
set_load 0.005 [all_outputs]

# the sr latch settles while clk is high, ahead of the falling-edge decision registers;
# 20 ns is the comparator's decision time for a 0.25 mV input at slow_cold
set_input_delay -clock clk -max 20.0 [get_ports {cmp_p cmp_n}]
set_input_delay -clock clk -min 0.5 [get_ports {cmp_p cmp_n}]

# cdac drivers, mixer and code outputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# sampled enters the two-flop synchroniser only, so bound its wire and drop the hold check
set_max_delay 5.0 -from [get_ports sampled] -ignore_clock_latency
set_false_path -hold -from [get_ports sampled]

# rst_n is asynchronous and held far longer than a cycle
set_false_path -from [get_ports rst_n]

# chop_en is static and taken only while waiting for an I0 edge
set_false_path -from [get_ports chop_en]
