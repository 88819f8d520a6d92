drc off
snap internal
units microns

# CELLS
# Every cell of the macro is drawn in one Magic session, so that the generated device cells
# are shared. A script run alone writes its own GDS, and one sourced by the macro's script
# leaves the cell in memory.
proc start {cell} {
    set ::cell $cell
    load $cell -silent
    box values 0 0 0 0
}

proc finish {cell} {
    load $cell
    select top cell
    puts "$cell: [box width] x [box height] um"
    drc on
    drc check
    drc catchup
    puts "Magic DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "Magic DRC   $why: [llength $boxes], first at [lrange [lindex $boxes 0] 0 1] um"
    }
    drc off
    if {[info exists ::macro]} return
    file mkdir build/layout
    gds write build/layout/$cell.gds
    quit -noprompt
}

# DEVICES
# A device is placed by the centre of its diffusion. The generator centres the cell on its
# bounding box, which a gate contact on one side only moves 0.095 um off that centre.
# COVERAGE is the percentage of the finger width that the source and drain contacts cover.
if {![info exists unit_cells]} {array set unit_cells {}}
proc device {name model x y w l nf side coverage} {
    global unit_cells
    set top [expr {$side eq "top"}]
    set key [list $model $w $l $nf $top $coverage]
    if {![info exists unit_cells($key)]} {
        set unit_cells($key) [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf \
            topc $top botc [expr {!$top}] conn_gates 0 guard 0 diffcov $coverage \
            viasrc 0 viadrn 0 viagate 0 doports 0]
    }
    set shift [expr {$top ? 0.095 : -0.095}]
    getcell $unit_cells($key) child 0 0 parent $x [expr {$y + $shift}]
    identify $name
}

