v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf_pmir.sch  1:1 PMOS mirror with output cascodes
------------------------------------------------------------} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VCN}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OLC}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VCR}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VINT}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=GXR}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=SLOW_BUF}

T {diode stack on OL, four 2/8 units in series
long stack for DIBL and matching at 53 pA (low range, tt)} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MDL[3:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l1 lab=VDD,dl_[2:0]}
C {lab_pin.sym} -20 -260 0 0 {name=l2 lab=OL}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=dl_[2:0],OL}
C {lab_pin.sym} 20 -260 0 1 {name=l4 lab=VDD}

T {output stack on VINT, same four units} 300 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MOR[3:0] L=8 W=2 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -290 0 1 {name=l5 lab=VDD,or_[2:0]}
C {lab_pin.sym} 280 -260 0 0 {name=l6 lab=OL}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=or_[2:0],VINT}
C {lab_pin.sym} 320 -260 0 1 {name=l8 lab=VDD}

T {cascodes, two 0.5/4 units a side, gates on VCN
two, not four: half the cascodes' own junction leakage at 85 C
OL follows VDD through the diode stack, so the core's drains sit
on OLC and VCR instead, both near 0.2 V, where their capacitance
carries no supply ripple and both sides see equal drain voltages} 0 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MCL[1:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l9 lab=OL}
C {lab_pin.sym} -20 80 0 0 {name=l10 lab=VCN}
C {lab_pin.sym} 20 110 0 1 {name=l11 lab=OLC}
C {lab_pin.sym} 20 80 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MCR[1:0] L=4 W=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 1 {name=l13 lab=VINT}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=VCN}
C {lab_pin.sym} 320 110 0 1 {name=l15 lab=VCR}
C {lab_pin.sym} 320 80 0 1 {name=l16 lab=VSS}

T {range-change charge, 5 x 5 um MIM from GXR to VCR, about 55 fF
A range change moves OL by n UT ln 10, and the charge of the mirror's
gates reaches VINT late, about 30 fC at tt. GXR moves the same way by
the gate-line voltage, and its charge reaches VINT through the cascode
with a similar lag} 600 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 80 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 50 0 1 {name=l17 lab=VCR}
C {lab_pin.sym} 600 110 0 1 {name=l18 lab=GXR}

T {VCR balance, 4 x 4 um MIM to VSS, about 32 fF
The paired columns left OLC and VCR with equal capacitance, and the
range-change glitch at ff_hot, 85 C rose to 1.05 mV (func bench).
The old core's VCR carried about 15 fF more, which this restores
with margin: 0.94 mV at ff_hot and 0.88 mV at ss_cold} 600 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l23 lab=VCR}
C {lab_pin.sym} 600 330 0 1 {name=l24 lab=VSS}

T {SLOW charge, two 2 x 2 um MIM in series, about 4.8 fF
from SLOW_BUF to OLC. A change of SLOW moves the mirror's current
tenfold, and OL by n UT ln 10, with no gate line to return the
charge. Returned into OLC, it passes the mirror with the mirror's
own lag. The pair halves the kit's smallest MIM square; CSM floats} 900 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 80 0 0 {name=CS model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 50 0 1 {name=l19 lab=OLC}
C {lab_pin.sym} 900 110 0 1 {name=l20 lab=CSM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CS2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 1 {name=l21 lab=CSM}
C {lab_pin.sym} 900 230 0 1 {name=l22 lab=SLOW_BUF}
