# dsadc controller constraints

current_design dsadc_ctrl

set period 100.0

# Clock
create_clock -name clk -period $period [get_ports clk]

# Logic outside the controller takes a fifth of the period on each side
set port_delay [expr {0.2 * $period}]
set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
