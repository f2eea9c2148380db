foreach lib $::env(SAR_LIBERTY) {
    read_liberty $lib
}
read_db $::env(SAR_ODB)
read_sdc $::env(SAR_SDC)
read_spef $::env(SAR_SPEF)
set_propagated_clock [all_clocks]

# constraints complete
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach problem $problems {
    puts [join $problem "\n  "]
}
if {[llength $problems] > 0} {
    puts "timing.tcl: the constraints leave paths untimed"
    exit 1
}

# every driver annotated from the extraction
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]
    || $unannotated + $partial > 0} {
    puts "timing.tcl: the extraction does not cover every net"
    exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set report [open $::env(SAR_REPORT) w]
puts $report "corner $::env(SAR_CORNER)"
puts $report "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
close $report
