v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=OUT1}
C {ipin.sym} 0 40 0 0 {name=p2 lab=PBIAS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=PDI}
C {ipin.sym} 0 120 0 0 {name=p4 lab=PDIB}
C {opin.sym} 0 160 0 0 {name=p5 lab=OUT2}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
C {opin.sym} 0 280 0 0 {name=p8 lab=DEC}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Msw
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {series switch, 30 uA at <20 mV} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=Mld1
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 150 0 0 {name=l5 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 180 120 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 90 0 0 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 220 120 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {one PBIAS unit each, 2 units = 2 Ib load} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 120 0 0 {name=Mld2
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 150 0 0 {name=l9 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 480 120 0 0 {name=l10 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 520 90 0 0 {name=l11 sig_type=std_logic lab=ns}
C {lab_pin.sym} 520 120 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {load unit} 540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=Mcs
l=0.25u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 0 {name=l13 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 180 260 0 0 {name=l14 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 220 290 0 0 {name=l15 sig_type=std_logic lab=nf}
C {lab_pin.sym} 220 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {8u/0.25u: trips near the OUT1 balance level} 240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mfoot
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l17 sig_type=std_logic lab=nf}
C {lab_pin.sym} 180 400 0 0 {name=l18 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 220 430 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {foot switch, stacks the CS leakage in power-down} 240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=Mds
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l101 sig_type=std_logic lab=vdec}
C {lab_pin.sym} 180 600 0 1 {name=l102 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 220 570 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {decision copy of the output inverter at twice its size: DEC switches ahead of INV and OUT} 240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 720 0 0 {name=Mdl
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 750 0 0 {name=l105 sig_type=std_logic lab=ndec}
C {lab_pin.sym} 180 720 0 1 {name=l106 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 220 690 0 0 {name=l107 sig_type=std_logic lab=vdec}
C {lab_pin.sym} 220 720 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {W/L of two PBIAS units at half their length, to fit beside the sources: about 2 Ib, only with OUT2 at the trip} 240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 840 0 0 {name=Mdu
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {twice the output stage's 1u series PMOS} 240 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 870 0 0 {name=l109 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 180 840 0 1 {name=l110 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 220 810 0 0 {name=l111 sig_type=std_logic lab=ndec}
C {lab_pin.sym} 220 840 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=Mdd
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 0 {name=l113 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 180 960 0 1 {name=l114 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 220 990 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {twice the output stage's pull-down} 240 950 0 0 0.2 0.2 {}
