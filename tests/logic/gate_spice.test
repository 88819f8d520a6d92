package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts gate_spice.tcl]
set cases [file join $root tests cases]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set stdcell [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
file mkdir [file join $root build logic]
configure -tmpdir [file join $root build logic]
set scratch [makeDirectory gate_spice_scratch]

# Runs the converter and returns {exit_code output_text stderr}.
proc convert {netlist {library {}}} {
  global script cases stdcell scratch
  if {$library eq ""} {
    set library $stdcell
  }
  set output [file join $scratch [file rootname [file tail $netlist]].sp]
  file delete -force $output
  set code [catch {exec tclsh $script [file join $cases $netlist] $library $output} message]
  set text ""
  if {[file exists $output]} {
    set channel [open $output r]
    set text [read $channel]
    close $channel
  }
  return [list [expr {$code ? 1 : 0}] $text $message]
}

proc expected {name} {
  global cases
  set channel [open [file join $cases $name] r]
  set text [read $channel]
  close $channel
  return $text
}

# KNOWN ANSWER
test gate_spice-1.1 {port order follows the kit SPICE, buses and escaped names are legal} -body {
  lassign [convert gate_spice_small.v] code text
  list $code $text
} -result [list 0 [expected gate_spice_small.sp]]

test gate_spice-1.2 {every module becomes a subcircuit with outputs first} -body {
  lassign [convert gate_spice_parts.v] code text
  list $code $text
} -result [list 0 [expected gate_spice_parts.sp]]

# FAILURES
test gate_spice-2.1 {garbled netlist fails} -body {
  lassign [convert gate_spice_garbled.v] code text message
  list $code $text [string match "*line 4*" $message]
} -result {1 {} 1}

test gate_spice-2.2 {unknown cell fails} -body {
  lassign [convert gate_spice_unknown.v] code text message
  list $code $text [string match "*sg13g2_inv_9*" $message]
} -result {1 {} 1}

test gate_spice-2.3 {unconnected pin fails} -body {
  lassign [convert gate_spice_open.v] code text message
  list $code $text [string match "*pin B*unconnected*" $message]
} -result {1 {} 1}

test gate_spice-2.4 {missing netlist fails} -body {
  lassign [convert gate_spice_absent.v] code text message
  list $code [string match "*cannot read*" $message]
} -result {1 1}

test gate_spice-2.5 {missing cell library fails} -body {
  lassign [convert gate_spice_small.v [file join $scratch absent.spice]] code text message
  list $code $text [string match "*cannot read*" $message]
} -result {1 {} 1}

test gate_spice-2.6 {module defined twice fails} -body {
  lassign [convert gate_spice_twice.v] code text message
  list $code $text [string match "*line 7*twice*defined twice*" $message]
} -result {1 {} 1}

test gate_spice-2.7 {inout port fails} -body {
  lassign [convert gate_spice_inout.v] code text message
  list $code $text [string match "*inout port A*" $message]
} -result {1 {} 1}

# SEQUENCER NETLIST
# The hand-written top must use the generated parts with their exact pin counts, and the
# generated file must leave the top to it.
proc subcircuit_ports {path} {
  set channel [open $path r]
  set text [regsub -all {\n\+} [read $channel] { }]
  close $channel
  set ports [dict create]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name names]} {
      dict set ports [string tolower $name] [regexp -all -inline {\S+} $names]
    }
  }
  return $ports
}

proc subcircuit_pins {path} {
  return [dict map {name ports} [subcircuit_ports $path] {llength $ports}]
}

# Returns the instance lines of the top that use a generated part, as instance, part and nodes.
proc part_instances {} {
  global root
  set generated [subcircuit_pins [file join $root build logic thurcmp_seq.sp]]
  set channel [open [file join $root spice thurcmp_seq.spice] r]
  set text [regsub -all {\n\+} [read $channel] { }]
  close $channel
  set instances {}
  foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set cell [string tolower [lindex $words end]]
    if {[string match -nocase x* [lindex $words 0]] && [dict exists $generated $cell]} {
      lappend instances [list [lindex $words 0] $cell [lrange $words 1 end-1]]
    }
  }
  return $instances
}

test gate_spice-3.1 {sequencer top instantiates the generated parts} -body {
  set generated [subcircuit_pins [file join $root build logic thurcmp_seq.sp]]
  set uses {}
  foreach instance [part_instances] {
    lassign $instance name cell nodes
    lappend uses $cell [expr {[llength $nodes] == [dict get $generated $cell]}]
  }
  set top [subcircuit_ports [file join $root spice thurcmp_seq.spice]]
  list [dict keys $generated] [lsort -stride 2 $uses] [dict get $top thurcmp_seq]
} -result {{thurcmp_seq_always thurcmp_seq_core} {thurcmp_seq_always 1 thurcmp_seq_core 1}\
  {CLK PD CODE0 CODE1 CODE2 HYST0 HYST1 CODE_Q0 CODE_Q1 CODE_Q2 HYST_Q0 HYST_Q1 PDI HOLD READY VDDC\
  VDD VSS}}

# A bit of CODE or HYST wired to the wrong port of a part passes the pin count, so the nodes on
# those ports are compared by name.
test gate_spice-3.2 {code and hysteresis bits reach the ports of the same name} -body {
  set ports [subcircuit_ports [file join $root build logic thurcmp_seq.sp]]
  set wiring {}
  foreach instance [part_instances] {
    lassign $instance name cell nodes
    foreach port [dict get $ports $cell] node $nodes {
      if {[regexp {CODE|HYST} $port]} {
        lappend wiring $name.$port $node
      }
    }
  }
  lsort -stride 2 $wiring
} -result {xalways.CODE_Q0 CODE_Q0 xalways.CODE_Q1 CODE_Q1 xalways.CODE_Q2 CODE_Q2\
  xalways.CORE_CODE0 core_code0 xalways.CORE_CODE1 core_code1 xalways.CORE_CODE2 core_code2\
  xalways.CORE_HYST0 core_hyst0 xalways.CORE_HYST1 core_hyst1 xalways.HYST_Q0 HYST_Q0\
  xalways.HYST_Q1 HYST_Q1 xcore.CODE0 CODE0 xcore.CODE1 CODE1 xcore.CODE2 CODE2\
  xcore.CODE_Q0 core_code0 xcore.CODE_Q1 core_code1 xcore.CODE_Q2 core_code2 xcore.HYST0 HYST0\
  xcore.HYST1 HYST1 xcore.HYST_Q0 core_hyst0 xcore.HYST_Q1 core_hyst1}

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
