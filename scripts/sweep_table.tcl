# usage: tclsh scripts/sweep_table.tcl RUNS OUTPUT.rst LABEL CODES VCMS CORNER...
# RUNS is the --out folder of signoff sim on the sweep bench. The plot data go to RUNS/plot.

source [file join [file dirname [info script]] post_sweep.tcl]

namespace eval sweep_table {}

proc sweep_table::text_of {path} {
  if {![file readable $path] || [catch {open $path r} channel]} {
    waves::fail "cannot read $path"
  }
  try {
    return [read $channel]
  } finally {
    close $channel
  }
}

# Returns the run folder of one corner, code and common mode, or "" when there is none.
proc sweep_table::folder {runs corner code vcm} {
  set found {}
  foreach name [list ${corner}_code_${code}_vcm_$vcm ${corner}_code_$code.0_vcm_$vcm] {
    set path [file join $runs spec sweep $name]
    if {[file isdirectory $path]} {
      lappend found $path
    }
  }
  if {[llength $found] > 1} {
    waves::fail "[file join $runs spec sweep]: [llength $found] runs of code $code, vcm $vcm at $corner"
  }
  return [lindex $found 0]
}

# Checks that a run deck was set to the code and common mode of its folder name.
proc sweep_table::check_deck {path code vcm} {
  set text [text_of $path]
  foreach {name value} [list code $code vcm $vcm] {
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> set]} {
      waves::fail "$path: no .param $name"
    }
    if {abs([waves::number $set "$path .param $name"] - $value) > 1e-9} {
      waves::fail "$path: $name is $set, not $value"
    }
  }
}

# Returns "extracted" when the cells of a run hold the analog path as extracted, else "schematic".
proc sweep_table::netlist {path} {
  set text [text_of $path]
  return [expr {[regexp -line {^\* thurcmp_analog, extracted} $text] ? "extracted" : "schematic"}]
}

# Returns the delays of one run as post_sweep::delays does with the key netlist added, or a
# dict with the key failed.
proc sweep_table::run {runs corner code vcm} {
  set path [folder $runs $corner $code $vcm]
  if {$path eq ""} {
    return [dict create failed "no run folder"]
  }
  if {[catch {
    check_deck [file join $path run.sp] $code $vcm
    set kind [netlist [file join $path cells.spice]]
    dict set delays netlist $kind
    dict merge [post_sweep::delays [file join $path run.log]] $delays
  } result]} {
    return [dict create failed $result]
  }
  return $result
}

# Returns the worse of both edges at one overdrive, or "" for a failed run.
proc sweep_table::worse {delays overdrive} {
  if {[dict exists $delays failed]} {
    return ""
  }
  return [waves::worst [dict get $delays $overdrive] max]
}

# Returns the words that name the netlists of the runs that left delays.
proc sweep_table::netlist_words {netlists} {
  set words {}
  foreach kind [lsort [dict keys $netlists]] {
    set runs [dict get $netlists $kind]
    set what [dict get {extracted "the extracted analog path (the sequencer as its gate netlist)" schematic "the schematic"} $kind]
    lappend words [expr {[dict size $netlists] > 1 ? "$what in [join $runs {, }]" : $what}]
  }
  return [expr {[llength $words] == 0 ? "no netlist, since no run left delays," : [join $words " and "]}]
}

# Returns the netlist for the first line of the plot data: extracted analog path, schematic or mixed.
proc sweep_table::plot_netlist {netlists} {
  if {[dict size $netlists] != 1} {
    return "mixed netlists"
  }
  return [dict get {extracted "extracted analog path" schematic schematic} [lindex [dict keys $netlists] 0]]
}

