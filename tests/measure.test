package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scripts [file join $root scripts]
set cases [file join $root tests cases]
file mkdir [file join $root build measure]
configure -tmpdir [file join $root build measure]
source [file join $scripts waves.tcl]

# HELPERS

# Formats every number of a list with six digits, so that rounding noise does not matter.
proc rounded {values} {
  set result {}
  foreach value $values {
    lappend result [format %.6g $value]
  }
  return $result
}

# Returns wrdata text for a header and rows whose first value is the time in ns.
proc wrdata {names rows} {
  set text ""
  foreach name $names {
    append text [format " %-14s" $name]
  }
  set text [string trimright $text]\n
  foreach row $rows {
    set line ""
    set time [expr {[lindex $row 0] * 1e-9}]
    foreach value [lreplace $row 0 0 $time] {
      append line [format " %.7e " $value]
    }
    append text [string trimright $line]\n
  }
  return $text
}

# Makes a fresh run folder holding the given files, each {name case_file} or {name -text contents}.
set folder_count 0
proc run_folder {files} {
  global cases folder_count
  set folder [makeDirectory run[incr folder_count]]
  foreach {name source} $files {
    if {[string match "-text *" $source]} {
      set channel [open [file join $folder $name] w]
      puts -nonewline $channel [string range $source 6 end]
      close $channel
    } else {
      file copy [file join $cases $source] [file join $folder $name]
    }
  }
  return $folder
}

