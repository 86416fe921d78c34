v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decap: MIM bank from VDD to VSS behind a damping resistor, for the edges that the bond wire can't supply} -80 -560 0 0 0.4 0.4 {}
T {damping: one unit of about 130 ohm a capacitor, 4.6 ohm in all,
close to sqrt(1 nH / 50 pF) = 4.5 ohm, so the bond wire's
710 MHz resonance rings out within a period} -40 -350 0 0 0.2 0.2 {}
T {28 units, 50 pF: 20 units left the start-up peak at 1.21
times the settled current at fast_cold, 14 units at 1.38} -40 -230 0 0 0.2 0.2 {}
T {bottom plate on VSS} 660 -150 0 0 0.2 0.2 {}
N -80 -400 620 -400 {lab=VDD}
N 620 -400 620 -330 {lab=VDD}
N 620 -270 620 -230 {lab=D}
N 620 -170 620 -80 {lab=VSS}
N -80 -80 620 -80 {lab=VSS}
N 540 -300 600 -300 {lab=VSS}
N 540 -300 540 -80 {lab=VSS}
C {iopin.sym} -80 -400 2 0 {name=p1 lab=VDD}
C {iopin.sym} -80 -80 2 0 {name=p2 lab=VSS}
C {lab_wire.sym} 620 -250 0 0 {name=l1 lab=D}
C {sky130_fd_pr/res_high_po.sym} 620 -300 0 0 {name=RD[27:0] W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -200 0 0 {name=CD[27:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
