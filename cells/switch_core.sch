v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 80 -480 0 0 {name=p1 lab=RF}
C {ipin.sym} 80 -200 0 0 {name=p2 lab=L0B}
C {ipin.sym} 80 -140 0 0 {name=p3 lab=L1B}
C {ipin.sym} 80 -100 0 0 {name=p4 lab=L2B}
C {ipin.sym} 80 -60 0 0 {name=p5 lab=L3B}
C {opin.sym} 3420 -400 0 0 {name=p6 lab=B0}
C {opin.sym} 3420 -360 0 0 {name=p7 lab=B1}
C {opin.sym} 3420 -320 0 0 {name=p8 lab=B2}
C {opin.sym} 3420 -280 0 0 {name=p9 lab=B3}
C {iopin.sym} 80 -360 0 1 {name=p10 lab=VDD}
C {iopin.sym} 80 0 0 1 {name=p11 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MS0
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -100 0 0 {name=XC0[35:0] model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_wire.sym} 700 -200 0 0 {name=l1 lab=G0}
C {lab_pin.sym} 900 -150 0 1 {name=l2 lab=B0}
C {lab_pin.sym} 1080 -200 0 0 {name=l3 lab=L1B}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -300 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -200 0 0 {name=MS1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=XC1[35:0] model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -360 0 0 {name=l4 lab=VDD}
C {lab_wire.sym} 1380 -200 0 0 {name=l5 lab=G1}
C {lab_pin.sym} 1580 -150 0 1 {name=l6 lab=B1}
C {lab_pin.sym} 1760 -200 0 0 {name=l7 lab=L2B}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1960 -100 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=MS2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 -100 0 0 {name=XC2[35:0] model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 -360 0 0 {name=l8 lab=VDD}
C {lab_wire.sym} 2060 -200 0 0 {name=l9 lab=G2}
C {lab_pin.sym} 2260 -150 0 1 {name=l10 lab=B2}
C {lab_pin.sym} 2440 -200 0 0 {name=l11 lab=L3B}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -300 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 2640 -100 0 0 {name=MN3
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
C {sky130_fd_pr/nfet_01v8.sym} 2840 -200 0 0 {name=MS3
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 -100 0 0 {name=XC3[35:0] model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {lab_pin.sym} 2660 -360 0 0 {name=l12 lab=VDD}
C {lab_wire.sym} 2740 -200 0 0 {name=l13 lab=G3}
C {lab_pin.sym} 2940 -150 0 1 {name=l14 lab=B3}
C {sky130_fd_pr/res_high_po.sym} 3120 -240 0 0 {name=RBLEED W=1.41 L=83.6 model=res_high_po spiceprefix=X mult=1}
N 80 -480 3120 -480 {lab=RF}
N 80 -360 620 -360 {lab=VDD}
N 80 0 3120 0 {lab=VSS}
N 80 -200 440 -200 {lab=L0B}
N 440 -200 540 -200 {lab=L0B}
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
N 620 -100 720 -100 {lab=VSS}
N 720 -100 720 0 {lab=VSS}
N 620 -200 700 -200 {lab=G0}
N 700 -200 780 -200 {lab=G0}
N 820 -480 820 -230 {lab=RF}
N 820 -170 820 -150 {lab=B0}
N 820 -150 820 -130 {lab=B0}
N 820 -150 900 -150 {lab=B0}
N 820 -70 820 0 {lab=VSS}
N 820 -200 960 -200 {lab=VSS}
N 960 -200 960 0 {lab=VSS}
N 1080 -200 1120 -200 {lab=L1B}
N 1120 -200 1220 -200 {lab=L1B}
N 1220 -300 1260 -300 {lab=L1B}
N 1220 -300 1220 -200 {lab=L1B}
N 1220 -200 1220 -100 {lab=L1B}
N 1220 -100 1260 -100 {lab=L1B}
N 1300 -330 1300 -360 {lab=VDD}
N 1300 -360 1400 -360 {lab=VDD}
N 1300 -300 1400 -300 {lab=VDD}
N 1400 -300 1400 -360 {lab=VDD}
N 1300 -270 1300 -200 {lab=G1}
N 1300 -200 1300 -130 {lab=G1}
N 1300 -70 1300 0 {lab=VSS}
N 1300 -100 1400 -100 {lab=VSS}
N 1400 -100 1400 0 {lab=VSS}
N 1300 -200 1380 -200 {lab=G1}
N 1380 -200 1460 -200 {lab=G1}
N 1500 -480 1500 -230 {lab=RF}
N 1500 -170 1500 -150 {lab=B1}
N 1500 -150 1500 -130 {lab=B1}
N 1500 -150 1580 -150 {lab=B1}
N 1500 -70 1500 0 {lab=VSS}
N 1500 -200 1640 -200 {lab=VSS}
N 1640 -200 1640 0 {lab=VSS}
N 1760 -200 1800 -200 {lab=L2B}
N 1800 -200 1900 -200 {lab=L2B}
N 1900 -300 1940 -300 {lab=L2B}
N 1900 -300 1900 -200 {lab=L2B}
N 1900 -200 1900 -100 {lab=L2B}
N 1900 -100 1940 -100 {lab=L2B}
N 1980 -330 1980 -360 {lab=VDD}
N 1980 -360 2080 -360 {lab=VDD}
N 1980 -300 2080 -300 {lab=VDD}
N 2080 -300 2080 -360 {lab=VDD}
N 1980 -270 1980 -200 {lab=G2}
N 1980 -200 1980 -130 {lab=G2}
N 1980 -70 1980 0 {lab=VSS}
N 1980 -100 2080 -100 {lab=VSS}
N 2080 -100 2080 0 {lab=VSS}
N 1980 -200 2060 -200 {lab=G2}
N 2060 -200 2140 -200 {lab=G2}
N 2180 -480 2180 -230 {lab=RF}
N 2180 -170 2180 -150 {lab=B2}
N 2180 -150 2180 -130 {lab=B2}
N 2180 -150 2260 -150 {lab=B2}
N 2180 -70 2180 0 {lab=VSS}
N 2180 -200 2320 -200 {lab=VSS}
N 2320 -200 2320 0 {lab=VSS}
N 2440 -200 2480 -200 {lab=L3B}
N 2480 -200 2580 -200 {lab=L3B}
N 2580 -300 2620 -300 {lab=L3B}
N 2580 -300 2580 -200 {lab=L3B}
N 2580 -200 2580 -100 {lab=L3B}
N 2580 -100 2620 -100 {lab=L3B}
N 2660 -330 2660 -360 {lab=VDD}
N 2660 -360 2760 -360 {lab=VDD}
N 2660 -300 2760 -300 {lab=VDD}
N 2760 -300 2760 -360 {lab=VDD}
N 2660 -270 2660 -200 {lab=G3}
N 2660 -200 2660 -130 {lab=G3}
N 2660 -70 2660 0 {lab=VSS}
N 2660 -100 2760 -100 {lab=VSS}
N 2760 -100 2760 0 {lab=VSS}
N 2660 -200 2740 -200 {lab=G3}
N 2740 -200 2820 -200 {lab=G3}
N 2860 -480 2860 -230 {lab=RF}
N 2860 -170 2860 -150 {lab=B3}
N 2860 -150 2860 -130 {lab=B3}
N 2860 -150 2940 -150 {lab=B3}
N 2860 -70 2860 0 {lab=VSS}
N 2860 -200 3000 -200 {lab=VSS}
N 3000 -200 3000 0 {lab=VSS}
N 3120 -480 3120 -270 {lab=RF}
N 3120 -210 3120 0 {lab=VSS}
N 3100 -240 3060 -240 {lab=VSS}
N 3060 -240 3060 0 {lab=VSS}
T {switching core: last LO driver, series switch and baseband capacitor for each of the four paths} 80 -580 0 0 0.4 0.4 {}
T {drawn in layout/switch_core.tcl; wires come from its extraction} 380 30 0 0 0.2 0.2 {}
T {bleed 19.5k, drawn at the kit's 1.41u width} 2980 -140 0 0 0.2 0.2 {}
T {last inverter 18u/12u: about 50 ps gate rise at tt,
and a strong pull-down so the gate is off
before the next phase turns on} 440 -460 0 0 0.2 0.2 {}
T {switch 48u: 16 ohm at tt, 26 ohm at slow_hot with the RF node at 0 V (model bench, extracted)} 840 -430 0 0 0.2 0.2 {}
T {66 pF a path as 36 units of 30u x 30u, one instance each so that each unit draws its own mismatch} 780 30 0 0 0.2 0.2 {}
