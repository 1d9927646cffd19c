current_design sar_ctrl

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {cmp code[*]}]
set resets [get_ports {en pgood}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20 $inputs
set_input_delay {*}$outside -min 1 $inputs
set_output_delay {*}$outside -max 20 $outputs
set_output_delay {*}$outside -min 0 $outputs

# en and pgood clear every register at once, open the clock gate and reach the
# search only through the two-flop synchroniser, so they are bounded rather than
# timed against clk
# until en_run rises every other register holds its reset value, so a short
# first pulse from the gate can move only the synchroniser
set_max_delay 10 -ignore_clock_latency -from $resets
set_false_path -hold -from $resets
