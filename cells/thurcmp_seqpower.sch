v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: two in series for the stack effect on the off current, 4u for the clock-edge dip on VDDC} 0 -150 0 0 0.2 0.2 {}
T {decap: about 0.6 pF halves the clock-edge dip, empty while the header is off} 400 -150 0 0 0.2 0.2 {}
T {discharge: minimum width, it sinks only the header off current} 0 170 0 0 0.2 0.2 {}
T {READY pull-down: 2u long for the low threshold of a long channel, which holds READY low through a 1 us ramp at ss_cold,} 400 170 0 0 0.2 0.2 {}
T {while 0.3u wide it pulls a READY that the sequencer drives high down by 5% at most, so it never decides READY} 400 185 0 0 0.2 0.2 {}
T {filter: rhigh alone, about 80 kOhm (54 squares) into the pull-down gate, so that short PD pulses barely reach it} 400 200 0 0 0.2 0.2 {}
T {and its gate capacitance stays off the PD pin} 400 230 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=PD}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VDDC}
C {iopin.sym} -200 80 0 0 {name=p3 lab=READY}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -60 0 0 {name=Mheader_top
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 40 0 0 {name=Mheader_bottom
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -60 0 0 {name=Mdecap
l=4u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 260 0 0 {name=Mdischarge
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=Mready_pull
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rhigh.sym} 460 300 0 0 {name=Rfilter
w=0.5e-6
l=25e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -30 0 0 {name=l1 sig_type=std_logic lab=header_mid}
C {lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 -90 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 70 0 0 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 40 0 1 {name=l6 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 10 0 0 {name=l7 sig_type=std_logic lab=header_mid}
C {lab_pin.sym} 60 40 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -90 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -60 0 1 {name=l10 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 480 -30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 -60 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 0 {name=l13 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 20 260 0 1 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 60 290 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 260 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 270 0 0 {name=l17 sig_type=std_logic lab=READY}
C {lab_pin.sym} 680 300 0 1 {name=l18 sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 720 330 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 270 0 1 {name=l21 sig_type=std_logic lab=PD}
C {lab_pin.sym} 460 330 0 0 {name=l22 sig_type=std_logic lab=pd_slow}
