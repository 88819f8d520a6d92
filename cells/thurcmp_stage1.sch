v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch, 75 uA at <20 mV} 420 45 0 0 0.3 0.3 {}
T {5 units = 5 Ib tail} 420 165 0 0 0.3 0.3 {}
T {pair 30u/0.3u: low VSG and small drain C
bulk on tail, own n-well} 540 220 0 0 0.3 0.3 {}
T {load 12u/1u: >3 um2, L 1u for matching, VGS low for pair headroom} 140 500 0 0 0.3 0.3 {}
T {wire load} 540 445 0 0 0.3 0.3 {}
N 100 0 320 0 {lab=VDD}
N 320 0 340 0 {lab=VDD}
N 340 0 360 0 {lab=VDD}
N 320 30 320 0 {lab=VDD}
N 320 60 340 60 {lab=VDD}
N 340 60 340 0 {lab=VDD}
N 320 180 360 180 {lab=VDD}
N 360 180 360 0 {lab=VDD}
N 240 60 280 60 {lab=PDI}
N 240 180 280 180 {lab=PBIAS}
N 320 90 320 120 {lab=ns}
N 320 120 320 150 {lab=ns}
N 320 210 320 240 {lab=tail}
N 160 240 220 240 {lab=tail}
N 220 240 260 240 {lab=tail}
N 260 240 320 240 {lab=tail}
N 320 240 360 240 {lab=tail}
N 360 240 400 240 {lab=tail}
N 220 240 220 270 {lab=tail}
N 220 300 260 300 {lab=tail}
N 260 300 260 240 {lab=tail}
N 400 240 400 270 {lab=tail}
N 400 300 360 300 {lab=tail}
N 360 300 360 240 {lab=tail}
N 140 300 180 300 {lab=INP}
N 440 300 480 300 {lab=INN}
N 220 330 220 360 {lab=d1}
N 220 360 220 390 {lab=d1}
N 220 360 300 360 {lab=d1}
N 300 360 300 420 {lab=d1}
N 260 420 300 420 {lab=d1}
N 300 420 360 420 {lab=d1}
N 400 330 400 360 {lab=OUT1}
N 400 360 400 390 {lab=OUT1}
N 400 360 520 360 {lab=OUT1}
N 520 360 580 360 {lab=OUT1}
N 520 360 520 390 {lab=OUT1}
N 220 420 200 420 {lab=VSS}
N 200 420 200 480 {lab=VSS}
N 220 450 220 480 {lab=VSS}
N 400 420 420 420 {lab=VSS}
N 420 420 420 480 {lab=VSS}
N 400 450 400 480 {lab=VSS}
N 520 450 520 480 {lab=VSS}
N 100 480 200 480 {lab=VSS}
N 200 480 220 480 {lab=VSS}
N 220 480 400 480 {lab=VSS}
N 400 480 420 480 {lab=VSS}
N 420 480 520 480 {lab=VSS}
C {ipin.sym} 140 300 0 0 {name=p1 lab=INP}
C {ipin.sym} 480 300 2 0 {name=p2 lab=INN}
C {ipin.sym} 240 180 0 0 {name=p3 lab=PBIAS}
C {ipin.sym} 240 60 0 0 {name=p4 lab=PDI}
C {opin.sym} 580 360 0 0 {name=p5 lab=OUT1}
C {iopin.sym} 100 0 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 480 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=Msw
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mt
l=1u
w=8u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mp
l=0.3u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 1 {name=Mn
l=0.3u
w=30u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 420 0 1 {name=Mld
l=1u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 420 0 0 {name=Mlo
l=1u
w=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 520 420 0 0 {name=Cout1
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 0 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} 160 240 0 0 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 360 0 1 {name=l3 sig_type=std_logic lab=d1}
