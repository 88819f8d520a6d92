# FLOORPLAN
# Drawn into thurcmp_core by the core's script, left of the core's own devices and in the
# core's coordinates. The replica pair and its clamps stand in the input pair's well and the
# steering switches in the stage-1 clamp row, so the core's script draws those. The two
# resistor strings stand upright next to the core, with the tap switches in a column
# between them and the core. The rest stands in rows left of the strings: the output arrays
# at the bottom, the replica load and the amplifier, the logic with its channel, the three
# reference copies and the PMOS mirror on top. Long nets cross in Metal4, rows are joined by
# vertical Metal3 lanes.
set hyst_left -45.0
set hyst_lane_vss -45.5
set hyst_lane_gf -46.1
set hyst_lane_hd -21.4
set hyst_lane_ho -20.8
set hyst_lane_x -22.6
set hyst_lane_nb -23.2

# Exits into the core, in Metal2 unless noted
set y_exit_to_out1 15.4 ;# Metal4
set y_exit_to_d1 12.2 ;# Metal4
set y_exit_ho 13.8
set y_exit_hd 14.6
set y_exit_en 21.4 ;# Metal4
set y_exit_nb 22.15
set y_exit_x 22.65
array set y_exit_gate {p_hi 24.2 p_lo 24.7 n_lo 25.2 n_hi 25.7}

# Metal4 crossings
set y_m4_hyst0 0.5
set y_m4_hyst1 1.2
set y_m4_nref 3.0
set y_m4_s1 30.8
set y_m4_s2 31.5
set y_m4_s3 32.2
set y_m4_pbias 37.2
set y_m4_pdi 37.9
set y_m4_dec 38.6

proc hyst_m4 {x1 y x2} {wire m4 0.3 $x1 $y $x2 $y}

# Lanes as wide as the via pads, so that pads close along a lane leave no notch
proc lane {x y1 y2} {wire m3 0.3 $x $y1 $x $y2}

# Vias from M1 up to TO at a point that has no M1 yet
proc hyst_drop {x y to} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    stack 1 $to $x $y
}

# Via2 from a lane onto a Metal2 wire at (X, Y), with the pads the rules ask for
proc hyst_tap2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    via 2 $x $y
    rect m3 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
}

# Via3 from a lane onto a Metal4 wire at (X, Y)
proc hyst_tap3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via 3 $x $y
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# RESISTOR STRINGS
# Eight rppd segments a string, each its PCell at full length, upright and in one pitch, the P
# string on the left. The segments are joined in turn at the top and the bottom, so the taps
# alternate: top p_top, p_up2, INP, p_dn2, p_bot; bottom p7, p_up1, p_dn1, p2. The top ends
# stay below the wires of INP and INN that pass over the block, so the strings hang from there.
set y_string 25.1
set string_length 42
set string_pitch 0.86
set x_string_right -6.8
set y_string_top [expr {$y_string + $string_length / 2.0 + 0.28}]
set y_string_bottom [expr {$y_string - $string_length / 2.0 - 0.28}]
proc string_x {index} {expr {$::x_string_right - (15 - $index) * $::string_pitch}}

