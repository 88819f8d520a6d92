source [file join [file dirname [info script]] waves.tcl]

waves::main post_delay {
  set log [file join [waves::setting SIGNOFF_DIR] run.log]

  # The specification states delay at 10 mV overdrive when a row names none.
  set overdrive 0.01
  if {[info exists ::env(SIGNOFF_OVERDRIVE)] && [string trim $::env(SIGNOFF_OVERDRIVE)] ne ""} {
    set overdrive [waves::number [string trim $::env(SIGNOFF_OVERDRIVE)] SIGNOFF_OVERDRIVE]
  }
  if {abs($overdrive - 0.01) < 1e-9} {
    set name tpd_10mv_ns
  } elseif {abs($overdrive - 0.005) < 1e-9} {
    set name tpd_5mv_ns
  } else {
    waves::fail "SIGNOFF_OVERDRIVE = $overdrive V is not measured by the delay bench (0.01 or 0.005)"
  }

  set delay [waves::log_figure $log $name]
  waves::figure tpd_ns $delay
}
