current_design hakea_ctrl

# CLOCK
# No clock uncertainty is set, because the only tight paths start and end on the same CLK edge.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LOADS AND DRIVERS
set inputs [get_ports {cen wen addr[*] din[*]}]
set asynchronous [get_ports {sleep porb}]
set to_decoder [get_ports {addr_q[*] rd wr}]
set to_columns [get_ports {din_q[*]}]
set to_supply [get_ports {gen_en clamp gate ready_core}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
# Every budget counts from the CLK pin, because the decoder and the chip see CLK there and not through
# this block's tree. The decoder samples the address and the request on its delayed clock, which it
# expects 0.4 ns after CLK. The write drivers take the data with WE, 1.7 ns after CLK at the slow corner.
set_input_delay -clock clk -max [expr {$period - 2.0}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {$period - 0.4}] $to_decoder
set_output_delay -clock clk -min 0.0 $to_decoder
set_output_delay -clock clk -max [expr {$period - 1.0}] $to_columns
set_output_delay -clock clk -min 0.0 $to_columns
set_output_delay -clock clk -max [expr {$period / 2}] $to_supply
set_output_delay -clock clk -min 0.0 $to_supply

# ASYNCHRONOUS INPUTS
# SLEEP and PORB each enter a two-stage synchronizer, so only the wire to its first stage is bounded.
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
