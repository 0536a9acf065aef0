v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -480 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -460 0 0 {name=p6 lab=IB}
T {--------------------------------------------------
lpf_buf.sch   output buffer, two-stage Miller, class-AB pull-up
--------------------------------------------------} -300 -760 0 0 0.4 0.4 {}
T {typed out by xschem/gen/lpf_buf_sch.py} -300 -640 0 0 0.25 0.25 {}
T {bias diode, 50 nA unit, L=8 for matching} -40 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MB L=8 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {tail, one unit, 50 nA} 360 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MT L=8 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 -470 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -500 0 1 {name=l8 lab=VDD}
T {class-AB pull-up, 490 nA at rest with PG on IB, L=2 gives 11 to 17 uA with PG 0.3 V down} 1160 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=M6[1:0] L=2 W=4 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 1220 -470 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 1220 -500 0 1 {name=l12 lab=VDD}
T {input pair, lvt for 0.70 V at ss, 64 um2 against 1/f noise} 360 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M1 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=TAIL}
T {W/L 1/4 lifts TAIL for 0.40 V at ff} 760 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M2 L=16 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 780 -300 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 820 -270 0 1 {name=l19 lab=N2}
C {lab_pin.sym} 820 -300 0 1 {name=l20 lab=TAIL}
T {mirror, weak inversion keeps N1 low, 16 um2 against 1/f noise} 360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3 L=4 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=VSS}
T {mirror, same unit as M3} 760 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M4 L=4 W=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l25 lab=N2}
C {lab_pin.sym} 780 -100 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l28 lab=VSS}
T {gain stage, 10 units, small load on N2} 1160 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M5[9:0] L=2 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1180 -100 0 0 {name=l30 lab=N2}
C {lab_pin.sym} 1220 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l32 lab=VSS}
T {pseudo-resistor, well on IB so its PG junction sits at 0 V} 1960 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=MR L=4 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l33 lab=IB}
C {lab_pin.sym} 1980 -500 0 0 {name=l34 lab=VG}
C {lab_pin.sym} 2020 -470 0 1 {name=l35 lab=PG}
C {lab_pin.sym} 2020 -500 0 1 {name=l36 lab=IB}
T {replica, VG sets MR to a quarter of MRB with PG low} 2360 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=MRR[3:0] L=4 W=0.42 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l37 lab=IB}
C {lab_pin.sym} 2380 -500 0 0 {name=l38 lab=VG}
C {lab_pin.sym} 2420 -470 0 1 {name=l39 lab=VG}
C {lab_pin.sym} 2420 -500 0 1 {name=l40 lab=IB}
T {replica bias, about 1.6 nA off the mirror diode} 2360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MRB L=8 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l41 lab=VG}
C {lab_pin.sym} 2380 -100 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 2420 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2420 -100 0 1 {name=l44 lab=VSS}
T {Miller, 1.5 pF for 40 kHz UGB} 1160 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=CC W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l45 lab=N2}
C {lab_pin.sym} 1200 -270 0 1 {name=l46 lab=OUT}
T {gate coupling, 0.39 pF, bottom plate on N2, larger lets VDD ripple into N2} 1560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=CQ W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l47 lab=PG}
C {lab_pin.sym} 1600 -270 0 1 {name=l48 lab=N2}
