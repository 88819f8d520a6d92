source [file join [file dirname [info script]] waves.tcl]

waves::main post_wake {
  set path [file join [waves::setting SIGNOFF_DIR] wake.dat]
  set threshold [expr {[waves::supply] / 2.0}]
  set table [waves::read_table $path]
  foreach name {v(pd) v(ready) v(out) v(expect)} {
    waves::column $table $name
  }
  set data_end [lindex [waves::span $table] 1]

  # CASES
  # A case runs from a PD release to the next PD assertion, or to the end of the data.
  set releases [waves::crossings $table v(pd) $threshold fall]
  if {[llength $releases] == 0} {
    waves::fail "$path: PD is never released, so there is no wake-up case"
  }
  set cases {}
  foreach release $releases {
    set end $data_end
    foreach assert [waves::crossings $table v(pd) $threshold rise] {
      if {$assert > $release} {
        set end $assert
        break
      }
    }
    lappend cases [list $release $end]
  }

  # WAKE-UP AND GLITCHES PER CASE
  set wakes {}
  set glitches 0
  set number 0
  foreach case $cases {
    lassign $case release end
    incr number
    set label "case $number (PD released at $release s)"

    # READY is taken only inside the case, so that a late READY is never credited to an earlier release.
    set ready [waves::crossings $table v(ready) $threshold rise $release $end]
    if {[llength $ready] == 0} {
      waves::fail "$path: READY does not rise in $label"
    }
    set ready [lindex $ready 0]

    set edges [llength [waves::crossings $table v(out) $threshold both $release $end]]
    if {[waves::digital_at $table v(expect) $threshold $end]} {
      set rises [waves::crossings $table v(out) $threshold rise $release $end]
      if {[llength $rises] == 0} {
        waves::fail "$path: OUT does not rise in $label, which expects a high decision"
      }
      set decision [lindex $rises end]
      incr glitches [expr {$edges - 1}]
    } else {
      set decision $ready
      incr glitches $edges
    }
    lappend wakes [expr {($decision - $release) * 1e9}]
  }

  # OUTPUT IN POWER-DOWN
  # A falling OUT edge while PD is high is the expected entry into power-down.
  foreach at [waves::crossings $table v(out) $threshold rise] {
    set inside 0
    foreach case $cases {
      lassign $case release end
      if {$at >= $release && $at <= $end} {
        set inside 1
        break
      }
    }
    if {!$inside} {
      incr glitches
    }
  }

  waves::figure wake_ns [waves::worst $wakes]
  waves::figure glitches $glitches %d
  waves::figure cases [llength $cases] %d
}
