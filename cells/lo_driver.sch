v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three tapered inverters, Y is active low for the core's last inverter} 0 -900 0 0 0.4 0.4 {}
T {written by cells/draft/lo_chain.py, edit the script and run it again} 0 -940 0 0 0.25 0.25 {}
T {the first two stages delay the turn-on edge, so every switch gate is below 0.3 V before the next one rises} 0 -860 0 0 0.3 0.3 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=A}
C {opin.sym} 120 -700 0 0 {name=p2 lab=Y}
C {iopin.sym} 240 -700 0 0 {name=p3 lab=VDD}
C {iopin.sym} 240 -670 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1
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
C {lab_pin.sym} 20 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l lab=A}
C {lab_pin.sym} 20 -270 0 0 {name=l lab=X1}
C {lab_pin.sym} 20 -300 0 0 {name=l lab=VDD}
T {weak nmos, late on the rising input} 50 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1
W=0.5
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
C {lab_pin.sym} 20 -130 0 0 {name=l lab=X1}
C {lab_pin.sym} -20 -100 0 0 {name=l lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2
W=1.6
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
C {lab_pin.sym} 320 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l lab=X1}
C {lab_pin.sym} 320 -270 0 0 {name=l lab=X2}
C {lab_pin.sym} 320 -300 0 0 {name=l lab=VDD}
T {weak pmos, late again} 350 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2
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
C {lab_pin.sym} 320 -130 0 0 {name=l lab=X2}
C {lab_pin.sym} 280 -100 0 0 {name=l lab=X1}
C {lab_pin.sym} 320 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 320 -100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP3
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
C {lab_pin.sym} 620 -330 0 0 {name=l lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l lab=X2}
C {lab_pin.sym} 620 -270 0 0 {name=l lab=Y}
C {lab_pin.sym} 620 -300 0 0 {name=l lab=VDD}
T {drives the 30 fF wire and the 30u last inverter} 650 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN3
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
C {lab_pin.sym} 620 -130 0 0 {name=l lab=Y}
C {lab_pin.sym} 580 -100 0 0 {name=l lab=X2}
C {lab_pin.sym} 620 -70 0 0 {name=l lab=VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l lab=VSS}
