v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INP dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INN dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=NREF dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CODE0 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=CODE1 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CODE2 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=HYST0 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=HYST1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=PDI dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=PDIB dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=PBIAS dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=OUT1 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=OUT2 dir=out}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
T {INP} -95 -126 0 0 0.2 0.2 {}
T {INN} -95 -106 0 0 0.2 0.2 {}
T {NREF} -95 -66 0 0 0.2 0.2 {}
T {CODE0} -95 -26 0 0 0.2 0.2 {}
T {CODE1} -95 -6 0 0 0.2 0.2 {}
T {CODE2} -95 14 0 0 0.2 0.2 {}
T {HYST0} -95 -46 0 0 0.2 0.2 {}
T {HYST1} -95 34 0 0 0.2 0.2 {}
T {PDI} -95 54 0 0 0.2 0.2 {}
T {PDIB} -95 74 0 0 0.2 0.2 {}
T {PBIAS} 95 -46 0 1 0.2 0.2 {}
T {OUT1} 95 -6 0 1 0.2 0.2 {}
T {OUT2} 95 34 0 1 0.2 0.2 {}
T {VDD} 5 -136 0 0 0.2 0.2 {}
T {VSS} 5 124 0 0 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.25 0.25 {}
T {@name} 105 -160 0 0 0.2 0.2 {}
