v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if buffer: degenerated pfet pair with its n-well at VDD, res_high_po loads to VSS, no feedback} 0 -900 0 0 0.4 0.4 {}
T {written by cells/draft/baseband.py, edit the script and run it again} 0 -940 0 0 0.25 0.25 {}
T {gain = gm RL / (1 + (gm + gmb) RS) with RS = RL / 12 from one resistor unit and gm set by RB in the bias cell} 0 -860 0 0 0.3 0.3 {}
T {INP drives the OUTN side, so OUTP rises with INP} 0 -830 0 0 0.3 0.3 {}
C {ipin.sym} 0 -760 0 0 {name=p1 lab=INP}
C {ipin.sym} 0 -730 0 0 {name=p2 lab=INN}
C {opin.sym} 150 -760 0 0 {name=p3 lab=OUTP}
C {opin.sym} 150 -730 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 0 -700 0 0 {name=p5 lab=VBP}
C {ipin.sym} 0 -670 0 0 {name=p6 lab=EN}
C {iopin.sym} 300 -760 0 0 {name=p7 lab=VDD}
C {iopin.sym} 300 -730 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M3
W=5175
L=1
nf=1035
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
C {lab_pin.sym} 320 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l lab=VBP}
C {lab_pin.sym} 320 -370 0 0 {name=l lab=TAIL}
C {lab_pin.sym} 320 -400 0 0 {name=l lab=VDD}
T {tail: 22.5 x the bias reference, L 1 for mirror accuracy at low VSD} 350 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M4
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
C {lab_pin.sym} 620 -430 0 0 {name=l lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l lab=EN}
C {lab_pin.sym} 620 -370 0 0 {name=l lab=VBP}
C {lab_pin.sym} 620 -400 0 0 {name=l lab=VDD}
T {holds the tail off when EN is low} 650 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -250 0 0 {name=RS1[11:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -280 0 0 {name=l lab=TAIL}
C {lab_pin.sym} 200 -220 0 0 {name=l lab=S1}
C {lab_pin.sym} 180 -250 0 0 {name=l lab=VSS}
T {RS: 12 load units in parallel} 230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -250 0 0 {name=RS2[11:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -280 0 0 {name=l lab=TAIL}
C {lab_pin.sym} 400 -220 0 0 {name=l lab=S2}
C {lab_pin.sym} 380 -250 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M1
W=900
L=0.35
nf=180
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
C {lab_pin.sym} 200 -130 0 0 {name=l lab=S1}
C {lab_pin.sym} 160 -100 0 0 {name=l lab=INP}
C {lab_pin.sym} 200 -70 0 0 {name=l lab=OUTN}
C {lab_pin.sym} 200 -100 0 0 {name=l lab=VDD}
T {L 0.35: |Vth| near 1.0 V at fast_hot keeps the pair saturated, and ro near 8k} 230 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=M2
W=900
L=0.35
nf=180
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
C {lab_pin.sym} 400 -130 0 0 {name=l lab=S2}
C {lab_pin.sym} 360 -100 0 0 {name=l lab=INN}
C {lab_pin.sym} 400 -70 0 0 {name=l lab=OUTP}
C {lab_pin.sym} 400 -100 0 0 {name=l lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 200 50 0 0 {name=RL1 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 20 0 0 {name=l lab=OUTN}
C {lab_pin.sym} 200 80 0 0 {name=l lab=VSS}
C {lab_pin.sym} 180 50 0 0 {name=l lab=VSS}
T {RL: one unit, 2.85 x 4.9, 0.70k at tt} 230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 50 0 0 {name=RL2 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 20 0 0 {name=l lab=OUTP}
C {lab_pin.sym} 400 80 0 0 {name=l lab=VSS}
C {lab_pin.sym} 380 50 0 0 {name=l lab=VSS}
C {capa.sym} 600 -250 0 0 {name=Cwire_tail value=40f}
C {lab_pin.sym} 600 -280 0 0 {name=l lab=TAIL}
C {lab_pin.sym} 600 -220 0 0 {name=l lab=VSS}
C {capa.sym} 600 50 0 0 {name=Cwire_outp value=20f}
C {lab_pin.sym} 600 20 0 0 {name=l lab=OUTP}
C {lab_pin.sym} 600 80 0 0 {name=l lab=VSS}
C {capa.sym} 700 50 0 0 {name=Cwire_outn value=20f}
C {lab_pin.sym} 700 20 0 0 {name=l lab=OUTN}
C {lab_pin.sym} 700 80 0 0 {name=l lab=VSS}
C {capa.sym} 700 -250 0 0 {name=Cwire_vbp value=30f}
C {lab_pin.sym} 700 -280 0 0 {name=l lab=VBP}
C {lab_pin.sym} 700 -220 0 0 {name=l lab=VSS}
