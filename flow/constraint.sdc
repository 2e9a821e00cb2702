current_design sagtic_logic

set clk_period 4000
set io_delay [expr {0.3 * $clk_period}]
set io_hold [expr {0.05 * $clk_period}]

# clocks
create_clock -name refclk -period $clk_period [get_ports refclk]

# the fastest band at the fast corner runs near 7.6 GHz, which N = 10 brings to 760 MHz
set div_period 1250
create_clock -name div -period $div_period [get_ports div]

# ports on the reference clock
set synchronous_inputs [get_ports {addr[*] wdata[*] write read rst_n}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {addr[*] wdata[*] write read rst_n wide}]
set_load 4.0 [all_outputs]

set_input_delay -max $io_delay -clock refclk $synchronous_inputs
set_input_delay -min $io_hold -clock refclk $synchronous_inputs
set_output_delay -max $io_delay -clock refclk [all_outputs]
set_output_delay -min 0 -clock refclk [all_outputs]

# asynchronous inputs
# wide comes from the PFD and is synchronised inside, so only its route is bounded
set_input_delay 0 -clock refclk [get_ports wide]
set_max_delay 1000 -ignore_clock_latency -from [get_ports wide]
set_false_path -hold -from [get_ports wide]

# the Gray count on div reaches the synchroniser within one div period, so at most one bit changes per sample
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks div] -to [get_clocks refclk]

# rst_n is released on refclk while the divider is still held by rstb, so div has no edge near it
set_false_path -from [get_ports rst_n] -to [get_clocks div]

# margin
set_timing_derate -early 0.95
set_timing_derate -late 1.05
