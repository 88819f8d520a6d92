source [file join [file dirname [info script]] draw.tcl]
start thurcmp_pdsw

# FLOORPLAN
# Substrate tie at the bottom, the NMOS row with its gates up, the PMOS row in the VDD well
# with its gates down, and the well tie on top. PDIB and HOLD cross between the rows in M1,
# and every drain pin stands on its own drain stripe.
set y_ptap 0.0
set y_nmos 1.55
set y_pmos 4.4
set y_ntap 5.95

# NMOS
# Mco1 is a single finger with OUT1 on its outer stripe. That stripe is smaller than a shared
# inner one, and OUT1 gets no track, only the pin stack on the drain.
row pdsw_nmos $y_nmos 1 [list \
    [nmos Mco1 0.5 0.13 1 top PDI {OUT1 VSS} 0.5] \
    [nmos Mcnref 0.5 0.13 1 top PDI {VSS NREF}] \
    [nmos Miref 2 0.13 1 top PDIB {NREF IREF}] \
    [nmos Minv 1 0.13 1 top HOLD {VSS INV}]]
straps pdsw_nmos
rect m1 1.39 [expr {$y_nmos - 0.13}] 2.25 [expr {$y_nmos + 0.13}]

# PMOS
# OUT2 is the outer stripe of Mco2, as OUT1 is of Mco1. Mvinv stands over Minv and Mcpb over
# Miref, so that HOLD and PDIB bridge straight across.
row pdsw_pmos $y_pmos 1 [list \
    [pmos Mco2 1 0.13 1 bottom PDIB {OUT2 VDD} 1.61] \
    [pmos Mcpb 1 0.13 1 bottom PDIB {VDD PBIAS}] \
    [pmos Mvinv 2 0.13 1 bottom HOLD {VDD VINV}]]
straps pdsw_pmos
bridge pdsw_nmos pdsw_pmos PDIB
bridge pdsw_nmos pdsw_pmos HOLD

# SUPPLY TIES
tap ps 0.3 [expr {$y_ptap - 0.08}] 3.9 [expr {$y_ptap + 0.08}]
tap ns 1.3 [expr {$y_ntap - 0.08}] 3.9 [expr {$y_ntap + 0.08}]
rect nwell 0.9 2.95 4.3 6.45
foreach stripe [concat $stripes(pdsw_nmos) $stripes(pdsw_pmos)] {
    lassign $stripe x net low high
    switch $net {
        VSS {rect m1 [expr {$x - 0.13}] $y_ptap [expr {$x + 0.13}] [expr {$low + 0.07}]}
        VDD {rect m1 [expr {$x - 0.13}] [expr {$high - 0.07}] [expr {$x + 0.13}] $y_ntap}
    }
}

# PINS
foreach {net x} {OUT1 0.5 NREF 1.82 IREF 2.63 INV 3.74} {
    stack 1 3 $x $y_nmos
    pin $net m3 $x $y_nmos
}
foreach {net x} {OUT2 1.61 PBIAS 2.63 VINV 3.74} {
    stack 1 3 $x $y_pmos
    pin $net m3 $x $y_pmos
}
pin PDI m3 1.16 [strap_via pdsw_nmos PDI 1.16 3]
foreach {net x y} {PDIB 2.375 3.2 HOLD 3.485 2.7} {
    stack 1 3 $x $y
    pin $net m3 $x $y
}
foreach {net x y} [list VSS 0.6 $y_ptap VSS 3.4 $y_ptap VDD 1.8 $y_ntap VDD 3.4 $y_ntap] {
    stack 1 3 $x $y 1
    pin $net m3 $x $y
}

finish thurcmp_pdsw
