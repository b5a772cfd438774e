source /opt/signoff/sdc.tcl

set period 100

# clocks
create_clock -name SCLK -period $period [get_ports SCLK]
# SLOAD rises one period after the last SCLK edge and stays high 50 ns, so it is given SCLK's
# period and phase
create_clock -name SLOAD -period $period -waveform {0 50} [get_ports SLOAD]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# shift to shadow
# the next write's first SCLK edge comes at least a period after SLOAD rises, so the zero-time
# hold check that equal clocks imply is removed
set_false_path -hold -from [get_clocks SCLK] -to [get_clocks SLOAD]

# drivers, loads, derates
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set sclk [at_mean_arrival SCLK]
set sload [at_mean_arrival SLOAD]

# SDI changes while SCLK is low, so its delays count from the falling edge
set_input_delay {*}$sclk -clock_fall -max [expr {0.2 * $period}] [get_ports SDI]
set_input_delay {*}$sclk -clock_fall -min 0 [get_ports SDI]

set_output_delay {*}$sclk -max [expr {0.3 * $period}] [get_ports SDO]
set_output_delay {*}$sclk -min 0 [get_ports SDO]
set_output_delay {*}$sload -max [expr {0.3 * $period}] [get_ports {DRIFT[*] TRIM[*]}]
set_output_delay {*}$sload -min 0 [get_ports {DRIFT[*] TRIM[*]}]

# reset
# RST_N is released while both clocks are idle, so it is bounded from the pin and has no removal check
set_input_delay {*}$sclk 0 [get_ports RST_N]
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
