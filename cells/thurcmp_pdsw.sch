v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF series switch,
2u for a negligible drop} -40 80 0 0 0.3 0.3 {}
T {power-down clamps near minimum size, small load on the nodes} 180 400 0 0 0.3 0.3 {}
T {inverter supply,
2u for a low drop at Ib} 960 40 0 0 0.3 0.3 {}
T {INV clamp while HOLD, 1u;
VINV is off then, so nothing fights it} 960 300 0 0 0.3 0.3 {}
N 100 0 440 0 {lab=VDD}
N 440 0 460 0 {lab=VDD}
N 460 0 660 0 {lab=VDD}
N 660 0 680 0 {lab=VDD}
N 680 0 880 0 {lab=VDD}
N 880 0 900 0 {lab=VDD}
N 440 30 440 0 {lab=VDD}
N 440 60 460 60 {lab=VDD}
N 460 60 460 0 {lab=VDD}
N 660 30 660 0 {lab=VDD}
N 660 60 680 60 {lab=VDD}
N 680 60 680 0 {lab=VDD}
N 880 30 880 0 {lab=VDD}
N 880 60 900 60 {lab=VDD}
N 900 60 900 0 {lab=VDD}
N 140 200 180 200 {lab=PDIB}
N 140 320 180 320 {lab=PDI}
N 220 170 220 140 {lab=IREF}
N 220 230 220 260 {lab=NREF}
N 220 260 220 290 {lab=NREF}
N 220 260 160 260 {lab=NREF}
N 440 90 440 130 {lab=PBIAS}
N 660 90 660 130 {lab=OUT2}
N 880 90 880 130 {lab=VINV}
N 440 290 440 250 {lab=OUT1}
N 880 290 880 250 {lab=INV}
N 760 190 800 190 {lab=HOLD}
N 840 60 800 60 {lab=HOLD}
N 800 60 800 190 {lab=HOLD}
N 800 190 800 320 {lab=HOLD}
N 800 320 840 320 {lab=HOLD}
N 220 200 240 200 {lab=VSS}
N 240 200 240 320 {lab=VSS}
N 220 320 240 320 {lab=VSS}
N 240 320 240 380 {lab=VSS}
N 220 350 220 380 {lab=VSS}
N 440 320 460 320 {lab=VSS}
N 460 320 460 380 {lab=VSS}
N 440 350 440 380 {lab=VSS}
N 880 320 900 320 {lab=VSS}
N 900 320 900 380 {lab=VSS}
N 880 350 880 380 {lab=VSS}
N 100 380 220 380 {lab=VSS}
N 220 380 240 380 {lab=VSS}
N 240 380 440 380 {lab=VSS}
N 440 380 460 380 {lab=VSS}
N 460 380 880 380 {lab=VSS}
N 880 380 900 380 {lab=VSS}
C {ipin.sym} 140 320 0 0 {name=p1 lab=PDI}
C {ipin.sym} 140 200 0 0 {name=p2 lab=PDIB}
C {ipin.sym} 760 190 0 0 {name=p3 lab=HOLD}
C {iopin.sym} 220 140 0 0 {name=p4 lab=IREF}
C {iopin.sym} 160 260 0 1 {name=p5 lab=NREF}
C {iopin.sym} 440 130 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} 440 250 0 0 {name=p7 lab=OUT1}
C {iopin.sym} 660 130 0 0 {name=p8 lab=OUT2}
C {iopin.sym} 880 130 0 0 {name=p9 lab=VINV}
C {iopin.sym} 880 250 0 0 {name=p10 lab=INV}
C {iopin.sym} 100 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} 100 380 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Miref
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=Mcnref
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=Mcpb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 320 0 0 {name=Mco1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=Mco2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 60 0 0 {name=Mvinv
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 320 0 0 {name=Minv
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 400 60 0 0 {name=l1 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 620 60 0 0 {name=l2 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 400 320 0 0 {name=l3 sig_type=std_logic lab=PDI}
