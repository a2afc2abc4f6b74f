# ==============================================================================
# rx_logic.sdc    timing constraints of the logic, in ps and fF
# ==============================================================================

current_design rx_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# bclk runs at 500 MHz in half-speed mode, so 1 GHz is its worst case.

create_clock -name clk_ref -period 2000 [get_ports clk_i]
create_clock -name bclk    -period 1000 [get_ports bclk_i]

# Every bclk path into clk_ref passes a two-flop synchroniser or the Gray FIFO,
# whose words are written two clk_ref cycles before their pointer is seen. Every
# clk_ref path into bclk is the FIFO's read pointer, through its own
# synchroniser, or hold and rst_ni, which clear the bclk registers while bclk
# is stopped.
set_clock_groups -asynchronous -group clk_ref -group bclk

# 5 % on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Lane words
# ------------------------------------------------------------------------------
# q_i changes after bclk's falling edge and is taken on its rising edge. The
# delays are the lane's q-to-bclk delays from the transistor lane benches: the
# longest at ss and the shortest at ff.

set q_delay_max $::env(Q_DELAY_MAX_PS)
set q_delay_min $::env(Q_DELAY_MIN_PS)
set_input_delay -clock bclk -clock_fall -max $q_delay_max [get_ports {q_i[*]}]
set_input_delay -clock bclk -clock_fall -min $q_delay_min [get_ports {q_i[*]}]

# ------------------------------------------------------------------------------
# Asynchronous lane outputs
# ------------------------------------------------------------------------------
# cmp, fa and fb come from the lane's comparator and ring dividers with no
# relation to clk_ref, and each enters a two-flop synchroniser.

set_false_path -from [get_ports {cmp_i fa_i fb_i}]

# ------------------------------------------------------------------------------
# Reference clock ports
# ------------------------------------------------------------------------------

set io_delay 400
set bus_inputs [get_ports {rst_ni req_i we_i addr_i[*] wdata_i[*]}]
set_input_delay  -clock clk_ref $io_delay $bus_inputs
set_output_delay -clock clk_ref $io_delay [all_outputs]
set_load 2 [all_outputs]
