v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf_cap.sch  integrating capacitor, cap_mim_m3_1 array
------------------------------------------------------------} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VINT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}

T {C_INT 20 pF, sixteen 25 x 25 um units
top plate on VINT} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -260 0 0 {name=C[15:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -290 0 1 {name=l1 lab=VINT}
C {lab_pin.sym} 0 -230 0 1 {name=l2 lab=VSS}
