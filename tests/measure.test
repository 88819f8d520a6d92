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
set wake_names {time v(pd) v(ready) v(out) v(expect) v(reference_out) v(xdut.xanalog.pbias)
  v(xreference.pbias) v(xdut.vddc)}

# Returns rows sampled at every breakpoint of the columns. A column is a list {time_ns volts ...},
# linear between its points and flat after the last.
proc wake_rows {columns} {
  set times {}
  foreach points $columns {
    foreach {time value} $points {
      lappend times [format %.4f $time]
    }
  }
  set rows {}
  foreach time [lsort -real -unique $times] {
    set row [list $time]
    foreach points $columns {
      set value [lindex $points end]
      foreach {time0 value0} [lrange $points 0 end-2] {time1 value1} [lrange $points 2 end] {
        if {$time >= $time0 && $time <= $time1} {
          set value [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
          break
        }
      }
      lappend row $value
    }
    lappend rows $row
  }
  return $rows
}

# A 0.2 ns rise at time and fall at fall, or a low level where time is empty.
proc wake_edge {time fall} {
  if {$time eq ""} {
    return {0 0}
  }
  return [list 0 0 [expr {$time - 0.1}] 0 [expr {$time + 0.1}] 1.2 $fall 1.2 [expr {$fall + 0.2}] 0]
}

# The columns of one case of 150 ns at 1.2 V, from start, in the order of wake_names. PD falls at
# 10 ns and rises at 100 ns. The settings give the READY rise, the OUT rise, the rise of the
# reference output, the ramp time of VDDC, and the end of a PBIAS error that falls from 2 mV
# to 0 over its last 10 ns. An empty time leaves that edge out.
proc wake_case {start args} {
  set case [dict merge {
    ready 50 out {} out_points {} reference {} high 1 expect_fall 100.9 vddc 4 settled 30.1
    reference_bias 0.7 kick 0
  } $args]
  dict with case {}
  if {$out_points eq ""} {
    set out_points [wake_edge $out 101.9]
  }
  set kick_points {}
  if {$kick != 0} {
    set kick_points [list [expr {$ready - 0.4}] 0.7 [expr {$ready - 0.2}] [expr {0.7 + $kick}] \
      [expr {$ready + 20}] [expr {0.7 + $kick}] [expr {$ready + 30}] 0.7]
  }
  set columns [list {0 1.2 9.9 1.2 10.1 0 99.9 0 100.1 1.2} [wake_edge $ready 100.9] $out_points \
    [wake_edge [expr {$high ? 20 : ""}] $expect_fall] [wake_edge $reference 101.4] \
    [concat [list 0 1.2 10.1 1.2 [expr {$settled - 10}] 0.702 $settled 0.7] $kick_points {100.9 0.7 101.1 1.2}] \
    [list 0 $reference_bias] [list 0 0 10 0 [expr {10 + $vddc}] 1.2 101 1.2 103 0]]
  set shifted {}
  foreach points $columns {
    set moved {}
    foreach {time value} $points {
      lappend moved [expr {$start + $time}] $value
    }
    lappend shifted $moved
  }
  return $shifted
}

# Returns a run folder with wake.dat made of the given cases, 150 ns apart.
proc wake_folder {args} {
  global wake_names
  set columns [lrepeat [expr {[llength $wake_names] - 1}] {}]
  set start 0
  foreach settings $args {
    set index 0
    foreach points [wake_case $start {*}$settings] {
      lset columns $index [concat [lindex $columns $index] $points]
      incr index
    }
    incr start 150
  }
  return [run_folder [list wake.dat "-text [wrdata $wake_names [wake_rows $columns]]"]]
}

set wake_settings {SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27 SIGNOFF_REFERENCE 1}
set wake_plain_settings {SIGNOFF_VDD 1.2}

# The slow case has the later decision and the slower VDDC, the fast case the smaller bias
# margin and the larger first-delay excess. At 27 C the band is 0.512 mV, so the 2 mV error
# enters it 2.561 ns before it ends.
set wake_slow {ready 50 reference 54 out 55 vddc 4 settled 30.1}
set wake_fast {ready 40 reference 46 out 48 vddc 2 settled 25.1}
set wake_result [list 0 "wake_ns = 45\nglitches = 0\ncases = 2\nvddc_ns = 3.6\nbias_margin_ns = 17.46\nunsettled_cases = 0\ndelay_excess_pct = 33.33" {}]

test post_wake-1.1 {slow case first} -body {
  post post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_slow $wake_fast] {*}$wake_settings]
} -result $wake_result

test post_wake-1.2 {slow case last} -body {
  post post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_fast $wake_slow] {*}$wake_settings]
} -result $wake_result

