v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four nor3 phases, P0 = NOR(IB, Q, ENB) ... P3 = NOR(I, Q, ENB)} 0 -900 0 0 0.4 0.4 {}
T {written by cells/draft/lo_chain.py, edit the script and run it again} 0 -940 0 0 0.25 0.25 {}
T {pmos stack from VDD: ENB, the ending input, then the starting input next to the output, the same in every gate} 0 -860 0 0 0.3 0.3 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=I}
C {ipin.sym} 0 -670 0 0 {name=p2 lab=IB}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=Q}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=QB}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=EN}
C {opin.sym} 120 -700 0 0 {name=p6 lab=P0}
C {opin.sym} 120 -670 0 0 {name=p7 lab=P1}
C {opin.sym} 120 -640 0 0 {name=p8 lab=P2}
C {opin.sym} 120 -610 0 0 {name=p9 lab=P3}
C {iopin.sym} 240 -700 0 0 {name=p10 lab=VDD}
C {iopin.sym} 240 -670 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPE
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
C {lab_pin.sym} 20 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l lab=ENB}
C {lab_pin.sym} 20 -300 0 0 {name=l lab=VDD}
T {static, drives the eight ENB gates} 50 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNE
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
C {lab_pin.sym} 20 -130 0 0 {name=l lab=ENB}
C {lab_pin.sym} -20 -100 0 0 {name=l lab=EN}
C {lab_pin.sym} 20 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MP00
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
C {lab_pin.sym} 420 -530 0 0 {name=l lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l lab=ENB}
C {lab_pin.sym} 420 -470 0 0 {name=l lab=A0}
C {lab_pin.sym} 420 -500 0 0 {name=l lab=VDD}
T {6u series pmos: wide so the rise tracks the nmos fall over corners} 450 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP01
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
C {lab_pin.sym} 420 -430 0 0 {name=l lab=A0}
C {lab_pin.sym} 380 -400 0 0 {name=l lab=Q}
C {lab_pin.sym} 420 -370 0 0 {name=l lab=B0}
C {lab_pin.sym} 420 -400 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP02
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
C {lab_pin.sym} 420 -330 0 0 {name=l lab=B0}
C {lab_pin.sym} 380 -300 0 0 {name=l lab=IB}
C {lab_pin.sym} 420 -270 0 0 {name=l lab=P0}
C {lab_pin.sym} 420 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN00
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
C {lab_pin.sym} 420 -130 0 0 {name=l lab=P0}
C {lab_pin.sym} 380 -100 0 0 {name=l lab=IB}
C {lab_pin.sym} 420 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 420 -100 0 0 {name=l lab=VSS}
T {parallel nmos, fast fall} 450 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN01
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
C {lab_pin.sym} 620 -130 0 0 {name=l lab=P0}
C {lab_pin.sym} 580 -100 0 0 {name=l lab=Q}
C {lab_pin.sym} 620 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN02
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
C {lab_pin.sym} 820 -130 0 0 {name=l lab=P0}
C {lab_pin.sym} 780 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 820 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l lab=VSS}
C {capa.sym} 600 150 0 0 {name=Cwire_p0 value=20f}
C {lab_pin.sym} 600 120 0 0 {name=l lab=P0}
C {lab_pin.sym} 600 180 0 0 {name=l lab=VSS}
T {route to lo_driver} 630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP10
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
C {lab_pin.sym} 1020 -530 0 0 {name=l lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1020 -470 0 0 {name=l lab=A1}
C {lab_pin.sym} 1020 -500 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP11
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
C {lab_pin.sym} 1020 -430 0 0 {name=l lab=A1}
C {lab_pin.sym} 980 -400 0 0 {name=l lab=IB}
C {lab_pin.sym} 1020 -370 0 0 {name=l lab=B1}
C {lab_pin.sym} 1020 -400 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP12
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
C {lab_pin.sym} 1020 -330 0 0 {name=l lab=B1}
C {lab_pin.sym} 980 -300 0 0 {name=l lab=QB}
C {lab_pin.sym} 1020 -270 0 0 {name=l lab=P1}
C {lab_pin.sym} 1020 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN10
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
C {lab_pin.sym} 1020 -130 0 0 {name=l lab=P1}
C {lab_pin.sym} 980 -100 0 0 {name=l lab=QB}
C {lab_pin.sym} 1020 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN11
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
C {lab_pin.sym} 1220 -130 0 0 {name=l lab=P1}
C {lab_pin.sym} 1180 -100 0 0 {name=l lab=IB}
C {lab_pin.sym} 1220 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MN12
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
C {lab_pin.sym} 1420 -130 0 0 {name=l lab=P1}
C {lab_pin.sym} 1380 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1420 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l lab=VSS}
C {capa.sym} 1200 150 0 0 {name=Cwire_p1 value=20f}
C {lab_pin.sym} 1200 120 0 0 {name=l lab=P1}
C {lab_pin.sym} 1200 180 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MP20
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
C {lab_pin.sym} 1620 -530 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1620 -470 0 0 {name=l lab=A2}
C {lab_pin.sym} 1620 -500 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP21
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
C {lab_pin.sym} 1620 -430 0 0 {name=l lab=A2}
C {lab_pin.sym} 1580 -400 0 0 {name=l lab=QB}
C {lab_pin.sym} 1620 -370 0 0 {name=l lab=B2}
C {lab_pin.sym} 1620 -400 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP22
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
C {lab_pin.sym} 1620 -330 0 0 {name=l lab=B2}
C {lab_pin.sym} 1580 -300 0 0 {name=l lab=I}
C {lab_pin.sym} 1620 -270 0 0 {name=l lab=P2}
C {lab_pin.sym} 1620 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN20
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
C {lab_pin.sym} 1620 -130 0 0 {name=l lab=P2}
C {lab_pin.sym} 1580 -100 0 0 {name=l lab=I}
C {lab_pin.sym} 1620 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1620 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MN21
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
C {lab_pin.sym} 1820 -130 0 0 {name=l lab=P2}
C {lab_pin.sym} 1780 -100 0 0 {name=l lab=QB}
C {lab_pin.sym} 1820 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1820 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MN22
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
C {lab_pin.sym} 2020 -130 0 0 {name=l lab=P2}
C {lab_pin.sym} 1980 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 2020 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l lab=VSS}
C {capa.sym} 1800 150 0 0 {name=Cwire_p2 value=20f}
C {lab_pin.sym} 1800 120 0 0 {name=l lab=P2}
C {lab_pin.sym} 1800 180 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=MP30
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
C {lab_pin.sym} 2220 -530 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2180 -500 0 0 {name=l lab=ENB}
C {lab_pin.sym} 2220 -470 0 0 {name=l lab=A3}
C {lab_pin.sym} 2220 -500 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MP31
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
C {lab_pin.sym} 2220 -430 0 0 {name=l lab=A3}
C {lab_pin.sym} 2180 -400 0 0 {name=l lab=I}
C {lab_pin.sym} 2220 -370 0 0 {name=l lab=B3}
C {lab_pin.sym} 2220 -400 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MP32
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
C {lab_pin.sym} 2220 -330 0 0 {name=l lab=B3}
C {lab_pin.sym} 2180 -300 0 0 {name=l lab=Q}
C {lab_pin.sym} 2220 -270 0 0 {name=l lab=P3}
C {lab_pin.sym} 2220 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MN30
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
C {lab_pin.sym} 2220 -130 0 0 {name=l lab=P3}
C {lab_pin.sym} 2180 -100 0 0 {name=l lab=Q}
C {lab_pin.sym} 2220 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2220 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MN31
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
C {lab_pin.sym} 2420 -130 0 0 {name=l lab=P3}
C {lab_pin.sym} 2380 -100 0 0 {name=l lab=I}
C {lab_pin.sym} 2420 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2420 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MN32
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
C {lab_pin.sym} 2620 -130 0 0 {name=l lab=P3}
C {lab_pin.sym} 2580 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 2620 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2620 -100 0 0 {name=l lab=VSS}
C {capa.sym} 2400 150 0 0 {name=Cwire_p3 value=20f}
C {lab_pin.sym} 2400 120 0 0 {name=l lab=P3}
C {lab_pin.sym} 2400 180 0 0 {name=l lab=VSS}
