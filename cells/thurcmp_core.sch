v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INN}
C {ipin.sym} 0 80 0 0 {name=p3 lab=NREF}
C {ipin.sym} 0 120 0 0 {name=p4 lab=CODE0}
C {ipin.sym} 0 160 0 0 {name=p5 lab=CODE1}
C {ipin.sym} 0 200 0 0 {name=p6 lab=CODE2}
C {ipin.sym} 0 240 0 0 {name=p7 lab=PDI}
C {ipin.sym} 0 280 0 0 {name=p8 lab=PDIB}
C {opin.sym} 0 320 0 0 {name=p9 lab=PBIAS}
C {opin.sym} 0 360 0 0 {name=p10 lab=OUT1}
C {opin.sym} 0 400 0 0 {name=p11 lab=OUT2}
C {iopin.sym} 0 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} 0 480 0 0 {name=p13 lab=VSS}
C {ipin.sym} 0 520 0 0 {name=p14 lab=HYST0}
C {ipin.sym} 0 560 0 0 {name=p15 lab=HYST1}
C {thurcmp_bias.sym} 400 200 0 0 {name=xbias}
C {lab_pin.sym} 300 140 0 0 {name=l1 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 300 180 0 0 {name=l2 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 300 200 0 0 {name=l3 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 300 220 0 0 {name=l4 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 300 260 0 0 {name=l5 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 400 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {thurcmp_stage1.sym} 700 200 0 0 {name=xstage1}
C {lab_pin.sym} 600 160 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 600 180 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 600 220 0 0 {name=l11 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 600 240 0 0 {name=l12 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 800 200 0 0 {name=l13 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 700 120 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 280 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {thurcmp_stage2.sym} 1000 200 0 0 {name=xstage2}
C {lab_pin.sym} 900 180 0 0 {name=l16 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 900 220 0 0 {name=l17 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 900 240 0 0 {name=l18 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 900 160 0 0 {name=l19 sig_type=std_logic lab=PDIB}
C {lab_pin.sym} 1100 200 0 0 {name=l20 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 1000 120 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 280 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l40 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 800 220 0 1 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1100 220 0 1 {name=l42 sig_type=std_logic lab=DEC}
C {thurcmp_hyst.sym} 1400 600 0 0 {name=xhyst}
C {lab_pin.sym} 1300 530 0 0 {name=l43 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1300 550 0 0 {name=l44 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1300 570 0 0 {name=l45 sig_type=std_logic lab=NREF}
C {lab_pin.sym} 1300 590 0 0 {name=l46 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 1300 610 0 0 {name=l47 sig_type=std_logic lab=HYST0}
C {lab_pin.sym} 1300 630 0 0 {name=l48 sig_type=std_logic lab=HYST1}
C {lab_pin.sym} 1300 650 0 0 {name=l49 sig_type=std_logic lab=DEC}
C {lab_pin.sym} 1300 670 0 0 {name=l50 sig_type=std_logic lab=PDI}
C {lab_pin.sym} 1500 530 0 1 {name=l51 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1500 550 0 1 {name=l52 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1500 570 0 1 {name=l53 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 1400 480 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 720 0 0 {name=l55 sig_type=std_logic lab=VSS}
