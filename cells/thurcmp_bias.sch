v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 units of 1u/2u, 2 uA reference;
L 2u for matching and low leg CLM} -60 420 0 0 0.3 0.3 {}
T {base leg 0.8u/2u, I near 1 uA
at the leg's higher VDS} 420 420 0 0 0.3 0.3 {}
T {2 units = 1 dI} 660 420 0 0 0.3 0.3 {}
T {4 units = 2 dI} 900 420 0 0 0.3 0.3 {}
T {8 units = 4 dI} 1140 420 0 0 0.3 0.3 {}
T {switches 1u/0.13u in the drains, m as the leg} 420 460 0 0 0.3 0.3 {}
T {one PMOS unit 8u/1u, Ib = 1..15 uA;
wide for low tail VDsat at ss_cold} 560 20 0 0 0.3 0.3 {}
T {wire load} -130 290 0 0 0.3 0.3 {}
T {wire load} 1300 250 0 0 0.3 0.3 {}
N -100 0 480 0 {lab=VDD}
N 480 0 500 0 {lab=VDD}
N 480 30 480 0 {lab=VDD}
N 480 60 500 60 {lab=VDD}
N 500 60 500 0 {lab=VDD}
N 440 60 440 110 {lab=PBIAS}
N 440 110 480 110 {lab=PBIAS}
N 480 90 480 110 {lab=PBIAS}
N 480 110 480 140 {lab=PBIAS}
N 480 140 720 140 {lab=PBIAS}
N 720 140 960 140 {lab=PBIAS}
N 960 140 1200 140 {lab=PBIAS}
N 1200 140 1300 140 {lab=PBIAS}
N 1300 140 1380 140 {lab=PBIAS}
N 480 140 480 170 {lab=PBIAS}
N 720 140 720 170 {lab=PBIAS}
N 960 140 960 170 {lab=PBIAS}
N 1200 140 1200 170 {lab=PBIAS}
N 1300 140 1300 170 {lab=PBIAS}
N 400 200 440 200 {lab=PDIB}
N 640 200 680 200 {lab=CODE0}
N 880 200 920 200 {lab=CODE1}
N 1120 200 1160 200 {lab=CODE2}
N 480 200 500 200 {lab=VSS}
N 500 200 500 300 {lab=VSS}
N 720 200 740 200 {lab=VSS}
N 740 200 740 300 {lab=VSS}
N 960 200 980 200 {lab=VSS}
N 980 200 980 300 {lab=VSS}
N 1200 200 1220 200 {lab=VSS}
N 1220 200 1220 300 {lab=VSS}
N 480 230 480 250 {lab=nb}
N 480 250 480 270 {lab=nb}
N 720 230 720 250 {lab=n0}
N 720 250 720 270 {lab=n0}
N 960 230 960 250 {lab=n1}
N 960 250 960 270 {lab=n1}
N 1200 230 1200 250 {lab=n2}
N 1200 250 1200 270 {lab=n2}
N -100 240 -40 240 {lab=NREF}
N -40 240 60 240 {lab=NREF}
N 60 240 120 240 {lab=NREF}
N 120 240 240 240 {lab=NREF}
N 240 240 320 240 {lab=NREF}
N -40 240 -40 270 {lab=NREF}
N 120 270 120 240 {lab=NREF}
N 320 270 320 240 {lab=NREF}
N 80 300 60 300 {lab=NREF}
N 60 300 60 240 {lab=NREF}
N 280 300 240 300 {lab=NREF}
N 240 300 240 240 {lab=NREF}
N 120 300 140 300 {lab=VSS}
N 140 300 140 380 {lab=VSS}
N 120 330 120 380 {lab=VSS}
N 320 300 340 300 {lab=VSS}
N 340 300 340 380 {lab=VSS}
N 320 330 320 380 {lab=VSS}
N 480 300 500 300 {lab=VSS}
N 500 300 500 380 {lab=VSS}
N 480 330 480 380 {lab=VSS}
N 720 300 740 300 {lab=VSS}
N 740 300 740 380 {lab=VSS}
N 720 330 720 380 {lab=VSS}
N 960 300 980 300 {lab=VSS}
N 980 300 980 380 {lab=VSS}
N 960 330 960 380 {lab=VSS}
N 1200 300 1220 300 {lab=VSS}
N 1220 300 1220 380 {lab=VSS}
N 1200 330 1200 380 {lab=VSS}
N -40 330 -40 380 {lab=VSS}
N 1300 230 1300 380 {lab=VSS}
N -100 380 -40 380 {lab=VSS}
N -40 380 120 380 {lab=VSS}
N 120 380 140 380 {lab=VSS}
N 140 380 320 380 {lab=VSS}
N 320 380 340 380 {lab=VSS}
N 340 380 480 380 {lab=VSS}
N 480 380 500 380 {lab=VSS}
N 500 380 720 380 {lab=VSS}
N 720 380 740 380 {lab=VSS}
N 740 380 960 380 {lab=VSS}
N 960 380 980 380 {lab=VSS}
N 980 380 1200 380 {lab=VSS}
N 1200 380 1220 380 {lab=VSS}
N 1220 380 1300 380 {lab=VSS}
C {ipin.sym} -100 240 0 0 {name=p1 lab=NREF}
C {ipin.sym} 640 200 0 0 {name=p2 lab=CODE0}
C {ipin.sym} 880 200 0 0 {name=p3 lab=CODE1}
C {ipin.sym} 1120 200 0 0 {name=p4 lab=CODE2}
C {ipin.sym} 400 200 0 0 {name=p5 lab=PDIB}
C {opin.sym} 1380 140 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -100 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} -100 380 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=Mref1
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mref2
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=Msb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=Mmb
l=2u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=Ms0
l=0.13u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mm0
l=2u
w=1u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=Ms1
l=0.13u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=Mm1
l=2u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 200 0 0 {name=Ms2
l=0.13u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 300 0 0 {name=Mm2
l=2u
w=1u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 60 0 0 {name=Md
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -40 300 0 0 {name=Cnref
model=cparasitic
C=10f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=Cpbias
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 480 250 0 0 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720 250 0 0 {name=l2 sig_type=std_logic lab=n0}
C {lab_pin.sym} 960 250 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 250 0 0 {name=l4 sig_type=std_logic lab=n2}
C {lab_pin.sym} 440 300 0 0 {name=l5 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 680 300 0 0 {name=l6 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 920 300 0 0 {name=l7 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1160 300 0 0 {name=l8 sig_type=std_logic lab=NREF}
