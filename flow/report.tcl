set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results results/ihp-sg13g2/minab_trim/base

# both corners of the flow, with the routed parasitics
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_1_fill.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

# worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [sta::worst_slack -max -corner $corner]
    set corner_hold [sta::worst_slack -min -corner $corner]
    puts "setup_slack_${corner}_ns = $corner_setup"
    puts "hold_slack_${corner}_ns = $corner_hold"
    lappend setup $corner_setup
    lappend hold $corner_hold
}
puts "setup_slack_ns = [tcl::mathfunc::min {*}$setup]"
puts "hold_slack_ns = [tcl::mathfunc::min {*}$hold]"

