v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=TRIM0}
C {ipin.sym} -400 -320 0 0 {name=p11 lab=TRIMH}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=NBIAS}
C {opin.sym} -400 -240 0 0 {name=p9 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p10 lab=OUTN}
T {lattice all-pass, 90 deg lag at 80 MHz with the multiplier load} -400 -700 0 0 0.25 0.25 {}
T {series arms} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -460 0 0 {name=R1 W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -490 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 0 -430 0 1 {name=l2 lab=OUTP}
C {lab_pin.sym} -20 -460 0 0 {name=l3 lab=VSS}
T {29 um2: 20 kohm, 90 deg at code 3, 0.4% match} -40 -415 0 0 0.12 0.12 {}
C {sky130_fd_pr/res_high_po.sym} 400 -460 0 0 {name=R2 W=0.69 L=42 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -490 0 1 {name=l4 lab=INN}
C {lab_pin.sym} 400 -430 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 -460 0 0 {name=l6 lab=VSS}
T {29 um2: 20 kohm, 90 deg at code 3, 0.4% match} 360 -415 0 0 0.12 0.12 {}
T {level-shift sinks} 800 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -460 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -490 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 780 -460 0 0 {name=l8 lab=NBIAS}
C {lab_pin.sym} 820 -430 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 820 -460 0 1 {name=l10 lab=VSS}
T {5 uA: 0.1 V shift, tail in saturation at slow} 760 -415 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=M2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -490 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} 1180 -460 0 0 {name=l12 lab=NBIAS}
C {lab_pin.sym} 1220 -430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1220 -460 0 1 {name=l14 lab=VSS}
T {5 uA: 0.1 V shift, tail in saturation at slow} 1160 -415 0 0 0.12 0.12 {}
T {cross arm INP to OUTN: 2 fixed units, trim 1, 2, 4 bit units} 0 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C1 W=3.4 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 0 -170 0 1 {name=l16 lab=INP}
T {3.4 x 2.8 um: 21.4 fF, sized on the extracted lag} -40 -155 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -200 0 0 {name=C2 W=3.4 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {second fixed unit, own instance} 180 -155 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 220 -170 0 1 {name=l18 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50 0 0 {name=C7 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=l27 lab=OUTN}
C {lab_pin.sym} 0 80 0 1 {name=l28 lab=XP0}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} -40 95 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l29 lab=INP}
C {lab_pin.sym} 20 -20 0 1 {name=l30 lab=XP0}
C {lab_pin.sym} -20 -50 0 0 {name=l31 lab=TRIMB0}
C {lab_pin.sym} 20 -50 0 1 {name=l32 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} -40 -5 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 50 0 0 {name=C8 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 20 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 660 80 0 1 {name=l34 lab=XP1}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} 620 95 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 50 0 0 {name=C9 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 770 95 0 0 0.12 0.12 {}
C {lab_pin.sym} 810 20 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 810 80 0 1 {name=l36 lab=XP1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -50 0 0 {name=M4 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -80 0 1 {name=l37 lab=INP}
C {lab_pin.sym} 680 -20 0 1 {name=l38 lab=XP1}
C {lab_pin.sym} 640 -50 0 0 {name=l39 lab=TRIMB1}
C {lab_pin.sym} 680 -50 0 1 {name=l40 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} 620 -5 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 50 0 0 {name=C10 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 1320 80 0 1 {name=l42 lab=XP2}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} 1280 95 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 50 0 0 {name=C11 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1430 95 0 0 0.12 0.12 {}
C {lab_pin.sym} 1470 20 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1470 80 0 1 {name=l44 lab=XP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 50 0 0 {name=C12 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1580 95 0 0 0.12 0.12 {}
C {lab_pin.sym} 1620 20 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1620 80 0 1 {name=l46 lab=XP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 50 0 0 {name=C13 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1730 95 0 0 0.12 0.12 {}
C {lab_pin.sym} 1770 20 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 1770 80 0 1 {name=l48 lab=XP2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -50 0 0 {name=M5 L=0.35 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 -80 0 1 {name=l49 lab=INP}
C {lab_pin.sym} 1340 -20 0 1 {name=l50 lab=XP2}
C {lab_pin.sym} 1300 -50 0 0 {name=l51 lab=TRIMB2}
C {lab_pin.sym} 1340 -50 0 1 {name=l52 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} 1280 -5 0 0 0.12 0.12 {}
T {cross arm INN to OUTP: 2 fixed units, trim 1, 2, 4 bit units} 0 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C14 W=3.4 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l53 lab=OUTP}
C {lab_pin.sym} 0 330 0 1 {name=l54 lab=INN}
T {3.4 x 2.8 um: 21.4 fF, sized on the extracted lag} -40 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 300 0 0 {name=C15 W=3.4 L=2.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {second fixed unit, own instance} 180 345 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 270 0 1 {name=l55 lab=OUTP}
C {lab_pin.sym} 220 330 0 1 {name=l56 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 550 0 0 {name=C20 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 1 {name=l65 lab=OUTP}
C {lab_pin.sym} 0 580 0 1 {name=l66 lab=XN0}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} -40 595 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l67 lab=INN}
C {lab_pin.sym} 20 480 0 1 {name=l68 lab=XN0}
C {lab_pin.sym} -20 450 0 0 {name=l69 lab=TRIMB0}
C {lab_pin.sym} 20 450 0 1 {name=l70 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} -40 495 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 550 0 0 {name=C21 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 520 0 1 {name=l71 lab=OUTP}
C {lab_pin.sym} 660 580 0 1 {name=l72 lab=XN1}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} 620 595 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 810 550 0 0 {name=C22 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 770 595 0 0 0.12 0.12 {}
C {lab_pin.sym} 810 520 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 810 580 0 1 {name=l74 lab=XN1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 450 0 0 {name=M7 L=0.35 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 420 0 1 {name=l75 lab=INN}
C {lab_pin.sym} 680 480 0 1 {name=l76 lab=XN1}
C {lab_pin.sym} 640 450 0 0 {name=l77 lab=TRIMB1}
C {lab_pin.sym} 680 450 0 1 {name=l78 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} 620 495 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 550 0 0 {name=C23 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l79 lab=OUTP}
C {lab_pin.sym} 1320 580 0 1 {name=l80 lab=XN2}
T {2 x 2.4 um bit unit: 11.3 fF, lsb 9 deg at slow} 1280 595 0 0 0.12 0.12 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1470 550 0 0 {name=C24 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1430 595 0 0 0.12 0.12 {}
C {lab_pin.sym} 1470 520 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1470 580 0 1 {name=l82 lab=XN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 550 0 0 {name=C25 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1580 595 0 0 0.12 0.12 {}
C {lab_pin.sym} 1620 520 0 1 {name=l83 lab=OUTP}
C {lab_pin.sym} 1620 580 0 1 {name=l84 lab=XN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1770 550 0 0 {name=C26 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {bit unit, own instance} 1730 595 0 0 0.12 0.12 {}
C {lab_pin.sym} 1770 520 0 1 {name=l85 lab=OUTP}
C {lab_pin.sym} 1770 580 0 1 {name=l86 lab=XN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 450 0 0 {name=M8 L=0.35 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 420 0 1 {name=l87 lab=INN}
C {lab_pin.sym} 1340 480 0 1 {name=l88 lab=XN2}
C {lab_pin.sym} 1300 450 0 0 {name=l89 lab=TRIMB2}
C {lab_pin.sym} 1340 450 0 1 {name=l90 lab=VDD}
T {2 um per unit: omega ron c 0.04 at slow} 1280 495 0 0 0.12 0.12 {}
T {trim inverters} 2200 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2180 300 0 0 {name=l92 lab=TRIM0}
C {lab_pin.sym} 2220 330 0 1 {name=l93 lab=TRIMB0}
C {lab_pin.sym} 2220 300 0 1 {name=l94 lab=VDD}
T {2x n for mobility: one switch gate} 2160 345 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate drive} 2160 465 0 0 0.12 0.12 {}
C {lab_pin.sym} 2220 390 0 1 {name=l95 lab=TRIMB0}
C {lab_pin.sym} 2180 420 0 0 {name=l96 lab=TRIM0}
C {lab_pin.sym} 2220 450 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2220 420 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x n for mobility} 2460 345 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 270 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 2480 300 0 0 {name=l100 lab=TRIM1}
C {lab_pin.sym} 2520 330 0 1 {name=l101 lab=TRIMB1}
C {lab_pin.sym} 2520 300 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 420 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate drive} 2460 465 0 0 0.12 0.12 {}
C {lab_pin.sym} 2520 390 0 1 {name=l103 lab=TRIMB1}
C {lab_pin.sym} 2480 420 0 0 {name=l104 lab=TRIM1}
C {lab_pin.sym} 2520 450 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2520 420 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x n for mobility} 2760 345 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 270 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2780 300 0 0 {name=l108 lab=TRIM2}
C {lab_pin.sym} 2820 330 0 1 {name=l109 lab=TRIMB2}
C {lab_pin.sym} 2820 300 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate drive} 2760 465 0 0 0.12 0.12 {}
C {lab_pin.sym} 2820 390 0 1 {name=l111 lab=TRIMB2}
C {lab_pin.sym} 2780 420 0 0 {name=l112 lab=TRIM2}
C {lab_pin.sym} 2820 450 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2820 420 0 1 {name=l114 lab=VSS}
T {half bit: one unit in the INP to OUTN arm only, for the search} 1950 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 50 0 0 {name=C27 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1950 20 0 1 {name=l115 lab=OUTN}
C {lab_pin.sym} 1950 80 0 1 {name=l116 lab=XPH}
T {one bit unit in one arm: half a step of the differential lag} 1910 95 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 -50 0 0 {name=M15 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 -80 0 1 {name=l117 lab=INP}
C {lab_pin.sym} 1970 -20 0 1 {name=l118 lab=XPH}
C {lab_pin.sym} 1930 -50 0 0 {name=l119 lab=TRIMBH}
C {lab_pin.sym} 1970 -50 0 1 {name=l120 lab=VDD}
T {as bit 0: omega ron c 0.04 at slow} 1910 -5 0 0 0.12 0.12 {}
T {balance for the half bit in the INN to OUTP arm, switch held off} 1950 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 550 0 0 {name=C28 W=2 L=2.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1950 520 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 1950 580 0 1 {name=l122 lab=XNH}
T {same unit, so both outputs see one off bit when TRIMH is low} 1910 595 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1950 450 0 0 {name=M18 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1970 420 0 1 {name=l123 lab=INN}
C {lab_pin.sym} 1970 480 0 1 {name=l124 lab=XNH}
C {lab_pin.sym} 1930 450 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1970 450 0 1 {name=l126 lab=VDD}
T {same switch as the half bit, gate on VDD} 1910 495 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {2x n for mobility} 3060 345 0 0 0.12 0.12 {}
C {lab_pin.sym} 3120 270 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 3080 300 0 0 {name=l128 lab=TRIMH}
C {lab_pin.sym} 3120 330 0 1 {name=l129 lab=TRIMBH}
C {lab_pin.sym} 3120 300 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 420 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate drive} 3060 465 0 0 0.12 0.12 {}
C {lab_pin.sym} 3120 390 0 1 {name=l131 lab=TRIMBH}
C {lab_pin.sym} 3080 420 0 0 {name=l132 lab=TRIMH}
C {lab_pin.sym} 3120 450 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 3120 420 0 1 {name=l134 lab=VSS}
