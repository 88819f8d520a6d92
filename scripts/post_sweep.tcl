source [file join [file dirname [info script]] waves.tcl]

namespace eval post_sweep {
  variable overdrives {2 5 10 20 50}
}

# Returns the delays of one run log as a dict overdrive -> {rise fall}, failing on a missing or
# garbled figure and on a delay outside the window that the bench printed.
proc post_sweep::delays {log} {
  variable overdrives
  set window [waves::log_figure $log window_ns]
  if {$window <= 0} {
    waves::fail "$log: window_ns = $window is not a positive time"
  }
  set delays [dict create]
  foreach overdrive $overdrives {
    set pair {}
    foreach edge {rise fall} {
      set name tpd_${edge}_${overdrive}mv_ns
      set delay [waves::log_figure $log $name]
      if {$delay <= 0 || $delay >= $window} {
        waves::fail "$log: $name = $delay ns lies outside the $window ns window"
      }
      lappend pair $delay
    }
    dict set delays $overdrive $pair
  }
  return $delays
}

# The table script sources this file for its procedures alone.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
  waves::main post_sweep {
    set log [file join [waves::setting SIGNOFF_DIR] run.log]
    dict for {overdrive pair} [post_sweep::delays $log] {
      waves::figure tpd_${overdrive}mv_ns [waves::worst $pair max]
    }
  }
}
