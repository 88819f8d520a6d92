#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl table FOLDER OUTPUT.rst LABEL CROSSING...
#        tclsh scripts/crossings.tcl worst FOLDER CROSSING...
# A crossing is PROCESS_VDD_TEMP (ss_1.08_-40), a corner of records/thurcmp.toml. FOLDER holds
# the --out folders of signoff sim for make crossings, in any layout.

source [file join [file dirname [info script]] records.tcl]

namespace eval crossings {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable vcms {0.1 0.35}

  # Delay rows: row, code, overdrive, title
  variable delay_rows {
    delay_code7 7 0.01 "delay at code 7"
    delay_code0 0 0.01 "delay at code 0"
    delay_code7_5mv 7 0.005 "delay at code 7 with 5 mV overdrive"
  }
}

# LIMITS
# Returns the max of each named row of the locked limits file.
proc crossings::limits {path names} {
  set limits [dict create]
  set block ""
  set name ""
  foreach line [concat [split [records::read_text $path] \n] {{[end]}}] {
    if {[regexp {^\s*\[} $line]} {
      if {$block eq "spec" && $name ne "" && [info exists max]} {
        dict set limits $name [waves::number $max "$path row $name"]
      }
      set block [expr {[regexp {^\s*\[\[spec\]\]} $line] ? "spec" : ""}]
      set name ""
      unset -nocomplain max
    } elseif {$block eq "spec"} {
      regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
      regexp {^\s*max\s*=\s*(\S+)} $line -> max
    }
  }
  foreach name $names {
    if {![dict exists $limits $name]} {
      waves::fail "$path: no row $name with a max"
    }
  }
  return $limits
}

# RUNS
proc crossings::parse {crossing} {
  if {![regexp {^(tt|ss|ff|sf|fs)_([0-9.]+)_(-?[0-9.]+)$} $crossing -> process vdd temp]} {
    waves::fail "crossing '$crossing' is not PROCESS_VDD_TEMP"
  }
  return [list $process $vdd $temp]
}

# Returns the crossing whose process, supply and temperature a run's settings match.
proc crossings::crossing_of {run settings crossings} {
  foreach crossing $crossings {
    lassign [parse $crossing] process vdd temp
    if {[dict get $settings process] eq $process && abs([dict get $settings vdd] - $vdd) < 1e-9
        && abs([dict get $settings temp] - $temp) < 1e-9} {
      return $crossing
    }
  }
  waves::fail "$run ran at [records::where $settings], at none of the crossings asked"
}

# Sorts the runs of folder into a dict keyed by bench, netlist and crossing, each a list of
# {run settings}. A run at no crossing asked for fails.
proc crossings::collect {folder crossings} {
  set sorted [dict create]
  foreach entry [records::runs $folder] {
    lassign $entry run bench netlist settings
    dict lappend sorted [list $bench $netlist [crossing_of $run $settings $crossings]] [list $run $settings]
  }
  return $sorted
}

proc crossings::runs_of {sorted bench netlist crossing} {
  set key [list $bench $netlist $crossing]
  if {![dict exists $sorted $key]} {
    waves::fail "no $bench run"
  }
  return [dict get $sorted $key]
}

# FIGURES
# Each returns a dict of figures, failing on a missing, garbled or incomplete run.
# Returns row -> {worst vcm} and trip_low, trip_high for the delay runs of one crossing.
proc crossings::delay_figures {sorted netlist crossing {rows {}}} {
  variable vcms
  variable delay_rows
  set figures [dict create]
  set seen [dict create]
  set trips {}
  foreach entry [runs_of $sorted delay $netlist $crossing] {
    lassign $entry run settings
    set code [format %g [records::setting $run $settings code]]
    set vcm [format %g [records::setting $run $settings vcm]]
    set overdrive [format %g [records::setting $run $settings overdrive]]
    foreach {row row_code row_overdrive title} $delay_rows {
      if {$code ne $row_code || $overdrive ne [format %g $row_overdrive] || $vcm ni $vcms} {
        continue
      }
      set value [records::figure $run run.log tpd_ns]
      if {$value <= 0} {
        waves::fail "[file join $run run.log]: tpd_ns = $value is not a positive delay"
      }
      if {![dict exists $figures $row] || $value > [lindex [dict get $figures $row] 0]} {
        dict set figures $row [list $value $vcm]
      }
      dict set seen $row,$vcm 1
      if {$overdrive eq "0.01"} {
        lappend trips [records::figure $run run.log trip_mv]
      }
    }
  }
  foreach {row code overdrive title} $delay_rows {
    if {$rows ne "" && $row ni $rows} {
      continue
    }
    foreach vcm $vcms {
      if {![dict exists $seen $row,$vcm]} {
        waves::fail "no $title and vcm = $vcm V"
      }
    }
  }
  if {[llength $trips] > 0} {
    dict set figures trip_low [waves::worst $trips min]
    dict set figures trip_high [waves::worst $trips max]
  }
  return $figures
}

proc crossings::pdcurrent_figures {sorted crossing} {
  set values {}
  foreach entry [runs_of $sorted pdcurrent schematic $crossing] {
    lappend values [records::figure [lindex $entry 0] run.log ipd_na]
  }
  return [dict create ipd [waves::worst $values]]
}

proc crossings::wake_figures {sorted crossing} {
  set figures [dict create]
  foreach entry [runs_of $sorted wake schematic $crossing] {
    foreach name {wake_ns glitches} {
      set value [records::figure [lindex $entry 0] post.log $name]
      if {![dict exists $figures $name] || $value > [dict get $figures $name]} {
        dict set figures $name $value
      }
    }
  }
  return $figures
}

# WORST CROSSINGS
# Returns row -> {crossing value vcm}, the slowest crossing of each delay row on the schematic
# among the crossings whose runs are complete.
proc crossings::worst {sorted crossings} {
  variable delay_rows
  set worst [dict create]
  foreach crossing $crossings {
    parse $crossing
    foreach {row code overdrive title} $delay_rows {
      if {[catch {delay_figures $sorted schematic $crossing [list $row]} figures]} {
        continue
      }
      lassign [dict get $figures $row] value vcm
      if {![dict exists $worst $row] || $value > [lindex [dict get $worst $row] 1]} {
        dict set worst $row [list $crossing $value $vcm]
      }
    }
  }
  return $worst
}

# TABLE
proc crossings::cell {value limit pattern where {stretch 0}} {
  set text [format $pattern $value]
  if {$where ne ""} {
    append text " ($where)"
  }
  if {$limit ne "" && $value > $limit} {
    append text [expr {$stretch ? ", stretch missed" : ", missed"}]
  }
  return $text
}

proc crossings::report {sorted crossings limits} {
  variable delay_rows
  set rows {}
  set misses {}
  set stretch_misses {}
  set failures {}
  set absent {}
  foreach crossing $crossings {
    lassign [parse $crossing] process vdd temp
    set where "$process, $vdd V, $temp C"
    set row [list $process $vdd $temp]
    set crossing_failures {}

    # DELAY
    if {[catch {delay_figures $sorted schematic $crossing} delay]} {
      lappend crossing_failures "delay at $where: $delay"
      lappend row "not run" "not run" "not run" "not run"
    } else {
      foreach {name code overdrive title} $delay_rows {
        lassign [dict get $delay $name] value vcm
        set limit [dict get $limits $name]
        set stretch [expr {$overdrive < 0.01}]
        lappend row [cell $value $limit %.2f "$vcm V" $stretch]
        if {$value > $limit} {
          set text "[string toupper $title 0 0], $where: [format %.2f $value] ns at vcm = $vcm V, against at most [format %g $limit] ns."
          if {$stretch} {
            lappend stretch_misses $text
          } else {
            lappend misses $text
          }
        }
      }
      lappend row "[format %.2f [dict get $delay trip_low]] to [format %.2f [dict get $delay trip_high]]"
    }

    # POWER-DOWN
    # The specification bounds it at typical and 27 C and at 125 C, and states nothing at -40 C.
    if {[catch {pdcurrent_figures $sorted $crossing} pdcurrent]} {
      lappend crossing_failures "power-down current at $where: $pdcurrent"
      lappend row "not run"
    } else {
      set value [dict get $pdcurrent ipd]
      if {$temp >= 125} {
        set limit [dict get $limits powerdown_hot]
      } elseif {$process eq "tt" && $temp == 27} {
        set limit [dict get $limits powerdown_typical]
      } else {
        set limit ""
      }
      lappend row [cell $value $limit %.1f ""]
      if {$limit ne "" && $value > $limit} {
        lappend misses "Power-down current, $where: [format %.1f $value] nA, against at most [format %g $limit] nA."
      }
    }

    # WAKE-UP
    if {[catch {wake_figures $sorted $crossing} wake]} {
      lappend crossing_failures "wake-up at $where: $wake"
      lappend row "not run" "not run"
    } else {
      set limit [dict get $limits wake_time]
      set value [dict get $wake wake_ns]
      lappend row [cell $value $limit %.1f ""]
      if {$value > $limit} {
        lappend misses "Wake-up at code 7, $where: [format %.1f $value] ns, against at most [format %g $limit] ns."
      }
      set limit [dict get $limits wake_glitch]
      set value [dict get $wake glitches]
      lappend row [cell $value $limit %g ""]
      if {$value > $limit} {
        lappend misses "Output glitches after PD release, $where: [format %g $value], against at most [format %g $limit]."
      }
    }
    lappend rows $row

    # A crossing with no run at all is named once.
    if {[llength $crossing_failures] == 3 && [llength [lsearch -all -glob $crossing_failures "*: no * run"]] == 3} {
      lappend absent $where
    } else {
      lappend failures {*}$crossing_failures
    }
  }

  # EXTRACTED CORE
  # Each delay row again at its slowest crossing, on the extracted analog path.
  set extracted {}
  set worst [worst $sorted $crossings]
  foreach {name code overdrive title} $delay_rows {
    set limit [dict get $limits $name]
    set stretch [expr {$overdrive < 0.01}]
    set runs_at {}
    foreach crossing $crossings {
      if {[dict exists $sorted [list delay extracted $crossing]]} {
        if {![catch {delay_figures $sorted extracted $crossing [list $name]} figures]} {
          lappend runs_at $crossing
        } elseif {![string match "no *" $figures]} {
          lappend failures "$title on the extracted analog path: $figures"
        }
      }
    }
    if {![dict exists $worst $name]} {
      lappend failures "$title on the extracted analog path: no complete schematic runs to find the slowest crossing"
      lappend extracted [list [string toupper $title 0 0] "none" "not run" "not run"]
      continue
    }
    lassign [dict get $worst $name] crossing schematic_value schematic_vcm
    lassign [parse $crossing] process vdd temp
    set where "$process, $vdd V, $temp C"
    set row [list [string toupper $title 0 0] $where [cell $schematic_value $limit %.2f "$schematic_vcm V" $stretch]]
    if {$crossing ni $runs_at} {
      set others [expr {[llength $runs_at] > 0 ? ", only at [join $runs_at {, }]" : ""}]
      lappend failures "$title on the extracted analog path at $where: not run$others"
      lappend row "not run"
    } else {
      lassign [dict get [delay_figures $sorted extracted $crossing [list $name]] $name] value vcm
      lappend row [cell $value $limit %.2f "$vcm V" $stretch]
      if {$value > $limit} {
        set text "[string toupper $title 0 0], $where, extracted analog path: [format %.2f $value] ns at vcm = $vcm V, against at most [format %g $limit] ns."
        if {$stretch} {
          lappend stretch_misses $text
        } else {
          lappend misses $text
        }
      }
    }
    lappend extracted $row
  }
  return [dict create rows $rows misses $misses stretch_misses $stretch_misses failures $failures \
    absent $absent extracted $extracted]
}

# DOCUMENT
proc crossings::document {result label limits} {
  set text ".. Generated by scripts/crossings.tcl from the runs of make crossings. Do not edit.\n\n"
  append text "Corner crossings\n================\n\n"
  append text [records::fill "We ran the shortest bench of each row once at the crossings of the\
    specification's ranges: process ss, ff, sf and fs, each at 1.08 and 1.32 V and at -40 and\
    125 C, and typical process at both supply ends at 27 C. These runs are a record outside CI.\
    The table of results comes from the schematic (xschem netlists, sequencer as synthesised kit\
    cells), also where the analog path is drawn. The slowest crossing of each delay row was then run\
    again on the extracted analog path, in the last table. Nothing here comes from the model."] \n
  append text [records::fill "The runs are those of $label."] \n
  foreach item {
    "Every run is signoff sim on records/thurcmp.toml, whose corners include each crossing
    (sf and fs too) and which holds no rows, so signoff judges nothing here."
    "Delay is the delay bench at codes 0 and 7, both ends of the common mode, for a step ending
    10 mV past the trip point that the bench finds first. The table gives the worse end, with
    its vcm. The 5 mV column is the stretch row, from runs at code 7 with 5 mV overdrive."
    "Trip is trip_mv of the 10 mV runs (trip point less vcm, nominal devices), lowest to highest
    over both codes and both ends. It has no limit of its own."
    "Power-down is the pdcurrent bench, the worse of CLK low and CLK running. The specification
    bounds it at typical and 27 C and at 125 C, and states no bound at -40 C."
    "Wake-up and glitches come from the wake bench at code 7."
    "The passives follow the process as in the configuration's corners: wcs at ss, bcs at ff,
    typical at tt, sf and fs."
  } {
    append text [records::fill $item "- " "  "]
  }
  append text \n

  append text "Results\n-------\n\n"
  set headers {process "VDD (V)" "temp (C)" "delay, code 7 (ns)" "delay, code 0 (ns)"
    "delay, code 7, 5 mV (ns)" "trip (mV)" "power-down (nA)" "wake-up (ns)" glitches}
  set limit_row [list limit "" "" "at most [format %g [dict get $limits delay_code7]]" \
    "at most [format %g [dict get $limits delay_code0]]" \
    "at most [format %g [dict get $limits delay_code7_5mv]], stretch" none \
    "at most [format %g [dict get $limits powerdown_typical]] at tt and 27 C, [format %g [dict get $limits powerdown_hot]] at 125 C" \
    "at most [format %g [dict get $limits wake_time]]" [format %g [dict get $limits wake_glitch]]]
  append text [records::list_table [concat [list $headers $limit_row] [dict get $result rows]] 2]

  append text "Extracted analog path at the slowest crossings\n----------------------------------------------\n\n"
  append text [records::fill "Each delay row at its slowest crossing of the table above, run again\
    with the whole analog path as extracted by signoff from its layout, at both ends of the\
    common mode. Both columns give the worse end."] \n
  set headers {row crossing "schematic (ns)" "extracted analog path (ns)"}
  append text [records::list_table [concat [list $headers] [dict get $result extracted]]]

  append text "Misses\n------\n\n"
  set misses [dict get $result misses]
  set failures [dict get $result failures]
  set absent [dict get $result absent]
  if {[llength $misses] == 0 && [llength $failures] == 0 && [llength $absent] == 0} {
    append text "No figure misses a binding limit at any crossing.\n"
  }
  foreach miss $misses {
    append text [records::fill $miss "- " "  "]
  }
  foreach failure $failures {
    append text [records::fill "Not run or unreadable: $failure" "- " "  "]
  }
  if {[llength $absent] > 0} {
    append text "[expr {[llength $misses] + [llength $failures] > 0 ? "\n" : ""}]These crossings were not run at all:\n\n"
    foreach where $absent {
      append text "- $where\n"
    }
  }
  if {[llength [dict get $result stretch_misses]] > 0} {
    append text "\nThe stretch row gates nothing. It is missed here:\n\n"
    foreach miss [dict get $result stretch_misses] {
      append text [records::fill $miss "- " "  "]
    }
  }
  return $text
}

# MAIN
proc crossings::table {arguments} {
  variable root
  if {[llength $arguments] < 4} {
    waves::fail "usage: tclsh scripts/crossings.tcl table FOLDER OUTPUT.rst LABEL CROSSING..."
  }
  set crossings [lassign $arguments folder output label]
  foreach crossing $crossings {
    parse $crossing
  }
  set limits [limits [file join $root signoff thurcmp.limits.toml] \
    {delay_code7 delay_code0 delay_code7_5mv powerdown_typical powerdown_hot wake_time wake_glitch}]
  set result [report [collect $folder $crossings] $crossings $limits]
  records::write_text $output [document $result $label $limits]

  # A run that is missing or unreadable fails the target, after the table says so.
  foreach failure [dict get $result failures] {
    puts stderr "crossings: $failure"
  }
  foreach where [dict get $result absent] {
    puts stderr "crossings: no run at $where"
  }
  if {[llength [dict get $result failures]] + [llength [dict get $result absent]] > 0} {
    exit 1
  }
}

# Prints "CODE OVERDRIVE CROSSING" for the slowest crossing of each delay row on the schematic.
proc crossings::print_worst {arguments} {
  variable delay_rows
  if {[llength $arguments] < 2} {
    waves::fail "usage: tclsh scripts/crossings.tcl worst FOLDER CROSSING..."
  }
  set crossings [lassign $arguments folder]
  foreach crossing $crossings {
    parse $crossing
  }
  set worst [worst [collect $folder $crossings] $crossings]
  if {[dict size $worst] == 0} {
    waves::fail "no delay row has complete schematic runs in $folder"
  }
  foreach {name code overdrive title} $delay_rows {
    if {[dict exists $worst $name]} {
      puts "$code $overdrive [lindex [dict get $worst $name] 0]"
    }
  }
}

waves::main crossings {
  set arguments [lassign $argv mode]
  switch -- $mode {
    table { crossings::table $arguments }
    worst { crossings::print_worst $arguments }
    default { waves::fail "usage: tclsh scripts/crossings.tcl table|worst FOLDER ..." }
  }
}