# Runs a post script with only the given SIGNOFF_ variables and returns {status stdout stderr}.
proc post {script settings} {
  global root scripts
  set saved [array get ::env SIGNOFF_*]
  foreach name [array names ::env SIGNOFF_*] {
    unset ::env($name)
  }
  foreach {name value} $settings {
    set ::env($name) $value
  }
  set output [makeFile {} post.out]
  set errors [makeFile {} post.err]
  set status 0
  set here [pwd]
  cd $root
  if {[catch {exec tclsh [file join $scripts $script] > $output 2> $errors} message options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($message)"}]
  }
  cd $here
  foreach name [array names ::env SIGNOFF_*] {
    unset ::env($name)
  }
  array set ::env $saved
  return [list $status [string trim [viewFile post.out]] [string trim [viewFile post.err]]]
}

# Runs a post script that must fail and returns {status stdout stderr_matches}.
proc post_fails {script settings pattern} {
  lassign [post $script $settings] status output message
  return [list $status $output [string match $pattern $message]]
}

set ramp [waves::read_table [file join $cases measure_ramp.dat]]

# READING WAVEFORMS
test waves-1.1 {columns are read by name} -body {
  list [dict get $ramp names] [rounded [waves::column $ramp v(a)]] [rounded [waves::span $ramp]]
} -result {{time v(a) v(b) v(c)} {0 0.4 0.8 1.2 0.8 0} {0 5e-09}}

test waves-1.2 {missing file fails} -body {
  waves::read_table [file join $cases measure_absent.dat]
} -returnCodes error -match glob -result {cannot read *measure_absent.dat}

test waves-1.3 {file without header fails} -body {
  waves::read_table [makeFile "\n\n" empty.dat]
} -returnCodes error -match glob -result {*no header line}

test waves-1.4 {header must start with time} -body {
  waves::read_table [makeFile " v(a) v(b)\n 1 2\n 3 4" notime.dat]
} -returnCodes error -match glob -result {*no header line starting with 'time'}

test waves-1.5 {ragged row fails} -body {
  waves::read_table [makeFile [wrdata {time v(a)} {{0 0} {1 0.5 0.2} {2 1}}] ragged.dat]
} -returnCodes error -match glob -result {*line 3: 3 fields, header has 2}

test waves-1.6 {non-numeric field fails} -body {
  set text [string map {5.0000000e-01 nan} [wrdata {time v(a)} {{0 0} {1 0.5} {2 1}}]]
  waves::read_table [makeFile $text garbled.dat]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test waves-1.7 {single data row fails} -body {
  waves::read_table [makeFile [wrdata {time v(a)} {{0 0}}] short.dat]
} -returnCodes error -match glob -result {*fewer than two data rows}

test waves-1.8 {repeated time fails} -body {
  waves::read_table [makeFile [wrdata {time v(a)} {{0 0} {1 0.5} {1 1}}] stuck.dat]
} -returnCodes error -match glob -result {*line 4: time does not increase}

test waves-1.9 {falling time fails} -body {
  waves::read_table [makeFile [wrdata {time v(a)} {{0 0} {2 0.5} {1 1}}] backwards.dat]
} -returnCodes error -match glob -result {*line 4: time does not increase}

test waves-1.10 {missing column fails} -body {
  waves::column $ramp v(d)
} -returnCodes error -match glob -result {*measure_ramp.dat: no column v(d)}

# CROSSINGS
test waves-2.1 {ramp crossings by edge} -body {
  list [rounded [waves::crossings $ramp v(a) 0.6 rise]] \
    [rounded [waves::crossings $ramp v(a) 0.6 fall]] \
    [rounded [waves::crossings $ramp v(a) 0.6 both]]
} -result {1.5e-09 4.25e-09 {1.5e-09 4.25e-09}}

test waves-2.2 {crossing moves with the level} -body {
  rounded [waves::crossings $ramp v(a) 0.2 both]
} -result {5e-10 4.75e-09}

test waves-2.3 {samples on the level count once} -body {
  list [rounded [waves::crossings $ramp v(b) 0.6 rise]] \
    [rounded [waves::crossings $ramp v(b) 0.6 fall]] \
    [rounded [waves::crossings $ramp v(b) 0.6 both]]
} -result {1e-09 3e-09 {1e-09 3e-09}}

test waves-2.4 {touching the level is no crossing} -body {
  rounded [waves::crossings $ramp v(c) 0.6 both]
} -result {2.5e-09}

test waves-2.5 {crossings within a window} -body {
  list [rounded [waves::crossings $ramp v(a) 0.6 both 2e-9 5e-9]] \
    [waves::crossings $ramp v(a) 0.6 rise 2e-9 5e-9]
} -result {4.25e-09 {}}

test waves-2.6 {unknown edge fails} -body {
  waves::crossings $ramp v(a) 0.6 up
} -returnCodes error -result {unknown edge 'up', expected rise, fall or both}

test waves-3.1 {first crossing after a time} -body {
  rounded [list [waves::first_crossing $ramp v(a) 0.6 rise 0] \
    [waves::first_crossing $ramp v(a) 0.6 fall 0] \
    [waves::first_crossing $ramp v(a) 0.6 both 2e-9]]
} -result {1.5e-09 4.25e-09 4.25e-09}

test waves-3.2 {first crossing is strictly after the time} -body {
  waves::first_crossing $ramp v(b) 0.6 rise 1e-9
} -returnCodes error -match glob -result {*no rise of v(b) through 0.6 after 1e-9 s}

test waves-3.3 {no first crossing fails} -body {
  waves::first_crossing $ramp v(a) 0.6 rise 2e-9
} -returnCodes error -match glob -result {*no rise of v(a) through 0.6 after 2e-9 s}

test waves-3.4 {last crossing in a window} -body {
  rounded [list [waves::last_crossing $ramp v(a) 0.6 both 0 5e-9] \
    [waves::last_crossing $ramp v(a) 0.6 both 0 3e-9] \
    [waves::last_crossing $ramp v(a) 0.6 rise 0 5e-9]]
} -result {4.25e-09 1.5e-09 1.5e-09}

test waves-3.5 {no last crossing fails} -body {
  waves::last_crossing $ramp v(a) 0.6 rise 2e-9 5e-9
} -returnCodes error -match glob -result {*no rise of v(a) through 0.6 between 2e-9 and 5e-9 s}

# VALUES
test waves-4.1 {value is interpolated} -body {
  rounded [list [waves::value_at $ramp v(a) 3.5e-9] [waves::value_at $ramp v(a) 0.25e-9] \
    [waves::value_at $ramp v(a) 4.5e-9] [waves::value_at $ramp v(a) 5e-9]]
} -result {1 0.1 0.4 0}

test waves-4.2 {digital value against the level} -body {
  list [waves::digital_at $ramp v(a) 0.6 1.4e-9] [waves::digital_at $ramp v(a) 0.6 1.6e-9] \
    [waves::digital_at $ramp v(a) 0.6 4.2e-9] [waves::digital_at $ramp v(a) 0.6 4.3e-9]
} -result {0 1 1 0}

test waves-4.3 {value outside the data fails} -body {
  waves::value_at $ramp v(a) 6e-9
} -returnCodes error -match glob -result {*time 6e-9 s is outside the data*}

test waves-5.1 {average over the whole data} -body {
  rounded [waves::average $ramp v(a) 0 5e-9]
} -result 0.64

test waves-5.2 {average with interpolated ends across the peak} -body {
  rounded [waves::average $ramp v(a) 2.5e-9 4.5e-9]
} -result 0.925

test waves-5.3 {average between samples} -body {
  rounded [list [waves::average $ramp v(a) 1e-9 3e-9] [waves::average $ramp v(a) 3.2e-9 3.6e-9]]
} -result {0.8 1.04}

test waves-5.4 {average window before the data fails} -body {
  waves::average $ramp v(a) -1e-9 2e-9
} -returnCodes error -match glob -result {*window -1e-9 to 2e-9 s is outside the data*}

test waves-5.5 {average window after the data fails} -body {
  waves::average $ramp v(a) 4e-9 6e-9
} -returnCodes error -match glob -result {*window 4e-9 to 6e-9 s is outside the data*}

test waves-5.6 {empty average window fails} -body {
  waves::average $ramp v(a) 2e-9 2e-9
} -returnCodes error -match glob -result {empty averaging window*}

# LOG FIGURES
test waves-6.1 {last occurrence of a figure} -body {
  set log [file join $cases measure_delay_runlog.txt]
  rounded [list [waves::log_figure $log tpd_10mv_ns] [waves::log_figure $log tpd_5mv_ns]]
} -result {4.85 7.3}

test waves-6.2 {meas line with padding} -body {
  rounded [waves::log_figure [file join $cases measure_delay_runlog.txt] out_rise]
} -result 6.0485e-08

test waves-6.3 {meas line with trig and targ} -body {
  set log [makeFile "tpd                 =  1.250000e-09 targ=  3.250000e-09 trig=  2.000000e-09" trig.log]
  rounded [waves::log_figure $log tpd]
} -result 1.25e-09

test waves-6.4 {similar names are not the figure} -body {
  set log [makeFile "xtpd_ns = 1.0\ntpd_ns_old = 2.0\nmeas tpd_ns failed" similar.log]
  waves::log_figure $log tpd_ns
} -returnCodes error -match glob -result {*similar.log: no figure tpd_ns}

test waves-6.5 {non-numeric last occurrence fails} -body {
  set log [makeFile "tpd_ns = 4.0\ntpd_ns = nan" nan.log]
  waves::log_figure $log tpd_ns
} -returnCodes error -match glob -result {*figure tpd_ns: 'nan' is not a number}

test waves-6.6 {trailing text fails} -body {
  set log [makeFile "tpd_ns = 4.0 ns" trailing.log]
  waves::log_figure $log tpd_ns
} -returnCodes error -match glob -result {*garbled line 'tpd_ns = 4.0 ns'}

test waves-6.7 {figure without a value fails} -body {
  set log [makeFile "tpd_ns = 4.0\ntpd_ns =" novalue.log]
  waves::log_figure $log tpd_ns
} -returnCodes error -match glob -result {*garbled line 'tpd_ns ='}

test waves-6.8 {missing log fails} -body {
  waves::log_figure [file join $cases measure_absent.log] tpd_ns
} -returnCodes error -match glob -result {cannot read *measure_absent.log}

# RESULTS
test waves-7.1 {worst is the largest in every order} -body {
  rounded [list [waves::worst {1 3 2}] [waves::worst {3 1 2}] [waves::worst {1 2 3}] [waves::worst {-5 -1 -3}]]
} -result {3 3 3 -1}

test waves-7.2 {smallest in every order} -body {
  rounded [list [waves::worst {1 3 2} min] [waves::worst {3 2 1} min] [waves::worst {-5 -1 -3} min]]
} -result {1 1 -5}

test waves-7.3 {empty list fails} -body {
  waves::worst {}
} -returnCodes error -result {no values to take the max of}

test waves-7.4 {non-number fails} -body {
  waves::worst {1 abc 2}
} -returnCodes error -result {list of max: 'abc' is not a number}

test waves-7.5 {unknown direction fails} -body {
  waves::worst {1 2} mean
} -returnCodes error -match glob -result {unknown direction 'mean'*}

test waves-8.1 {figures are printed as name = value} -body {
  waves::figure tpd_ns 4.85
  waves::figure wake_ns 1.23456789e-7
  waves::figure glitches 3 %d
} -output "tpd_ns = 4.85\nwake_ns = 1.235e-07\nglitches = 3\n"

test waves-8.2 {non-numeric figure fails and prints nothing} -body {
  waves::figure tpd_ns Inf
} -returnCodes error -output {} -result {figure tpd_ns: 'Inf' is not a number}

# DELAY
set delay_folder [run_folder {run.log measure_delay_runlog.txt}]

test post_delay-1.1 {standard overdrive when none is given} -body {
  post post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_VDD 1.2]
} -result {0 {tpd_ns = 4.85} {}}

test post_delay-1.2 {empty overdrive is the standard one} -body {
  post post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_VDD 1.2 SIGNOFF_OVERDRIVE {}]
} -result {0 {tpd_ns = 4.85} {}}