set resistor [magic::gencell_makecell sg13g2::rppd w 0.5 l $string_length m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
foreach {base prefix} {0 p 8 n} {
    for {set i 0} {$i < 8} {incr i} {
        set x [string_x [expr {$base + $i}]]
        getcell $resistor child 0 0 parent $x $y_string
        identify R${prefix}[expr {8 - $i}]
        foreach y [list $y_string_top $y_string_bottom] {
            rect m1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
        }
    }
    foreach {first y} [list 1 $y_string_top 3 $y_string_top 5 $y_string_top \
        0 $y_string_bottom 2 $y_string_bottom 4 $y_string_bottom 6 $y_string_bottom] {
        set x1 [string_x [expr {$base + $first}]]
        set x2 [string_x [expr {$base + $first + 1}]]
        rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
    }
}
set x_implant_left [expr {[string_x 0] - 0.43}]
set x_implant_right [expr {[string_x 15] + 0.43}]

# A tap at string column INDEX, down or up in M1 to its Metal2 wire at Y, which runs from X1
# to X2
proc string_tap {index end y x1 x2} {
    set x [string_x $index]
    set y_end [expr {$end eq "top" ? $::y_string_top : $::y_string_bottom}]
    rect m1 [expr {$x - 0.13}] [expr {min($y, $y_end) - 0.15}] [expr {$x + 0.13}] [expr {max($y, $y_end) + 0.15}]
    via 1 $x $y
    rect m2 [expr {min($x, $x1, $x2) - 0.2}] [expr {$y - 0.13}] [expr {max($x, $x1, $x2) + 0.2}] [expr {$y + 0.13}]
}

# TAP SWITCHES
# One row for each gate, s1 at the bottom for the bottom taps and s2, s3 at the top. In every
# row the drains of p_hi, p_lo, n_hi and n_lo stand at the same x, where a Metal3 lane joins
# them and runs on to the replica's gates.
array set x_switch {p_hi -5.45 p_lo -3.95 n_hi -2.45 n_lo -0.95}
set y_switch1 4.0
set y_switch2 39.0
set y_switch3 41.0

row hyst_s1 $y_switch1 0 [list \
    [nmos hyst_Mq1 0.5 0.13 1 top s1 {p_up1 p_hi} [expr {$x_switch(p_hi) - 0.51}]] \
    [nmos hyst_Mq4 0.5 0.13 1 top s1 {p_dn1 p_lo} [expr {$x_switch(p_lo) - 0.51}]] \
    [nmos hyst_Mq7 0.5 0.13 1 top s1 {n_up1 n_hi} [expr {$x_switch(n_hi) - 0.51}]] \
    [nmos hyst_Mq10 0.5 0.13 1 top s1 {n_dn1 n_lo} [expr {$x_switch(n_lo) - 0.51}]]]
row hyst_s2 $y_switch2 0 [list \
    [nmos hyst_Mq2 0.5 0.13 1 bottom s2 {p_hi p_up2} $x_switch(p_hi)] \
    [nmos hyst_Mq5 0.5 0.13 1 bottom s2 {p_lo p_dn2} $x_switch(p_lo)] \
    [nmos hyst_Mq8 0.5 0.13 1 bottom s2 {n_hi n_up2} $x_switch(n_hi)] \
    [nmos hyst_Mq11 0.5 0.13 1 bottom s2 {n_lo n_dn2} $x_switch(n_lo)]]
row hyst_s3 $y_switch3 0 [list \
    [nmos hyst_Mq3 0.5 0.13 1 bottom s3 {p_top p_hi} [expr {$x_switch(p_hi) - 0.51}]] \
    [nmos hyst_Mq6 0.5 0.13 1 bottom s3 {p_bot p_lo} [expr {$x_switch(p_lo) - 0.51}]] \
    [nmos hyst_Mq9 0.5 0.13 1 bottom s3 {n_top n_hi} [expr {$x_switch(n_hi) - 0.51}]] \
    [nmos hyst_Mq12 0.5 0.13 1 bottom s3 {n_bot n_lo} [expr {$x_switch(n_lo) - 0.51}]]]
foreach name {hyst_s1 hyst_s2 hyst_s3} {straps $name}

# Bottom taps: the s1 sources run down to the wires from the strings
array set y_bottom_tap {p_up1 1.3 p_dn1 1.78 n_up1 2.26 n_dn1 2.74}
tracks hyst_s1 [list p_up1 1.3 [string_x 2]] [list p_dn1 1.78 [string_x 4]] \
    [list n_up1 2.26 [string_x 10]] [list n_dn1 2.74 [string_x 12]]
foreach {net index} {p_up1 2 p_dn1 4 n_up1 10 n_dn1 12} {
    string_tap $index bottom $y_bottom_tap($net) [string_x $index] [string_x $index]
}

# Top taps: the s3 sources run up to the wires from the strings, the s2 sources climb in
# Metal3 beside their drains. The wires of the string ends run on left to the mirror and the
# reference copies.
array set y_top_tap {p_top 45.6 p_up2 45.12 p_dn2 44.64 p_bot 44.16 n_top 43.68 n_up2 43.2
    n_dn2 42.72 n_bot 42.24}
set x_copies -32.0
tracks hyst_s3 [list p_top $y_top_tap(p_top) $x_copies] [list p_bot $y_top_tap(p_bot) $x_copies] \
    [list n_top $y_top_tap(n_top) $x_copies] [list n_bot $y_top_tap(n_bot) $x_copies]
foreach {net index} {p_top 0 p_bot 7 n_top 8 n_bot 15} {
    string_tap $index top $y_top_tap($net) [string_x $index] [string_x $index]
}
foreach {net index drain} {p_up2 1 p_hi p_dn2 5 p_lo n_up2 9 n_hi n_dn2 13 n_lo} {
    set x [expr {$x_switch($drain) + 0.51}]
    string_tap $index top $y_top_tap($net) $x $x
    stack 1 3 $x $y_switch2
    lane $x $y_switch2 $y_top_tap($net)
    hyst_tap2 $x $y_top_tap($net)
}

# Drains down the lanes to the replica's gate wires
foreach net {p_hi p_lo n_hi n_lo} {
    set x $x_switch($net)
    foreach y [list $y_switch1 $y_switch2 $y_switch3] {stack 1 3 $x $y}
    lane $x $y_switch1 $y_switch3
    hyst_tap2 $x $y_exit_gate($net)
}

# OUTPUT ARRAYS
# Mhd (15 fingers), Mho (12) and Mf (1), all 1u/4u on gf, interdigitated in six rows: A is a
# two-finger unit of Mhd, B of Mho, h one finger of Mhd and f is Mf, which stands in the
# middle row between units of Mhd. VSS runs in a Metal1 rail under each row.
proc array_place {name kind} {
    global array_count
    incr array_count($kind)
    set n $array_count($kind)
    switch $kind {
        A {nmos hyst_Mhd_$n 1 4 2 top gf {VSS hd VSS}}
        B {nmos hyst_Mho_$n 1 4 2 top gf {VSS ho VSS}}
        h {nmos hyst_Mhd_single_$n 1 4 1 top gf {VSS hd}}
        f {nmos hyst_Mf 1 4 1 top gf {VSS x}}
    }
}
array set array_count {A 0 B 0 h 0 f 0}
set array_rows {{B A} {B B h} {A f A} {B B h} {A A h} {A B}}
set index 0
foreach pattern $array_rows {
    incr index
    set y [expr {1.4 + 2.1 * ($index - 1)}]
    set devices {}
    foreach kind $pattern {lappend devices [array_place hyst_array$index $kind]}
    lset devices 0 end+1 $hyst_left
    row hyst_array$index $y 1 $devices
    set specs [list [list hd [expr {$y - 0.25}] $hyst_lane_hd]]
    if {"B" in $pattern} {lappend specs [list ho [expr {$y + 0.25}] $hyst_lane_ho]}
    if {"f" in $pattern} {lappend specs [list x [expr {$y + 0.25}] $hyst_lane_x]}
    tracks hyst_array$index {*}$specs
    straps hyst_array$index
    set y_rail [expr {$y - 0.85}]
    set right $hyst_left
    foreach stripe $stripes(hyst_array$index) {
        lassign $stripe sx net low
        set right [expr {max($right, $sx)}]
        if {$net eq "VSS"} {rect m1 [expr {$sx - 0.13}] [expr {$y_rail - 0.13}] [expr {$sx + 0.13}] [expr {$low + 0.07}]}
    }
    rect m1 [expr {$hyst_lane_vss - 0.2}] [expr {$y_rail - 0.13}] [expr {$right + 0.13}] [expr {$y_rail + 0.13}]
    stack 1 3 $hyst_lane_vss $y_rail
    strap_via hyst_array$index gf $hyst_lane_gf 3
    foreach net {hd ho x} {
        if {[info exists track(hyst_array$index,$net)]} {track_via hyst_array$index $net [set hyst_lane_$net]}
    }
}

# REPLICA LOAD AND AMPLIFIER LOAD
# Mlb (diode) and Mlb2 as one pair, Mola (diode) and Molb as the other, sources shared
set y_load 14.4
row hyst_load $y_load 1 [list \
    [nmos hyst_Molb 1 4 1 top oa {gf VSS} $hyst_left] \
    [nmos hyst_Mola 1 4 1 top oa {VSS oa}] \
    [nmos hyst_Mlb 1 2 1 top nb {nb VSS}] \
    [nmos hyst_Mlb2 1 2 1 top nb {VSS x}]]
set x_lane_oa [expr {$hyst_left + 2 * 4.38 + 0.3}]
tracks hyst_load [list gf [expr {$y_load - 0.25}] $hyst_lane_gf] [list oa [expr {$y_load + 0.25}] $x_lane_oa] \
    [list nb [expr {$y_load - 0.25}] $hyst_lane_nb] [list x [expr {$y_load + 0.25}] $hyst_lane_x]
straps hyst_load
set y_rail [expr {$y_load - 0.85}]
foreach stripe $stripes(hyst_load) {
    lassign $stripe sx net low
    if {$net eq "VSS"} {rect m1 [expr {$sx - 0.13}] [expr {$y_rail - 0.13}] [expr {$sx + 0.13}] [expr {$low + 0.07}]}
}
rect m1 [expr {$hyst_lane_vss - 0.2}] [expr {$y_rail - 0.13}] [expr {$hyst_left + 11.9}] [expr {$y_rail + 0.13}]
stack 1 3 $hyst_lane_vss $y_rail
track_via hyst_load gf $hyst_lane_gf
track_via hyst_load oa $x_lane_oa
strap_via hyst_load oa $x_lane_oa 3 1
track_via hyst_load nb $hyst_lane_nb
set y [strap_via hyst_load nb $hyst_lane_nb 2 1]
via 2 $hyst_lane_nb $y
rect m3 [expr {$hyst_lane_nb - 0.15}] [expr {$y - 0.25}] [expr {$hyst_lane_nb + 0.15}] [expr {$y + 0.25}]
track_via hyst_load x $hyst_lane_x

# Amplifier pair in its own well, tied to its tail ot
set y_amp 17.3
row hyst_amp $y_amp 1 [list \
    [pmos hyst_Moa 2 1 1 bottom x {oa ot} -34.0] \
    [pmos hyst_Mob 2 1 1 top nb {ot gf}]]
set x_amp_tie -30.4
lappend stripes(hyst_amp) [list $x_amp_tie ot [expr {$y_amp - 0.8}] [expr {$y_amp + 0.8}]]
tap ns [expr {$x_amp_tie - 0.08}] [expr {$y_amp - 0.8}] [expr {$x_amp_tie + 0.08}] [expr {$y_amp + 0.8}]
rect nwell -34.6 [expr {$y_amp - 1.35}] -29.9 [expr {$y_amp + 1.35}]
set x_lane_ot [expr {$hyst_left + 3.0}]
tracks hyst_amp [list oa [expr {$y_amp + 0.5}] $x_lane_oa] [list ot $y_amp $x_lane_ot] \
    [list gf [expr {$y_amp - 0.5}] $hyst_lane_gf]
straps hyst_amp
track_via hyst_amp oa $x_lane_oa
track_via hyst_amp gf $hyst_lane_gf
track_via hyst_amp ot $x_lane_ot
strap_via hyst_amp x $hyst_lane_x 3
strap_via hyst_amp nb $hyst_lane_nb 3

lane $x_lane_oa [expr {$y_load + 0.25}] [expr {$y_amp + 0.5}]

# LOGIC
# Standard-cell style: the NMOS row below with its gates up, the PMOS row above with its gates
# down, each gate's fingers over each other and their gates bridged in M1 across a channel of
# Metal2 buses, one for each input. Outputs join their NMOS and PMOS drains in a Metal3 lane.
# Mpc's en gate and the amplifier's Mos1, Mos2 and Mot sit at the left end.
set y_logic_n 21.0
set y_logic_p 27.9
set y_logic_n_track 20.3
set y_logic_p_track 29.2
set y_logic_n_tie 19.1
set y_logic_p_tie 30.4

set logic_n {}
set logic_p {}
set cursor $hyst_left
proc logic_gate {width n p} {
    global cursor logic_n logic_p
    foreach {list devices} [list logic_n $n logic_p $p] {
        foreach device $devices {
            lassign $device kind name w l nf gate nets offset
            set entry [$kind $name $w $l $nf [expr {$kind eq "nmos" ? "top" : "bottom"}] $gate $nets]
            if {$offset ne ""} {lappend entry [expr {$cursor + $offset}]}
            lappend $list $entry
        }
    }
    set cursor [expr {$cursor + $width + 0.6}]
}
proc logic_nmos {name gate nets {offset ""} {w 0.5} {l 0.13}} {list nmos $name $w $l 1 $gate $nets $offset}
proc logic_pmos {name gate nets {offset ""} {w 2} {l 0.13}} {list pmos $name $w $l 1 $gate $nets $offset}

logic_gate 3.0 [list [logic_nmos hyst_Mgc enb {gf VSS} 0.51]] \
    [list [logic_pmos hyst_Mos1 PDI {VDD os} 0 1] [logic_pmos hyst_Mos2 enb {os on} "" 1] [logic_pmos hyst_Mot PBIAS {on ot} 1.62 0.5 1]]
set x_h0b $cursor
logic_gate 1.02 [list [logic_nmos hyst_Mi0n HYST_Q0 {h0b VSS} 0] [logic_nmos hyst_Mi1n HYST_Q1 {VSS h1b}]] \
    [list [logic_pmos hyst_Mi0p HYST_Q0 {h0b VDD} 0 1] [logic_pmos hyst_Mi1p HYST_Q1 {VDD h1b} "" 1]]
set x_off $cursor
logic_gate 1.02 [list [logic_nmos hyst_Mo4 HYST_Q1 {off VSS} 0] [logic_nmos hyst_Mo3 HYST_Q0 {VSS off}]] \
    [list [logic_pmos hyst_Mo2 HYST_Q1 {off o1} 0] [logic_pmos hyst_Mo1 HYST_Q0 {o1 VDD}]]
set x_en $cursor
logic_gate 1.02 [list [logic_nmos hyst_Me3 off {en VSS} 0] [logic_nmos hyst_Me4 PDI {VSS en}]] \
    [list [logic_pmos hyst_Me1 off {VDD e1} 0] [logic_pmos hyst_Me2 PDI {e1 en}]]
set x_enb $cursor
logic_gate 0.51 [list [logic_nmos hyst_Mb2 en {VSS enb} 0]] [list [logic_pmos hyst_Mb1 en {VDD enb} 0 1]]
set x_s(1) $cursor
logic_gate 1.02 [list [logic_nmos hyst_Ms1c h0b {s1 VSS} 0] [logic_nmos hyst_Ms1d HYST_Q1 {VSS s1}]] \
    [list [logic_pmos hyst_Ms1a h0b {VDD s1a} 0] [logic_pmos hyst_Ms1b HYST_Q1 {s1a s1}]]
set x_s(2) $cursor
logic_gate 1.02 [list [logic_nmos hyst_Ms2c HYST_Q0 {s2 VSS} 0] [logic_nmos hyst_Ms2d h1b {VSS s2}]] \
    [list [logic_pmos hyst_Ms2a HYST_Q0 {VDD s2a} 0] [logic_pmos hyst_Ms2b h1b {s2a s2}]]
set x_s(3) $cursor
logic_gate 1.02 [list [logic_nmos hyst_Ms3c h0b {s3 VSS} 0] [logic_nmos hyst_Ms3d h1b {VSS s3}]] \
    [list [logic_pmos hyst_Ms3a h0b {VDD s3a} 0] [logic_pmos hyst_Ms3b h1b {s3a s3}]]
set cursor [expr {$cursor + 0.2}]
set x_decb $cursor
logic_gate 0.695 [list [logic_nmos hyst_Mdn DEC {VSS decb} -0.185 0.3 0.5]] [list [logic_pmos hyst_Mdp DEC {VDD decb} 0]]
set x_to_d1 $cursor
logic_gate 1.02 [list [logic_nmos hyst_Msa3 decb {to_d1 VSS} 0] [logic_nmos hyst_Msa4 enb {VSS to_d1}]] \
    [list [logic_pmos hyst_Msa1 decb {VDD sa} 0] [logic_pmos hyst_Msa2 enb {sa to_d1}]]
set x_to_out1 $cursor
logic_gate 1.99 [list [logic_nmos hyst_Msb3 DEC {to_out1 VSS} 0.185 1] [logic_nmos hyst_Msb4 enb {VSS to_out1} 1.48]] \
    [list [logic_pmos hyst_Msb1 DEC {VDD sb} 0 0.5 0.5] [logic_pmos hyst_Msb2 enb {sb to_out1} 1.48]]

row hyst_logic_n $y_logic_n 1 $logic_n
row hyst_logic_p $y_logic_p 1 $logic_p

# Supplies: NMOS sources down to the tie, PMOS sources up to theirs
set x_logic_right [expr {$cursor - 0.6}]
tap ps [expr {$hyst_left - 0.6}] [expr {$y_logic_n_tie - 0.08}] [expr {$x_logic_right + 0.3}] [expr {$y_logic_n_tie + 0.08}]
tap ns [expr {$hyst_left - 0.3}] [expr {$y_logic_p_tie - 0.08}] [expr {$x_logic_right + 0.3}] [expr {$y_logic_p_tie + 0.08}]
rect nwell [expr {$hyst_left - 0.7}] 26.55 [expr {$x_logic_right + 0.7}] 30.85
foreach {name net tie} [list hyst_logic_n VSS $y_logic_n_tie hyst_logic_p VDD $y_logic_p_tie] {
    foreach stripe $stripes($name) {
        lassign $stripe sx snet low high
        if {$snet ne $net} continue
        if {$net eq "VSS"} {
            rect m1 [expr {$sx - 0.13}] $tie [expr {$sx + 0.13}] [expr {$low + 0.07}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$high - 0.07}] [expr {$sx + 0.13}] $tie
        }
    }
}

