package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scripts [file join $root scripts]
file mkdir [file join $root build sweep_test]
configure -tmpdir [file join $root build sweep_test]

# HELPERS

proc read_case {name} {
  global cases
  return [read_file [file join $cases $name]]
}

proc write_file {path text} {
  file mkdir [file dirname $path]
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

proc read_file {path} {
  set channel [open $path r]
  fconfigure $channel -encoding utf-8
  set text [read $channel]
  close $channel
  return $text
}

# Runs a script with the given arguments and returns {status stdout stderr}.
proc script {name arguments {settings {}}} {
  global root scripts
  set saved [array get ::env SIGNOFF_*]
  foreach variable [array names ::env SIGNOFF_*] {
    unset ::env($variable)
  }
  array set ::env $settings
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
  foreach variable [array names ::env SIGNOFF_*] {
    unset ::env($variable)
  }
  array set ::env $saved
  return [list $status [string trim [read_file $output]] [string trim [read_file $errors]]]
}

# Returns the case run log with every delay multiplied by scale.
proc scaled_log {scale} {
  set text {}
  foreach line [split [read_case sweep_runlog.txt] \n] {
    if {[regexp {^(tpd_\w+) = (\S+)$} $line -> name value]} {
      set line "$name = [format %.6e [expr {$value * $scale}]]"
    }
    lappend text $line
  }
  return [join $text \n]
}

# Makes a run folder of the sweep bench as signoff sim lays it out.
proc sweep_run {runs corner code vcm log {cells sweep_cells_extracted.txt}} {
  set folder [file join $runs spec sweep ${corner}_code_$code.0_vcm_$vcm]
  write_file [file join $folder run.sp] [string map [list CODE $code VCM $vcm] [read_case sweep_run.sp]]
  write_file [file join $folder cells.spice] [read_case $cells]
  write_file [file join $folder run.log] $log
  return $folder
}

# POST SCRIPT
test post_sweep-1.1 {worse edge at each overdrive} -body {
  set folder [makeDirectory post_known]
  write_file [file join $folder run.log] [read_case sweep_runlog.txt]
  script post_sweep.tcl {} [list SIGNOFF_DIR $folder]
} -result {0 {tpd_2mv_ns = 6.674
tpd_5mv_ns = 4.801
tpd_10mv_ns = 3.744
tpd_20mv_ns = 2.879
tpd_50mv_ns = 1.945} {}}

test post_sweep-1.2 {swapped edges give the same worse edge} -body {
  set folder [makeDirectory post_swapped]
  write_file [file join $folder run.log] [string map {tpd_rise tpd_fall tpd_fall tpd_rise} [read_case sweep_runlog.txt]]
  lindex [script post_sweep.tcl {} [list SIGNOFF_DIR $folder]] 1
} -result {tpd_2mv_ns = 6.674
tpd_5mv_ns = 4.801
tpd_10mv_ns = 3.744
tpd_20mv_ns = 2.879
tpd_50mv_ns = 1.945}

test post_sweep-1.3 {a missing delay fails} -body {
  set folder [makeDirectory post_missing]
  write_file [file join $folder run.log] [regsub -line {^tpd_fall_10mv_ns.*$} [read_case sweep_runlog.txt] {}]
  lassign [script post_sweep.tcl {} [list SIGNOFF_DIR $folder]] status output message
  list $status $output [string match "*no figure tpd_fall_10mv_ns" $message]
} -result {1 {} 1}

test post_sweep-1.4 {a garbled delay fails} -body {
  set folder [makeDirectory post_garbled]
  write_file [file join $folder run.log] [string map {4.4010000000e+00 nan} [read_case sweep_runlog.txt]]
  lassign [script post_sweep.tcl {} [list SIGNOFF_DIR $folder]] status output message
  list $status $output [string match "*tpd_fall_5mv_ns: 'nan' is not a number" $message]
} -result {1 {} 1}

test post_sweep-1.5 {a delay past its window fails, one inside passes} -body {
  set outside [makeDirectory post_outside]
  write_file [file join $outside run.log] [string map {5.9900000000e+01 6.6} [read_case sweep_runlog.txt]]
  set inside [makeDirectory post_inside]
  write_file [file join $inside run.log] [string map {5.9900000000e+01 6.7} [read_case sweep_runlog.txt]]
  lassign [script post_sweep.tcl {} [list SIGNOFF_DIR $outside]] status output message
  list $status [string match "*tpd_rise_2mv_ns = 6.6739 ns lies outside the 6.6 ns window" $message] \
    [lindex [script post_sweep.tcl {} [list SIGNOFF_DIR $inside]] 0]
} -result {1 1 0}

test post_sweep-1.6 {a negative delay fails} -body {
  set folder [makeDirectory post_negative]
  write_file [file join $folder run.log] [string map {"tpd_fall_50mv_ns = 1" "tpd_fall_50mv_ns = -1"} [read_case sweep_runlog.txt]]
  lassign [script post_sweep.tcl {} [list SIGNOFF_DIR $folder]] status output message
  list $status [string match "*tpd_fall_50mv_ns = -1.94505 ns lies outside*" $message]
} -result {1 1}

test post_sweep-1.7 {a missing log or run folder fails} -body {
  list [lindex [script post_sweep.tcl {} [list SIGNOFF_DIR [makeDirectory post_empty]]] 0] \
    [lindex [script post_sweep.tcl {}] 0]
} -result {1 1}

# TABLE
# Two codes at ss_hot with both common-mode ends. Code 0 is slower at 0.35 V and code 7 at
# 0.1 V, so the worse end is taken in both orders. Every delay stays inside the window.
proc sweep_runs {name} {
  set runs [makeDirectory $name]
  sweep_run $runs ss_hot 0 0.1 [scaled_log 4]
  sweep_run $runs ss_hot 0 0.35 [scaled_log 8]
  sweep_run $runs ss_hot 7 0.1 [scaled_log 3]
  sweep_run $runs ss_hot 7 0.35 [scaled_log 1]
  return $runs
}

test sweep_table-1.1 {plot data take the worse end in both orders} -body {
  set runs [sweep_runs table_known]
  set output [file join $runs sweep.rst]
  set result [script sweep_table.tcl [list $runs $output "make sweep test" "0 7" "0.1 0.35" ss_hot]]
  list [lindex $result 0] [read_file [file join $runs plot overdrive_ss_hot.dat]] \
    [read_file [file join $runs plot code_ss_hot.dat]]
} -result {0 {# extracted analog path
mV 0 7
2 53.3912 20.0217
5 38.40896 14.40336
10 29.95088 11.23158
20 23.02928 8.63598
50 15.5604 5.83515
} {# extracted analog path
code 2mV 5mV 10mV 20mV 50mV
0 53.3912 38.40896 29.95088 23.02928 15.5604
7 20.0217 14.40336 11.23158 8.63598 5.83515
}}

test sweep_table-1.2 {the table holds every run's rise and fall and names the run} -body {
  set runs [sweep_runs table_text]
  set output [file join $runs sweep.rst]
  script sweep_table.tcl [list $runs $output "make sweep test" "0 7" "0.1 0.35" ss_hot]
  set text [read_file $output]
  list [string match ".. Generated by scripts/sweep_table.tcl*" $text] \
    [string match "*Made by make sweep test.  We ran the sweep bench at corner ss_hot, codes 0 and 7 and common mode 0.1 V and 0.35 V, on the extracted analog path*" [string map {\n " "} $text]] \
    [regexp {\* - 7\n     - 0.1\n     - 20.02 / 18.38\n} $text] \
    [regexp {\* - 0\n     - 0.35\n     - 53.39 / 49.02\n} $text] \
    [string match "*Failed runs\n-----------\n\nNone.\n" $text]
} -result {1 1 1 1 1}

test sweep_table-2.1 {a missing run stays in as not run and fails after the table} -body {
  set runs [sweep_runs table_missing]
  file delete -force [file join $runs spec sweep ss_hot_code_7.0_vcm_0.1]
  set output [file join $runs sweep.rst]
  lassign [script sweep_table.tcl [list $runs $output "make sweep test" "0 7" "0.1 0.35" ss_hot]] status - message
  set text [read_file $output]
  list $status [string match "*1 runs left no delays: ss_hot 7 0.1" $message] \
    [regexp {\* - 7\n     - 0.1\n     - not run\n} $text] \
    [string match "*- ss_hot, code 7, vcm 0.1 V: no run folder*" $text] \
    [lindex [split [read_file [file join $runs plot overdrive_ss_hot.dat]] \n] 2]
} -result {1 1 1 1 {2 53.3912 NaN}}

test sweep_table-2.2 {a run with a missing delay or a deck at another code fails} -body {
  set runs [sweep_runs table_bad]
  sweep_run $runs ss_hot 0 0.1 [regsub -line {^tpd_rise_50mv_ns.*$} [scaled_log 4] {}]
  set folder [file join $runs spec sweep ss_hot_code_7.0_vcm_0.35]
  write_file [file join $folder run.sp] [string map {CODE 6 VCM 0.35} [read_case sweep_run.sp]]
  set output [file join $runs sweep.rst]
  lassign [script sweep_table.tcl [list $runs $output "make sweep test" "0 7" "0.1 0.35" ss_hot]] status - message
  set text [read_file $output]
  list $status [string match "*2 runs left no delays*" $message] \
    [string match "*code 0, vcm 0.1 V: */run.log: no figure tpd_rise_50mv_ns*" $text] \
    [string match "*code 7, vcm 0.35 V: */run.sp: code is 6, not 7*" $text]
} -result {1 1 1 1}

test sweep_table-2.3 {a schematic run is named as such} -body {
  set runs [makeDirectory table_schematic]
  sweep_run $runs tt 3 0.1 [read_case sweep_runlog.txt] sweep_cells_schematic.txt
  set output [file join $runs sweep.rst]
  set status [lindex [script sweep_table.tcl [list $runs $output "make sweep test" 3 0.1 tt]] 0]
  list $status [string match "*at corner tt, code 3 and common mode 0.1 V, on the schematic.*" [string map {\n " "} [read_file $output]]] \
    [lindex [split [read_file [file join $runs plot code_tt.dat]] \n] 0]
} -result {0 1 {# schematic}}

test sweep_table-2.4 {a code out of range or a missing argument fails} -body {
  set runs [sweep_runs table_arguments]
  set output [file join $runs sweep.rst]
  list [lindex [script sweep_table.tcl [list $runs $output label "0 8" 0.1 ss_hot]] 0] \
    [lindex [script sweep_table.tcl [list $runs $output label "0 7" 0.1]] 0] \
    [file exists $output]
} -result {1 1 0}

# PLOT DATA
proc bench_run {runs bench folder temp parameters log {cells sweep_cells_extracted.txt}} {
  set path [file join $runs spec $bench $folder]
  set deck ".temp $temp\n"
  foreach {name value} $parameters {
    append deck ".param $name=$value\n"
  }
  write_file [file join $path run.sp] $deck
  write_file [file join $path cells.spice] [read_case $cells]
  write_file [file join $path run.log] $log
  return $path
}

test plot_data-1.1 {supply current at each code, in code order} -body {
  set runs [makeDirectory plot_current]
  bench_run $runs current tt_code_7.0 27 {vdd 1.2 code 7.0} [read_case plot_current_runlog.txt]
  bench_run $runs current tt_code_0.0 27 {vdd 1.2 code 0.0} [string map {1.4812 0.2103} [read_case plot_current_runlog.txt]]
  set output [file join $runs current.dat]
  list [script plot_data.tcl [list current $runs $output "0 7"]] [read_file $output]
} -result {{0 {} {}} {# extracted analog path
code idd_ua
0 21.03
7 148.12
}}

test plot_data-1.2 {a missing current or code fails} -body {
  set runs [makeDirectory plot_current_bad]
  bench_run $runs current tt_code_7.0 27 {vdd 1.2 code 7.0} [regsub -line {^idd_ua.*$} [read_case plot_current_runlog.txt] {}]
  set output [file join $runs current.dat]
  lassign [script plot_data.tcl [list current $runs $output 7]] status - message
  lassign [script plot_data.tcl [list current $runs $output "0 7"]] status2 - message2
  list $status [string match "*no figure idd_ua" $message] $status2 [string match "*0 runs at tt with code 0*" $message2]
} -result {1 1 1 1}

proc hysteresis_log {widths} {
  set log "trip0_mv = 1.2\n"
  foreach level {1 2 3} width $widths {
    append log "width_h${level}_mv = $width\ncentre_h${level}_mv = 0.1\n"
  }
  return $log
}

test plot_data-3.1 {hysteresis width by temperature, a column for each code and level} -body {
  set runs [makeDirectory plot_hysteresis]
  bench_run $runs hysteresis tt_code_7_temp_125 125 {vdd 1.2 code 7} [hysteresis_log {11.0 21.5 43.0}]
  bench_run $runs hysteresis tt_code_0_temp_-40 -40 {vdd 1.2 code 0} [hysteresis_log {9.0 18.0 36.5}]
  bench_run $runs hysteresis tt_code_7_temp_-40 -40 {vdd 1.2 code 7} [hysteresis_log {8.5 17.0 34.0}]
  bench_run $runs hysteresis tt_code_0_temp_125 125 {vdd 1.2 code 0} [hysteresis_log {10.5 21.0 42.5}]
  set output [file join $runs hysteresis.dat]
  list [script plot_data.tcl [list hysteresis $runs $output "-40 125" "0 7"]] [read_file $output]
} -result {{0 {} {}} {# extracted analog path
temp width_h1_code0 width_h2_code0 width_h3_code0 width_h1_code7 width_h2_code7 width_h3_code7
-40 9.0 18.0 36.5 8.5 17.0 34.0
125 10.5 21.0 42.5 11.0 21.5 43.0
}}

test plot_data-3.2 {a missing run, a missing or negative width fails} -body {
  set runs [makeDirectory plot_hysteresis_bad]
  bench_run $runs hysteresis tt_code_0_temp_27 27 {vdd 1.2 code 0} [hysteresis_log {9.0 -18.0 36.5}]
  bench_run $runs hysteresis tt_code_7_temp_27 27 {vdd 1.2 code 7} [regsub -line {^width_h3_mv.*$} [hysteresis_log {9.0 18.0 36.5}] {}]
  set output [file join $runs hysteresis.dat]
  lassign [script plot_data.tcl [list hysteresis $runs $output 27 0]] status - message
  lassign [script plot_data.tcl [list hysteresis $runs $output 27 7]] status2 - message2
  lassign [script plot_data.tcl [list hysteresis $runs $output -40 0]] status3 - message3
  list $status [string match "*width_h2_mv = -18.0 is not a positive width" $message] \
    $status2 [string match "*no figure width_h3_mv" $message2] $status3 [string match "*0 runs at tt*" $message3]
} -result {1 1 1 1 1 1}

test plot_data-2.1 {power-down current by temperature, a column for each corner} -body {
  set runs [makeDirectory plot_pdcurrent]
  set log [read_case plot_pdcurrent_runlog.txt]
  bench_run $runs pdcurrent tt_temp_-40.0 -40 {vdd 1.2} [string map {1.5140 0.3120} $log]
  bench_run $runs pdcurrent tt_temp_125.0 125 {vdd 1.2} $log
  bench_run $runs pdcurrent ff_hot_temp_-40.0 -40 {vdd 1.32} [string map {1.5140 0.8500} $log]
  bench_run $runs pdcurrent ff_hot_temp_125.0 125 {vdd 1.32} [string map {1.5140000000e+01 2.4000000000e+02} $log]
  set output [file join $runs pdcurrent.dat]
  list [lindex [script plot_data.tcl [list pdcurrent $runs $output "-40 125" tt ff_hot]] 0] [read_file $output]
} -result {0 {# extracted analog path
temp ipd_na_tt ipd_na_ff_hot
-40 3.12 8.5
125 15.14 240.0
}}

test plot_data-2.2 {a missing temperature or mixed netlists fail} -body {
  set runs [makeDirectory plot_pdcurrent_bad]
  set log [read_case plot_pdcurrent_runlog.txt]
  bench_run $runs pdcurrent tt_temp_27.0 27 {vdd 1.2} $log
  bench_run $runs pdcurrent ff_hot_temp_27.0 27 {vdd 1.32} $log sweep_cells_schematic.txt
  set output [file join $runs pdcurrent.dat]
  lassign [script plot_data.tcl [list pdcurrent $runs $output "27 85" tt]] status - message
  lassign [script plot_data.tcl [list pdcurrent $runs $output 27 tt ff_hot]] status2 - message2
  list $status [string match "*0 runs at tt with temp 85*" $message] \
    $status2 [string match "*the runs mix netlists: extracted analog path and schematic" $message2]
} -result {1 1 1 1}

test plot_data-3.1 {wake waveform between two times, in ns} -body {
  set runs [makeDirectory plot_wake]
  set path [bench_run $runs wake tt_code_7.0 27 {vdd 1.2 code 7.0} ""]
  write_file [file join $path wake.dat] " time v(pd) v(ready) v(out) v(expect)
 0.0e+00 1.2 0.0 0.0 0.0
 1.0e-08 0.0 0.0 0.0 0.0
 2.0e-08 0.0 1.2 0.0 1.2
 3.0e-08 0.0 1.2 1.2 1.2
"
  set output [file join $runs wake.dat]
  list [lindex [script plot_data.tcl [list wake $runs $output 10 30]] 0] [read_file $output] \
    [lindex [script plot_data.tcl [list wake $runs $output 10 31]] 0] \
    [lindex [script plot_data.tcl [list wake $runs $output 20 10]] 0]
} -result {0 {# extracted analog path
time_ns pd ready out
10.0000 0.0000 0.0000 0.0000
20.0000 0.0000 1.2000 0.0000
30.0000 0.0000 1.2000 1.2000
} 1 1}

test plot_data-3.2 {a wake file without OUT fails} -body {
  set runs [makeDirectory plot_wake_bad]
  set path [bench_run $runs wake tt_code_7.0 27 {vdd 1.2 code 7.0} ""]
  write_file [file join $path wake.dat] " time v(pd) v(ready)\n 0 1.2 0\n 1e-08 0 0\n"
  lassign [script plot_data.tcl [list wake $runs [file join $runs wake.dat] 0 10]] status - message
  list $status [string match "*no column v(out)" $message]
} -result {1 1}

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
