source [file join [file dirname [info script]] waves.tcl]

waves::main post_codes {
  set log [file join [waves::setting SIGNOFF_DIR] run.log]

  set delays {}
  for {set code 0} {$code < 8} {incr code} {
    set delay [waves::log_figure $log tpd_code${code}_ns]
    if {$delay <= 0} {
      waves::fail "$log: tpd_code${code}_ns = $delay is not a positive delay"
    }
    lappend delays $delay
  }

  # DELAY STEPS
  # The delay must fall as the code rises, so a step is the previous code minus the next.
  set steps {}
  for {set code 0} {$code < 7} {incr code} {
    lappend steps [expr {([lindex $delays $code] - [lindex $delays $code+1]) * 1000.0}]
  }
  set min_step [waves::worst $steps min]
  set ratio [expr {[lindex $delays 0] / [lindex $delays 7]}]

  waves::figure min_step_ps $min_step
  waves::figure ratio_code0_code7 $ratio
}
