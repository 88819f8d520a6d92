#!/usr/bin/env tclsh
# usage: tclsh scripts/iref_table.tcl FOLDER OUTPUT.rst LABEL CURRENTS CORNER...
# FOLDER holds the --out folders of signoff sim for make iref, CURRENTS the bench reference
# currents in A ("1.6e-6 2.4e-6").

source [file join [file dirname [info script]] records.tcl]

namespace eval iref {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable vcms {0.1 0.35}

  # Columns: key, bench, code, overdrive, log, figure, row of the limits, title, unit
  variable columns {
    delay7 delay 7 0.01 run.log tpd_ns delay_code7 "delay, code 7" ns
    delay0 delay 0 0.01 run.log tpd_ns delay_code0 "delay, code 0" ns
    delay7_5mv delay 7 0.005 run.log tpd_ns delay_code7_5mv "delay, code 7, 5 mV" ns
    supply7 current 7 "" run.log idd_ua supply_code7 "supply, code 7" uA
    supply0 current 0 "" run.log idd_ua supply_code0 "supply, code 0" uA
    wake7 wake 7 "" post.log wake_ns wake_time "wake-up, code 7" ns
    glitches wake 7 "" post.log glitches wake_glitch "glitches, code 7" ""
  }
}

# Returns the max and the corners of each named row of the locked limits file.
proc iref::limits {path names} {
  set limits [dict create]
  set block ""
  set name ""
  set corners ""
  foreach line [concat [split [records::read_text $path] \n] {{[end]}}] {
    if {[regexp {^\s*\[} $line]} {
      if {$block eq "spec" && $name ne "" && [info exists max]} {
        dict set limits $name [list [waves::number $max "$path row $name"] $corners]
      }
      set block [expr {[regexp {^\s*\[\[spec\]\]} $line] ? "spec" : ""}]
      set name ""
      set corners ""
      unset -nocomplain max
    } elseif {$block eq "spec"} {
      regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
      regexp {^\s*max\s*=\s*(\S+)} $line -> max
      if {[regexp {^\s*corners\s*=\s*\[(.*)\]} $line -> list]} {
        set corners [regexp -all -inline {[A-Za-z0-9_]+} $list]
      }
    }
  }
  foreach name $names {
    if {![dict exists $limits $name]} {
      waves::fail "$path: no row $name with a max"
    }
  }
  return $limits
}

# Returns the reference current among currents that a run was set to.
proc iref::current_of {run settings currents} {
  set value [records::setting $run $settings iref_current]
  foreach current $currents {
    if {abs($value - $current) < 1e-12} {
      return $current
    }
  }
  waves::fail "[file join $run run.sp]: iref_current = $value A is none of $currents"
}

# FIGURES
# Returns a dict keyed by {column corner current} of {worst vcm}, a dict of failures keyed the
# same way, and the netlists seen.
proc iref::collect {folder corners names currents} {
  variable columns
  variable vcms
  set figures [dict create]
  set seen [dict create]
  set broken [dict create]
  set netlists {}
  foreach entry [records::runs $folder] {
    lassign $entry run bench netlist settings
    set corner [records::corner_of $run $settings $corners $names]
    set current [current_of $run $settings $currents]
    set code [format %g [records::setting $run $settings code]]
    set used 0
    foreach {key column_bench column_code overdrive log figure row title unit} $columns {
      if {$bench ne $column_bench || $code ne $column_code} {
        continue
      }
      set vcm ""
      if {$overdrive ne ""} {
        if {[format %g [records::setting $run $settings overdrive]] ne [format %g $overdrive]} {
          continue
        }
        set vcm [format %g [records::setting $run $settings vcm]]
        if {$vcm ni $vcms} {
          continue
        }
      }
      set used 1
      set cell [list $key $corner $current]
      if {[catch {records::figure $run $log $figure} value]} {
        dict set broken $cell $value
        continue
      }
      if {$bench eq "delay" && $value <= 0} {
        dict set broken $cell "[file join $run $log]: $figure = $value is not a positive delay"
        continue
      }
      if {![dict exists $figures $cell] || $value > [lindex [dict get $figures $cell] 0]} {
        dict set figures $cell [list $value $vcm]
      }
      dict set seen [list $key $corner $current $vcm] 1
    }
    if {$used && $netlist ni $netlists} {
      lappend netlists $netlist
    }
  }

  # A delay needs both ends of the common mode.
  foreach {key bench code overdrive log figure row title unit} $columns {
    foreach corner $names {
      foreach current $currents {
        foreach vcm [expr {$overdrive eq "" ? {{}} : $vcms}] {
          if {![dict exists $seen [list $key $corner $current $vcm]]} {
            dict unset figures [list $key $corner $current]
            set text "no $bench run at code $code"
            if {$vcm ne ""} {
              append text ", [format %g [expr {$overdrive * 1000}]] mV, vcm = $vcm V"
            }
            dict set figures [list $key $corner $current] [list failed $text]
          }
        }
      }
    }
  }
  dict for {cell message} $broken {
    dict set figures $cell [list failed $message]
  }
  return [list $figures $netlists]
}

# DOCUMENT
proc iref::document {figures netlists label limits names currents} {
  variable columns
  set text ".. Generated by scripts/iref_table.tcl from the runs of make iref. Do not edit.\n\n"
  append text "Reference current range\n=======================\n\n"
  set low [format %g [expr {[lindex $currents 0] * 1e6}]]
  set high [format %g [expr {[lindex $currents end] * 1e6}]]
  set netlist [expr {$netlists eq "extracted" ? "the extracted analog path (the sequencer as its gate netlist)" : "the schematic"}]
  append text [records::fill "We ran the delay, current and wake benches with the bench reference\
    set to [join [lmap current $currents {format %g [expr {$current * 1e6}]}] " and "] uA\
    instead of 2 uA, at [expr {[llength $names] > 1 ? "the corners" : "the corner"}] [join $names {, }]\
    of the specification, on $netlist.\
    These runs are a record outside CI, made by signoff sim on records/thurcmp.toml with\
    iref_current set."] \n
  append text [records::fill "The runs are those of $label."] \n
  foreach item {
    "Delay is the delay bench at both ends of the common mode, for a step ending 10 mV (or 5 mV)
    past the trip point. The table gives the worse end, with its vcm."
    "Supply is the current bench, VDD pin and reference together, the larger of both decision
    states. The specification states it at tt only."
    "Wake-up and glitches come from the wake bench at code 7."
  } {
    append text [records::fill $item "- " "  "]
  }
  append text \n

  set headers {corner "IREF (uA)"}
  set limit_row {limit ""}
  foreach {key bench code overdrive log figure row title unit} $columns {
    lappend headers [expr {$unit eq "" ? $title : "$title ($unit)"}]
    lassign [dict get $limits $row] max corners
    set bound "at most [format %g $max]"
    if {$corners ne ""} {
      append bound " at [join $corners {, }]"
    }
    if {$row eq "delay_code7_5mv"} {
      append bound ", stretch"
    }
    lappend limit_row $bound
  }
  set rows [list $headers $limit_row]
  set misses {}
  set failures {}
  foreach corner $names {
    foreach current $currents {
      set uA [format %g [expr {$current * 1e6}]]
      set row [list $corner $uA]
      foreach {key bench code overdrive log figure limit_name title unit} $columns {
        lassign [dict get $figures [list $key $corner $current]] value vcm
        if {$value eq "failed"} {
          lappend row "not run"
          lappend failures "[string toupper $title 0 0] at $corner, IREF $uA uA: $vcm"
          continue
        }
        set pattern [expr {$bench eq "delay" ? "%.2f" : ($key eq "glitches" ? "%g" : "%.1f")}]
        set cell [format $pattern $value]
        if {$vcm ne ""} {
          append cell " ($vcm V)"
        }
        lassign [dict get $limits $limit_name] max corners
        if {$value > $max && ($corners eq "" || $corner in $corners)} {
          set stretch [expr {$limit_name eq "delay_code7_5mv"}]
          append cell [expr {$stretch ? ", stretch missed" : ", missed"}]
          set unit_text [expr {$unit eq "" ? "" : " $unit"}]
          lappend misses [list $stretch "[string toupper $title 0 0] at $corner, IREF $uA uA:\
            [format $pattern $value]$unit_text[expr {$vcm ne "" ? " at vcm = $vcm V" : ""}],\
            against at most [format %g $max]$unit_text."]
        }
        lappend row $cell
      }
      lappend rows $row
    }
  }
  append text "Results\n-------\n\n"
  append text [records::list_table $rows 2]

  append text "Misses\n------\n\n"
  set binding [lmap miss $misses {expr {[lindex $miss 0] ? [continue] : [lindex $miss 1]}}]
  set stretch [lmap miss $misses {expr {[lindex $miss 0] ? [lindex $miss 1] : [continue]}}]
  if {[llength $binding] == 0 && [llength $failures] == 0} {
    append text "No figure misses a binding limit.\n"
  }
  foreach miss $binding {
    append text [records::fill $miss "- " "  "]
  }
  foreach failure $failures {
    append text [records::fill "Not run or unreadable: $failure" "- " "  "]
  }
  if {[llength $stretch] > 0} {
    append text "\nThe stretch row gates nothing. It is missed here:\n\n"
    foreach miss $stretch {
      append text [records::fill $miss "- " "  "]
    }
  }
  return [list $text $failures]
}

proc iref::main {arguments} {
  variable root
  variable columns
  if {[llength $arguments] < 5} {
    waves::fail "usage: tclsh scripts/iref_table.tcl FOLDER OUTPUT.rst LABEL CURRENTS CORNER..."
  }
  set names [lassign $arguments folder output label currents]
  set currents [lmap current $currents {waves::number $current "reference current"}]
  if {[llength $currents] == 0} {
    waves::fail "no reference current given"
  }
  set corners [records::corners [file join $root records thurcmp.toml]]
  set rows [lsort -unique [lmap {key bench code overdrive log figure row title unit} $columns {set row}]]
  set limits [limits [file join $root signoff thurcmp.limits.toml] $rows]
  lassign [collect $folder $corners $names $currents] figures netlists
  if {[llength $netlists] > 1} {
    waves::fail "$folder holds runs on both the schematic and the extracted analog path"
  }
  lassign [document $figures $netlists $label $limits $names $currents] text failures
  records::write_text $output $text

  # A run that is missing or unreadable fails the target, after the table says so.
  foreach failure $failures {
    puts stderr "iref: $failure"
  }
  if {[llength $failures] > 0} {
    exit 1
  }
}

waves::main iref {
  iref::main $argv
}
