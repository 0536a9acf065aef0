v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lpf_fbf.sch  feedback low-pass into the pair's input
------------------------------------------------------------} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=OUT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=FB}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}

T {R_FB 1.41 MOhm, twenty 0.35 x 70 um high_po strips in series
A converter's sample pulls OUT down by most of its level for about a
microsecond. Spread over 7 us it stays near the pair's linear range,
so the loop holds OUT's mean at IN instead of integrating a clipped kick.
The pole at 22 kHz lifts the high range's corner by about 0.45 %, which
centres the ratio's drift over the corners. Its 4kTR noise
is 150 nV/rtHz. The kit's xhigh_po model has a false operating
point of gigavolts, where its voltage coefficient turns its
resistance negative; high_po is linear and keeps its temperature
coefficient.} 0 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R[19:0] L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=FB,r[18:0]}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=r[18:0],OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}

T {C_FB 5.0 pF, one 50 x 50 um MIM, bottom plate on VSS, pole 22 kHz} 600 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -200 0 0 {name=C1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l4 lab=FB}
C {lab_pin.sym} 600 -170 0 1 {name=l5 lab=VSS}