# Outputs: Metal2 under the NMOS row and over the PMOS row, on two levels taken in turn so
# that neighbouring gates keep their distance, joined by a lane on the output's first stripe
set outputs [list h0b $x_h0b h1b [expr {$x_h0b + 1.02}] off $x_off en [expr {$x_en + 1.02}] \
    enb [expr {$x_enb + 0.51}] s1 [expr {$x_s(1) + 1.02}] s2 [expr {$x_s(2) + 1.02}] \
    s3 [expr {$x_s(3) + 1.02}] decb [expr {$x_decb + 0.695}] to_d1 [expr {$x_to_d1 + 1.02}] \
    to_out1 [expr {$x_to_out1 + 1.99}]]
proc logic_output {name net y {lane ""}} {
    global stripes
    set xs {}
    foreach stripe $stripes($name) {
        lassign $stripe sx snet low high
        if {$snet ne $net} continue
        lappend xs $sx
        if {$y < $low} {
            rect m1 [expr {$sx - 0.13}] [expr {$y - 0.15}] [expr {$sx + 0.13}] [expr {$low + 0.07}]
        } else {
            rect m1 [expr {$sx - 0.13}] [expr {$high - 0.07}] [expr {$sx + 0.13}] [expr {$y + 0.15}]
        }
        via 1 $sx $y
    }
    if {$lane ne ""} {lappend xs $lane}
    if {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] < 0.05} {
        set xs [lindex $xs 0]
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.25}] [expr {$xs + 0.15}] [expr {$y + 0.25}]
    } else {
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.13}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.13}]
    }
}
set index 0
foreach {net x} $outputs {
    set x_out($net) $x
    set y_out_n($net) [expr {$y_logic_n_track - 0.5 * ($index % 2)}]
    set y_out_p($net) [expr {$y_logic_p_track + 0.5 * ($index % 2)}]
    logic_output hyst_logic_n $net $y_out_n($net) $x
    logic_output hyst_logic_p $net $y_out_p($net) $x
    lane $x $y_out_n($net) $y_out_p($net)
    via 2 $x $y_out_n($net)
    via 2 $x $y_out_p($net)
    incr index
}
set y_logic_ot [expr {$y_logic_p_track + 0.5}]
logic_output hyst_logic_p on $y_logic_p_track
logic_output hyst_logic_p ot $y_logic_ot
via 2 $x_lane_ot $y_logic_ot
tracks hyst_logic_n [list gf $y_logic_n_track $hyst_lane_gf]
tracks hyst_logic_p [list sb [expr {$y_logic_p + 0.5}]]
track_via hyst_logic_n gf $hyst_lane_gf

