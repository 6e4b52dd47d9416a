current_design minab_trim

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# uncertainty for the bench clock's jitter and the tree's skew between corners, which hold repair must cover too
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# EN, READY and CMP are asynchronous and pass through two-register synchronisers
set_input_delay [expr {$period * 0.2}] -clock clk [get_ports {en ready cmp}]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