test post_wake-1.3 {glitches in cases and in power-down, a first decision faster than the reference} -body {
  set folder [wake_folder \
    {ready 22 reference 32 settled 22.1 out_points {0 0 4.9 0 5.1 1.2 7.9 1.2 8.1 0 29.9 0 30.1 1.2 34.9 1.2 35.1 0 44.9 0 45.1 1.2 101.9 1.2 102.1 0}} \
    {ready 25 high 0 settled 24.1 out_points {0 0 4.9 0 5.1 1.2 7.9 1.2 8.1 0 29.9 0 30.1 1.2 39.9 1.2 40.1 0}}]
  post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings]
} -result [list 0 "wake_ns = 35\nglitches = 6\ncases = 2\nvddc_ns = 3.6\nbias_margin_ns = 2.461\nunsettled_cases = 0\ndelay_excess_pct = -20" {}]

test post_wake-1.4 {bias still settling at READY gives a negative margin} -body {
  set folder [wake_folder {ready 50 reference 54 out 55 settled 60.1}]
  lindex [post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings]] 1
} -match glob -result {*bias_margin_ns = -7.539*}

test post_wake-2.1 {no READY rise fails naming the case} -body {
  set folder [wake_folder $wake_slow {ready {} high 0}]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {post_wake: *READY does not rise in case 2 *}
} -result {1 {} 1}

test post_wake-2.2 {expected high decision without OUT rise fails} -body {
  set folder [wake_folder {ready 50 reference 54}]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*OUT does not rise in case 1 *}
} -result {1 {} 1}

test post_wake-2.3 {no PD release fails} -body {
  set rows [wake_rows {{0 1.2} {0 0} {0 0} {0 0} {0 0} {0 1.2 100 1.2} {0 0.7} {0 0}}]
  set folder [run_folder [list wake.dat "-text [wrdata $wake_names $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*PD is never released*}
} -result {1 {} 1}

test post_wake-2.4 {missing column fails} -body {
  set rows {{0 1.2 0 0} {9.9 1.2 0 0} {10.1 0 0 0} {30.1 0 1.2 0} {100 0 1.2 0}}
  set folder [run_folder [list wake.dat "-text [wrdata {time v(pd) v(ready) v(out)} $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*no column v(expect)}
} -result {1 {} 1}

test post_wake-2.5 {missing reference bias fails} -body {
  set index [lsearch -exact $wake_names v(xreference.pbias)]
  set text [wrdata [lreplace $wake_names $index $index] [lmap row [wake_rows [wake_case 0 {*}$wake_slow]] {lreplace $row $index $index}]]
  set folder [run_folder [list wake.dat "-text $text"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*no column v(xreference.pbias)}
} -result {1 {} 1}

test post_wake-2.6 {non-numeric field fails} -body {
  set lines [split [wrdata $wake_names [wake_rows [wake_case 0 {*}$wake_slow]]] \n]
  lset lines 3 [regsub {\S+$} [lindex $lines 3] -nan]
  set folder [run_folder [list wake.dat "-text [join $lines \n]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*line 4: '-nan' is not a number}
} -result {1 {} 1}

test post_wake-2.7 {missing waveform fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [run_folder {}] {*}$wake_settings] {post_wake: cannot read *wake.dat}
} -result {1 {} 1}

test post_wake-2.8 {missing supply fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_slow] SIGNOFF_TEMP 27 SIGNOFF_REFERENCE 1] {*SIGNOFF_VDD is not set}
} -result {1 {} 1}

test post_wake-2.9 {missing temperature fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_slow] SIGNOFF_VDD 1.2 SIGNOFF_REFERENCE 1] {*SIGNOFF_TEMP is not set}
} -result {1 {} 1}

test post_wake-2.10 {VDDC that never recovers fails} -body {
  set folder [wake_folder $wake_fast [dict replace $wake_slow vddc 200]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*VDDC does not reach 90% of VDD in case 2 *}
} -result {1 {} 1}

test post_wake-1.7 {an expected decision that falls with the PD edge still counts as high} -body {
  set folder [wake_folder [dict replace $wake_slow expect_fall 99.85] $wake_fast]
  post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings]
} -result $wake_result

test post_wake-1.6 {a PBIAS step with the release of HOLD does not move the margin} -body {
  set folder [wake_folder $wake_fast [dict replace $wake_slow kick 0.005]]
  lindex [split [lindex [post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings]] 1] \n] 4
} -result {bias_margin_ns = 17.46}

test post_wake-1.5 {PBIAS still outside the band at the end counts the case} -body {
  set folder [wake_folder $wake_fast [dict replace $wake_slow reference_bias 0.699]]
  lrange [split [lindex [post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings]] 1] \n] 4 5
} -result {{bias_margin_ns = -50} {unsettled_cases = 1}}

test post_wake-2.12 {no step at READY fails} -body {
  set folder [wake_folder {ready 50 out 51} {ready 40 high 0}]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_settings] {*the input steps at READY in no case*}
} -result {1 {} 1}

