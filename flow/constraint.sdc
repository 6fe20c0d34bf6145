# ==============================================================================
# constraint.sdc  Timing constraints of niscal_search
# ==============================================================================

current_design niscal_search

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 31.25

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set data_inputs [get_ports better]
set outputs     [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay  -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# rst_n is released asynchronously and re-timed by the two-register
# synchroniser, and every other register holds its reset value until the
# synchroniser's second stage rises, so its recovery paths are not timed.
set_false_path -from [get_ports rst_n]
