v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: pfet beta multiplier whose reference runs at the buffer pair's W/L and current density, so the pair's gm tracks 1 / RB} 0 -900 0 0 0.4 0.4 {}
T {written by cells/draft/baseband.py, edit the script and run it again} 0 -940 0 0 0.25 0.25 {}
T {start-up: XS rises whenever EN is high and VN is low, and M7 then pulls VBP down until the loop conducts} 0 -860 0 0 0.3 0.3 {}
C {ipin.sym} 0 -760 0 0 {name=p1 lab=EN}
C {opin.sym} 150 -760 0 0 {name=p2 lab=VBP}
C {iopin.sym} 300 -760 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 -730 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
W=230
L=1
nf=46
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
C {lab_pin.sym} 120 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l lab=VBP}
C {lab_pin.sym} 120 -370 0 0 {name=l lab=VBP}
C {lab_pin.sym} 120 -400 0 0 {name=l lab=VDD}
T {reference: W/L of the pair / 11.25} 150 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2
W=920
L=1
nf=184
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
C {lab_pin.sym} 420 -430 0 0 {name=l lab=SB}
C {lab_pin.sym} 380 -400 0 0 {name=l lab=VBP}
C {lab_pin.sym} 420 -370 0 0 {name=l lab=VN}
C {lab_pin.sym} 420 -400 0 0 {name=l lab=VDD}
T {K = 4} 450 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -700 0 0 {name=RB1 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -730 0 0 {name=l lab=VDD}
C {lab_pin.sym} 420 -670 0 0 {name=l lab=RB1}
C {lab_pin.sym} 400 -700 0 0 {name=l lab=VSS}
T {RB: load units in series} 450 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -620 0 0 {name=RB2 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -650 0 0 {name=l lab=RB1}
C {lab_pin.sym} 420 -590 0 0 {name=l lab=SB}
C {lab_pin.sym} 400 -620 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M5
W=10
L=1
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
C {lab_pin.sym} 120 -230 0 0 {name=l lab=VBP}
C {lab_pin.sym} 80 -200 0 0 {name=l lab=VN}
C {lab_pin.sym} 120 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 120 -200 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M6
W=10
L=1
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
C {lab_pin.sym} 420 -230 0 0 {name=l lab=VN}
C {lab_pin.sym} 380 -200 0 0 {name=l lab=VN}
C {lab_pin.sym} 420 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 420 -200 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M10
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 680 -400 0 0 {name=l lab=EN}
C {lab_pin.sym} 720 -370 0 0 {name=l lab=ENB}
C {lab_pin.sym} 720 -400 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M11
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
C {lab_pin.sym} 720 -230 0 0 {name=l lab=ENB}
C {lab_pin.sym} 680 -200 0 0 {name=l lab=EN}
C {lab_pin.sym} 720 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 720 -200 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l lab=EN}
C {lab_pin.sym} 920 -370 0 0 {name=l lab=VBP}
C {lab_pin.sym} 920 -400 0 0 {name=l lab=VDD}
T {off state: VBP at VDD, VN at VSS} 950 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M13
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
C {lab_pin.sym} 920 -230 0 0 {name=l lab=VN}
C {lab_pin.sym} 880 -200 0 0 {name=l lab=ENB}
C {lab_pin.sym} 920 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M8
W=0.42
L=8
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
C {lab_pin.sym} 1220 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1220 -370 0 0 {name=l lab=XS}
C {lab_pin.sym} 1220 -400 0 0 {name=l lab=VDD}
T {weak pull-up} 1250 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M9
W=4
L=1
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
C {lab_pin.sym} 1220 -230 0 0 {name=l lab=XS}
C {lab_pin.sym} 1180 -200 0 0 {name=l lab=VN}
C {lab_pin.sym} 1220 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l lab=VSS}
T {pulls XS low once VN is up} 1250 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=M14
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
C {lab_pin.sym} 1420 -230 0 0 {name=l lab=XS}
C {lab_pin.sym} 1380 -200 0 0 {name=l lab=ENB}
C {lab_pin.sym} 1420 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l lab=VSS}
T {XS low while disabled} 1450 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M7
W=4
L=0.5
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
C {lab_pin.sym} 1620 -230 0 0 {name=l lab=VBP}
C {lab_pin.sym} 1580 -200 0 0 {name=l lab=XS}
C {lab_pin.sym} 1620 -170 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1620 -200 0 0 {name=l lab=VSS}
T {injector, strong so that VBP and its 45 pF of tail gates fall within 50 ns} 1650 -260 0 0 0.2 0.2 {}
C {capa.sym} 1800 -200 0 0 {name=Cwire_vbp value=30f}
C {lab_pin.sym} 1800 -230 0 0 {name=l lab=VBP}
C {lab_pin.sym} 1800 -170 0 0 {name=l lab=VSS}
C {capa.sym} 1900 -200 0 0 {name=Cwire_vn value=20f}
C {lab_pin.sym} 1900 -230 0 0 {name=l lab=VN}
C {lab_pin.sym} 1900 -170 0 0 {name=l lab=VSS}
