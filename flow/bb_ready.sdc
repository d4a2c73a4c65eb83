# ==========================================================================
# bb_ready.sdc   timing constraints of bb_ready
# ==========================================================================

current_design bb_ready

# --------------------------------------------------------------------------
# clock
# --------------------------------------------------------------------------

set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# --------------------------------------------------------------------------
# ports
# --------------------------------------------------------------------------

# PUMP and EN are asynchronous to CLK. PUMP enters through the two-flop
# synchroniser and EN only clears the release flops, whose own release is
# timed from CLK.
set_false_path -from [get_ports {pump en}]

set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {ready timeout}]
set_load 0.01 [get_ports {ready timeout}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {clk pump en}]

# --------------------------------------------------------------------------
# derate
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
