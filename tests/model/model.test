package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set work [file join $root build model_test]
file mkdir $work
configure -tmpdir $work
source [file join $root scripts model_lib.tcl]

# HELPERS

set written {}
proc write_file {name text} {
  global work written
  set path [file join $work $name]
  lappend written $path
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
  return $path
}

proc read_lines {path} {
  set channel [open $path r]
  set lines [split [string trimright [read $channel] \n] \n]
  close $channel
  return $lines
}

# The round parameter file with line number index replaced (or dropped when text is empty).
proc edited_parameters {name index text} {
  global cases
  set lines [read_lines [file join $cases model_round.params]]
  if {$text eq ""} {
    set lines [lreplace $lines $index $index]
  } else {
    set lines [lreplace $lines $index $index $text]
  }
  return [write_file $name [join $lines \n]\n]
}

# Index of the line of the round parameter file that sets name.
proc parameter_line {name} {
  global cases
  set index [lsearch -glob [read_lines [file join $cases model_round.params]] "$name *"]
  if {$index < 0} {
    error "model_round.params has no line $name"
  }
  return $index
}

# Compiles the model with its delay testbench once.
set compiled [file join $work delay_tb.vvp]
exec iverilog -g2012 -o $compiled -s delay_tb [file join $root model thurcmp_analog_model.sv] \
  [file join $root model delay_tb.sv]

