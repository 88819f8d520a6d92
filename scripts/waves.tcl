namespace eval waves {
  variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Raises an error that the post scripts report and exit on.
proc waves::fail {message} {
  return -code error -errorcode WAVES $message
}

# Returns the double value of a plain decimal text, or fails naming the source.
proc waves::number {text source} {
  variable number_pattern
  if {![regexp $number_pattern $text]} {
    fail "$source: '$text' is not a number"
  }
  set value [scan $text %g]
  if {!(abs($value) < Inf)} {
    fail "$source: '$text' is out of range"
  }
  return $value
}

# WAVEFORM FILES

# Reads a wrdata file (wr_singlescale, wr_vecnames) into a dict: file, names, columns.
proc waves::read_table {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set names {}
  set rows {}
  set line_number 0
  foreach line $lines {
    incr line_number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
      continue
    }
    if {[llength $names] == 0} {
      if {[lindex $fields 0] ne "time"} {
        fail "$path: no header line starting with 'time'"
      }
      if {[llength [lsort -unique $fields]] != [llength $fields]} {
        fail "$path: repeated column name in the header"
      }
      set names $fields
      continue
    }
    if {[llength $fields] != [llength $names]} {
      fail "$path line $line_number: [llength $fields] fields, header has [llength $names]"
    }
    set row {}
    foreach field $fields {
      lappend row [number $field "$path line $line_number"]
    }
    if {[llength $rows] > 0 && [lindex $row 0] <= [lindex $rows end 0]} {
      fail "$path line $line_number: time does not increase"
    }
    lappend rows $row
  }
  if {[llength $names] == 0} {
    fail "$path: no header line"
  }
  if {[llength $rows] < 2} {
    fail "$path: fewer than two data rows"
  }

  set columns [dict create]
  set index 0
  foreach name $names {
    set values {}
    foreach row $rows {
      lappend values [lindex $row $index]
    }
    dict set columns $name $values
    incr index
  }
  return [dict create file $path names $names columns $columns]
}

# Returns the values of column name, failing if the file has no such column.
proc waves::column {table name} {
  if {![dict exists $table columns $name]} {
    fail "[dict get $table file]: no column $name"
  }
  return [dict get $table columns $name]
}

# Returns the first and last time of the table.
proc waves::span {table} {
  set times [column $table time]
  return [list [lindex $times 0] [lindex $times end]]
}

# CROSSINGS

