set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow figures.tcl]

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message {log ""}} {
  puts stderr "flow: $message"
  if {$log ne "" && [file readable $log]} {
    puts stderr [join [lrange [split [string trimright [read_text $log]] \n] end-20 end] \n]
  }
  exit 1
}

set flow_home [setting FLOW_HOME /opt/orfs/flow]
set ::env(PDK_ROOT) [setting PDK_ROOT /opt/pdk]
set ::env(TMPDIR) /tmp
set out [file join $root build flow]
set parts {thurcmp_seq_always thurcmp_seq_core}
set platform ihp-sg13g2

# FLOW
# The flow's steps run on one or two threads, so both parts run at once.
file mkdir $out
set runs {}
foreach part $parts {
  file delete -force [file join $out $part] [file join $out $part.log]
  set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
    DESIGN_NAME=$part WORK_HOME=[file join $out $part] NUM_CORES=2 finish]
  dict set runs $part [open |[concat $command [list >& [file join $out $part.log]]] w]
}
set failed {}
dict for {part channel} $runs {
  if {[catch {close $channel}]} {
    lappend failed $part
  }
}
foreach part $failed {
  puts stderr "flow: $part failed, see build/flow/$part.log"
}
if {[llength $failed]} {
  fail "the flow failed" [file join $out [lindex $failed 0].log]
}

# TIMING
# Each routed part is timed again at both corners with the committed SDC, as signoff would.
set figures_input {}
foreach part $parts {
  set results [file join $out $part results $platform $part base]
  set report [file join $out $part timing.rpt]
  set log [file join $out $part timing.log]
  set ::env(FLOW_RESULTS) $results
  set ::env(FLOW_TIMING_REPORT) $report
  if {[catch {exec openroad -exit -no_init -threads 2 [file join $root flow timing.tcl] >& $log < /dev/null}]} {
    fail "timing of $part failed" $log
  }
  lappend figures_input [list $report [file join $out $part logs $platform $part base 5_2_route.log]]
}

# FIGURES
if {[catch {flow_figures $figures_input} figures]} {
  fail $figures
}
print_figures $figures