test post_delay-1.3 {10 mV overdrive} -body {
  post post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_VDD 1.2 SIGNOFF_OVERDRIVE 0.01]
} -result {0 {tpd_ns = 4.85} {}}

test post_delay-1.4 {5 mV overdrive} -body {
  post post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_VDD 1.2 SIGNOFF_OVERDRIVE 0.005]
} -result {0 {tpd_ns = 7.3} {}}

test post_delay-1.5 {overdrive is compared as a number} -body {
  post post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_VDD 1.2 SIGNOFF_OVERDRIVE 5e-3]
} -result {0 {tpd_ns = 7.3} {}}

test post_delay-2.1 {unknown overdrive fails} -body {
  post_fails post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_OVERDRIVE 0.02] {*SIGNOFF_OVERDRIVE = 0.02 V*}
} -result {1 {} 1}

test post_delay-2.2 {non-numeric overdrive fails} -body {
  post_fails post_delay.tcl [list SIGNOFF_DIR $delay_folder SIGNOFF_OVERDRIVE 10mV] {*'10mV' is not a number*}
} -result {1 {} 1}

test post_delay-2.3 {missing log fails} -body {
  post_fails post_delay.tcl [list SIGNOFF_DIR [run_folder {}]] {post_delay: cannot read *run.log}
} -result {1 {} 1}