# Returns a run folder whose wake.dat holds the given cases without the reference columns, as
# the deck writes it by default.
proc wake_plain_folder {args} {
  global wake_names
  set drop [list [lsearch -exact $wake_names v(reference_out)] [lsearch -exact $wake_names v(xreference.pbias)]]
  set keep {}
  for {set index 0} {$index < [llength $wake_names]} {incr index} {
    if {$index ni $drop} {
      lappend keep $index
    }
  }
  set path [file join [wake_folder {*}$args] wake.dat]
  set table [waves::read_table $path]
  set rows {}
  foreach row [lrange [split [string trim [viewFile $path]] \n] 1 end] {
    set values [regexp -all -inline {\S+} $row]
    lappend rows [lmap index $keep {lindex $values $index}]
  }
  set text [join [lmap index $keep {format " %-14s" [lindex $wake_names $index]}] ""]\n
  foreach row $rows {
    append text " [join $row "  "]\n"
  }
  return [run_folder [list wake.dat "-text $text"]]
}

set wake_plain_result [list 0 "wake_ns = 45\nglitches = 0\ncases = 2\nvddc_ns = 3.6" {}]

test post_wake-3.1 {without the reference, slow case first} -body {
  post post_wake.tcl [list SIGNOFF_DIR [wake_plain_folder $wake_slow $wake_fast] {*}$wake_plain_settings]
} -result $wake_plain_result

test post_wake-3.2 {without the reference, slow case last} -body {
  post post_wake.tcl [list SIGNOFF_DIR [wake_plain_folder $wake_fast $wake_slow] {*}$wake_plain_settings]
} -result $wake_plain_result

test post_wake-3.3 {reference=0 ignores reference columns that are there} -body {
  post post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_fast $wake_slow] SIGNOFF_REFERENCE 0.0 {*}$wake_plain_settings]
} -result $wake_plain_result

test post_wake-3.4 {without the reference, glitches still count} -body {
  set folder [wake_plain_folder \
    {ready 22 reference 32 settled 22.1 out_points {0 0 4.9 0 5.1 1.2 7.9 1.2 8.1 0 29.9 0 30.1 1.2 34.9 1.2 35.1 0 44.9 0 45.1 1.2 101.9 1.2 102.1 0}} \
    {ready 25 high 0 settled 24.1 out_points {0 0 4.9 0 5.1 1.2 7.9 1.2 8.1 0 29.9 0 30.1 1.2 39.9 1.2 40.1 0}}]
  post post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_plain_settings]
} -result [list 0 "wake_ns = 35\nglitches = 6\ncases = 2\nvddc_ns = 3.6" {}]

test post_wake-3.5 {a reference run without its output column fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [wake_plain_folder $wake_slow] {*}$wake_settings] {*no column v(reference_out)}
} -result {1 {} 1}

test post_wake-3.6 {garbled reference setting fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_slow] SIGNOFF_REFERENCE yes {*}$wake_plain_settings] \
    {*SIGNOFF_REFERENCE: 'yes' is not a number}
} -result {1 {} 1}

test post_wake-3.7 {reference setting other than 0 or 1 fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [wake_folder $wake_slow] SIGNOFF_REFERENCE 2 {*}$wake_plain_settings] \
    {*SIGNOFF_REFERENCE = 2 is neither 0 nor 1}
} -result {1 {} 1}

