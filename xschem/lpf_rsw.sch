v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -500 0 0 {name=p3 lab=RANGE}
C {ipin.sym} -400 -470 0 0 {name=p4 lab=SLOW}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=DL}
C {iopin.sym} -400 -410 0 0 {name=p6 lab=DR}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=SL}
C {iopin.sym} -400 -350 0 0 {name=p8 lab=SR}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=GXL}
C {iopin.sym} -400 -290 0 0 {name=p10 lab=GXR}
C {opin.sym} -400 -260 0 0 {name=p11 lab=SLOW_BUF}
C {iopin.sym} -400 -230 0 0 {name=p12 lab=RS}
C {iopin.sym} -400 -200 0 0 {name=p13 lab=RF}
T {----------------------------------------------------------------
lpf_rsw.sch  range select, non-overlapping gate-line switches
----------------------------------------------------------------} -420 -820 0 0 0.4 0.4 {}
T {typed out by xschem/gen/lpf_rsw_sch.py} -420 -700 0 0 0.25 0.25 {}
T {input gates, SLOW overrides RANGE} 0 -660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -560 0 0 {name=MPSL1 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -590 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -920 -560 0 0 {name=l2 lab=SLOW}
C {lab_pin.sym} -880 -530 0 1 {name=l3 lab=SLOW_N}
C {lab_pin.sym} -880 -560 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 -430 0 0 {name=MNSL1 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -460 0 1 {name=l5 lab=SLOW_N}
C {lab_pin.sym} -920 -430 0 0 {name=l6 lab=SLOW}
C {lab_pin.sym} -880 -400 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -880 -430 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 -560 0 0 {name=MPSL2 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -590 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -620 -560 0 0 {name=l10 lab=SLOW_N}
C {lab_pin.sym} -580 -530 0 1 {name=l11 lab=SLOW_BUF}
C {lab_pin.sym} -580 -560 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 -430 0 0 {name=MNSL2 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -460 0 1 {name=l13 lab=SLOW_BUF}
C {lab_pin.sym} -620 -430 0 0 {name=l14 lab=SLOW_N}
C {lab_pin.sym} -580 -400 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 -430 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -560 0 0 {name=MPIN1A L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -590 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 40 -560 0 0 {name=l18 lab=RANGE}
C {lab_pin.sym} 80 -530 0 1 {name=l19 lab=RANGE_N}
C {lab_pin.sym} 80 -560 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 280 -560 0 0 {name=MPIN1B L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -590 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 260 -560 0 0 {name=l22 lab=SLOW_N}
C {lab_pin.sym} 300 -530 0 1 {name=l23 lab=RANGE_N}
C {lab_pin.sym} 300 -560 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 -430 0 0 {name=MNIN1A L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -460 0 1 {name=l25 lab=RANGE_N}
C {lab_pin.sym} 40 -430 0 0 {name=l26 lab=RANGE}
C {lab_pin.sym} 80 -400 0 1 {name=l27 lab=RANGE_STACK}
C {lab_pin.sym} 80 -430 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -300 0 0 {name=MNIN1B L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -330 0 1 {name=l29 lab=RANGE_STACK}
C {lab_pin.sym} 40 -300 0 0 {name=l30 lab=SLOW_N}
C {lab_pin.sym} 80 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 80 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -560 0 0 {name=MPIN2 L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -590 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 340 -560 0 0 {name=l34 lab=RANGE_N}
C {lab_pin.sym} 380 -530 0 1 {name=l35 lab=RANGE_BUF}
C {lab_pin.sym} 380 -560 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 -430 0 0 {name=MNIN2 L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -460 0 1 {name=l37 lab=RANGE_BUF}
C {lab_pin.sym} 340 -430 0 0 {name=l38 lab=RANGE_N}
C {lab_pin.sym} 380 -400 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 380 -430 0 1 {name=l40 lab=VSS}
T {L=0.5 cuts pfet leakage
Wp=1 centers the threshold} 0 -230 0 0 0.3 0.3 {}
T {join phase} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -100 0 0 {name=MPJOINA L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 -130 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 40 -100 0 0 {name=l42 lab=RANGE_N}
C {lab_pin.sym} 80 -70 0 1 {name=l43 lab=JOIN_STACK}
C {lab_pin.sym} 80 -100 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 30 0 0 {name=MPJOINB L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 0 0 1 {name=l45 lab=JOIN_STACK}
C {lab_pin.sym} 40 30 0 0 {name=l46 lab=GROUND}
C {lab_pin.sym} 80 60 0 1 {name=l47 lab=JOIN_NOR}
C {lab_pin.sym} 80 30 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 160 0 0 {name=MNJOINA L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 130 0 1 {name=l49 lab=JOIN_NOR}
C {lab_pin.sym} 40 160 0 0 {name=l50 lab=RANGE_N}
C {lab_pin.sym} 80 190 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 80 160 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=MNJOINB L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l53 lab=JOIN_NOR}
C {lab_pin.sym} 260 160 0 0 {name=l54 lab=GROUND}
C {lab_pin.sym} 300 190 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 300 160 0 1 {name=l56 lab=VSS}
T {NOR, feedback from the other phase
L=0.5 cuts leakage} 0 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -40 0 0 {name=MPJOIND1 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -70 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 480 -40 0 0 {name=l58 lab=JOIN_NOR}
C {lab_pin.sym} 520 -10 0 1 {name=l59 lab=JOIN_DELAY1}
C {lab_pin.sym} 520 -40 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 90 0 0 {name=MNJOIND1 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 60 0 1 {name=l61 lab=JOIN_DELAY1}
C {lab_pin.sym} 480 90 0 0 {name=l62 lab=JOIN_NOR}
C {lab_pin.sym} 520 120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 520 90 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -40 0 0 {name=MPJOIND2 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 -40 0 0 {name=l66 lab=JOIN_DELAY1}
C {lab_pin.sym} 820 -10 0 1 {name=l67 lab=JOIN_DELAY2}
C {lab_pin.sym} 820 -40 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 90 0 0 {name=MNJOIND2 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 60 0 1 {name=l69 lab=JOIN_DELAY2}
C {lab_pin.sym} 780 90 0 0 {name=l70 lab=JOIN_DELAY1}
C {lab_pin.sym} 820 120 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 90 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -40 0 0 {name=MPJOIND3 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1080 -40 0 0 {name=l74 lab=JOIN_DELAY2}
C {lab_pin.sym} 1120 -10 0 1 {name=l75 lab=JOIN_DELAY3}
C {lab_pin.sym} 1120 -40 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 90 0 0 {name=MNJOIND3 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 60 0 1 {name=l77 lab=JOIN_DELAY3}
C {lab_pin.sym} 1080 90 0 0 {name=l78 lab=JOIN_DELAY2}
C {lab_pin.sym} 1120 120 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1120 90 0 1 {name=l80 lab=VSS}
T {three L=4 stages set the dead time} 460 160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -40 0 0 {name=MPJOINDRV L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -70 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1400 -40 0 0 {name=l82 lab=JOIN_DELAY3}
C {lab_pin.sym} 1440 -10 0 1 {name=l83 lab=JOIN}
C {lab_pin.sym} 1440 -40 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 90 0 0 {name=MNJOINDRV L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 60 0 1 {name=l85 lab=JOIN}
C {lab_pin.sym} 1400 90 0 0 {name=l86 lab=JOIN_DELAY3}
C {lab_pin.sym} 1440 120 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1440 90 0 1 {name=l88 lab=VSS}
T {switch gate driver
L=0.5 cuts leakage} 1380 160 0 0 0.3 0.3 {}
T {ground phase} 0 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 420 0 0 {name=MPGROUNDA L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 390 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 40 420 0 0 {name=l90 lab=RANGE_BUF}
C {lab_pin.sym} 80 450 0 1 {name=l91 lab=GROUND_STACK}
C {lab_pin.sym} 80 420 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 550 0 0 {name=MPGROUNDB L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 520 0 1 {name=l93 lab=GROUND_STACK}
C {lab_pin.sym} 40 550 0 0 {name=l94 lab=JOIN}
C {lab_pin.sym} 80 580 0 1 {name=l95 lab=GROUND_NOR}
C {lab_pin.sym} 80 550 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 680 0 0 {name=MNGROUNDA L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 650 0 1 {name=l97 lab=GROUND_NOR}
C {lab_pin.sym} 40 680 0 0 {name=l98 lab=RANGE_BUF}
C {lab_pin.sym} 80 710 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 80 680 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 680 0 0 {name=MNGROUNDB L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 650 0 1 {name=l101 lab=GROUND_NOR}
C {lab_pin.sym} 260 680 0 0 {name=l102 lab=JOIN}
C {lab_pin.sym} 300 710 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 300 680 0 1 {name=l104 lab=VSS}
T {NOR, feedback from the other phase
L=0.5 cuts leakage} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=MPGROUNDD1 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 480 480 0 0 {name=l106 lab=GROUND_NOR}
C {lab_pin.sym} 520 510 0 1 {name=l107 lab=GROUND_DELAY1}
C {lab_pin.sym} 520 480 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 610 0 0 {name=MNGROUNDD1 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 580 0 1 {name=l109 lab=GROUND_DELAY1}
C {lab_pin.sym} 480 610 0 0 {name=l110 lab=GROUND_NOR}
C {lab_pin.sym} 520 640 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 520 610 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=MPGROUNDD2 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 780 480 0 0 {name=l114 lab=GROUND_DELAY1}
C {lab_pin.sym} 820 510 0 1 {name=l115 lab=GROUND_DELAY2}
C {lab_pin.sym} 820 480 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 610 0 0 {name=MNGROUNDD2 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 580 0 1 {name=l117 lab=GROUND_DELAY2}
C {lab_pin.sym} 780 610 0 0 {name=l118 lab=GROUND_DELAY1}
C {lab_pin.sym} 820 640 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 610 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 480 0 0 {name=MPGROUNDD3 L=4 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 450 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1080 480 0 0 {name=l122 lab=GROUND_DELAY2}
C {lab_pin.sym} 1120 510 0 1 {name=l123 lab=GROUND_DELAY3}
C {lab_pin.sym} 1120 480 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 610 0 0 {name=MNGROUNDD3 L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 580 0 1 {name=l125 lab=GROUND_DELAY3}
C {lab_pin.sym} 1080 610 0 0 {name=l126 lab=GROUND_DELAY2}
C {lab_pin.sym} 1120 640 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1120 610 0 1 {name=l128 lab=VSS}
T {three L=4 stages set the dead time} 460 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 480 0 0 {name=MPGROUNDDRV L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 450 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1400 480 0 0 {name=l130 lab=GROUND_DELAY3}
C {lab_pin.sym} 1440 510 0 1 {name=l131 lab=GROUND}
C {lab_pin.sym} 1440 480 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 610 0 0 {name=MNGROUNDDRV L=0.5 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 580 0 1 {name=l133 lab=GROUND}
C {lab_pin.sym} 1400 610 0 0 {name=l134 lab=GROUND_DELAY3}
C {lab_pin.sym} 1440 640 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1440 610 0 1 {name=l136 lab=VSS}
T {switch gate driver
L=0.5 cuts leakage} 1380 680 0 0 0.3 0.3 {}
T {gate-line switches} 0 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 980 0 0 {name=MJL L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 950 0 1 {name=l137 lab=DL}
C {lab_pin.sym} 40 980 0 0 {name=l138 lab=JOIN}
C {lab_pin.sym} 80 1010 0 1 {name=l139 lab=GXL}
C {lab_pin.sym} 80 980 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=MGL L=4 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l141 lab=GXL}
C {lab_pin.sym} 600 980 0 0 {name=l142 lab=GROUND}
C {lab_pin.sym} 640 1010 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 640 980 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 980 0 0 {name=MJR L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 1 {name=l145 lab=DR}
C {lab_pin.sym} 280 980 0 0 {name=l146 lab=JOIN}
C {lab_pin.sym} 320 1010 0 1 {name=l147 lab=GXR}
C {lab_pin.sym} 320 980 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 980 0 0 {name=MGR L=4 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 950 0 1 {name=l149 lab=GXR}
C {lab_pin.sym} 840 980 0 0 {name=l150 lab=GROUND}
C {lab_pin.sym} 880 1010 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 880 980 0 1 {name=l152 lab=VSS}
T {join, W=0.42 L=4
Ioff about 1 pA at 85 C
Ron far below the gate-line limit} 0 1060 0 0 0.3 0.3 {}
T {ground, W=0.84 L=4
GX at VSS in under 3 us
Ioff about 1 pA at 85 C} 560 1060 0 0 0.3 0.3 {}
T {column source rails} 0 1660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 1760 0 0 {name=MPRS L=0.5 W=1 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1730 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 40 1760 0 0 {name=l154 lab=GROUND_DELAY3}
C {lab_pin.sym} 80 1790 0 1 {name=l155 lab=RS}
C {lab_pin.sym} 80 1760 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 1890 0 0 {name=MNRS L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1860 0 1 {name=l157 lab=RS}
C {lab_pin.sym} 40 1890 0 0 {name=l158 lab=GROUND_DELAY3}
C {lab_pin.sym} 80 1920 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 80 1890 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1890 0 0 {name=MRF L=0.5 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1860 0 1 {name=l161 lab=RF}
C {lab_pin.sym} 600 1890 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 640 1920 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 640 1890 0 1 {name=l164 lab=VSS}
T {RS follows the ground phase: VSS while the columns conduct,
VDD while they idle, so their bottom units sit at V_GS = -VDD
and the lift needs no bias node to charge the rail} 0 2000 0 0 0.3 0.3 {}
T {always on, the same device as MNRS,
so both rails see the same switch
RS 2.9 uV and RF 0.3 uV above VSS in the
high range at ff_hot, 85 C (offset bench)} 560 2000 0 0 0.3 0.3 {}
T {splitter switches and dumps} 0 1300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 1400 0 0 {name=MSJL L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 1370 0 1 {name=l165 lab=SL}
C {lab_pin.sym} 40 1400 0 0 {name=l166 lab=SLOW_N}
C {lab_pin.sym} 80 1430 0 1 {name=l167 lab=DL}
C {lab_pin.sym} 80 1400 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=MSDL L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l169 lab=SL}
C {lab_pin.sym} 600 1400 0 0 {name=l170 lab=SLOW_BUF}
C {lab_pin.sym} 640 1430 0 1 {name=l171 lab=DML}
C {lab_pin.sym} 640 1400 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1400 0 0 {name=MDML[13:0] L=4 W=36 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l173 lab=DML}
C {lab_pin.sym} 1160 1400 0 0 {name=l174 lab=DML}
C {lab_pin.sym} 1200 1430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1200 1400 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MSJR L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l177 lab=SR}
C {lab_pin.sym} 280 1400 0 0 {name=l178 lab=SLOW_N}
C {lab_pin.sym} 320 1430 0 1 {name=l179 lab=DR}
C {lab_pin.sym} 320 1400 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 1400 0 0 {name=MSDR L=4 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 1370 0 1 {name=l181 lab=SR}
C {lab_pin.sym} 840 1400 0 0 {name=l182 lab=SLOW_BUF}
C {lab_pin.sym} 880 1430 0 1 {name=l183 lab=DMR}
C {lab_pin.sym} 880 1400 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1400 0 0 {name=MDMR[13:0] L=4 W=36 nf=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 1370 0 1 {name=l185 lab=DMR}
C {lab_pin.sym} 1400 1400 0 0 {name=l186 lab=DMR}
C {lab_pin.sym} 1440 1430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1440 1400 0 1 {name=l188 lab=VSS}
T {join, on but in the 1 Hz range
nearly zero V_DS when off} 0 1480 0 0 0.3 0.3 {}
T {dump, on in the 1 Hz range} 560 1480 0 0 0.3 0.3 {}
T {dump diode, 504/4 against the 56/4 on DL
current density 2.2 % below DL's in the 1 Hz range
holds the dump within 15 mV of DL} 1120 1480 0 0 0.3 0.3 {}
