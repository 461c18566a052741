v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VCMI}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=NBIAS}
C {opin.sym} -400 -160 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 -120 0 0 {name=p8 lab=OUTN}
T {input coupling} 0 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -340 0 0 {name=C1a W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -370 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -310 0 0 {name=l2 sig_type=std_logic lab=G1P}
T {1 pF: half of the 2 pF input coupling} 40 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -260 0 0 {name=C2a W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 -230 0 0 {name=l4 sig_type=std_logic lab=G1P}
T {second half of the 2 pF} 40 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R1a W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -190 0 0 {name=l5 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=G1P}
C {lab_pin.sym} -20 -160 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {40 kohm: 2 MHz high-pass} 40 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -340 0 0 {name=C1b W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 -370 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 150 -310 0 0 {name=l9 sig_type=std_logic lab=G1N}
T {1 pF: half of the 2 pF input coupling} 190 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -260 0 0 {name=C2b W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 150 -290 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 150 -230 0 0 {name=l11 sig_type=std_logic lab=G1N}
T {second half of the 2 pF} 190 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 150 -160 0 0 {name=R1b W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -190 0 0 {name=l12 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 150 -130 0 0 {name=l13 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 130 -160 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {40 kohm: 2 MHz high-pass} 190 -125 0 0 0.15 0.15 {}
T {first stage, 200 uA} 400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -340 0 0 {name=R2a W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -370 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -310 0 0 {name=l16 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 380 -340 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {5.8 kohm: the same 0.58 V drop at twice the current} 440 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 550 -340 0 0 {name=R2b W=1.41 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 -370 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -310 0 0 {name=l19 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 530 -340 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {matches r2a} 590 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -220 0 0 {name=M1a L=0.3 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l21 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 380 -220 0 0 {name=l22 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 420 -190 0 0 {name=l23 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 -220 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {gm/id near 19 at 100 uA} 440 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -220 0 0 {name=M1b L=0.3 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 570 -250 0 0 {name=l25 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 530 -220 0 0 {name=l26 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 570 -190 0 0 {name=l27 sig_type=std_logic lab=T1}
C {lab_pin.sym} 570 -220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {matches m1a, own instance for mismatch} 590 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 475 -100 0 0 {name=M1t L=1 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 495 -130 0 0 {name=l29 sig_type=std_logic lab=T1}
C {lab_pin.sym} 455 -100 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 495 -70 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 495 -100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {10 units: 200 uA} 515 -65 0 0 0.15 0.15 {}
T {interstage coupling} 800 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -340 0 0 {name=C3a W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -370 0 0 {name=l33 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 800 -310 0 0 {name=l34 sig_type=std_logic lab=G2P}
T {2 pF: blocks stage 1 offset} 840 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -260 0 0 {name=C4a W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -290 0 0 {name=l35 sig_type=std_logic lab=O1P}
C {lab_pin.sym} 800 -230 0 0 {name=l36 sig_type=std_logic lab=G2P}
T {second half of the 2 pF} 840 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 -160 0 0 {name=R3a W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -190 0 0 {name=l37 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 800 -130 0 0 {name=l38 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 780 -160 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {40 kohm: 2 MHz high-pass} 840 -125 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -340 0 0 {name=C3b W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 950 -370 0 0 {name=l40 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 950 -310 0 0 {name=l41 sig_type=std_logic lab=G2N}
T {2 pF: blocks stage 1 offset} 990 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 -260 0 0 {name=C4b W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 950 -290 0 0 {name=l42 sig_type=std_logic lab=O1N}
C {lab_pin.sym} 950 -230 0 0 {name=l43 sig_type=std_logic lab=G2N}
T {second half of the 2 pF} 990 -225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 950 -160 0 0 {name=R3b W=0.69 L=85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 -190 0 0 {name=l44 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 950 -130 0 0 {name=l45 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 930 -160 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {40 kohm: 2 MHz high-pass} 990 -125 0 0 0.15 0.15 {}
T {second stage, 300 uA} 1200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -340 0 0 {name=R4a W=2.85 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -370 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 -310 0 0 {name=l48 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 -340 0 0 {name=l49 sig_type=std_logic lab=VSS}
T {2.1 kohm: lo 250 mV at fast, pre 1.2 V slow} 1240 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1350 -340 0 0 {name=R4b W=2.85 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -370 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1350 -310 0 0 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1330 -340 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {matches r4a} 1390 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -220 0 0 {name=M2a L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 0 {name=l53 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 -220 0 0 {name=l54 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1220 -190 0 0 {name=l55 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1220 -220 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {short l: half the gate load on stage 1, 6.8 um2} 1240 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -220 0 0 {name=M2b L=0.15 W=45 nf=9 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -250 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1330 -220 0 0 {name=l58 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 1370 -190 0 0 {name=l59 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1370 -220 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {matches m2a, own instance for mismatch} 1390 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1275 -100 0 0 {name=M2t L=1 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1295 -130 0 0 {name=l61 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1255 -100 0 0 {name=l62 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1295 -70 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1295 -100 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {15 units: 300 uA} 1315 -65 0 0 0.15 0.15 {}
