#!/usr/bin/env tclsh
# usage: tclsh scripts/record_check.tcl FOLDER BENCH RUNS NAME=MAX...
# Fails unless FOLDER holds exactly RUNS runs of BENCH, each with a post.log whose figures are
# at most their bound.

source [file join [file dirname [info script]] waves.tcl]

waves::main record_check {
  if {[llength $argv] < 4} {
    waves::fail "usage: tclsh scripts/record_check.tcl FOLDER BENCH RUNS NAME=MAX..."
  }
  set bounds [lassign $argv folder bench expected]
  set expected [waves::number $expected "run count"]
  set limits {}
  foreach bound $bounds {
    if {![regexp {^([A-Za-z_]\w*)=(.+)$} $bound -> name max]} {
      waves::fail "bound '$bound' is not NAME=MAX"
    }
    lappend limits $name [waves::number $max "bound of $name"]
  }

  set runs [waves::run_folders [file join $folder spec $bench]]
  if {[llength $runs] != $expected} {
    waves::fail "[file join $folder spec $bench] holds [llength $runs] runs, expected [format %g $expected]"
  }

  set over 0
  foreach run $runs {
    set line "[file tail $run]:"
    set verdict ok
    foreach {name max} $limits {
      set value [waves::log_figure [file join $run post.log] $name]
      append line " $name = [format %g $value]"
      if {$value > $max} {
        set verdict "over"
        incr over
      }
    }
    puts "$line, $verdict"
  }
  if {$over > 0} {
    waves::fail "$over figures over their bound"
  }
}
