proc read_text {path} {
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# Returns {setup SLACK hold SLACK}, the worse of the slow and fast corners of a timing report
# written by flow/timing.tcl.
proc flow_slacks {path} {
  set found {}
  foreach line [split [read_text $path] \n] {
    if {[string trim $line] eq ""} continue
    if {![regexp {^slack (setup|hold) (slow|fast) (-?[0-9]+\.[0-9]+)$} $line -> check corner value]} {
      error "$path: unparsed line '$line'"
    }
    if {[dict exists $found $check $corner]} {
      error "$path: $check slack at $corner given twice"
    }
    # OpenSTA reports a slack of about 1e30 where no path is constrained.
    if {abs($value) > 1e6} {
      error "$path: no constrained $check path at $corner"
    }
    dict set found $check $corner $value
  }
  set slacks {}
  foreach check {setup hold} {
    foreach corner {slow fast} {
      if {![dict exists $found $check $corner]} {
        error "$path: no $check slack at $corner"
      }
    }
    dict set slacks $check [expr {min([dict get $found $check slow], [dict get $found $check fast])}]
  }
  return $slacks
}

# Returns the violations left by the last detailed routing in a route log of the flow.
proc flow_route_violations {path} {
  set count ""
  set complete 0
  foreach line [split [read_text $path] \n] {
    if {[string match {*DRT-0199*} $line]} {
      if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
        error "$path: unparsed line '$line'"
      }
      set complete 0
    } elseif {[string match {*DRT-0198*Complete detail routing*} $line]} {
      set complete 1
    }
  }
  if {$count eq "" || !$complete} {
    error "$path: no completed detailed routing"
  }
  return $count
}

# Returns the figures of a list of parts, each {TIMING_REPORT ROUTE_LOG}.
proc flow_figures {parts} {
  if {![llength $parts]} {
    error "no parts given"
  }
  set setup {}
  set hold {}
  set violations 0
  foreach part $parts {
    lassign $part timing route
    set slacks [flow_slacks $timing]
    lappend setup [dict get $slacks setup]
    lappend hold [dict get $slacks hold]
    incr violations [flow_route_violations $route]
  }
  return [dict create \
    setup_slack_ns [tcl::mathfunc::min {*}$setup] \
    hold_slack_ns [tcl::mathfunc::min {*}$hold] \
    route_violations $violations]
}

proc print_figures {figures} {
  puts [format "setup_slack_ns = %.3f" [dict get $figures setup_slack_ns]]
  puts [format "hold_slack_ns = %.3f" [dict get $figures hold_slack_ns]]
  puts [format "route_violations = %d" [dict get $figures route_violations]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
  if {![llength $argv] || [llength $argv] % 2} {
    puts stderr "usage: tclsh flow/figures.tcl TIMING_REPORT ROUTE_LOG ?TIMING_REPORT ROUTE_LOG ...?"
    exit 2
  }
  if {[catch {flow_figures [lmap {timing route} $argv {list $timing $route}]} figures]} {
    puts stderr "flow figures: $figures"
    exit 1
  }
  print_figures $figures
}
