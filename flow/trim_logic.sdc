# CLOCK
set period 500000.0  ;# tclk from the tester, 2 kHz, in ns

create_clock -name tclk -period $period [get_ports tclk]
set_clock_uncertainty 0.1 [get_clocks tclk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# TESTER PADS
# The tester moves its inputs on the falling tclk edge, and 100 ns more covers its edge placement
# and the pads. sdo and done must be valid a tenth of a period before the rising edge, where the
# tester samples them. Hold is checked as if an input could move right at the rising edge.
set tester_inputs [get_ports {rst_n test_en shift_en trim[*]}]
set tester_outputs [get_ports {sdo done}]

set_input_delay -clock tclk -max [expr {0.5 * $period + 100.0}] $tester_inputs
set_input_delay -clock tclk -min 0.0 $tester_inputs
set_output_delay -clock tclk -max [expr {0.1 * $period}] $tester_outputs
set_output_delay -clock tclk -min 0.0 $tester_outputs

# ANALOG CORE
# cmp is asynchronous to tclk, but it answers a code that was set a whole period before the SAR
# samples it. code gets a quarter of the period to reach the trim switches and cmp must be valid
# at three quarters, which leaves vref and the comparator half a period to settle.
set_output_delay -clock tclk -max [expr {0.25 * $period}] [get_ports {code[*]}]
set_output_delay -clock tclk -min 0.0 [get_ports {code[*]}]
set_input_delay -clock tclk -max [expr {0.75 * $period}] [get_ports cmp]
set_input_delay -clock tclk -min 0.0 [get_ports cmp]
