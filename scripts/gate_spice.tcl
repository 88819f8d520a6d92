#!/usr/bin/env tclsh
# usage: tclsh scripts/gate_spice.tcl NETLIST.v STDCELL.spice OUT.sp

proc fail {message} {
  return -code error -errorcode GATE_SPICE $message
}

proc read_text {path} {
  if {![file isfile $path] || ![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

# CELL PORTS
# Every .subckt line of the kit, continuation lines included, gives the port order of one cell.
proc read_cells {path} {
  set cells [dict create]
  set lines [split [read_text $path] \n]
  set count [llength $lines]
  for {set index 0} {$index < $count} {incr index} {
    set line [lindex $lines $index]
    if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name ports]} {
      continue
    }
    while {$index + 1 < $count && [regexp {^\s*\+(.*)$} [lindex $lines $index+1] -> more]} {
      append ports " $more"
      incr index
    }
    set pins {}
    foreach port $ports {
      if {[string first = $port] >= 0} {
        break
      }
      lappend pins $port
    }
    dict set cells $name $pins
  }
  if {[dict size $cells] == 0} {
    fail "no .subckt found in $path"
  }
  return $cells
}

# LEXER
proc tokenize {text} {
  set tokens {}
  set length [string length $text]
  set position 0
  set line 1
  while {$position < $length} {
    set char [string index $text $position]
    if {$char eq "\n"} {
      incr line
      incr position
    } elseif {[string is space $char]} {
      incr position
    } elseif {[string range $text $position $position+1] eq "//"} {
      set end [string first \n $text $position]
      set position [expr {$end < 0 ? $length : $end}]
    } elseif {[string range $text $position $position+1] eq "/*"} {
      set end [string first */ $text $position+2]
      if {$end < 0} {
        fail "line $line: unterminated comment"
      }
      incr line [regexp -all \n [string range $text $position $end]]
      set position [expr {$end + 2}]
    } elseif {$char eq "\\"} {
      regexp -start $position {\\(\S+)} $text match name
      lappend tokens [list name $name $line]
      incr position [string length $match]
    } elseif {[regexp {\A[A-Za-z_][A-Za-z0-9_$]*} [string range $text $position end] match]} {
      lappend tokens [list word $match $line]
      incr position [string length $match]
    } elseif {[regexp {\A[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+} [string range $text $position end] match]} {
      lappend tokens [list constant $match $line]
      incr position [string length $match]
    } elseif {[regexp {\A[0-9]+} [string range $text $position end] match]} {
      lappend tokens [list number $match $line]
      incr position [string length $match]
    } elseif {[string first $char "().,;:\[\]="] >= 0} {
      lappend tokens [list punct $char $line]
      incr position
    } else {
      fail "line $line: unexpected character '$char'"
    }
  }
  lappend tokens [list end {} $line]
  return $tokens
}

# PARSER
# Only the subset written by Yosys for flat mapped modules is accepted: declarations, plain
# assigns and cell instances with named single-bit connections. Anything else is an error.
namespace eval parse {
  variable tokens
  variable cursor
}

proc parse::peek {} {
  variable tokens
  variable cursor
  return [lindex $tokens $cursor]
}

proc parse::next {} {
  variable cursor
  set token [peek]
  incr cursor
  return $token
}

proc parse::line {} {
  return [lindex [peek] 2]
}

proc parse::expect {value} {
  lassign [next] type text line
  if {$type ne "punct" && $type ne "word" || $text ne $value} {
    fail "line $line: expected '$value', found '$text'"
  }
}

proc parse::accept {value} {
  lassign [peek] type text
  if {($type eq "punct" || $type eq "word") && $text eq $value} {
    next
    return 1
  }
  return 0
}

proc parse::identifier {} {
  lassign [next] type text line
  if {$type ne "word" && $type ne "name"} {
    fail "line $line: expected a name, found '$text'"
  }
  return $text
}

proc parse::number {} {
  lassign [next] type text line
  if {$type ne "number"} {
    fail "line $line: expected a number, found '$text'"
  }
  return [scan $text %d]
}

# Returns {net NAME INDEX} or {constant VALUE}. INDEX is empty for an unindexed name.
proc parse::reference {} {
  lassign [peek] type text line
  if {$type eq "constant"} {
    next
    if {![regexp {^1'[bB]([01])$} $text -> bit]} {
      fail "line $line: constant '$text' is not a single 0 or 1"
    }
    return [list constant $bit]
  }
  set name [identifier]
  set index {}
  if {[accept \[]} {
    set index [number]
    expect \]
  }
  return [list net $name $index]
}

proc parse::module {} {
  expect module
  set design [dict create name [identifier] ports {} nets {} assigns {} cells {}]
  expect (
  if {![accept )]} {
    dict lappend design ports [identifier]
    while {[accept ,]} {
      dict lappend design ports [identifier]
    }
    expect )
  }
  expect \;

  while {![accept endmodule]} {
    set line [line]
    lassign [peek] type keyword
    if {$type eq "word" && $keyword in {input output inout wire}} {
      next
      set range {0 0}
      if {[accept \[]} {
        set msb [number]
        expect :
        set lsb [number]
        expect \]
        set range [list $msb $lsb]
      }
      set names [list [identifier]]
      while {[accept ,]} {
        lappend names [identifier]
      }
      expect \;
      foreach name $names {
        if {[dict exists $design nets $name]} {
          set known [dict get $design nets $name]
          if {[dict get $known range] ne $range} {
            fail "line $line: $name declared again with another width"
          }
        } else {
          dict set design nets $name [dict create range $range direction {}]
        }
        if {$keyword ne "wire"} {
          dict set design nets $name direction $keyword
        }
      }
    } elseif {$type eq "word" && $keyword eq "assign"} {
      next
      set left [reference]
      expect =
      set right [reference]
      expect \;
      dict lappend design assigns [list $left $right $line]
    } elseif {$type eq "word" || $type eq "name"} {
      set cell [identifier]
      set instance [identifier]
      set pins {}
      expect (
      if {![accept )]} {
        while 1 {
          set pin_line [line]
          expect .
          set pin [identifier]
          expect (
          if {[accept )]} {
            fail "line $pin_line: pin $pin of $instance is unconnected"
          }
          set net [reference]
          expect )
          if {[dict exists $pins $pin]} {
            fail "line $pin_line: pin $pin of $instance is connected twice"
          }
          dict set pins $pin $net
          if {![accept ,]} {
            break
          }
        }
        expect )
      }
      expect \;
      dict lappend design cells [list $cell $instance $pins $line]
    } else {
      fail "line $line: cannot parse '$keyword'"
    }
  }

  return $design
}

# Every module of the file becomes one subcircuit, so each name may appear once.
proc parse::modules {text} {
  variable tokens [tokenize $text]
  variable cursor 0

  set designs {}
  set names {}
  while {[lindex [peek] 0] ne "end"} {
    set line [line]
    set design [module]
    set name [dict get $design name]
    if {$name in $names} {
      fail "line $line: module $name is defined twice"
    }
    lappend names $name
    lappend designs $design
  }
  if {[llength $designs] == 0} {
    fail "no module found"
  }
  return $designs
}

# NODE NAMES
# A bus bit becomes the name followed by its index (CODE[1] is CODE1), and every other character
# that SPICE cannot take becomes an underscore.
proc node_name {name index} {
  set node [regsub -all {[^A-Za-z0-9_]} $name _]$index
  return $node
}

proc bit_of {design reference line} {
  lassign $reference kind name index
  if {$kind eq "constant"} {
    return [expr {$name ? "VDD" : "VSS"}]
  }
  if {![dict exists $design nets $name]} {
    fail "line $line: $name is not declared"
  }
  lassign [dict get $design nets $name range] msb lsb
  set wide [expr {$msb != $lsb || $msb != 0}]
  if {$index eq ""} {
    if {$wide} {
      fail "line $line: bus $name connected where one bit is expected"
    }
    return [list $name {}]
  }
  if {$index < min($msb, $lsb) || $index > max($msb, $lsb)} {
    fail "line $line: $name\[$index\] is out of range"
  }
  return [list $name $index]
}

proc bits_of {design name} {
  lassign [dict get $design nets $name range] msb lsb
  if {$msb == $lsb && $msb == 0} {
    return [list [list $name {}]]
  }
  set bits {}
  for {set index [expr {min($msb, $lsb)}]} {$index <= max($msb, $lsb)} {incr index} {
    lappend bits [list $name $index]
  }
  return $bits
}

# WRITER
# Ports follow the order of the kit subcircuits: outputs, then inputs, each sorted by name, with
# the bits of a bus in ascending order. Returns the subcircuit lines and the cell count.
proc subcircuit {design cells spice_path} {
  set top [dict get $design name]
  if {[dict exists $cells $top]} {
    fail "module $top has the name of a kit cell"
  }

  # port bits
  set groups [dict create output {} input {}]
  foreach port [dict get $design ports] {
    if {![dict exists $design nets $port] || [dict get $design nets $port direction] eq ""} {
      fail "module $top: port $port has no direction"
    }
    set direction [dict get $design nets $port direction]
    if {$direction eq "inout"} {
      fail "module $top: inout port $port has no place in the kit port order"
    }
    dict lappend groups $direction $port
  }
  set port_nodes {}
  set is_port [dict create]
  foreach port [concat [lsort [dict get $groups output]] [lsort [dict get $groups input]]] {
    foreach bit [bits_of $design $port] {
      set node [node_name {*}$bit]
      lappend port_nodes $node
      dict set is_port $bit 1
    }
  }

  # assigns merge nets
  set alias [dict create]
  foreach assign [dict get $design assigns] {
    lassign $assign left right line
    set left_bit [bit_of $design $left $line]
    set right_bit [bit_of $design $right $line]
    if {$left_bit in {VDD VSS} || ($right_bit in {VDD VSS} && [dict exists $is_port $left_bit])} {
      fail "line $line: assign to a supply or a constant port cannot be written as a node"
    }
    if {[dict exists $is_port $left_bit] && [dict exists $is_port $right_bit]} {
      fail "line $line: assign shorts two ports, which needs an element in SPICE"
    }
    set from $left_bit
    set to $right_bit
    if {[dict exists $is_port $left_bit]} {
      set from $right_bit
      set to $left_bit
    }
    if {[dict exists $alias $from]} {
      fail "line $line: [join $from {}] is assigned twice"
    }
    dict set alias $from $to
  }
  foreach from [dict keys $alias] {
    set bit $from
    for {set hops 0} {[dict exists $alias $bit]} {incr hops} {
      if {$hops > [dict size $alias]} {
        fail "assigns around [join $from {}] form a loop"
      }
      set bit [dict get $alias $bit]
    }
  }

  # instances
  set lines {}
  set instance_names [dict create]
  set node_owner [dict create]
  set pin_count [dict create]
  foreach port [dict get $design ports] {
    foreach bit [bits_of $design $port] {
      set key [string toupper [node_name {*}$bit]]
      if {$key in {VDD VSS 0} || [dict exists $node_owner $key]} {
        fail "module $top: port node [node_name {*}$bit] is not unique"
      }
      dict set node_owner $key $bit
    }
  }

  foreach cell [dict get $design cells] {
    lassign $cell type instance pins line
    if {![dict exists $cells $type]} {
      fail "line $line: cell $type of $instance is not in [file tail $spice_path]"
    }
    set nodes {}
    set used {}
    foreach port [dict get $cells $type] {
      if {$port eq "VDD" || $port eq "VSS"} {
        if {[dict exists $pins $port]} {
          fail "line $line: supply pin $port of $instance is connected in the netlist"
        }
        lappend nodes $port
        continue
      }
      if {![dict exists $pins $port]} {
        fail "line $line: pin $port of $instance ($type) is unconnected"
      }
      set bit [bit_of $design [dict get $pins $port] $line]
      while {[dict exists $alias $bit]} {
        set bit [dict get $alias $bit]
      }
      if {$bit in {VDD VSS}} {
        set node $bit
      } else {
        set node [node_name {*}$bit]
        set key [string toupper $node]
        if {$key in {VDD VSS 0}} {
          fail "line $line: net $node collides with a supply name"
        }
        if {[dict exists $node_owner $key] && [dict get $node_owner $key] ne $bit} {
          fail "line $line: [join $bit {}] and [join [dict get $node_owner $key] {}] give the same\
                SPICE node $node"
        }
        dict set node_owner $key $bit
        dict incr pin_count $node
      }
      lappend nodes $node
      lappend used $port
    }
    foreach pin [dict keys $pins] {
      if {$pin ni $used} {
        fail "line $line: $type has no pin $pin (instance $instance)"
      }
    }
    set name X[regsub -all {[^A-Za-z0-9_]} $instance _]
    if {[dict exists $instance_names [string toupper $name]]} {
      fail "line $line: instance name $name is not unique"
    }
    dict set instance_names [string toupper $name] 1
    lappend lines "$name [join $nodes] $type"
  }

  # dangling nets
  dict for {node count} $pin_count {
    if {$count < 2 && [lsearch -exact $port_nodes $node] < 0} {
      fail "module $top: net $node reaches only one pin"
    }
  }
  foreach node $port_nodes {
    if {![dict exists $pin_count $node]} {
      fail "module $top: port $node reaches no cell"
    }
  }

  set text [list ".subckt $top [join $port_nodes] VDD VSS" {*}$lines ".ends $top"]
  return [list $text [llength $lines]]
}

proc convert {netlist_path spice_path output_path} {
  set cells [read_cells $spice_path]
  set designs [parse::modules [read_text $netlist_path]]

  set names {}
  set text {}
  set count 0
  foreach design $designs {
    lassign [subcircuit $design $cells $spice_path] lines cell_count
    lappend names [dict get $design name]
    lappend text {*}$lines
    incr count $cell_count
  }

  set channel [open $output_path w]
  puts $channel "* [join $names {, }] gate netlist from [file tail $netlist_path]"
  puts $channel [join $text \n]
  close $channel
  return [list $count [llength $designs]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  if {[llength $argv] != 3} {
    puts stderr "usage: tclsh [info script] NETLIST.v STDCELL.spice OUT.sp"
    exit 2
  }
  if {[catch {convert {*}$argv} result options]} {
    if {[dict get $options -errorcode] ne "GATE_SPICE"} {
      set result "internal error: [dict get $options -errorinfo]"
    }
    puts stderr "gate_spice: $result"
    file delete -force [lindex $argv 2]
    exit 1
  }
  lassign $result count modules
  puts "gate_spice: $count cells in $modules subcircuits written to [lindex $argv 2]"
}
