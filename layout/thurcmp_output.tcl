source [file join [file dirname [info script]] draw.tcl]
start thurcmp_output

# The kit's library is read once per session, so that a second script placing its cells finds
# them in memory. Read-only keeps the cells as the kit drew them.
if {[cellname list exists sg13g2_buf_2] eq "0"} {
    set out_readonly [gds readonly]
    gds readonly true
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    gds readonly $out_readonly
}

# Every leaf is sourced into one interpreter, so the coordinates stay local to this procedure.
proc out_draw {} {
    global strap

    # FLOORPLAN
    # A standard-cell row between the VSS rail at 0 and the VDD rail at 3.78: the buffer on the
    # left, the inverter on its right. Mlim sits above the VDD rail in the same well. The
    # inverter is kept close enough for Mup's pSD to overlap the buffer's, because a gap under
    # 0.31 um between them fails pSD.b in the kit's deck, which Magic does not check.
    set x_inv 2.65
    set x_nl [expr {$x_inv + 0.51}]
    set x_out2 3.95
    set x_right 5.3
    set y_vdd 3.78

    # BUFFER
    getcell sg13g2_buf_2 child 0 0 parent 0 0
    identify xbuf

    # RAILS
    # The taps start clear of the buffer's rail contacts, and their diffusion overlaps its rails.
    rect m1 0 -0.22 $x_right 0.22
    rect m1 0 [expr {$y_vdd - 0.22}] $x_right [expr {$y_vdd + 0.22}]
    tap ps 2.45 -0.08 [expr {$x_right - 0.35}] 0.08
    tap ns 2.45 [expr {$y_vdd - 0.08}] [expr {$x_right - 0.35}] [expr {$y_vdd + 0.08}]
    rect nwell -0.24 1.75 $x_right 9.0

    # INVERTER
    # Gates face each other, joined by one strap
    row out_nmos 0.8 0 [list [nmos Mdn 0.5 0.13 1 top OUT2 {INV VSS} $x_inv]]
    row out_pmos 2.7 0 [list [pmos Mup 1 0.13 1 bottom OUT2 {INV nl} $x_inv]]
    straps out_nmos
    straps out_pmos
    bridge out_nmos out_pmos OUT2
    rect m1 [expr {$x_nl - 0.13}] 0 [expr {$x_nl + 0.13}] 0.8

    # CURRENT LIMIT
    # Two 4 um fingers, as the PMOS units of the core, with the sources outside to keep nl
    # small. No dummies, since the limit need only be near Ib.
    row out_limit 6.4 0 [list [pmos Mlim 4 1 2 top PBIAS {VINV nl VINV} [expr {$x_nl - 1.38}]]]
    tracks out_limit {nl 4.8} {VINV 7.0}
    straps out_limit

    # WIRING
    # Wires run 0.07 um past their end vias for the via enclosure.
    foreach y {0.8 2.7} {via 1 $x_inv $y}
    via 1 1.95 1.68 ;# buffer input A
    wire m2 0.26 $x_inv 0.73 $x_inv 2.77
    wire m2 0.26 1.88 1.68 $x_inv 1.68
    via 1 $x_nl 2.7
    wire m2 0.26 $x_nl 2.63 $x_nl 4.8
    # OUT2 leaves between the gate straps to the right, clear of INV in M2
    lassign $strap(out_nmos,OUT2) left right
    wire m1 0.26 [expr {($left + $right) / 2.0}] 1.62 [expr {$x_out2 + 0.07}] 1.62

    # PINS
    stack 1 3 0.4 0 1
    pin VSS m3 0.4 0
    stack 1 3 0.4 $y_vdd 1
    pin VDD m3 0.4 $y_vdd
    stack 1 3 1.105 1.0
    pin OUT m3 1.105 1.0
    stack 2 3 $x_inv 1.68
    pin INV m3 $x_inv 1.68
    stack 1 3 $x_out2 1.62
    pin OUT2 m3 $x_out2 1.62
    set x_vinv [expr {$x_nl + 1.38}]
    stack 2 3 $x_vinv 7.0
    pin VINV m3 $x_vinv 7.0
    pin PBIAS m3 $x_nl [strap_via out_limit PBIAS $x_nl 3]
}
out_draw

finish thurcmp_output
