v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 80 60 100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PDI dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PDIB dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=HOLD dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=IREF dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=NREF dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=PBIAS dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=OUT1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUT2 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=VINV dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=INV dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {PDI} -75 -46 0 0 0.2 0.2 {}
T {PDIB} -75 -26 0 0 0.2 0.2 {}
T {HOLD} -75 14 0 0 0.2 0.2 {}
T {IREF} 75 -66 0 1 0.2 0.2 {}
T {NREF} 75 -46 0 1 0.2 0.2 {}
T {PBIAS} 75 -26 0 1 0.2 0.2 {}
T {OUT1} 75 -6 0 1 0.2 0.2 {}
T {OUT2} 75 14 0 1 0.2 0.2 {}
T {VINV} 75 34 0 1 0.2 0.2 {}
T {INV} 75 54 0 1 0.2 0.2 {}
T {VDD} 5 -96 0 0 0.2 0.2 {}
T {VSS} 5 84 0 0 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.25 0.25 {}
T {@name} 85 -120 0 0 0.2 0.2 {}
