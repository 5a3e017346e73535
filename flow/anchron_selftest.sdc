# Self-test logic of Anchron
set ref_period 20

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# 2.0 ns against the ring's fastest period of 2.18 ns (ff_cold)
create_clock -name ring_clk -period 2.0 [get_ports ring_clk]

# The tree builder crashes on a generated clock at half_reg/Q_N, the flop's own output,
# so ring_half is created once the tree is built. Until then only divided_reg's own
# toggle path is untimed.
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  create_generated_clock -name ring_half -source [get_ports ring_clk] -divide_by 2 \
    [get_pins ring_counter.divider.half_reg/Q_N]
}
create_generated_clock -name ring_quarter -source [get_ports ring_clk] -divide_by 4 \
  [get_pins ring_counter.divider.divided_reg/Q]

# The Gray count reaches ref_clk only through gray_sync, and ring_en reaches the ring
# flops only at their reset, which is released while ring_clk rests. The group is named
# so that the second reading after the tree replaces it, because a second unnamed group
# left ref_clk to ring_half timed in that session.
set_clock_groups -name ring_crossing -asynchronous \
  -group ref_clk -group [get_clocks ring_*]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {start code_write code_request[*]}]
set_input_delay -max [expr { 0.2 * $ref_period }] -clock ref_clk $inputs
set_input_delay -min 0 -clock ref_clk $inputs
set_output_delay -max [expr { 0.2 * $ref_period }] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# asynchronous reset, bounded to one ref_clk cycle
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set reset_synchroniser [get_pins {reset_meta*/RESET_B reset_n_status*/RESET_B}]
set ring_enable_reset [get_pins ring_en*/RESET_B]

# released at any time, because reset_meta and reset_n_status synchronise the release
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n] -to $reset_synchroniser
set_false_path -hold -from [get_ports rst_n] -to $reset_synchroniser

# released while reset_n_status still holds ring_en's D low
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n] -to $ring_enable_reset
set_false_path -hold -from [get_ports rst_n] -to $ring_enable_reset

# reset_n_status falls only through rst_n, between edges, and either value is safe at the next edge
set_false_path -fall_through [get_pins reset_n_status*/Q] \
  -to [get_pins {code[*/D pin_en*/D park_b*/D ring_en*/D}]

# the same fall into the first stage of the sequence's reset synchroniser
set_false_path -fall_through [get_pins reset_n_status*/Q] -to [get_pins reset_seen_meta*/D]
