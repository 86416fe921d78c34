v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three tapered inverters for the eight-path chain, Y is active low for the core's last inverter} -60 -560 0 0 0.4 0.4 {}
T {less skew than the four-path driver, whose slow second stage let a 289 ps phase reach only 0.83 VDD
on the switch gate at slow_cold. The gap between gates comes mostly from the phase generator.} -60 -530 0 0 0.25 0.25 {}
T {2u pmos, 4.5u nmos: fast turn-off,
the turn-on a little later} 200 -460 0 0 0.2 0.2 {}
T {6u nmos: turn-on into the 30 fF wire
and the 30u last inverter} 460 -460 0 0 0.2 0.2 {}
T {2.5u, five times the first cut, so its mismatch no longer sets the I/Q phase} -40 -60 0 0 0.2 0.2 {}
N -80 -240 -40 -240 {lab=A}
N -40 -320 -40 -240 {lab=A}
N -40 -240 -40 -160 {lab=A}
N -40 -320 -20 -320 {lab=A}
N -40 -160 -20 -160 {lab=A}
N 20 -290 20 -240 {lab=X1}
N 20 -240 20 -190 {lab=X1}
N 20 -240 120 -240 {lab=X1}
N 120 -240 220 -240 {lab=X1}
N 220 -320 220 -240 {lab=X1}
N 220 -240 220 -160 {lab=X1}
N 220 -320 240 -320 {lab=X1}
N 220 -160 240 -160 {lab=X1}
N 280 -290 280 -240 {lab=X2}
N 280 -240 280 -190 {lab=X2}
N 280 -240 380 -240 {lab=X2}
N 380 -240 480 -240 {lab=X2}
N 480 -320 480 -240 {lab=X2}
N 480 -240 480 -160 {lab=X2}
N 480 -320 500 -320 {lab=X2}
N 480 -160 500 -160 {lab=X2}
N 540 -290 540 -240 {lab=Y}
N 540 -240 540 -190 {lab=Y}
N 540 -240 680 -240 {lab=Y}
N -80 -400 620 -400 {lab=VDD}
N 20 -400 20 -350 {lab=VDD}
N 280 -400 280 -350 {lab=VDD}
N 540 -400 540 -350 {lab=VDD}
N 20 -320 100 -320 {lab=VDD}
N 100 -320 100 -400 {lab=VDD}
N 280 -320 360 -320 {lab=VDD}
N 360 -320 360 -400 {lab=VDD}
N 540 -320 620 -320 {lab=VDD}
N 620 -320 620 -400 {lab=VDD}
N -80 -80 620 -80 {lab=VSS}
N 20 -130 20 -80 {lab=VSS}
N 280 -130 280 -80 {lab=VSS}
N 540 -130 540 -80 {lab=VSS}
N 20 -160 100 -160 {lab=VSS}
N 100 -160 100 -80 {lab=VSS}
N 280 -160 360 -160 {lab=VSS}
N 360 -160 360 -80 {lab=VSS}
N 540 -160 620 -160 {lab=VSS}
N 620 -160 620 -80 {lab=VSS}
C {ipin.sym} -80 -240 0 0 {name=p1 lab=A}
C {opin.sym} 680 -240 0 0 {name=p2 lab=Y}
C {iopin.sym} -80 -400 2 0 {name=p3 lab=VDD}
C {iopin.sym} -80 -80 2 0 {name=p4 lab=VSS}
C {lab_wire.sym} 120 -240 0 0 {name=l1 lab=X1}
C {lab_wire.sym} 380 -240 0 0 {name=l2 lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 0 -320 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MN1
W=2.5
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -320 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 260 -160 0 0 {name=MN2
W=4.5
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -320 0 0 {name=MP3
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -160 0 0 {name=MN3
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
model=nfet_01v8
spiceprefix=X
}
