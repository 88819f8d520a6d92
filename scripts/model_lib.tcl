namespace eval model {
  variable codes {0 1 2 3 4 5 6 7}
  variable directions {rise fall}
  variable tags {low high}
  variable overdrives {od5 0.005 od10 0.01}
  variable levels {1 2 3}
  variable hysteresis_codes {0 7}
}

source [file join [file dirname [info script]] waves.tcl]

interp alias {} model::fail {} waves::fail
interp alias {} model::number {} waves::number
interp alias {} model::worst {} waves::worst

# LOGS

# Reads every "name = value" line of an ngspice or Icarus log into a dict. A log that holds an
# error, a name given twice or a figure without a number fails.
proc model::read_figures {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set figures [dict create]
  set line_number 0
  foreach line $lines {
    incr line_number
    if {[regexp -nocase {^\s*error\b|\merror:|simulation interrupted|timestep too small} $line]} {
      fail "$path line $line_number: [string trim $line]"
    }
    if {![regexp {^([A-Za-z][A-Za-z0-9_.-]*) = (.*)$} $line -> name text]} {
      continue
    }
    if {[dict exists $figures $name]} {
      fail "$path line $line_number: $name given twice"
    }
    dict set figures $name [number [string trim $text] "$path line $line_number"]
  }
  return $figures
}

# Returns figure name of a dict from read_figures, failing if it is missing.
proc model::figure {figures name {source log}} {
  if {![dict exists $figures $name]} {
    fail "$source: no figure $name"
  }
  return [dict get $figures $name]
}

# Returns the value of a named figure of a model testbench line such as
# "model code = 7 vcm = 0.10 rise_ns = 2.9 fall_ns = 3.1".
proc model::read_delays {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set delays [dict create]
  set failures {}
  foreach line $lines {
    if {[regexp {^model failures = (\S+)$} $line -> text]} {
      set failures [number $text "$path failures"]
      continue
    }
    if {![string match "model code = *" $line]} {
      continue
    }
    set pattern {^model code = ([0-7]) vcm = (\S+) trip_mv = (\S+) rise_ns = (\S+) fall_ns = (\S+) idd_ua = (\S+)$}
    if {![regexp $pattern $line -> code vcm trip rise fall idd]} {
      fail "$path: garbled line '$line'"
    }
    set tag [vcm_tag [number $vcm "$path vcm"]]
    foreach name {trip rise fall idd} {
      set value [number [set $name] "$path code $code $name"]
      if {$name in {rise fall} && $value <= 0} {
        fail "$path: no $name edge at code $code, vcm = $vcm V"
      }
      dict set delays $code $tag $name $value
    }
  }
  if {$failures eq ""} {
    fail "$path: no failure count, the testbench did not finish"
  }
  if {$failures != 0} {
    fail "$path: [format %g $failures] cases without an output edge"
  }
  foreach code $model::codes {
    foreach tag $model::tags {
      if {![dict exists $delays $code $tag]} {
        fail "$path: no delays at code $code, vcm $tag"
      }
    }
  }
  return $delays
}

# Reads the lines of the model's hysteresis testbench, such as
# "model hyst = 3 code = 7 vcm = 0.10 rise_mv = 19.2 fall_mv = -17.4 width_mv = 36.6", into a
# dict by level, code and common-mode end.
proc model::read_widths {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] \n]
  close $channel

  set widths [dict create]
  set failures {}
  foreach line $lines {
    if {[regexp {^model hysteresis failures = (\S+)$} $line -> text]} {
      set failures [number $text "$path failures"]
      continue
    }
    if {![string match "model hyst = *" $line]} {
      continue
    }
    set pattern {^model hyst = ([0-3]) code = ([0-7]) vcm = (\S+) rise_mv = (\S+) fall_mv = (\S+) width_mv = (\S+)$}
    if {![regexp $pattern $line -> level code vcm rise fall width]} {
      fail "$path: garbled line '$line'"
    }
    set tag [vcm_tag [number $vcm "$path vcm"]]
    if {[dict exists $widths $level $code $tag]} {
      fail "$path: HYST $level, code $code, vcm $tag given twice"
    }
    foreach name {rise fall width} {
      dict set widths $level $code $tag $name [number [set $name] "$path HYST $level code $code $name"]
    }
  }
  if {$failures eq ""} {
    fail "$path: no failure count, the testbench did not finish"
  }
  if {$failures != 0} {
    fail "$path: [format %g $failures] ramps without an output edge"
  }
  foreach level [concat 0 $model::levels] {
    foreach code {0 3 7} {
      foreach tag $model::tags {
        if {![dict exists $widths $level $code $tag]} {
          fail "$path: no trip points at HYST $level, code $code, vcm $tag"
        }
      }
    }
  }
  return $widths
}