# WIRES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Manhattan path through the points
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via {number x y} {
    rect via$number [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal FROM up to metal TO at (X, Y). Every metal above M1 gets a pad long enough
# for the minimum area, upright unless FLAT. M1 is the strap or tie that the stack stands on.
proc stack {from to x y {flat 0}} {
    lassign [expr {$flat ? {0.25 0.15} : {0.15 0.25}}] dx dy
    for {set metal [expr {max($from, 2)}]} {$metal <= $to} {incr metal} {
        rect m$metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    for {set metal $from} {$metal < $to} {incr metal} {via $metal $x $y}
}

proc trunk {x y1 y2} {wire m3 0.26 $x $y1 $x $y2}

proc tap {type x1 y1 x2 y2} {
    rect ${type}c $x1 $y1 $x2 $y2
    rect ${type}d [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Every pin is kept by cell, for the macro's script to wire to
proc pin {name layer x y} {
    lappend ::pins($::cell,$name) [list $x $y $layer]
    box values [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name c $layer
    port make
}

# IMPLANTS
# Magic leaves nSD and EXTBlock off rhigh, and EXTBlock off rppd. They come from a read-only
# GDS cell that is copied into every GDS written from this session. BOXES is a list of
# layer, datatype and corners in the cell's own um. Magic sees no layers in that cell, and
# the cell's box in Magic may end short of the implants.
proc implants {cell boxes} {
    set name ${cell}_implants
    set path [file normalize build/layout/$name.gds]
    file mkdir [file dirname $path]
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set text [expr {[string length $name] % 2 ? "$name\0" : $name}]
    set length [expr {4 + [string length $text]}]
    set data [binary format SSS 6 0x0002 600]
    append data [binary format SS 28 0x0102] $stamp [binary format SS $length 0x0206] $text
    append data [binary format SSWW 20 0x0305 0x3E4189374BC6A7EF 0x3944B82FA09B5A53]
    append data [binary format SS 28 0x0502] $stamp [binary format SS $length 0x0606] $text
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [binary format S8 [list 4 0x0800 6 0x0D02 $layer 6 0x0E02 $datatype]] \
            [binary format SSI* 44 0x1003 $points] [binary format SS 4 0x1100]
    }
    append data [binary format SSSS 4 0x0700 4 0x0400]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file

    set readonly [gds readonly]
    gds readonly true
    gds read $path
    gds readonly $readonly
    load $cell
    getcell $name child 0 0 parent 0 0
}

# ROWS
# A row is a list of {name model w l nf side gate nets ?x?}. NETS names the nf + 1 source
# and drain stripes from left to right. With SHARE, neighbours of equal width share a stripe
# of the same net. Other diffusions are 0.3 um apart, or the first stripe is put at X. A
# dummy's gate is "tie": its gate contact is tied to both its stripes. COVERAGE shortens the
# stripes of every device in the row.
proc row {name y share devices {coverage 100}} {
    global stripes pads
    set stripes($name) {}
    set pads($name) {}
    set last_w 0
    set index 0
    foreach entry $devices {
        lassign $entry inst model w l nf side gate nets start
        set pitch [expr {$l + 0.38}]
        if {$start ne ""} {
            set cursor $start
        } elseif {$index > 0 && $share && $w == $last_w && [lindex $stripes($name) end 1] eq [lindex $nets 0]} {
            set stripes($name) [lrange $stripes($name) 0 end-1]
        } elseif {$index > 0} {
            set cursor [expr {$cursor + 0.6}]
        }
        set centre [expr {$cursor + $nf * $pitch / 2.0}]
        device $inst $model $centre $y $w $l $nf $side $coverage
        set edge [expr {$side eq "top" ? $y + $w / 2.0 : $y - $w / 2.0}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set half [expr {($w - 0.14) * $coverage / 200.0 + 0.07}]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes($name) [list [expr {$cursor + $i * $pitch}] [lindex $nets $i] \
                [expr {$y - $half}] [expr {$y + $half}]]
        }
        if {$gate eq "tie"} {
            set right [expr {$cursor + $nf * $pitch}]
            foreach x [list $cursor $right] {
                rect m1 [expr {$x - 0.13}] [expr {$y + ($half - 0.07) * $sign}] [expr {$x + 0.13}] [expr {$edge + 0.30 * $sign}]
            }
            rect m1 $cursor [expr {$edge + 0.14 * $sign}] $right [expr {$edge + 0.30 * $sign}]
        } else {
            for {set i 0} {$i < $nf} {incr i} {
                lappend pads($name) [list [expr {$cursor + ($i + 0.5) * $pitch}] $gate $side $edge]
            }
        }
        set cursor [expr {$cursor + $nf * $pitch}]
        set last_w $w
        incr index
    }
}

# One M2 track for each {net y ?x ...?}, reaching also to the x given, with a via on each
# stripe of the net. Stripes of a track outside their diffusion are run to it in M1.
proc tracks {name args} {
    global stripes track
    foreach spec $args {
        set net [lindex $spec 0]
        set ty [lindex $spec 1]
        set xs [lrange $spec 2 end]
        foreach stripe $stripes($name) {
            lassign $stripe sx snet low high
            if {$snet ne $net} continue
            lappend xs $sx
            if {$ty > $high - 0.22} {rect m1 [expr {$sx - 0.13}] [expr {$high - 0.07}] [expr {$sx + 0.13}] [expr {$ty + 0.15}]}
            if {$ty < $low + 0.22} {rect m1 [expr {$sx - 0.13}] [expr {$ty - 0.15}] [expr {$sx + 0.13}] [expr {$low + 0.07}]}
            via 1 $sx $ty
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        rect m2 $left [expr {$ty - 0.13}] $right [expr {$ty + 0.13}]
        set track($name,$net) $ty
    }
}

# Gate straps in M1, one for each net and side, outside the outermost gate contacts. Gate
# contacts of narrower devices are run out to it, and so are stripes of the strap's own net
# close to it, such as a diode's drain.
proc straps {name} {
    global pads stripes strap
    foreach pad $pads($name) {
        lassign $pad px net side edge
        lappend group($net,$side) [list $px $edge]
    }
    foreach key [array names group] {
        lassign [split $key ,] net side
        set sign [expr {$side eq "top" ? 1 : -1}]
        set xs {}
        set edges {}
        foreach pad $group($key) {
            lappend xs [lindex $pad 0]
            lappend edges [expr {$sign * [lindex $pad 1]}]
        }
        set edge [expr {$sign * [tcl::mathfunc::max {*}$edges]}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.13}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.13}]
        foreach pad $group($key) {
            lassign $pad px pad_edge
            if {$pad_edge != $edge} {
                rect m1 [expr {$px - 0.13}] [expr {$pad_edge + 0.14 * $sign}] [expr {$px + 0.13}] [expr {$edge + 0.14 * $sign}]
            }
        }
        foreach stripe $stripes($name) {
            lassign $stripe sx snet low high
            if {$snet eq $net && $sx > $left - 0.5 && $sx < $right + 0.5} {
                set own [expr {$side eq "top" ? $high : $low}]
                rect m1 [expr {$sx - 0.13}] [expr {$own - 0.07 * $sign}] [expr {$sx + 0.13}] [expr {$edge + 0.14 * $sign}]
                set left [expr {min($left, $sx - 0.13)}]
                set right [expr {max($right, $sx + 0.13)}]
            }
        }
        rect m1 $left [expr {$edge + 0.14 * $sign}] $right [expr {$edge + 0.40 * $sign}]
        set strap($name,$net) [list $left $right [expr {$edge + 0.27 * $sign}]]
    }
}

# Vias from a strap at X up to metal TO, with the strap run out to X when it stops short
proc strap_via {name net x to {flat 0}} {
    global strap
    lassign $strap($name,$net) left right y
    rect m1 [expr {min($left, $x - 0.18)}] [expr {$y - 0.13}] [expr {max($right, $x + 0.18)}] [expr {$y + 0.13}]
    stack 1 $to $x $y $flat
    return $y
}

# Via from a track up to a trunk at X, with the track run out to X
proc track_via {name net x} {
    global track
    set y $track($name,$net)
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    via 2 $x $y
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    return $y
}

# M1 between the facing straps of NET in two rows, over the x both share
proc bridge {lower upper net} {
    global strap
    lassign $strap($lower,$net) left1 right1 y1
    lassign $strap($upper,$net) left2 right2 y2
    rect m1 [expr {max($left1, $left2)}] $y1 [expr {min($right1, $right2)}] $y2
}

proc nmos {name w l nf side gate nets args} {list $name sg13_lv_nmos $w $l $nf $side $gate $nets {*}$args}
proc pmos {name w l nf side gate nets args} {list $name sg13_lv_pmos $w $l $nf $side $gate $nets {*}$args}
