# ==============================================================================
#  constraint.sdc   trim search at 20 MHz, 5 % derate
# ==============================================================================

current_design trim_search

set clk_period 50.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# ---- Ports
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set_input_delay  $io_delay -clock clk [get_ports {start rst_n}]
set_output_delay $io_delay -clock clk [all_outputs]

# HIT comes from the discriminator, asynchronous to the clock, and enters a
# two-register synchroniser.
set_false_path -from [get_ports hit]

# ---- Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