# Channel: one bus for each gate input, bridges from the NMOS gates up to the PMOS gates
set buses {HYST_Q0 HYST_Q1 h0b h1b off PDI en DEC decb enb PBIAS}
set index 0
foreach net $buses {
    set y_bus($net) [expr {21.9 + 0.48 * $index}]
    set bus_x($net) {}
    incr index
}
set bridged {}
foreach pad $pads(hyst_logic_p) {
    lassign $pad px net side edge
    set top [expr {$edge - 0.14}]
    set bottom $y_bus($net)
    foreach npad $pads(hyst_logic_n) {
        lassign $npad nx nnet nside nedge
        if {abs($nx - $px) < 0.01} {
            set bottom [expr {$nedge + 0.14}]
            lappend bridged $nx
        }
    }
    rect m1 [expr {$px - 0.13}] [expr {min($bottom, $y_bus($net) - 0.15)}] [expr {$px + 0.13}] $top
    via 1 $px $y_bus($net)
    lappend bus_x($net) $px
}
foreach pad $pads(hyst_logic_n) {
    lassign $pad nx net side edge
    if {$nx in $bridged} continue
    rect m1 [expr {$nx - 0.13}] [expr {$edge + 0.14}] [expr {$nx + 0.13}] [expr {$y_bus($net) + 0.15}]
    via 1 $nx $y_bus($net)
    lappend bus_x($net) $nx
}

