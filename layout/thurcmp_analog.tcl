set macro 1
set here [file dirname [info script]]
foreach leaf {thurcmp_core thurcmp_output thurcmp_pdsw thurcmp_seqpower} {
    source [file join $here $leaf.tcl]
}
if {[cellname list exists sg13g2_inv_1] eq "0"} {
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
}
start thurcmp_analog

# PLACEMENT
# The core on the left, the leaves in a column to its right with a channel of vertical Metal5
# tracks between. Everything below Metal4 belongs to the leaves, so the macro wires in Metal4
# (mostly across) and Metal5 (mostly up), and VDD and VSS come down from TopMetal1 straps. The
# core's origin lies right of its hysteresis block, which reaches 46.62 um to its left.
set width 96.62
set height 61.0

proc place {name cell x y} {
    global origin
    getcell $cell child 0 0 parent $x $y
    identify $name
    set origin($name) [list $cell $x $y]
}

# Macro coordinates of a leaf's pin, with its metal
proc at {name net {index 0}} {
    global origin pins
    lassign $origin($name) cell x0 y0
    lassign [lindex $pins($cell,$net) $index] x y layer
    list [expr {$x0 + $x}] [expr {$y0 + $y}] [string index $layer end]
}

# The kit inverter's pins, on Metal1 away from its rails
set pins(sg13g2_inv_1,A) {{0.4675 1.685 m1}}
set pins(sg13g2_inv_1,Y) {{0.97 0.9 m1}}

place xcore thurcmp_core 49.62 3.5
place xpdsw thurcmp_pdsw 86.62 29.45
place xoutput thurcmp_output 86.86 38.4
place xpdib sg13g2_inv_1 92.62 24.0
place xseqpower thurcmp_seqpower 65.25 51.6

# WIRING
proc m4 {x1 y1 x2 y2} {wire m4 0.3 $x1 $y1 $x2 $y2}
proc m5 {x1 y1 x2 y2} {wire m5 0.3 $x1 $y1 $x2 $y2}

# From a pin up to a Metal4 pad
proc up {point} {
    lassign $point x y from
    stack $from 4 $x $y
}

# Metal4 pad to Metal5 pad
proc turn {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 4 $x $y
}

# A path of alternating Metal4 and Metal5 legs from A through the corners to B. The first leg
# is across in Metal4 with HOW "across", up or down in Metal5 with "up". An end with a metal is
# a pin, stacked up to Metal4; one without is a point on another path of the net.
proc link {a b how args} {
    set points [concat [list $a] $args [list $b]]
    set layer [expr {$how eq "across" ? 4 : 5}]
    foreach end [list $a $b] {
        if {[llength $end] == 3} {up $end} else {turn {*}$end}
    }
    if {$layer == 5} {turn {*}[lrange $a 0 1]}
    foreach p [lrange $points 0 end-1] q [lrange $points 1 end] {
        lassign $p x1 y1
        lassign $q x2 y2
        m$layer $x1 $y1 $x2 $y2
        if {$q ne $b || $layer == 5} {turn $x2 $y2}
        set layer [expr {9 - $layer}]
    }
}

