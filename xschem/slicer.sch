v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: light load on the clock source} 160 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x n for mobility} 480 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=CKB}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives tail and resets} 800 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives tail and resets} 1120 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 1180 30 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak tail: low input overdrive, long integration} 1440 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.5 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {12 um2: offset 1.8 mV, short l for integration gain} 1760 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=DP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M7 L=0.5 W=24 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
T {12 um2: offset 1.8 mV, short l for integration gain} 160 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 220 230 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2 um2: offset divided by the integration gain} 480 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 170 0 0 {name=l29 lab=SN}
C {lab_pin.sym} 500 200 0 0 {name=l30 lab=RN}
C {lab_pin.sym} 540 230 0 0 {name=l31 lab=DP}
C {lab_pin.sym} 540 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2 um2: offset divided by the integration gain} 800 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 860 170 0 0 {name=l33 lab=RN}
C {lab_pin.sym} 820 200 0 0 {name=l34 lab=SN}
C {lab_pin.sym} 860 230 0 0 {name=l35 lab=DN}
C {lab_pin.sym} 860 200 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch pmos: half the nmos drive} 1120 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1140 200 0 0 {name=l38 lab=RN}
C {lab_pin.sym} 1180 230 0 0 {name=l39 lab=SN}
C {lab_pin.sym} 1180 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {latch pmos: half the nmos drive} 1440 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 170 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1460 200 0 0 {name=l42 lab=SN}
C {lab_pin.sym} 1500 230 0 0 {name=l43 lab=RN}
C {lab_pin.sym} 1500 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset: 25 fF in under 5 ns} 1760 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=SN}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset} 160 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 220 430 0 0 {name=l51 lab=RN}
C {lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset clears the last decision} 480 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 370 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 500 400 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 540 430 0 0 {name=l55 lab=DP}
C {lab_pin.sym} 540 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {reset} 800 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 860 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 860 430 0 0 {name=l59 lab=DN}
C {lab_pin.sym} 860 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum: light load on latch} 1120 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1140 400 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 1180 430 0 0 {name=l63 lab=Q}
C {lab_pin.sym} 1180 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum} 1440 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 370 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1460 400 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1500 430 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 1500 400 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1760 445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1820 370 0 0 {name=l69 lab=Q}
C {lab_pin.sym} 1780 400 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 1820 430 0 0 {name=l71 lab=XQ}
C {lab_pin.sym} 1820 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {sn at the grounded end: load independent of q} 160 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 570 0 0 {name=l73 lab=XQ}
C {lab_pin.sym} 180 600 0 0 {name=l74 lab=SN}
C {lab_pin.sym} 220 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum} 480 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 540 570 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l78 lab=RN}
C {lab_pin.sym} 540 630 0 0 {name=l79 lab=QB}
C {lab_pin.sym} 540 600 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum} 800 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 860 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 860 630 0 0 {name=l83 lab=QB}
C {lab_pin.sym} 860 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum} 1120 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 570 0 0 {name=l85 lab=QB}
C {lab_pin.sym} 1140 600 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1180 630 0 0 {name=l87 lab=XQB}
C {lab_pin.sym} 1180 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {rn at the grounded end: load independent of q} 1440 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 1500 570 0 0 {name=l89 lab=XQB}
C {lab_pin.sym} 1460 600 0 0 {name=l90 lab=RN}
C {lab_pin.sym} 1500 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1500 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {drives 20 fF in under 0.5 ns} 1760 645 0 0 0.12 0.12 {}
C {lab_pin.sym} 1820 570 0 0 {name=l93 lab=DATA}
C {lab_pin.sym} 1780 600 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 1820 630 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x n for mobility} 160 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 770 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 180 800 0 0 {name=l98 lab=QB}
C {lab_pin.sym} 220 830 0 0 {name=l99 lab=DATA}
C {lab_pin.sym} 220 800 0 0 {name=l100 lab=VDD}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -100 0 0 {name=p5 lab=CLK}
C {opin.sym} -200 -60 0 0 {name=p6 lab=DATA}