# Inputs from outside the logic come down lanes on the right, HYST_Q0 and HYST_Q1 go down on
# the left to the pins
set x_lane_hyst0 -44.0
set x_lane_hyst1 -43.4
array set bus_lane [list PDI -22.6 PBIAS -22.0 DEC -21.4 HYST_Q0 $x_lane_hyst0 HYST_Q1 $x_lane_hyst1]
foreach net {h0b h1b off en enb decb} {lappend bus_x($net) $x_out($net)}
foreach {net x} [array get bus_lane] {lappend bus_x($net) $x}
foreach net $buses {
    set y $y_bus($net)
    rect m2 [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.2}] [expr {$y - 0.13}] \
        [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 0.2}] [expr {$y + 0.13}]
}
foreach net {h0b h1b off en enb decb} {
    via 2 $x_out($net) $y_bus($net)
}
foreach {net x} [array get bus_lane] {hyst_tap2 $x $y_bus($net)}

# REFERENCE COPIES
# Three 0.1 uA copies of NREF, each five 0.5u/2u NMOS in series from VSS on the left to its
# enable switch on the right: the mirror diode pg, and the bottoms of the two strings.
set y_copy(1) 31.7
set y_copy(2) 33.5
set y_copy(3) 35.3
set x_lane_nref [expr {$hyst_left + 2 * 2.38 + 1.19}]
array set x_copy_switch {1 -32.5 2 -31.9 3 -31.3}
foreach {index prefix switch top} {1 k Msw pg 2 bp Mbp p_bot 3 bn Mbn n_bot} {
    set devices [list [nmos hyst_M${prefix}5 0.5 2 1 bottom NREF [list VSS ${prefix}4] $hyst_left]]
    for {set i 4} {$i >= 1} {incr i -1} {
        lappend devices [nmos hyst_M$prefix$i 0.5 2 1 bottom NREF [list $prefix$i $prefix[expr {$i - 1}]]]
    }
    lappend devices [nmos hyst_$switch 1 0.13 1 top en [list ${prefix}0 $top] $x_copy_switch($index)]
    set y $y_copy($index)
    row hyst_copy$index $y 1 $devices
    straps hyst_copy$index
    set x_chain_end [expr {$hyst_left + 5 * 2.38}]
    rect m1 [expr {$x_chain_end - 0.13}] [expr {$y - 0.13}] [expr {$x_copy_switch($index) + 0.13}] [expr {$y + 0.13}]
    strap_via hyst_copy$index NREF $x_lane_nref 3
    strap_via hyst_copy$index en $x_out(en) 3
    stack 1 3 [expr {$x_copy_switch($index) + 0.51}] $y
    via 1 $hyst_left $y
    rect m2 [expr {$hyst_lane_vss - 0.2}] [expr {$y - 0.13}] [expr {$hyst_left + 0.2}] [expr {$y + 0.13}]
    via 2 $hyst_lane_vss $y
}
set y_copy_tie 36.7
tap ps [expr {$hyst_left - 0.6}] [expr {$y_copy_tie - 0.08}] [expr {$x_copy_switch(3) + 0.6}] [expr {$y_copy_tie + 0.08}]

