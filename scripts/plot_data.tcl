# usage: tclsh scripts/plot_data.tcl current RUNS OUTPUT.dat CODES
#        tclsh scripts/plot_data.tcl pdcurrent RUNS OUTPUT.dat TEMPS CORNER...
#        tclsh scripts/plot_data.tcl wake RUNS OUTPUT.dat FROM_NS TO_NS
#        tclsh scripts/plot_data.tcl hysteresis RUNS OUTPUT.dat TEMPS CODES
# RUNS is the --out folder of signoff sim on that bench. Each data file starts with a comment
# line naming the netlist of the runs, which the plots put in their titles.

source [file join [file dirname [info script]] waves.tcl]

namespace eval plot_data {}

proc plot_data::read_text {path} {
  if {[file isdirectory $path] || [catch {open $path r} channel]} {
    waves::fail "cannot read $path"
  }
  set text [read $channel]
  close $channel
  return $text
}

# Returns every run of a bench as a list of {folder corner settings}, where settings holds temp
# and every .param NAME=NUMBER of the run deck, and the corner is the start of the folder name.
proc plot_data::runs {folder bench corners} {
  set runs {}
  foreach path [waves::run_folders [file join $folder spec $bench]] {
    set text [read_text [file join $path run.sp]]
    set settings [dict create]
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp]} {
      waves::fail "$path/run.sp: no .temp"
    }
    dict set settings temp [waves::number $temp "$path/run.sp .temp"]
    foreach {- name value} [regexp -all -inline -line {^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $text] {
      dict set settings $name [waves::number $value "$path/run.sp .param $name"]
    }
    set corner ""
    foreach candidate $corners {
      if {[string match ${candidate}_* [file tail $path]]} {
        set corner $candidate
      }
    }
    lappend runs [list $path $corner $settings]
  }
  if {[llength $runs] == 0} {
    waves::fail "no $bench run in [file join $folder spec $bench]"
  }
  return $runs
}

# Returns the one run whose corner and settings match, failing on none or more than one.
proc plot_data::pick {runs corner wanted} {
  set found {}
  foreach run $runs {
    lassign $run path run_corner settings
    if {$run_corner ne $corner} {
      continue
    }
    set match 1
    dict for {name value} $wanted {
      if {![dict exists $settings $name] || abs([dict get $settings $name] - $value) > 1e-9} {
        set match 0
      }
    }
    if {$match} {
      lappend found $path
    }
  }
  if {[llength $found] != 1} {
    waves::fail "[llength $found] runs at $corner with $wanted, expected one"
  }
  return [lindex $found 0]
}

# Returns "extracted analog path" when every run holds the analog path as extracted, "schematic" when none
# does, and fails on a mixture.
proc plot_data::netlist {paths} {
  set kinds {}
  foreach path $paths {
    set text [read_text [file join $path cells.spice]]
    lappend kinds [expr {[regexp -line {^\* thurcmp_analog, extracted} $text] ? "extracted analog path" : "schematic"}]
  }
  set kinds [lsort -unique $kinds]
  if {[llength $kinds] != 1} {
    waves::fail "the runs mix netlists: [join $kinds { and }]"
  }
  return [lindex $kinds 0]
}

proc plot_data::write {path netlist header rows} {
  set channel [open $path w]
  puts $channel "# $netlist"
  puts $channel [join $header " "]
  foreach row $rows {
    puts $channel [join $row " "]
  }
  close $channel
}

# SUPPLY CURRENT
# The awake supply current of the current bench at each code, worse of both decision states.
proc plot_data::current {runs output codes} {
  set all [runs $runs current tt]
  set rows {}
  set paths {}
  foreach code $codes {
    set path [pick $all tt [dict create code $code]]
    lappend paths $path
    set current [waves::log_figure [file join $path run.log] idd_ua]
    if {$current <= 0} {
      waves::fail "$path: idd_ua = $current is not a positive current"
    }
    lappend rows [list $code $current]
  }
  write $output [netlist $paths] {code idd_ua} $rows
}

