# ==============================================================================
# lufrel_logic.sdc
# Timing constraints of the Lufrel logic, in ps and fF
# ==============================================================================

current_design lufrel_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# clk_half runs at twice the rate of clk_word with rising edges aligned. Both
# stay in one group, so the 2:1 stage is timed from the clk_word rise to the
# next clk_half rise, and held against the aligned one.
set word_period 1333.334
set half_period 666.667

create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_half -period $half_period [get_ports clk_half]

# The divider drives clk_word and clk_half on separate pins, each through its
# own output stage, and states up to 20 ps of skew between them. It is held
# as uncertainty between the clocks both ways, so the 2:1 stage keeps it.
set clock_skew 20

foreach {from to} {clk_word clk_half clk_half clk_word} {
    set_clock_uncertainty -from $from -to $to -setup $clock_skew
    set_clock_uncertainty -from $from -to $to -hold  $clock_skew
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set data_inputs  [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write tx_word[*] rx_word[*]}]
set comparator   [get_ports {cmp_q cmp_qb}]
set driver_codes [get_ports {code_mpu[*] code_mpd[*] code_lpu[*] code_lpd[*]}]
set word_outputs [get_ports {reg_rdata[*] code_rpu[*] code_rpd[*] msel[*] lsel[*] \
                              cmp_trim[*] sense_sel[*] sense_swap cmp_strobe cal_enable cal_done cal_error}]
set lines        [get_ports {line[*]}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 2.0 [all_outputs]

# The kit's Liberty sets no fanout limit, so the fanout check would pass any
# net; 32 loads is where the reset and enable trees get buffered.
set_max_fanout 32 [current_design]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_input_delay -clock clk_word -max 400 $data_inputs
set_input_delay -clock clk_word -min 100 $data_inputs
set_input_delay -clock clk_word -max 400 $comparator
set_input_delay -clock clk_word -min 100 $comparator

# The comparator settles at any time against clk_word, and its outputs enter
# only through the two-flop synchroniser, so no hold is checked. Setup still
# is, so the wire to the first flop stays short and leaves the synchroniser
# its resolution time.
set_false_path -hold -from $comparator

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set_output_delay -clock clk_word -max 400 $word_outputs
set_output_delay -clock clk_word -min 0   $word_outputs

# The driver's code registers take the codes on the clk_word fall, half a
# period after their launch; 100 ps covers the registers' setup and route.
set_output_delay -clock clk_word -clock_fall -max 100 $driver_codes
set_output_delay -clock clk_word -clock_fall -min 0   $driver_codes

# The serializer's latch muxes take the lines on the next clk_half rise. Each
# line must arrive 40 ps to 500 ps after the rise that launched it, counted
# from the clk_half port.
set line_early 40
set line_late  500

set_output_delay -clock clk_half -max [expr {$half_period - $line_late}] $lines
set_output_delay -clock clk_half -min [expr {-$line_early}] $lines
