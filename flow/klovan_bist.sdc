# ----------------------------------------------------------------------------
# klovan_bist.sdc: KLOVAN sequencer timing constraints
# ----------------------------------------------------------------------------

current_design klovan_bist

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# pump clock, 1.5 MHz
set clk_period 666.7
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

# pd_in and sel_in pass to pd and sel through the bypass mux
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [get_ports {pd_in sel_in}]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# The reset, the start request and the four window flags are asynchronous to
# clk, and each enters through a two-flop synchroniser in the RTL. They get no
# input delay, and every path from them is false.
set_false_path -from [get_ports {rst_n bist_start win_a_hi win_a_lo win_b_hi win_b_lo}]