test post_delay-2.4 {missing figure fails} -body {
  set folder [run_folder {run.log {-text tpd_10mv_ns = 4.85
}}]
  post_fails post_delay.tcl [list SIGNOFF_DIR $folder SIGNOFF_OVERDRIVE 0.005] {*no figure tpd_5mv_ns}
} -result {1 {} 1}

test post_delay-2.5 {garbled figure fails} -body {
  set folder [run_folder {run.log {-text tpd_10mv_ns = 4.85e
}}]
  post_fails post_delay.tcl [list SIGNOFF_DIR $folder] {*'4.85e' is not a number}
} -result {1 {} 1}

test post_delay-2.6 {missing run folder setting fails} -body {
  post_fails post_delay.tcl {SIGNOFF_VDD 1.2} {*SIGNOFF_DIR is not set}
} -result {1 {} 1}

# CODES
test post_codes-1.1 {delay rises at the first code} -body {
  post post_codes.tcl [list SIGNOFF_DIR [run_folder {run.log measure_codes_start_runlog.txt}]]
} -result [list 0 "min_step_ps = -1000\nratio_code0_code7 = 7.5" {}]

test post_codes-1.2 {delay rises at the last code, last occurrence taken} -body {
  post post_codes.tcl [list SIGNOFF_DIR [run_folder {run.log measure_codes_end_runlog.txt}]]
} -result [list 0 "min_step_ps = -500\nratio_code0_code7 = 6.154" {}]

