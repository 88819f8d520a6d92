v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one PMOS unit, pull-up limited to about Ib} 420 45 0 0 0.3 0.3 {}
T {inverter 1u and 0.5u at min L: light load on OUT2} 140 380 0 0 0.3 0.3 {}
T {buf_2 drives OUT} 600 280 0 0 0.3 0.3 {}
N 100 -60 340 -60 {lab=VDD}
N 340 -60 360 -60 {lab=VDD}
N 320 60 340 60 {lab=VDD}
N 340 60 340 -60 {lab=VDD}
N 320 180 360 180 {lab=VDD}
N 360 180 360 -60 {lab=VDD}
N 100 0 320 0 {lab=VINV}
N 320 30 320 0 {lab=VINV}
N 240 60 280 60 {lab=PBIAS}
N 320 90 320 120 {lab=nl}
N 320 120 320 150 {lab=nl}
N 180 240 240 240 {lab=OUT2}
N 280 180 240 180 {lab=OUT2}
N 240 180 240 240 {lab=OUT2}
N 240 240 240 300 {lab=OUT2}
N 240 300 280 300 {lab=OUT2}
N 320 210 320 240 {lab=INV}
N 320 240 320 270 {lab=INV}
N 320 240 460 240 {lab=INV}
N 460 240 500 240 {lab=INV}
N 460 240 460 180 {lab=INV}
N 580 240 640 240 {lab=OUT}
N 320 300 340 300 {lab=VSS}
N 340 300 340 360 {lab=VSS}
N 320 330 320 360 {lab=VSS}
N 100 360 320 360 {lab=VSS}
N 320 360 340 360 {lab=VSS}
C {ipin.sym} 180 240 0 0 {name=p1 lab=OUT2}
C {ipin.sym} 240 60 0 0 {name=p2 lab=PBIAS}
C {iopin.sym} 100 0 0 1 {name=p3 lab=VINV}
C {iopin.sym} 460 180 0 0 {name=p4 lab=INV}
C {opin.sym} 640 240 0 0 {name=p5 lab=OUT}
C {iopin.sym} 100 -60 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 360 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 60 0 0 {name=Mlim
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mup
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mdn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 540 240 0 0 {name=xbuf VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 320 120 0 0 {name=l1 sig_type=std_logic lab=nl}