test post_wake-3.8 {without the reference, a missing column fails} -body {
  set rows {{0 1.2 0 0} {9.9 1.2 0 0} {10.1 0 0 0} {30.1 0 1.2 0} {100 0 1.2 0}}
  set folder [run_folder [list wake.dat "-text [wrdata {time v(pd) v(ready) v(out)} $rows]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_plain_settings] {*no column v(expect)}
} -result {1 {} 1}

test post_wake-3.9 {without the reference, a missing waveform fails} -body {
  post_fails post_wake.tcl [list SIGNOFF_DIR [run_folder {}] {*}$wake_plain_settings] {post_wake: cannot read *wake.dat}
} -result {1 {} 1}

test post_wake-3.10 {without the reference, a garbled field fails} -body {
  set path [file join [wake_plain_folder $wake_slow] wake.dat]
  set lines [split [viewFile $path] \n]
  lset lines 3 [regsub {\S+$} [lindex $lines 3] 1.2.3]
  set folder [run_folder [list wake.dat "-text [join $lines \n]"]]
  post_fails post_wake.tcl [list SIGNOFF_DIR $folder {*}$wake_plain_settings] {*line 4: '1.2.3' is not a number}
} -result {1 {} 1}

# WAKE TABLE
set wake_package [makeFile {  localparam logic [63:0] WAKE_CYCLES = {8'd6, 8'd7, 8'd8, 8'd9, 8'd11, 8'd14, 8'd20, 8'd30};} package.sv]

# Makes a run folder as signoff sim leaves it, with a post.log for each {corner code margin_ns}.
# A margin ending in u comes from a run whose bias was still outside the band at a case end.
proc wake_runs {runs} {
  set folder [run_folder {}]
  foreach {corner code margin} $runs {
    set run [file join $folder spec wake ${corner}_code_$code.0_extra_awake_2e-07]
    file mkdir $run
    set unsettled [string match *u $margin]
    set margin [string trimright $margin u]
    set channel [open [file join $run post.log] w]
    puts $channel "wake_ns = [expr {100 + $code}]\nglitches = 0\ncases = 6\nvddc_ns = 4\nbias_margin_ns = $margin"
    puts $channel "unsettled_cases = $unsettled\ndelay_excess_pct = 5"
    close $channel
  }
  return $folder
}

# Runs wake_table.tcl and returns {status rows_of_the_count_table stderr}.
proc wake_table {runs codes corners {package ""}} {
  global root scripts wake_package
  if {$package eq ""} {
    set package $wake_package
  }
  set output [file join [makeDirectory table] wake_counts.rst]
  file delete $output
  set status [catch {exec tclsh [file join $scripts wake_table.tcl] $runs $package $output label $codes {*}$corners 2>@1} message]
  if {![file isfile $output]} {
    return [list 1 {} $message]
  }
  set rows {}
  set channel [open $output r]
  set lines [split [read $channel] \n]
  close $channel
  set start [lsearch -exact $lines "Cycles needed"]
  foreach line [lrange $lines $start+6 end] {
    if {[string match =* $line]} {
      break
    }
    lappend rows [regexp -all -inline {\S+} $line]
  }
  if {$status} {
    return [list 1 $rows $message [lsearch -inline -glob $lines {Runs that left no figures*}]]
  }
  return [list $status $rows [lsearch -inline -glob $lines {Counts short*}]]
}

# Code 0 runs at 30 and code 7 at 6. A margin of 130 ns saves 6 cycles, and a margin of
# -14.57 ns costs one.
set wake_margins {tt 0 205 ss_hot 0 130 tt 7 45 ss_hot 7 -14.57}

test wake_table-1.1 {needs, slowest corner and proposed counts} -body {
  wake_table [wake_runs $wake_margins] {0 7} {tt ss_hot}
} -result {0 {{0 30 20 24 ss_hot 25} {7 6 4 7 ss_hot 8 above 7}} {Counts short at a corner: code 7 at ss_hot, code 7 needs a count of 8.}}

test wake_table-1.2 {the slowest corner is found in either order} -body {
  wake_table [wake_runs $wake_margins] {7 0} {ss_hot tt}
} -result {0 {{0 30 24 20 ss_hot 25} {7 6 7 4 ss_hot 8 above 7}} {Counts short at a corner: code 7 at ss_hot, code 7 needs a count of 8.}}

test wake_table-1.3 {counts long enough everywhere} -body {
  wake_table [wake_runs {tt 3 10 ff_hot 3 25}] 3 {tt ff_hot}
} -result {0 {{3 11 11 10 tt 12}} {Counts short at a corner: none.}}

test wake_table-1.4 {a bias not settled within a case gives a lower bound} -body {
  wake_table [wake_runs {tt 7 45 ss_cold 7 -70u}] 7 {tt ss_cold}
} -result {0 {{7 6 4 at least 10 ss_cold 11 above 7}} {Counts short at a corner: code 7 at ss_cold, code 7 needs a count of 11.}}

test wake_table-2.1 {missing run fails} -body {
  lassign [wake_table [wake_runs {tt 0 205}] {0 7} tt] status rows message
  list $status [string match {*cannot read *wake/tt_code_7/post.log*} $message]
} -result {1 1}

test wake_table-2.5 {a run without figures is marked, the table is written, and the run fails} -body {
  lassign [wake_table [wake_runs {tt 0 205 ss_hot 7 -14.57}] {0 7} {tt ss_hot}] status rows message heading
  list $status $rows [string match {*cannot read *wake/ss_hot_code_0/post.log*} $message] $heading
} -result {1 {{0 30 20 failed tt 21} {7 6 failed 7 ss_hot 8 above 7}} 1 {Runs that left no figures, so that a proposed count rests on the other corners:}}

test wake_table-2.2 {garbled margin fails} -body {
  lassign [wake_table [wake_runs {tt 0 2o5}] 0 tt] status rows message
  list $status [string match {*'2o5' is not a number*} $message]
} -result {1 1}

test wake_table-2.3 {package without a decimal table fails} -body {
  set package [makeFile {localparam logic [63:0] WAKE_CYCLES = {8'h6, 8'd7};} bad.sv]
  lassign [wake_table [wake_runs {tt 0 205}] 0 tt $package] status rows message
  list $status [string match {*entry '8'h6' is not a decimal literal*} $message]
} -result {1 1}

test wake_table-2.4 {code outside the table fails} -body {
  lassign [wake_table [wake_runs {tt 0 205}] {0 8} tt] status rows message
  list $status [string match {*code '8' is not one of 0 to 7*} $message]
} -result {1 1}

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

source [file join $scripts sequence.tcl]

# RECORD WAVEFORMS
# Builds rows from signals given as PWL lists {time_ns volts ...}, sampled at every breakpoint.
proc pwl_value {points at} {
  set previous_time {}
  foreach {time value} $points {
    if {$at <= $time} {
      if {$previous_time eq ""} {
        return $value
      }
      return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
    }
    set previous_time $time
    set previous_value $value
  }
  return $previous_value
}

proc pwl_rows {signals end} {
  set times [list 0 $end]
  foreach points $signals {
    foreach {time value} $points {
      if {$time > 0 && $time < $end} {
        lappend times $time
      }
    }
  }
  set rows {}
  foreach time [lsort -real -unique $times] {
    set row [list $time]
    foreach points $signals {
      lappend row [pwl_value $points $time]
    }
    lappend rows $row
  }
  return $rows
}

# Returns a PWL that starts at initial and steps to each value at its time, with 0.1 ns edges.
proc levels {initial steps} {
  set points [list 0 $initial]
  set level $initial
  foreach {time value} $steps {
    lappend points [expr {$time - 0.05}] $level [expr {$time + 0.05}] $value
    set level $value
  }
  return $points
}

# A 50 MHz clock of the given amplitude, rising at 10 ns + k 20 ns, from start to end.
proc clock_pwl {start end {high 1.2}} {
  set steps {}
  for {set rise 10} {$rise + 10 < $end} {incr rise 20} {
    if {$rise >= $start} {
      lappend steps $rise $high [expr {$rise + 10}] 0
    }
  }
  return [levels 0 $steps]
}

# PD-PULSE WAVEFORMS
# Reference release at 51 ns, READY 8 edges later at 210.5 ns. A 0.3 ns pulse at 350 ns is
# ignored, and a 1 ns pulse at 640 ns restarts the count, READY 8 edges after its release.
proc pdpulse_text {args} {
  set settings [dict merge {
    pd {51 0 350 1.2 350.3 0 640 1.2 641 0}
    ready {210.5 1.2 640.5 0 790.5 1.2}
    out {215 1.2 641 0 795 1.2}
    expect 1.2
    end 900
  } $args]
  set end [dict get $settings end]
  if {![dict exists $settings source]} {
    dict set settings source [dict get $settings pd]
  }
  set signals [list [clock_pwl 0 $end] [levels 1.2 [dict get $settings source]] [levels 1.2 [dict get $settings pd]] \
    [levels 0 [dict get $settings ready]] [levels 0 [dict get $settings out]] \
    [levels [dict get $settings expect] {}]]
  set rows [pwl_rows $signals $end]
  return [wrdata {time v(clk) v(pd_source) v(pd) v(ready) v(out) v(expect)} $rows]
}

proc pdpulse_run {args} {
  set folder [run_folder [list pdpulse.dat "-text [pdpulse_text {*}$args]"]]
  return [post post_pdpulse.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]]
}

proc pdpulse_figures {cases restarts ignored edges errors glitches misses} {
  return [list 0 [join [list "cases = $cases" "restarts = $restarts" "ignored = $ignored" \
    "wake_edges = $edges" "wake_errors = $errors" "glitches = $glitches" "misses = $misses"] \n] {}]
}

# SEQUENCE HELPERS
test sequence-1.1 {clock edges between two times} -body {
  set table [waves::read_table [makeFile [wrdata {time v(c)} [pwl_rows [list [clock_pwl 0 100]] 100]] clock.dat]]
  list [sequence::rises_between $table v(c) 0.6 0 1e-7] [sequence::rises_between $table v(c) 0.6 11e-9 29e-9] \
    [sequence::rises_between $table v(c) 0.6 11e-9 51e-9]
} -result {4 0 2}

test sequence-1.2 {ideal output follows the decision only while READY is high} -body {
  set rows [pwl_rows [list [levels 0 {20 1.2 60 0}] [levels 1.2 {40 0 50 1.2}]] 100]
  set table [waves::read_table [makeFile [wrdata {time v(r) v(e)} $rows] ideal.dat]]
  set result {}
  foreach edge [sequence::ideal_edges $table v(r) v(e) 0.6] {
    lappend result [format %.6g [lindex $edge 0]] [lindex $edge 1]
  }
  set result
} -result {2e-08 rise 4e-08 fall 5e-08 rise 6e-08 fall}

test sequence-2.1 {edges pair by direction within the window} -body {
  sequence::match {{10e-9 rise} {50e-9 fall}} {{12e-9 rise} {49e-9 fall}} 2e-9 30e-9
} -result {0 0}

test sequence-2.2 {an edge of the other direction is a glitch and the ideal edge a miss} -body {
  sequence::match {{10e-9 rise}} {{12e-9 fall}} 2e-9 30e-9
} -result {1 1}

test sequence-2.3 {window edges, early and late, in both orders} -body {
  list [sequence::match {{10e-9 rise}} {{7e-9 rise}} 2e-9 30e-9] \
    [sequence::match {{10e-9 rise}} {{8.5e-9 rise}} 2e-9 30e-9] \
    [sequence::match {{10e-9 rise}} {{39e-9 rise}} 2e-9 30e-9] \
    [sequence::match {{10e-9 rise}} {{41e-9 rise}} 2e-9 30e-9]
} -result {{1 1} {0 0} {0 0} {1 1}}

test sequence-2.4 {an actual edge pairs once} -body {
  list [sequence::match {{10e-9 rise} {11e-9 rise}} {{12e-9 rise}} 2e-9 30e-9] \
    [sequence::match {{10e-9 rise}} {{12e-9 rise} {13e-9 rise}} 2e-9 30e-9]
} -result {{0 1} {1 0}}

# PD PULSES
test post_pdpulse-1.1 {ignored pulse and full restart} -body {
  pdpulse_run
} -result [pdpulse_figures 2 1 1 8 0 0 0]

test post_pdpulse-1.2 {restart one edge late is a full wake-up} -body {
  pdpulse_run ready {210.5 1.2 640.5 0 810.5 1.2} out {215 1.2 641 0 815 1.2}
} -result [pdpulse_figures 2 1 1 8 0 0 0]

test post_pdpulse-1.3 {restart after half the count or two edges late fails} -body {
  list [pdpulse_run ready {210.5 1.2 640.5 0 710.5 1.2} out {215 1.2 641 0 715 1.2}] \
    [pdpulse_run ready {210.5 1.2 640.5 0 830.5 1.2} out {215 1.2 641 0 835 1.2} end 950]
} -result [list [pdpulse_figures 2 0 1 8 1 0 0] [pdpulse_figures 2 0 1 8 1 0 0]]

test post_pdpulse-1.4 {OUT pulse on an ignored PD pulse} -body {
  pdpulse_run out {215 1.2 350.5 0 352 1.2 641 0 795 1.2}
} -result [pdpulse_figures 2 1 1 8 0 2 0]

test post_pdpulse-1.5 {low decision: OUT pulse at power-down entry, and OUT not held} -body {
  list [pdpulse_run expect 0 out {641 1.2 642 0}] \
    [pdpulse_run out {215 1.2}]
} -result [list [pdpulse_figures 2 1 1 8 0 2 0] [pdpulse_figures 2 1 1 8 0 0 2]]

test post_pdpulse-1.6 {READY pulse in the reference wake-up and a second READY fall} -body {
  list [pdpulse_run ready {210.5 1.2 260 0 270 1.2 640.5 0 790.5 1.2} out {215 1.2 260.5 0 275 1.2 641 0 795 1.2}] \
    [pdpulse_run ready {210.5 1.2 640.5 0 790.5 1.2 800 0 810 1.2} out {215 1.2 641 0 795 1.2 800.5 0 815 1.2}]
} -result [list [pdpulse_figures 2 1 1 8 2 0 0] [pdpulse_figures 2 0 1 8 1 0 0]]

test post_pdpulse-2.1 {PD low at the start fails} -body {
  set pd [levels 0 {20 1.2 51 0}]
  set rows [pwl_rows [list [clock_pwl 0 900] $pd $pd [levels 0 {210.5 1.2}] [levels 0 {}] [levels 1.2 {}]] 900]
  set folder [run_folder [list pdpulse.dat "-text [wrdata {time v(clk) v(pd_source) v(pd) v(ready) v(out) v(expect)} $rows]"]]
  post_fails post_pdpulse.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*PD is not high from the start}
} -result {1 {} 1}

test post_pdpulse-2.2 {READY never rising after the first release fails} -body {
  set folder [run_folder [list pdpulse.dat "-text [pdpulse_text ready {} out {}]"]]
  post_fails post_pdpulse.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*READY does not rise after the first PD release}
} -result {1 {} 1}

test post_pdpulse-2.3 {missing column fails} -body {
  set rows [pwl_rows [list [clock_pwl 0 300] [levels 1.2 {51 0}] [levels 1.2 {51 0}] [levels 0 {210.5 1.2}] [levels 0 {}]] 300]
  set folder [run_folder [list pdpulse.dat "-text [wrdata {time v(clk) v(pd_source) v(pd) v(ready) v(out)} $rows]"]]
  post_fails post_pdpulse.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*no column v(expect)}
} -result {1 {} 1}

