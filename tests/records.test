package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scripts [file join $root scripts]
file mkdir [file join $root build records_test]
configure -tmpdir [file join $root build records_test]
source [file join $scripts records.tcl]

# HELPERS

proc write_file {path text} {
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# Runs a script and returns {status stdout stderr}.
proc script {name arguments} {
  global root scripts
  set output [makeFile {} script.out]
  set errors [makeFile {} script.err]
  set status 0
  set here [pwd]
  cd $root
  if {[catch {exec tclsh [file join $scripts $name] {*}$arguments > $output 2> $errors} message options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($message)"}]
  }
  cd $here
  return [list $status [string trim [viewFile $output]] [string trim [viewFile $errors]]]
}

# Writes one run as signoff sim lays it out: FOLDER/spec/BENCH/NAME with run.sp, cells.spice and
# the given logs. at is {process vdd temp}, params a dict, and logs a dict of file to text.
# A deck default comes before the --at values, as signoff writes them.
set run_count 0
proc sim_run {folder bench at params logs {netlist schematic}} {
  global run_count
  lassign $at process vdd temp
  set path [file join $folder spec $bench run[incr run_count]]
  set deck "* run at $process, $vdd V, $temp C\n.lib /kit/cornerMOSlv.lib mos_$process\n.temp $temp\n"
  append deck ".param vdd=$vdd\n.param iref_current=2u\n.param overdrive=0.01 with_5mv=1\n"
  dict for {name value} $params {
    append deck ".param $name=$value\n"
  }
  write_file [file join $path run.sp] $deck
  write_file [file join $path cells.spice] [expr {$netlist eq "extracted" ?
    "* The cells\n* thurcmp_analog, extracted by Magic\n" : "* The cells\n* thurcmp_core\n"}]
  dict for {name text} $logs {
    write_file [file join $path $name] $text
  }
  return $path
}

# RUN SETTINGS
test records-1.1 {settings of a run deck, a later value winning} -body {
  set path [sim_run [makeDirectory settings] delay {fs 1.08 125} {code 7.0 overdrive 0.005 iref_current 1.6e-6} {}]
  set settings [records::run_settings [file join $path run.sp]]
  list [dict get $settings process] [dict get $settings vdd] [dict get $settings temp] \
    [dict get $settings overdrive] [dict get $settings iref_current] [records::bench $path] [records::netlist $path]
} -result {fs 1.08 125.0 0.005 1.6e-6 delay schematic}

test records-1.2 {a later value that is no number unsets the name} -body {
  set path [sim_run [makeDirectory settings_text] delay {tt 1.2 27} {iref_current 2u} {}]
  dict exists [records::run_settings [file join $path run.sp]] iref_current
} -result 0

test records-1.3 {a deck with no supply, or a garbled temperature, fails} -body {
  set path [sim_run [makeDirectory settings_bad] delay {tt 1.2 27} {} {}]
  set deck [viewFile [file join $path run.sp]]
  write_file [file join $path run.sp] [regsub -line {^\.param vdd=.*$} $deck {}]
  catch {records::run_settings [file join $path run.sp]} first
  write_file [file join $path run.sp] [string map {".temp 27" ".temp hot"} $deck]
  catch {records::run_settings [file join $path run.sp]} second
  list [string match "*run.sp: no vdd" $first] [string match "*.temp: 'hot' is not a number" $second]
} -result {1 1}

test records-1.4 {corners of a configuration and the corner of a run} -body {
  set config [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n\n\[\[corner\]\]\nname = \"ss_cold\"   # cold\nprocess = \"ss\"\nvdd = 1.08\ntemp = -40\nres = \"wcs\"\n\n\[\[bench\]\]\nname = \"x\"\n" small.toml]
  set corners [records::corners $config]
  set path [sim_run [makeDirectory corner_of] current {ss 1.08 -40} {code 0} {}]
  set settings [records::run_settings [file join $path run.sp]]
  list $corners [records::corner_of $path $settings $corners {tt ss_cold}] \
    [catch {records::corner_of $path $settings $corners {tt}} message] [string match "*ran at ss, 1.08 V, -40 C, at none of the corners tt" $message]
} -result {{tt {tt 1.2 27.0} ss_cold {ss 1.08 -40.0}} ss_cold 1 1}

test records-1.5 {the records configuration holds the four corners and every crossing} -body {
  set corners [records::corners [file join $root records thurcmp.toml]]
  list [dict size $corners] [dict get $corners ss_hot] [dict get $corners fs_1.32_-40] [dict get $corners tt_1.08_27]
} -result {22 {ss 1.08 125.0} {fs 1.32 -40.0} {tt 1.08 27.0}}

# MAKE SIM
test sim_check-1.1 {defaults, processes and corner names} -body {
  set config [file join $root records thurcmp.toml]
  lmap arguments [list {"" "" "" ""} {ss "" -40 0} {ss 1.32 125 7} {ff "" -40 ""} {fs "" "" ""} {sf 1.2 -20 3} \
      {ss_1.32_125 "" "" ""}] {
    lindex [script sim_check.tcl [list $config {*}$arguments]] 1
  }
} -result {tt ss_cold ss_hot ff_hot fs_1.08_125 sf_1.08_-40 ss_1.32_125}

test sim_check-1.2 {arguments outside the ranges stop with the allowed values} -body {
  set config records/thurcmp.toml
  lmap arguments [list {"" "" "" 8} {"" "" "" 7.0} {"" "" 126 ""} {"" "" -41 ""} {"" 1.07 "" ""} {"" 1.33 "" ""} \
      {"" 1.2V "" ""} {slow "" "" ""}] {
    lassign [script sim_check.tcl [list $config {*}$arguments]] status output message
    list $status $output [regsub {\(tt, ss_cold,.*\)$} $message {(corners)}]
  }
} -result {{1 {} {make sim: CODE = '8' is no code: give 0 to 7}} {1 {} {make sim: CODE = '7.0' is no code: give 0 to 7}} {1 {} {make sim: TEMP = '126' is outside the specification's range, -40 to 125 C}} {1 {} {make sim: TEMP = '-41' is outside the specification's range, -40 to 125 C}} {1 {} {make sim: VDD = '1.07' is outside the specification's range, 1.08 to 1.32 V}} {1 {} {make sim: VDD = '1.33' is outside the specification's range, 1.08 to 1.32 V}} {1 {} {make sim: VDD = '1.2V' is outside the specification's range, 1.08 to 1.32 V}} {1 {} {make sim: CORNER = 'slow' is neither a process (tt, ss, ff, sf, fs) nor a corner of records/thurcmp.toml (corners)}}}

# CROSSINGS
# Writes the runs of one crossing. Delays are {code vcm overdrive tpd trip}, and a bench left
# out of figures has no run. netlist extracted writes the delays alone, on the extracted analog path.
proc crossing_runs {folder crossing figures {netlist schematic}} {
  set at [split $crossing _]
  if {[dict exists $figures at]} {
    set at [dict get $figures at]
  }
  foreach run [dict get $figures delay] {
    lassign $run code vcm overdrive tpd trip
    sim_run [file join $folder $netlist] delay $at [list code $code vcm $vcm overdrive $overdrive] \
      [list run.log "trip_mv = $trip\ntpd_ns = $tpd\n"] $netlist
  }
  if {$netlist eq "extracted"} {
    return
  }
  if {[dict exists $figures pdcurrent]} {
    sim_run [file join $folder pdcurrent] pdcurrent $at {} [list run.log "ipd_clock_low_na = 1.0\nipd_na = [dict get $figures pdcurrent]\n"]
  }
  if {[dict exists $figures wake]} {
    lassign [dict get $figures wake] wake glitches
    sim_run [file join $folder wake] wake $at {code 7} [list post.log "wake_ns = $wake\nglitches = $glitches\ncases = 6\n"]
  }
}

# The worse end is 0.35 V at code 7 and 0.1 V at code 0 and at 5 mV.
proc delays {scale} {
  set delays {}
  foreach {code vcm overdrive tpd trip} {
    7 0.1 0.01 5.2 1.5   7.0 0.35 0.01 5.5 2.5   0 0.1 0.01 41.3 -0.5   0.0 0.35 0.01 38.0 1.0
    7 0.1 0.005 7.0 1.5   7 0.35 0.005 6.8 2.5
  } {
    lappend delays [list $code $vcm $overdrive [expr {$tpd * $scale}] $trip]
  }
  return $delays
}

set good_crossing [list delay [delays 1] pdcurrent 540.3 wake {165.2 0}]

proc crossings_table {folder crossings} {
  set output [file join $folder crossings.rst]
  lassign [script crossings.tcl [list table $folder $output "a test run" {*}$crossings]] status stdout message
  set text [expr {[file exists $output] ? [viewFile $output] : ""}]
  return [list $status $text $message]
}

test crossings-1.1 {worst ends, trip range, extracted rerun and a clean crossing} -body {
  set folder [makeDirectory crossings_good]
  crossing_runs $folder ss_1.08_125 $good_crossing
  crossing_runs $folder ss_1.08_125 [list delay [delays 1.1]] extracted
  lassign [crossings_table $folder ss_1.08_125] status text
  set start [string first "   * - ss" $text]
  set flat [regsub -all {\s+} $text " "]
  list $status [string range $text $start [string first "\n\n" $text $start]] \
    [string match "*No figure misses a binding limit at any crossing.*" $flat] \
    [string match "* - Delay at code 7 - ss, 1.08 V, 125 C - 5.50 (0.35 V) - 6.05 (0.35 V), missed *" $flat] \
    [string match "* - Delay at code 0 - ss, 1.08 V, 125 C - 41.30 (0.1 V) - 45.43 (0.1 V) *" $flat] \
    [string match "*- Delay at code 7 with 5 mV overdrive, ss, 1.08 V, 125 C, extracted analog path: 7.70 ns at vcm = 0.1 V,*" $flat] \
    [string match "*The runs are those of a test run.*" $flat]
} -result [list 0 {   * - ss
     - 1.08
     - 125
     - 5.50 (0.35 V)
     - 41.30 (0.1 V)
     - 7.00 (0.1 V), stretch missed
     - -0.50 to 2.50
     - 540.3
     - 165.2
     - 0
} 0 1 1 1 1]

test crossings-1.2 {misses are stated, and -40 C has no power-down bound} -body {
  set folder [makeDirectory crossings_missed]
  crossing_runs $folder sf_1.32_-40 {
    delay {{7 0.1 0.01 6.5 1.0} {7 0.35 0.01 5.9 1.2} {0 0.1 0.01 61.0 0.8} {0 0.35 0.01 59.0 0.9}
      {7 0.1 0.005 3.5 1.0} {7 0.35 0.005 3.9 1.2}}
    pdcurrent 5000
    wake {210.4 1}
  }
  crossing_runs $folder tt_1.32_27 {
    delay {{7 0.1 0.01 3.0 1.0} {7 0.35 0.01 3.1 1.2} {0 0.1 0.01 30.0 0.8} {0 0.35 0.01 31.0 0.9}
      {7 0.1 0.005 3.5 1.0} {7 0.35 0.005 3.9 1.2}}
    pdcurrent 100.5
    wake {150 0}
  }
  crossing_runs $folder sf_1.32_-40 {delay {{7 0.1 0.01 6.4 1.0} {7 0.35 0.01 5.9 1.2} {0 0.1 0.01 59.0 0.8}
    {0 0.35 0.01 59.5 0.9} {7 0.1 0.005 3.5 1.0} {7 0.35 0.005 3.9 1.2}}} extracted
  lassign [crossings_table $folder {sf_1.32_-40 tt_1.32_27}] status text
  set start [string first "Misses\n" $text]
  list $status [split [regsub -all {\n  } [string range $text $start end] " "] \n]
} -result {0 {Misses ------ {} {- Delay at code 7, sf, 1.32 V, -40 C: 6.50 ns at vcm = 0.1 V, against at most 6 ns.} {- Delay at code 0, sf, 1.32 V, -40 C: 61.00 ns at vcm = 0.1 V, against at most 60 ns.} {- Wake-up at code 7, sf, 1.32 V, -40 C: 210.4 ns, against at most 200 ns.} {- Output glitches after PD release, sf, 1.32 V, -40 C: 1, against at most 0.} {- Power-down current, tt, 1.32 V, 27 C: 100.5 nA, against at most 100 nA.} {- Delay at code 7, sf, 1.32 V, -40 C, extracted analog path: 6.40 ns at vcm = 0.1 V, against at most 6 ns.}}}

test crossings-1.3 {the slowest crossing of each row, in both orders} -body {
  set first [makeDirectory crossings_worst_first]
  crossing_runs $first ss_1.08_125 $good_crossing
  crossing_runs $first fs_1.08_125 [list delay [delays 1.2]]
  set second [makeDirectory crossings_worst_second]
  crossing_runs $second ss_1.08_125 [list delay [delays 1.2]]
  crossing_runs $second fs_1.08_125 [list delay [delays 1]]
  list [lindex [script crossings.tcl [list worst $first ss_1.08_125 fs_1.08_125]] 1] \
    [lindex [script crossings.tcl [list worst $second ss_1.08_125 fs_1.08_125]] 1]
} -result {{7 0.01 fs_1.08_125
0 0.01 fs_1.08_125
7 0.005 fs_1.08_125} {7 0.01 ss_1.08_125
0 0.01 ss_1.08_125
7 0.005 ss_1.08_125}}

test crossings-2.1 {a missing bench, a missing end and a missing extracted run fail, and the table says so} -body {
  set folder [makeDirectory crossings_missing]
  crossing_runs $folder ss_1.08_125 [dict remove $good_crossing wake]
  crossing_runs $folder ff_1.32_125 [dict replace $good_crossing delay [lrange [delays 1] 0 2]]
  lassign [crossings_table $folder {ss_1.08_125 ff_1.32_125}] status text message
  set flat [regsub -all {\s+} $text " "]
  list $status [string match "*- Not run or unreadable: wake-up at ss, 1.08 V, 125 C: no wake run*" $flat] \
    [string match "*- Not run or unreadable: delay at ff, 1.32 V, 125 C: no delay at code 0 and vcm = 0.35 V*" $flat] \
    [string match "*- Not run or unreadable: delay at code 7 on the extracted analog path at ss, 1.08 V, 125 C: not run*" $flat] \
    [string match "*crossings: wake-up at ss, 1.08 V, 125 C*" $message]
} -result {1 1 1 1 1}

test crossings-2.2 {a crossing with no run is named once} -body {
  set folder [makeDirectory crossings_absent]
  crossing_runs $folder ss_1.08_125 $good_crossing
  crossing_runs $folder ss_1.08_125 [list delay [delays 1]] extracted
  lassign [crossings_table $folder {ss_1.08_125 fs_1.08_-40 fs_1.32_125}] status text message
  list $status [string match "*These crossings were not run at all: - fs, 1.08 V, -40 C - fs, 1.32 V, 125 C *" [regsub -all {\s+} $text " "]] \
    [regexp {Not run or unreadable} $text] [string match "*crossings: no run at fs, 1.08 V, -40 C*" $message]
} -result {1 1 0 1}

test crossings-2.3 {a garbled figure fails} -body {
  set folder [makeDirectory crossings_garbled]
  crossing_runs $folder ss_1.08_125 [dict replace $good_crossing pdcurrent 5.4e2nA]
  lassign [crossings_table $folder ss_1.08_125] status text message
  list $status [string match "*power-down current at ss, 1.08 V, 125 C: *'5.4e2nA' is not a number*" $message]
} -result {1 1}

test crossings-2.4 {a run at no crossing asked for fails} -body {
  set folder [makeDirectory crossings_moved]
  crossing_runs $folder ss_1.08_125 [dict replace $good_crossing at {ss 1.2 125}]
  lassign [crossings_table $folder ss_1.08_125] status text message
  list $status [string match "*ran at ss, 1.2 V, 125 C, at none of the crossings asked*" $message]
} -result {1 1}

test crossings-2.5 {a crossing that is not PROCESS_VDD_TEMP, and no runs at all, fail} -body {
  lassign [crossings_table [makeDirectory crossings_name] ss_1.08] status text message
  list $status [string match "*crossing 'ss_1.08' is not PROCESS_VDD_TEMP*" $message] \
    [lindex [script crossings.tcl [list worst [makeDirectory crossings_empty] ss_1.08_125]] 0]
} -result {1 1 1}

# REFERENCE CURRENT
# Writes every run of one corner and reference current, all figures multiplied by scale.
proc iref_runs {folder at current scale {leave {}}} {
  foreach {code vcm overdrive tpd} {7 0.1 0.01 3.2 7 0.35 0.01 3.6 0 0.1 0.01 30.0 0 0.35 0.01 28.0
      7 0.1 0.005 4.1 7 0.35 0.005 4.4} {
    if {"delay $code $vcm $overdrive" in $leave} {
      continue
    }
    sim_run $folder delay $at [list code $code vcm $vcm overdrive $overdrive iref_current $current] \
      [list run.log "tpd_ns = [expr {$tpd * $scale}]\n"] extracted
  }
  foreach {code idd} {7 110.0 0 10.0} {
    sim_run $folder current $at [list code $code iref_current $current] [list run.log "idd_ua = [expr {$idd * $scale}]\n"] extracted
  }
  sim_run $folder wake $at [list code 7 iref_current $current] \
    [list post.log "wake_ns = [expr {150 * $scale}]\nglitches = 0\n"] extracted
}

proc iref_table {folder corners} {
  set output [file join $folder iref.rst]
  lassign [script iref_table.tcl [list $folder $output "a test run" "1.6e-6 2.4e-6" {*}$corners]] status stdout message
  set text [expr {[file exists $output] ? [viewFile $output] : ""}]
  return [list $status $text $message]
}

# Returns the rows of every list-table in text, cells joined by " | ".
proc table_rows {text} {
  set rows {}
  foreach block [lrange [split [string map [list "\n   * - " \x01] $text] \x01] 1 end] {
    set block [lindex [split [string map [list "\n\n" \x02] $block] \x02] 0]
    lappend rows [string map [list "\n     - " " | " "\n     -" " | "] [string trimright $block]]
  }
  return $rows
}

test iref-1.1 {worst ends and misses at both currents, in both orders} -body {
  set folder [makeDirectory iref_known]
  iref_runs $folder {tt 1.2 27} 1.6e-6 1.25
  iref_runs $folder {tt 1.2 27} 2.4e-6 0.8
  iref_runs $folder {ss 1.08 125} 2.4e-6 1.1
  iref_runs $folder {ss 1.08 125} 1.6e-6 1.9
  lassign [iref_table $folder {tt ss_hot}] status text
  set start [string first "Misses\n" $text]
  list $status [lrange [table_rows $text] 1 5] [split [regsub -all {\n  } [string range $text $start end] " "] \n]
} -result {0 {{limit |  | at most 6 | at most 60 | at most 4, stretch | at most 150 at tt | at most 12 at tt | at most 200 | at most 0} {tt | 1.6 | 4.50 (0.35 V) | 37.50 (0.1 V) | 5.50 (0.35 V), stretch missed | 137.5 | 12.5, missed | 187.5 | 0} {tt | 2.4 | 2.88 (0.35 V) | 24.00 (0.1 V) | 3.52 (0.35 V) | 88.0 | 8.0 | 120.0 | 0} {ss_hot | 1.6 | 6.84 (0.35 V), missed | 57.00 (0.1 V) | 8.36 (0.35 V), stretch missed | 209.0 | 19.0 | 285.0, missed | 0} {ss_hot | 2.4 | 3.96 (0.35 V) | 33.00 (0.1 V) | 4.84 (0.35 V), stretch missed | 121.0 | 11.0 | 165.0 | 0}} {Misses ------ {} {- Supply, code 0 at tt, IREF 1.6 uA: 12.5 uA, against at most 12 uA.} {- Delay, code 7 at ss_hot, IREF 1.6 uA: 6.84 ns at vcm = 0.35 V, against at most 6 ns.} {- Wake-up, code 7 at ss_hot, IREF 1.6 uA: 285.0 ns, against at most 200 ns.} {} {The stretch row gates nothing. It is missed here:} {} {- Delay, code 7, 5 mV at tt, IREF 1.6 uA: 5.50 ns at vcm = 0.35 V, against at most 4 ns.} {- Delay, code 7, 5 mV at ss_hot, IREF 1.6 uA: 8.36 ns at vcm = 0.35 V, against at most 4 ns.} {- Delay, code 7, 5 mV at ss_hot, IREF 2.4 uA: 4.84 ns at vcm = 0.35 V, against at most 4 ns.}}}

test iref-1.2 {the supply rows bind at tt only} -body {
  set folder [makeDirectory iref_corners]
  iref_runs $folder {ss 1.08 125} 1.6e-6 1.2
  iref_runs $folder {ss 1.08 125} 2.4e-6 1
  lassign [iref_table $folder ss_hot] status text
  list $status [regexp {Supply} [string range $text [string first "Misses\n" $text] end]] [lindex [table_rows $text] 2]
} -result {0 0 {ss_hot | 1.6 | 4.32 (0.35 V) | 36.00 (0.1 V) | 5.28 (0.35 V), stretch missed | 132.0 | 12.0 | 180.0 | 0}}

test iref-2.1 {a missing end, a garbled figure and a missing current fail, and the table says so} -body {
  set folder [makeDirectory iref_missing]
  iref_runs $folder {tt 1.2 27} 1.6e-6 1 {{delay 0 0.35 0.01}}
  iref_runs $folder {tt 1.2 27} 2.4e-6 1
  set log [lindex [glob [file join $folder spec wake * post.log]] end]
  write_file $log "wake_ns = 1.5e2ns\nglitches = 0\n"
  iref_runs $folder {ss 1.08 125} 1.6e-6 1
  lassign [iref_table $folder {tt ss_hot}] status text message
  set flat [regsub -all {\s+} $text " "]
  list $status [string match "*Not run or unreadable: Delay, code 0 at tt, IREF 1.6 uA: no delay run at code 0, 10 mV, vcm = 0.35 V*" $flat] \
    [string match "*Wake-up, code 7 at tt, IREF 2.4 uA: *'1.5e2ns' is not a number*" $flat] \
    [string match "*Supply, code 7 at ss_hot, IREF 2.4 uA: no current run at code 7*" $flat] \
    [string match "*iref: Delay, code 0*" $message] [lindex [table_rows $text] 2]
} -result {1 1 1 1 1 {tt | 1.6 | 3.60 (0.35 V) | not run | 4.40 (0.35 V), stretch missed | 110.0 | 10.0 | 150.0 | 0}}

test iref-2.2 {a run at another reference current, or without one, fails} -body {
  set folder [makeDirectory iref_other]
  iref_runs $folder {tt 1.2 27} 2.0e-6 1
  set first [iref_table $folder tt]
  set folder [makeDirectory iref_none]
  sim_run $folder current {tt 1.2 27} {code 7} {run.log "idd_ua = 100\n"} extracted
  set second [iref_table $folder tt]
  list [lindex $first 0] [string match "*iref_current = 2*e-*6 A is none of 1.6e-*6 2.4e-*6" [lindex $first 2]] \
    [lindex $second 0] [string match "*run.sp: no .param iref_current" [lindex $second 2]]
} -result {1 1 1 1}

# CURRENT AT THE TRIP
proc attrip_run {folder at code vcm trip peak {below 9.0} {above 9.5}} {
  sim_run $folder attrip $at [list code $code vcm $vcm] \
    [list run.log "idd_below_ua = $below\nidd_above_ua = $above\ntrip_mv = 1.2\nidd_trip_ua = $trip\nidd_peak_ua = $peak\n"] extracted
}

proc attrip_table {folder codes vcms corners} {
  set output [file join $folder attrip.rst]
  lassign [script attrip_table.tcl [list $folder $output "a test run" $codes $vcms {*}$corners]] status stdout message
  set text [expr {[file exists $output] ? [viewFile $output] : ""}]
  return [list $status $text $message]
}

test attrip-1.1 {worst over the common mode, in both orders} -body {
  set folder [makeDirectory attrip_known]
  attrip_run $folder {tt 1.2 27} 0 0.1 49.3 49.4 9.2 9.4
  attrip_run $folder {tt 1.2 27} 0 0.35 40.1 52.0 9.6 9.1
  attrip_run $folder {tt 1.2 27} 7 0.1 150.0 151.0 115.0 118.0
  attrip_run $folder {tt 1.2 27} 7 0.35 163.9 150.5 116.0 117.0
  attrip_run $folder {ff 1.32 125} 0 0.1 99.0 100.0
  attrip_run $folder {ff 1.32 125} 0 0.35 101.0 102.0
  attrip_run $folder {ff 1.32 125} 7 0.1 180.0 185.0
  attrip_run $folder {ff 1.32 125} 7 0.35 170.0 175.0
  lassign [attrip_table $folder {0 7} {0.1 0.35} {tt ff_hot}] status text
  list $status [table_rows $text] [string match "*tt\n--\n*ff_hot\n------\n*" $text]
} -result {0 {{code | decided (uA) | at trip (uA) | peak (uA)} {0 | 9.6 (0.35 V) | 49.3 (0.1 V) | 52.0 (0.35 V)} {7 | 118.0 (0.1 V) | 163.9 (0.35 V) | 151.0 (0.1 V)} {code | decided (uA) | at trip (uA) | peak (uA)} {0 | 9.5 (0.1 V) | 101.0 (0.35 V) | 102.0 (0.35 V)} {7 | 9.5 (0.1 V) | 180.0 (0.1 V) | 185.0 (0.1 V)}} 1}

test attrip-2.1 {a missing run, a garbled and a negative figure fail, and the table says so} -body {
  set folder [makeDirectory attrip_missing]
  attrip_run $folder {tt 1.2 27} 0 0.1 49.3 49.4
  attrip_run $folder {tt 1.2 27} 7 0.1 nan 151.0
  attrip_run $folder {ss 1.08 125} 0 0.1 -12.0 20.0
  lassign [attrip_table $folder {0 7} 0.1 {tt ss_hot}] status text message
  set flat [regsub -all {\s+} $text " "]
  list $status [string match "*- 7 - not run - not run - not run*" $flat] \
    [string match "*idd_trip_ua: 'nan' is not a number*" $flat] \
    [string match "*idd_trip_ua = -12.0 is not a positive current*" $flat] \
    [string match "*no run at ss_hot, code 7, vcm = 0.1 V*" $flat] [string match "attrip: *" $message]
} -result {1 1 1 1 1 1}

test attrip-2.2 {a run outside the codes asked, or of another bench, fails} -body {
  set folder [makeDirectory attrip_other]
  attrip_run $folder {tt 1.2 27} 3 0.1 20.0 21.0
  set first [attrip_table $folder {0 7} 0.1 tt]
  set folder [makeDirectory attrip_bench]
  sim_run $folder current {tt 1.2 27} {code 0 vcm 0.1} {run.log "idd_ua = 10\n"} extracted
  set second [attrip_table $folder 0 0.1 tt]
  list [lindex $first 0] [string match "*ran at code 3 and vcm = 0.1 V, outside the codes 0 7*" [lindex $first 2]] \
    [lindex $second 0] [string match "*is a run of current, not of the attrip bench" [lindex $second 2]] \
    [lindex [attrip_table [makeDirectory attrip_empty] 0 0.1 tt] 0]
} -result {1 1 1 1 1}

# HYSTERESIS
proc hysteresis_run {folder at code vcm trip widths centres {netlist schematic}} {
  set log "trip0_mv = $trip\n"
  foreach level {1 2 3} width $widths centre $centres {
    append log "width_h${level}_mv = $width\ncentre_h${level}_mv = $centre\n"
  }
  sim_run $folder hysteresis $at [list code $code vcm $vcm] [list run.log $log] $netlist
}

proc hysteresis_table {folder codes vcms corners} {
  set output [file join $folder hysteresis.rst]
  lassign [script hysteresis_table.tcl [list $folder $output "a test run" $codes $vcms {*}$corners]] status stdout message
  set text [expr {[file exists $output] ? [viewFile $output] : ""}]
  return [list $status $text $message]
}

test hysteresis-1.1 {rows per run, spread in both orders, a width outside its band named} -body {
  set folder [makeDirectory hysteresis_known]
  hysteresis_run $folder {tt 1.2 27} 0 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5}
  hysteresis_run $folder {tt 1.2 27} 7 0.1 0.7 {14.0 18.3 36.2} {0.2 0.3 0.9}
  hysteresis_run $folder {ff 1.32 125} 0 0.1 -3.6 {8.6 22.6 30.0} {1.1 1.3 1.8}
  hysteresis_run $folder {ff 1.32 125} 7 0.1 -1.8 {11.2 17.0 44.1} {0.4 0.2 -0.2}
  lassign [hysteresis_table $folder {0 7} 0.1 {tt ff_hot}] status text
  list $status [table_rows $text] [string match "*width_h1_mv = 14.0 mV at tt, code 7, vcm = 0.1 V*" [regsub -all {\s+} $text " "]]
} -result {0 {{level | smallest (mV) | largest (mV) | band (mV)} {HYST 1 | 8.60 | 14.00 | 6.5 to 13.5} {HYST 2 | 17.00 | 22.60 | 13 to 27} {HYST 3 | 30.00 | 44.10 | 26 to 54} {code | vcm (V) | trip (mV) | width 1, 2, 3 (mV) | centre 1, 2, 3 (mV)} {0 | 0.1 | +1.20 | 9.90, 19.70, 39.40 | -0.10, -0.30, -0.50} {7 | 0.1 | +0.70 | 14.00, 18.30, 36.20 | +0.20, +0.30, +0.90} {code | vcm (V) | trip (mV) | width 1, 2, 3 (mV) | centre 1, 2, 3 (mV)} {0 | 0.1 | -3.60 | 8.60, 22.60, 30.00 | +1.10, +1.30, +1.80} {7 | 0.1 | -1.80 | 11.20, 17.00, 44.10 | +0.40, +0.20, -0.20}} 1}

test hysteresis-2.1 {a missing run and a garbled figure fail, and the table says so} -body {
  set folder [makeDirectory hysteresis_missing]
  hysteresis_run $folder {tt 1.2 27} 0 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5}
  hysteresis_run $folder {tt 1.2 27} 7 0.1 0.7 {nan 18.3 36.2} {0.2 0.3 0.9}
  lassign [hysteresis_table $folder {0 7} {0.1 0.35} tt] status text message
  set flat [regsub -all {\s+} $text " "]
  list $status [string match "*- 7 - 0.1 - not run - not run - not run*" $flat] \
    [string match "*width_h1_mv: 'nan' is not a number*" $flat] \
    [string match "*no run at tt, code 0, vcm = 0.35 V*" $flat] [string match "hysteresis: *" $message]
} -result {1 1 1 1 1}

test hysteresis-2.2 {a repeated run, another bench, mixed netlists or no runs fail} -body {
  set folder [makeDirectory hysteresis_twice]
  hysteresis_run $folder {tt 1.2 27} 0 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5}
  hysteresis_run $folder {tt 1.2 27} 0 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5}
  set first [hysteresis_table $folder 0 0.1 tt]
  set folder [makeDirectory hysteresis_bench]
  sim_run $folder current {tt 1.2 27} {code 0 vcm 0.1} {run.log "idd_ua = 10\n"}
  set second [hysteresis_table $folder 0 0.1 tt]
  set folder [makeDirectory hysteresis_mixed]
  hysteresis_run $folder {tt 1.2 27} 0 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5}
  hysteresis_run $folder {tt 1.2 27} 7 0.1 1.2 {9.9 19.7 39.4} {-0.1 -0.3 -0.5} extracted
  set third [hysteresis_table $folder {0 7} 0.1 tt]
  list [lindex $first 0] [string match "*repeats tt, code 0, vcm = 0.1 V" [lindex $first 2]] \
    [lindex $second 0] [string match "*is a run of current, not of the hysteresis bench" [lindex $second 2]] \
    [lindex $third 0] [string match "*both the schematic and the extracted*" [lindex $third 2]] \
    [lindex [hysteresis_table [makeDirectory hysteresis_empty] 0 0.1 tt] 0]
} -result {1 1 1 1 1 1 1}

cleanupTests
