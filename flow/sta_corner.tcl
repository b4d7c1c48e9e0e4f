set corner $::env(STA_CORNER)  ;# STA_* from flow/run.py
foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation -report_unannotated

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# worst_slack_cmd answers in seconds
set setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "sta %s setup_ns = %.4f" $corner $setup_ns]
puts [format "sta %s hold_ns = %.4f" $corner $hold_ns]
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
               + [sta::max_fanout_violation_count]}]
puts [format "sta %s drv = %d" $corner $drv]
