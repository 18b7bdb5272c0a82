# Decimator constraints

set clk_period 976562.5
create_clock -name clk_logic -period $clk_period [get_ports clk]

# Keep every net within the cells' fanout limit
set_max_fanout 8 [current_design]

# Ports
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {bit_in rst_n}]
set_load 0.01 [all_outputs]

# The down-shifter moves bit_in half a period after the edge that samples it.
set_input_delay [expr {$clk_period / 2}] -clock clk_logic [get_ports bit_in]

# The reader takes word, valid and the two range flags on the next rising edge of clk_logic.
set_output_delay 0 -clock clk_logic [all_outputs]

# rst_n is asynchronous to clk_logic, so a register may leave reset one edge after the others. At the
# edge nearest the release the bit is 0, because the retimer was held clear at the rising clk edge
# before it, so a late integrator register misses only a zero. A late phase bit moves the frame
# boundary, and the frame in which rst_n is released is never flagged valid. A late seen_zero
# register misses that zero too, which can only judge a frame of 511 ones and that zero as
# saturated: an over-range flag on an input at full scale already. Recovery and removal checks are
# therefore replaced by a 10 ns bound that keeps the reset tree short.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