test post_pdpulse-2.5 {a source pulse that does not reach the pin fails} -body {
  set folder [run_folder [list pdpulse.dat "-text [pdpulse_text source {51 0 350 1.2 350.3 0 640 1.2 641 0} pd {51 0 640 1.2 641 0}]"]]
  post_fails post_pdpulse.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*2 PD pulses applied, 1 reach the pin}
} -result {1 {} 1}

test post_pdpulse-2.4 {garbled waveform and missing waveform fail} -body {
  set text [regsub {9\.9500000e-09} [pdpulse_text] {9.95e-09x}]
  list [post_fails post_pdpulse.tcl [list SIGNOFF_DIR [run_folder [list pdpulse.dat "-text $text"]] SIGNOFF_VDD 1.2] {*is not a number}] \
    [post_fails post_pdpulse.tcl [list SIGNOFF_DIR [run_folder {}] SIGNOFF_VDD 1.2] {post_pdpulse: cannot read *pdpulse.dat}]
} -result {{1 {} 1} {1 {} 1}}

# SUPPLY RAMP
# VDD ramps to 1.2 V in 1 us with PD following it. The reference inverters hold their levels
# from 250 ns (VDD 0.3 V) on. PD falls at 1211 ns, READY rises 8 edges
# later, the decision falls at 1511 ns, PD is high from 1611 to 1811 ns, the decision rises
# again at 1711 ns and READY rises 8 edges after the second release.
proc ramp_text {args} {
  set settings [dict merge {
    vdd {0 0 1000 1.2}
    pd {0 0 1000 1.2 1210.95 1.2 1211.05 0 1610.95 0 1611.05 1.2 1810.95 1.2 1811.05 0}
    ready {1370.5 1.2 1611.5 0 1970.5 1.2}
    out {1375 1.2 1516 0 1975 1.2}
    expect {1511 0 1711 1.2}
    reference_low {0 0 250 0.3 250.1 0}
    end 2111
  } $args]
  set end [dict get $settings end]
  set signals [list [dict get $settings vdd] [clock_pwl 1000 $end] [dict get $settings pd] \
    [levels 0 [dict get $settings ready]] [levels 0 [dict get $settings out]] \
    [levels 1.2 [dict get $settings expect]] [dict get $settings reference_low] [dict get $settings vdd]]
  return [wrdata {time v(vdd) v(clk) v(pd) v(ready) v(out) v(expect) v(logic_low) v(logic_high)} \
    [pwl_rows $signals $end]]
}

