v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=INP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INN dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM0 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIMH dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=NBIAS dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 7 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {INP} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {INN} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
T {TRIM2} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
T {TRIM1} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
T {TRIM0} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
T {TRIMH} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
T {NBIAS} -75 154 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 225 0 0 0.2 0.2 {}
