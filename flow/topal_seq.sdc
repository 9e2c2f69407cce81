# topal_seq constraints, 1 MHz clock from the system

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# port budgets, from the registers' mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set input_budget [expr {0.5 * $clk_period}]
set output_budget [expr {0.5 * $clk_period}]

# en and rst_n reach only the asynchronous clears of the flops, through
# clear_n. Their input delays make the timer check recovery and removal of
# the release against clk, so the system must release both inside this window.
set_input_delay {*}$outside -max $input_budget [get_ports {en rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {en rst_n}]

# trim_in comes from fuses or a register in the clk domain. It gets the same
# budget, because the edge that raises pd_n takes it as the wake's code.
set_input_delay {*}$outside -max $input_budget [get_ports {trim_in[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {trim_in[*]}]

# pd_n, ready and trim[3:0] go to the macro and the system alike
set_output_delay {*}$outside -max $output_budget [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
