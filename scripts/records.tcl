# Run folders of signoff sim on the records configuration, read back for the record tables.

source [file join [file dirname [info script]] waves.tcl]

namespace eval records {}

proc records::read_text {path} {
  if {![file isfile $path] || ![file readable $path]} {
    waves::fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# RUNS
# Returns the settings of a run deck: process, temp and every .param NAME=VALUE line that
# stands alone. signoff writes the --at values again after the deck, so a later line wins, as
# it does in ngspice. A value that is no plain number (2u, an expression) leaves the name unset.
proc records::run_settings {path} {
  set settings [dict create]
  foreach line [split [read_text $path] \n] {
    if {[regexp {^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\S+)\s*$} $line -> process]} {
      dict set settings process $process
    } elseif {[regexp {^\.temp\s+(\S+)\s*$} $line -> temp]} {
      dict set settings temp [waves::number $temp "$path .temp"]
    } elseif {[regexp {^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
      if {[catch {waves::number $value "$path .param $name"} number]} {
        dict unset settings $name
      } else {
        dict set settings $name $number
      }
    }
  }
  foreach name {process temp vdd} {
    if {![dict exists $settings $name]} {
      waves::fail "$path: no $name"
    }
  }
  return $settings
}

# Returns the value of a setting of a run, failing when the run has none.
proc records::setting {run settings name} {
  if {![dict exists $settings $name]} {
    waves::fail "[file join $run run.sp]: no .param $name"
  }
  return [dict get $settings $name]
}

# Returns the bench of a run folder, which signoff sim names OUT/spec/BENCH/RUN.
proc records::bench {run} {
  set parts [file split $run]
  if {[llength $parts] < 3 || [lindex $parts end-2] ne "spec"} {
    waves::fail "$run is not a run folder of signoff sim"
  }
  return [lindex $parts end-1]
}

# Returns "extracted" when the cells of a run hold the analog path as extracted, else "schematic".
proc records::netlist {run} {
  set text [read_text [file join $run cells.spice]]
  return [expr {[regexp -line {^\* thurcmp_analog, extracted} $text] ? "extracted" : "schematic"}]
}

# Returns every run below folder as a list of {run bench netlist settings}.
proc records::runs {folder} {
  if {![file isdirectory $folder]} {
    waves::fail "no run folder $folder"
  }
  set runs {}
  foreach run [waves::run_folders $folder] {
    lappend runs [list $run [bench $run] [netlist $run] [run_settings [file join $run run.sp]]]
  }
  return $runs
}

# Returns one figure of a run from its run.log or post.log.
proc records::figure {run log name} {
  return [waves::log_figure [file join $run $log] $name]
}

# Returns the text "process, vdd V, temp C" of a run's settings.
proc records::where {settings} {
  return "[dict get $settings process], [format %g [dict get $settings vdd]] V, [format %g [dict get $settings temp]] C"
}

# CORNERS
# Returns the corners of a configuration as a dict of name to {process vdd temp}.
proc records::corners {config} {
  set corners [dict create]
  set block ""
  foreach line [concat [split [read_text $config] \n] {{[end]}}] {
    if {[regexp {^\s*\[} $line]} {
      if {$block eq "corner"} {
        foreach key {name process vdd temp} {
          if {![info exists corner($key)]} {
            waves::fail "$config: a corner has no $key"
          }
        }
        dict set corners $corner(name) [list $corner(process) \
          [waves::number $corner(vdd) "$config corner $corner(name)"] \
          [waves::number $corner(temp) "$config corner $corner(name)"]]
      }
      set block [expr {[regexp {^\s*\[\[corner\]\]} $line] ? "corner" : ""}]
      array unset corner
    } elseif {$block eq "corner" && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
      set corner($key) $value
    }
  }
  return $corners
}

# Returns the corner among names whose process, supply and temperature a run's settings match.
proc records::corner_of {run settings corners names} {
  foreach name $names {
    if {![dict exists $corners $name]} {
      waves::fail "no corner $name in the configuration"
    }
    lassign [dict get $corners $name] process vdd temp
    if {[dict get $settings process] eq $process && abs([dict get $settings vdd] - $vdd) < 1e-9
        && abs([dict get $settings temp] - $temp) < 1e-9} {
      return $name
    }
  }
  waves::fail "$run ran at [where $settings], at none of the corners $names"
}

# DOCUMENT
# Returns text filled to lines of at most width characters, each after prefix, the first after first.
proc records::fill {text {first ""} {prefix ""} {width 78}} {
  set lines {}
  set line $first
  set empty 1
  foreach word [regexp -all -inline {\S+} $text] {
    if {!$empty && [string length "$line $word"] > $width} {
      lappend lines $line
      set line $prefix$word
    } elseif {$empty} {
      append line $word
    } else {
      append line " $word"
    }
    set empty 0
  }
  lappend lines $line
  return "[join $lines \n]\n"
}

# Returns a list-table of rows, the first header_rows of them headers.
proc records::list_table {rows {header_rows 1}} {
  set text ".. list-table::\n   :header-rows: $header_rows\n\n"
  foreach row $rows {
    set first 1
    foreach value $row {
      append text [string trimright "[expr {$first ? "   * - " : "     - "}]$value"] \n
      set first 0
    }
  }
  return "$text\n"
}

proc records::write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# TABLES OF CODES AND COMMON MODES
# Runs a table script whose arguments are FOLDER OUTPUT.rst LABEL CODES VCMS CORNER...: reads
# the runs with NAMESPACE::collect, writes NAMESPACE::document, reports every failure on stderr
# and exits 1 if there was one.
proc records::code_table {namespace script arguments} {
  if {[llength $arguments] < 6} {
    waves::fail "usage: tclsh scripts/$script FOLDER OUTPUT.rst LABEL CODES VCMS CORNER..."
  }
  set names [lassign $arguments folder output label codes vcms]
  set codes [lmap code $codes {format %g [waves::number $code code]}]
  set vcms [lmap vcm $vcms {format %g [waves::number $vcm vcm]}]
  if {[llength $codes] == 0 || [llength $vcms] == 0} {
    waves::fail "no codes or no vcm given"
  }
  set root [file normalize [file join [file dirname [info script]] ..]]
  set corners [corners [file join $root records thurcmp.toml]]
  lassign [${namespace}::collect $folder $corners $names $codes $vcms] cells netlists
  if {[llength $netlists] > 1} {
    waves::fail "$folder holds runs on both the schematic and the extracted analog path"
  }
  lassign [${namespace}::document $cells $netlists $label $names $codes $vcms] text failures
  write_text $output $text
  foreach failure $failures {
    puts stderr "$namespace: $failure"
  }
  if {[llength $failures] > 0} {
    exit 1
  }
}