# POWER-DOWN CURRENT
# The pdcurrent bench, worse of CLK low and CLK running, a column for each corner.
proc plot_data::pdcurrent {runs output temps corners} {
  set all [runs $runs pdcurrent $corners]
  set rows {}
  set paths {}
  foreach temp $temps {
    set row [list $temp]
    foreach corner $corners {
      set path [pick $all $corner [dict create temp $temp]]
      lappend paths $path
      set current [waves::log_figure [file join $path run.log] ipd_na]
      if {$current <= 0} {
        waves::fail "$path: ipd_na = $current is not a positive current"
      }
      lappend row $current
    }
    lappend rows $row
  }
  write $output [netlist $paths] [concat temp [lmap corner $corners {string cat ipd_na_$corner}]] $rows
}

# WAKE-UP WAVEFORM
# PD, READY and OUT of the one wake run between two times, with the time in ns.
proc plot_data::wake {runs output from to} {
  set all [runs $runs wake tt]
  if {[llength $all] != 1} {
    waves::fail "[llength $all] wake runs in $runs, expected one"
  }
  set path [lindex $all 0 0]
  set table [waves::read_table [file join $path wake.dat]]
  lassign [waves::span $table] first last
  if {!($from < $to) || $from < $first * 1e9 - 1e-6 || $to > $last * 1e9 + 1e-6} {
    waves::fail "[file join $path wake.dat]: $from to $to ns is not a window inside the data"
  }
  set rows {}
  foreach time [waves::column $table time] pd [waves::column $table v(pd)] \
      ready [waves::column $table v(ready)] out [waves::column $table v(out)] {
    set time [expr {$time * 1e9}]
    if {$time >= $from - 1e-6 && $time <= $to + 1e-6} {
      lappend rows [list [format %.4f $time] [format %.4f $pd] [format %.4f $ready] [format %.4f $out]]
    }
  }
  write $output [netlist [list $path]] {time_ns pd ready out} $rows
}

# HYSTERESIS WIDTH
# The band at HYST 1, 2 and 3 of the hysteresis bench at tt against temperature, a column for
# each code and level.
proc plot_data::hysteresis {runs output temps codes} {
  set all [runs $runs hysteresis tt]
  set rows {}
  set paths {}
  set header [list temp]
  foreach code $codes {
    foreach level {1 2 3} {
      lappend header width_h${level}_code$code
    }
  }
  foreach temp $temps {
    set row [list $temp]
    foreach code $codes {
      set path [pick $all tt [dict create temp $temp code $code]]
      lappend paths $path
      foreach level {1 2 3} {
        set width [waves::log_figure [file join $path run.log] width_h${level}_mv]
        if {$width <= 0} {
          waves::fail "$path: width_h${level}_mv = $width is not a positive width"
        }
        lappend row $width
      }
    }
    lappend rows $row
  }
  write $output [netlist $paths] $header $rows
}

waves::main plot_data {
  set arguments [lassign $argv kind runs output]
  switch -- $kind {
    current {
      if {[llength $arguments] != 1 || [llength [lindex $arguments 0]] == 0} {
        waves::fail "usage: plot_data.tcl current RUNS OUTPUT.dat CODES"
      }
      plot_data::current $runs $output [lindex $arguments 0]
    }
    hysteresis {
      if {[llength $arguments] != 2 || [llength [lindex $arguments 0]] == 0 || [llength [lindex $arguments 1]] == 0} {
        waves::fail "usage: plot_data.tcl hysteresis RUNS OUTPUT.dat TEMPS CODES"
      }
      plot_data::hysteresis $runs $output {*}$arguments
    }
    pdcurrent {
      if {[llength $arguments] < 2 || [llength [lindex $arguments 0]] == 0} {
        waves::fail "usage: plot_data.tcl pdcurrent RUNS OUTPUT.dat TEMPS CORNER..."
      }
      plot_data::pdcurrent $runs $output [lindex $arguments 0] [lrange $arguments 1 end]
    }
    wake {
      if {[llength $arguments] != 2} {
        waves::fail "usage: plot_data.tcl wake RUNS OUTPUT.dat FROM_NS TO_NS"
      }
      lassign $arguments from to
      plot_data::wake $runs $output [waves::number $from FROM_NS] [waves::number $to TO_NS]
    }
    default {
      waves::fail "unknown kind '$kind', expected current, pdcurrent, wake or hysteresis"
    }
  }
}
