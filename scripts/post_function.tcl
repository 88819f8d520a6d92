source [file join [file dirname [info script]] waves.tcl]

waves::main post_function {
  set path [file join [waves::setting SIGNOFF_DIR] function.dat]
  set threshold [expr {[waves::supply] / 2.0}]
  set table [waves::read_table $path]
  foreach name {v(out) v(expect) v(strobe) v(pd)} {
    waves::column $table $name
  }

  # DECISIONS
  set strobes [waves::crossings $table v(strobe) $threshold rise]
  if {[llength $strobes] == 0} {
    waves::fail "$path: no rise of v(strobe), so no decision was checked"
  }
  set errors 0
  foreach at $strobes {
    if {[waves::digital_at $table v(out) $threshold $at] != [waves::digital_at $table v(expect) $threshold $at]} {
      incr errors
    }
  }

  # OUTPUT IN POWER-DOWN
  foreach at [waves::crossings $table v(out) $threshold rise] {
    if {[waves::digital_at $table v(pd) $threshold $at]} {
      incr errors
    }
  }

  waves::figure errors $errors %d
  waves::figure decisions [llength $strobes] %d
}