test post_codes-1.3 {monotonic codes with the smallest step inside} -body {
  set text ""
  foreach code {0 1 2 3 4 5 6 7} delay {48 40 33 32.9 27 22 18 15} {
    append text "tpd_code${code}_ns = $delay\n"
  }
  post post_codes.tcl [list SIGNOFF_DIR [run_folder [list run.log "-text $text"]]]
} -result [list 0 "min_step_ps = 100\nratio_code0_code7 = 3.2" {}]

test post_codes-2.1 {missing code fails} -body {
  set text ""
  foreach code {0 1 2 3 4 6 7} {
    append text "tpd_code${code}_ns = [expr {40 - 4 * $code}]\n"
  }
  post_fails post_codes.tcl [list SIGNOFF_DIR [run_folder [list run.log "-text $text"]]] {*no figure tpd_code5_ns}
} -result {1 {} 1}

test post_codes-2.2 {garbled code fails} -body {
  set text ""
  foreach code {0 1 2 3 4 5 6 7} {
    append text "tpd_code${code}_ns = [expr {40 - 4 * $code}]\n"
  }
  append text "tpd_code3_ns = ****\n"
  post_fails post_codes.tcl [list SIGNOFF_DIR [run_folder [list run.log "-text $text"]]] {*'\*\*\*\*' is not a number}
} -result {1 {} 1}

test post_codes-2.3 {zero delay fails} -body {
  set text ""
  foreach code {0 1 2 3 4 5 6 7} delay {40 35 30 25 20 15 10 0} {
    append text "tpd_code${code}_ns = $delay\n"
  }
  post_fails post_codes.tcl [list SIGNOFF_DIR [run_folder [list run.log "-text $text"]]] {*tpd_code7_ns = 0.0 is not a positive delay}
} -result {1 {} 1}

test post_codes-2.4 {missing log fails} -body {
  post_fails post_codes.tcl [list SIGNOFF_DIR [run_folder {}]] {post_codes: cannot read *run.log}
} -result {1 {} 1}

# WAKE-UP
set wake_names {time v(pd) v(ready) v(out) v(expect)}

test post_wake-1.1 {slow case first} -body {
  post post_wake.tcl [list SIGNOFF_DIR [run_folder {wake.dat measure_wake_slow_first.dat}] SIGNOFF_VDD 1.2]
} -result [list 0 "wake_ns = 40\nglitches = 0\ncases = 2" {}]

test post_wake-1.2 {slow case last} -body {
  post post_wake.tcl [list SIGNOFF_DIR [run_folder {wake.dat measure_wake_slow_last.dat}] SIGNOFF_VDD 1.2]
} -result [list 0 "wake_ns = 40\nglitches = 0\ncases = 2" {}]

test post_wake-1.3 {glitches in cases and in power-down} -body {
  post post_wake.tcl [list SIGNOFF_DIR [run_folder {wake.dat measure_wake_glitch.dat}] SIGNOFF_VDD 1.2]
} -result [list 0 "wake_ns = 35\nglitches = 6\ncases = 2" {}]

