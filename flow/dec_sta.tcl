# Sign-off timing of the routed sinc3 at one corner, that corner's Liberty loaded alone
# (openroad, from flow/dec_flow.sh). Parasitics are extracted from the routed layout by OpenRCX
# with the kit's rules (max RC at the slow corner, min RC at the fast one); clocks propagated;
# the SDC's 5 % derate (cells and nets, early and late).
# Environment: DEC_CORNER, DEC_LIB, DEC_RULES, DEC_ODB, DEC_SDC, DEC_OUT.
set corner $::env(DEC_CORNER)
read_liberty $::env(DEC_LIB)
read_db $::env(DEC_ODB)
read_sdc $::env(DEC_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DEC_RULES)
write_spef $::env(DEC_OUT)/sinc3_$corner.spef
read_spef $::env(DEC_OUT)/sinc3_$corner.spef

# the constraints as read; every register clocked, every path constrained
check_setup -verbose

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst over setup and recovery (max), hold and removal (min), in ns
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {name value} [list setup $setup hold $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "dec_sta: no $name slack at $corner ($value)"
        exit 1
    }
}
# standard cells: everything placed but fill, decap and taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE" && ![string match *decap* [$master getName]]} { incr cells }
}
puts "cells = $cells"
puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
