#!/usr/bin/env tclsh
# usage: tclsh scripts/sim_check.tcl CONFIG CORNER VDD TEMP CODE
# Checks the arguments of make sim against the specification's ranges and prints the corner of
# CONFIG to run. An empty argument takes its default.

source [file join [file dirname [info script]] records.tcl]

namespace eval sim_check {
  # process: corner, and corner when TEMP is below zero
  variable processes {
    tt {tt tt}
    ss {ss_hot ss_cold}
    ff {ff_hot ff_hot}
    sf {sf_1.08_125 sf_1.08_-40}
    fs {fs_1.08_125 fs_1.08_-40}
  }
}

# Returns the value of a setting within low and high, or fails naming the range.
proc sim_check::ranged {name text low high unit} {
  if {[catch {waves::number $text $name} value] || $value < $low || $value > $high} {
    waves::fail "$name = '$text' is outside the specification's range, $low to $high$unit"
  }
  return $value
}

proc sim_check::corner {config corner vdd temp code} {
  variable processes
  if {$code ne "" && $code ni {0 1 2 3 4 5 6 7}} {
    waves::fail "CODE = '$code' is no code: give 0 to 7"
  }
  if {$vdd ne ""} {
    ranged VDD $vdd 1.08 1.32 " V"
  }
  set cold 0
  if {$temp ne ""} {
    set cold [expr {[ranged TEMP $temp -40 125 " C"] < 0}]
  }
  if {$corner eq ""} {
    set corner tt
  }
  if {[dict exists $processes $corner]} {
    return [lindex [dict get $processes $corner] $cold]
  }
  set corners [dict keys [records::corners $config]]
  if {$corner ni $corners} {
    waves::fail "CORNER = '$corner' is neither a process ([join [dict keys $processes] {, }])\
      nor a corner of $config ([join $corners {, }])"
  }
  return $corner
}

waves::main make\ sim {
  if {[llength $argv] != 5} {
    waves::fail "usage: tclsh scripts/sim_check.tcl CONFIG CORNER VDD TEMP CODE"
  }
  puts [sim_check::corner {*}$argv]
}