# PMOS MIRROR
# Mpp and Mpn feed the string tops from the diode Mpd, a matched pair sharing VDD. Mpc pulls
# pg to VDD while the circuit is off.
set y_mirror 40.3
row hyst_mirror $y_mirror 1 [list \
    [pmos hyst_Mpp 2 2 1 bottom pg {p_top VDD} -32.0] \
    [pmos hyst_Mpn 2 2 1 bottom pg {VDD n_top}] \
    [pmos hyst_Mpd 2 2 1 bottom pg {VDD pg}] \
    [pmos hyst_Mpc 0.5 0.13 1 bottom en {pg VDD}]]
set x_lane_pg [expr {$x_copy_switch(1) + 0.51}]
set x_lane_p_bot [expr {$x_copy_switch(2) + 0.51}]
set x_lane_n_bot [expr {$x_copy_switch(3) + 0.51}]
tracks hyst_mirror [list p_top $y_top_tap(p_top)] [list n_top $y_top_tap(n_top)] {VDD 41.6} \
    [list pg $y_mirror $x_lane_pg]
straps hyst_mirror
track_via hyst_mirror pg $x_lane_pg
strap_via hyst_mirror pg $x_lane_pg 3
lane $x_lane_pg $y_copy(1) $y_mirror
foreach {net index} {p_bot 2 n_bot 3} {
    set x [set x_lane_$net]
    lane $x $y_copy($index) $y_top_tap($net)
    hyst_tap2 $x $y_top_tap($net)
}
lassign [lindex $pads(hyst_mirror) end] x_mpc
set y_mpc_en [expr {[lindex $strap(hyst_mirror,en) 2] - 0.35}]
rect m1 [expr {$x_mpc - 0.13}] $y_mpc_en [expr {$x_mpc + 0.13}] [lindex $strap(hyst_mirror,en) 2]
hyst_drop $x_mpc $y_mpc_en 4

