#!/usr/bin/env tclsh
# usage: tclsh scripts/corner_run.tcl DECK FOLDER process=P vdd=V temp=T [res=R cap=C hbt=H]
#          [post=COMMAND] [NAME=VALUE ...]
# For processes that the configuration has no corner for (sf, fs). The header follows the one
# that signoff writes for its own corners.

namespace eval corner {
  variable root [file normalize [file join [file dirname [info script]] ..]]
  variable processes {tt ss ff sf fs}
  variable passives {typ wcs bcs}
  variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc corner::fail {message} {
  return -code error -errorcode CORNER $message
}

proc corner::read_text {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc corner::write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# SETTINGS
# Returns a dict of the NAME=VALUE arguments with the corner filled in. Passives and diodes
# follow the process as the configuration's corners set them: wcs at ss, bcs at ff, else typ.
proc corner::settings {arguments} {
  variable processes
  variable passives
  variable number_pattern
  set settings [dict create]
  foreach argument $arguments {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $argument -> name value]} {
      fail "argument '$argument' is not NAME=VALUE"
    }
    if {[dict exists $settings $name]} {
      fail "$name is given twice"
    }
    dict set settings $name $value
  }
  foreach name {process vdd temp} {
    if {![dict exists $settings $name]} {
      fail "$name is missing"
    }
  }
  set process [dict get $settings process]
  if {$process ni $processes} {
    fail "unknown process '$process', expected one of $processes"
  }
  set passive [dict get {tt typ ss wcs ff bcs sf typ fs typ} $process]
  foreach name {res cap hbt} {
    if {![dict exists $settings $name]} {
      dict set settings $name $passive
    }
    if {[dict get $settings $name] ni $passives} {
      fail "unknown $name corner '[dict get $settings $name]', expected one of $passives"
    }
  }
  dict set settings dio [dict get {tt tt ss ss ff ff sf tt fs tt} $process]
  dict for {name value} $settings {
    if {$name in {process res cap hbt dio post}} {
      continue
    }
    if {![regexp $number_pattern $value]} {
      fail "$name = '$value' is not a number"
    }
  }
  if {[dict get $settings vdd] <= 0} {
    fail "vdd = [dict get $settings vdd] is not a positive supply"
  }
  return $settings
}

# Returns the value text of key in table section of the configuration, or nothing.
proc corner::config_value {config section key} {
  set current ""
  foreach line [split [read_text $config] \n] {
    if {[regexp {^\s*\[+([^]]+)\]+\s*$} $line -> current]} {
      continue
    }
    if {$current eq $section && [regexp "^\\s*$key\\s*=\\s*(.*\\S)\\s*\$" $line -> value]} {
      return $value
    }
  }
  return ""
}

# DECK
proc corner::deck {deck settings kit cells config} {
  variable root
  set lines [split [read_text $deck] \n]
  set title [string trim [lindex $lines 0]]
  if {![string match {\**} $title]} {
    fail "$deck: the first line is not a title comment"
  }
  set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

  set process [dict get $settings process]
  set models [file join $kit libs.tech ngspice models]
  set text "$title, at $process, [dict get $settings vdd] V, [dict get $settings temp] C"
  append text ", res [dict get $settings res], cap [dict get $settings cap], hbt [dict get $settings hbt]\n"
  append text ".lib [file join $models cornerMOSlv.lib] mos_$process\n"
  append text ".lib [file join $models cornerMOShv.lib] mos_$process\n"
  append text ".lib [file join $models cornerRES.lib] res_[dict get $settings res]\n"
  append text ".lib [file join $models cornerCAP.lib] cap_[dict get $settings cap]\n"
  append text ".lib [file join $models cornerHBT.lib] hbt_[dict get $settings hbt]\n"
  append text ".lib [file join $models cornerDIO.lib] dio_[dict get $settings dio]\n"
  append text ".option seed=1 [string trim [config_value $config spice options] {"}]\n"
  append text ".temp [dict get $settings temp]\n"
  dict for {name value} $settings {
    if {$name ni {process res cap hbt dio temp post}} {
      append text ".param $name=$value\n"
    }
  }
  foreach cell $cells {
    append text ".include $cell\n"
  }
  append text $body
  return $text
}

# RUN
proc corner::run {folder post settings} {
  variable root
  set log [file join $folder run.log]
  set here [pwd]
  cd $folder
  set status [catch {exec ngspice -b run.sp > $log 2>@1} message]
  cd $here
  if {$status} {
    fail "ngspice failed in $folder: $message"
  }
  foreach line [split [read_text $log] \n] {
    if {[regexp -nocase {^\s*error\b|simulation\(s\) aborted|timestep too small} $line]} {
      fail "$log: [string trim $line]"
    }
  }
  if {$post eq ""} {
    return
  }

  # The post script sees the settings as signoff would give them.
  set saved [array get ::env SIGNOFF_*]
  set ::env(SIGNOFF_DIR) [file normalize $folder]
  set ::env(SIGNOFF_PROCESS) [dict get $settings process]
  set ::env(SIGNOFF_CORNER) [dict get $settings process]
  set ::env(SIGNOFF_SEED) 1
  dict for {name value} $settings {
    if {$name ni {process res cap hbt dio post}} {
      set ::env(SIGNOFF_[string toupper $name]) $value
    }
  }
  cd $root
  set status [catch {exec bash -e -o pipefail -c $post > [file join $folder post.log] 2>@1} message]
  cd $here
  foreach name [array names ::env SIGNOFF_*] {
    unset ::env($name)
  }
  array set ::env $saved
  if {$status} {
    fail "post script failed in $folder: $message"
  }
}

proc corner::main {arguments} {
  variable root
  if {[llength $arguments] < 2} {
    fail "usage: tclsh scripts/corner_run.tcl DECK FOLDER process=P vdd=V temp=T \[NAME=VALUE ...\]"
  }
  lassign $arguments deck folder
  set folder [file normalize $folder]
  set settings [settings [lrange $arguments 2 end]]
  set post [expr {[dict exists $settings post] ? [dict get $settings post] : ""}]

  set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
  set kit [file join $pdk_root ihp-sg13g2]
  set spiceinit [file join $kit libs.tech ngspice .spiceinit]

  # CELLS
  # The kit's standard cells, the leaf cells of the configuration and the sequencer gate
  # netlist, as make builds them.
  set config [file join $root signoff thurcmp.toml]
  set leaves [regexp -all -inline {[A-Za-z0-9_]+} [config_value $config library cells]]
  if {[llength $leaves] == 0} {
    fail "$config lists no leaf cells"
  }
  set cells [list [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]]
  foreach leaf $leaves {
    lappend cells [file join $root build netlist $leaf.spice]
  }
  lappend cells [file join $root build logic thurcmp_seq.sp]
  foreach cell $cells {
    read_text $cell
  }
  set text [deck $deck $settings $kit $cells $config]

  file delete -force $folder
  file mkdir $folder
  write_text [file join $folder run.sp] $text

  # The kit's start-up file finds its models through PDK_ROOT and PDK. Progress lines are
  # turned off, since a long transient would fill the log with them.
  write_text [file join $folder .spiceinit] "[read_text $spiceinit]\nset num_threads=1\nset numdgt=10\nset norefvalue\n"
  set ::env(PDK_ROOT) $pdk_root
  set ::env(PDK) ihp-sg13g2
  run $folder $post $settings
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[catch {corner::main $argv} message]} {
    puts stderr "corner_run: $message"
    exit 1
  }
}
