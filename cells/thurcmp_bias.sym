v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=NREF dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=CODE1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CODE2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=PDIB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=PBIAS dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {NREF} -75 -66 0 0 0.2 0.2 {}
T {CODE0} -75 -26 0 0 0.2 0.2 {}
T {CODE1} -75 -6 0 0 0.2 0.2 {}
T {CODE2} -75 14 0 0 0.2 0.2 {}
T {PDIB} -75 54 0 0 0.2 0.2 {}
T {PBIAS} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
