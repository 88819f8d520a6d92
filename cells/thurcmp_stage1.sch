v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PDI}
C {opin.sym} 0 160 0 0 {name=p5 lab=OUT1}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {iopin.sym} 0 280 0 0 {name=p8 lab=TAIL}
C {iopin.sym} 0 320 0 0 {name=p9 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Msw
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {series switch, 75 uA at <20 mV} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=Mt1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 150 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 90 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {one PBIAS unit each, 5 units = 5 Ib tail} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=Mt2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 120 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 520 90 0 0 {name=l11 sig_type=std_logic lab=ns}
C {lab_pin.sym} 520 120 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {tail unit} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=Mt3
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 150 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 120 0 0 {name=l14 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 820 90 0 0 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 820 120 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {tail unit} 840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=Mt4
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 150 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 120 0 0 {name=l18 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1120 90 0 0 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1120 120 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {tail unit} 1140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 120 0 0 {name=Mt5
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 150 0 0 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 120 0 0 {name=l22 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1420 90 0 0 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1420 120 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {tail unit} 1440 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=Mp
l=0.3u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 0 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 260 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 260 0 0 {name=l28 sig_type=std_logic lab=TAIL}
T {pair 30u/0.3u: low VSG and small drain C, bulk on tail, own n-well} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=Mn
l=0.3u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 290 0 0 {name=l29 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 480 260 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 230 0 0 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 520 260 0 0 {name=l32 sig_type=std_logic lab=TAIL}
T {pair, OUT1 side} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mld
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {load 12u/1u: >3 um2 and L 1u for matching, low VGS for pair headroom, 2 fingers to halve drain C} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mlo
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 0 {name=l37 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {load, OUT1 side} 540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=Mcl
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 510 0 0 {name=l43 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 540 0 0 {name=l44 sig_type=std_logic lab=GL}
C {lab_pin.sym} 220 570 0 0 {name=l45 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 220 540 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {low clamp from the tail: 0.1..0.7 uA at the trip, carries the tail ~170 mV below it} 240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 540 0 0 {name=Mch
l=0.3u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l47 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 480 540 0 0 {name=l48 sig_type=std_logic lab=GH}
C {lab_pin.sym} 520 510 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=l50 sig_type=std_logic lab=VDD}
T {high clamp to VSS: L 0.3u for lower VT, since GH cannot go below ground} 540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=Mdl
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 510 0 0 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 540 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 570 0 0 {name=l53 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 540 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {off dummy of Mcl on the diode side, equal C on d1} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 540 0 0 {name=Mdh
l=0.3u
w=20u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 570 0 0 {name=l55 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1080 540 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 510 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 540 0 0 {name=l58 sig_type=std_logic lab=VDD}
T {off dummy of Mch on the diode side} 1140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 680 0 0 {name=Mra
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 710 0 0 {name=l59 sig_type=std_logic lab=GL}
C {lab_pin.sym} 180 680 0 0 {name=l60 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 650 0 0 {name=l61 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 680 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {1/16 PBIAS unit, keeps code 0 under its current limit} 240 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 680 0 0 {name=Mrc
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 650 0 0 {name=l63 sig_type=std_logic lab=GL}
C {lab_pin.sym} 480 680 0 0 {name=l64 sig_type=std_logic lab=GL}
C {lab_pin.sym} 520 710 0 0 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 680 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {4x Mcl: low clamp carries about a quarter of the replica at the trip} 540 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=Mrs
l=0.25u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 680 0 0 {name=l68 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 710 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 680 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {Mcs at its trip density: X sits at the stage-2 trip} 840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=Mf
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 790 0 0 {name=l71 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 820 0 0 {name=l72 sig_type=std_logic lab=GL}
C {lab_pin.sym} 220 850 0 0 {name=l73 sig_type=std_logic lab=Y}
C {lab_pin.sym} 220 820 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {copy of Mrc: Y follows X} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 820 0 0 {name=Mhr
l=0.3u
w=5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 850 0 0 {name=l75 sig_type=std_logic lab=GH}
C {lab_pin.sym} 480 820 0 0 {name=l76 sig_type=std_logic lab=GH}
C {lab_pin.sym} 520 790 0 0 {name=l77 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 820 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {1/4 of Mch, sets GH one VSG below Y} 540 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=Ms
l=0.25u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 790 0 0 {name=l79 sig_type=std_logic lab=GH}
C {lab_pin.sym} 780 820 0 0 {name=l80 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 850 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 820 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {copy of Mrs, sinks the replica current} 840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=Mgl
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 0 {name=l83 sig_type=std_logic lab=GL}
C {lab_pin.sym} 180 960 0 0 {name=l84 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 990 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {clamps GL low in power-down} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 960 0 0 {name=Mgh
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 930 0 0 {name=l87 sig_type=std_logic lab=GH}
C {lab_pin.sym} 480 960 0 0 {name=l88 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 520 990 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 960 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {clamps GH low in power-down} 540 950 0 0 0.2 0.2 {}
