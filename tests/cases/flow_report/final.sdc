###############################################################################
# Created by write_sdc
###############################################################################
current_design lufrel_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_word -period 1333.3340 [get_ports {clk_word}]
create_clock -name clk_half -period 666.6670 [get_ports {clk_half}]
set_clock_uncertainty -from [get_clocks {clk_word}] -to [get_clocks {clk_half}] 20.0000
set_clock_uncertainty -from [get_clocks {clk_half}] -to [get_clocks {clk_word}] 20.0000
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
