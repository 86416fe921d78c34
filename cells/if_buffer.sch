v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {if buffer: degenerated pfet pair with its n-well at VDD, res_high_po loads to VSS, no feedback} 0 -860 0 0 0.4 0.4 {}
T {gain = gm RL / (1 + (gm + gmb) RS) with RS = RL / 12 from one resistor unit and gm set by RB in the bias cell} 0 -810 0 0 0.3 0.3 {}
T {INP drives the OUTN side, so OUTP rises with INP} 0 -780 0 0 0.3 0.3 {}
T {holds the tail off when EN is low} 240 -665 0 0 0.2 0.2 {}
T {tail: 22.5 x M16 of the bias cell,} 610 -540 0 0 0.2 0.2 {}
T {moderate inversion at 1.1 uA per square} 610 -520 0 0 0.2 0.2 {}
T {RS: 12 load units in parallel} 800 -440 0 0 0.2 0.2 {}
T {L 0.35: |Vth| near 1.0 V at fast_hot keeps} 740 -300 0 0 0.2 0.2 {}
T {the pair saturated, and ro near 8k} 740 -280 0 0 0.2 0.2 {}
T {RL: 0.70k at tt, two pairs of units in series, half the mismatch of one unit} 300 100 0 0 0.2 0.2 {}
N 40 -680 220 -680 {lab=VDD}
N 220 -680 430 -680 {lab=VDD}
N 220 -680 220 -630 {lab=VDD}
N 430 -680 430 -550 {lab=VDD}
N 220 -600 340 -600 {lab=VDD}
N 430 -520 550 -520 {lab=VDD}
N 300 -270 420 -270 {lab=VDD}
N 560 -270 680 -270 {lab=VDD}
N 60 -600 180 -600 {lab=EN}
N 60 -520 120 -520 {lab=VBP}
N 120 -520 220 -520 {lab=VBP}
N 220 -520 390 -520 {lab=VBP}
N 220 -570 220 -520 {lab=VBP}
N 120 -460 120 -440 {lab=VSS}
N 720 -400 720 -380 {lab=VSS}
N 430 -490 430 -460 {lab=TAIL}
N 300 -460 360 -460 {lab=TAIL}
N 360 -460 430 -460 {lab=TAIL}
N 430 -460 560 -460 {lab=TAIL}
N 560 -460 720 -460 {lab=TAIL}
N 300 -460 300 -440 {lab=TAIL}
N 560 -460 560 -440 {lab=TAIL}
N 300 -380 300 -340 {lab=S1}
N 300 -340 300 -300 {lab=S1}
N 560 -380 560 -340 {lab=S2}
N 560 -340 560 -300 {lab=S2}
N 60 -270 260 -270 {lab=INP}
N 60 -220 500 -220 {lab=INN}
N 500 -220 500 -270 {lab=INN}
N 500 -270 520 -270 {lab=INN}
N 300 -240 300 -200 {lab=OUTN}
N 300 -200 300 -130 {lab=OUTN}
N 300 -200 440 -200 {lab=OUTN}
N 440 -200 1000 -200 {lab=OUTN}
N 440 -200 440 -180 {lab=OUTN}
N 560 -240 560 -160 {lab=OUTP}
N 560 -160 560 -130 {lab=OUTP}
N 560 -160 900 -160 {lab=OUTP}
N 900 -160 1000 -160 {lab=OUTP}
N 900 -160 900 -130 {lab=OUTP}
N 40 80 300 80 {lab=VSS}
N 300 80 440 80 {lab=VSS}
N 440 80 560 80 {lab=VSS}
N 560 80 900 80 {lab=VSS}
N 300 -70 300 -40 {lab=LN}
N 300 20 300 80 {lab=VSS}
N 440 -120 440 80 {lab=VSS}
N 560 -70 560 -40 {lab=LP}
N 560 20 560 80 {lab=VSS}
N 900 -70 900 80 {lab=VSS}
C {ipin.sym} 60 -270 0 0 {name=p1 lab=INP}
C {ipin.sym} 60 -220 0 0 {name=p2 lab=INN}
C {opin.sym} 1000 -160 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1000 -200 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 60 -520 0 0 {name=p5 lab=VBP}
C {ipin.sym} 60 -600 0 0 {name=p6 lab=EN}
C {iopin.sym} 40 -680 0 1 {name=p7 lab=VDD}
C {iopin.sym} 40 80 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M4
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
C {lab_pin.sym} 340 -600 0 1 {name=l1 lab=VDD}
C {capa.sym} 120 -490 0 0 {name=Cwire_vbp value=30f}
C {lab_pin.sym} 120 -440 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 410 -520 0 0 {name=M3
W=450
L=0.5
nf=90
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
C {lab_pin.sym} 550 -520 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} 360 -460 0 0 {name=l4 lab=TAIL}
C {capa.sym} 720 -430 0 0 {name=Cwire_tail value=40f}
C {lab_pin.sym} 720 -380 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -410 0 0 {name=RS1[11:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -410 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -410 0 0 {name=RS2[11:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -410 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 -340 0 1 {name=l8 lab=S1}
C {lab_pin.sym} 560 -340 0 1 {name=l9 lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 280 -270 0 0 {name=M1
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
C {lab_pin.sym} 420 -270 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 -270 0 0 {name=M2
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
C {lab_pin.sym} 680 -270 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 300 -100 0 0 {name=RL1A[1:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -10 0 0 {name=RL1B[1:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 -10 0 0 {name=l16 lab=VSS}
C {lab_wire.sym} 300 -50 0 0 {name=l17 lab=LN}
C {sky130_fd_pr/res_high_po.sym} 560 -100 0 0 {name=RL2A[1:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -100 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 -10 0 0 {name=RL2B[1:0] W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 540 -10 0 0 {name=l18 lab=VSS}
C {lab_wire.sym} 560 -50 0 0 {name=l19 lab=LP}
C {capa.sym} 440 -150 0 0 {name=Cwire_outn value=20f}
C {capa.sym} 900 -100 0 0 {name=Cwire_outp value=20f}