# Runs the delay testbench and returns {status output}.
proc run_model {arguments} {
  global compiled
  set status 0
  if {[catch {exec vvp -n $compiled {*}$arguments 2>@1} output options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($output)"}]
  }
  return [list $status $output]
}

proc near {value expected tolerance} {
  return [expr {abs($value - $expected) <= $tolerance}]
}

# LOG FIGURES
set log_text "Circuit: * thurcmp model\nNote: Starting dynamic gmin stepping\ncoarse              =  2.59e-01\nib_code7_ua = 16.5\nout1_trip_code7_v = 0.3787\ngm2_rise = -2.5e-3\n"

test figures-1.1 {echoed figures are read, padded meas lines are not} -body {
  model::read_figures [write_file figures.log $log_text]
} -result {ib_code7_ua 16.5 out1_trip_code7_v 0.3787 gm2_rise -0.0025}

test figures-1.2 {missing log fails} -body {
  model::read_figures [file join $work absent.log]
} -returnCodes error -match glob -result {cannot read *absent.log}

test figures-1.3 {figure without a number fails} -body {
  model::read_figures [write_file empty.log "${log_text}c_out2_rise_code7_ff = \n"]
} -returnCodes error -match glob -result {*line 7: '' is not a number}

test figures-1.4 {garbled number fails} -body {
  model::read_figures [write_file garbled.log "${log_text}c_out2_rise_code7_ff = 1.2.3\n"]
} -returnCodes error -match glob -result {*line 7: '1.2.3' is not a number}

test figures-1.5 {an ngspice error fails the log} -body {
  model::read_figures [write_file error.log "${log_text}Error: &ramp_end: no such variable.\n"]
} -returnCodes error -match glob -result {*line 7: Error: &ramp_end*}

test figures-1.6 {a figure given twice fails} -body {
  model::read_figures [write_file twice.log "${log_text}ib_code7_ua = 16.6\n"]
} -returnCodes error -match glob -result {*line 7: ib_code7_ua given twice}

test figures-1.7 {a missing figure fails by name} -body {
  model::figure [model::read_figures [write_file figures.log $log_text]] i2_code7_ua stage2.log
} -returnCodes error -result {stage2.log: no figure i2_code7_ua}

# WORST CASES
test worst-1.1 {larger value in either order} -body {
  list [model::worst {2.9 3.4} max] [model::worst {3.4 2.9} max]
} -result {3.4 3.4}

test worst-1.2 {smaller value in either order} -body {
  list [model::worst {250 -12} min] [model::worst {-12 250} min]
} -result {-12.0 -12.0}

test worst-1.3 {empty list fails} -body {
  model::worst {} max
} -returnCodes error -result {no values to take the max of}

test error-1.1 {error in percent of the transistors, either sign} -body {
  list [format %.3f [model::error_pct 3.3 3.0]] [format %.3f [model::error_pct 2.7 3.0]] \
    [format %.3f [model::error_pct 6.0 3.0]]
} -result {10.000 10.000 100.000}

test error-1.2 {model and transistors are not swapped} -body {
  format %.3f [model::error_pct 3.0 2.0]
} -result {50.000}

test error-1.3 {a transistor delay of zero fails} -body {
  model::error_pct 3.0 0
} -returnCodes error -match glob -result {*not positive}

test steps-1.1 {smallest fall from one code to the next, in ps} -body {
  format %.1f [model::min_step_ps {30 20 12 8 6 5 4.5 4.25}]
} -result {250.0}

test steps-1.2 {a code that changes nothing gives 0} -body {
  format %.1f [model::min_step_ps {30 20 12 8 8 5 4.5 4.25}]
} -result {0.0}

test steps-1.3 {a delay that rises with the code gives a negative step} -body {
  format %.1f [model::min_step_ps {30 20 12 8 6 5 4.25 4.5}]
} -result {-250.0}

test steps-1.4 {seven delays fail} -body {
  model::min_step_ps {30 20 12 8 6 5 4.5}
} -returnCodes error -match glob -result {7 delays*}

# MODEL TESTBENCH LOG
proc testbench_log {lines} {
  set text ""
  foreach line $lines {
    append text $line\n
  }
  return $text
}
set good_lines {}
foreach vcm {0.10 0.35} {
  for {set code 0} {$code < 8} {incr code} {
    lappend good_lines "model code = $code vcm = $vcm trip_mv = 0.5000 rise_ns = [expr {10 - $code}].5 fall_ns = [expr {10 - $code}].25 idd_ua = [expr {10 * ($code + 1)}]"
  }
}

test delays-1.1 {delays by code, common mode and edge} -body {
  set delays [model::read_delays [write_file good_tb.log [testbench_log [concat $good_lines {{model failures = 0}}]]]]
  list [dict get $delays 7 low rise] [dict get $delays 7 high fall] [dict get $delays 0 low idd]
} -result {3.5 3.25 10.0}

test delays-1.2 {a garbled line fails} -body {
  set lines [lreplace $good_lines 3 3 "model code = 3 vcm = 0.10 trip_mv = 0.5 rise_ns = x fall_ns = 1 idd_ua = 1"]
  model::read_delays [write_file garbled_tb.log [testbench_log [concat $lines {{model failures = 0}}]]]
} -returnCodes error -match glob -result {*rise: 'x' is not a number}

test delays-1.3 {a missing code fails} -body {
  model::read_delays [write_file short_tb.log [testbench_log [concat [lrange $good_lines 0 end-1] {{model failures = 0}}]]]
} -returnCodes error -match glob -result {*no delays at code 7, vcm high}

test delays-1.4 {an unfinished testbench fails} -body {
  model::read_delays [write_file unfinished_tb.log [testbench_log $good_lines]]
} -returnCodes error -match glob -result {*no failure count*}

test delays-1.5 {a case without an edge fails} -body {
  model::read_delays [write_file failed_tb.log [testbench_log [concat $good_lines {{model failures = 1}}]]]
} -returnCodes error -match glob -result {*1 cases without an output edge}

# MODEL
# With the round parameters stage 2 has 100 uS throughout. A rising OUT takes
# t1 = 100 fF x 0.2 V / 10 uA = 2 ns, OUT1 is held 100 mV past the trip after 2 ns at 50 mV/ns,
# which moves 10 fC of the 30 fC on OUT2, the rest takes 20 fC / (100 uS x 100 mV) = 2 ns, and t_out is 0.5 ns: 6.5 ns. A falling OUT has 12 fC on
# OUT2 and t_out = 0.3 ns: 4.5 ns. At code 0 the 3 fC on OUT2 are moved within the ramp:
# sqrt(2 x 5 fF x 0.6 V / (100 uS x 50 mV/ns)) = 1.095 ns, so 3.595 ns. The testbench adds the
# 40 to 50 ps from the middle of the step to the crossing of the trip.
test model-1.1 {known delays of both edges from round parameters} -body {
  lassign [run_model [list +thurcmp_params=[file join $cases model_round.params]]] status output
  set delays [model::read_delays [write_file round_tb.log $output]]
  list $status \
    [near [dict get $delays 7 low rise] 6.54 0.015] [near [dict get $delays 7 low fall] 4.55 0.015] \
    [near [dict get $delays 7 high rise] 6.54 0.015] [near [dict get $delays 0 low rise] 3.635 0.015] \
    [near [dict get $delays 0 high fall] 4.55 0.015] [dict get $delays 3 low idd] \
    [near [dict get $delays 5 low trip] 0 0.001]
} -result {0 1 1 1 1 1 40.0 1}

test model-1.2 {a missing parameter file fails} -body {
  run_model [list +thurcmp_params=[file join $cases model_absent.params]]
} -match glob -result {1 *cannot open *model_absent.params*}

test model-1.3 {no parameter file named fails} -body {
  run_model {}
} -match glob -result {1 *no parameter file*}

test model-1.4 {a value that is no number fails} -body {
  set path [edited_parameters garbled.params 13 "c_out2_fall_code0_ff 2O"]
  run_model [list +thurcmp_params=$path]
} -match glob -result {1 *line 14: '2O' is not a number*}

test model-1.5 {a line with three fields fails} -body {
  set path [edited_parameters three.params 13 "c_out2_fall_code0_ff 20 fF"]
  run_model [list +thurcmp_params=$path]
} -match glob -result {1 *line 14: 'c_out2_fall_code0_ff 20 fF' is not 'name value'*}

test model-1.6 {a missing parameter fails by name} -body {
  set path [edited_parameters missing.params 13 ""]
  run_model [list +thurcmp_params=$path]
} -match glob -result {1 *has no parameter c_out2_fall_code0_ff*}

test model-2.1 {PDI and HOLD force OUT low, a short dip is cancelled, the supply follows the code} -body {
  set control [file join $work control_tb.vvp]
  exec iverilog -g2012 -o $control -s control_tb [file join $root model thurcmp_analog_model.sv] \
    [file join $root tests model control_tb.sv]
  set output [exec vvp -n $control +thurcmp_params=[file join $cases model_round.params]]
  file delete $control
  regexp -line -inline {^control failures = .*$} $output
} -result {{control failures = 0}}

# HYSTERESIS PARAMETERS
# Block-run figures at code 0 and 7, both ends, with the HYST 0 trip 1 mV above INN and each
# band centred on it.
proc hysteresis_figures {} {
  set figures [dict create]
  foreach code {0 7} {
    foreach tag {low high} {
      dict set figures hyst_trip0_code${code}_${tag}_v 0.001
      foreach level {1 2 3} {
        set half [expr {0.005 * 2 ** ($level - 1)}]
        dict set figures hyst_up_h${level}_code${code}_${tag}_v [expr {0.001 + $half}]
        dict set figures hyst_down_h${level}_code${code}_${tag}_v [expr {0.001 - $half}]
      }
    }
  }
  return $figures
}

test hysteresis-1.1 {trip shifts in mV from the HYST 0 trip} -body {
  set parameters [model::hysteresis_parameters [hysteresis_figures]]
  list [dict size $parameters] \
    [format %.3f [dict get $parameters hyst_rise_h1_code0_low_mv]] \
    [format %.3f [dict get $parameters hyst_fall_h1_code0_low_mv]] \
    [format %.3f [dict get $parameters hyst_rise_h3_code7_high_mv]] \
    [format %.3f [dict get $parameters hyst_fall_h3_code7_high_mv]]
} -result {24 5.000 -5.000 20.000 -20.000}

test hysteresis-1.2 {a missing trip fails by name} -body {
  model::hysteresis_parameters [dict remove [hysteresis_figures] hyst_down_h2_code7_low_v]
} -returnCodes error -result {log: no figure hyst_down_h2_code7_low_v}

test hysteresis-1.3 {a missing HYST 0 trip fails by name} -body {
  model::hysteresis_parameters [dict remove [hysteresis_figures] hyst_trip0_code0_high_v]
} -returnCodes error -result {log: no figure hyst_trip0_code0_high_v}

test hysteresis-1.4 {a falling trip above the rising one fails} -body {
  set figures [hysteresis_figures]
  dict set figures hyst_down_h1_code0_low_v 0.007
  model::hysteresis_parameters $figures
} -returnCodes error -match glob -result {HYST 1, code0_low: the rising trip 0.006 V is not above the falling trip 0.007 V}

# HYSTERESIS TESTBENCH LOG
set good_width_lines {}
foreach vcm {0.10 0.35} {
  foreach code {0 3 7} {
    foreach level {0 1 2 3} {
      set half [expr {$level == 0 ? 0 : 5 * 2 ** ($level - 1)}]
      lappend good_width_lines "model hyst = $level code = $code vcm = $vcm rise_mv = $half.0100 fall_mv = -$half.0200 width_mv = [expr {2 * $half}].0300"
    }
  }
}

test widths-1.1 {trip points by level, code and common-mode end} -body {
  set widths [model::read_widths [write_file good_widths.log [testbench_log [concat $good_width_lines {{model hysteresis failures = 0}}]]]]
  list [dict get $widths 3 7 low width] [dict get $widths 1 0 high rise] [dict get $widths 2 3 low fall]
} -result {40.03 5.01 -10.02}

test widths-1.2 {a garbled line fails} -body {
  set lines [lreplace $good_width_lines 5 5 "model hyst = 1 code = 3 vcm = 0.10 rise_mv = 5,01 fall_mv = -5 width_mv = 10"]
  model::read_widths [write_file garbled_widths.log [testbench_log [concat $lines {{model hysteresis failures = 0}}]]]
} -returnCodes error -match glob -result {*HYST 1 code 3 rise: '5,01' is not a number}

test widths-1.3 {a line without its width fails} -body {
  set lines [lreplace $good_width_lines 5 5 "model hyst = 1 code = 3 vcm = 0.10 rise_mv = 5 fall_mv = -5"]
  model::read_widths [write_file short_line_widths.log [testbench_log [concat $lines {{model hysteresis failures = 0}}]]]
} -returnCodes error -match glob -result {*garbled line 'model hyst = 1 code = 3*'}

test widths-1.4 {a missing level fails} -body {
  model::read_widths [write_file missing_widths.log [testbench_log [concat [lrange $good_width_lines 0 end-1] {{model hysteresis failures = 0}}]]]
} -returnCodes error -match glob -result {*no trip points at HYST 3, code 7, vcm high}

test widths-1.5 {a level given twice fails} -body {
  set lines [concat $good_width_lines [lrange $good_width_lines 0 0] {{model hysteresis failures = 0}}]
  model::read_widths [write_file twice_widths.log [testbench_log $lines]]
} -returnCodes error -match glob -result {*HYST 0, code 0, vcm low given twice}

test widths-1.6 {an unfinished testbench fails} -body {
  model::read_widths [write_file unfinished_widths.log [testbench_log $good_width_lines]]
} -returnCodes error -match glob -result {*no failure count*}

test widths-1.7 {a ramp without an edge fails} -body {
  model::read_widths [write_file failed_widths.log [testbench_log [concat $good_width_lines {{model hysteresis failures = 2}}]]]
} -returnCodes error -match glob -result {*2 ramps without an output edge}

# MODEL HYSTERESIS
# The round parameters shift the trips of HYST 1 by +5 and -5 mV from a HYST 0 trip at INN,
# and those of HYST 2 by +10 and -10 mV at code 0 and +14 and -6 mV at code 7. The ramps step
# 10 uV every 400 ns, and OUT lags the trip by a few tens of microvolts.
set hysteresis_compiled [file join $work hysteresis_tb.vvp]
exec iverilog -g2012 -o $hysteresis_compiled -s hysteresis_tb [file join $root model thurcmp_analog_model.sv] \
  [file join $root model hysteresis_tb.sv]

proc run_hysteresis {arguments} {
  global hysteresis_compiled
  set status 0
  if {[catch {exec vvp -n $hysteresis_compiled {*}$arguments 2>@1} output options]} {
    set code [dict get $options -errorcode]
    set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "($output)"}]
  }
  return [list $status $output]
}