proc ramp_run {args} {
  set folder [run_folder [list ramp.dat "-text [ramp_text {*}$args]"]]
  return [post post_ramp.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2]]
}

proc ramp_figures {highs ready_peak out_peak wake edges reference errors glitches misses} {
  return [list 0 [join [list "ramp_highs = $highs" "judged_from_v = 0.300" "ready_peak_mv = $ready_peak" \
    "out_peak_mv = $out_peak" \
    "wake_ns = $wake" "wake_edges = $edges" "reference_edges = $reference" "wake_errors = $errors" \
    "glitches = $glitches" "misses = $misses"] \n] {}]
}

test post_ramp-1.1 {clean ramp and two equal wake-ups} -body {
  ramp_run
} -result [ramp_figures 0 0.0 0.0 159.5 8 8 0 0 0]

test post_ramp-1.2 {OUT above half the ramping supply counts, before the reference holds it does not} -body {
  list [ramp_run out {500 0.36 500.1 0 1375 1.2 1516 0 1975 1.2}] \
    [ramp_run out {100 0.1 100.1 0 1375 1.2 1516 0 1975 1.2}] \
    [ramp_run out {500 0.24 500.1 0 1375 1.2 1516 0 1975 1.2}]
} -result [list [ramp_figures 1 0.0 360.0 159.5 8 8 0 0 0] [ramp_figures 0 0.0 100.0 159.5 8 8 0 0 0] \
  [ramp_figures 0 0.0 240.0 159.5 8 8 0 0 0]]