# From Metal4 up to a TopMetal1 strap. TopVia1 is 0.42 um with 0.1 um of Metal5 around it.
proc strap_stack {x y} {
    turn $x $y
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# SIGNALS
# OUT1 straight across from the core's trunk to the clamp in the switches, on its own track
set out1 [at xpdsw OUT1]
link [list 59.96 [lindex $out1 1] 3] $out1 across

# OUT2 from the core's trunk to the switches, then up over the switches to the output stage
set out2 [at xpdsw OUT2]
link [list 70.22 [lindex $out2 1] 3] $out2 across
link $out2 [at xoutput OUT2] up {88.23 37.4} {93.17 37.4} {93.17 40.02}

# PDI along one track from the core to the right edge, with drops to the switches and the
# PDIB inverter
set y_pdi 28.4
link [list 72.12 $y_pdi 3] [at xpdsw PDI] across [list 87.78 $y_pdi]
rect m4 87.78 [expr {$y_pdi - 0.15}] $width [expr {$y_pdi + 0.15}]

# PBIAS up the channel from the core to the switches and round the output stage to its top
set x_pbias 83.62
set pbias [at xpdsw PBIAS]
link [at xcore PBIAS] $pbias across [list $x_pbias 15.5] [list $x_pbias 36.3] {89.25 36.3}
link $pbias [at xoutput PBIAS] up {89.25 36.3} {92.57 36.3} {92.57 47.07}

# PDIB from the inverter along the channel to the core's foot switch and to the switches
set x_pdib 84.22
set inverter_a [at xpdib A]
set inverter_y [at xpdib Y]
link $inverter_y [at xcore PDIB] across [list $x_pdib [lindex $inverter_y 1]] [list $x_pdib 8.3]
link [list $x_pdib 32.65] [at xpdsw PDIB] across
m5 $x_pdib [lindex $inverter_y 1] $x_pdib 32.65
link [list [lindex $inverter_a 0] $y_pdi] $inverter_a up

# NREF under the output row of the switches and back across the core to the diode
link [at xpdsw NREF] [at xcore NREF] up {88.44 27.0} {55.22 27.0}

# Switches to the output stage: INV round the right of the switches, VINV out to a track of
# its own
link [at xpdsw INV] [at xoutput INV] across {91.37 31.0} {91.37 38.6} {89.51 38.6}
link [at xpdsw VINV] [at xoutput VINV] across {91.97 33.85} {91.97 45.4}

# INPUTS
# INP and INN leave the core on Metal4 at its left edge, which is the macro's
foreach net {INP INN} {
    lassign [at xcore $net] x y
    rect m4 0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# CONTROL
# HOLD, the output and the sequencer's pins leave at the right edge for the sequencer
proc to_right {point} {
    global width
    lassign $point x y
    up $point
    rect m4 $x [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
to_right [at xpdsw HOLD]
to_right [at xoutput OUT]
to_right [at xseqpower PD]
to_right [at xseqpower VDDC]
set ready [at xseqpower READY]
set x_ready [lindex $ready 0]
link $ready [list $x_ready 58.4] up
to_right [list $x_ready 58.4 4]

# IREF straight down to the bottom edge
set iref [at xpdsw IREF]
up $iref
turn {*}[lrange $iref 0 1]
rect m5 89.1 0 89.4 [lindex $iref 1]

# The code and hysteresis pins run on down in Metal3
foreach net {HYST0 HYST1 CODE0 CODE1 CODE2} {
    lassign [at xcore $net] x y
    rect m3 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y
}

# KIT INVERTER TIES
# The rails run on to the right over a substrate tie and a well tie, as in a row of cells
rect m1 92.62 23.78 95.02 24.22
rect m1 92.62 27.56 95.02 28.0
tap ps 94.37 23.92 94.77 24.08
tap ns 94.37 27.7 94.77 27.86
rect nwell 94.06 25.9 95.12 28.3

# SUBSTRATE RING
set ring 1.0
foreach {x1 y1 x2 y2} [list $ring $ring [expr {$width - $ring}] [expr {$ring + 0.16}] \
    $ring [expr {$height - $ring - 0.16}] [expr {$width - $ring}] [expr {$height - $ring}] \
    $ring $ring [expr {$ring + 0.16}] [expr {$height - $ring}] \
    [expr {$width - $ring - 0.16}] $ring [expr {$width - $ring}] [expr {$height - $ring}]] {
    tap ps $x1 $y1 $x2 $y2
}

# POWER
# VSS on two TopMetal1 straps and VDD on two, over the whole height, so that a grid above
# reaches them. Each leaf's supply pin is stacked up to its strap where Metal5 is free.
set vss_straps {50.12 80.12}
set vdd_straps {72.72 90.82}
foreach x [concat $vss_straps $vdd_straps] {
    rect m6 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $height
}
set y_ring [expr {$ring + 0.08}]
foreach x $vss_straps {
    foreach y [list $y_ring [expr {$height - $y_ring}]] {
        stack 1 4 $x $y 1
        strap_stack $x $y
    }
}

proc supply {point x} {
    lassign $point x0 y
    if {[llength $point] == 3} {up $point}
    if {$x != $x0} {m4 $x0 $y $x $y}
    strap_stack $x $y
}
supply [list 50.12 5.5 3] 50.12
supply [lrange [at xcore VDD] 0 1] 72.72
# The two VDD straps are joined inside the macro too, along the top of the core
wire m4 1.0 72.72 50.2 90.82 50.2
strap_stack 90.82 50.2
supply [at xseqpower VSS 1] 80.12
supply [at xseqpower VDD] 91.02
supply [at xpdsw VSS] 80.12
supply [at xpdsw VDD 1] 90.62
supply [at xoutput VSS] 80.12
supply [at xoutput VDD] 90.62
stack 1 4 93.02 24.0 1
supply {93.02 24.0} 80.12
stack 1 4 94.57 27.78 1
supply {94.57 27.78} 90.62

# PINS
# Every port on the edge, on the metal of its wire
proc edge_pin {name layer x y {use signal} {class input}} {
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
    port use $use
    port class $class
}
foreach {name y} {INP 28.545 INN 29.405} {edge_pin $name m4 0.1 $y}
foreach net {HYST0 HYST1 CODE0 CODE1 CODE2} {edge_pin $net m3 [lindex [at xcore $net] 0] 0.1}
edge_pin IREF m5 89.25 0.1 signal inout
foreach {name y class} {PDI 28.4 input HOLD 32.15 input OUT 39.4 output PD 55.6 input
    READY 58.4 inout VDDC 59.17 inout} {
    edge_pin $name m4 [expr {$width - 0.1}] $y signal $class
}
# A supply label covers its whole strap, since Magic's LEF writer otherwise ends the pin at
# the first TopVia1 on either side of the label.
proc strap_pin {name x use} {
    global height
    box values [expr {$x - 1.0}]um 0um [expr {$x + 1.0}]um ${height}um
    label $name c m6
    port make
    port use $use
    port class inout
}
foreach x $vss_straps {strap_pin VSS $x ground}
foreach x $vdd_straps {strap_pin VDD $x power}

# OUTPUT
box values 0 0 ${width}um ${height}um
property FIXED_BBOX [box values]
finish thurcmp_analog
file mkdir build/layout
gds write build/layout/thurcmp_analog.gds
lef write build/layout/thurcmp_analog.lef -hide
if {![info exists ::keep]} {quit -noprompt}
