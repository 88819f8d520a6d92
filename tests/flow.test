package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
file mkdir [file join $root build flow_test]
configure -tmpdir [file join $root build flow_test]
source [file join $root flow figures.tcl]

proc case {name} {
  return [file join $::cases $name]
}

# Runs flow/figures.tcl on case files and returns {status stdout stderr}.
proc figures_command {args} {
  set command [list tclsh [file join $::root flow figures.tcl]]
  foreach name $args {
    lappend command [case $name]
  }
  set output [file join [temporaryDirectory] figures.out]
  set errors [file join [temporaryDirectory] figures.err]
  set status 0
  if {[catch {exec {*}$command > $output 2> $errors} message options]} {
    set status [lindex [dict get $options -errorcode] 2]
  }
  set result [list $status [string trim [read_text $output]] [string trim [read_text $errors]]]
  file delete $output $errors
  return $result
}

# TIMING
test flow-1.1 {worst slack of each check over both corners} -body {
  list [flow_slacks [case flow_timing_always.rpt]] [flow_slacks [case flow_timing_core.rpt]]
} -result {{setup 4.3635 hold 0.1441} {setup 4.1522 hold 0.1527}}

test flow-1.2 {fast corner first, a negative setup slack and the hold worst at slow} -body {
  flow_slacks [case flow_timing_reversed.rpt]
} -result {setup -0.215 hold 0.042}

test flow-1.3 {garbled line fails} -body {
  flow_slacks [case flow_timing_garbled.rpt]
} -returnCodes error -match glob -result {*unparsed line 'slack hold fast 0.15 ns'}

test flow-1.4 {missing corner fails} -body {
  flow_slacks [case flow_timing_short.rpt]
} -returnCodes error -match glob -result {*no hold slack at fast}

test flow-1.5 {unconstrained check fails} -body {
  flow_slacks [case flow_timing_unconstrained.rpt]
} -returnCodes error -match glob -result {*no constrained hold path at slow}

test flow-1.6 {a slack given twice fails} -body {
  flow_slacks [case flow_timing_twice.rpt]
} -returnCodes error -match glob -result {*setup slack at slow given twice}

test flow-1.7 {missing report fails} -body {
  flow_slacks [case flow_timing_absent.rpt]
} -returnCodes error -match glob -result {couldn't open *flow_timing_absent.rpt*}

# ROUTING
test flow-2.1 {count of the last iteration} -body {
  list [flow_route_violations [case flow_route_clean_excerpt.txt]] [flow_route_violations [case flow_route_left_excerpt.txt]]
} -result {0 3}

test flow-2.2 {routing that did not complete fails} -body {
  flow_route_violations [case flow_route_unfinished_excerpt.txt]
} -returnCodes error -match glob -result {*no completed detailed routing}

test flow-2.3 {garbled count fails} -body {
  flow_route_violations [case flow_route_garbled_excerpt.txt]
} -returnCodes error -match glob -result {*unparsed line '*Number of violations = one.'}

test flow-2.4 {log without routing fails} -body {
  flow_route_violations [case flow_timing_core.rpt]
} -returnCodes error -match glob -result {*no completed detailed routing}

# FIGURES
test flow-3.1 {worst over the parts in both orders, violations summed} -body {
  set always [list [case flow_timing_always.rpt] [case flow_route_left_excerpt.txt]]
  set core [list [case flow_timing_core.rpt] [case flow_route_two_excerpt.txt]]
  list [flow_figures [list $always $core]] [flow_figures [list $core $always]]
} -result {{setup_slack_ns 4.1522 hold_slack_ns 0.1441 route_violations 5} {setup_slack_ns 4.1522 hold_slack_ns 0.1441 route_violations 5}}

test flow-3.2 {printed as signoff reads them} -body {
  figures_command flow_timing_reversed.rpt flow_route_clean_excerpt.txt flow_timing_core.rpt flow_route_left_excerpt.txt
} -result [list 0 "setup_slack_ns = -0.215\nhold_slack_ns = 0.042\nroute_violations = 3" {}]

test flow-3.3 {a failed part prints no figure} -body {
  lassign [figures_command flow_timing_always.rpt flow_route_clean_excerpt.txt flow_timing_garbled.rpt flow_route_clean_excerpt.txt] \
    status output message
  list $status $output [string match {*unparsed line*} $message]
} -result {1 {} 1}

test flow-3.4 {a missing route log prints no figure} -body {
  lassign [figures_command flow_timing_always.rpt flow_route_absent.log] status output message
  list $status $output [string match {*flow_route_absent.log*} $message]
} -result {1 {} 1}

test flow-3.5 {an odd argument count fails} -body {
  lindex [figures_command flow_timing_always.rpt] 0
} -result 2

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
