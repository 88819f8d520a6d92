v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=NREF}
C {ipin.sym} 0 40 0 0 {name=p2 lab=CODE0}
C {ipin.sym} 0 80 0 0 {name=p3 lab=CODE1}
C {ipin.sym} 0 120 0 0 {name=p4 lab=CODE2}
C {ipin.sym} 0 160 0 0 {name=p5 lab=PDIB}
C {opin.sym} 0 200 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Md
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {one PMOS unit 8u/1u, Ib = 1..15 uA, wide for low tail VDsat at ss_cold} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=Mref1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 110 0 0 {name=l7 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 180 140 0 0 {name=l8 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {2 units of 1u/2u take the 2 uA reference, L 2u for matching and low leg CLM} 240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 140 0 0 {name=Mref2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 110 0 0 {name=l11 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 480 140 0 0 {name=l12 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 520 170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 140 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {reference unit} 540 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=Msb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 250 0 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 180 280 0 0 {name=l18 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 220 310 0 0 {name=l19 sig_type=std_logic lab=nb}
C {lab_pin.sym} 220 280 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {base-leg switch in the drain} 240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mmb
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 180 400 0 0 {name=l22 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 220 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {base leg 0.8u/2u, I near 1 uA at the leg's higher VDS} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=Ms0
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 250 0 0 {name=l25 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 480 280 0 0 {name=l26 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 520 310 0 0 {name=l27 sig_type=std_logic lab=n0}
C {lab_pin.sym} 520 280 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {code switch in the drain, 1u a unit} 540 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=Ms1
l=0.13u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 250 0 0 {name=l29 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 780 280 0 0 {name=l30 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 820 310 0 0 {name=l31 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 280 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {code switch, 1u a unit} 840 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=Ms2
l=0.13u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 250 0 0 {name=l33 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1080 280 0 0 {name=l34 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1120 310 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1120 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {code switch, 1u a unit} 1140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mm0_1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 0 {name=l37 sig_type=std_logic lab=n0}
C {lab_pin.sym} 480 400 0 0 {name=l38 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 520 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {unit 1u/2u, one mismatch draw each; 2 units = 1 dI} 540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 540 0 0 {name=Mm0_2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 510 0 0 {name=l41 sig_type=std_logic lab=n0}
C {lab_pin.sym} 480 540 0 0 {name=l42 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 520 570 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 540 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit} 540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mm1_1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 400 0 0 {name=l46 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 430 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit 1u/2u, one mismatch draw each; 4 units = 2 dI} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 540 0 0 {name=Mm1_2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 510 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 540 0 0 {name=l50 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 570 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 540 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=Mm1_3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 650 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 680 0 0 {name=l54 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 710 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 680 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit} 840 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=Mm1_4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 790 0 0 {name=l57 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 820 0 0 {name=l58 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 820 850 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 820 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit} 840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=Mm2_1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 370 0 0 {name=l61 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 400 0 0 {name=l62 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 1u/2u, one mismatch draw each; 8 units = 4 dI} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=Mm2_2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 510 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 540 0 0 {name=l66 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 570 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 540 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit} 1140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 680 0 0 {name=Mm2_3
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 650 0 0 {name=l69 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 680 0 0 {name=l70 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 710 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 680 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {unit} 1140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 820 0 0 {name=Mm2_4
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 790 0 0 {name=l73 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 820 0 0 {name=l74 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 850 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 820 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {unit} 1140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=Mm2_5
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 930 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 960 0 0 {name=l78 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 990 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 960 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {unit} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=Mm2_6
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1070 0 0 {name=l81 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 1100 0 0 {name=l82 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 1130 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1100 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {unit} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1240 0 0 {name=Mm2_7
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1210 0 0 {name=l85 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 1240 0 0 {name=l86 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 1270 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1240 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {unit} 1140 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1380 0 0 {name=Mm2_8
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1350 0 0 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1080 1380 0 0 {name=l90 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1120 1410 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1380 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {unit} 1140 1370 0 0 0.2 0.2 {}