# Well and tie; VDD leaves for the core's VDD in Metal4 along the top
set y_vdd_tie 46.8
tap ns -32.0 [expr {$y_vdd_tie - 0.08}] -23.5 [expr {$y_vdd_tie + 0.08}]
rect nwell -32.6 38.7 -22.6 47.25
rect m1 -29.75 41.6 -29.49 $y_vdd_tie
set x_vdd_drop -24.0
stack 1 4 $x_vdd_drop $y_vdd_tie

# SUPPLY LANES AND TIES
tap ps [expr {$hyst_left - 1.4}] -0.08 0.3 0.08
set x_lane_vdd -44.4
rect m1 [expr {$hyst_lane_vss - 0.13}] 0.0 [expr {$hyst_lane_vss + 0.13}] 0.55
foreach y [list $y_logic_n_tie $y_copy_tie] {stack 1 3 $hyst_lane_vss $y}
lane $hyst_lane_vss 0.55 $y_copy_tie
stack 1 3 $x_lane_vdd $y_logic_p_tie
lane $x_lane_vdd $y_logic_p_tie $y_vdd_tie
stack 3 4 $x_lane_vdd $y_vdd_tie

# SIGNAL LANES
lane $hyst_lane_gf [expr {1.4 + 0.77}] $y_logic_n_track
lane $hyst_lane_hd 1.15 $y_exit_hd
hyst_tap2 $hyst_lane_hd $y_exit_hd
lane $hyst_lane_ho 1.65 $y_exit_ho
hyst_tap2 $hyst_lane_ho $y_exit_ho
lane $hyst_lane_x 5.85 $y_exit_x
hyst_tap2 $hyst_lane_x $y_exit_x
lane $hyst_lane_nb [expr {$y_load - 0.25}] $y_exit_nb
hyst_tap2 $hyst_lane_nb $y_exit_nb
lane $x_lane_ot $y_amp $y_logic_ot

