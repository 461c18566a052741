v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=LOP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=LON}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=RFP}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=RFN}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -400 -320 0 0 {name=p8 lab=OUTP}
C {opin.sym} -400 -280 0 0 {name=p9 lab=OUTN}
T {gilbert multiplier, OUTP - OUTN falls with the RF lag} -400 -700 0 0 0.25 0.25 {}
T {loads and first baseband pole} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=R1 W=2.85 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=OUTP}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=VSS}
T {71.2 um2: 3 kohm, 125 uA drop, offset} -40 -415 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po.sym} 400 -460 0 0 {name=R2 W=2.85 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -490 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 400 -430 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 -460 0 0 {name=l6 lab=VSS}
T {71.2 um2: 3 kohm, 125 uA drop, offset} 360 -415 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 0 0 {name=C1 W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -490 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 800 -430 0 1 {name=l8 lab=OUTN}
T {2 x 1.1 pF across the outputs: pole near 11 MHz} 760 -415 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -460 0 0 {name=C2 W=23 L=23 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 -490 0 1 {name=l9 lab=OUTN}
C {lab_pin.sym} 1100 -430 0 1 {name=l10 lab=OUTP}
T {mirrored plates keep the outputs alike} 1060 -415 0 0 0.12 0.12 {}
T {lvt switching quad} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=M3 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} -20 -160 0 0 {name=l12 lab=LOP}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=SP}
C {lab_pin.sym} 20 -160 0 1 {name=l14 lab=VSS}
T {8 um2: quad offset 2.7 mV} -40 -115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=M4 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 380 -160 0 0 {name=l16 lab=LON}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=SP}
C {lab_pin.sym} 420 -160 0 1 {name=l18 lab=VSS}
T {8 um2: quad offset 2.7 mV} 360 -115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -160 0 0 {name=M5 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 780 -160 0 0 {name=l20 lab=LON}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 820 -160 0 1 {name=l22 lab=VSS}
T {8 um2: quad offset 2.7 mV} 760 -115 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -160 0 0 {name=M6 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l23 lab=OUTP}
C {lab_pin.sym} 1180 -160 0 0 {name=l24 lab=LOP}
C {lab_pin.sym} 1220 -130 0 1 {name=l25 lab=SN}
C {lab_pin.sym} 1220 -160 0 1 {name=l26 lab=VSS}
T {8 um2: quad offset 2.7 mV} 1160 -115 0 0 0.12 0.12 {}
T {rf pair} 0 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l27 lab=SP}
C {lab_pin.sym} -20 140 0 0 {name=l28 lab=RFP}
C {lab_pin.sym} 20 170 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 20 140 0 1 {name=l30 lab=VSS}
T {short and 12 um: low vgs for the tail, about 17 fF of gate on the lattice} -40 185 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 140 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 380 140 0 0 {name=l32 lab=RFN}
C {lab_pin.sym} 420 170 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 420 140 0 1 {name=l34 lab=VSS}
T {short and 12 um: low vgs for the tail, about 17 fF of gate on the lattice} 360 185 0 0 0.12 0.12 {}
T {tail} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=M7 L=1 W=52 nf=13 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} -20 340 0 0 {name=l36 lab=NBIAS}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l38 lab=VSS}
T {250 uA from the 4/1 diode, vdsat 0.15 V at slow} -40 385 0 0 0.12 0.12 {}
