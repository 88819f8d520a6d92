source [file join [file dirname [info script]] draw.tcl]
start thurcmp_core
source [file join [file dirname [info script]] thurcmp_hyst.tcl]

# FLOORPLAN
# Bias array at the bottom, then the stage-2 and clamp NMOS, the load, the pair in its own
# well, and the PMOS sources in the VDD well on top. The clamp bias replicas sit to the
# right of the load. Vertical M3 trunks join the rows.
set x_vss 0.5
set x_nref 5.6
set x_tail 7.62
set x_d1 8.3
set x_inp 9.0
set x_out1 10.34
set x_inn 11.7
set x_pdib 14.6
set x_vss_hop 15.3
set x_pbias 15.9
set x_gl 17.6
set x_gh 18.2
set x_y 18.8
set x_ns 19.4
set x_out2 20.6
set x_pdi 22.5
set x_vdd 23.1
set x_vss_right 32.4

set y_bias1 1.5
set y_bias2 4.8
set y_bias3 6.8
set y_replica1 12.9
set y_nmos_clamps 13.8
set y_replica2 17.6
set y_ld 18.2
set y_pair1 22.9
set y_pair2 28.05
set y_pmos_clamps 34.2
set y_sources1 39.0
set y_sources2 44.0

# BIAS ARRAY
# NREF diode, base leg and code legs from one 1u/2u NMOS unit, drain on the left. The
# trimmed base leg sits in the third row between dummies, beside the code switches.
proc leg {name drain side} {nmos $name 1 2 1 $side NREF [list $drain VSS]}
proc dummy_leg {name side args} {nmos $name 1 2 1 $side tie {VSS VSS} {*}$args}

set devices [list [dummy_leg bias_dummy1_left top 1.0]]
for {set i 1} {$i <= 8} {incr i} {lappend devices [leg bias_Mm2_$i n2 bottom]}
lappend devices [dummy_leg bias_dummy1_right top]
row bias1 $y_bias1 0 $devices

set devices [list [dummy_leg bias_dummy2_left bottom 1.0]]
foreach {name drain} {Mm1_1 n1 Mm1_2 n1 Mref1 NREF Mm0_1 n0 Mm0_2 n0 Mref2 NREF Mm1_3 n1 Mm1_4 n1} {
    lappend devices [leg bias_$name $drain top]
}
lappend devices [dummy_leg bias_dummy2_right bottom]
row bias2 $y_bias2 0 $devices

row bias3 $y_bias3 1 [list \
    [dummy_leg bias_dummy3_left top 1.0] \
    [nmos bias_Mmb 0.8 2 1 bottom NREF {nb VSS}] \
    [dummy_leg bias_dummy3_right top] \
    [nmos bias_Msb 1 0.13 1 bottom PDIB {nb PBIAS}] \
    [nmos bias_Ms0 1 0.13 2 bottom CODE0 {PBIAS n0 PBIAS}] \
    [nmos bias_Ms1 1 0.13 4 bottom CODE1 {PBIAS n1 PBIAS n1 PBIAS}] \
    [nmos bias_Ms2 1 0.13 8 bottom CODE2 {PBIAS n2 PBIAS n2 PBIAS n2 PBIAS n2 PBIAS}]]

tracks bias1 {n2 2.4 31.7} [list VSS 2.9 $x_vss]
tracks bias2 {VSS 2.9} {n1 3.4 31.1} {n0 3.9 30.5}
tracks bias3 [list VSS 7.7 $x_vss] {nb 8.2} [list PBIAS 8.7 $x_pbias] {n0 9.2 30.5} \
    {n1 9.7 31.1} {n2 10.2 31.7}
foreach name {bias1 bias2 bias3} {straps $name}
bridge bias2 bias3 NREF
foreach {net lower x} {n0 bias2 30.5 n1 bias2 31.1 n2 bias1 31.7} {
    trunk $x [track_via $lower $net $x] [track_via bias3 $net $x]
}
trunk $x_nref [strap_via bias1 NREF $x_nref 3] [strap_via bias2 NREF $x_nref 3]
foreach {net x} {CODE0 10.96 CODE1 12.49 CODE2 15.55} {
    trunk $x -0.3 [strap_via bias3 $net $x 3]
    pin $net m3 $x -0.2
}

