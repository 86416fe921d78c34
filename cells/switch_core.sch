v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switching core: last LO driver, series switch and baseband capacitor for each of the four paths} 0 -900 0 0 0.4 0.4 {}
T {written by cells/draft/switch_core.py, edit the script and run it again} 0 -940 0 0 0.25 0.25 {}
T {switch 48u: 16 ohm at tt, 29 ohm at slow_hot with the RF node at 0 V} 0 -860 0 0 0.3 0.3 {}
T {66 pF a path as 36 units of 30u x 30u, one instance each so that each unit draws its own mismatch} 0 -830 0 0 0.3 0.3 {}
T {wire estimates go once the core is drawn} 0 -800 0 0 0.3 0.3 {}
T {last inverter 18u/12u: about 50 ps gate rise at tt, and a strong pull-down so the gate is off before the next phase turns on} 0 -770 0 0 0.3 0.3 {}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=RF}
C {ipin.sym} 0 -670 0 0 {name=p2 lab=L0B}
C {ipin.sym} 0 -640 0 0 {name=p3 lab=L1B}
C {ipin.sym} 0 -610 0 0 {name=p4 lab=L2B}
C {ipin.sym} 0 -580 0 0 {name=p5 lab=L3B}
C {opin.sym} 120 -700 0 0 {name=p6 lab=B0}
C {opin.sym} 120 -670 0 0 {name=p7 lab=B1}
C {opin.sym} 120 -640 0 0 {name=p8 lab=B2}
C {opin.sym} 120 -610 0 0 {name=p9 lab=B3}
C {iopin.sym} 240 -700 0 0 {name=p10 lab=VDD}
C {iopin.sym} 240 -670 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP0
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
C {lab_pin.sym} 120 -130 0 0 {name=l lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l lab=L0B}
C {lab_pin.sym} 120 -70 0 0 {name=l lab=G0}
C {lab_pin.sym} 120 -100 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN0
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
C {lab_pin.sym} 120 70 0 0 {name=l lab=G0}
C {lab_pin.sym} 80 100 0 0 {name=l lab=L0B}
C {lab_pin.sym} 120 130 0 0 {name=l lab=VSS}
C {lab_pin.sym} 120 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MS0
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
C {lab_pin.sym} 320 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 280 0 0 0 {name=l lab=G0}
C {lab_pin.sym} 320 30 0 0 {name=l lab=B0}
C {lab_pin.sym} 320 0 0 0 {name=l lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 100 0 0 {name=XC0[35:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 70 0 0 {name=l lab=B0}
C {lab_pin.sym} 450 130 0 0 {name=l lab=VSS}
C {capa.sym} 550 100 0 0 {name=Cwire_l0b value=30f}
C {lab_pin.sym} 550 70 0 0 {name=l lab=L0B}
C {lab_pin.sym} 550 130 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP1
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
C {lab_pin.sym} 720 -130 0 0 {name=l lab=VDD}
C {lab_pin.sym} 680 -100 0 0 {name=l lab=L1B}
C {lab_pin.sym} 720 -70 0 0 {name=l lab=G1}
C {lab_pin.sym} 720 -100 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MN1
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
C {lab_pin.sym} 720 70 0 0 {name=l lab=G1}
C {lab_pin.sym} 680 100 0 0 {name=l lab=L1B}
C {lab_pin.sym} 720 130 0 0 {name=l lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MS1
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
C {lab_pin.sym} 920 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 880 0 0 0 {name=l lab=G1}
C {lab_pin.sym} 920 30 0 0 {name=l lab=B1}
C {lab_pin.sym} 920 0 0 0 {name=l lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 100 0 0 {name=XC1[35:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 70 0 0 {name=l lab=B1}
C {lab_pin.sym} 1050 130 0 0 {name=l lab=VSS}
C {capa.sym} 1150 100 0 0 {name=Cwire_l1b value=30f}
C {lab_pin.sym} 1150 70 0 0 {name=l lab=L1B}
C {lab_pin.sym} 1150 130 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP2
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
C {lab_pin.sym} 1320 -130 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1280 -100 0 0 {name=l lab=L2B}
C {lab_pin.sym} 1320 -70 0 0 {name=l lab=G2}
C {lab_pin.sym} 1320 -100 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2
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
C {lab_pin.sym} 1320 70 0 0 {name=l lab=G2}
C {lab_pin.sym} 1280 100 0 0 {name=l lab=L2B}
C {lab_pin.sym} 1320 130 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS2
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
C {lab_pin.sym} 1520 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 1480 0 0 0 {name=l lab=G2}
C {lab_pin.sym} 1520 30 0 0 {name=l lab=B2}
C {lab_pin.sym} 1520 0 0 0 {name=l lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 100 0 0 {name=XC2[35:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 70 0 0 {name=l lab=B2}
C {lab_pin.sym} 1650 130 0 0 {name=l lab=VSS}
C {capa.sym} 1750 100 0 0 {name=Cwire_l2b value=30f}
C {lab_pin.sym} 1750 70 0 0 {name=l lab=L2B}
C {lab_pin.sym} 1750 130 0 0 {name=l lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MP3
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
C {lab_pin.sym} 1920 -130 0 0 {name=l lab=VDD}
C {lab_pin.sym} 1880 -100 0 0 {name=l lab=L3B}
C {lab_pin.sym} 1920 -70 0 0 {name=l lab=G3}
C {lab_pin.sym} 1920 -100 0 0 {name=l lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MN3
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
C {lab_pin.sym} 1920 70 0 0 {name=l lab=G3}
C {lab_pin.sym} 1880 100 0 0 {name=l lab=L3B}
C {lab_pin.sym} 1920 130 0 0 {name=l lab=VSS}
C {lab_pin.sym} 1920 100 0 0 {name=l lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MS3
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
C {lab_pin.sym} 2120 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 2080 0 0 0 {name=l lab=G3}
C {lab_pin.sym} 2120 30 0 0 {name=l lab=B3}
C {lab_pin.sym} 2120 0 0 0 {name=l lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 100 0 0 {name=XC3[35:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 70 0 0 {name=l lab=B3}
C {lab_pin.sym} 2250 130 0 0 {name=l lab=VSS}
C {capa.sym} 2350 100 0 0 {name=Cwire_l3b value=30f}
C {lab_pin.sym} 2350 70 0 0 {name=l lab=L3B}
C {lab_pin.sym} 2350 130 0 0 {name=l lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RBLEED W=1 L=59 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 2500 30 0 0 {name=l lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l lab=VSS}
C {capa.sym} 2600 0 0 0 {name=Cwire_rf value=50f}
C {lab_pin.sym} 2600 -30 0 0 {name=l lab=RF}
C {lab_pin.sym} 2600 30 0 0 {name=l lab=VSS}
