v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=OUT1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=PBIAS dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PDI dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PDIB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT2 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DEC dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {OUT1} -75 -26 0 0 0.2 0.2 {}
T {PBIAS} -75 14 0 0 0.2 0.2 {}
T {PDI} -75 34 0 0 0.2 0.2 {}
T {PDIB} -75 -46 0 0 0.2 0.2 {}
T {OUT2} 75 -6 0 1 0.2 0.2 {}
T {DEC} 75 14 0 1 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 44 0 0 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
