v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {iopin.sym} 0 80 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 0 120 0 0 {name=p4 lab=D1}
C {iopin.sym} 0 160 0 0 {name=p5 lab=OUT1}
C {ipin.sym} 0 200 0 0 {name=p6 lab=NREF}
C {ipin.sym} 0 240 0 0 {name=p7 lab=PBIAS}
C {ipin.sym} 0 280 0 0 {name=p8 lab=HYST_Q0}
C {ipin.sym} 0 320 0 0 {name=p9 lab=HYST_Q1}
C {ipin.sym} 0 360 0 0 {name=p10 lab=DEC}
C {ipin.sym} 0 400 0 0 {name=p11 lab=PDI}
C {iopin.sym} 0 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 480 0 0 {name=p13 lab=VSS}
T {ENABLE AND LEVEL DECODE} 160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mi0p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l2 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter: drives only logic gates} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=Mi0n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 0 {name=l5 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 180 120 0 1 {name=l6 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 220 150 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter: drives only logic gates} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=Mi1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 210 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 240 0 1 {name=l10 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 220 270 0 0 {name=l11 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 220 240 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {minimum inverter: drives only logic gates} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=Mi1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l13 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 180 360 0 1 {name=l14 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 220 390 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 360 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {minimum inverter: drives only logic gates} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=Mo1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 480 0 1 {name=l18 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 220 510 0 0 {name=l19 sig_type=std_logic lab=o1}
C {lab_pin.sym} 220 480 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {off = HYST 0} 240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mo2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l21 sig_type=std_logic lab=o1}
C {lab_pin.sym} 180 600 0 1 {name=l22 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 220 630 0 0 {name=l23 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 600 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=Mo3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 690 0 0 {name=l25 sig_type=std_logic lab=off}
C {lab_pin.sym} 180 720 0 1 {name=l26 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 220 750 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 840 0 0 {name=Mo4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 810 0 0 {name=l29 sig_type=std_logic lab=off}
C {lab_pin.sym} 180 840 0 1 {name=l30 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 220 870 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 840 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 960 0 0 {name=Me1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 960 0 1 {name=l34 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 990 0 0 {name=l35 sig_type=std_logic lab=e1}
C {lab_pin.sym} 220 960 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {en = not off and not PDI} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1080 0 0 {name=Me2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1050 0 0 {name=l37 sig_type=std_logic lab=e1}
C {lab_pin.sym} 180 1080 0 1 {name=l38 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 1110 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1080 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Me3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1170 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 1200 0 1 {name=l42 sig_type=std_logic lab=off}
C {lab_pin.sym} 220 1230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1320 0 0 {name=Me4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1290 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 180 1320 0 1 {name=l46 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 1350 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 240 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1440 0 0 {name=Mb1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 1410 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1440 0 1 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1470 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 1440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 240 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=Mb2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1530 0 0 {name=l53 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 1560 0 1 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 220 1590 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1560 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=Ms1a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -30 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 1 {name=l58 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 1120 30 0 0 {name=l59 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1120 0 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {s1: HYST 1} 1140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 120 0 0 {name=Ms1b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 90 0 0 {name=l61 sig_type=std_logic lab=s1a}
C {lab_pin.sym} 1080 120 0 1 {name=l62 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 1120 150 0 0 {name=l63 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1120 120 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 1140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=Ms1c
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 210 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 240 0 1 {name=l66 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 1120 270 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 240 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 1140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=Ms1d
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 330 0 0 {name=l69 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 360 0 1 {name=l70 sig_type=std_logic lab=HYST_Q1}
C {lab_pin.sym} 1120 390 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 360 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 480 0 0 {name=Ms2a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 450 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 480 0 1 {name=l74 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 1120 510 0 0 {name=l75 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1120 480 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {s2: HYST 2} 1140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=Ms2b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 570 0 0 {name=l77 sig_type=std_logic lab=s2a}
C {lab_pin.sym} 1080 600 0 1 {name=l78 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 1120 630 0 0 {name=l79 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1120 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 1140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 720 0 0 {name=Ms2c
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 690 0 0 {name=l81 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 720 0 1 {name=l82 sig_type=std_logic lab=HYST_Q0}
C {lab_pin.sym} 1120 750 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 1140 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 840 0 0 {name=Ms2d
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 810 0 0 {name=l85 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1080 840 0 1 {name=l86 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 1120 870 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 840 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 960 0 0 {name=Ms3a
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 930 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 960 0 1 {name=l90 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 1120 990 0 0 {name=l91 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 1120 960 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {s3: HYST 3} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1080 0 0 {name=Ms3b
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1050 0 0 {name=l93 sig_type=std_logic lab=s3a}
C {lab_pin.sym} 1080 1080 0 1 {name=l94 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 1120 1110 0 0 {name=l95 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 1080 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {minimum logic gate, PMOS stacks twice as wide} 1140 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=Ms3c
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1170 0 0 {name=l97 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 1200 0 1 {name=l98 sig_type=std_logic lab=h0b}
C {lab_pin.sym} 1120 1230 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1200 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {minimum logic gate, PMOS stacks twice as wide} 1140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1320 0 0 {name=Ms3d
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 1290 0 0 {name=l101 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 1320 0 1 {name=l102 sig_type=std_logic lab=h1b}
C {lab_pin.sym} 1120 1350 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1320 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {STEERING GATES} 1960 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=Mdp
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l106 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2020 30 0 0 {name=l107 sig_type=std_logic lab=decb}
C {lab_pin.sym} 2020 0 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {high threshold: decb falls only with DEC near VDD} 2040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=Mdn
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 90 0 0 {name=l109 sig_type=std_logic lab=decb}
C {lab_pin.sym} 1980 120 0 1 {name=l110 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2020 150 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {high-threshold inverter: strong PMOS, weak long NMOS} 2040 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 240 0 0 {name=Msa1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 210 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 240 0 1 {name=l114 sig_type=std_logic lab=decb}
C {lab_pin.sym} 2020 270 0 0 {name=l115 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2020 240 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {to_d1 = DEC and en} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 360 0 0 {name=Msa2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 330 0 0 {name=l117 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1980 360 0 1 {name=l118 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 390 0 0 {name=l119 sig_type=std_logic lab=to_d1}
C {lab_pin.sym} 2020 360 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {NOR gate, PMOS stack twice as wide} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 480 0 0 {name=Msa3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 450 0 0 {name=l121 sig_type=std_logic lab=to_d1}
C {lab_pin.sym} 1980 480 0 1 {name=l122 sig_type=std_logic lab=decb}
C {lab_pin.sym} 2020 510 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 480 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {NOR gate, PMOS stack twice as wide} 2040 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Msa4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l125 sig_type=std_logic lab=to_d1}
C {lab_pin.sym} 1980 600 0 1 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 630 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {NOR gate, PMOS stack twice as wide} 2040 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 720 0 0 {name=Msb1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 690 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 720 0 1 {name=l130 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2020 750 0 0 {name=l131 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2020 720 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {to_out1 = not DEC and en, low threshold: a dead band with to_d1} 2040 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 840 0 0 {name=Msb2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 810 0 0 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1980 840 0 1 {name=l134 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 870 0 0 {name=l135 sig_type=std_logic lab=to_out1}
C {lab_pin.sym} 2020 840 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {NOR gate with a weak long PMOS: low threshold for the dead band} 2040 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=Msb3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 930 0 0 {name=l137 sig_type=std_logic lab=to_out1}
C {lab_pin.sym} 1980 960 0 1 {name=l138 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 2020 990 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 960 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {NOR gate with a weak long PMOS: low threshold for the dead band} 2040 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1080 0 0 {name=Msb4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1050 0 0 {name=l141 sig_type=std_logic lab=to_out1}
C {lab_pin.sym} 1980 1080 0 1 {name=l142 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 1110 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1080 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {REFERENCE COPIES} 2860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=Msw
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -30 0 0 {name=l145 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2880 0 0 1 {name=l146 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 30 0 0 {name=l147 sig_type=std_logic lab=k0}
C {lab_pin.sym} 2920 0 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {switch at the stack top: 1u/0.13u, a few mV at 0.1 uA} 2940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 120 0 0 {name=Mk1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 90 0 0 {name=l149 sig_type=std_logic lab=k0}
C {lab_pin.sym} 2880 120 0 1 {name=l150 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 150 0 0 {name=l151 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2920 120 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {five 0.5u/2u in series: 1/10 of an NREF unit, 0.1 uA} 2940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 240 0 0 {name=Mk2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 210 0 0 {name=l153 sig_type=std_logic lab=k1}
C {lab_pin.sym} 2880 240 0 1 {name=l154 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 270 0 0 {name=l155 sig_type=std_logic lab=k2}
C {lab_pin.sym} 2920 240 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {same unit as the first of the stack} 2940 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 360 0 0 {name=Mk3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 330 0 0 {name=l157 sig_type=std_logic lab=k2}
C {lab_pin.sym} 2880 360 0 1 {name=l158 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 390 0 0 {name=l159 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2920 360 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {same unit as the first of the stack} 2940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=Mk4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 450 0 0 {name=l161 sig_type=std_logic lab=k3}
C {lab_pin.sym} 2880 480 0 1 {name=l162 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 510 0 0 {name=l163 sig_type=std_logic lab=k4}
C {lab_pin.sym} 2920 480 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {same unit as the first of the stack} 2940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=Mk5
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 570 0 0 {name=l165 sig_type=std_logic lab=k4}
C {lab_pin.sym} 2880 600 0 1 {name=l166 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 630 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 600 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {same unit as the first of the stack} 2940 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 720 0 0 {name=Mpd
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 690 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 720 0 1 {name=l170 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2920 750 0 0 {name=l171 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2920 720 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {mirror to the tops of both strings} 2940 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 840 0 0 {name=Mpc
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 810 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 840 0 1 {name=l174 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 870 0 0 {name=l175 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2920 840 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {mirror of the 0.1 uA copy; 2u/2u for matching, the clamp minimum} 2940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 960 0 0 {name=Mpp
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 930 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 960 0 1 {name=l178 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2920 990 0 0 {name=l179 sig_type=std_logic lab=p_top}
C {lab_pin.sym} 2920 960 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {mirror of the 0.1 uA copy; 2u/2u for matching, the clamp minimum} 2940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1080 0 0 {name=Mpn
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1050 0 0 {name=l181 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 1080 0 1 {name=l182 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2920 1110 0 0 {name=l183 sig_type=std_logic lab=n_top}
C {lab_pin.sym} 2920 1080 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {mirror of the 0.1 uA copy; 2u/2u for matching, the clamp minimum} 2940 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1200 0 0 {name=Mbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1170 0 0 {name=l185 sig_type=std_logic lab=p_bot}
C {lab_pin.sym} 2880 1200 0 1 {name=l186 sig_type=std_logic lab=en}
C {lab_pin.sym} 2920 1230 0 0 {name=l187 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 2920 1200 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {string bottoms: the same 0.1 uA copy} 2940 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1320 0 0 {name=Mbp1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1290 0 0 {name=l189 sig_type=std_logic lab=bp0}
C {lab_pin.sym} 2880 1320 0 1 {name=l190 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 1350 0 0 {name=l191 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 2920 1320 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 2940 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1440 0 0 {name=Mbp2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1410 0 0 {name=l193 sig_type=std_logic lab=bp1}
C {lab_pin.sym} 2880 1440 0 1 {name=l194 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 1470 0 0 {name=l195 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2920 1440 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 2940 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1560 0 0 {name=Mbp3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1530 0 0 {name=l197 sig_type=std_logic lab=bp2}
C {lab_pin.sym} 2880 1560 0 1 {name=l198 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 2920 1590 0 0 {name=l199 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 2920 1560 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 2940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=Mbp4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 -30 0 0 {name=l201 sig_type=std_logic lab=bp3}
C {lab_pin.sym} 3780 0 0 1 {name=l202 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 30 0 0 {name=l203 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 3820 0 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 120 0 0 {name=Mbp5
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 90 0 0 {name=l205 sig_type=std_logic lab=bp4}
C {lab_pin.sym} 3780 120 0 1 {name=l206 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 150 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 120 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 240 0 0 {name=Mbn
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 210 0 0 {name=l209 sig_type=std_logic lab=n_bot}
C {lab_pin.sym} 3780 240 0 1 {name=l210 sig_type=std_logic lab=en}
C {lab_pin.sym} 3820 270 0 0 {name=l211 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 3820 240 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {switch at the stack top: 1u/0.13u, a few mV at 0.1 uA} 3840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 360 0 0 {name=Mbn1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 330 0 0 {name=l213 sig_type=std_logic lab=bn0}
C {lab_pin.sym} 3780 360 0 1 {name=l214 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 390 0 0 {name=l215 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 3820 360 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 480 0 0 {name=Mbn2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 450 0 0 {name=l217 sig_type=std_logic lab=bn1}
C {lab_pin.sym} 3780 480 0 1 {name=l218 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 510 0 0 {name=l219 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 3820 480 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 600 0 0 {name=Mbn3
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 570 0 0 {name=l221 sig_type=std_logic lab=bn2}
C {lab_pin.sym} 3780 600 0 1 {name=l222 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 630 0 0 {name=l223 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 3820 600 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 720 0 0 {name=Mbn4
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 690 0 0 {name=l225 sig_type=std_logic lab=bn3}
C {lab_pin.sym} 3780 720 0 1 {name=l226 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 750 0 0 {name=l227 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 3820 720 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {same 0.5u/2u unit as the reference copy, so the bottom matches the top} 3840 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 840 0 0 {name=Mbn5
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 810 0 0 {name=l229 sig_type=std_logic lab=bn4}
C {lab_pin.sym} 3780 840 0 1 {name=l230 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 3820 870 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 840 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {STRINGS ON INP AND INN} 4660 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4700 0 0 0 {name=Rp8
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 -30 0 0 {name=l233 sig_type=std_logic lab=p_top}
C {lab_pin.sym} 4700 30 0 0 {name=l234 sig_type=std_logic lab=p7}
T {about 22 kOhm a segment: 0.1 uA gives about 2.2, 4.4 and 8.8 mV either side of the pin} 4740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 120 0 0 {name=Rp7
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 90 0 0 {name=l235 sig_type=std_logic lab=p7}
C {lab_pin.sym} 4700 150 0 0 {name=l236 sig_type=std_logic lab=p_up2}
T {one of eight equal segments} 4740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 240 0 0 {name=Rp6
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 210 0 0 {name=l237 sig_type=std_logic lab=p_up2}
C {lab_pin.sym} 4700 270 0 0 {name=l238 sig_type=std_logic lab=p_up1}
T {one of eight equal segments} 4740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 360 0 0 {name=Rp5
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 330 0 0 {name=l239 sig_type=std_logic lab=p_up1}
C {lab_pin.sym} 4700 390 0 0 {name=l240 sig_type=std_logic lab=INP}
T {one of eight equal segments} 4740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 480 0 0 {name=Rp4
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 450 0 0 {name=l241 sig_type=std_logic lab=INP}
C {lab_pin.sym} 4700 510 0 0 {name=l242 sig_type=std_logic lab=p_dn1}
T {one of eight equal segments} 4740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 600 0 0 {name=Rp3
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 570 0 0 {name=l243 sig_type=std_logic lab=p_dn1}
C {lab_pin.sym} 4700 630 0 0 {name=l244 sig_type=std_logic lab=p_dn2}
T {one of eight equal segments} 4740 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 720 0 0 {name=Rp2
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 690 0 0 {name=l245 sig_type=std_logic lab=p_dn2}
C {lab_pin.sym} 4700 750 0 0 {name=l246 sig_type=std_logic lab=p2}
T {one of eight equal segments} 4740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 840 0 0 {name=Rp1
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 810 0 0 {name=l247 sig_type=std_logic lab=p2}
C {lab_pin.sym} 4700 870 0 0 {name=l248 sig_type=std_logic lab=p_bot}
T {one of eight equal segments} 4740 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 960 0 0 {name=Rn8
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 930 0 0 {name=l249 sig_type=std_logic lab=n_top}
C {lab_pin.sym} 4700 990 0 0 {name=l250 sig_type=std_logic lab=n7}
T {one of eight equal segments} 4740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1080 0 0 {name=Rn7
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 1050 0 0 {name=l251 sig_type=std_logic lab=n7}
C {lab_pin.sym} 4700 1110 0 0 {name=l252 sig_type=std_logic lab=n_up2}
T {one of eight equal segments} 4740 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1200 0 0 {name=Rn6
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 1170 0 0 {name=l253 sig_type=std_logic lab=n_up2}
C {lab_pin.sym} 4700 1230 0 0 {name=l254 sig_type=std_logic lab=n_up1}
T {one of eight equal segments} 4740 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1320 0 0 {name=Rn5
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 1290 0 0 {name=l255 sig_type=std_logic lab=n_up1}
C {lab_pin.sym} 4700 1350 0 0 {name=l256 sig_type=std_logic lab=INN}
T {one of eight equal segments} 4740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1440 0 0 {name=Rn4
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 1410 0 0 {name=l257 sig_type=std_logic lab=INN}
C {lab_pin.sym} 4700 1470 0 0 {name=l258 sig_type=std_logic lab=n_dn1}
T {one of eight equal segments} 4740 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4700 1560 0 0 {name=Rn3
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4700 1530 0 0 {name=l259 sig_type=std_logic lab=n_dn1}
C {lab_pin.sym} 4700 1590 0 0 {name=l260 sig_type=std_logic lab=n_dn2}
T {one of eight equal segments} 4740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=Rn2
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5600 -30 0 0 {name=l261 sig_type=std_logic lab=n_dn2}
C {lab_pin.sym} 5600 30 0 0 {name=l262 sig_type=std_logic lab=n2}
T {one of eight equal segments} 5640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 120 0 0 {name=Rn1
w=0.5e-6
l=42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5600 90 0 0 {name=l263 sig_type=std_logic lab=n2}
C {lab_pin.sym} 5600 150 0 0 {name=l264 sig_type=std_logic lab=n_bot}
T {TAP SELECT} 6460 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 0 0 0 {name=Mq1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 -30 0 0 {name=l265 sig_type=std_logic lab=p_hi}
C {lab_pin.sym} 6480 0 0 1 {name=l266 sig_type=std_logic lab=s1}
C {lab_pin.sym} 6520 30 0 0 {name=l267 sig_type=std_logic lab=p_up1}
C {lab_pin.sym} 6520 0 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {carry no DC current} 6540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 120 0 0 {name=Mq2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 90 0 0 {name=l269 sig_type=std_logic lab=p_hi}
C {lab_pin.sym} 6480 120 0 1 {name=l270 sig_type=std_logic lab=s2}
C {lab_pin.sym} 6520 150 0 0 {name=l271 sig_type=std_logic lab=p_up2}
C {lab_pin.sym} 6520 120 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 240 0 0 {name=Mq3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 210 0 0 {name=l273 sig_type=std_logic lab=p_hi}
C {lab_pin.sym} 6480 240 0 1 {name=l274 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6520 270 0 0 {name=l275 sig_type=std_logic lab=p_top}
C {lab_pin.sym} 6520 240 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 360 0 0 {name=Mq4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 330 0 0 {name=l277 sig_type=std_logic lab=p_lo}
C {lab_pin.sym} 6480 360 0 1 {name=l278 sig_type=std_logic lab=s1}
C {lab_pin.sym} 6520 390 0 0 {name=l279 sig_type=std_logic lab=p_dn1}
C {lab_pin.sym} 6520 360 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 480 0 0 {name=Mq5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 450 0 0 {name=l281 sig_type=std_logic lab=p_lo}
C {lab_pin.sym} 6480 480 0 1 {name=l282 sig_type=std_logic lab=s2}
C {lab_pin.sym} 6520 510 0 0 {name=l283 sig_type=std_logic lab=p_dn2}
C {lab_pin.sym} 6520 480 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 600 0 0 {name=Mq6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 570 0 0 {name=l285 sig_type=std_logic lab=p_lo}
C {lab_pin.sym} 6480 600 0 1 {name=l286 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6520 630 0 0 {name=l287 sig_type=std_logic lab=p_bot}
C {lab_pin.sym} 6520 600 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 720 0 0 {name=Mq7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 690 0 0 {name=l289 sig_type=std_logic lab=n_hi}
C {lab_pin.sym} 6480 720 0 1 {name=l290 sig_type=std_logic lab=s1}
C {lab_pin.sym} 6520 750 0 0 {name=l291 sig_type=std_logic lab=n_up1}
C {lab_pin.sym} 6520 720 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 840 0 0 {name=Mq8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 810 0 0 {name=l293 sig_type=std_logic lab=n_hi}
C {lab_pin.sym} 6480 840 0 1 {name=l294 sig_type=std_logic lab=s2}
C {lab_pin.sym} 6520 870 0 0 {name=l295 sig_type=std_logic lab=n_up2}
C {lab_pin.sym} 6520 840 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 960 0 0 {name=Mq9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 930 0 0 {name=l297 sig_type=std_logic lab=n_hi}
C {lab_pin.sym} 6480 960 0 1 {name=l298 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6520 990 0 0 {name=l299 sig_type=std_logic lab=n_top}
C {lab_pin.sym} 6520 960 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1080 0 0 {name=Mq10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1050 0 0 {name=l301 sig_type=std_logic lab=n_lo}
C {lab_pin.sym} 6480 1080 0 1 {name=l302 sig_type=std_logic lab=s1}
C {lab_pin.sym} 6520 1110 0 0 {name=l303 sig_type=std_logic lab=n_dn1}
C {lab_pin.sym} 6520 1080 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1200 0 0 {name=Mq11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1170 0 0 {name=l305 sig_type=std_logic lab=n_lo}
C {lab_pin.sym} 6480 1200 0 1 {name=l306 sig_type=std_logic lab=s2}
C {lab_pin.sym} 6520 1230 0 0 {name=l307 sig_type=std_logic lab=n_dn2}
C {lab_pin.sym} 6520 1200 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1320 0 0 {name=Mq12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1290 0 0 {name=l309 sig_type=std_logic lab=n_lo}
C {lab_pin.sym} 6480 1320 0 1 {name=l310 sig_type=std_logic lab=s3}
C {lab_pin.sym} 6520 1350 0 0 {name=l311 sig_type=std_logic lab=n_bot}
C {lab_pin.sym} 6520 1320 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {tap switch: carries no DC current, minimum size} 6540 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 1440 0 0 {name=Mc1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1410 0 0 {name=l313 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 6480 1440 0 1 {name=l314 sig_type=std_logic lab=en}
C {lab_pin.sym} 6520 1470 0 0 {name=l315 sig_type=std_logic lab=p_hi}
C {lab_pin.sym} 6520 1440 0 0 {name=l316 sig_type=std_logic lab=TAIL}
T {replica gates to TAIL when off: no current, no forward junction} 6540 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 1560 0 0 {name=Mc2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6520 1530 0 0 {name=l317 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 6480 1560 0 1 {name=l318 sig_type=std_logic lab=en}
C {lab_pin.sym} 6520 1590 0 0 {name=l319 sig_type=std_logic lab=p_lo}
C {lab_pin.sym} 6520 1560 0 0 {name=l320 sig_type=std_logic lab=TAIL}
T {gate clamp to TAIL when off: minimum size} 6540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 0 0 0 {name=Mc3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7420 -30 0 0 {name=l321 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 7380 0 0 1 {name=l322 sig_type=std_logic lab=en}
C {lab_pin.sym} 7420 30 0 0 {name=l323 sig_type=std_logic lab=n_hi}
C {lab_pin.sym} 7420 0 0 0 {name=l324 sig_type=std_logic lab=TAIL}
T {gate clamp to TAIL when off: minimum size} 7440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 120 0 0 {name=Mc4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7420 90 0 0 {name=l325 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 7380 120 0 1 {name=l326 sig_type=std_logic lab=en}
C {lab_pin.sym} 7420 150 0 0 {name=l327 sig_type=std_logic lab=n_lo}
C {lab_pin.sym} 7420 120 0 0 {name=l328 sig_type=std_logic lab=TAIL}
T {REPLICA OF THE INPUT PAIR} 8260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8300 0 0 0 {name=Mra1
l=0.3u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8320 -30 0 0 {name=l329 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 8280 0 0 1 {name=l330 sig_type=std_logic lab=p_lo}
C {lab_pin.sym} 8320 30 0 0 {name=l331 sig_type=std_logic lab=x}
C {lab_pin.sym} 8320 0 0 0 {name=l332 sig_type=std_logic lab=TAIL}
T {a quarter finger of the pair at each pin: density follows the pair at both trips} 8340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8300 120 0 0 {name=Mra2
l=0.3u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8320 90 0 0 {name=l333 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 8280 120 0 1 {name=l334 sig_type=std_logic lab=n_lo}
C {lab_pin.sym} 8320 150 0 0 {name=l335 sig_type=std_logic lab=x}
C {lab_pin.sym} 8320 120 0 0 {name=l336 sig_type=std_logic lab=TAIL}
T {quarter finger of the pair (1.25u/0.3u): same density and length} 8340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8300 240 0 0 {name=Mrb1
l=0.3u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8320 210 0 0 {name=l337 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 8280 240 0 1 {name=l338 sig_type=std_logic lab=p_hi}
C {lab_pin.sym} 8320 270 0 0 {name=l339 sig_type=std_logic lab=nb}
C {lab_pin.sym} 8320 240 0 0 {name=l340 sig_type=std_logic lab=TAIL}
T {quarter finger of the pair (1.25u/0.3u): same density and length} 8340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8300 360 0 0 {name=Mrb2
l=0.3u
w=1.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8320 330 0 0 {name=l341 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 8280 360 0 1 {name=l342 sig_type=std_logic lab=n_hi}
C {lab_pin.sym} 8320 390 0 0 {name=l343 sig_type=std_logic lab=nb}
C {lab_pin.sym} 8320 360 0 0 {name=l344 sig_type=std_logic lab=TAIL}
T {quarter finger of the pair (1.25u/0.3u): same density and length} 8340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 480 0 0 {name=Mlb
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8320 450 0 0 {name=l345 sig_type=std_logic lab=nb}
C {lab_pin.sym} 8280 480 0 1 {name=l346 sig_type=std_logic lab=nb}
C {lab_pin.sym} 8320 510 0 0 {name=l347 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8320 480 0 0 {name=l348 sig_type=std_logic lab=VSS}
T {about the density of the pair's load, so nb sits near D1} 8340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 600 0 0 {name=Mlb2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8320 570 0 0 {name=l349 sig_type=std_logic lab=x}
C {lab_pin.sym} 8280 600 0 1 {name=l350 sig_type=std_logic lab=nb}
C {lab_pin.sym} 8320 630 0 0 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8320 600 0 0 {name=l352 sig_type=std_logic lab=VSS}
T {HOLD X AT NB} 9160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 0 0 0 {name=Mos1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {amplifier power switch: minimum size, carries Ib/16} 9240 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 9220 -30 0 0 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 9180 0 0 1 {name=l354 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 9220 30 0 0 {name=l355 sig_type=std_logic lab=os}
C {lab_pin.sym} 9220 0 0 0 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 120 0 0 {name=Mos2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {amplifier power switch: minimum size, carries Ib/16} 9240 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 9220 90 0 0 {name=l357 sig_type=std_logic lab=os}
C {lab_pin.sym} 9180 120 0 1 {name=l358 sig_type=std_logic lab=enb}
C {lab_pin.sym} 9220 150 0 0 {name=l359 sig_type=std_logic lab=on}
C {lab_pin.sym} 9220 120 0 0 {name=l360 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 240 0 0 {name=Mot
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 9220 210 0 0 {name=l361 sig_type=std_logic lab=on}
C {lab_pin.sym} 9180 240 0 1 {name=l362 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 9220 270 0 0 {name=l363 sig_type=std_logic lab=ot}
C {lab_pin.sym} 9220 240 0 0 {name=l364 sig_type=std_logic lab=VDD}
T {Ib/16} 9240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 360 0 0 {name=Moa
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 9220 330 0 0 {name=l365 sig_type=std_logic lab=ot}
C {lab_pin.sym} 9180 360 0 1 {name=l366 sig_type=std_logic lab=x}
C {lab_pin.sym} 9220 390 0 0 {name=l367 sig_type=std_logic lab=oa}
C {lab_pin.sym} 9220 360 0 0 {name=l368 sig_type=std_logic lab=ot}
T {minimum logic gate, PMOS stacks twice as wide} 9240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9200 480 0 0 {name=Mob
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 9220 450 0 0 {name=l369 sig_type=std_logic lab=ot}
C {lab_pin.sym} 9180 480 0 1 {name=l370 sig_type=std_logic lab=nb}
C {lab_pin.sym} 9220 510 0 0 {name=l371 sig_type=std_logic lab=gf}
C {lab_pin.sym} 9220 480 0 0 {name=l372 sig_type=std_logic lab=ot}
T {minimum logic gate, PMOS stacks twice as wide} 9240 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 600 0 0 {name=Mola
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9220 570 0 0 {name=l373 sig_type=std_logic lab=oa}
C {lab_pin.sym} 9180 600 0 1 {name=l374 sig_type=std_logic lab=oa}
C {lab_pin.sym} 9220 630 0 0 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9220 600 0 0 {name=l376 sig_type=std_logic lab=VSS}
T {amplifier load 1u/4u, same unit as Mf so gf sits near oa} 9240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 720 0 0 {name=Molb
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9220 690 0 0 {name=l377 sig_type=std_logic lab=gf}
C {lab_pin.sym} 9180 720 0 1 {name=l378 sig_type=std_logic lab=oa}
C {lab_pin.sym} 9220 750 0 0 {name=l379 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9220 720 0 0 {name=l380 sig_type=std_logic lab=VSS}
T {amplifier load 1u/4u, same unit as Mf so gf sits near oa} 9240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 840 0 0 {name=Mf
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9220 810 0 0 {name=l381 sig_type=std_logic lab=x}
C {lab_pin.sym} 9180 840 0 1 {name=l382 sig_type=std_logic lab=gf}
C {lab_pin.sym} 9220 870 0 0 {name=l383 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9220 840 0 0 {name=l384 sig_type=std_logic lab=VSS}
T {takes the replica's difference, so x equals nb} 9240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 960 0 0 {name=Mgc
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 9220 930 0 0 {name=l385 sig_type=std_logic lab=gf}
C {lab_pin.sym} 9180 960 0 1 {name=l386 sig_type=std_logic lab=enb}
C {lab_pin.sym} 9220 990 0 0 {name=l387 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 9220 960 0 0 {name=l388 sig_type=std_logic lab=VSS}
T {HYSTERESIS CURRENT} 10060 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 0 0 0 {name=Mhd
l=4u
w=15u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10120 -30 0 0 {name=l389 sig_type=std_logic lab=hd}
C {lab_pin.sym} 10080 0 0 1 {name=l390 sig_type=std_logic lab=gf}
C {lab_pin.sym} 10120 30 0 0 {name=l391 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10120 0 0 0 {name=l392 sig_type=std_logic lab=VSS}
T {15 copies from D1, 12 from OUT1: OUT1 sits above D1 at the trip} 10140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 120 0 0 {name=Mho
l=4u
w=12u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10120 90 0 0 {name=l393 sig_type=std_logic lab=ho}
C {lab_pin.sym} 10080 120 0 1 {name=l394 sig_type=std_logic lab=gf}
C {lab_pin.sym} 10120 150 0 0 {name=l395 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 10120 120 0 0 {name=l396 sig_type=std_logic lab=VSS}
T {12 times the replica's difference: a twelfth of the pair's width} 10140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 240 0 0 {name=Msd
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10120 210 0 0 {name=l397 sig_type=std_logic lab=hd}
C {lab_pin.sym} 10080 240 0 1 {name=l398 sig_type=std_logic lab=to_d1}
C {lab_pin.sym} 10120 270 0 0 {name=l399 sig_type=std_logic lab=D1}
C {lab_pin.sym} 10120 240 0 0 {name=l400 sig_type=std_logic lab=VSS}
T {steering switch 2u/0.13u: tens of mV at the largest Ih} 10140 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10100 360 0 0 {name=Mso
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 10120 330 0 0 {name=l401 sig_type=std_logic lab=ho}
C {lab_pin.sym} 10080 360 0 1 {name=l402 sig_type=std_logic lab=to_out1}
C {lab_pin.sym} 10120 390 0 0 {name=l403 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 10120 360 0 0 {name=l404 sig_type=std_logic lab=VSS}
T {steering switch 2u/0.13u: tens of mV at the largest Ih} 10140 350 0 0 0.2 0.2 {}
