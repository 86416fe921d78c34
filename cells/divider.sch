v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by two: master latch (I) open on CK_P, slave latch (Q) open on CK_N} 0 -1100 0 0 0.4 0.4 {}
T {written by cells/draft/lo_chain.py, edit the script and run it again} 0 -1140 0 0 0.25 0.25 {}
T {each latch is a pair of clocked inverters that drive both outputs at once, held by a weak cross-coupled pair} 0 -1060 0 0 0.3 0.3 {}
T {EN low opens the clocked stacks and resets both latches to I = Q = 0, which holds with the clock running} 0 -1030 0 0 0.3 0.3 {}
C {ipin.sym} 0 -950 0 0 {name=p1 lab=CK_P}
C {ipin.sym} 0 -920 0 0 {name=p2 lab=CK_N}
C {ipin.sym} 0 -890 0 0 {name=p3 lab=EN}
C {opin.sym} 120 -950 0 0 {name=p4 lab=I}
C {opin.sym} 120 -920 0 0 {name=p5 lab=IB}
C {opin.sym} 120 -890 0 0 {name=p6 lab=Q}
C {opin.sym} 120 -860 0 0 {name=p7 lab=QB}
C {iopin.sym} 240 -950 0 0 {name=p8 lab=VDD}
C {iopin.sym} 240 -920 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MPE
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
C {lab_pin.sym} 20 -530 0 0 {name=l lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l lab=EN}
C {lab_pin.sym} 20 -470 0 0 {name=l lab=ENB}
C {lab_pin.sym} 20 -500 0 0 {name=l lab=VDD}
T {drives 32u of head gates, fast so the heads open with the tails} 50 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNE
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
C {lab_pin.sym} 20 -330 0 0 {name=l lab=ENB}
C {lab_pin.sym} -20 -300 0 0 {name=l lab=EN}
C {lab_pin.sym} 20 -270 0 0 {name=l lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=MPM0
W=16
L=0.15
nf=4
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
C {lab_pin.sym} 420 -730 0 0 {name=l lab=VDD}
C {lab_pin.sym} 380 -700 0 0 {name=l lab=ENB}
C {lab_pin.sym} 420 -670 0 0 {name=l lab=FM}
C {lab_pin.sym} 420 -700 0 0 {name=l lab=VDD}
T {enable and clock heads, shared by both sides, wide for the 1.62 V stack} 450 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MPM1
W=16
L=0.15
nf=4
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
C {lab_pin.sym} 420 -530 0 0 {name=l lab=FM}
C {lab_pin.sym} 380 -500 0 0 {name=l lab=CK_N}
C {lab_pin.sym} 420 -470 0 0 {name=l lab=HM}
C {lab_pin.sym} 420 -500 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPM2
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
C {lab_pin.sym} 320 -330 0 0 {name=l lab=HM}
C {lab_pin.sym} 280 -300 0 0 {name=l lab=Q}
C {lab_pin.sym} 320 -270 0 0 {name=l lab=I}
C {lab_pin.sym} 320 -300 0 0 {name=l lab=VDD}
T {data pmos, output rise close to the nmos fall} 350 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPM3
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
C {lab_pin.sym} 520 -330 0 0 {name=l lab=HM}
C {lab_pin.sym} 480 -300 0 0 {name=l lab=QB}
C {lab_pin.sym} 520 -270 0 0 {name=l lab=IB}
C {lab_pin.sym} 520 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNM2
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
C {lab_pin.sym} 320 -130 0 0 {name=l lab=I}
C {lab_pin.sym} 280 -100 0 0 {name=l lab=Q}
C {lab_pin.sym} 320 -70 0 0 {name=l lab=TM}
C {lab_pin.sym} 320 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNM3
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
C {lab_pin.sym} 520 -130 0 0 {name=l lab=IB}
C {lab_pin.sym} 480 -100 0 0 {name=l lab=QB}
C {lab_pin.sym} 520 -70 0 0 {name=l lab=TM}
C {lab_pin.sym} 520 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNM1
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 420 70 0 0 {name=l lab=TM}
C {lab_pin.sym} 380 100 0 0 {name=l lab=CK_P}
C {lab_pin.sym} 420 130 0 0 {name=l lab=EM}
C {lab_pin.sym} 420 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNM0
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 420 270 0 0 {name=l lab=EM}
C {lab_pin.sym} 380 300 0 0 {name=l lab=EN}
C {lab_pin.sym} 420 330 0 0 {name=l lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPM4
W=1.5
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
C {lab_pin.sym} 820 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l lab=IB}
C {lab_pin.sym} 820 -270 0 0 {name=l lab=I}
C {lab_pin.sym} 820 -300 0 0 {name=l lab=VDD}
T {keeper, only holds the state} 850 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPM5
W=1.5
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
C {lab_pin.sym} 1020 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l lab=I}
C {lab_pin.sym} 1020 -270 0 0 {name=l lab=IB}
C {lab_pin.sym} 1020 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNM4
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
C {lab_pin.sym} 820 -130 0 0 {name=l lab=I}
C {lab_pin.sym} 780 -100 0 0 {name=l lab=IB}
C {lab_pin.sym} 820 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 820 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MNM5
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
C {lab_pin.sym} 1020 -130 0 0 {name=l lab=IB}
C {lab_pin.sym} 980 -100 0 0 {name=l lab=I}
C {lab_pin.sym} 1020 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1020 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MPM6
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
C {lab_pin.sym} 1220 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l lab=EN}
C {lab_pin.sym} 1220 -270 0 0 {name=l lab=IB}
C {lab_pin.sym} 1220 -300 0 0 {name=l lab=VDD}
T {reset pulls both sides, so the keeper never decides the reset state} 1250 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPM7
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
C {lab_pin.sym} 1420 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1420 -270 0 0 {name=l lab=I}
C {lab_pin.sym} 1420 -300 0 0 {name=l lab=VDD}
T {dummies balance the reset load} 1450 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MNM6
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
C {lab_pin.sym} 1220 -130 0 0 {name=l lab=I}
C {lab_pin.sym} 1180 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1220 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MNM7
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
C {lab_pin.sym} 1420 -130 0 0 {name=l lab=IB}
C {lab_pin.sym} 1380 -100 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1420 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1420 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=MPS0
W=16
L=0.15
nf=4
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
C {lab_pin.sym} 1820 -730 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1820 -670 0 0 {name=l lab=FS}
C {lab_pin.sym} 1820 -700 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MPS1
W=16
L=0.15
nf=4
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
C {lab_pin.sym} 1820 -530 0 0 {name=l lab=FS}
C {lab_pin.sym} 1780 -500 0 0 {name=l lab=CK_P}
C {lab_pin.sym} 1820 -470 0 0 {name=l lab=HS}
C {lab_pin.sym} 1820 -500 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MPS2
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
C {lab_pin.sym} 1720 -330 0 0 {name=l lab=HS}
C {lab_pin.sym} 1680 -300 0 0 {name=l lab=IB}
C {lab_pin.sym} 1720 -270 0 0 {name=l lab=Q}
C {lab_pin.sym} 1720 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MPS3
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
C {lab_pin.sym} 1920 -330 0 0 {name=l lab=HS}
C {lab_pin.sym} 1880 -300 0 0 {name=l lab=I}
C {lab_pin.sym} 1920 -270 0 0 {name=l lab=QB}
C {lab_pin.sym} 1920 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MNS2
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
C {lab_pin.sym} 1720 -130 0 0 {name=l lab=Q}
C {lab_pin.sym} 1680 -100 0 0 {name=l lab=IB}
C {lab_pin.sym} 1720 -70 0 0 {name=l lab=TS}
C {lab_pin.sym} 1720 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -100 0 0 {name=MNS3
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
C {lab_pin.sym} 1920 -130 0 0 {name=l lab=QB}
C {lab_pin.sym} 1880 -100 0 0 {name=l lab=I}
C {lab_pin.sym} 1920 -70 0 0 {name=l lab=TS}
C {lab_pin.sym} 1920 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNS1
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 1820 70 0 0 {name=l lab=TS}
C {lab_pin.sym} 1780 100 0 0 {name=l lab=CK_N}
C {lab_pin.sym} 1820 130 0 0 {name=l lab=ES}
C {lab_pin.sym} 1820 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNS0
W=4
L=0.15
nf=2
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
C {lab_pin.sym} 1820 270 0 0 {name=l lab=ES}
C {lab_pin.sym} 1780 300 0 0 {name=l lab=EN}
C {lab_pin.sym} 1820 330 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MPS4
W=1.5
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
C {lab_pin.sym} 2220 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l lab=QB}
C {lab_pin.sym} 2220 -270 0 0 {name=l lab=Q}
C {lab_pin.sym} 2220 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MPS5
W=1.5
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
C {lab_pin.sym} 2420 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l lab=Q}
C {lab_pin.sym} 2420 -270 0 0 {name=l lab=QB}
C {lab_pin.sym} 2420 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MNS4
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
C {lab_pin.sym} 2220 -130 0 0 {name=l lab=Q}
C {lab_pin.sym} 2180 -100 0 0 {name=l lab=QB}
C {lab_pin.sym} 2220 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2220 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MNS5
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
C {lab_pin.sym} 2420 -130 0 0 {name=l lab=QB}
C {lab_pin.sym} 2380 -100 0 0 {name=l lab=Q}
C {lab_pin.sym} 2420 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2420 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MPS6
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
C {lab_pin.sym} 2620 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l lab=EN}
C {lab_pin.sym} 2620 -270 0 0 {name=l lab=QB}
C {lab_pin.sym} 2620 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=MPS7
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
C {lab_pin.sym} 2820 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=l lab=VDD}
C {lab_pin.sym} 2820 -270 0 0 {name=l lab=Q}
C {lab_pin.sym} 2820 -300 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -100 0 0 {name=MNS6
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
C {lab_pin.sym} 2620 -130 0 0 {name=l lab=Q}
C {lab_pin.sym} 2580 -100 0 0 {name=l lab=ENB}
C {lab_pin.sym} 2620 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2620 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=MNS7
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
C {lab_pin.sym} 2820 -130 0 0 {name=l lab=QB}
C {lab_pin.sym} 2780 -100 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2820 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2820 -100 0 0 {name=l lab=VSS}
C {capa.sym} 3200 100 0 0 {name=Cwire_i value=10f}
C {lab_pin.sym} 3200 70 0 0 {name=l lab=I}
C {lab_pin.sym} 3200 130 0 0 {name=l lab=VSS}
T {route to phase_gen} 3230 40 0 0 0.2 0.2 {}
C {capa.sym} 3350 100 0 0 {name=Cwire_ib value=10f}
C {lab_pin.sym} 3350 70 0 0 {name=l lab=IB}
C {lab_pin.sym} 3350 130 0 0 {name=l lab=VSS}
C {capa.sym} 3500 100 0 0 {name=Cwire_q value=10f}
C {lab_pin.sym} 3500 70 0 0 {name=l lab=Q}
C {lab_pin.sym} 3500 130 0 0 {name=l lab=VSS}
C {capa.sym} 3650 100 0 0 {name=Cwire_qb value=10f}
C {lab_pin.sym} 3650 70 0 0 {name=l lab=QB}
C {lab_pin.sym} 3650 130 0 0 {name=l lab=VSS}