# Returns a list in words: "a", "a and b", "a, b and c".
proc sweep_table::words {items} {
  if {[llength $items] < 2} {
    return [join $items]
  }
  return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Returns text as lines of at most 90 characters, ending in a blank line.
proc sweep_table::wrap {text} {
  set lines {}
  set line ""
  foreach word [regexp -all -inline {\S+} $text] {
    if {$line ne "" && [string length "$line $word"] > 90} {
      lappend lines $line
      set line $word
    } else {
      set line [string trimleft "$line $word"]
    }
  }
  lappend lines $line
  return "[join $lines \n]\n\n"
}

# Returns an RST list table of a header row and rows of cells.
proc sweep_table::list_table {header rows} {
  set text ".. list-table::\n   :header-rows: 1\n\n"
  foreach row [linsert $rows 0 $header] {
    set mark "   * -"
    foreach cell $row {
      append text "$mark [expr {$cell eq "" ? "\\ " : $cell}]\n"
      set mark "     -"
    }
  }
  return "$text\n"
}

# Writes one data file for gnuplot: the netlist as a comment, a header and rows, with NaN where
# a run failed.
proc sweep_table::data_file {path comment header rows} {
  set channel [open $path w]
  puts $channel "# $comment"
  puts $channel [join $header " "]
  foreach row $rows {
    puts $channel [join [lmap cell $row {if {$cell eq ""} {string cat NaN} {string cat $cell}}] " "]
  }
  close $channel
}

proc sweep_table::main {arguments} {
  if {[llength $arguments] < 6} {
    waves::fail "usage: tclsh scripts/sweep_table.tcl RUNS OUTPUT.rst LABEL CODES VCMS CORNER..."
  }
  set corners [lassign $arguments runs output label codes vcms]
  foreach code $codes {
    if {![regexp {^[0-7]$} $code]} {
      waves::fail "code '$code' is not one of 0 to 7"
    }
  }
  foreach vcm $vcms {
    waves::number $vcm "common mode"
  }
  foreach {name list} [list codes $codes "common modes" $vcms corners $corners] {
    if {[llength $list] == 0 || [llength [lsort -unique $list]] != [llength $list]} {
      waves::fail "the $name must be given, each once"
    }
  }
  set codes [lsort -integer $codes]
  set overdrives $post_sweep::overdrives

  # RUNS
  set results [dict create]
  set netlists [dict create]
  set failed {}
  foreach corner $corners {
    foreach code $codes {
      foreach vcm $vcms {
        set delays [run $runs $corner $code $vcm]
        dict set results $corner $code $vcm $delays
        if {[dict exists $delays failed]} {
          lappend failed [list $corner $code $vcm [dict get $delays failed]]
        } else {
          dict lappend netlists [dict get $delays netlist] "$corner code $code vcm $vcm"
        }
      }
    }
  }

  # PLOT DATA
  # Per corner, the worse of both edges and both common-mode ends: one file with a row for each
  # overdrive and a column for each code, and one with a row for each code.
  set plot [file join $runs plot]
  file mkdir $plot
  foreach corner $corners {
    set by_overdrive {}
    foreach overdrive $overdrives {
      set row [list $overdrive]
      foreach code $codes {
        set values {}
        foreach vcm $vcms {
          lappend values [worse [dict get $results $corner $code $vcm] $overdrive]
        }
        lappend row [expr {"" in $values ? "" : [waves::worst $values max]}]
      }
      lappend by_overdrive $row
    }
    data_file [file join $plot overdrive_$corner.dat] [plot_netlist $netlists] \
      [concat mV $codes] $by_overdrive
    set by_code {}
    foreach code $codes {
      set row [list $code]
      set index 0
      foreach overdrive $overdrives {
        lappend row [lindex $by_overdrive $index [expr {1 + [lsearch -exact $codes $code]}]]
        incr index
      }
      lappend by_code $row
    }
    data_file [file join $plot code_$corner.dat] [plot_netlist $netlists] \
      [concat code [lmap overdrive $overdrives {string cat ${overdrive}mV}]] $by_code
  }

  # TABLE
  set text ".. Generated by scripts/sweep_table.tcl from the runs of make sweep. Do not edit.\n\n"
  append text "Delay against overdrive\n=======================\n\n"
  append text "Made by $label.\n\n"
  set scope "[expr {[llength $corners] > 1 ? "corners" : "corner"}] [words $corners],\
    [expr {[llength $codes] > 1 ? "codes" : "code"}] [words $codes] and common mode\
    [words [lmap vcm $vcms {string cat "$vcm V"}]]"
  append text [wrap "We ran the sweep bench at $scope, on [netlist_words $netlists].\
    This is a record outside CI."]
  append text [wrap "The bench finds the trip point with a DC sweep. It then steps INP by 100 mV in\
    100 ps through 1 kOhm to end the overdrive past the trip point, and later back to the same\
    overdrive below it. Supply, reference, control pins and load are those of the delay bench.\
    Each cell gives the rise and the fall delay of OUT in ns. A delay counts only when OUT crosses\
    VDD/2 within its window, which is 60 ns at code 7 and 60 ns longer for each slower code. A run\
    that left no delays is marked as not run and listed at the end."]
  foreach corner $corners {
    set title "Corner $corner"
    append text "$title\n[string repeat - [string length $title]]\n\n"
    set rows {}
    foreach code $codes {
      foreach vcm $vcms {
        set delays [dict get $results $corner $code $vcm]
        set row [list $code $vcm]
        foreach overdrive $overdrives {
          if {[dict exists $delays failed]} {
            lappend row "not run"
          } else {
            lassign [dict get $delays $overdrive] rise fall
            lappend row [format "%.2f / %.2f" $rise $fall]
          }
        }
        lappend rows $row
      }
    }
    append text [list_table [concat [list code "vcm (V)"] [lmap overdrive $overdrives {string cat "$overdrive mV"}]] $rows]
  }
  append text "Failed runs\n-----------\n\n"
  if {[llength $failed] == 0} {
    append text "None.\n"
  } else {
    foreach entry $failed {
      lassign $entry corner code vcm reason
      append text "- $corner, code $code, vcm $vcm V: [string map [list [file normalize $runs]/ "" $runs/ ""] $reason]\n"
    }
  }

  set channel [open $output w]
  puts -nonewline $channel $text
  close $channel
  puts "wrote $output and [file join $runs plot]"
  if {[llength $failed] > 0} {
    waves::fail "[llength $failed] runs left no delays: [join [lmap entry $failed {join [lrange $entry 0 2] { }}] {, }]"
  }
}

waves::main sweep_table {
  sweep_table::main $argv
}
