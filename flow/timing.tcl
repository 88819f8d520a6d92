set results $::env(FLOW_RESULTS)
set library $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set corners {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}

define_corners {*}[dict keys $corners]
dict for {corner file} $corners {
  read_liberty -corner $corner [file join $library $file]
}
read_db [file join $results 6_final.odb]
foreach corner [dict keys $corners] {
  read_spef -corner $corner [file join $results 6_final.spef]
}
set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] thurcmp_seq.sdc]

# PATHS
foreach corner [dict keys $corners] {
  report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
set report [open $::env(FLOW_TIMING_REPORT) w]
foreach corner [dict keys $corners] {
  foreach {check side} {setup max hold min} {
    puts $report "slack $check $corner [format %.4f [worst_slack -corner $corner -$side]]"
  }
}
close $report
