v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 -560 0 0 {name=p1 lab=I}
C {ipin.sym} 140 -520 0 0 {name=p2 lab=IB}
C {ipin.sym} 140 -480 0 0 {name=p3 lab=Q}
C {ipin.sym} 140 -440 0 0 {name=p4 lab=QB}
C {ipin.sym} 140 -220 0 0 {name=p5 lab=EN}
C {opin.sym} 3580 -560 0 0 {name=p6 lab=P0}
C {opin.sym} 3580 -520 0 0 {name=p7 lab=P1}
C {opin.sym} 3580 -480 0 0 {name=p8 lab=P2}
C {opin.sym} 3580 -440 0 0 {name=p9 lab=P3}
C {iopin.sym} 140 -640 0 1 {name=p10 lab=VDD}
C {iopin.sym} 140 0 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MPE
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNE
W=1
L=0.15
nf=1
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
C {lab_pin.sym} 380 -220 0 1 {name=l1 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MP00
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MP01
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MP02
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN00
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN01
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN02
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 680 -540 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 680 -440 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 680 -340 0 0 {name=l4 lab=IB}
C {lab_pin.sym} 720 -490 0 1 {name=l5 lab=A0}
C {lab_pin.sym} 720 -390 0 1 {name=l6 lab=B0}
C {lab_pin.sym} 680 -100 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 880 -100 0 0 {name=l8 lab=Q}
C {lab_pin.sym} 1080 -100 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 1320 -200 0 1 {name=l10 lab=P0}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -540 0 0 {name=MP10
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1420 -440 0 0 {name=MP11
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1420 -340 0 0 {name=MP12
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 -100 0 0 {name=MN10
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 -100 0 0 {name=MN11
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1820 -100 0 0 {name=MN12
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 1400 -540 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 1400 -440 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 1400 -340 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 1440 -490 0 1 {name=l14 lab=A1}
C {lab_pin.sym} 1440 -390 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 1400 -100 0 0 {name=l16 lab=QB}
C {lab_pin.sym} 1600 -100 0 0 {name=l17 lab=IB}
C {lab_pin.sym} 1800 -100 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 2040 -200 0 1 {name=l19 lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -540 0 0 {name=MP20
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2140 -440 0 0 {name=MP21
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2140 -340 0 0 {name=MP22
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 -100 0 0 {name=MN20
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 -100 0 0 {name=MN21
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 -100 0 0 {name=MN22
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 2120 -540 0 0 {name=l20 lab=ENB}
C {lab_pin.sym} 2120 -440 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 2120 -340 0 0 {name=l22 lab=I}
C {lab_pin.sym} 2160 -490 0 1 {name=l23 lab=A2}
C {lab_pin.sym} 2160 -390 0 1 {name=l24 lab=B2}
C {lab_pin.sym} 2120 -100 0 0 {name=l25 lab=I}
C {lab_pin.sym} 2320 -100 0 0 {name=l26 lab=QB}
C {lab_pin.sym} 2520 -100 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 2760 -200 0 1 {name=l28 lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -540 0 0 {name=MP30
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2860 -440 0 0 {name=MP31
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 2860 -340 0 0 {name=MP32
W=6
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 -100 0 0 {name=MN30
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 -100 0 0 {name=MN31
W=2
L=0.15
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 3260 -100 0 0 {name=MN32
W=2
L=0.15
nf=1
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
C {lab_pin.sym} 2840 -540 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 2840 -440 0 0 {name=l30 lab=I}
C {lab_pin.sym} 2840 -340 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 2880 -490 0 1 {name=l32 lab=A3}
C {lab_pin.sym} 2880 -390 0 1 {name=l33 lab=B3}
C {lab_pin.sym} 2840 -100 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 3040 -100 0 0 {name=l35 lab=I}
C {lab_pin.sym} 3240 -100 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 3480 -200 0 1 {name=l37 lab=P3}
N 140 -640 2980 -640 {lab=VDD}
N 140 0 3380 0 {lab=VSS}
N 140 -220 240 -220 {lab=EN}
N 240 -340 280 -340 {lab=EN}
N 240 -340 240 -220 {lab=EN}
N 240 -220 240 -100 {lab=EN}
N 240 -100 280 -100 {lab=EN}
N 320 -640 320 -370 {lab=VDD}
N 320 -310 320 -220 {lab=ENB}
N 320 -220 320 -130 {lab=ENB}
N 320 -220 380 -220 {lab=ENB}
N 320 -70 320 0 {lab=VSS}
N 320 -340 420 -340 {lab=VDD}
N 420 -340 420 -640 {lab=VDD}
N 320 -100 420 -100 {lab=VSS}
N 420 -100 420 0 {lab=VSS}
N 720 -640 720 -570 {lab=VDD}
N 720 -510 720 -490 {lab=A0}
N 720 -490 720 -470 {lab=A0}
N 720 -410 720 -390 {lab=B0}
N 720 -390 720 -370 {lab=B0}
N 720 -310 720 -200 {lab=P0}
N 720 -200 720 -130 {lab=P0}
N 720 -540 820 -540 {lab=VDD}
N 720 -440 820 -440 {lab=VDD}
N 720 -340 820 -340 {lab=VDD}
N 820 -340 820 -440 {lab=VDD}
N 820 -440 820 -540 {lab=VDD}
N 820 -540 820 -640 {lab=VDD}
N 720 -200 920 -200 {lab=P0}
N 920 -200 1120 -200 {lab=P0}
N 1120 -200 1260 -200 {lab=P0}
N 1260 -200 1320 -200 {lab=P0}
N 920 -200 920 -130 {lab=P0}
N 1120 -200 1120 -130 {lab=P0}
N 720 -70 720 0 {lab=VSS}
N 920 -70 920 0 {lab=VSS}
N 1120 -70 1120 0 {lab=VSS}
N 720 -100 820 -100 {lab=VSS}
N 820 -100 820 0 {lab=VSS}
N 920 -100 1020 -100 {lab=VSS}
N 1020 -100 1020 0 {lab=VSS}
N 1120 -100 1220 -100 {lab=VSS}
N 1220 -100 1220 0 {lab=VSS}
N 1440 -640 1440 -570 {lab=VDD}
N 1440 -510 1440 -490 {lab=A1}
N 1440 -490 1440 -470 {lab=A1}
N 1440 -410 1440 -390 {lab=B1}
N 1440 -390 1440 -370 {lab=B1}
N 1440 -310 1440 -200 {lab=P1}
N 1440 -200 1440 -130 {lab=P1}
N 1440 -540 1540 -540 {lab=VDD}
N 1440 -440 1540 -440 {lab=VDD}
N 1440 -340 1540 -340 {lab=VDD}
N 1540 -340 1540 -440 {lab=VDD}
N 1540 -440 1540 -540 {lab=VDD}
N 1540 -540 1540 -640 {lab=VDD}
N 1440 -200 1640 -200 {lab=P1}
N 1640 -200 1840 -200 {lab=P1}
N 1840 -200 1980 -200 {lab=P1}
N 1980 -200 2040 -200 {lab=P1}
N 1640 -200 1640 -130 {lab=P1}
N 1840 -200 1840 -130 {lab=P1}
N 1440 -70 1440 0 {lab=VSS}
N 1640 -70 1640 0 {lab=VSS}
N 1840 -70 1840 0 {lab=VSS}
N 1440 -100 1540 -100 {lab=VSS}
N 1540 -100 1540 0 {lab=VSS}
N 1640 -100 1740 -100 {lab=VSS}
N 1740 -100 1740 0 {lab=VSS}
N 1840 -100 1940 -100 {lab=VSS}
N 1940 -100 1940 0 {lab=VSS}
N 2160 -640 2160 -570 {lab=VDD}
N 2160 -510 2160 -490 {lab=A2}
N 2160 -490 2160 -470 {lab=A2}
N 2160 -410 2160 -390 {lab=B2}
N 2160 -390 2160 -370 {lab=B2}
N 2160 -310 2160 -200 {lab=P2}
N 2160 -200 2160 -130 {lab=P2}
N 2160 -540 2260 -540 {lab=VDD}
N 2160 -440 2260 -440 {lab=VDD}
N 2160 -340 2260 -340 {lab=VDD}
N 2260 -340 2260 -440 {lab=VDD}
N 2260 -440 2260 -540 {lab=VDD}
N 2260 -540 2260 -640 {lab=VDD}
N 2160 -200 2360 -200 {lab=P2}
N 2360 -200 2560 -200 {lab=P2}
N 2560 -200 2700 -200 {lab=P2}
N 2700 -200 2760 -200 {lab=P2}
N 2360 -200 2360 -130 {lab=P2}
N 2560 -200 2560 -130 {lab=P2}
N 2160 -70 2160 0 {lab=VSS}
N 2360 -70 2360 0 {lab=VSS}
N 2560 -70 2560 0 {lab=VSS}
N 2160 -100 2260 -100 {lab=VSS}
N 2260 -100 2260 0 {lab=VSS}
N 2360 -100 2460 -100 {lab=VSS}
N 2460 -100 2460 0 {lab=VSS}
N 2560 -100 2660 -100 {lab=VSS}
N 2660 -100 2660 0 {lab=VSS}
N 2880 -640 2880 -570 {lab=VDD}
N 2880 -510 2880 -490 {lab=A3}
N 2880 -490 2880 -470 {lab=A3}
N 2880 -410 2880 -390 {lab=B3}
N 2880 -390 2880 -370 {lab=B3}
N 2880 -310 2880 -200 {lab=P3}
N 2880 -200 2880 -130 {lab=P3}
N 2880 -540 2980 -540 {lab=VDD}
N 2880 -440 2980 -440 {lab=VDD}
N 2880 -340 2980 -340 {lab=VDD}
N 2980 -340 2980 -440 {lab=VDD}
N 2980 -440 2980 -540 {lab=VDD}
N 2980 -540 2980 -640 {lab=VDD}
N 2880 -200 3080 -200 {lab=P3}
N 3080 -200 3280 -200 {lab=P3}
N 3280 -200 3420 -200 {lab=P3}
N 3420 -200 3480 -200 {lab=P3}
N 3080 -200 3080 -130 {lab=P3}
N 3280 -200 3280 -130 {lab=P3}
N 2880 -70 2880 0 {lab=VSS}
N 3080 -70 3080 0 {lab=VSS}
N 3280 -70 3280 0 {lab=VSS}
N 2880 -100 2980 -100 {lab=VSS}
N 2980 -100 2980 0 {lab=VSS}
N 3080 -100 3180 -100 {lab=VSS}
N 3180 -100 3180 0 {lab=VSS}
N 3280 -100 3380 -100 {lab=VSS}
N 3380 -100 3380 0 {lab=VSS}
T {four nor3 phases, P0 = NOR(IB, Q, ENB) ... P3 = NOR(I, Q, ENB)} 140 -780 0 0 0.4 0.4 {}
T {pmos stack from VDD: ENB, the ending input, then the starting input next to the output, the same in every gate} 140 -730 0 0 0.3 0.3 {}
T {static, drives the eight ENB gates} 440 -330 0 0 0.2 0.2 {}
T {6u series pmos: wide so the rise tracks the nmos fall over corners} 840 -570 0 0 0.2 0.2 {}
T {parallel nmos 2u, fast fall, twice the first cut for matching} 940 -260 0 0 0.2 0.2 {}
