source [file join [file dirname [info script]] waves.tcl]
source [file join [file dirname [info script]] sequence.tcl]

waves::main post_pdpulse {
  set folder [waves::setting SIGNOFF_DIR]
  set path [file join $folder pdpulse.dat]
  set threshold [expr {[waves::supply] / 2.0}]
  set table [waves::read_table $path]
  foreach name {v(clk) v(pd_source) v(pd) v(ready) v(out) v(expect)} {
    waves::column $table $name
  }
  set data_end [lindex [waves::span $table] 1]

  # Every pulse of the bench source must reach the pin, or the run tests fewer cases than it says.
  set applied [llength [waves::crossings $table v(pd_source) $threshold rise]]
  set arrived [llength [waves::crossings $table v(pd) $threshold rise]]
  if {$applied != $arrived} {
    waves::fail "$path: $applied PD pulses applied, $arrived reach the pin"
  }

  # REFERENCE WAKE-UP
  # PD is high from the start. Its first release is launched like any normal wake-up, and the
  # CLK edges counted to READY there are the full count for every restart below.
  set asserts [waves::crossings $table v(pd) $threshold rise]
  set releases [waves::crossings $table v(pd) $threshold fall]
  if {[llength $releases] == 0} {
    waves::fail "$path: PD is never released"
  }
  set first_release [lindex $releases 0]
  if {[llength $asserts] > 0 && [lindex $asserts 0] < $first_release} {
    waves::fail "$path: PD is not high from the start"
  }
  set first_pulse [expr {[llength $asserts] > 0 ? [lindex $asserts 0] : $data_end}]
  set ready_rises [waves::crossings $table v(ready) $threshold rise $first_release $first_pulse]
  if {[llength $ready_rises] == 0} {
    waves::fail "$path: READY does not rise after the first PD release"
  }
  set reference [sequence::rises_between $table v(clk) $threshold $first_release [lindex $ready_rises 0]]
  set wake_errors [expr {[llength [waves::crossings $table v(ready) $threshold both $first_release $first_pulse]] - 1}]
  set lines [list "reference wake-up: READY [format %.1f [expr {([lindex $ready_rises 0] - $first_release) * 1e9}]] ns after the release, $reference CLK edges"]

  # PULSES
  # After each PD pulse READY either stays high, or falls once and rises once after the full
  # count from the release, or one edge more when the release met a CLK edge.
  set restarts 0
  set ignored 0
  set number 0
  foreach assert $asserts {
    incr number
    set release {}
    foreach candidate $releases {
      if {$candidate > $assert} {
        set release $candidate
        break
      }
    }
    if {$release eq ""} {
      waves::fail "$path: PD is not released after its rise at $assert s"
    }
    set end $data_end
    foreach candidate $asserts {
      if {$candidate > $assert} {
        set end $candidate
        break
      }
    }
    set width_ns [format %.2f [expr {($release - $assert) * 1e9}]]
    set label "case $number: PD high for $width_ns ns at [format %.4g $assert] s"

    if {![waves::digital_at $table v(ready) $threshold $assert]} {
      incr wake_errors
      lappend lines "$label, READY already low"
      continue
    }
    set falls [waves::crossings $table v(ready) $threshold fall $assert $end]
    set rises [waves::crossings $table v(ready) $threshold rise $assert $end]
    if {[llength $falls] == 0 && [llength $rises] == 0} {
      incr ignored
      lappend lines "$label, ignored"
    } elseif {[llength $falls] == 1 && [llength $rises] == 1 && [lindex $rises 0] > $release && [lindex $falls 0] < [lindex $rises 0]} {
      set count [sequence::rises_between $table v(clk) $threshold $release [lindex $rises 0]]
      if {$count == $reference || $count == $reference + 1} {
        incr restarts
        lappend lines "$label, restart, READY after $count CLK edges"
      } else {
        incr wake_errors
        lappend lines "$label, half restart, READY after $count CLK edges"
      }
    } else {
      incr wake_errors
      lappend lines "$label, READY fell [llength $falls] and rose [llength $rises] times"
    }
  }

  # OUTPUT
  # Every OUT edge must be a decision that the pins ask for, within 2 ns before to 30 ns after it.
  set ideal [sequence::ideal_edges $table v(ready) v(expect) $threshold]
  set actual [sequence::edges $table v(out) $threshold]
  lassign [sequence::match $ideal $actual 2e-9 30e-9] glitches misses
  lappend lines "OUT: [llength $actual] edges, [llength $ideal] asked for, $glitches glitches, $misses missed"
  sequence::write_lines [file join $folder pdpulse_cases.txt] $lines

  waves::figure cases [llength $asserts] %d
  waves::figure restarts $restarts %d
  waves::figure ignored $ignored %d
  waves::figure wake_edges $reference %d
  waves::figure wake_errors $wake_errors %d
  waves::figure glitches $glitches %d
  waves::figure misses $misses %d
}
