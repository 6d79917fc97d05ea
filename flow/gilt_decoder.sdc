# =============================================================================
# gilt_decoder.sdc -- decoder clock, port delays and derate
# =============================================================================

set period   10.0
set io_max   [expr {0.2 * $period}]
set io_min   0.0

# The decoder's own register clock. Its edge-code adders take about 7 ns at
# the slow corner, so the 800 MHz channel clock cannot clock them.
create_clock -name clk -period $period [get_ports clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# channel_rst_n is asynchronous to clk and meets a two-register synchroniser,
# so its delays only bound the wire to the first register.

set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max $io_max $inputs
set_input_delay  -clock clk -min $io_min $inputs
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min $io_min [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
