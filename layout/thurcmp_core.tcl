source [file join [file dirname [info script]] draw.tcl]
start thurcmp_core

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
row nmos_clamps $y_nmos_clamps 1 [list \
    [nmos stage1_Mdl 2.5 0.13 4 bottom VSS {tail d1 tail d1 tail} 7.96] \
    [nmos stage1_Mcl 2.5 0.13 4 bottom GL {tail OUT1 tail OUT1 tail}] \
    [nmos stage2_Mcs 4 0.25 2 bottom OUT1 {nf OUT2 nf} 12.64] \
    [nmos stage2_Mfoot 4 0.13 1 bottom PDIB {nf VSS}]] 50
tracks nmos_clamps [list tail 14.2 $x_tail] [list VSS 14.6 $x_vss_hop] [list d1 13.4 $x_d1] \
    [list OUT2 13.8 $x_out2] [list OUT1 13.4 $x_out1] {nf 13.0}
straps nmos_clamps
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
# to tail on both sides.
foreach {name y order side} [list pair1 $y_pair1 {A B B A} bottom pair2 $y_pair2 {B A A B} top] {
    set devices [list [pmos stage1_${name}_dummy_left 3.75 0.3 1 $side tie {tail tail} 6.6]]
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
    foreach x {5.85 14.15} {lappend stripes($name) [list $x tail [expr {$y - 1.875}] [expr {$y + 1.875}]]}
    tracks $name [list d1 [expr {$y + 0.75}] $x_d1] [list tail [expr {$y + 0.25}] $x_tail] [list OUT1 [expr {$y - 0.75}] $x_out1]
    straps $name
}
foreach x {5.85 14.15} {tap ns [expr {$x - 0.08}] 21.1 [expr {$x + 0.08}] 29.85}
rect nwell 5.4 20.5 14.6 30.5

set y_inp [strap_via pair1 INP $x_inp 3]
trunk $x_inp $y_inp [strap_via pair2 INP $x_inp 3]
wire m2 0.26 $x_inp $y_inp 0.0 $y_inp
pin INP m2 0.2 $y_inp
set y_inn [strap_via pair2 INN $x_inn 3]
trunk $x_inn [strap_via pair1 INN $x_inn 3] $y_inn
wire m2 0.26 $x_inn $y_inn 15.2 $y_inn
pin INN m2 15.0 $y_inn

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

finish thurcmp_core
