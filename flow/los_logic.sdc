set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name refclk -period $period [get_ports refclk]
set_clock_uncertainty 0.1 [get_clocks refclk]

set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay $io_delay -clock refclk [get_ports {rst_n pd squelch los_level[*] cmp}]
set_output_delay $io_delay -clock refclk [get_ports {los squelch_on level[*]}]

# asynchronous inputs
# rst_n and pd reach only the asynchronous pins of the reset and wake-up synchronisers, and
# cmp, squelch and los_level only the first flop of their own synchronisers.
set_false_path -from [get_ports {rst_n pd squelch los_level[*] cmp}] -to [all_registers]

# pd_on follows pd with no clock, so its path gets 2 ns beyond pd's input delay
set_output_delay 0.0 -clock refclk [get_ports pd_on]
set_max_delay [expr {$io_delay + 2.0}] -from [get_ports pd] -to [get_ports pd_on]
