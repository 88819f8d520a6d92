#!/usr/bin/env tclsh
# usage: tclsh scripts/crossings.tcl FOLDER OUTPUT.rst LABEL CROSSING...
# A crossing is PROCESS_VDD_TEMP (ss_1.08_-40), with its runs in FOLDER/CROSSING/BENCH.

source [file join [file dirname [info script]] waves.tcl]

namespace eval crossings {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable codes {0 7}
  variable vcms {0.1 0.35}
}

proc crossings::read_text {path} {
  if {![file isfile $path] || ![file readable $path]} {
    waves::fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# LIMITS
# Returns the max of each named row of the locked limits file.
proc crossings::limits {path names} {
  set limits [dict create]
  set block ""
  set name ""
  foreach line [concat [split [read_text $path] \n] {{[end]}}] {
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
# Returns the settings of a run deck: process, temp, and every single .param NAME=NUMBER line.
# A .param given twice takes the later value, as in ngspice, since signoff appends a row's
# parameters after the deck's own defaults. Process and temp given twice with different values
# fail.
proc crossings::run_settings {path} {
  set settings [dict create]
  foreach line [split [read_text $path] \n] {
    if {[regexp {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\S+)\s*$} $line -> process]} {
      set pair [list process $process]
    } elseif {[regexp {^\.temp\s+(\S+)\s*$} $line -> temp]} {
      set pair [list temp [waves::number $temp "$path .temp"]]
    } elseif {[regexp {^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      set pair [list $name [waves::number $value "$path .param $name"]]
    } else {
      continue
    }
    lassign $pair name value
    if {$name in {process temp} && [dict exists $settings $name] && [dict get $settings $name] != $value} {
      waves::fail "$path: $name is both [dict get $settings $name] and $value"
    }
    dict set settings $name $value
  }
  foreach name {process temp vdd} {
    if {![dict exists $settings $name]} {
      waves::fail "$path: no $name"
    }
  }
  return $settings
}

# Returns the run folders of one bench of a crossing, after checking that each ran there.
proc crossings::bench_runs {folder crossing bench} {
  lassign [split $crossing _] process vdd temp
  set runs {}
  foreach run [waves::run_folders [file join $folder $crossing $bench]] {
    set settings [run_settings [file join $run run.sp]]
    if {[dict get $settings process] ne $process || abs([dict get $settings vdd] - $vdd) > 1e-9
        || abs([dict get $settings temp] - $temp) > 1e-9} {
      waves::fail "$run ran at [dict get $settings process], [format %g [dict get $settings vdd]] V,\
        [format %g [dict get $settings temp]] C, not at $process, $vdd V, $temp C"
    }
    lappend runs [list $run $settings]
  }
  if {[llength $runs] == 0} {
    waves::fail "no $bench run in [file join $folder $crossing $bench]"
  }
  return $runs
}

# FIGURES
# Each returns a dict of figures, failing on a missing, garbled or incomplete run.
proc crossings::delay_figures {folder crossing} {
  variable codes
  variable vcms
  set figures [dict create trip_low {} trip_high {}]
  foreach run [bench_runs $folder $crossing delay] {
    lassign $run path settings
    foreach name {code vcm overdrive} {
      if {![dict exists $settings $name]} {
        waves::fail "$path: no $name"
      }
    }
    set code [format %g [dict get $settings code]]
    set vcm [format %g [dict get $settings vcm]]
    if {$code ni $codes || $vcm ni $vcms} {
      continue
    }
    set overdrive [dict get $settings overdrive]
    if {abs($overdrive - 0.01) < 1e-9} {
      set name tpd
    } elseif {abs($overdrive - 0.005) < 1e-9} {
      set name stretch
    } else {
      waves::fail "$path: overdrive [format %g $overdrive] V is neither 10 nor 5 mV"
    }
    set log [file join $path run.log]
    set value [waves::log_figure $log tpd_ns]
    if {$value <= 0} {
      waves::fail "$log: tpd_ns = $value is not a positive delay"
    }
    set key ${name}_$code
    if {![dict exists $figures $key] || $value > [lindex [dict get $figures $key] 0]} {
      dict set figures $key [list $value $vcm]
    }
    set trip [waves::log_figure $log trip_mv]
    dict set figures trip_low [expr {[dict get $figures trip_low] eq "" ? $trip : min($trip, [dict get $figures trip_low])}]
    dict set figures trip_high [expr {[dict get $figures trip_high] eq "" ? $trip : max($trip, [dict get $figures trip_high])}]
    dict set figures seen_${name}_${code}_$vcm 1
  }
  foreach code $codes {
    foreach vcm $vcms {
      if {![dict exists $figures seen_tpd_${code}_$vcm]} {
        waves::fail "no delay run at code $code and vcm = $vcm V for $crossing"
      }
    }
  }
  foreach vcm $vcms {
    if {![dict exists $figures seen_stretch_7_$vcm]} {
      waves::fail "no 5 mV delay run at code 7 and vcm = $vcm V for $crossing"
    }
  }
  return $figures
}

proc crossings::pdcurrent_figures {folder crossing} {
  set worst {}
  foreach run [bench_runs $folder $crossing pdcurrent] {
    set value [waves::log_figure [file join [lindex $run 0] run.log] ipd_na]
    if {$worst eq "" || $value > $worst} {
      set worst $value
    }
  }
  return [dict create ipd $worst]
}

proc crossings::wake_figures {folder crossing} {
  set figures [dict create]
  foreach run [bench_runs $folder $crossing wake] {
    set log [file join [lindex $run 0] post.log]
    foreach name {wake_ns glitches} {
      set value [waves::log_figure $log $name]
      if {![dict exists $figures $name] || $value > [dict get $figures $name]} {
        dict set figures $name $value
      }
    }
  }
  return $figures
}

# TABLE
proc crossings::cell {value limit pattern unit where {stretch 0}} {
  set text [format $pattern $value]
  if {$where ne ""} {
    append text " ($where)"
  }
  if {$limit ne "" && $value > $limit} {
    append text [expr {$stretch ? ", stretch missed" : ", missed"}]
  }
  return $text
}

proc crossings::report {folder label crossings limits} {
  set rows {}
  set misses {}
  set stretch_misses {}
  set failures {}
  set absent {}
  foreach crossing $crossings {
    if {![regexp {^(tt|ss|ff|sf|fs)_([0-9.]+)_(-?[0-9.]+)$} $crossing -> process vdd temp]} {
      waves::fail "crossing '$crossing' is not PROCESS_VDD_TEMP"
    }
    set where "$process, $vdd V, $temp C"
    set row [list $process $vdd $temp]
    set crossing_failures {}

    # DELAY
    if {[catch {delay_figures $folder $crossing} delay]} {
      lappend crossing_failures "delay at $where: $delay"
      lappend row "not run" "not run" "not run" "not run"
    } else {
      foreach code {7 0} row_name {delay_code7 delay_code0} {
        lassign [dict get $delay tpd_$code] value vcm
        set limit [dict get $limits $row_name]
        lappend row [cell $value $limit %.2f ns "$vcm V"]
        if {$value > $limit} {
          lappend misses "Delay at code $code, $where: [format %.2f $value] ns at vcm = $vcm V, against at most [format %g $limit] ns."
        }
      }
      lassign [dict get $delay stretch_7] value vcm
      set limit [dict get $limits delay_code7_5mv]
      lappend row [cell $value $limit %.2f ns "$vcm V" 1]
      if {$value > $limit} {
        lappend stretch_misses "Delay at code 7 with 5 mV overdrive, $where: [format %.2f $value] ns at vcm = $vcm V, against at most [format %g $limit] ns."
      }
      lappend row "[format %.2f [dict get $delay trip_low]] to [format %.2f [dict get $delay trip_high]]"
    }

    # POWER-DOWN
    # The specification bounds it at typical and 27 C and at 125 C, and states nothing at -40 C.
    if {[catch {pdcurrent_figures $folder $crossing} pdcurrent]} {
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
      lappend row [cell $value $limit %.1f nA ""]
      if {$limit ne "" && $value > $limit} {
        lappend misses "Power-down current, $where: [format %.1f $value] nA, against at most [format %g $limit] nA."
      }
    }

    # WAKE-UP
    if {[catch {wake_figures $folder $crossing} wake]} {
      lappend crossing_failures "wake-up at $where: $wake"
      lappend row "not run" "not run"
    } else {
      set limit [dict get $limits wake_time]
      set value [dict get $wake wake_ns]
      lappend row [cell $value $limit %.1f ns ""]
      if {$value > $limit} {
        lappend misses "Wake-up at code 7, $where: [format %.1f $value] ns, against at most [format %g $limit] ns."
      }
      set limit [dict get $limits wake_glitch]
      set value [dict get $wake glitches]
      lappend row [cell $value $limit %g "" ""]
      if {$value > $limit} {
        lappend misses "Output glitches after PD release, $where: [format %g $value], against at most [format %g $limit]."
      }
    }
    lappend rows $row

    # A crossing with no run at all is named once.
    if {[llength $crossing_failures] == 3 && [llength [lsearch -all -glob $crossing_failures "*: no * run in *"]] == 3} {
      lappend absent $where
    } else {
      lappend failures {*}$crossing_failures
    }
  }
  return [dict create rows $rows misses $misses stretch_misses $stretch_misses failures $failures absent $absent]
}

# DOCUMENT
# Returns text filled to lines of at most width characters, each after prefix, the first after first.
proc crossings::fill {text {first ""} {prefix ""} {width 78}} {
  set lines {}
  set line $first
  set empty 1
  foreach word [regexp -all -inline {\S+} $text] {
    if {!$empty && [string length "$line $word"] > $width} {
      lappend lines $line
      set line $prefix$word
    } elseif {$empty} {
      append line $word
    } else {
      append line " $word"
    }
    set empty 0
  }
  lappend lines $line
  return "[join $lines \n]\n"
}

proc crossings::document {result label limits} {
  set text ".. Generated by scripts/crossings.tcl from the runs of make crossings. Do not edit.\n\n"
  append text "Corner crossings\n================\n\n"
  append text [fill "We ran the shortest bench of each row once at the crossings of the\
    specification's ranges: process ss, ff, sf and fs, each at 1.08 and 1.32 V and at -40 and\
    125 C, and typical process at both supply ends at 27 C. These runs are a record outside CI.\
    Every figure comes from the schematic (xschem netlists, sequencer as synthesised kit cells),\
    also where the core is drawn. Nothing here comes from an extracted layout or from the model."] \n
  append text [fill "The runs are those of $label."] \n
  foreach item {
    "Delay is the delay bench at codes 0 and 7, both ends of the common mode, for a step ending
    10 mV past the trip point that the bench finds first. The table gives the worse end, with
    its vcm. The 5 mV column is the stretch row."
    "Trip is trip_mv of the same runs (trip point less vcm, nominal devices), lowest to highest
    over both codes and both ends. It has no limit of its own."
    "Power-down is the pdcurrent bench, the worse of CLK low and CLK running. The specification
    bounds it at typical and 27 C and at 125 C, and states no bound at -40 C."
    "Wake-up and glitches come from the wake bench at code 7."
    "The passives follow the process as in the configuration's corners: wcs at ss, bcs at ff,
    typical at tt, sf and fs. The diodes follow the process, and are typical at sf and fs."
    "ss, ff and tt ran through signoff sim at a corner of the configuration with supply and
    temperature set. sf and fs are no corners of the configuration, so scripts/corner_run.tcl
    ran the same decks on the kit's mos_sf and mos_fs libraries with a header written as
    signoff writes its own."
  } {
    append text [fill $item "- " "  "]
  }
  append text \n

  append text "Results\n-------\n\n"
  append text ".. list-table::\n   :header-rows: 2\n\n"
  set headers {process "VDD (V)" "temp (C)" "delay, code 7 (ns)" "delay, code 0 (ns)"
    "delay, code 7, 5 mV (ns)" "trip (mV)" "power-down (nA)" "wake-up (ns)" glitches}
  set limit_row [list limit "" "" "at most [format %g [dict get $limits delay_code7]]" \
    "at most [format %g [dict get $limits delay_code0]]" \
    "at most [format %g [dict get $limits delay_code7_5mv]], stretch" none \
    "at most [format %g [dict get $limits powerdown_typical]] at tt and 27 C, [format %g [dict get $limits powerdown_hot]] at 125 C" \
    "at most [format %g [dict get $limits wake_time]]" [format %g [dict get $limits wake_glitch]]]
  foreach row [concat [list $headers $limit_row] [dict get $result rows]] {
    set first 1
    foreach value $row {
      append text [string trimright "[expr {$first ? "   * - " : "     - "}]$value"] \n
      set first 0
    }
  }
  append text \n

  append text "Misses\n------\n\n"
  set misses [dict get $result misses]
  set failures [dict get $result failures]
  set absent [dict get $result absent]
  if {[llength $misses] == 0 && [llength $failures] == 0 && [llength $absent] == 0} {
    append text "No figure misses a binding limit at any crossing.\n"
  }
  foreach miss $misses {
    append text [fill $miss "- " "  "]
  }
  foreach failure $failures {
    append text [fill "Not run or unreadable: $failure" "- " "  "]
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
      append text [fill $miss "- " "  "]
    }
  }
  return $text
}

proc crossings::main {arguments} {
  variable root
  if {[llength $arguments] < 4} {
    waves::fail "usage: tclsh scripts/crossings.tcl FOLDER OUTPUT.rst LABEL CROSSING..."
  }
  set crossings [lassign $arguments folder output label]
  if {![file isdirectory $folder]} {
    waves::fail "no run folder $folder"
  }
  set limits [limits [file join $root signoff thurcmp.limits.toml] \
    {delay_code7 delay_code0 delay_code7_5mv powerdown_typical powerdown_hot wake_time wake_glitch}]
  set result [report $folder $label $crossings $limits]

  set channel [open $output w]
  puts -nonewline $channel [document $result $label $limits]
  close $channel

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

waves::main crossings {
  crossings::main $argv
}