# SUBSTRATE TIES
foreach y {0.0 10.9} {
    tap ps 0.3 [expr {$y - 0.08}] 32.8 [expr {$y + 0.08}]
    stack 1 3 $x_vss $y
}
stack 1 3 $x_vss_right 10.9

# STAGE 2 AND CLAMPS
# Mdl and Mdh are non-conducting copies of Mcl and Mch on d1, so that both pair drains carry
# the same junctions.
# The hysteresis steering switches stand at the left end, Msd on d1 beside Mdl. Mso's drain
# goes to OUT1 on a track of its own, so the script names it out1_mso.
row nmos_clamps $y_nmos_clamps 1 [list \
    [nmos hyst_Mso 2 0.13 1 top to_out1 {ho out1_mso} 5.14] \
    [nmos hyst_Msd 2 0.13 1 bottom to_d1 {hd d1} 6.35] \
    [nmos stage1_Mdl 2.5 0.13 4 bottom VSS {tail d1 tail d1 tail} 7.96] \
    [nmos stage1_Mcl 2.5 0.13 4 bottom GL {tail OUT1 tail OUT1 tail}] \
    [nmos stage2_Mcs 4 0.25 2 bottom OUT1 {nf OUT2 nf} 12.64] \
    [nmos stage2_Mfoot 4 0.13 1 bottom PDIB {nf VSS}]] 50
tracks nmos_clamps [list tail 14.2 $x_tail] [list VSS 14.6 $x_vss_hop] [list d1 13.4 $x_d1] \
    [list OUT2 13.8 $x_out2] [list OUT1 13.4 $x_out1] {nf 13.0} [list out1_mso 12.9 $x_out1] \
    [list ho $y_exit_ho $hyst_lane_ho] [list hd $y_exit_hd $hyst_lane_hd]
