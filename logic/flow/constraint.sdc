# 2 MHz calibration clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set inputs [get_ports {rst_n start disc}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.01 $outputs

# 5% derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port delays count from the mean clock arrival at the registers. start and disc pass synchronisers
# and rst_n is released while the FSM idles, but we still give them an ordinary budget to bound their skew.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 100 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 100 $outputs
set_output_delay {*}$outside -min 0 $outputs
