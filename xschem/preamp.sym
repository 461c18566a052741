v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VCMI dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=NBIAS dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTP dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTN dir=out}
L 7 -100 -120 -80 -120 {}
T {VDD} -75 -126 0 0 0.2 0.2 {}
L 7 -100 -80 -80 -80 {}
T {VSS} -75 -86 0 0 0.2 0.2 {}
L 7 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {VCMI} -75 34 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {NBIAS} -75 74 0 0 0.2 0.2 {}
L 7 80 -120 100 -120 {}
T {OUTP} 75 -126 0 1 0.2 0.2 {}
L 7 80 -80 100 -80 {}
T {OUTN} 75 -86 0 1 0.2 0.2 {}
T {@symname} -40 -165 0 0 0.25 0.25 {}
T {@name} -20 145 0 0 0.2 0.2 {}
