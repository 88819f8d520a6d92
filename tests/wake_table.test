package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts wake_table.tcl]
file mkdir [file join $root build wake_table]
configure -tmpdir [file join $root build wake_table]

# HELPERS

# Runs the check and returns {status message}.
proc check {package record} {
  global script
  set status [catch {exec tclsh $script -check $package $record 2>@1} message]
  return [list $status [regsub {\nchild process exited abnormally$} $message {}]]
}

# Returns a package file whose WAKE_CYCLES holds the counts of codes 0 to 7.
proc package_file {name counts} {
  set entries [lmap count [lreverse $counts] {format "8'd%d" $count}]
  return [makeFile "  localparam logic \[63:0\] WAKE_CYCLES = {[join $entries {, }]};" $name]
}

# Returns a record whose cycle table proposes the given counts for codes 0 to 7, with a note
# above the limit at code 7 when its proposal is over 7.
proc record_file {name proposals {rows ""}} {
  set text "Wake-up counts\n==============\n\nCycles needed\n-------------\n\n"
  append text "====  =====  ===========  =======  ========  =======\n"
  append text "code  count  tt           slowest  proposed  note\n"
  append text "====  =====  ===========  =======  ========  =======\n"
  if {$rows eq ""} {
    set code 0
    foreach proposed $proposals {
      set note [expr {$code == 7 && $proposed > 7 ? "above 7" : ""}]
      lappend rows [format "%-4s  %-5s  %-11s  %-7s  %-8s  %s" $code 12 "at least 9" tt $proposed $note]
      incr code
    }
  }
  append text [join [lmap row $rows {string trimright $row}] \n]\n
  append text "====  =====  ===========  =======  ========  =======\n\nCounts short at a corner: none.\n"
  return [makeFile $text $name]
}

set proposals {12 11 11 12 11 11 11 11}
set counts {12 11 11 12 11 11 11 6}

# THE PROJECT'S PAIR
test wake_table-check-1.1 {the package agrees with the record} -body {
  check [file join $root logic thurcmp_seq_pkg.sv] [file join $root doc wake_counts.rst]
} -match glob -result {0 *agrees with*}

# AGREEMENT
test wake_table-check-2.1 {equal counts and code 7 within its limit pass} -body {
  check [package_file agree.sv $counts] [record_file agree.rst $proposals]
} -match glob -result {0 *agrees with*}

test wake_table-check-2.2 {code 7 follows a proposal within its limit} -body {
  list [lindex [check [package_file seven.sv [lreplace $counts 7 7 7]] [record_file seven.rst [lreplace $proposals 7 7 7]]] 0] \
    [lindex [check [package_file six.sv $counts] [record_file six.rst [lreplace $proposals 7 7 7]]] 0]
} -result {0 1}

# DISAGREEMENT
test wake_table-check-3.1 {two entries swapped fail, in either order} -body {
  set swapped {12 11 11 11 12 11 11 6}
  set first [check [package_file swap1.sv $swapped] [record_file swap1.rst $proposals]]
  set second [check [package_file swap2.sv $counts] [record_file swap2.rst [lreplace $swapped 7 7 11]]]
  list [lindex $first 0] [string match "*code 3 counts 11, but * proposes 12; code 4 counts 12, but * proposes 11" [lindex $first 1]] \
    [lindex $second 0] [string match "*code 3 counts 12, but * proposes 11; code 4 counts 11, but * proposes 12" [lindex $second 1]]
} -result {1 1 1 1}

test wake_table-check-3.2 {code 7 above its limit fails} -body {
  set result [check [package_file over.sv [lreplace $counts 7 7 8]] [record_file over.rst $proposals]]
  list [lindex $result 0] [string match "*code 7 counts 8, above its limit of 7" [lindex $result 1]]
} -result {1 1}

# RECORD FAULTS
test wake_table-check-4.1 {a missing record fails} -body {
  set result [check [package_file missing.sv $counts] [file join [temporaryDirectory] none.rst]]
  list [lindex $result 0] [string match "*cannot read *none.rst" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.2 {a missing code fails} -body {
  set result [check [package_file short.sv $counts] [record_file short.rst [lrange $proposals 0 6]]]
  list [lindex $result 0] [string match "*code 7 is missing from *" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.3 {a record without the cycle table fails} -body {
  set result [check [package_file none.sv $counts] [makeFile "Wake-up counts\n\nNothing here.\n" empty.rst]]
  list [lindex $result 0] [string match "*no table of cycles needed" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.4 {a garbled proposed count fails} -body {
  set rows [list "0     12     9            tt       1x" "1     11     9            tt       failed"]
  set result [check [package_file garbled.sv $counts] [record_file garbled.rst {} $rows]]
  list [lindex $result 0] [string match "*code 0 has no proposed count ('1x')" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.5 {a code that is no code fails} -body {
  set rows [list "8     12     9            tt       12"]
  set result [check [package_file eight.sv $counts] [record_file eight.rst {} $rows]]
  list [lindex $result 0] [string match "*'8' in the table of cycles needed is not a code" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.6 {a code twice fails} -body {
  set rows [list "0     12     9            tt       12" "0     12     9            tt       12"]
  set result [check [package_file twice.sv $counts] [record_file twice.rst {} $rows]]
  list [lindex $result 0] [string match "*code 0 appears twice*" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.7 {a table with its rules cut fails} -body {
  set text "Cycles needed\n-------------\n\n====  ========\ncode  proposed\n0     12\n"
  set result [check [package_file cut.sv $counts] [makeFile $text cut.rst]]
  list [lindex $result 0] [string match "*is not a simple table" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.8 {a garbled package fails} -body {
  set package [makeFile {localparam logic [63:0] WAKE_CYCLES = {8'd6, 8'd11};} few.sv]
  set result [check $package [record_file few.rst $proposals]]
  list [lindex $result 0] [string match "*WAKE_CYCLES has 2 entries, expected 8" [lindex $result 1]]
} -result {1 1}

test wake_table-check-4.9 {wrong arguments fail} -body {
  set result [check [package_file arguments.sv $counts] ""]
  lindex $result 0
} -result 1

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