test post_ramp-1.3 {PD crossing the level in the ramp is no release} -body {
  ramp_run pd {0 0 600 0.72 600.5 0.5 601 0.7212 1000 1.2 1210.95 1.2 1211.05 0 1610.95 0 1611.05 1.2 1810.95 1.2 1811.05 0}
} -result [ramp_figures 0 0.0 0.0 159.5 8 8 0 0 0]

test post_ramp-1.4 {READY high in the ramp} -body {
  ramp_run ready {700 0.6 800 0 1370.5 1.2 1611.5 0 1970.5 1.2}
} -result [ramp_figures 1 600.0 0.0 159.5 8 8 0 0 0]

test post_ramp-1.5 {unequal wake-up counts fail in both orders} -body {
  list [ramp_run ready {1390.5 1.2 1611.5 0 1970.5 1.2} out {1395 1.2 1516 0 1975 1.2}] \
    [ramp_run ready {1370.5 1.2 1611.5 0 1990.5 1.2} out {1375 1.2 1516 0 1995 1.2}]
} -result [list [ramp_figures 0 0.0 0.0 179.5 9 8 1 0 0] [ramp_figures 0 0.0 0.0 159.5 8 9 1 0 0]]

test post_ramp-1.6 {OUT released before READY and a missing decision} -body {
  list [ramp_run out {1300 1.2 1516 0 1975 1.2}] [ramp_run out {1375 1.2 1975 1.2}]
} -result [list [ramp_figures 0 0.0 0.0 159.5 8 8 0 1 1] [ramp_figures 0 0.0 0.0 159.5 8 8 0 0 2]]

