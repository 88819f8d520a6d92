set macro 1
set here [file dirname [info script]]
foreach leaf {thurcmp_core thurcmp_output thurcmp_pdsw} {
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
# (mostly across) and Metal5 (mostly up), and VDD and VSS come down from TopMetal1 straps.
set width 56.0
set height 54.2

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

place xcore thurcmp_core 3.0 3.5
place xpdsw thurcmp_pdsw 40.0 29.45
place xoutput thurcmp_output 40.24 38.4
place xpdib sg13g2_inv_1 46.0 24.0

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
link [list 13.34 [lindex $out1 1] 3] $out1 across

# OUT2 from the core's trunk to the switches, then up over the switches to the output stage
set out2 [at xpdsw OUT2]
link [list 23.6 [lindex $out2 1] 3] $out2 across
link $out2 [at xoutput OUT2] up {41.61 37.4} {46.55 37.4} {46.55 40.02}

# PDI along one track from the core to the right edge, with drops to the switches and the
# PDIB inverter
set y_pdi 30.0
link [list 25.5 $y_pdi 3] [at xpdsw PDI] across [list 41.16 $y_pdi]
m4 41.16 $y_pdi $width $y_pdi

# PBIAS up the channel from the core to the switches and round the output stage to its top
set x_pbias 37.0
set pbias [at xpdsw PBIAS]
link [at xcore PBIAS] $pbias across [list $x_pbias 15.5] [list $x_pbias 36.3] {42.63 36.3}
link $pbias [at xoutput PBIAS] up {42.63 36.3} {45.95 36.3} {45.95 47.07}

# PDIB from the inverter along the channel to the core's foot switch and to the switches
set x_pdib 37.6
set inverter_a [at xpdib A]
set inverter_y [at xpdib Y]
link $inverter_y [at xcore PDIB] across [list $x_pdib [lindex $inverter_y 1]] [list $x_pdib 8.3]
link [list $x_pdib 32.65] [at xpdsw PDIB] across
m5 $x_pdib [lindex $inverter_y 1] $x_pdib 32.65
link [list [lindex $inverter_a 0] $y_pdi] $inverter_a up

# NREF under the output row of the switches and back across the core to the diode
link [at xpdsw NREF] [at xcore NREF] up {41.82 27.0} {8.6 27.0}

# Switches to the output stage: INV round the right of the switches, VINV out to a track of
# its own
link [at xpdsw INV] [at xoutput INV] across {44.75 31.0} {44.75 38.6} {42.89 38.6}
link [at xpdsw VINV] [at xoutput VINV] across {45.35 33.85} {45.35 45.4}

# INPUTS
# INP and INN leave the core on Metal4 at the left edge, INP off its Metal2 wire
set inp [at xcore INP]
set inp [list 4.2 [lindex $inp 1] 2]
up $inp
m4 0 [lindex $inp 1] {*}[lrange $inp 0 1]
set inn [at xcore INN]
up $inn
m4 0 [lindex $inn 1] {*}[lrange $inn 0 1]
