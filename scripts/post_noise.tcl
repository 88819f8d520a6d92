source [file join [file dirname [info script]] waves.tcl]

waves::main post_noise {
  set folder [waves::setting SIGNOFF_DIR]
  set path [file join $folder noise.dat]
  set threshold [expr {[waves::supply] / 2.0}]
  set table [waves::read_table $path]
  waves::column $table v(out)

  # EDGES PER CROSSING
  # The ramp rises up to the turn and falls after it, so each half must hold exactly one edge
  # of OUT, whichever way it goes.
  set turn [expr {1e-9 * [waves::log_figure [file join $folder run.log] turn_ns]}]
  set span [waves::span $table]
  if {$turn <= [lindex $span 0] || $turn >= [lindex $span 1]} {
    waves::fail "$path: the turn at $turn s is outside the run"
  }
  set up_edges [llength [waves::crossings $table v(out) $threshold both -Inf $turn]]
  set down_edges [llength [waves::crossings $table v(out) $threshold both $turn Inf]]

  waves::figure up_edges $up_edges %d
  waves::figure down_edges $down_edges %d
}
