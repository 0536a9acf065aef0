v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf_bias.sch  IBIAS mirrors, pair tail and buffer bias
------------------------------------------------------------} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=TAIL}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VCN}

T {IBIAS diode, ten 2/8 units at 10 nA} 0 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MN0[9:0] L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 -380 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -350 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=l4 lab=VSS}

T {one unit, 10 nA to the tail diode} 300 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MN1 L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -410 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 280 -380 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 -380 0 1 {name=l8 lab=VSS}

T {five units, 50 nA sunk from the buffer} 600 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -380 0 0 {name=MN2[4:0] L=8 W=2 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l9 lab=IB}
C {lab_pin.sym} 580 -380 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 620 -350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 -380 0 1 {name=l12 lab=VSS}

T {tail diode, forty 2/4 units, weakly inverted} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP0[39:0] L=4 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 20 -120 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=VDD}

T {tail source, forty-nine 2/4 units, 13.1 nA at tt, pair at IC 0.11
84 mV across it at ss, -40 C, IN at 0.70 V} 300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP1[48:0] L=4 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 320 -120 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 320 -150 0 1 {name=l20 lab=VDD}

T {cascode bias, 36 2/4 units from PB, 8.8 nA
into two divider units in series, 0.5/4, as a diode.
The cascodes run 2 units at 2 nA in the high range, and the
series pair lifts VCN by the same n UT ln 2 as their density,
so their sources stay near 0.14 V there and 0.20 V in the low range} 600 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP3[35:0] L=4 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 580 -150 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 620 -120 0 1 {name=l23 lab=VCN}
C {lab_pin.sym} 620 -150 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=MN3[1:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l25 lab=VCN,VCM}
C {lab_pin.sym} 580 -20 0 0 {name=l26 lab=VCN}
C {lab_pin.sym} 620 10 0 1 {name=l27 lab=VCM,VSS}
C {lab_pin.sym} 620 -20 0 1 {name=l28 lab=VSS}
