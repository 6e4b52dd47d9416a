current_design minab_trim

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# EN, READY and CMP are asynchronous and pass through two-register synchronisers
set_input_delay [expr {$period * 0.2}] -clock clk [get_ports {en ready cmp}]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