proc round_trips {arguments} {
  global cases
  lassign [run_hysteresis [concat +thurcmp_params=[file join $cases model_round.params] $arguments]] status output
  set widths [model::read_widths [write_file round_widths.log $output]]
  set result [list $status]
  foreach {level code tag rise fall} {1 0 low 5 -5 1 7 high 5 -5 0 7 low 0 0 2 0 high 10 -10 2 7 low 14 -6
      2 3 low 11.714 -8.286 3 7 low 20 -20} {
    lappend result [near [dict get $widths $level $code $tag rise] $rise 0.06] \
      [near [dict get $widths $level $code $tag fall] $fall 0.06]
  }
  return $result
}

test model-3.1 {a ramp up switches at +5 mV and a ramp down at -5 mV, up first} -body {
  round_trips {}
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test model-3.2 {the same trips with the ramp down first} -body {
  round_trips +down_first
} -result {0 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test model-3.3 {a missing hysteresis line fails by name} -body {
  set path [edited_parameters missing_hyst.params [parameter_line hyst_fall_h2_code7_high_mv] ""]
  run_hysteresis [list +thurcmp_params=$path]
} -match glob -result {1 *has no parameter hyst_fall_h2_code7_high_mv*}

set garbled_index [parameter_line hyst_rise_h1_code0_low_mv]
test model-3.4 {a garbled hysteresis value fails} -body {
  set path [edited_parameters garbled_hyst.params $garbled_index "hyst_rise_h1_code0_low_mv 5mV"]
  run_hysteresis [list +thurcmp_params=$path]
} -match glob -result "1 *line [expr {$garbled_index + 1}]: '5mV' is not a number*"

test model-3.5 {a hysteresis line with three fields fails} -body {
  set index [parameter_line hyst_fall_h3_code0_low_mv]
  set path [edited_parameters three_hyst.params $index "hyst_fall_h3_code0_low_mv -20 mV"]
  run_hysteresis [list +thurcmp_params=$path]
} -match glob -result {1 *'hyst_fall_h3_code0_low_mv -20 mV' is not 'name value'*}

# A skipped test counts as a failure.
set failed [expr {$::tcltest::numTests(Failed) + $::tcltest::numTests(Skipped)}]
file delete {*}[lsort -unique $written] $hysteresis_compiled
cleanupTests
exit [expr {$failed > 0}]
