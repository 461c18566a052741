v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -280 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -400 -240 0 0 {name=p5 lab=VCMI}
T {nbias reference} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unit 4/1 at 20 uA: every mirror scales from it} 40 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -150 -60 0 0 {name=R1 W=1.41 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -150 -90 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -150 -30 0 0 {name=l6 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -170 -60 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {10 kohm: with C1 filters the gate line} -110 -25 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 80 0 0 {name=C1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -150 50 0 0 {name=l8 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} -150 110 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {0.8 pF: 20 MHz pole on nbias} -110 115 0 0 0.15 0.15 {}
T {vcmi replica} 400 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 380 60 0 0 {name=l11 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 420 90 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 60 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {half unit: 10 uA} 440 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -150 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -120 0 0 {name=l15 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -90 0 0 {name=l16 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 420 -120 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {l=1: matches m4} 440 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -120 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -150 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 630 -120 0 0 {name=l19 sig_type=std_logic lab=PGATE}
C {lab_pin.sym} 670 -90 0 0 {name=l20 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 670 -120 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {10 uA into the replica} 690 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 20 0 0 {name=M5 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -10 0 0 {name=l22 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 630 20 0 0 {name=l23 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 670 50 0 0 {name=l24 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 670 20 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {stage 1 device at 10 uA: same density} 690 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 650 140 0 0 {name=R2 W=0.69 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 110 0 0 {name=l26 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 650 170 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 630 140 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {27 kohm: tail replica near 0.25 V} 690 175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 20 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 850 -10 0 0 {name=l29 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 850 50 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {0.8 pF: ac ground for the input bias resistors} 890 55 0 0 0.15 0.15 {}
