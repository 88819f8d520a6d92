source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] sequence.tcl]

waves::main post_ramp {
  set folder [waves::setting SIGNOFF_DIR]
  set path [file join $folder ramp.dat]
  set supply [waves::supply]
  set threshold [expr {$supply / 2.0}]
  set table [waves::read_table $path]
  foreach name {v(vdd) v(clk) v(pd) v(ready) v(out) v(expect) v(logic_low) v(logic_high)} {
    waves::column $table $name
  }
  set data_end [lindex [waves::span $table] 1]

  # PD follows VDD in the ramp, so it can wander across the level there. Only falls after VDD
  # has reached 90% of the supply are releases.
  set ramp_end [waves::first_crossing $table v(vdd) [expr {0.9 * $supply}] rise 0]
  set releases [waves::crossings $table v(pd) $threshold fall $ramp_end $data_end]
  if {[llength $releases] != 2} {
    waves::fail "$path: PD is released [llength $releases] times after the ramp, the bench releases it twice"
  }
  lassign $releases release reference_release

  # RAMP
  # Until the release, a pin counts as high where it is above half of VDD as it ramps. It is
  # judged only where both reference inverters hold their outputs within 10% of a rail, since
  # below that the kit's gates do not switch and every node follows VDD by its capacitance.
  set ramp_highs 0
  set judged 0
  set peaks [dict create v(ready) 0.0 v(out) 0.0]
  set high [dict create v(ready) 0 v(out) 0]
  foreach time [waves::column $table time] vdd [waves::column $table v(vdd)] \
      pd [waves::column $table v(pd)] ready [waves::column $table v(ready)] \
      out [waves::column $table v(out)] reference_low [waves::column $table v(logic_low)] \
      reference_high [waves::column $table v(logic_high)] {
    if {$time >= $release} {
      break
    }
    dict set peaks v(ready) [expr {max([dict get $peaks v(ready)], $ready)}]
    dict set peaks v(out) [expr {max([dict get $peaks v(out)], $out)}]
    if {!($reference_low < 0.1 * $vdd && $reference_high > 0.9 * $vdd)} {
      continue
    }
    if {$judged == 0} {
      set judged_from $vdd
    }
    incr judged
    if {$pd < $vdd / 2.0} {
      waves::fail "$path: PD is not high through the ramp (at $time s)"
    }
    foreach name {v(ready) v(out)} value [list $ready $out] {
      set now [expr {$value > $vdd / 2.0}]
      if {$now && ![dict get $high $name]} {
        incr ramp_highs
      }
      dict set high $name $now
    }
  }
  if {$judged == 0} {
    waves::fail "$path: the reference inverters never hold their levels before the release"
  }

  # WAKE-UPS
  # The wake-up after the ramp must count exactly the CLK edges of the second, normal one. Both
  # releases come 1 ns after a rising CLK edge.
  set counts {}
  set wakes {}
  foreach start [list $release $reference_release] {
    set rises [waves::crossings $table v(ready) $threshold rise $start $data_end]
    if {[llength $rises] == 0} {
      waves::fail "$path: READY does not rise after the release at $start s"
    }
    lappend counts [sequence::rises_between $table v(clk) $threshold $start [lindex $rises 0]]
    lappend wakes [expr {([lindex $rises 0] - $start) * 1e9}]
  }
  lassign $counts wake_edges reference_edges
  set wake_errors [expr {$wake_edges != $reference_edges}]

  # READY must rise, fall with the second PD and rise again, and do nothing else.
  incr wake_errors [expr {abs([llength [waves::crossings $table v(ready) $threshold both $release $data_end]] - 3)}]

  # OUTPUT AFTER THE RAMP
  set ideal {}
  foreach edge [sequence::ideal_edges $table v(ready) v(expect) $threshold] {
    if {[lindex $edge 0] >= $release} {
      lappend ideal $edge
    }
  }
  set actual {}
  foreach edge [sequence::edges $table v(out) $threshold] {
    if {[lindex $edge 0] >= $release} {
      lappend actual $edge
    }
  }
  lassign [sequence::match $ideal $actual 2e-9 30e-9] glitches misses

  waves::figure ramp_highs $ramp_highs %d
  waves::figure judged_from_v $judged_from %.3f
  waves::figure ready_peak_mv [expr {[dict get $peaks v(ready)] * 1000.0}] %.1f
  waves::figure out_peak_mv [expr {[dict get $peaks v(out)] * 1000.0}] %.1f
  waves::figure wake_ns [lindex $wakes 0]
  waves::figure wake_edges $wake_edges %d
  waves::figure reference_edges $reference_edges %d
  waves::figure wake_errors $wake_errors %d
  waves::figure glitches $glitches %d
  waves::figure misses $misses %d
}
