source [file join [file dirname [info script]] model_lib.tcl]

proc setting {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    model::fail "$name is not set"
  }
  return [string trim $::env($name)]
}

proc read_text {path} {
  if {![file isfile $path] || ![file readable $path]} {
    model::fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# DECKS
# A deck is the template's title line, the corner's header and netlist, the bench parts, any
# extra lines, and the rest of the template.
proc block_deck {name extra {level ""}} {
  global root directory header netlist
  set lines [split [read_text [file join $root model $name.sp]] \n]

  # A deck of both common-mode ends can be run for one of them.
  if {$level ne ""} {
    set index [lsearch -exact $lines "foreach level 0.1 0.35"]
    if {$index < 0} {
      model::fail "model/$name.sp has no loop over both common-mode ends"
    }
    set lines [lreplace $lines $index $index "foreach level $level"]
    append name _vcm$level
  }
  set text [lindex $lines 0]\n
  append text ".include $header\n.include $netlist\n"
  append text ".include [file join $root benches common bench_parts.sp]\n"
  foreach line $extra {
    append text $line\n
  }
  append text [join [lrange $lines 1 end] \n]
  set path [file join $directory $name.sp]
  write_text $path $text
  return $path
}

# A transistor testbench of benches/ with the corner's header and netlist and the given
# parameters. The netlist holds thurcmp_analog, so the deck's own schematic of it goes.
proc transistor_deck {bench parameters name} {
  global root directory header netlist
  set lines [split [read_text [file join $root benches $bench.sp]] \n]
  set text [lindex $lines 0]\n
  append text ".include $header\n.param $parameters\n.include $netlist\n"
  set analog [lsearch -exact $lines {.include $ROOT/spice/thurcmp_analog.spice}]
  if {$analog < 0} {
    model::fail "benches/$bench.sp has no line .include \$ROOT/spice/thurcmp_analog.spice"
  }
  set lines [lreplace $lines $analog $analog]
  append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
  set path [file join $directory $name.sp]
  write_text $path $text
  return $path
}

# The delay testbench at its own 10 mV overdrive, since the model is compared on the 10 mV step
# alone.
proc delay_deck {vcm} {
  global root
  if {[lsearch -exact [split [read_text [file join $root benches delay.sp]] \n] ".param overdrive=0.01"] < 0} {
    model::fail "benches/delay.sp has no line .param overdrive=0.01"
  }
  return [transistor_deck delay "code=7 vcm=$vcm" delay_vcm$vcm]
}

# Runs one deck and returns the figures it printed. ngspice's messages go to their own file,
# since they would otherwise break into the figure lines.
proc run_deck {path} {
  set log [file rootname $path].log
  set messages [file rootname $path].err
  set started [clock milliseconds]
  if {[catch {exec ngspice -b $path > $log 2> $messages} message]} {
    model::fail "ngspice failed on $path ($message), see $log"
  }
  puts stderr [format "%s: %.0f s" [file tail $path] [expr {([clock milliseconds] - $started) / 1000.0}]]
  model::read_figures $messages
  return [model::read_figures $log]
}

# Starts one deck in the background, and finish_deck waits for it. The shell sends the output
# to the log, since Tcl reads nothing from a pipeline whose output is redirected.
proc start_deck {path} {
  set log [file rootname $path].log
  set messages [file rootname $path].err
  set command "exec ngspice -b '$path' > '$log' 2> '$messages'"
  set channel [open |[list sh -c $command] r]
  lappend ::running [pid $channel]
  return [list $channel $path [clock milliseconds]]
}

proc finish_deck {job} {
  lassign $job channel path started
  set log [file rootname $path].log
  fconfigure $channel -blocking 1
  read $channel
  set ::running [lsearch -all -inline -not -exact $::running [pid $channel]]
  if {[catch {close $channel} message]} {
    model::fail "ngspice failed on $path ($message), see $log"
  }
  puts stderr [format "%s: %.0f s" [file tail $path] [expr {([clock milliseconds] - $started) / 1000.0}]]
  model::read_figures [file rootname $path].err
  return [model::read_figures $log]
}

# Runs lanes of decks side by side, the decks of each lane one after another, and returns the
# figures of each deck by its path.
proc run_lanes {lanes} {
  set running {}
  foreach lane $lanes {
    if {[llength $lane] > 0} {
      lappend running [list [start_deck [lindex $lane 0]] [lrange $lane 1 end]]
    }
  }
  set results [dict create]
  while {[llength $running] > 0} {
    after 250
    set still {}
    foreach entry $running {
      lassign $entry job rest
      set channel [lindex $job 0]
      fconfigure $channel -blocking 0
      read $channel
      if {![eof $channel]} {
        lappend still $entry
        continue
      }
      dict set results [lindex $job 1] [finish_deck $job]
      if {[llength $rest] > 0} {
        lappend still [list [start_deck [lindex $rest 0]] [lrange $rest 1 end]]
      }
    }
    set running $still
  }
  return $results
}

proc merge {figures more} {
  dict for {name value} $more {
    if {[dict exists $figures $name]} {
      model::fail "figure $name comes from two decks"
    }
    dict set figures $name $value
  }
  return $figures
}

proc csparams {figures pattern} {
  set lines {}
  dict for {name value} $figures {
    if {[regexp $pattern $name]} {
      lappend lines ".csparam [regsub {_v$} $name {}]=$value"
    }
  }
  return $lines
}

# Decks still running when the bench fails are ended by their own process ids.
set running {}
proc end_running {} {
  foreach process $::running {
    catch {exec kill $process}
  }
}

model::main_guard end_running {
  set root [file normalize [file join [file dirname [info script]] ..]]
  set directory [setting SIGNOFF_DIR]
  set header [setting SIGNOFF_HEADER]
  set netlist [setting SIGNOFF_NETLIST]
  set corner [setting SIGNOFF_CORNER]
  set vdd [model::number [setting SIGNOFF_VDD] SIGNOFF_VDD]
  foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
    setting $name
  }
  cd $directory

  # TRANSISTORS
  # The delay testbench at both ends of the common mode runs beside the block runs.
  set delay_jobs {}
  foreach vcm {0.1 0.35} {
    lappend delay_jobs $vcm [start_deck [delay_deck $vcm]]
  }

  # BLOCK RUNS
  # At most three decks run at once: the delay testbench beside the stage-2 runs, then stage 1 at
  # each common-mode end beside the output stage, then three lanes of stage 1, the bias and the
  # hysteresis runs.
  set figures [run_deck [block_deck stage2_free {}]]
  set stage2_levels {}
  dict for {name value} $figures {
    lappend stage2_levels ".csparam [regsub {_v$} $name {}]=$value"
  }
  set figures [merge $figures [run_deck [block_deck stage2 $stage2_levels]]]
  set transistors_all {}
  foreach {vcm job} $delay_jobs {
    dict set transistors_all $vcm [finish_deck $job]
  }

  set trips [csparams $figures {^out1_trip_code[0-7]_v$}]
  set ramps {}
  foreach {name value} [model::out2_ramps $figures $vdd] {
    lappend ramps ".csparam $name=$value"
  }
  set inverter [csparams $figures {^inverter_trip_code[0-7]_v$}]
  set jobs [list [start_deck [block_deck output [concat $ramps $inverter]]]]
  foreach vcm {0.1 0.35} {
    lappend jobs [start_deck [block_deck stage1_free $trips $vcm]]
  }
  set free {}
  foreach job $jobs {
    set free [merge $free [finish_deck $job]]
  }
  set figures [merge $figures $free]

  set starts {}
  dict for {name value} $free {
    if {[regexp {^trip_(code[0-7]_(low|high))_v$} $name -> tail]} {
      lappend starts ".csparam trip_$tail=$value"
    } elseif {[regexp {^out1_at-0.09_(code[0-7]_(low|high))_v$} $name -> tail]} {
      lappend starts ".csparam out1_rise_start_$tail=$value"
    } elseif {[regexp {^out1_at0.09_(code[0-7]_(low|high))_v$} $name -> tail]} {
      lappend starts ".csparam out1_fall_start_$tail=$value"
    }
  }

  # The hysteresis runs share the last three lanes with stage 1 and the bias: the transistors'
  # hysteresis testbench at code 7 and vcm = 0.1 V, and the block runs at each common-mode end.
  set hysteresis_deck [transistor_deck hysteresis "code=7 vcm=0.1" hysteresis_code7_vcm0.1]
  set lanes [list [list $hysteresis_deck [block_deck bias {}]]]
  foreach vcm {0.1 0.35} {
    lappend lanes [list [block_deck stage1_forced [concat $trips $starts] $vcm] [block_deck hysteresis {} $vcm]]
  }
  dict for {path more} [run_lanes $lanes] {
    if {$path eq $hysteresis_deck} {
      set hysteresis_transistors $more
    } else {
      set figures [merge $figures $more]
    }
  }

  # PARAMETER FILE
  set parameters [model::parameters $figures $vdd]
  set parameter_file [file join $directory thurcmp_model.params]
  model::write_parameters $parameter_file [list \
    "Generated by scripts/model_bench.tcl, the model bench that make model CORNER=$corner runs" \
    "(signoff sim signoff/thurcmp.toml model --corner $corner), from block runs of the extracted" \
    "core, the output stage and the power-down switches." \
    "Corner $corner: [setting SIGNOFF_PROCESS], $vdd V, [setting SIGNOFF_TEMP] C. Units are in the names." \
  ] $parameters

  # MODEL
  set compiled [file join $directory delay_tb.vvp]
  if {[catch {exec iverilog -g2012 -o $compiled -s delay_tb \
      [file join $root model thurcmp_analog_model.sv] [file join $root model delay_tb.sv] 2>@1} message]} {
    model::fail "iverilog failed: $message"
  }
  set model_log [file join $directory delay_tb.log]
  if {[catch {exec vvp -n $compiled +thurcmp_params=$parameter_file > $model_log 2>@1} message]} {
    model::fail "the model testbench failed ($message), see $model_log"
  }
  set model [model::read_delays $model_log]

  # HYSTERESIS OF THE MODEL
  set compiled [file join $directory hysteresis_tb.vvp]
  if {[catch {exec iverilog -g2012 -o $compiled -s hysteresis_tb \
      [file join $root model thurcmp_analog_model.sv] [file join $root model hysteresis_tb.sv] 2>@1} message]} {
    model::fail "iverilog failed: $message"
  }
  set hysteresis_log [file join $directory hysteresis_tb.log]
  if {[catch {exec vvp -n $compiled +thurcmp_params=$parameter_file > $hysteresis_log 2>@1} message]} {
    model::fail "the model's hysteresis testbench failed ($message), see $hysteresis_log"
  }
  set widths [model::read_widths $hysteresis_log]

  # COMPARISON
  set errors {}
  foreach vcm {0.1 0.35} {
    set transistors [dict get $transistors_all $vcm]
    set tag [model::vcm_tag $vcm]
    set rise [model::figure $transistors tpd_rise_ns "delay testbench, vcm = $vcm V"]
    set fall [model::figure $transistors tpd_fall_ns "delay testbench, vcm = $vcm V"]
    set worse [model::figure $transistors tpd_ns "delay testbench, vcm = $vcm V"]
    if {abs($worse - [model::worst [list $rise $fall] max]) > 1e-6 * $worse} {
      model::fail "delay testbench, vcm = $vcm V: tpd_ns = $worse is not the worse edge"
    }
    set model_worse [model::worst [list [dict get $model 7 $tag rise] [dict get $model 7 $tag fall]] max]
    lappend errors [model::error_pct $model_worse $worse]
    puts [format "transistors_rise_${tag}_ns = %.4f" $rise]
    puts [format "transistors_fall_${tag}_ns = %.4f" $fall]
    puts [format "transistors_delay7_${tag}_ns = %.4f" $worse]
    puts [format "model_rise_${tag}_ns = %.4f" [dict get $model 7 $tag rise]]
    puts [format "model_fall_${tag}_ns = %.4f" [dict get $model 7 $tag fall]]
    puts [format "model_delay7_${tag}_ns = %.4f" $model_worse]
    puts [format "delay7_error_${tag}_pct = %.3f" [lindex $errors end]]
  }
  puts [format "delay7_error_pct = %.3f" [model::worst $errors max]]

  # HYSTERESIS WIDTH
  # Code 7 and vcm = 0.1 V, where the transistors' testbench ran.
  foreach level $model::levels {
    set transistor_width($level) [model::figure $hysteresis_transistors width_h${level}_mv \
      "hysteresis testbench, code 7, vcm = 0.1 V"]
    puts [format "transistors_width${level}_mv = %.3f" $transistor_width($level)]
    puts [format "model_width${level}_mv = %.3f" [dict get $widths $level 7 low width]]
  }
  puts [format "width_error_pct = %.3f" [model::error_pct [dict get $widths 3 7 low width] $transistor_width(3)]]

  # EVERY CODE
  set steps {}
  foreach code $model::codes {
    set worst_delay {}
    foreach tag $model::tags {
      lappend worst_delay [model::worst [list [dict get $model $code $tag rise] [dict get $model $code $tag fall]] max]
    }
    puts [format "delay_code${code}_ns = %.4f" [model::worst $worst_delay max]]
  }
  foreach tag $model::tags {
    set delays {}
    foreach code $model::codes {
      lappend delays [model::worst [list [dict get $model $code $tag rise] [dict get $model $code $tag fall]] max]
    }
    lappend steps [model::min_step_ps $delays]
    puts [format "min_step_${tag}_ps = %.1f" [lindex $steps end]]
  }
  puts [format "min_step_ps = %.1f" [model::worst $steps min]]
  foreach code $model::codes {
    puts [format "idd_code${code}_ua = %.3f" [dict get $model $code low idd]]
  }
}
