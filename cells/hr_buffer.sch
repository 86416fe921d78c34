v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {harmonic-rejection combiner: three degenerated pfet pairs of 5, 7 and 5 equal units into one pair of res_high_po loads} 0 -960 0 0 0.4 0.4 {}
T {a unit is the if_buffer pair / 20 with a 17 um tail, so every unit has the same gm, RS and ID and the weight is the unit count} 0 -910 0 0 0.3 0.3 {}
T {each pair keeps its own tail and RS: tying the pair sources together would average the weights away} 0 -880 0 0 0.3 0.3 {}
T {INPk drives the OUTN side, so OUTP rises with INPk} 0 -850 0 0 0.3 0.3 {}
T {holds the tails off when EN is low} 240 -745 0 0 0.2 0.2 {}
T {tail 17/0.5 in 4 fingers a unit, 0.85 x M16 of the bias cell,} 600 -645 0 0 0.2 0.2 {}
T {so that the whole mixer stays under 8 mW at tt} 600 -625 0 0 0.2 0.2 {}
T {RT + RS: two load units} 680 -415 0 0 0.2 0.2 {}
T {in series a unit side, 1.40k} 680 -395 0 0 0.2 0.2 {}
T {at tt, (gm + gmb) RS near 0.64} 680 -375 0 0 0.2 0.2 {}
T {45/0.35 in 9 fingers a unit, one device a pair side,} 600 -330 0 0 0.2 0.2 {}
T {one mismatch draw of the pair's whole area; L 0.35 keeps it saturated at fast_hot} 600 -310 0 0 0.2 0.2 {}
T {weight 5: five units} 240 -60 0 0 0.3 0.3 {}
T {weight 7: seven units} 1040 -60 0 0 0.3 0.3 {}
T {weight 5: five units} 1840 -60 0 0 0.3 0.3 {}
T {RL: three pairs of units in series, 1.05k at tt,} 2240 180 0 0 0.2 0.2 {}
T {gu near 0.23 with the drains near 0.43 V} 2240 200 0 0 0.2 0.2 {}
T {wire estimates: outputs and} 2760 0 0 0 0.2 0.2 {}
T {VBP run past all three pairs} 2760 20 0 0 0.2 0.2 {}
N 40 -760 220 -760 {lab=VDD}
N 220 -760 430 -760 {lab=VDD}
N 430 -760 1230 -760 {lab=VDD}
N 1230 -760 2030 -760 {lab=VDD}
N 220 -760 220 -730 {lab=VDD}
N 220 -700 340 -700 {lab=VDD}
N 60 -700 180 -700 {lab=EN}
N 220 -670 220 -660 {lab=VBP}
N 60 -660 120 -660 {lab=VBP}
N 120 -660 220 -660 {lab=VBP}
N 220 -660 390 -660 {lab=VBP}
N 390 -660 1190 -660 {lab=VBP}
N 1190 -660 1990 -660 {lab=VBP}
N 120 -600 120 -580 {lab=VSS}
N 430 -760 430 -630 {lab=VDD}
N 390 -660 390 -600 {lab=VBP}
N 430 -600 550 -600 {lab=VDD}
N 430 -570 430 -560 {lab=TAIL1}
N 300 -560 360 -560 {lab=TAIL1}
N 360 -560 430 -560 {lab=TAIL1}
N 430 -560 560 -560 {lab=TAIL1}
N 560 -560 720 -560 {lab=TAIL1}
N 300 -560 300 -530 {lab=TAIL1}
N 560 -560 560 -530 {lab=TAIL1}
N 720 -560 720 -530 {lab=TAIL1}
N 720 -470 720 -450 {lab=VSS}
N 300 -470 300 -455 {lab=H1A}
N 300 -455 300 -440 {lab=H1A}
N 560 -470 560 -455 {lab=H1B}
N 560 -455 560 -440 {lab=H1B}
N 300 -380 300 -340 {lab=S1A}
N 300 -340 300 -300 {lab=S1A}
N 560 -380 560 -340 {lab=S1B}
N 560 -340 560 -300 {lab=S1B}
N 300 -270 420 -270 {lab=VDD}
N 560 -270 680 -270 {lab=VDD}
N 160 -270 260 -270 {lab=INP1}
N 160 -220 500 -220 {lab=INN1}
N 500 -220 500 -270 {lab=INN1}
N 500 -270 520 -270 {lab=INN1}
N 300 -240 300 -200 {lab=OUTN}
N 560 -240 560 -160 {lab=OUTP}
N 1230 -760 1230 -630 {lab=VDD}
N 1190 -660 1190 -600 {lab=VBP}
N 1230 -600 1350 -600 {lab=VDD}
N 1230 -570 1230 -560 {lab=TAIL2}
N 1100 -560 1160 -560 {lab=TAIL2}
N 1160 -560 1230 -560 {lab=TAIL2}
N 1230 -560 1360 -560 {lab=TAIL2}
N 1360 -560 1520 -560 {lab=TAIL2}
N 1100 -560 1100 -530 {lab=TAIL2}
N 1360 -560 1360 -530 {lab=TAIL2}
N 1520 -560 1520 -530 {lab=TAIL2}
N 1520 -470 1520 -450 {lab=VSS}
N 1100 -470 1100 -455 {lab=H2A}
N 1100 -455 1100 -440 {lab=H2A}
N 1360 -470 1360 -455 {lab=H2B}
N 1360 -455 1360 -440 {lab=H2B}
N 1100 -380 1100 -340 {lab=S2A}
N 1100 -340 1100 -300 {lab=S2A}
N 1360 -380 1360 -340 {lab=S2B}
N 1360 -340 1360 -300 {lab=S2B}
N 1100 -270 1220 -270 {lab=VDD}
N 1360 -270 1480 -270 {lab=VDD}
N 960 -270 1060 -270 {lab=INP2}
N 960 -220 1300 -220 {lab=INN2}
N 1300 -220 1300 -270 {lab=INN2}
N 1300 -270 1320 -270 {lab=INN2}
N 1100 -240 1100 -200 {lab=OUTN}
N 1360 -240 1360 -160 {lab=OUTP}
N 2030 -760 2030 -630 {lab=VDD}
N 1990 -660 1990 -600 {lab=VBP}
N 2030 -600 2150 -600 {lab=VDD}
N 2030 -570 2030 -560 {lab=TAIL3}
N 1900 -560 1960 -560 {lab=TAIL3}
N 1960 -560 2030 -560 {lab=TAIL3}
N 2030 -560 2160 -560 {lab=TAIL3}
N 2160 -560 2320 -560 {lab=TAIL3}
N 1900 -560 1900 -530 {lab=TAIL3}
N 2160 -560 2160 -530 {lab=TAIL3}
N 2320 -560 2320 -530 {lab=TAIL3}
N 2320 -470 2320 -450 {lab=VSS}
N 1900 -470 1900 -455 {lab=H3A}
N 1900 -455 1900 -440 {lab=H3A}
N 2160 -470 2160 -455 {lab=H3B}
N 2160 -455 2160 -440 {lab=H3B}
N 1900 -380 1900 -340 {lab=S3A}
N 1900 -340 1900 -300 {lab=S3A}
N 2160 -380 2160 -340 {lab=S3B}
N 2160 -340 2160 -300 {lab=S3B}
N 1900 -270 2020 -270 {lab=VDD}
N 2160 -270 2280 -270 {lab=VDD}
N 1760 -270 1860 -270 {lab=INP3}
N 1760 -220 2100 -220 {lab=INN3}
N 2100 -220 2100 -270 {lab=INN3}
N 2100 -270 2120 -270 {lab=INN3}
N 1900 -240 1900 -200 {lab=OUTN}
N 2160 -240 2160 -160 {lab=OUTP}
N 200 -200 300 -200 {lab=OUTN}
N 300 -200 1100 -200 {lab=OUTN}
N 1100 -200 1900 -200 {lab=OUTN}
N 1900 -200 2480 -200 {lab=OUTN}
N 2480 -200 2880 -200 {lab=OUTN}
N 200 -200 200 -180 {lab=OUTN}
N 200 -120 200 -100 {lab=VSS}
N 560 -160 1360 -160 {lab=OUTP}
N 1360 -160 2160 -160 {lab=OUTP}
N 2160 -160 2640 -160 {lab=OUTP}
N 2640 -160 2760 -160 {lab=OUTP}
N 2760 -160 2880 -160 {lab=OUTP}
N 2760 -160 2760 -130 {lab=OUTP}
N 2760 -70 2760 -50 {lab=VSS}
N 2480 -200 2480 -130 {lab=OUTN}
N 2480 -70 2480 -55 {lab=LN1}
N 2480 -55 2480 -40 {lab=LN1}
N 2480 20 2480 35 {lab=LN2}
N 2480 35 2480 50 {lab=LN2}
N 2480 110 2480 140 {lab=VSS}
N 2640 -160 2640 -130 {lab=OUTP}
N 2640 -70 2640 -55 {lab=LP1}
N 2640 -55 2640 -40 {lab=LP1}
N 2640 20 2640 35 {lab=LP2}
N 2640 35 2640 50 {lab=LP2}
N 2640 110 2640 140 {lab=VSS}
N 2480 140 2640 140 {lab=VSS}
N 2640 140 2880 140 {lab=VSS}
C {ipin.sym} 160 -270 0 0 {name=p1 lab=INP1}
C {ipin.sym} 160 -220 0 0 {name=p2 lab=INN1}
C {ipin.sym} 960 -270 0 0 {name=p3 lab=INP2}
C {ipin.sym} 960 -220 0 0 {name=p4 lab=INN2}
C {ipin.sym} 1760 -270 0 0 {name=p5 lab=INP3}
C {ipin.sym} 1760 -220 0 0 {name=p6 lab=INN3}
C {opin.sym} 2880 -160 0 0 {name=p7 lab=OUTP}
C {opin.sym} 2880 -200 0 0 {name=p8 lab=OUTN}
C {ipin.sym} 60 -660 0 0 {name=p9 lab=VBP}
C {ipin.sym} 60 -700 0 0 {name=p10 lab=EN}
C {iopin.sym} 40 -760 0 1 {name=p11 lab=VDD}
C {iopin.sym} 2880 140 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M4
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
C {lab_pin.sym} 340 -700 0 1 {name=l1 lab=VDD}
C {capa.sym} 120 -630 0 0 {name=Cwire_vbp value=40f}
C {lab_pin.sym} 120 -580 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 410 -600 0 0 {name=M13
W=85
L=0.5
nf=20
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
C {lab_pin.sym} 550 -600 0 1 {name=l3 lab=VDD}
C {lab_wire.sym} 360 -560 0 0 {name=l4 lab=TAIL1}
C {capa.sym} 720 -500 0 0 {name=Cwire_tail1 value=20f}
C {lab_pin.sym} 720 -450 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -500 0 0 {name=RT1A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 280 -500 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 300 -455 0 1 {name=l7 lab=H1A}
C {sky130_fd_pr/res_high_po.sym} 300 -410 0 0 {name=RS1A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 280 -410 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 300 -340 0 1 {name=l9 lab=S1A}
C {sky130_fd_pr/res_high_po.sym} 560 -500 0 0 {name=RT1B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 540 -500 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 560 -455 0 1 {name=l11 lab=H1B}
C {sky130_fd_pr/res_high_po.sym} 560 -410 0 0 {name=RS1B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 540 -410 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 560 -340 0 1 {name=l13 lab=S1B}
C {sky130_fd_pr/pfet_01v8.sym} 280 -270 0 0 {name=M11
W=225
L=0.35
nf=45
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
C {lab_pin.sym} 420 -270 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 540 -270 0 0 {name=M12
W=225
L=0.35
nf=45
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
C {lab_pin.sym} 680 -270 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1210 -600 0 0 {name=M23
W=119
L=0.5
nf=28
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
C {lab_pin.sym} 1350 -600 0 1 {name=l16 lab=VDD}
C {lab_wire.sym} 1160 -560 0 0 {name=l17 lab=TAIL2}
C {capa.sym} 1520 -500 0 0 {name=Cwire_tail2 value=20f}
C {lab_pin.sym} 1520 -450 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=RT2A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1080 -500 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1100 -455 0 1 {name=l20 lab=H2A}
C {sky130_fd_pr/res_high_po.sym} 1100 -410 0 0 {name=RS2A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1080 -410 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1100 -340 0 1 {name=l22 lab=S2A}
C {sky130_fd_pr/res_high_po.sym} 1360 -500 0 0 {name=RT2B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1340 -500 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1360 -455 0 1 {name=l24 lab=H2B}
C {sky130_fd_pr/res_high_po.sym} 1360 -410 0 0 {name=RS2B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=7}
C {lab_pin.sym} 1340 -410 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1360 -340 0 1 {name=l26 lab=S2B}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -270 0 0 {name=M21
W=315
L=0.35
nf=63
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
C {lab_pin.sym} 1220 -270 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -270 0 0 {name=M22
W=315
L=0.35
nf=63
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
C {lab_pin.sym} 1480 -270 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2010 -600 0 0 {name=M33
W=85
L=0.5
nf=20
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
C {lab_pin.sym} 2150 -600 0 1 {name=l29 lab=VDD}
C {lab_wire.sym} 1960 -560 0 0 {name=l30 lab=TAIL3}
C {capa.sym} 2320 -500 0 0 {name=Cwire_tail3 value=20f}
C {lab_pin.sym} 2320 -450 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1900 -500 0 0 {name=RT3A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 1880 -500 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1900 -455 0 1 {name=l33 lab=H3A}
C {sky130_fd_pr/res_high_po.sym} 1900 -410 0 0 {name=RS3A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 1880 -410 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1900 -340 0 1 {name=l35 lab=S3A}
C {sky130_fd_pr/res_high_po.sym} 2160 -500 0 0 {name=RT3B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 2140 -500 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 2160 -455 0 1 {name=l37 lab=H3B}
C {sky130_fd_pr/res_high_po.sym} 2160 -410 0 0 {name=RS3B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=5}
C {lab_pin.sym} 2140 -410 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 2160 -340 0 1 {name=l39 lab=S3B}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -270 0 0 {name=M31
W=225
L=0.35
nf=45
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
C {lab_pin.sym} 2020 -270 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -270 0 0 {name=M32
W=225
L=0.35
nf=45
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
C {lab_pin.sym} 2280 -270 0 1 {name=l41 lab=VDD}
C {capa.sym} 200 -150 0 0 {name=Cwire_outn value=40f}
C {lab_pin.sym} 200 -100 0 0 {name=l42 lab=VSS}
C {capa.sym} 2760 -100 0 0 {name=Cwire_outp value=40f}
C {lab_pin.sym} 2760 -50 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2480 -100 0 0 {name=RL1A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2460 -100 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 2480 -55 0 1 {name=l45 lab=LN1}
C {sky130_fd_pr/res_high_po.sym} 2480 -10 0 0 {name=RL1B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2460 -10 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 2480 35 0 1 {name=l47 lab=LN2}
C {sky130_fd_pr/res_high_po.sym} 2480 80 0 0 {name=RL1C W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2460 80 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2640 -100 0 0 {name=RL2A W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2620 -100 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2640 -55 0 1 {name=l50 lab=LP1}
C {sky130_fd_pr/res_high_po.sym} 2640 -10 0 0 {name=RL2B W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2620 -10 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2640 35 0 1 {name=l52 lab=LP2}
C {sky130_fd_pr/res_high_po.sym} 2640 80 0 0 {name=RL2C W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2620 80 0 0 {name=l53 lab=VSS}