# Replica gates, enable and tail to the clamps in the input pair's well
lane $x_out(en) $y_exit_en $y_mpc_en
foreach y [list $y_exit_en $y_mpc_en] {hyst_tap3 $x_out(en) $y}
hyst_m4 $x_out(en) $y_exit_en -1.7
hyst_m4 $x_out(en) $y_mpc_en $x_mpc

# Tap switch gates
foreach index {1 2 3} {lane $x_out(s$index) $y_out_p(s$index) [set y_m4_s$index]}
foreach {index x} {1 -6.3 2 -7.0 3 -7.6} {
    set y_m4 [set y_m4_s$index]
    hyst_tap3 $x_out(s$index) $y_m4
    hyst_m4 $x_out(s$index) $y_m4 $x
    hyst_tap3 $x $y_m4
    lane $x $y_m4 [strap_via hyst_s$index s$index $x 3]
}

# Steering switch gates, down to Metal4 towards the stage-1 clamp row
foreach {net y} [list to_out1 $y_exit_to_out1 to_d1 $y_exit_to_d1] {
    lane $x_out($net) $y $y_out_n($net)
    hyst_tap3 $x_out($net) $y
}

# Inputs from the core and the pins
foreach {net y} [list PDI $y_m4_pdi PBIAS $y_m4_pbias DEC $y_m4_dec] {
    lane $bus_lane($net) $y_bus($net) $y
    hyst_tap3 $bus_lane($net) $y
}
lane $x_lane_hyst0 $y_m4_hyst0 $y_bus(HYST_Q0)
lane $x_lane_hyst1 $y_m4_hyst1 $y_bus(HYST_Q1)
hyst_tap3 $x_lane_hyst0 $y_m4_hyst0
hyst_tap3 $x_lane_hyst1 $y_m4_hyst1
lane $x_lane_nref $y_m4_nref $y_copy(3)
hyst_tap3 $x_lane_nref $y_m4_nref

# EXTBLOCK OVER THE STRINGS
set hyst_implants [list 111 0 $x_implant_left [expr {$y_string - $string_length / 2.0 - 0.43 - 0.18}] \
    $x_implant_right [expr {$y_string + $string_length / 2.0 + 0.43 + 0.18}]]
