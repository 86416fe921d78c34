v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: pfet beta multiplier whose reference has the buffer pair's finger, L and current density, so the pair's gm tracks 1 / RB} 0 -980 0 0 0.4 0.4 {}
T {start-up: XS rises whenever EN is high and VN is low, and M7 then pulls VBR down until the loop conducts} 0 -930 0 0 0.3 0.3 {}
T {off state: VBR at VDD} 440 -700 0 0 0.2 0.2 {}
T {reference: the pair's 5u fingers at L 0.35, W/L of the pair / 11.25} 480 -575 0 0 0.2 0.2 {}
T {RB: load units in series} 1020 -690 0 0 0.2 0.2 {}
T {K = 4} 1110 -530 0 0 0.2 0.2 {}
T {off state: VN at VSS} 1200 -265 0 0 0.2 0.2 {}
T {weak pull-up} 1750 -630 0 0 0.2 0.2 {}
T {pulls XS low once VN is up} 1580 -235 0 0 0.2 0.2 {}
T {XS low while disabled} 1840 -235 0 0 0.2 0.2 {}
T {weak injector, far below the loop current,} 1880 -530 0 0 0.2 0.2 {}
T {so the loop takes over with no overshoot} 1880 -510 0 0 0.2 0.2 {}
T {tail reference: 1 / 22.5 of a tail at 1.1 uA per square} 2250 -700 0 0 0.2 0.2 {}
T {copy of the loop current} 2250 -235 0 0 0.2 0.2 {}
N 40 -800 180 -800 {lab=VDD}
N 180 -800 420 -800 {lab=VDD}
N 420 -800 720 -800 {lab=VDD}
N 720 -800 920 -800 {lab=VDD}
N 920 -800 1560 -800 {lab=VDD}
N 180 -800 180 -610 {lab=VDD}
N 420 -800 420 -650 {lab=VDD}
N 720 -800 720 -550 {lab=VDD}
N 920 -800 920 -770 {lab=VDD}
N 1560 -800 1560 -650 {lab=VDD}
N 180 -580 300 -580 {lab=VDD}
N 420 -620 540 -620 {lab=VDD}
N 720 -520 600 -520 {lab=VDD}
N 920 -520 1040 -520 {lab=VDD}
N 1560 -620 1680 -620 {lab=VDD}
N 40 -200 180 -200 {lab=VSS}
N 180 -200 720 -200 {lab=VSS}
N 720 -200 920 -200 {lab=VSS}
N 920 -200 1180 -200 {lab=VSS}
N 1180 -200 1560 -200 {lab=VSS}
N 1560 -200 1820 -200 {lab=VSS}
N 1820 -200 2040 -200 {lab=VSS}
N 180 -430 180 -200 {lab=VSS}
N 720 -290 720 -200 {lab=VSS}
N 920 -290 920 -200 {lab=VSS}
N 1180 -290 1180 -200 {lab=VSS}
N 1560 -250 1560 -200 {lab=VSS}
N 1820 -250 1820 -200 {lab=VSS}
N 2040 -390 2040 -200 {lab=VSS}
N 180 -460 300 -460 {lab=VSS}
N 720 -320 600 -320 {lab=VSS}
N 920 -320 1040 -320 {lab=VSS}
N 1180 -320 1300 -320 {lab=VSS}
N 1560 -280 1680 -280 {lab=VSS}
N 1820 -280 1940 -280 {lab=VSS}
N 2040 -420 2160 -420 {lab=VSS}
N 560 -390 560 -370 {lab=VSS}
N 1420 -330 1420 -310 {lab=VSS}
N 40 -520 120 -520 {lab=EN}
N 120 -580 120 -520 {lab=EN}
N 120 -520 120 -460 {lab=EN}
N 120 -580 140 -580 {lab=EN}
N 120 -460 140 -460 {lab=EN}
N 120 -680 120 -580 {lab=EN}
N 120 -680 360 -680 {lab=EN}
N 360 -680 360 -620 {lab=EN}
N 360 -620 380 -620 {lab=EN}
N 180 -550 180 -520 {lab=ENB}
N 180 -520 180 -490 {lab=ENB}
N 180 -520 260 -520 {lab=ENB}
N 420 -590 420 -450 {lab=VBP}
N 420 -450 560 -450 {lab=VBP}
N 560 -450 720 -450 {lab=VBP}
N 720 -490 720 -450 {lab=VBP}
N 720 -450 720 -350 {lab=VBP}
N 760 -520 800 -520 {lab=VBP}
N 800 -520 880 -520 {lab=VBP}
N 800 -520 800 -450 {lab=VBP}
N 720 -450 800 -450 {lab=VBP}
N 800 -450 1300 -450 {lab=VBP}
N 1300 -450 2040 -450 {lab=VBP}
N 1560 -800 2220 -800 {lab=VDD}
N 2220 -800 2220 -650 {lab=VDD}
N 2220 -620 2340 -620 {lab=VDD}
N 2180 -620 2160 -620 {lab=VBP}
N 2160 -620 2160 -560 {lab=VBP}
N 2160 -560 2220 -560 {lab=VBP}
N 2220 -590 2220 -560 {lab=VBP}
N 2220 -560 2220 -450 {lab=VBP}
N 2220 -450 2220 -310 {lab=VBP}
N 2220 -450 2300 -450 {lab=VBP}
N 2300 -450 2420 -450 {lab=VBP}
N 2300 -390 2300 -370 {lab=VSS}
N 2040 -200 2220 -200 {lab=VSS}
N 2220 -250 2220 -200 {lab=VSS}
N 2220 -280 2340 -280 {lab=VSS}
N 2160 -280 2180 -280 {lab=VN}
N 920 -710 920 -680 {lab=RB1}
N 920 -680 920 -650 {lab=RB1}
N 920 -590 920 -570 {lab=SB}
N 920 -570 920 -550 {lab=SB}
N 920 -490 920 -390 {lab=VN}
N 920 -390 920 -350 {lab=VN}
N 760 -320 840 -320 {lab=VN}
N 840 -320 880 -320 {lab=VN}
N 840 -320 840 -390 {lab=VN}
N 840 -390 920 -390 {lab=VN}
N 920 -390 1060 -390 {lab=VN}
N 1060 -390 1180 -390 {lab=VN}
N 1180 -390 1420 -390 {lab=VN}
N 1420 -390 1500 -390 {lab=VN}
N 1180 -390 1180 -350 {lab=VN}
N 1500 -390 1500 -280 {lab=VN}
N 1500 -280 1520 -280 {lab=VN}
N 1560 -590 1560 -340 {lab=XS}
N 1560 -340 1560 -310 {lab=XS}
N 1560 -340 1700 -340 {lab=XS}
N 1700 -340 1820 -340 {lab=XS}
N 1820 -340 1820 -310 {lab=XS}
N 1820 -340 1980 -340 {lab=XS}
N 1980 -340 1980 -420 {lab=XS}
N 1980 -420 2000 -420 {lab=XS}
C {ipin.sym} 40 -520 0 0 {name=p1 lab=EN}
C {opin.sym} 2420 -450 0 0 {name=p2 lab=VBP}
C {iopin.sym} 40 -800 0 1 {name=p3 lab=VDD}
C {iopin.sym} 40 -200 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -580 0 0 {name=M10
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
C {lab_pin.sym} 300 -580 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 160 -460 0 0 {name=M11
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
C {lab_pin.sym} 300 -460 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 260 -520 0 1 {name=l3 lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -620 0 0 {name=M12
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
C {lab_pin.sym} 540 -620 0 1 {name=l4 lab=VDD}
C {capa.sym} 560 -420 0 0 {name=Cwire_vbr value=20f}
C {lab_pin.sym} 560 -370 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 740 -520 0 1 {name=M1
W=80
L=0.35
nf=16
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
C {lab_pin.sym} 600 -520 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 920 -740 0 0 {name=RB1 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -740 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 920 -680 0 1 {name=l8 lab=RB1}
C {sky130_fd_pr/res_high_po.sym} 920 -620 0 0 {name=RB2 W=2.85 L=4.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -620 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 920 -570 0 1 {name=l10 lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 900 -520 0 0 {name=M2
W=320
L=0.35
nf=64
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
C {lab_pin.sym} 1040 -520 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 740 -320 0 1 {name=M5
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
C {lab_pin.sym} 600 -320 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M6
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
C {lab_pin.sym} 1040 -320 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 1060 -390 0 0 {name=l14 lab=VN}
C {lab_wire.sym} 1300 -450 0 0 {name=l15 lab=VBR}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -320 0 0 {name=M13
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
C {lab_pin.sym} 1140 -320 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 1300 -320 0 1 {name=l17 lab=VSS}
C {capa.sym} 1420 -360 0 0 {name=Cwire_vn value=20f}
C {lab_pin.sym} 1420 -310 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -620 0 0 {name=M8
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
C {lab_pin.sym} 1520 -620 0 0 {name=l19 lab=ENB}
C {lab_pin.sym} 1680 -620 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -280 0 0 {name=M9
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
C {lab_pin.sym} 1680 -280 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 1700 -340 0 0 {name=l22 lab=XS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -280 0 0 {name=M14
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
C {lab_pin.sym} 1780 -280 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1940 -280 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -420 0 0 {name=M7
W=0.5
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
C {lab_pin.sym} 2160 -420 0 1 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -620 0 0 {name=M16
W=20
L=0.5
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
C {lab_pin.sym} 2340 -620 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=M15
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
C {lab_pin.sym} 2160 -280 0 0 {name=l27 lab=VN}
C {lab_pin.sym} 2340 -280 0 1 {name=l28 lab=VSS}
C {capa.sym} 2300 -420 0 0 {name=Cwire_vbp value=30f}
C {lab_pin.sym} 2300 -370 0 0 {name=l29 lab=VSS}
