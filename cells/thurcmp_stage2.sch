v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {series switch, 30 uA at <20 mV} 420 45 0 0 0.3 0.3 {}
T {2 units = 2 Ib load} 420 165 0 0 0.3 0.3 {}
T {8u/0.25u: trips near the OUT1 balance level} 20 250 0 0 0.3 0.3 {}
T {foot switch, stacks the CS leakage in power-down} 140 500 0 0 0.3 0.3 {}
T {wire load} 440 325 0 0 0.3 0.3 {}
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
N 320 210 320 240 {lab=OUT2}
N 320 240 320 270 {lab=OUT2}
N 320 240 420 240 {lab=OUT2}
N 420 240 520 240 {lab=OUT2}
N 420 240 420 270 {lab=OUT2}
N 240 300 280 300 {lab=OUT1}
N 320 300 340 300 {lab=VSS}
N 340 300 340 480 {lab=VSS}
N 320 330 320 360 {lab=nf}
N 320 360 320 390 {lab=nf}
N 320 450 320 480 {lab=VSS}
N 240 420 280 420 {lab=PDIB}
N 320 420 340 420 {lab=VSS}
N 340 420 340 480 {lab=VSS}
N 420 330 420 480 {lab=VSS}
N 100 480 320 480 {lab=VSS}
N 320 480 340 480 {lab=VSS}
N 340 480 420 480 {lab=VSS}
C {ipin.sym} 240 300 0 0 {name=p1 lab=OUT1}
C {ipin.sym} 240 180 0 0 {name=p2 lab=PBIAS}
C {ipin.sym} 240 60 0 0 {name=p3 lab=PDI}
C {opin.sym} 520 240 0 0 {name=p4 lab=OUT2}
C {iopin.sym} 100 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} 100 480 0 1 {name=p6 lab=VSS}
C {ipin.sym} 240 420 0 0 {name=p7 lab=PDIB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=Msw
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mld
l=1u
w=8u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mcs
l=0.25u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 420 300 0 0 {name=Cout2
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 0 {name=l1 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 360 0 0 {name=l2 sig_type=std_logic lab=nf}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=Mfoot
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