straps nmos_clamps
foreach {net y} [list to_out1 $y_exit_to_out1 to_d1 $y_exit_to_d1] {
    lassign $strap(nmos_clamps,$net) left right y_strap
    set x [expr {($left + $right) / 2.0}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_strap
    hyst_drop $x $y 4
    hyst_m4 $x_out($net) $y $x
}
lassign $strap(nmos_clamps,VSS) left right
rect m1 $left 10.9 $right [lindex $strap(nmos_clamps,VSS) 2]
trunk $x_vss_hop 10.9 [track_via nmos_clamps VSS $x_vss_hop]
stack 1 3 $x_vss_hop 10.9
set y_mcs_gate [strap_via nmos_clamps OUT1 13.0 2 1]
wire m2 0.26 13.0 $y_mcs_gate $x_out1 $y_mcs_gate
stack 2 3 $x_out1 $y_mcs_gate 1
set y_mcl_gate [strap_via nmos_clamps GL 11.5 2 1]
wire m2 0.26 11.5 $y_mcl_gate $x_gl $y_mcl_gate
stack 2 3 $x_gl $y_mcl_gate 1

# PDIB: from the base-leg switch along the middle of the second bias row to the foot switch
set y_msb_gate [strap_via bias3 PDIB 10.195 2]
wire m2 0.26 10.195 $y_msb_gate 10.195 $y_bias2 $x_pdib $y_bias2
stack 2 3 $x_pdib $y_bias2 1
trunk $x_pdib $y_bias2 [strap_via nmos_clamps PDIB $x_pdib 3]
pin PDIB m3 $x_pdib $y_bias2

# LOAD
# Interdigitated ABBA, A = Mld (diode), B = Mlo, two 3 um fingers a unit
set devices [list [nmos stage1_load_dummy_left 3 1 1 top tie {VSS VSS} 3.1]]
foreach name {Mld_1 Mlo_1 Mlo_2 Mld_2} {
    set drain [expr {[string match Mld* $name] ? "d1" : "OUT1"}]
    lappend devices [nmos stage1_$name 3 1 2 bottom d1 [list VSS $drain VSS]]
}
lappend devices [nmos stage1_load_dummy_right 3 1 1 top tie {VSS VSS}]
row load $y_ld 1 $devices 60
tracks load [list VSS 18.9 $x_vss] [list d1 18.2 $x_d1] [list OUT1 17.5 $x_out1]
straps load

# INPUT PAIR
# Common centroid, ABBA over BAAB, A = Mp (INP, drain d1), B = Mn (INN, drain OUT1). Units of
# two 3.75 um fingers share their tail stripes, with a dummy at each end. The well is tied
# to tail on the right, and reaches left over the hysteresis replica and its clamps.
#
# The replica of the pair stands left of it in the first row, in the pair's orientation and
# between dummies of its own size: BAAB with A = Mra (drain x) and B = Mrb (drain nb). The
# clamps Mc1 to Mc4 pull the replica's gates to tail while the circuit is off.
set replica [list \
    [pmos hyst_Mc1 0.5 0.13 1 bottom en {p_hi tail} -2.52] \
    [pmos hyst_Mc2 0.5 0.13 1 bottom en {tail p_lo}] \
    [pmos hyst_Mc3 0.5 0.13 1 bottom en {n_hi tail}] \
    [pmos hyst_Mc4 0.5 0.13 1 bottom en {tail n_lo}] \
    [pmos hyst_replica_dummy_left 1.25 0.3 1 bottom tie {tail tail} 0.72] \
    [pmos hyst_Mrb1 1.25 0.3 1 top p_hi {nb tail}] \
    [pmos hyst_Mra1 1.25 0.3 1 top p_lo {tail x}] \
    [pmos hyst_Mra2 1.25 0.3 1 top n_lo {x tail}] \
    [pmos hyst_Mrb2 1.25 0.3 1 top n_hi {tail nb}] \
    [pmos hyst_replica_dummy_right 1.25 0.3 1 bottom tie {tail tail}]]
foreach {name y order side} [list pair1 $y_pair1 {A B B A} bottom pair2 $y_pair2 {B A A B} top] {
    set devices [expr {$name eq "pair1" ? $replica : {}}]
    lappend devices [pmos stage1_${name}_dummy_left 3.75 0.3 1 $side tie {tail tail} 6.6]
    set index 0
    foreach letter $order {
        incr index
        if {$letter eq "A"} {
            lappend devices [pmos stage1_Mp_${name}_$index 3.75 0.3 2 top INP {tail d1 tail}]
        } else {
            lappend devices [pmos stage1_Mn_${name}_$index 3.75 0.3 2 bottom INN {tail OUT1 tail}]
        }
    }
    lappend devices [pmos stage1_${name}_dummy_right 3.75 0.3 1 $side tie {tail tail}]
    row $name $y 1 $devices 50
    lappend stripes($name) [list 14.15 tail [expr {$y - 1.875}] [expr {$y + 1.875}]]
    set specs [list [list d1 [expr {$y + 0.75}] $x_d1] [list tail [expr {$y + 0.25}] $x_tail] \
        [list OUT1 [expr {$y - 0.75}] $x_out1]]
    if {$name eq "pair1"} {
        lappend specs [list nb $y_exit_nb $hyst_lane_nb] [list x $y_exit_x $hyst_lane_x]
        foreach net {p_hi p_lo n_hi n_lo} {
            set pad [lsearch -index 1 -inline $pads(pair1) $net]
            lappend specs [list $net $y_exit_gate($net) $x_switch($net) [lindex $pad 0]]
        }
    }
    tracks $name {*}$specs
    straps $name
}
tap ns 14.07 21.1 14.23 29.85
rect nwell -3.0 20.5 14.6 30.5

# Replica gates up to their wires, and the clamps' enable down to its Metal4 wire
foreach net {p_hi p_lo n_hi n_lo} {
    lassign $strap(pair1,$net) left right y_strap
    set x [expr {($left + $right) / 2.0}]
    rect m1 [expr {$x - 0.13}] [expr {$y_strap - 0.13}] [expr {$x + 0.13}] [expr {$y_exit_gate($net) + 0.15}]
    via 1 $x $y_exit_gate($net)
}
set y_en [lindex $strap(pair1,en) 2]
rect m1 -1.83 $y_exit_en -1.57 $y_en
hyst_drop -1.7 $y_exit_en 4

# INP and INN in Metal4 from the pair to the centre taps of the strings, and on to the left
# edge for the macro's pins
set y_inp [strap_via pair1 INP $x_inp 3]
trunk $x_inp $y_inp [strap_via pair2 INP $x_inp 3]
set y_inn [strap_via pair2 INN $x_inn 3]
trunk $x_inn [strap_via pair1 INN $x_inn 3] $y_inn
set x_core_left [expr {$hyst_left - 1.6}]
foreach {net x y index} [list INP $x_inp $y_inp 3 INN $x_inn $y_inn 11] {
    set x_tap [expr {[string_x $index] + $string_pitch / 2.0}]
    stack 1 3 $x_tap $y_string_top
    trunk $x_tap $y $y_string_top
    hyst_tap3 $x_tap $y
    hyst_tap3 $x $y
    hyst_m4 $x_core_left $y $x
    pin $net m4 [expr {$x_core_left + 0.1}] $y
}

# CLAMP BIAS REPLICAS
row replica1 $y_replica1 0 [list \
    [nmos stage1_Mrc 2.5 0.13 16 bottom GL {X GL X GL X GL X GL X GL X GL X GL X GL X} 21.0] \
    [nmos stage1_Mrs 1.25 0.25 1 bottom X {X VSS}] \
    [nmos stage1_Ms 1.25 0.25 1 bottom X {GH VSS}]]
tracks replica1 {X 14.55} [list GH 15.05 $x_gh] [list VSS 15.55 $x_vss_right]
straps replica1
row replica2 $y_replica2 0 [list \
    [nmos stage1_Mf 2.5 0.13 16 bottom GL {Y ns Y ns Y ns Y ns Y ns Y ns Y ns Y ns Y} 21.0] \
    [nmos stage1_Mgl 0.5 0.13 1 bottom PDI {GL VSS}] \
    [nmos stage1_Mgh 0.5 0.13 1 bottom PDI {GH VSS}]]
tracks replica2 [list ns 19.25 $x_ns] [list Y 19.75 $x_y] [list GL 20.25 $x_gl] [list GH 20.75 $x_gh] \
    [list VSS 21.25 $x_vss_right]
straps replica2
set y_mgl_gate [strap_via replica2 PDI 30.5 2 1]
wire m2 0.26 30.5 $y_mgl_gate $x_pdi $y_mgl_gate
stack 2 3 $x_pdi $y_mgl_gate 1
trunk $x_vss_right 10.9 [track_via replica2 VSS $x_vss_right]
track_via replica1 VSS $x_vss_right

# CLAMP PMOS
row pmos_clamps $y_pmos_clamps 1 [list \
    [pmos stage1_Mdh 2.5 0.3 8 top VDD {VSS d1 VSS d1 VSS d1 VSS d1 VSS} 4.56] \
    [pmos stage1_Mch 2.5 0.3 8 top GH {VSS OUT1 VSS OUT1 VSS OUT1 VSS OUT1 VSS}] \
    [pmos stage1_Mhr 2.5 0.3 2 top GH {Y GH Y}]] 50
tracks pmos_clamps [list VSS 34.6 $x_vss] [list d1 33.8 $x_d1] [list OUT1 33.8 $x_out1] [list Y 33.8 $x_y]
straps pmos_clamps

# PMOS SOURCES
# Tail, stage-2 load and the PBIAS diode from one 8u/1u unit, in two rows with a dummy at
# each end, gates facing each other. The replica source Mra and the supply switches close
# the rows.
proc unit {name source drain} {pmos $name 4 1 2 top PBIAS [list $source $drain $source]}
row sources1 $y_sources1 0 [list \
    [pmos sources1_dummy_left 4 1 1 bottom tie {VDD VDD} 1.5] \
    [unit bias_Md VDD PBIAS] \
    [unit stage1_Mt1 ns tail] \
    [unit stage1_Mt2 ns tail] \
    [unit stage1_Mt3 ns tail] \
    [pmos sources1_dummy_right 4 1 1 bottom tie {VDD VDD}] \
    [pmos stage1_Mra 0.5 1 1 top PBIAS {GL ns}] \
    [pmos stage1_Msw 4 0.13 2 top PDI {VDD ns VDD}]]
tracks sources1 [list GL 37.5 $x_gl] [list ns 38.0 $x_ns] [list tail 39.0 $x_tail] [list VDD 40.0 $x_vdd]
straps sources1
proc unit {name source drain} {pmos $name 4 1 2 bottom PBIAS [list $source $drain $source]}
row sources2 $y_sources2 0 [list \
    [pmos sources2_dummy_left 4 1 1 top tie {VDD VDD} 1.5] \
    [unit stage2_Mld1 ns2 OUT2] \
    [unit stage1_Mt4 ns tail] \
    [unit stage1_Mt5 ns tail] \
    [unit stage2_Mld2 ns2 OUT2] \
    [pmos sources2_dummy_right 4 1 1 top tie {VDD VDD}] \
    [pmos stage2_Msw 4 0.13 1 bottom PDI {ns2 VDD} 20.88]]
tracks sources2 [list tail 42.8 $x_tail] [list ns 43.4 $x_ns] [list OUT2 44.0 $x_out2] {ns2 44.6} \
    [list VDD 45.2 $x_vdd]
straps sources2
bridge sources1 sources2 PBIAS
bridge sources1 sources2 PDI

# WELL TIES
foreach y {36.3 46.7} {
    tap ns 0.8 [expr {$y - 0.08}] 23.4 [expr {$y + 0.08}]
    stack 1 3 $x_vdd $y
}
lassign $strap(pmos_clamps,VDD) left right y
rect m1 $left $y $right 36.3
rect nwell 0.3 32.4 23.8 47.2

# TRUNKS
trunk $x_vss -0.3 [track_via pmos_clamps VSS $x_vss]
foreach row {bias1 bias3 load} {track_via $row VSS $x_vss}
pin VSS m3 $x_vss -0.2

trunk $x_tail [track_via nmos_clamps tail $x_tail] [track_via sources2 tail $x_tail]
foreach row {pair1 pair2 sources1} {track_via $row tail $x_tail}
trunk $x_d1 [track_via nmos_clamps d1 $x_d1] [track_via pmos_clamps d1 $x_d1]
foreach row {load pair1 pair2} {track_via $row d1 $x_d1}
trunk $x_out1 $y_mcs_gate [track_via pmos_clamps OUT1 $x_out1]
track_via nmos_clamps out1_mso $x_out1
foreach row {nmos_clamps load pair1 pair2} {track_via $row OUT1 $x_out1}
pin OUT1 m3 $x_out1 [expr {($y_pair1 + $y_pair2) / 2.0}]

trunk $x_pbias [track_via bias3 PBIAS $x_pbias] [strap_via sources1 PBIAS $x_pbias 3]
pin PBIAS m3 $x_pbias 12.0
set y_replica1_gl [strap_via replica1 GL $x_gl 3]
trunk $x_gl $y_replica1_gl [track_via sources1 GL $x_gl]
strap_via replica2 GL $x_gl 3
track_via replica2 GL $x_gl
trunk $x_gh [track_via replica1 GH $x_gh] [strap_via pmos_clamps GH $x_gh 3]
track_via replica2 GH $x_gh
trunk $x_y [track_via replica2 Y $x_y] [track_via pmos_clamps Y $x_y]
trunk $x_ns [track_via replica2 ns $x_ns] [track_via sources2 ns $x_ns]
track_via sources1 ns $x_ns
trunk $x_out2 [track_via nmos_clamps OUT2 $x_out2] [track_via sources2 OUT2 $x_out2]
pin OUT2 m3 $x_out2 30.0
trunk $x_pdi $y_mgl_gate [strap_via sources1 PDI $x_pdi 3]
pin PDI m3 $x_pdi 30.0
trunk $x_vdd 36.3 46.7
foreach row {sources1 sources2} {track_via $row VDD $x_vdd}
pin VDD m3 $x_vdd 46.7
pin NREF m3 $x_nref 3.0

# DECISION COPY
# The stage-2 decision copy for the hysteresis steering, right of the PMOS sources: Mds, Mdl
# (two short fingers) and Mdu in series in the VDD well, Mdd under Mdu, its gate bridged to Mdu's.
set y_dec_p 43.6
set y_dec_n 40.0
set x_dec 28.8
row dec_p $y_dec_p 0 [list \
    [pmos stage2_Mds 1 0.13 1 bottom PDI {VDD vdec} 24.6] \
    [pmos stage2_Mdl 4 0.5 2 bottom PBIAS {vdec ndec vdec}] \
    [pmos stage2_Mdu 2 0.13 1 bottom OUT2 {ndec DEC}]]
row dec_n $y_dec_n 0 [list [nmos stage2_Mdd 1 0.13 1 top OUT2 {DEC VSS} 30.0]]
tracks dec_p {vdec 44.8} {ndec 44.3} [list DEC 45.3 $x_dec]
tracks dec_n [list DEC 39.4 $x_dec] [list VSS 38.9 $x_vss_right]
straps dec_p
straps dec_n
foreach stripe $stripes(dec_p) {
    lassign $stripe x net low high
    if {$net eq "VDD"} {rect m1 [expr {$x - 0.13}] [expr {$high - 0.07}] [expr {$x + 0.13}] 46.7}
}
tap ns 23.4 46.62 28.4 46.78
rect nwell 23.8 41.0 29.3 47.2
tap ps 29.3 38.22 32.0 38.38
rect m1 30.38 38.3 30.64 38.9
track_via dec_n DEC $x_dec
trunk $x_dec $y_m4_dec [track_via dec_p DEC $x_dec]
hyst_tap3 $x_dec $y_m4_dec
trunk $x_vss_right [track_via replica2 VSS $x_vss_right] [track_via dec_n VSS $x_vss_right]


# OUT2 to the bridge, PDI and PBIAS to their gates
set y_dec_out2 42.2
lassign $strap(dec_p,OUT2) left right
set x_dec_out2 [expr {($left + $right) / 2.0}]
lassign $strap(dec_n,OUT2) left right y_mdd
set x_mdd [expr {($left + $right) / 2.0}]
hyst_tap2 $x_out2 $y_dec_out2
wire m2 0.26 $x_out2 $y_dec_out2 $x_mdd $y_dec_out2 $x_mdd $y_mdd
rect m1 [expr {$x_dec_out2 - 0.13}] [expr {$y_dec_out2 - 0.15}] [expr {$x_dec_out2 + 0.13}] [lindex $strap(dec_p,OUT2) 2]
via 1 $x_dec_out2 $y_dec_out2
strap_via dec_n OUT2 $x_mdd 2
trunk $x_pdi [lindex $strap(sources1,PDI) 2] [strap_via dec_p PDI $x_pdi 3]
lassign $strap(dec_p,PBIAS) left right y
set x_dec_pbias [expr {($left + $right) / 2.0}]
trunk $x_dec_pbias $y_m4_pbias [strap_via dec_p PBIAS $x_dec_pbias 3]
hyst_tap3 $x_dec_pbias $y_m4_pbias

# LINKS TO THE HYSTERESIS BLOCK
# Metal4 between the core's trunks and the block's lanes
hyst_m4 $bus_lane(PBIAS) $y_m4_pbias $x_dec_pbias
hyst_tap3 $x_pbias $y_m4_pbias
hyst_m4 $bus_lane(PDI) $y_m4_pdi $x_pdi
hyst_tap3 $x_pdi $y_m4_pdi
hyst_m4 $bus_lane(DEC) $y_m4_dec $x_dec
hyst_m4 $x_lane_nref $y_m4_nref $x_nref
hyst_tap3 $x_nref $y_m4_nref
trunk $x_vdd 36.3 $y_vdd_tie
hyst_tap3 $x_vdd $y_vdd_tie
hyst_m4 $x_lane_vdd $y_vdd_tie $x_vdd

# HYST0 and HYST1 leave at the bottom edge beside the code pins
foreach {net x y lane} [list HYST0 8.2 $y_m4_hyst0 $x_lane_hyst0 HYST1 8.9 $y_m4_hyst1 $x_lane_hyst1] {
    hyst_m4 $lane $y $x
    hyst_tap3 $x $y
    trunk $x -0.3 $y
    pin $net m3 $x -0.2
}

# Substrate tie for the upper tap switches, on VSS through the core's VSS trunk
set y_switch_tie 37.5
tap ps -6.0 [expr {$y_switch_tie - 0.08}] -0.3 [expr {$y_switch_tie + 0.08}]
hyst_drop -0.15 $y_switch_tie 3
wire m3 0.3 -0.15 $y_switch_tie $x_vss $y_switch_tie
trunk $x_vss [lindex $track(pmos_clamps,VSS)] $y_switch_tie

implants thurcmp_core $hyst_implants
finish thurcmp_core
