source [file join [file dirname [info script]] waves.tcl]

waves::main post_wake {
  set path [file join [waves::setting SIGNOFF_DIR] wake.dat]
  set vdd [waves::supply]
  set threshold [expr {$vdd / 2.0}]

  # The deck leaves its awake reference path out unless the run sets reference=1.
  set reference 0
  if {[info exists ::env(SIGNOFF_REFERENCE)]} {
    set reference [waves::number [waves::setting SIGNOFF_REFERENCE] SIGNOFF_REFERENCE]
    if {$reference != 0 && $reference != 1} {
      waves::fail "SIGNOFF_REFERENCE = [format %g $reference] is neither 0 nor 1"
    }
    set reference [expr {int($reference)}]
  }

  set table [waves::read_table $path]
  set bias v(xdut.xanalog.pbias)
  set reference_bias v(xreference.pbias)
  set core_supply v(xdut.vddc)
  set names [list v(pd) v(ready) v(out) v(expect) $bias $core_supply]
  if {$reference} {
    lappend names v(reference_out) $reference_bias
  }
  foreach name $names {
    waves::column $table $name
  }
  set data_end [lindex [waves::span $table] 1]

  # BIAS ERROR
  # PBIAS sets every stage current. Since gm/ID never exceeds 1/UT, a PBIAS within UT ln(1.02)
  # of the awake reference puts every current within 2% of its settled value.
  if {$reference} {
    set temperature [waves::number [waves::setting SIGNOFF_TEMP] SIGNOFF_TEMP]
    set band [expr {8.617333e-5 * ($temperature + 273.15) * log(1.02)}]
    set errors {}
    foreach value [waves::column $table $bias] settled [waves::column $table $reference_bias] {
      lappend errors [expr {abs($value - $settled)}]
    }
    dict set table columns bias_error $errors
  }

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
  set recoveries {}
  set margins {}
  set excesses {}
  set glitches 0
  set unsettled 0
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

    # The expected decision is read 1 ns before the case ends, because READY and with it the
    # input step already fall within picoseconds of the PD edge.
    set edges [llength [waves::crossings $table v(out) $threshold both $release $end]]
    if {[waves::digital_at $table v(expect) $threshold [expr {$end - 1e-9}]]} {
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

    # CORE SUPPLY
    set recovered [waves::crossings $table $core_supply [expr {0.9 * $vdd}] rise $release $end]
    if {[llength $recovered] == 0} {
      waves::fail "$path: VDDC does not reach 90% of VDD in $label"
    }
    lappend recoveries [expr {([lindex $recovered 0] - $release) * 1e9}]

    if {!$reference} {
      continue
    }

    # BIAS SETTLING
    # The bias has settled where its error last enters the band, looked for up to 1 ns before
    # READY, or to the end of the case if it is still outside then. HOLD falls a gate ahead of
    # READY and its release moves PBIAS by several mV, which says nothing about the count.
    # A negative margin is a short count. Where the bias is still outside at the end, the end
    # is taken and the case is counted.
    set before [expr {$ready - 1e-9}]
    set limit [expr {[waves::value_at $table bias_error $before] <= $band ? $before : $end}]
    if {[waves::value_at $table bias_error $limit] > $band} {
      set settled $end
      incr unsettled
    } else {
      set entries [waves::crossings $table bias_error $band both $release $limit]
      set settled [expr {[llength $entries] > 0 ? [lindex $entries end] : $release}]
    }
    lappend margins [expr {($ready - $settled) * 1e9}]

    # FIRST DELAY
    # Where the input steps at READY, the reference decides on the same step with a settled bias.
    set reference_rises [waves::crossings $table v(reference_out) $threshold rise $ready $end]
    if {[llength $reference_rises] > 0} {
      set rises [waves::crossings $table v(out) $threshold rise $ready $end]
      if {[llength $rises] == 0} {
        waves::fail "$path: OUT does not rise after READY in $label, where the input steps"
      }
      set first_delay [expr {[lindex $rises 0] - $ready}]
      set settled_delay [expr {[lindex $reference_rises 0] - $ready}]
      lappend excesses [expr {100.0 * ($first_delay - $settled_delay) / $settled_delay}]
    }
  }
  if {$reference && [llength $excesses] == 0} {
    waves::fail "$path: the input steps at READY in no case, so no first delay was compared"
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
  waves::figure vddc_ns [waves::worst $recoveries]
  if {$reference} {
    waves::figure bias_margin_ns [waves::worst $margins min]
    waves::figure unsettled_cases $unsettled %d
    waves::figure delay_excess_pct [waves::worst $excesses]
  }
}