test post_ramp-2.1 {PD behind the ramping supply fails} -body {
  set folder [run_folder [list ramp.dat "-text [ramp_text pd {0 0 400 0.2 600 0.72 1000 1.2 1210.95 1.2 1211.05 0 1610.95 0 1611.05 1.2 1810.95 1.2 1811.05 0}]"]]
  post_fails post_ramp.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*PD is not high through the ramp (at *}
} -result {1 {} 1}

test post_ramp-2.2 {a reference that never holds its level fails} -body {
  set folder [run_folder [list ramp.dat "-text [ramp_text reference_low {0 0 1000 1.2 1300 1.2 1300.1 0}]"]]
  post_fails post_ramp.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*the reference inverters never hold their levels*}
} -result {1 {} 1}

test post_ramp-2.3 {a single release fails} -body {
  set folder [run_folder [list ramp.dat "-text [ramp_text pd {0 0 1000 1.2 1210.95 1.2 1211.05 0}]"]]
  post_fails post_ramp.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*PD is released 1 times after the ramp*}
} -result {1 {} 1}

test post_ramp-2.4 {missing supply column and missing waveform fail} -body {
  set rows [pwl_rows [list [clock_pwl 0 300] [levels 1.2 {51 0}] [levels 0 {}] [levels 0 {}] [levels 0 {}]] 300]
  set folder [run_folder [list ramp.dat "-text [wrdata {time v(clk) v(pd) v(ready) v(out) v(expect)} $rows]"]]
  list [post_fails post_ramp.tcl [list SIGNOFF_DIR $folder SIGNOFF_VDD 1.2] {*no column v(vdd)}] \
    [post_fails post_ramp.tcl [list SIGNOFF_DIR [run_folder {}] SIGNOFF_VDD 1.2] {post_ramp: cannot read *ramp.dat}]
} -result {{1 {} 1} {1 {} 1}}

proc crossing_file {folder name text} {
  set channel [open [file join $folder $name] w]
  puts -nonewline $channel $text
  close $channel
}

# RECORD CHECK
proc record_runs {name figures} {
  set folder [makeDirectory $name]
  set number 0
  foreach text $figures {
    set run_folder [file join $folder spec pdpulse run[incr number]]
    file mkdir $run_folder
    crossing_file $run_folder run.sp "* run\n"
    crossing_file $run_folder post.log $text
  }
  return $folder
}

proc record_check {folder count bounds} {
  global scripts
  set status [catch {exec tclsh [file join $scripts record_check.tcl] $folder pdpulse $count {*}$bounds} message]
  return [list $status $message]
}

test record_check-1.1 {figures within their bounds} -body {
  record_check [record_runs record_good {"glitches = 0\nmisses = 0\n" "glitches = 0\nmisses = 0\n"}] 2 {glitches=0 misses=0}
} -result {0 {run1: glitches = 0 misses = 0, ok
run2: glitches = 0 misses = 0, ok}}

test record_check-1.2 {a figure over its bound fails, in either run} -body {
  list [lindex [record_check [record_runs record_over1 {"glitches = 1\nmisses = 0\n" "glitches = 0\nmisses = 0\n"}] 2 {glitches=0 misses=0}] 0] \
    [lindex [record_check [record_runs record_over2 {"glitches = 0\nmisses = 0\n" "glitches = 0\nmisses = 2\n"}] 2 {glitches=0 misses=0}] 0]
} -result {1 1}

test record_check-2.1 {a missing run, a missing figure and a bad bound fail} -body {
  set folder [record_runs record_missing {"glitches = 0\n"}]
  list [string match "*holds 1 runs, expected 2" [lindex [record_check $folder 2 {glitches=0}] 1]] \
    [string match "*no figure misses" [lindex [record_check $folder 1 {glitches=0 misses=0}] 1]] \
    [string match "*bound 'glitches' is not NAME=MAX" [lindex [record_check $folder 1 {glitches}] 1]]
} -result {1 1 1}

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
cleanupTests
exit [expr {$failed > 0}]
