source [file join [file dirname [info script]] draw.tcl]
start thurcmp_seqpower

# FLOORPLAN
# One row of devices over the filter resistor, which lies along the bottom edge. The READY
# pull-down sits over the resistor's pd_slow end and the header over its PD end. Tracks in
# M2 run below the row centre, gate straps above it, except the pull-down's. Nothing here is
# matched, so the row has no dummies.
set y_res 0.6
set y_row 4.8
set x_res_left 1.79
set x_vddc 18.91
set x_pd 26.87
set x_ntap 25.77
set x_discharge 21.97

# FILTER RESISTOR
# Drawn straight at its full length so that the extracted l is the PCell's. Magic leaves
# nSD and EXTBlock off rhigh, so they come from the implant cell.
set x_res [expr {$x_res_left + 12.78}]
set resistor [magic::gencell_makecell sg13g2::rhigh w 0.5 l 25 m 1 nx 1 guard 0 bar 0 vias 0 doports 0]
getcell $resistor 90 child 0 0 parent $x_res $y_res
identify Rfilter
set implant [list [expr {$x_res - 13.11}] [expr {$y_res - 0.43}] [expr {$x_res + 13.11}] [expr {$y_res + 0.43}]]
implants thurcmp_seqpower [list 7 0 {*}$implant 111 0 {*}$implant]

# DEVICE ROW
# The decap is split into four 5 um fingers so that it is no taller than the header. The two
# header devices share their middle stripe, which is the header_mid node. The PMOS start far
# enough right to leave room for the well edge.
row power $y_row 1 [list \
    [nmos Mready_pull 0.3 2 1 bottom pd_slow {READY pull_source} 0.6] \
    [nmos Mdecap 5 4 4 top VDDC {VSS VSS VSS VSS VSS}] \
    [pmos Mheader_bottom 4 0.13 1 top PD {VDDC header_mid} 23.81] \
    [pmos Mheader_top 4 0.13 1 top PD {header_mid VDD}]]

# The discharge device is wired by hand. At 0.15 um its contacts widen the diffusion, so its
# stripes sit 0.285 um either side of the gate, and the gate run-out of straps would come
# 0.175 um from their metal.
device Mdischarge sg13_lv_nmos $x_discharge $y_row 0.15 0.13 1 top 100
set x_discharge_vss [expr {$x_discharge - 0.285}]
set x_discharge_vddc [expr {$x_discharge + 0.285}]

tracks power [list VSS [expr {$y_row - 1.0}] $x_discharge_vss] \
    [list VDDC [expr {$y_row - 0.5}] $x_vddc $x_discharge_vddc] \
    [list VDD [expr {$y_row + 1.0}] $x_ntap]
straps power

# The pull-down's gate contact row runs its whole 2 um length just below its stripes, so its
# source is joined to the decap's first VSS stripe above the row rather than taken down.
lassign [lindex $stripes(power) 1] x_source
lassign [lindex $stripes(power) 2] x_decap
rect m1 [expr {$x_source - 0.13}] $y_row [expr {$x_source + 0.13}] [expr {$y_row + 0.5}]
rect m1 [expr {$x_source - 0.13}] [expr {$y_row + 0.24}] [expr {$x_decap + 0.13}] [expr {$y_row + 0.5}]

# SUBSTRATE AND WELL TIES
# The tie starts right of the pd_slow wire, which runs down from the pull-down's gate.
tap ps 2.3 1.52 22.37 1.68
foreach stripe $stripes(power) {
    lassign $stripe x net low
    if {$net eq "VSS"} {rect m1 [expr {$x - 0.13}] 1.6 [expr {$x + 0.13}] [expr {$low + 0.07}]}
}
tap ns [expr {$x_ntap - 0.08}] 3.3 [expr {$x_ntap + 0.08}] 6.3
rect nwell 23.17 2.3 26.27 7.3

# NETS
lassign $strap(power,PD) left right y_pd_strap
wire m1 0.26 $x_discharge [expr {$y_row + 0.38}] $x_discharge $y_pd_strap $left $y_pd_strap
rect m1 [expr {$x_discharge_vss - 0.13}] 1.6 [expr {$x_discharge_vss + 0.13}] [expr {$y_row + 0.04}]
via 1 $x_discharge_vss [expr {$y_row - 1.0}]
rect m1 [expr {$x_discharge_vddc - 0.13}] [expr {$y_row - 0.65}] [expr {$x_discharge_vddc + 0.13}] [expr {$y_row + 0.04}]
via 1 $x_discharge_vddc [expr {$y_row - 0.5}]

wire m1 0.26 $x_res_left [lindex $strap(power,pd_slow) 2] $x_res_left $y_res

set y_pd [strap_via power PD $x_pd 2]
set x_res_right [expr {$x_res + 12.78}]
wire m2 0.26 $x_pd $y_pd $x_pd $y_res $x_res_right $y_res
rect m2 [expr {$x_res_right - 0.2}] [expr {$y_res - 0.13}] [expr {$x_res_right + 0.2}] [expr {$y_res + 0.13}]
rect m1 [expr {$x_res_right - 0.2}] [expr {$y_res - 0.23}] [expr {$x_res_right + 0.2}] [expr {$y_res + 0.23}]
via 1 $x_res_right $y_res

trunk $x_vddc [track_via power VDDC $x_vddc] [strap_via power VDDC $x_vddc 3]

# PINS
pin VDDC m3 $x_vddc [lindex $strap(power,VDDC) 2]
# READY stripe up to its pin
rect m1 0.47 $y_row 0.73 [expr {$y_row + 1.15}]
stack 1 3 0.6 [expr {$y_row + 1.0}]
pin READY m3 0.6 [expr {$y_row + 1.0}]
stack 2 3 $x_pd 4.0
pin PD m3 $x_pd 4.0
stack 1 3 $x_ntap [expr {$y_row + 1.0}]
pin VDD m3 $x_ntap [expr {$y_row + 1.0}]
foreach x {6.87 14.87} {
    stack 2 3 $x [expr {$y_row - 1.0}]
    pin VSS m3 $x [expr {$y_row - 1.0}]
}

finish thurcmp_seqpower
