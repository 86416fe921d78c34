v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 -480 0 0 {name=p1 lab=RF}
C {ipin.sym} 80 -420 0 0 {name=p2 lab=L0B}
C {ipin.sym} 80 -380 0 0 {name=p3 lab=L1B}
C {ipin.sym} 80 -340 0 0 {name=p4 lab=L2B}
C {ipin.sym} 80 -300 0 0 {name=p5 lab=L3B}
C {ipin.sym} 80 -260 0 0 {name=p6 lab=L4B}
C {ipin.sym} 80 -220 0 0 {name=p7 lab=L5B}
C {ipin.sym} 80 -180 0 0 {name=p8 lab=L6B}
C {ipin.sym} 80 -140 0 0 {name=p9 lab=L7B}
C {opin.sym} 4640 -420 0 0 {name=p10 lab=B0}
C {opin.sym} 4640 -380 0 0 {name=p11 lab=B1}
C {opin.sym} 4640 -340 0 0 {name=p12 lab=B2}
C {opin.sym} 4640 -300 0 0 {name=p13 lab=B3}
C {opin.sym} 4640 -260 0 0 {name=p14 lab=B4}
C {opin.sym} 4640 -220 0 0 {name=p15 lab=B5}
C {opin.sym} 4640 -180 0 0 {name=p16 lab=B6}
C {opin.sym} 4640 -140 0 0 {name=p17 lab=B7}
C {iopin.sym} 80 -80 0 1 {name=p18 lab=VDD}
C {iopin.sym} 80 0 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 400 -200 0 0 {name=l1 lab=L0B}
C {capa.sym} 440 -100 0 0 {name=Cwire_l0b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP0
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN0
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -360 0 0 {name=l2 lab=VDD}
C {lab_wire.sym} 700 -200 0 0 {name=l3 lab=G0}
C {capa.sym} 780 -100 0 0 {name=Cwire_g0 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MS0
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -100 0 0 {name=XC0[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=l4 lab=B0}
C {capa.sym} 1060 -100 0 0 {name=Cwire_b0 value=0.3p}
C {lab_pin.sym} 1400 -200 0 0 {name=l5 lab=L1B}
C {capa.sym} 1440 -100 0 0 {name=Cwire_l1b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP1
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN1
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -360 0 0 {name=l6 lab=VDD}
C {lab_wire.sym} 1700 -200 0 0 {name=l7 lab=G1}
C {capa.sym} 1780 -100 0 0 {name=Cwire_g1 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MS1
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -100 0 0 {name=XC1[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 -150 0 1 {name=l8 lab=B1}
C {capa.sym} 2060 -100 0 0 {name=Cwire_b1 value=0.3p}
C {lab_pin.sym} 2400 -200 0 0 {name=l9 lab=L2B}
C {capa.sym} 2440 -100 0 0 {name=Cwire_l2b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MP2
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MN2
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -360 0 0 {name=l10 lab=VDD}
C {lab_wire.sym} 2700 -200 0 0 {name=l11 lab=G2}
C {capa.sym} 2780 -100 0 0 {name=Cwire_g2 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MS2
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -100 0 0 {name=XC2[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3060 -150 0 1 {name=l12 lab=B2}
C {capa.sym} 3060 -100 0 0 {name=Cwire_b2 value=0.3p}
C {lab_pin.sym} 3400 -200 0 0 {name=l13 lab=L3B}
C {capa.sym} 3440 -100 0 0 {name=Cwire_l3b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MP3
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MN3
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -360 0 0 {name=l14 lab=VDD}
C {lab_wire.sym} 3700 -200 0 0 {name=l15 lab=G3}
C {capa.sym} 3780 -100 0 0 {name=Cwire_g3 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=MS3
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -100 0 0 {name=XC3[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4060 -150 0 1 {name=l16 lab=B3}
C {capa.sym} 4060 -100 0 0 {name=Cwire_b3 value=0.3p}
C {lab_pin.sym} 400 500 0 0 {name=l17 lab=L4B}
C {capa.sym} 440 600 0 0 {name=Cwire_l4b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP4
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MN4
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 340 0 0 {name=l18 lab=VDD}
C {lab_wire.sym} 700 500 0 0 {name=l19 lab=G4}
C {capa.sym} 780 600 0 0 {name=Cwire_g4 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=MS4
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 600 0 0 {name=XC4[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l20 lab=B4}
C {capa.sym} 1060 600 0 0 {name=Cwire_b4 value=0.3p}
C {lab_pin.sym} 1400 500 0 0 {name=l21 lab=L5B}
C {capa.sym} 1440 600 0 0 {name=Cwire_l5b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP5
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MN5
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 340 0 0 {name=l22 lab=VDD}
C {lab_wire.sym} 1700 500 0 0 {name=l23 lab=G5}
C {capa.sym} 1780 600 0 0 {name=Cwire_g5 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=MS5
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 600 0 0 {name=XC5[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2060 550 0 1 {name=l24 lab=B5}
C {capa.sym} 2060 600 0 0 {name=Cwire_b5 value=0.3p}
C {lab_pin.sym} 2400 500 0 0 {name=l25 lab=L6B}
C {capa.sym} 2440 600 0 0 {name=Cwire_l6b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 2600 400 0 0 {name=MP6
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MN6
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 340 0 0 {name=l26 lab=VDD}
C {lab_wire.sym} 2700 500 0 0 {name=l27 lab=G6}
C {capa.sym} 2780 600 0 0 {name=Cwire_g6 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 2900 500 0 0 {name=MS6
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 600 0 0 {name=XC6[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 3060 550 0 1 {name=l28 lab=B6}
C {capa.sym} 3060 600 0 0 {name=Cwire_b6 value=0.3p}
C {lab_pin.sym} 3400 500 0 0 {name=l29 lab=L7B}
C {capa.sym} 3440 600 0 0 {name=Cwire_l7b value=10f}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=MP7
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MN7
W=12
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 340 0 0 {name=l30 lab=VDD}
C {lab_wire.sym} 3700 500 0 0 {name=l31 lab=G7}
C {capa.sym} 3780 600 0 0 {name=Cwire_g7 value=20f}
C {sky130_fd_pr/nfet_01v8.sym} 3900 500 0 0 {name=MS7
W=48
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 600 0 0 {name=XC7[10:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 4060 550 0 1 {name=l32 lab=B7}
C {capa.sym} 4060 600 0 0 {name=Cwire_b7 value=0.3p}
C {sky130_fd_pr/res_high_po.sym} 4320 -240 0 0 {name=RBLEED W=1.41 L=83.6 model=res_high_po spiceprefix=X mult=1}
C {capa.sym} 4480 -240 0 0 {name=Cwire_rf value=150f}
C {lab_pin.sym} 300 220 0 0 {name=l33 lab=RF}
C {lab_pin.sym} 300 700 0 0 {name=l34 lab=VSS}
N 80 -480 4480 -480 {lab=RF}
N 80 0 4480 0 {lab=VSS}
N 300 220 3920 220 {lab=RF}
N 300 700 4160 700 {lab=VSS}
N 400 -200 440 -200 {lab=L0B}
N 440 -200 540 -200 {lab=L0B}
N 440 -200 440 -130 {lab=L0B}
N 440 -70 440 0 {lab=VSS}
N 540 -300 580 -300 {lab=L0B}
N 540 -300 540 -200 {lab=L0B}
N 540 -200 540 -100 {lab=L0B}
N 540 -100 580 -100 {lab=L0B}
N 620 -330 620 -360 {lab=VDD}
N 620 -360 720 -360 {lab=VDD}
N 620 -300 720 -300 {lab=VDD}
N 720 -300 720 -360 {lab=VDD}
N 620 -270 620 -200 {lab=G0}
N 620 -200 620 -130 {lab=G0}
N 620 -70 620 0 {lab=VSS}
N 620 -100 680 -100 {lab=VSS}
N 680 -100 680 0 {lab=VSS}
N 620 -200 700 -200 {lab=G0}
N 700 -200 780 -200 {lab=G0}
N 780 -200 880 -200 {lab=G0}
N 780 -200 780 -130 {lab=G0}
N 780 -70 780 0 {lab=VSS}
N 920 -480 920 -230 {lab=RF}
N 920 -170 920 -150 {lab=B0}
N 920 -150 920 -130 {lab=B0}
N 920 -150 1060 -150 {lab=B0}
N 1060 -150 1060 -130 {lab=B0}
N 1060 -70 1060 0 {lab=VSS}
N 920 -70 920 0 {lab=VSS}
N 920 -200 1160 -200 {lab=VSS}
N 1160 -200 1160 0 {lab=VSS}
N 1400 -200 1440 -200 {lab=L1B}
N 1440 -200 1540 -200 {lab=L1B}
N 1440 -200 1440 -130 {lab=L1B}
N 1440 -70 1440 0 {lab=VSS}
N 1540 -300 1580 -300 {lab=L1B}
N 1540 -300 1540 -200 {lab=L1B}
N 1540 -200 1540 -100 {lab=L1B}
N 1540 -100 1580 -100 {lab=L1B}
N 1620 -330 1620 -360 {lab=VDD}
N 1620 -360 1720 -360 {lab=VDD}
N 1620 -300 1720 -300 {lab=VDD}
N 1720 -300 1720 -360 {lab=VDD}
N 1620 -270 1620 -200 {lab=G1}
N 1620 -200 1620 -130 {lab=G1}
N 1620 -70 1620 0 {lab=VSS}
N 1620 -100 1680 -100 {lab=VSS}
N 1680 -100 1680 0 {lab=VSS}
N 1620 -200 1700 -200 {lab=G1}
N 1700 -200 1780 -200 {lab=G1}
N 1780 -200 1880 -200 {lab=G1}
N 1780 -200 1780 -130 {lab=G1}
N 1780 -70 1780 0 {lab=VSS}
N 1920 -480 1920 -230 {lab=RF}
N 1920 -170 1920 -150 {lab=B1}
N 1920 -150 1920 -130 {lab=B1}
N 1920 -150 2060 -150 {lab=B1}
N 2060 -150 2060 -130 {lab=B1}
N 2060 -70 2060 0 {lab=VSS}
N 1920 -70 1920 0 {lab=VSS}
N 1920 -200 2160 -200 {lab=VSS}
N 2160 -200 2160 0 {lab=VSS}
N 2400 -200 2440 -200 {lab=L2B}
N 2440 -200 2540 -200 {lab=L2B}
N 2440 -200 2440 -130 {lab=L2B}
N 2440 -70 2440 0 {lab=VSS}
N 2540 -300 2580 -300 {lab=L2B}
N 2540 -300 2540 -200 {lab=L2B}
N 2540 -200 2540 -100 {lab=L2B}
N 2540 -100 2580 -100 {lab=L2B}
N 2620 -330 2620 -360 {lab=VDD}
N 2620 -360 2720 -360 {lab=VDD}
N 2620 -300 2720 -300 {lab=VDD}
N 2720 -300 2720 -360 {lab=VDD}
N 2620 -270 2620 -200 {lab=G2}
N 2620 -200 2620 -130 {lab=G2}
N 2620 -70 2620 0 {lab=VSS}
N 2620 -100 2680 -100 {lab=VSS}
N 2680 -100 2680 0 {lab=VSS}
N 2620 -200 2700 -200 {lab=G2}
N 2700 -200 2780 -200 {lab=G2}
N 2780 -200 2880 -200 {lab=G2}
N 2780 -200 2780 -130 {lab=G2}
N 2780 -70 2780 0 {lab=VSS}
N 2920 -480 2920 -230 {lab=RF}
N 2920 -170 2920 -150 {lab=B2}
N 2920 -150 2920 -130 {lab=B2}
N 2920 -150 3060 -150 {lab=B2}
N 3060 -150 3060 -130 {lab=B2}
N 3060 -70 3060 0 {lab=VSS}
N 2920 -70 2920 0 {lab=VSS}
N 2920 -200 3160 -200 {lab=VSS}
N 3160 -200 3160 0 {lab=VSS}
N 3400 -200 3440 -200 {lab=L3B}
N 3440 -200 3540 -200 {lab=L3B}
N 3440 -200 3440 -130 {lab=L3B}
N 3440 -70 3440 0 {lab=VSS}
N 3540 -300 3580 -300 {lab=L3B}
N 3540 -300 3540 -200 {lab=L3B}
N 3540 -200 3540 -100 {lab=L3B}
N 3540 -100 3580 -100 {lab=L3B}
N 3620 -330 3620 -360 {lab=VDD}
N 3620 -360 3720 -360 {lab=VDD}
N 3620 -300 3720 -300 {lab=VDD}
N 3720 -300 3720 -360 {lab=VDD}
N 3620 -270 3620 -200 {lab=G3}
N 3620 -200 3620 -130 {lab=G3}
N 3620 -70 3620 0 {lab=VSS}
N 3620 -100 3680 -100 {lab=VSS}
N 3680 -100 3680 0 {lab=VSS}
N 3620 -200 3700 -200 {lab=G3}
N 3700 -200 3780 -200 {lab=G3}
N 3780 -200 3880 -200 {lab=G3}
N 3780 -200 3780 -130 {lab=G3}
N 3780 -70 3780 0 {lab=VSS}
N 3920 -480 3920 -230 {lab=RF}
N 3920 -170 3920 -150 {lab=B3}
N 3920 -150 3920 -130 {lab=B3}
N 3920 -150 4060 -150 {lab=B3}
N 4060 -150 4060 -130 {lab=B3}
N 4060 -70 4060 0 {lab=VSS}
N 3920 -70 3920 0 {lab=VSS}
N 3920 -200 4160 -200 {lab=VSS}
N 4160 -200 4160 0 {lab=VSS}
N 400 500 440 500 {lab=L4B}
N 440 500 540 500 {lab=L4B}
N 440 500 440 570 {lab=L4B}
N 440 630 440 700 {lab=VSS}
N 540 400 580 400 {lab=L4B}
N 540 400 540 500 {lab=L4B}
N 540 500 540 600 {lab=L4B}
N 540 600 580 600 {lab=L4B}
N 620 370 620 340 {lab=VDD}
N 620 340 720 340 {lab=VDD}
N 620 400 720 400 {lab=VDD}
N 720 400 720 340 {lab=VDD}
N 620 430 620 500 {lab=G4}
N 620 500 620 570 {lab=G4}
N 620 630 620 700 {lab=VSS}
N 620 600 680 600 {lab=VSS}
N 680 600 680 700 {lab=VSS}
N 620 500 700 500 {lab=G4}
N 700 500 780 500 {lab=G4}
N 780 500 880 500 {lab=G4}
N 780 500 780 570 {lab=G4}
N 780 630 780 700 {lab=VSS}
N 920 220 920 470 {lab=RF}
N 920 530 920 550 {lab=B4}
N 920 550 920 570 {lab=B4}
N 920 550 1060 550 {lab=B4}
N 1060 550 1060 570 {lab=B4}
N 1060 630 1060 700 {lab=VSS}
N 920 630 920 700 {lab=VSS}
N 920 500 1160 500 {lab=VSS}
N 1160 500 1160 700 {lab=VSS}
N 1400 500 1440 500 {lab=L5B}
N 1440 500 1540 500 {lab=L5B}
N 1440 500 1440 570 {lab=L5B}
N 1440 630 1440 700 {lab=VSS}
N 1540 400 1580 400 {lab=L5B}
N 1540 400 1540 500 {lab=L5B}
N 1540 500 1540 600 {lab=L5B}
N 1540 600 1580 600 {lab=L5B}
N 1620 370 1620 340 {lab=VDD}
N 1620 340 1720 340 {lab=VDD}
N 1620 400 1720 400 {lab=VDD}
N 1720 400 1720 340 {lab=VDD}
N 1620 430 1620 500 {lab=G5}
N 1620 500 1620 570 {lab=G5}
N 1620 630 1620 700 {lab=VSS}
N 1620 600 1680 600 {lab=VSS}
N 1680 600 1680 700 {lab=VSS}
N 1620 500 1700 500 {lab=G5}
N 1700 500 1780 500 {lab=G5}
N 1780 500 1880 500 {lab=G5}
N 1780 500 1780 570 {lab=G5}
N 1780 630 1780 700 {lab=VSS}
N 1920 220 1920 470 {lab=RF}
N 1920 530 1920 550 {lab=B5}
N 1920 550 1920 570 {lab=B5}
N 1920 550 2060 550 {lab=B5}
N 2060 550 2060 570 {lab=B5}
N 2060 630 2060 700 {lab=VSS}
N 1920 630 1920 700 {lab=VSS}
N 1920 500 2160 500 {lab=VSS}
N 2160 500 2160 700 {lab=VSS}
N 2400 500 2440 500 {lab=L6B}
N 2440 500 2540 500 {lab=L6B}
N 2440 500 2440 570 {lab=L6B}
N 2440 630 2440 700 {lab=VSS}
N 2540 400 2580 400 {lab=L6B}
N 2540 400 2540 500 {lab=L6B}
N 2540 500 2540 600 {lab=L6B}
N 2540 600 2580 600 {lab=L6B}
N 2620 370 2620 340 {lab=VDD}
N 2620 340 2720 340 {lab=VDD}
N 2620 400 2720 400 {lab=VDD}
N 2720 400 2720 340 {lab=VDD}
N 2620 430 2620 500 {lab=G6}
N 2620 500 2620 570 {lab=G6}
N 2620 630 2620 700 {lab=VSS}
N 2620 600 2680 600 {lab=VSS}
N 2680 600 2680 700 {lab=VSS}
N 2620 500 2700 500 {lab=G6}
N 2700 500 2780 500 {lab=G6}
N 2780 500 2880 500 {lab=G6}
N 2780 500 2780 570 {lab=G6}
N 2780 630 2780 700 {lab=VSS}
N 2920 220 2920 470 {lab=RF}
N 2920 530 2920 550 {lab=B6}
N 2920 550 2920 570 {lab=B6}
N 2920 550 3060 550 {lab=B6}
N 3060 550 3060 570 {lab=B6}
N 3060 630 3060 700 {lab=VSS}
N 2920 630 2920 700 {lab=VSS}
N 2920 500 3160 500 {lab=VSS}
N 3160 500 3160 700 {lab=VSS}
N 3400 500 3440 500 {lab=L7B}
N 3440 500 3540 500 {lab=L7B}
N 3440 500 3440 570 {lab=L7B}
N 3440 630 3440 700 {lab=VSS}
N 3540 400 3580 400 {lab=L7B}
N 3540 400 3540 500 {lab=L7B}
N 3540 500 3540 600 {lab=L7B}
N 3540 600 3580 600 {lab=L7B}
N 3620 370 3620 340 {lab=VDD}
N 3620 340 3720 340 {lab=VDD}
N 3620 400 3720 400 {lab=VDD}
N 3720 400 3720 340 {lab=VDD}
N 3620 430 3620 500 {lab=G7}
N 3620 500 3620 570 {lab=G7}
N 3620 630 3620 700 {lab=VSS}
N 3620 600 3680 600 {lab=VSS}
N 3680 600 3680 700 {lab=VSS}
N 3620 500 3700 500 {lab=G7}
N 3700 500 3780 500 {lab=G7}
N 3780 500 3880 500 {lab=G7}
N 3780 500 3780 570 {lab=G7}
N 3780 630 3780 700 {lab=VSS}
N 3920 220 3920 470 {lab=RF}
N 3920 530 3920 550 {lab=B7}
N 3920 550 3920 570 {lab=B7}
N 3920 550 4060 550 {lab=B7}
N 4060 550 4060 570 {lab=B7}
N 4060 630 4060 700 {lab=VSS}
N 3920 630 3920 700 {lab=VSS}
N 3920 500 4160 500 {lab=VSS}
N 4160 500 4160 700 {lab=VSS}
N 4320 -480 4320 -270 {lab=RF}
N 4320 -210 4320 0 {lab=VSS}
N 4300 -240 4260 -240 {lab=VSS}
N 4260 -240 4260 0 {lab=VSS}
N 4480 -480 4480 -270 {lab=RF}
N 4480 -210 4480 0 {lab=VSS}
T {switching core: last LO driver, series switch and baseband capacitor for each of the eight paths} 80 -620 0 0 0.4 0.4 {}
T {last inverter 18u/12u as in the four-path core: about 50 ps gate rise at tt,
and a strong pull-down so the gate is off before the next phase turns on} 400 -580 0 0 0.2 0.2 {}
T {switch 48u: 16 ohm at tt, 26 ohm at slow_hot with RF at 0 V (four-path extracted core), under the 30 ohm limit} 880 -530 0 0 0.2 0.2 {}
T {11 units of 30u x 30u a path (20.0 pF), for 5.5 MHz at the worse slow corner (slow_hot) with the short 12.5% windows;
one instance each so that each unit draws its own mismatch} 880 40 0 0 0.2 0.2 {}
T {in-cell wire estimates until the core is drawn: L stubs 10 fF, gate lines 20 fF,
B collectors 0.3 pF, RF tree 150 fF; the routes between cells are in the top level} 880 740 0 0 0.2 0.2 {}
T {bleed 19.5k, drawn at the kit's 1.41u width} 4180 -320 0 0 0.2 0.2 {}
