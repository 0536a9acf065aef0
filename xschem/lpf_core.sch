v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf_core.sch  SP pair and series-parallel dividers
------------------------------------------------------------} -400 -720 0 0 0.4 0.4 {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=TAIL}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=DL}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=DR}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=SL}
C {iopin.sym} -400 -350 0 0 {name=p8 lab=SR}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=GXL}
C {ipin.sym} -400 -290 0 0 {name=p10 lab=GXR}
C {iopin.sym} -400 -260 0 0 {name=p11 lab=OL}
C {iopin.sym} -400 -230 0 0 {name=p12 lab=VINT}
C {iopin.sym} -400 -200 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 -170 0 0 {name=p14 lab=RS}
C {iopin.sym} -400 -140 0 0 {name=p15 lab=RF}

T {input pair, ten 2/1 units a side, n-well on TAIL
W/L 20 at 6.4 nA for IC 0.11, short L for a low V_SG at ss, -40 C} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPL[9:0] L=1 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=PL}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 300 -500 0 0 {name=MPR[9:0] L=1 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 -470 0 1 {name=l7 lab=PR}
C {lab_pin.sym} 320 -500 0 1 {name=l8 lab=TAIL}

T {current splitter, 49 pfet 2/8 units a side, n-well of its own on VDD
off TAIL, whose well would carry 2 pF of kick from OUT into the pair
gates on VSS hold the pair drains PL, PR near 0.8 V
five units always feed DL or DR, 80 um2 of gate, near 1 mV of offset (estimate)
the other 44 reach DL or DR through lpf_rsw, or its dump in the 1 Hz range
5 of 49, not 1 of 10, centres the 1 Hz ratio's rise at 85 C
L=8 keeps the split within 0.1 % for the dump's voltage} 700 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MSFL[4:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 1 {name=l33 lab=PL}
C {lab_pin.sym} 680 -500 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 720 -470 0 1 {name=l35 lab=DL}
C {lab_pin.sym} 720 -500 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MSSL[43:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l37 lab=PL}
C {lab_pin.sym} 980 -500 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1020 -470 0 1 {name=l39 lab=SL}
C {lab_pin.sym} 1020 -500 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MSFR[4:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l41 lab=PR}
C {lab_pin.sym} 680 -300 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 720 -270 0 1 {name=l43 lab=DR}
C {lab_pin.sym} 720 -300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MSSR[43:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l45 lab=PR}
C {lab_pin.sym} 980 -300 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1020 -270 0 1 {name=l47 lab=SR}
C {lab_pin.sym} 1020 -300 0 1 {name=l48 lab=VDD}

T {divider inputs, S = 112 parallel units
0.5/4 unit, as the columns} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MIL[111:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l9 lab=DL}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=DL}
C {lab_pin.sym} 20 -230 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -260 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=MIR[111:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l13 lab=DR}
C {lab_pin.sym} 280 -260 0 0 {name=l14 lab=DR}
C {lab_pin.sym} 320 -230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -260 0 1 {name=l16 lab=VSS}

T {four fixed columns, five units in series
k = 4 halves the ratio's mismatch against one
sources on RF, tied to VSS by an always-on switch in lpf_rsw
that matches the switched columns' rail switch} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MCFL[19:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=OL,lf3_[3:0],OL,lf2_[3:0],OL,lf1_[3:0],OL,lf0_[3:0]}
C {lab_pin.sym} -20 -40 0 0 {name=l18 lab=DL}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=lf3_[3:0],RF,lf2_[3:0],RF,lf1_[3:0],RF,lf0_[3:0],RF}
C {lab_pin.sym} 20 -40 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MCFR[19:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l21 lab=VINT,rf3_[3:0],VINT,rf2_[3:0],VINT,rf1_[3:0],VINT,rf0_[3:0]}
C {lab_pin.sym} 280 -40 0 0 {name=l22 lab=DR}
C {lab_pin.sym} 320 -10 0 1 {name=l23 lab=rf3_[3:0],RF,rf2_[3:0],RF,rf1_[3:0],RF,rf0_[3:0],RF}
C {lab_pin.sym} 320 -40 0 1 {name=l24 lab=VSS}

T {35 switched columns of five in series, gates on GXL and GXR
39 against 4, not 40: the high range's gate line and columns
lag and lift its corner about 3 % more than the low range's,
so one column less centres the ratio
sources on RS, at VSS in the high range and at VDD when idle,
so the idle columns' bottom units see a negative V_GS} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MCSL[174:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l25 lab=OL,l35_[3:0],OL,l34_[3:0],OL,l33_[3:0],OL,l32_[3:0],OL,l31_[3:0],OL,l30_[3:0],OL,l29_[3:0],OL,l28_[3:0],OL,l27_[3:0],OL,l26_[3:0],OL,l25_[3:0],OL,l24_[3:0],OL,l23_[3:0],OL,l22_[3:0],OL,l21_[3:0],OL,l20_[3:0],OL,l19_[3:0],OL,l18_[3:0],OL,l17_[3:0],OL,l16_[3:0],OL,l15_[3:0],OL,l14_[3:0],OL,l13_[3:0],OL,l12_[3:0],OL,l11_[3:0],OL,l10_[3:0],OL,l9_[3:0],OL,l8_[3:0],OL,l7_[3:0],OL,l6_[3:0],OL,l5_[3:0],OL,l4_[3:0],OL,l3_[3:0],OL,l2_[3:0],OL,l1_[3:0]}
C {lab_pin.sym} -20 180 0 0 {name=l26 lab=GXL}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=l35_[3:0],RS,l34_[3:0],RS,l33_[3:0],RS,l32_[3:0],RS,l31_[3:0],RS,l30_[3:0],RS,l29_[3:0],RS,l28_[3:0],RS,l27_[3:0],RS,l26_[3:0],RS,l25_[3:0],RS,l24_[3:0],RS,l23_[3:0],RS,l22_[3:0],RS,l21_[3:0],RS,l20_[3:0],RS,l19_[3:0],RS,l18_[3:0],RS,l17_[3:0],RS,l16_[3:0],RS,l15_[3:0],RS,l14_[3:0],RS,l13_[3:0],RS,l12_[3:0],RS,l11_[3:0],RS,l10_[3:0],RS,l9_[3:0],RS,l8_[3:0],RS,l7_[3:0],RS,l6_[3:0],RS,l5_[3:0],RS,l4_[3:0],RS,l3_[3:0],RS,l2_[3:0],RS,l1_[3:0],RS}
C {lab_pin.sym} 20 180 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MCSR[174:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l29 lab=VINT,r35_[3:0],VINT,r34_[3:0],VINT,r33_[3:0],VINT,r32_[3:0],VINT,r31_[3:0],VINT,r30_[3:0],VINT,r29_[3:0],VINT,r28_[3:0],VINT,r27_[3:0],VINT,r26_[3:0],VINT,r25_[3:0],VINT,r24_[3:0],VINT,r23_[3:0],VINT,r22_[3:0],VINT,r21_[3:0],VINT,r20_[3:0],VINT,r19_[3:0],VINT,r18_[3:0],VINT,r17_[3:0],VINT,r16_[3:0],VINT,r15_[3:0],VINT,r14_[3:0],VINT,r13_[3:0],VINT,r12_[3:0],VINT,r11_[3:0],VINT,r10_[3:0],VINT,r9_[3:0],VINT,r8_[3:0],VINT,r7_[3:0],VINT,r6_[3:0],VINT,r5_[3:0],VINT,r4_[3:0],VINT,r3_[3:0],VINT,r2_[3:0],VINT,r1_[3:0]}
C {lab_pin.sym} 280 380 0 0 {name=l30 lab=GXR}
C {lab_pin.sym} 320 410 0 1 {name=l31 lab=r35_[3:0],RS,r34_[3:0],RS,r33_[3:0],RS,r32_[3:0],RS,r31_[3:0],RS,r30_[3:0],RS,r29_[3:0],RS,r28_[3:0],RS,r27_[3:0],RS,r26_[3:0],RS,r25_[3:0],RS,r24_[3:0],RS,r23_[3:0],RS,r22_[3:0],RS,r21_[3:0],RS,r20_[3:0],RS,r19_[3:0],RS,r18_[3:0],RS,r17_[3:0],RS,r16_[3:0],RS,r15_[3:0],RS,r14_[3:0],RS,r13_[3:0],RS,r12_[3:0],RS,r11_[3:0],RS,r10_[3:0],RS,r9_[3:0],RS,r8_[3:0],RS,r7_[3:0],RS,r6_[3:0],RS,r5_[3:0],RS,r4_[3:0],RS,r3_[3:0],RS,r2_[3:0],RS,r1_[3:0],RS}
C {lab_pin.sym} 320 380 0 1 {name=l32 lab=VSS}
