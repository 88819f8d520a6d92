# usage: tclsh scripts/wake_table.tcl RUNS PACKAGE OUTPUT LABEL CODES CORNER...
#        tclsh scripts/wake_table.tcl -check PACKAGE RECORD
# Writes the wake-count table from the wake runs of signoff sim in RUNS, one per code and corner,
# or checks the WAKE_CYCLES table of PACKAGE against the proposed counts of that table.

source [file join [file dirname [info script]] waves.tcl]

namespace eval wake_table {
  variable period_ns 20.0
  variable code7_limit 7
}

# Returns the eight WAKE_CYCLES entries of the package, code 0 first.
proc wake_table::counts {path} {
  if {![file isfile $path] || ![file readable $path]} {
    waves::fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  if {![regexp {WAKE_CYCLES\s*=\s*\{([^\}]*)\}} $text -> list]} {
    waves::fail "$path: no WAKE_CYCLES table"
  }
  set counts {}
  foreach entry [split $list ,] {
    if {![regexp {^\s*\d*'d(\d+)\s*$} $entry -> count]} {
      waves::fail "$path: WAKE_CYCLES entry '[string trim $entry]' is not a decimal literal"
    }
    lappend counts [scan $count %d]
  }
  if {[llength $counts] != 8} {
    waves::fail "$path: WAKE_CYCLES has [llength $counts] entries, expected 8"
  }
  return [lreverse $counts]
}

# Returns the figures that post_wake printed for one code and corner.
proc wake_table::figures {runs corner code} {
  set folders [glob -nocomplain -types d -directory [file join $runs spec wake] \
    ${corner}_code_$code ${corner}_code_$code.0 ${corner}_code_${code}_* ${corner}_code_$code.0_*]
  if {[llength $folders] > 1} {
    waves::fail "[file join $runs spec wake]: [llength $folders] runs of code $code at $corner"
  }
  set log [file join [lindex [concat $folders [list [file join $runs spec wake ${corner}_code_$code]]] 0] post.log]
  if {![file isfile $log]} {
    return [dict create missing "cannot read $log"]
  }
  set figures [dict create]
  foreach name {wake_ns glitches bias_margin_ns unsettled_cases delay_excess_pct} {
    dict set figures $name [waves::log_figure $log $name]
  }
  return $figures
}

# Returns the smallest count at which READY still follows the settled bias, from the count of
# the run and the margin by which the bias had settled before READY.
proc wake_table::needed {count margin_ns} {
  variable period_ns
  return [expr {$count - int(floor($margin_ns / $period_ns))}]
}

# Returns an RST simple table for a header row and rows of cells.
proc wake_table::table {header rows} {
  set widths {}
  foreach cell $header {
    lappend widths [string length $cell]
  }
  foreach row $rows {
    set index 0
    foreach cell $row {
      lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
      incr index
    }
  }
  set rule [join [lmap width $widths {string repeat = $width}] "  "]
  set text "$rule\n"
  foreach line [concat [list $header] [list {}] $rows] {
    if {$line eq ""} {
      append text "$rule\n"
      continue
    }
    set cells {}
    foreach cell $line width $widths {
      lappend cells [format %-*s $width $cell]
    }
    append text [string trimright [join $cells "  "]]\n
  }
  return "$text$rule\n"
}

# Returns the proposed count of every code in the cycle table of a record, as a dict.
proc wake_table::proposals {path} {
  if {![file isfile $path] || ![file readable $path]} {
    waves::fail "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel
  set start [lsearch -exact $lines "Cycles needed"]
  if {$start < 0} {
    waves::fail "$path: no table of cycles needed"
  }

  # TABLE LAYOUT
  # The rule lines of the simple table give the column spans, since a cell may hold spaces.
  set rules [lsearch -all -regexp [lrange $lines $start+2 end] {^=+( +=+)*$}]
  if {[llength $rules] < 3} {
    waves::fail "$path: the table of cycles needed is not a simple table"
  }
  set rules [lmap index [lrange $rules 0 2] {expr {$index + $start + 2}}]
  set spans {}
  foreach match [regexp -all -indices -inline {=+} [lindex $lines [lindex $rules 0]]] {
    lappend spans $match
  }
  set cells [cells [lindex $lines [lindex $rules 0]+1] $spans]
  set code_column [lsearch -exact $cells code]
  set proposed_column [lsearch -exact $cells proposed]
  if {$code_column < 0 || $proposed_column < 0} {
    waves::fail "$path: the table of cycles needed has no code or proposed column"
  }

  # ROWS
  set proposals [dict create]
  foreach line [lrange $lines [lindex $rules 1]+1 [lindex $rules 2]-1] {
    set cells [cells $line $spans]
    set code [lindex $cells $code_column]
    set proposed [lindex $cells $proposed_column]
    if {![regexp {^[0-7]$} $code]} {
      waves::fail "$path: '$code' in the table of cycles needed is not a code"
    }
    if {[dict exists $proposals $code]} {
      waves::fail "$path: code $code appears twice in the table of cycles needed"
    }
    if {![regexp {^\d+$} $proposed]} {
      waves::fail "$path: code $code has no proposed count ('$proposed')"
    }
    dict set proposals $code [scan $proposed %d]
  }
  return $proposals
}

# Returns the trimmed cells of a table line cut at the spans of its rule.
proc wake_table::cells {line spans} {
  set cells {}
  foreach span $spans {
    lassign $span first last
    if {$span eq [lindex $spans end]} {
      set last end
    }
    lappend cells [string trim [string range $line $first $last]]
  }
  return $cells
}

# Fails unless every count of the package is the proposed count of the record. Code 7 may
# stay below a proposal over its limit, as long as it keeps to the limit.
proc wake_table::check {package record} {
  variable code7_limit
  set counts [counts $package]
  set proposals [proposals $record]
  set errors {}
  for {set code 0} {$code < 8} {incr code} {
    if {![dict exists $proposals $code]} {
      lappend errors "code $code is missing from $record"
      continue
    }
    set count [lindex $counts $code]
    set proposed [dict get $proposals $code]
    if {$code == 7 && $proposed > $code7_limit} {
      if {$count > $code7_limit} {
        lappend errors "code 7 counts $count, above its limit of $code7_limit"
      }
    } elseif {$count != $proposed} {
      lappend errors "code $code counts $count, but $record proposes $proposed"
    }
  }
  if {[llength $errors] > 0} {
    waves::fail "$package: [join $errors {; }]"
  }
  puts "$package agrees with $record"
}

proc wake_table::main {arguments} {
  variable code7_limit
  if {[llength $arguments] < 6} {
    waves::fail "usage: tclsh scripts/wake_table.tcl RUNS PACKAGE OUTPUT LABEL CODES CORNER..."
  }
  set corners [lassign $arguments runs package output label codes]
  foreach code $codes {
    if {![regexp {^[0-7]$} $code]} {
      waves::fail "code '$code' is not one of 0 to 7"
    }
  }
  if {[llength $codes] == 0} {
    waves::fail "no code given"
  }
  set counts [counts $package]

  # FIGURES
  set wake_rows {}
  set count_rows {}
  set excess_rows {}
  set short {}
  set failed {}
  set reasons {}
  foreach code [lsort -integer -unique $codes] {
    set count [lindex $counts $code]
    set wakes [list $code]
    set needs [list $code $count]
    set excesses [list $code]
    set slowest {}
    set most 0
    foreach corner $corners {
      set figures [figures $runs $corner $code]
      if {[dict exists $figures missing]} {
        lappend failed "code $code at $corner"
        lappend reasons [dict get $figures missing]
        lappend wakes failed
        lappend needs failed
        lappend excesses failed
        continue
      }
      set need [needed $count [dict get $figures bias_margin_ns]]
      set unsettled [expr {[dict get $figures unsettled_cases] > 0}]
      set excess [dict get $figures delay_excess_pct]
      set glitches [dict get $figures glitches]
      lappend wakes [format %.1f [dict get $figures wake_ns]][expr {$glitches > 0 ? " ($glitches glitches)" : ""}]
      lappend needs [expr {$unsettled ? "at least $need" : $need}]
      lappend excesses [format %.1f $excess]
      if {$slowest eq "" || $need > $most} {
        set slowest $corner
        set most $need
      }
      if {$need > $count || $unsettled || $glitches > 0} {
        lappend short "code $code at $corner"
      }
    }
    if {$slowest eq ""} {
      lappend needs - - ""
      lappend wake_rows $wakes
      lappend count_rows $needs
      lappend excess_rows $excesses
      continue
    }
    set proposed [expr {min(max($most, 1) + 1, 31)}]
    set note ""
    if {$code == 7 && $proposed > $code7_limit} {
      set note "above $code7_limit"
      lappend short "code 7 needs a count of $proposed"
    }
    lappend needs $slowest $proposed $note
    lappend wake_rows $wakes
    lappend count_rows $needs
    lappend excess_rows $excesses
  }

  # TABLE
  set text "Wake-up counts\n==============\n\n"
  append text ".. Generated by scripts/wake_table.tcl from the runs of make wakecounts. Do not edit.\n\n"
  append text "Made by $label,\nfrom the wake bench on the schematic at "
  append text "[expr {[llength $codes] > 1 ? "codes" : "code"}] [join [lsort -integer -unique $codes] {, }] and\n"
  append text "[expr {[llength $corners] > 1 ? "corners" : "corner"}] [join $corners {, }].\n\n"
  append text "The bias has settled once PBIAS stays within UT ln(1.02) of the bench's awake reference\n"
  append text "path, because no stage current is then more than 2% off. A code needs the smallest count\n"
  append text "whose READY still comes after that point, and its proposed count is the need of its\n"
  append text "slowest corner plus one cycle. Code 7 must stay at $code7_limit or below.\n\n"
  append text "Cycles needed\n-------------\n\n"
  append text [table [concat code count $corners {slowest proposed note}] $count_rows]
  append text "\nCounts short at a corner: [expr {[llength $short] == 0 ? "none" : [join $short {, }]}].\n"
  if {[llength $failed] > 0} {
    append text "\nRuns that left no figures, so that a proposed count rests on the other corners:\n"
    append text "[join $failed {, }].\n"
  }
  append text "\nWake-up from PD release to the first correct decision (ns)\n"
  append text "----------------------------------------------------------\n\n"
  append text [table [concat code $corners] $wake_rows]
  append text "\nFirst-decision delay over the settled delay (%)\n"
  append text "-----------------------------------------------\n\n"
  append text "Where the input steps at READY, the reference path decides on the same step. The\n"
  append text "release of HOLD at READY also moves PBIAS, so this record does not set the count.\n\n"
  append text [table [concat code $corners] $excess_rows]

  set channel [open $output w]
  puts -nonewline $channel $text
  close $channel
  puts "wrote $output"
  if {[llength $short] > 0} {
    puts "short counts: [join $short {, }]"
  }
  if {[llength $failed] > 0} {
    waves::fail "runs without figures: [join $reasons {, }]"
  }
}

waves::main wake_table {
  if {[lindex $argv 0] eq "-check"} {
    if {[llength $argv] != 3} {
      waves::fail "usage: tclsh scripts/wake_table.tcl -check PACKAGE RECORD"
    }
    wake_table::check {*}[lrange $argv 1 end]
  } else {
    wake_table::main $argv
  }
}
