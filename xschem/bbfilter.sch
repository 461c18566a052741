v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
T {20 kohm: little loading of the 3 kohm first pole} 160 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R2 W=1.41 L=86 model=res_high_po spiceprefix=X mult=1}
T {20 kohm arm} 480 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C1 W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.75 pF: baseband -3 dB 5.5 to 8.6 MHz over the corners} 800 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 840 -30 0 0 {name=l7 lab=OUTP}
C {lab_pin.sym} 840 30 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 0 0 0 {name=C2 W=19 L=19 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {0.75 pF: baseband -3 dB 5.5 to 8.6 MHz over the corners} 1120 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1160 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 1160 30 0 0 {name=l10 lab=VSS}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=INN}
C {opin.sym} -200 -140 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 -100 0 0 {name=p5 lab=OUTN}