proc model::vcm_tag {vcm} {
  if {abs($vcm - 0.1) < 1e-6} {
    return low
  }
  if {abs($vcm - 0.35) < 1e-6} {
    return high
  }
  fail "vcm = $vcm V is neither end of the common mode"
}

# RESULTS

# Error of the model against the transistors in percent of the transistors' figure.
proc model::error_pct {model transistors} {
  if {$transistors <= 0} {
    fail "transistor figure $transistors is not positive"
  }
  return [expr {abs($model - $transistors) / $transistors * 100.0}]
}

# Smallest fall in delay from one code to the next, in ps, from delays in ns for codes 0 to 7.
proc model::min_step_ps {delays} {
  if {[llength $delays] != 8} {
    fail "[llength $delays] delays, expected one for each of the eight codes"
  }
  set steps {}
  for {set code 0} {$code < 7} {incr code} {
    lappend steps [expr {([lindex $delays $code] - [lindex $delays $code+1]) * 1000.0}]
  }
  return [worst $steps min]
}

# Ramp times of OUT2 over the full supply for the output stage run, {fall rise} for each code
# in a flat list with the names that the output deck reads. The slope is that of the OUT2
# capacitance under the stage-2 current with OUT1 held 100 mV past the trip.
proc model::out2_ramps {figures vdd} {
  variable codes
  set lines {}
  foreach code $codes {
    foreach {direction name} {rise out2_fall_time fall out2_rise_time} {
      set current [figure $figures i2_${direction}_code${code}_at0.1_ua]
      set capacitance [figure $figures c_out2_${direction}_code${code}_ff]
      positive $current "stage-2 current, $direction, code $code"
      positive $capacitance "OUT2 capacitance, $direction, code $code"
      lappend lines ${name}_code$code [expr {1e-15 * $capacitance * $vdd / (1e-6 * $current)}]
    }
  }
  return $lines
}