# Returns the times where column name crosses level, edge rise, fall or both, optionally within [t0, t1].
proc waves::crossings {table name level edge {t0 -Inf} {t1 Inf}} {
  if {$edge ni {rise fall both}} {
    fail "unknown edge '$edge', expected rise, fall or both"
  }
  set times [column $table time]
  set values [column $table $name]

  # A sample sitting exactly on the level has no side. The crossing is placed where the
  # waveform first reached the level, and is counted once, when the other side is reached.
  set found {}
  set side 0
  set touch {}
  set previous_time {}
  set previous_value {}
  foreach time $times value $values {
    if {$value > $level} {
      set now 1
    } elseif {$value < $level} {
      set now -1
    } else {
      set now 0
    }
    if {$now == 0} {
      if {$touch eq ""} {
        set touch $time
      }
    } else {
      if {$side != 0 && $now != $side} {
        if {$touch ne ""} {
          set at $touch
        } else {
          set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        if {($edge eq "both" || ($edge eq "rise") == ($now > 0)) && $at >= $t0 && $at <= $t1} {
          lappend found $at
        }
      }
      set side $now
      set touch {}
    }
    set previous_time $time
    set previous_value $value
  }
  return $found
}

# Returns the first crossing strictly after time after, failing if there is none.
proc waves::first_crossing {table name level edge after} {
  foreach at [crossings $table $name $level $edge] {
    if {$at > $after} {
      return $at
    }
  }
  fail "[dict get $table file]: no $edge of $name through $level after $after s"
}

# Returns the last crossing within [t0, t1], failing if there is none.
proc waves::last_crossing {table name level edge t0 t1} {
  set found [crossings $table $name $level $edge $t0 $t1]
  if {[llength $found] == 0} {
    fail "[dict get $table file]: no $edge of $name through $level between $t0 and $t1 s"
  }
  return [lindex $found end]
}

# VALUES

# Returns the index i of the sample interval [time(i), time(i+1)] holding time at.
proc waves::interval {times at} {
  set low 0
  set high [expr {[llength $times] - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $at} {
      set low $middle
    } else {
      set high $middle
    }
  }
  return $low
}

# Returns column name at time at, interpolated, failing outside the data.
proc waves::value_at {table name at} {
  set times [column $table time]
  set values [column $table $name]
  lassign [span $table] first last
  if {$at < $first || $at > $last} {
    fail "[dict get $table file]: time $at s is outside the data ($first to $last s)"
  }
  set index [interval $times $at]
  set time0 [lindex $times $index]
  set time1 [lindex $times $index+1]
  set value0 [lindex $values $index]
  set value1 [lindex $values $index+1]
  return [expr {$value0 + ($value1 - $value0) * ($at - $time0) / ($time1 - $time0)}]
}

# Returns 1 if column name is above level at time at, else 0.
proc waves::digital_at {table name level at} {
  return [expr {[value_at $table $name $at] > $level}]
}

# Returns the trapezoid average of column name over [t0, t1], failing outside the data.
proc waves::average {table name t0 t1} {
  lassign [span $table] first last
  if {!($t1 > $t0)} {
    fail "empty averaging window $t0 to $t1 s"
  }
  if {$t0 < $first || $t1 > $last} {
    fail "[dict get $table file]: averaging window $t0 to $t1 s is outside the data ($first to $last s)"
  }
  set times [column $table time]
  set values [column $table $name]

  set area 0.0
  set time $t0
  set value [value_at $table $name $t0]
  for {set index [expr {[interval $times $t0] + 1}]} {$index < [llength $times]} {incr index} {
    set next_time [lindex $times $index]
    if {$next_time >= $t1} {
      break
    }
    set next_value [lindex $values $index]
    set area [expr {$area + 0.5 * ($value + $next_value) * ($next_time - $time)}]
    set time $next_time
    set value $next_value
  }
  set end_value [value_at $table $name $t1]
  set area [expr {$area + 0.5 * ($value + $end_value) * ($t1 - $time)}]
  return [expr {$area / ($t1 - $t0)}]
}

# LOG FIGURES

# Returns the last value of figure name in an ngspice log (print or meas line).
proc waves::log_figure {path name} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel

  set quoted [regsub -all {[][\\.*+?(){}^$|]} $name {\\&}]
  set found_line {}
  foreach line [split $text \n] {
    if {[regexp "^\\s*${quoted}\\s*=(.*)\$" $line -> rest]} {
      set found $rest
      set found_line $line
    }
  }
  if {$found_line eq ""} {
    fail "$path: no figure $name"
  }

  # A meas line may carry targ= and trig= after the value.
  if {![regexp {^\s*(\S+)(?:\s+(?:targ|trig)\s*=\s*\S+)*\s*$} $found -> text]} {
    fail "$path: garbled line '[string trim $found_line]'"
  }
  return [number $text "$path figure $name"]
}

# RUN FOLDERS
# Returns every folder below folder that holds a run.sp, in sorted order.
proc waves::run_folders {folder} {
  set found {}
  if {[file isfile [file join $folder run.sp]]} {
    lappend found $folder
  }
  foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
    lappend found {*}[run_folders $child]
  }
  return $found
}

# RESULTS

# Returns the largest (direction max) or smallest (direction min) of a list of numbers.
proc waves::worst {values {direction max}} {
  if {$direction ni {max min}} {
    fail "unknown direction '$direction', expected max or min"
  }
  if {[llength $values] == 0} {
    fail "no values to take the $direction of"
  }
  set result {}
  foreach text $values {
    set value [number $text "list of $direction"]
    if {$result eq "" || ($direction eq "max" ? $value > $result : $value < $result)} {
      set result $value
    }
  }
  return $result
}

# Prints one figure as "name = value" with format pattern (default %.4g).
proc waves::figure {name value {pattern %.4g}} {
  number $value "figure $name"
  puts "$name = [format $pattern $value]"
}

# SETTINGS

# Returns environment variable name, failing if it is unset or empty.
proc waves::setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    fail "$name is not set"
  }
  return [string trim $::env($name)]
}

# Returns the supply SIGNOFF_VDD in volts, failing unless it is a positive number.
proc waves::supply {} {
  set vdd [number [setting SIGNOFF_VDD] SIGNOFF_VDD]
  if {$vdd <= 0} {
    fail "SIGNOFF_VDD = $vdd is not a positive supply"
  }
  return $vdd
}

# Runs body in the caller's scope, and on any error reports it on stderr and exits 1.
proc waves::main {script body} {
  if {[catch {uplevel 1 $body} message]} {
    puts stderr "$script: $message"
    exit 1
  }
}
