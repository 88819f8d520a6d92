namespace eval sequence {}

# Returns the number of rising edges of column name strictly between t0 and t1.
proc sequence::rises_between {table name level t0 t1} {
  set count 0
  foreach at [waves::crossings $table $name $level rise $t0 $t1] {
    if {$at > $t0 && $at < $t1} {
      incr count
    }
  }
  return $count
}

# IDEAL OUTPUT
# Returns the edges {time rise|fall} of the output that the pins ask for: the expected decision
# while READY is high, and low while it is low. Edges are placed where READY or the expected
# decision crossed the level.
proc sequence::ideal_edges {table ready expect level} {
  lassign [waves::span $table] first last
  set times [concat [waves::crossings $table $ready $level both] [waves::crossings $table $expect $level both]]
  set times [lsort -real -unique $times]

  set edges {}
  set state [expr {[waves::digital_at $table $ready $level $first] && [waves::digital_at $table $expect $level $first]}]
  set count [llength $times]
  for {set index 0} {$index < $count} {incr index} {
    set at [lindex $times $index]
    set next [expr {$index + 1 < $count ? [lindex $times $index+1] : $last}]
    set middle [expr {($at + $next) / 2.0}]
    set now [expr {[waves::digital_at $table $ready $level $middle] && [waves::digital_at $table $expect $level $middle]}]
    if {$now != $state} {
      lappend edges [list $at [expr {$now ? "rise" : "fall"}]]
      set state $now
    }
  }
  return $edges
}

# Returns the edges {time rise|fall} of column name through level.
proc sequence::edges {table name level} {
  set edges {}
  foreach at [waves::crossings $table $name $level rise] {
    lappend edges [list $at rise]
  }
  foreach at [waves::crossings $table $name $level fall] {
    lappend edges [list $at fall]
  }
  return [lsort -real -index 0 $edges]
}

# MATCHING
# Pairs each ideal edge with the first unpaired actual edge of the same direction from early
# before it to late after it. Returns {glitches misses}: actual edges left unpaired, and ideal
# edges that found none.
proc sequence::match {ideal actual early late} {
  set used [lrepeat [llength $actual] 0]
  set misses 0
  foreach edge $ideal {
    lassign $edge at direction
    set found 0
    set index 0
    foreach candidate $actual {
      lassign $candidate time sense
      if {![lindex $used $index] && $sense eq $direction && $time >= $at - $early && $time <= $at + $late} {
        lset used $index 1
        set found 1
        break
      }
      incr index
    }
    if {!$found} {
      incr misses
    }
  }
  set glitches 0
  foreach flag $used {
    if {!$flag} {
      incr glitches
    }
  }
  return [list $glitches $misses]
}

# Writes lines of text to a file in the run folder, next to the waveform.
proc sequence::write_lines {path lines} {
  set channel [open $path w]
  foreach line $lines {
    puts $channel $line
  }
  close $channel
}