test post_wake-2.1 {no READY rise fails naming the case} -body {
  set rows {
    {0 1.2 0 0 0} {9.9 1.2 0 0 0} {10.1 0 0 0 0} {29.9 0 0 0 0} {30.1 0 1.2 0 0}
    {99.9 0 1.2 0 0} {100.1 1.2 1.2 0 0} {101.9 1.2 1.2 0 0} {102.1 1.2 0 0 0}
    {199.9 1.2 0 0 0} {200.1 0 0 0 0} {300 0 0 0 0}
  }
  set folder [run_folder [list wake.dat "-text [wrdata $wake_names $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {post_wake: *READY does not rise in case 2 *}
} -result {1 {} 1}

test post_wake-2.2 {expected high decision without OUT rise fails} -body {
  set rows {
    {0 1.2 0 0 1.2} {9.9 1.2 0 0 1.2} {10.1 0 0 0 1.2} {29.9 0 0 0 1.2} {30.1 0 1.2 0 1.2} {100 0 1.2 0 1.2}
  }
  set folder [run_folder [list wake.dat "-text [wrdata $wake_names $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*OUT does not rise in case 1 *}
} -result {1 {} 1}

test post_wake-2.3 {no PD release fails} -body {
  set rows {{0 1.2 0 0 0} {100 1.2 0 0 0}}
  set folder [run_folder [list wake.dat "-text [wrdata $wake_names $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*PD is never released*}
} -result {1 {} 1}

test post_wake-2.4 {missing column fails} -body {
  set rows {{0 1.2 0 0} {9.9 1.2 0 0} {10.1 0 0 0} {30.1 0 1.2 0} {100 0 1.2 0}}
  set folder [run_folder [list wake.dat "-text [wrdata {time v(pd) v(ready) v(out)} $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*no column v(expect)}
} -result {1 {} 1}

test post_wake-2.5 {non-numeric field fails} -body {
  set rows {{0 1.2 0 0 0} {9.9 1.2 0 0 0} {10.1 0 0 0 0} {30.1 0 1.2 0 0} {100 0 1.2 0 0}}
  set text [string map {"1.0100000e-08  0.0000000e+00" "1.0100000e-08  -nan"} [wrdata $wake_names $rows]]
  set folder [run_folder [list wake.dat "-text $text"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*line 4: '-nan' is not a number}
} -result {1 {} 1}

test post_wake-2.6 {missing waveform fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [run_folder {}] SIGNOFF_VDD 1.2] {post_wake: cannot read *wake.dat}
} -result {1 {} 1}

test post_wake-2.7 {missing supply fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [run_folder {wake.dat measure_wake_slow_first.dat}]] {*SIGNOFF_VDD is not set}
} -result {1 {} 1}

# FUNCTION
set function_names {time v(out) v(expect) v(strobe) v(pd)}

test post_function-1.1 {wrong decisions and OUT rises in power-down} -body {
  post post_function.tcl [list SIGNOFF_DIR [run_folder {function.dat measure_function.dat}] SIGNOFF_VDD 1.2]
} -result [list 0 "errors = 4\ndecisions = 4" {}]

test post_function-1.2 {clean pattern} -body {
  set rows {
    {0 0 0 0 1.2} {9.9 0 0 0 1.2} {10.1 0 0 0 0} {14.9 0 0 0 0} {15.1 1.2 1.2 0 0}
    {19.9 1.2 1.2 0 0} {20.1 1.2 1.2 1.2 0} {21.9 1.2 1.2 1.2 0} {22.1 1.2 1.2 0 0}
    {29.9 1.2 1.2 0 0} {30.1 0 0 0 0} {39.9 0 0 0 0} {40.1 0 0 1.2 0} {42 0 0 1.2 0}
  }
  set folder [run_folder [list function.dat "-text [wrdata $function_names $rows]"]]
  post post_function.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]
} -result [list 0 "errors = 0\ndecisions = 2" {}]

test post_function-2.1 {no strobe fails} -body {
  set rows {{0 0 0 0 0} {10 1.2 1.2 0 0}}
  set folder [run_folder [list function.dat "-text [wrdata $function_names $rows]"]]
  post_fails post_function.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*no rise of v(strobe)*}
} -result {1 {} 1}

test post_function-2.2 {missing column fails} -body {
  set rows {{0 0 0 0} {10 1.2 1.2 0}}
  set folder [run_folder [list function.dat "-text [wrdata {time v(out) v(expect) v(pd)} $rows]"]]
  post_fails post_function.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*no column v(strobe)}
} -result {1 {} 1}

test post_function-2.3 {missing waveform fails} -body {
  post_fails post_function.tcl [list SIGNOFF_DIR [run_folder {}] SIGNOFF_VDD 1.2] {post_function: cannot read *function.dat}
} -result {1 {} 1}

test post_function-2.4 {non-numeric supply fails} -body {
  set folder [run_folder {function.dat measure_function.dat}]
  post_fails post_function.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2V] {*'1.2V' is not a number}
} -result {1 {} 1}

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