# PARAMETERS
# From the figures of the block runs (one dict of all) to the model's parameter dict.
proc model::parameters {figures vdd} {
  variable codes
  variable directions
  variable tags
  variable overdrives

  set parameters [dict create vdd_v $vdd vcm_low_v 0.1 vcm_high_v 0.35 od5_v 0.005 od10_v 0.01]
  dict set parameters idd_pd_ua [figure $figures idd_pd_ua]
  foreach code $codes {
    dict set parameters ib_code${code}_ua [figure $figures ib_code${code}_ua]
    dict set parameters idd_code${code}_ua [figure $figures idd_code${code}_ua]
    set trip2 [figure $figures out1_trip_code${code}_v]
    dict set parameters out1_trip_code${code}_v $trip2
    set inverter [figure $figures inverter_trip_code${code}_v]
    dict set parameters inverter_trip_code${code}_v $inverter
    set rest(rise) [figure $figures out2_high_code${code}_v]
    set rest(fall) [figure $figures out2_low_code${code}_v]
    foreach direction $directions {
      set c_out2 [figure $figures c_out2_${direction}_code${code}_ff]
      positive $c_out2 "OUT2 capacitance, $direction, code $code"
      dict set parameters c_out2_${direction}_code${code}_ff $c_out2
      dict set parameters dv_out2_${direction}_code${code}_v [expr {abs($rest($direction) - $inverter)}]
      dict set parameters t_out_${direction}_code${code}_ns [figure $figures t_out_${direction}_code${code}_ns]

      # Current into OUT2 against OUT1's distance past the trip, rising and positive.
      set previous 0
      foreach offset {0.01 0.02 0.03 0.04 0.05 0.06 0.08 0.1 0.12 0.14 0.17 0.2 0.25} {
        set name i2_${direction}_code${code}_at${offset}_ua
        set current [figure $figures $name]
        if {!($current > $previous)} {
          fail "$name = $current does not rise from $previous"
        }
        dict set parameters $name $current
        set previous $current
      }
    }

    foreach tag $tags {
      set name code${code}_$tag
      set vcm [expr {$tag eq "low" ? 0.1 : 0.35}]
      set trip [figure $figures trip_${name}_v]
      dict set parameters trip_${name}_mv [expr {1000.0 * ($trip - $vcm)}]
      set start(rise) [figure $figures out1_at-0.09_${name}_v]
      set start(fall) [figure $figures out1_at0.09_${name}_v]
      foreach direction $directions {
        set tail ${direction}_$name
        dict set parameters out1_rest_${tail}_v $start($direction)
        set dv_out1 [expr {abs($start($direction) - $trip2)}]

        # C_OUT1 is the capacitance that gives the travel time of the step run from the
        # integral of dV / I at the same overdrive.
        set t1 [figure $figures t1_${tail}_ns]
        set travel [figure $figures travel_${direction}_od0.01_${name}_s_per_f]
        positive $travel "OUT1 travel, $tail"
        set c_out1 [expr {1e-9 * $t1 / $travel * 1e15}]
        positive $c_out1 "OUT1 capacitance, $tail"
        dict set parameters c_out1_${tail}_ff $c_out1

        foreach {od_name od} $overdrives {
          set od_text [expr {$od_name eq "od5" ? "0.005" : "0.01"}]
          set tail ${direction}_${od_name}_$name
          set travel [figure $figures travel_${direction}_od${od_text}_${name}_s_per_f]
          positive $travel "OUT1 travel, $tail"
          dict set parameters i1_${tail}_ua [expr {1e6 * $dv_out1 / $travel}]
          set i1_trip [figure $figures i1_trip_${direction}_od${od_text}_${name}_ua]
          positive $i1_trip "stage-1 current at the trip, $tail"
          dict set parameters i1_trip_${tail}_ua $i1_trip

          set sign [expr {$direction eq "rise" ? 1 : -1}]
          set held_level [figure $figures out1_at[expr {$sign > 0 ? "" : "-"}]${od_text}_${name}_v]
          set held [expr {$sign * ($held_level - $trip2)}]
          positive $held "OUT1 held past the trip, $tail"
          dict set parameters a1_$tail [expr {$held / $od}]
        }
      }
    }
  }
  return [dict merge $parameters [hysteresis_parameters $figures]]
}

# Shifts of the rising (up) and falling (down) trip of each HYST level from the HYST 0 trip of
# the same block run, in mV, at the codes of the block runs and both common-mode ends.
proc model::hysteresis_parameters {figures} {
  variable levels
  variable hysteresis_codes
  variable tags
  set parameters [dict create]
  foreach code $hysteresis_codes {
    foreach tag $tags {
      set name code${code}_$tag
      set trip0 [figure $figures hyst_trip0_${name}_v]
      foreach level $levels {
        set up [figure $figures hyst_up_h${level}_${name}_v]
        set down [figure $figures hyst_down_h${level}_${name}_v]
        if {!($up > $down)} {
          fail "HYST $level, $name: the rising trip $up V is not above the falling trip $down V"
        }
        dict set parameters hyst_rise_h${level}_${name}_mv [expr {1000.0 * ($up - $trip0)}]
        dict set parameters hyst_fall_h${level}_${name}_mv [expr {1000.0 * ($down - $trip0)}]
      }
    }
  }
  return $parameters
}

proc model::positive {value what} {
  if {!($value > 0)} {
    fail "$what is $value, not positive"
  }
}

# Writes the parameter file: comment lines, then one "name value" line each, sorted by name.
proc model::write_parameters {path comments parameters} {
  set channel [open $path w]
  foreach line $comments {
    puts $channel "# $line"
  }
  foreach name [lsort [dict keys $parameters]] {
    puts $channel [format "%s %.6g" $name [dict get $parameters $name]]
  }
  close $channel
}

# Runs body in the caller's scope, and on any error runs cleanup, reports it on stderr and
# exits 1.
proc model::main_guard {cleanup body} {
  if {[catch {uplevel 1 $body} message]} {
    catch {uplevel 1 $cleanup}
    puts stderr "model_bench: $message"
    exit 1
  }
}
