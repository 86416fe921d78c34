v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 -600 0 0 {name=p1 lab=S0}
C {ipin.sym} 140 -560 0 0 {name=p2 lab=S1}
C {ipin.sym} 140 -520 0 0 {name=p3 lab=S2}
C {ipin.sym} 140 -480 0 0 {name=p4 lab=S3}
C {ipin.sym} 140 -440 0 0 {name=p5 lab=S0B}
C {ipin.sym} 140 -400 0 0 {name=p6 lab=S1B}
C {ipin.sym} 140 -360 0 0 {name=p7 lab=S2B}
C {ipin.sym} 140 -320 0 0 {name=p8 lab=S3B}
C {ipin.sym} 140 -220 0 0 {name=p9 lab=EN}
C {opin.sym} 3540 200 0 0 {name=p10 lab=P0}
C {opin.sym} 3540 240 0 0 {name=p11 lab=P1}
C {opin.sym} 3540 280 0 0 {name=p12 lab=P2}
C {opin.sym} 3540 320 0 0 {name=p13 lab=P3}
C {opin.sym} 3540 360 0 0 {name=p14 lab=P4}
C {opin.sym} 3540 400 0 0 {name=p15 lab=P5}
C {opin.sym} 3540 440 0 0 {name=p16 lab=P6}
C {opin.sym} 3540 480 0 0 {name=p17 lab=P7}
C {iopin.sym} 140 -640 0 1 {name=p18 lab=VDD}
C {iopin.sym} 140 0 0 1 {name=p19 lab=VSS}
C {capa.sym} -300 700 0 0 {name=Cwire_s0 value=20f}
C {capa.sym} -200 700 0 0 {name=Cwire_s1 value=20f}
C {capa.sym} -100 700 0 0 {name=Cwire_s2 value=20f}
C {capa.sym} 0 700 0 0 {name=Cwire_s3 value=20f}
C {capa.sym} 100 700 0 0 {name=Cwire_s0b value=20f}
C {capa.sym} 200 700 0 0 {name=Cwire_s1b value=20f}
C {capa.sym} 300 700 0 0 {name=Cwire_s2b value=20f}
C {capa.sym} 400 700 0 0 {name=Cwire_s3b value=20f}
C {lab_pin.sym} -300 600 0 0 {name=l38 lab=S0}
C {lab_pin.sym} -200 600 0 0 {name=l39 lab=S1}
C {lab_pin.sym} -100 600 0 0 {name=l40 lab=S2}
C {lab_pin.sym} 0 600 0 0 {name=l41 lab=S3}
C {lab_pin.sym} 100 600 0 0 {name=l42 lab=S0B}
C {lab_pin.sym} 200 600 0 0 {name=l43 lab=S1B}
C {lab_pin.sym} 300 600 0 0 {name=l44 lab=S2B}
C {lab_pin.sym} 400 600 0 0 {name=l45 lab=S3B}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNE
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
C {lab_pin.sym} 380 -220 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 580 160 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} -340 800 0 0 {name=l83 lab=VSS}
C {capa.sym} 500 -100 0 0 {name=Cwire_enb value=30f}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MP01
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=MP02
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN00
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MN01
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MN02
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
C {capa.sym} 1260 -100 0 0 {name=Cwire_p0 value=6f}
C {lab_pin.sym} 680 -440 0 0 {name=l3 lab=S1}
C {lab_pin.sym} 680 -340 0 0 {name=l4 lab=S0B}
C {lab_pin.sym} 720 -490 0 1 {name=l5 lab=VDDV}
C {lab_pin.sym} 720 -390 0 1 {name=l6 lab=B0}
C {lab_pin.sym} 680 -100 0 0 {name=l7 lab=S0B}
C {lab_pin.sym} 880 -100 0 0 {name=l8 lab=S1}
C {lab_pin.sym} 1080 -100 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 1320 -200 0 1 {name=l10 lab=P0}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -440 0 0 {name=MP11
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -340 0 0 {name=MP12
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 -100 0 0 {name=MN10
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 -100 0 0 {name=MN11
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -100 0 0 {name=MN12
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
C {capa.sym} 1980 -100 0 0 {name=Cwire_p1 value=6f}
C {lab_pin.sym} 1400 -440 0 0 {name=l12 lab=S2}
C {lab_pin.sym} 1400 -340 0 0 {name=l13 lab=S1B}
C {lab_pin.sym} 1440 -490 0 1 {name=l14 lab=VDDV}
C {lab_pin.sym} 1440 -390 0 1 {name=l15 lab=B1}
C {lab_pin.sym} 1400 -100 0 0 {name=l16 lab=S1B}
C {lab_pin.sym} 1600 -100 0 0 {name=l17 lab=S2}
C {lab_pin.sym} 1800 -100 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 2040 -200 0 1 {name=l19 lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -440 0 0 {name=MP21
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -340 0 0 {name=MP22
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 -100 0 0 {name=MN20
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 -100 0 0 {name=MN21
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -100 0 0 {name=MN22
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
C {capa.sym} 2700 -100 0 0 {name=Cwire_p2 value=6f}
C {lab_pin.sym} 2120 -440 0 0 {name=l21 lab=S3}
C {lab_pin.sym} 2120 -340 0 0 {name=l22 lab=S2B}
C {lab_pin.sym} 2160 -490 0 1 {name=l23 lab=VDDV}
C {lab_pin.sym} 2160 -390 0 1 {name=l24 lab=B2}
C {lab_pin.sym} 2120 -100 0 0 {name=l25 lab=S2B}
C {lab_pin.sym} 2320 -100 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 2520 -100 0 0 {name=l27 lab=ENB}
C {lab_pin.sym} 2760 -200 0 1 {name=l28 lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -440 0 0 {name=MP31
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -340 0 0 {name=MP32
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 -100 0 0 {name=MN30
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 -100 0 0 {name=MN31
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -100 0 0 {name=MN32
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
C {capa.sym} 3420 -100 0 0 {name=Cwire_p3 value=6f}
C {lab_pin.sym} 2840 -440 0 0 {name=l30 lab=S0B}
C {lab_pin.sym} 2840 -340 0 0 {name=l31 lab=S3B}
C {lab_pin.sym} 2880 -490 0 1 {name=l32 lab=VDDV}
C {lab_pin.sym} 2880 -390 0 1 {name=l33 lab=B3}
C {lab_pin.sym} 2840 -100 0 0 {name=l34 lab=S3B}
C {lab_pin.sym} 3040 -100 0 0 {name=l35 lab=S0B}
C {lab_pin.sym} 3240 -100 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 3480 -200 0 1 {name=l37 lab=P3}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MP41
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 460 0 0 {name=MP42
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
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=MN40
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
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN41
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MN42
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
C {capa.sym} 1260 700 0 0 {name=Cwire_p4 value=6f}
C {lab_pin.sym} 680 360 0 0 {name=l47 lab=S1B}
C {lab_pin.sym} 680 460 0 0 {name=l48 lab=S0}
C {lab_pin.sym} 720 310 0 1 {name=l49 lab=VDDV}
C {lab_pin.sym} 720 410 0 1 {name=l50 lab=B4}
C {lab_pin.sym} 680 700 0 0 {name=l51 lab=S0}
C {lab_pin.sym} 880 700 0 0 {name=l52 lab=S1B}
C {lab_pin.sym} 1080 700 0 0 {name=l53 lab=ENB}
C {lab_pin.sym} 1320 600 0 1 {name=l54 lab=P4}
C {sky130_fd_pr/pfet_01v8.sym} 1420 360 0 0 {name=MP51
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1420 460 0 0 {name=MP52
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
C {sky130_fd_pr/nfet_01v8.sym} 1420 700 0 0 {name=MN50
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
C {sky130_fd_pr/nfet_01v8.sym} 1620 700 0 0 {name=MN51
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 700 0 0 {name=MN52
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
C {capa.sym} 1980 700 0 0 {name=Cwire_p5 value=6f}
C {lab_pin.sym} 1400 360 0 0 {name=l56 lab=S2B}
C {lab_pin.sym} 1400 460 0 0 {name=l57 lab=S1}
C {lab_pin.sym} 1440 310 0 1 {name=l58 lab=VDDV}
C {lab_pin.sym} 1440 410 0 1 {name=l59 lab=B5}
C {lab_pin.sym} 1400 700 0 0 {name=l60 lab=S1}
C {lab_pin.sym} 1600 700 0 0 {name=l61 lab=S2B}
C {lab_pin.sym} 1800 700 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 2040 600 0 1 {name=l63 lab=P5}
C {sky130_fd_pr/pfet_01v8.sym} 2140 360 0 0 {name=MP61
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2140 460 0 0 {name=MP62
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
C {sky130_fd_pr/nfet_01v8.sym} 2140 700 0 0 {name=MN60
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
C {sky130_fd_pr/nfet_01v8.sym} 2340 700 0 0 {name=MN61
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2540 700 0 0 {name=MN62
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
C {capa.sym} 2700 700 0 0 {name=Cwire_p6 value=6f}
C {lab_pin.sym} 2120 360 0 0 {name=l65 lab=S3B}
C {lab_pin.sym} 2120 460 0 0 {name=l66 lab=S2}
C {lab_pin.sym} 2160 310 0 1 {name=l67 lab=VDDV}
C {lab_pin.sym} 2160 410 0 1 {name=l68 lab=B6}
C {lab_pin.sym} 2120 700 0 0 {name=l69 lab=S2}
C {lab_pin.sym} 2320 700 0 0 {name=l70 lab=S3B}
C {lab_pin.sym} 2520 700 0 0 {name=l71 lab=ENB}
C {lab_pin.sym} 2760 600 0 1 {name=l72 lab=P6}
C {sky130_fd_pr/pfet_01v8.sym} 2860 360 0 0 {name=MP71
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2860 460 0 0 {name=MP72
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
C {sky130_fd_pr/nfet_01v8.sym} 2860 700 0 0 {name=MN70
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
C {sky130_fd_pr/nfet_01v8.sym} 3060 700 0 0 {name=MN71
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3260 700 0 0 {name=MN72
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
C {capa.sym} 3420 700 0 0 {name=Cwire_p7 value=6f}
C {lab_pin.sym} 2840 360 0 0 {name=l74 lab=S0}
C {lab_pin.sym} 2840 460 0 0 {name=l75 lab=S3}
C {lab_pin.sym} 2880 310 0 1 {name=l76 lab=VDDV}
C {lab_pin.sym} 2880 410 0 1 {name=l77 lab=B7}
C {lab_pin.sym} 2840 700 0 0 {name=l78 lab=S3}
C {lab_pin.sym} 3040 700 0 0 {name=l79 lab=S0}
C {lab_pin.sym} 3240 700 0 0 {name=l80 lab=ENB}
C {lab_pin.sym} 3480 600 0 1 {name=l81 lab=P7}
C {sky130_fd_pr/pfet_01v8.sym} 540 -540 0 0 {name=MPH
W=144
L=0.15
nf=36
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
C {lab_pin.sym} 520 -540 0 0 {name=l84 lab=ENB}
C {lab_pin.sym} 560 -470 0 1 {name=l85 lab=VDDV}
C {capa.sym} 560 -400 0 0 {name=Cwire_vddv value=30f}
C {lab_pin.sym} 560 -370 0 0 {name=l86 lab=VSS}
N 560 -640 560 -570 {lab=VDD}
N 560 -540 620 -540 {lab=VDD}
N 620 -540 620 -640 {lab=VDD}
N 560 -510 560 -470 {lab=VDDV}
N 560 -470 560 -430 {lab=VDDV}
N 140 -640 2980 -640 {lab=VDD}
N 140 0 3420 0 {lab=VSS}
N 580 160 2980 160 {lab=VDD}
N -340 800 3420 800 {lab=VSS}
N -300 600 -300 670 {lab=S0}
N -300 730 -300 800 {lab=VSS}
N -200 600 -200 670 {lab=S1}
N -200 730 -200 800 {lab=VSS}
N -100 600 -100 670 {lab=S2}
N -100 730 -100 800 {lab=VSS}
N 0 600 0 670 {lab=S3}
N 0 730 0 800 {lab=VSS}
N 100 600 100 670 {lab=S0B}
N 100 730 100 800 {lab=VSS}
N 200 600 200 670 {lab=S1B}
N 200 730 200 800 {lab=VSS}
N 300 600 300 670 {lab=S2B}
N 300 730 300 800 {lab=VSS}
N 400 600 400 670 {lab=S3B}
N 400 730 400 800 {lab=VSS}
N 140 -220 240 -220 {lab=EN}
N 240 -340 280 -340 {lab=EN}
N 240 -340 240 -220 {lab=EN}
N 240 -220 240 -100 {lab=EN}
N 240 -100 280 -100 {lab=EN}
N 320 -640 320 -370 {lab=VDD}
N 320 -310 320 -220 {lab=ENB}
N 320 -220 320 -130 {lab=ENB}
N 320 -220 380 -220 {lab=ENB}
N 380 -220 500 -220 {lab=ENB}
N 500 -220 500 -130 {lab=ENB}
N 500 -70 500 0 {lab=VSS}
N 320 -70 320 0 {lab=VSS}
N 320 -340 420 -340 {lab=VDD}
N 420 -340 420 -640 {lab=VDD}
N 320 -100 420 -100 {lab=VSS}
N 420 -100 420 0 {lab=VSS}
N 720 -490 720 -470 {lab=VDDV}
N 720 -410 720 -390 {lab=B0}
N 720 -390 720 -370 {lab=B0}
N 720 -310 720 -200 {lab=P0}
N 720 -200 720 -130 {lab=P0}
N 720 -440 820 -440 {lab=VDD}
N 720 -340 820 -340 {lab=VDD}
N 820 -340 820 -440 {lab=VDD}
N 820 -440 820 -540 {lab=VDD}
N 820 -540 820 -640 {lab=VDD}
N 720 -200 920 -200 {lab=P0}
N 920 -200 1120 -200 {lab=P0}
N 1120 -200 1260 -200 {lab=P0}
N 1260 -200 1320 -200 {lab=P0}
N 920 -200 920 -130 {lab=P0}
N 1120 -200 1120 -130 {lab=P0}
N 1260 -200 1260 -130 {lab=P0}
N 720 -70 720 0 {lab=VSS}
N 920 -70 920 0 {lab=VSS}
N 1120 -70 1120 0 {lab=VSS}
N 1260 -70 1260 0 {lab=VSS}
N 720 -100 820 -100 {lab=VSS}
N 820 -100 820 0 {lab=VSS}
N 920 -100 1020 -100 {lab=VSS}
N 1020 -100 1020 0 {lab=VSS}
N 1120 -100 1220 -100 {lab=VSS}
N 1220 -100 1220 0 {lab=VSS}
N 1440 -490 1440 -470 {lab=VDDV}
N 1440 -410 1440 -390 {lab=B1}
N 1440 -390 1440 -370 {lab=B1}
N 1440 -310 1440 -200 {lab=P1}
N 1440 -200 1440 -130 {lab=P1}
N 1440 -440 1540 -440 {lab=VDD}
N 1440 -340 1540 -340 {lab=VDD}
N 1540 -340 1540 -440 {lab=VDD}
N 1540 -440 1540 -540 {lab=VDD}
N 1540 -540 1540 -640 {lab=VDD}
N 1440 -200 1640 -200 {lab=P1}
N 1640 -200 1840 -200 {lab=P1}
N 1840 -200 1980 -200 {lab=P1}
N 1980 -200 2040 -200 {lab=P1}
N 1640 -200 1640 -130 {lab=P1}
N 1840 -200 1840 -130 {lab=P1}
N 1980 -200 1980 -130 {lab=P1}
N 1440 -70 1440 0 {lab=VSS}
N 1640 -70 1640 0 {lab=VSS}
N 1840 -70 1840 0 {lab=VSS}
N 1980 -70 1980 0 {lab=VSS}
N 1440 -100 1540 -100 {lab=VSS}
N 1540 -100 1540 0 {lab=VSS}
N 1640 -100 1740 -100 {lab=VSS}
N 1740 -100 1740 0 {lab=VSS}
N 1840 -100 1940 -100 {lab=VSS}
N 1940 -100 1940 0 {lab=VSS}
N 2160 -490 2160 -470 {lab=VDDV}
N 2160 -410 2160 -390 {lab=B2}
N 2160 -390 2160 -370 {lab=B2}
N 2160 -310 2160 -200 {lab=P2}
N 2160 -200 2160 -130 {lab=P2}
N 2160 -440 2260 -440 {lab=VDD}
N 2160 -340 2260 -340 {lab=VDD}
N 2260 -340 2260 -440 {lab=VDD}
N 2260 -440 2260 -540 {lab=VDD}
N 2260 -540 2260 -640 {lab=VDD}
N 2160 -200 2360 -200 {lab=P2}
N 2360 -200 2560 -200 {lab=P2}
N 2560 -200 2700 -200 {lab=P2}
N 2700 -200 2760 -200 {lab=P2}
N 2360 -200 2360 -130 {lab=P2}
N 2560 -200 2560 -130 {lab=P2}
N 2700 -200 2700 -130 {lab=P2}
N 2160 -70 2160 0 {lab=VSS}
N 2360 -70 2360 0 {lab=VSS}
N 2560 -70 2560 0 {lab=VSS}
N 2700 -70 2700 0 {lab=VSS}
N 2160 -100 2260 -100 {lab=VSS}
N 2260 -100 2260 0 {lab=VSS}
N 2360 -100 2460 -100 {lab=VSS}
N 2460 -100 2460 0 {lab=VSS}
N 2560 -100 2660 -100 {lab=VSS}
N 2660 -100 2660 0 {lab=VSS}
N 2880 -490 2880 -470 {lab=VDDV}
N 2880 -410 2880 -390 {lab=B3}
N 2880 -390 2880 -370 {lab=B3}
N 2880 -310 2880 -200 {lab=P3}
N 2880 -200 2880 -130 {lab=P3}
N 2880 -440 2980 -440 {lab=VDD}
N 2880 -340 2980 -340 {lab=VDD}
N 2980 -340 2980 -440 {lab=VDD}
N 2980 -440 2980 -540 {lab=VDD}
N 2980 -540 2980 -640 {lab=VDD}
N 2880 -200 3080 -200 {lab=P3}
N 3080 -200 3280 -200 {lab=P3}
N 3280 -200 3420 -200 {lab=P3}
N 3420 -200 3480 -200 {lab=P3}
N 3080 -200 3080 -130 {lab=P3}
N 3280 -200 3280 -130 {lab=P3}
N 3420 -200 3420 -130 {lab=P3}
N 2880 -70 2880 0 {lab=VSS}
N 3080 -70 3080 0 {lab=VSS}
N 3280 -70 3280 0 {lab=VSS}
N 3420 -70 3420 0 {lab=VSS}
N 2880 -100 2980 -100 {lab=VSS}
N 2980 -100 2980 0 {lab=VSS}
N 3080 -100 3180 -100 {lab=VSS}
N 3180 -100 3180 0 {lab=VSS}
N 3280 -100 3380 -100 {lab=VSS}
N 3380 -100 3380 0 {lab=VSS}
N 720 310 720 330 {lab=VDDV}
N 720 390 720 410 {lab=B4}
N 720 410 720 430 {lab=B4}
N 720 490 720 600 {lab=P4}
N 720 600 720 670 {lab=P4}
N 720 360 820 360 {lab=VDD}
N 720 460 820 460 {lab=VDD}
N 820 460 820 360 {lab=VDD}
N 820 360 820 260 {lab=VDD}
N 820 260 820 160 {lab=VDD}
N 720 600 920 600 {lab=P4}
N 920 600 1120 600 {lab=P4}
N 1120 600 1260 600 {lab=P4}
N 1260 600 1320 600 {lab=P4}
N 920 600 920 670 {lab=P4}
N 1120 600 1120 670 {lab=P4}
N 1260 600 1260 670 {lab=P4}
N 720 730 720 800 {lab=VSS}
N 920 730 920 800 {lab=VSS}
N 1120 730 1120 800 {lab=VSS}
N 1260 730 1260 800 {lab=VSS}
N 720 700 820 700 {lab=VSS}
N 820 700 820 800 {lab=VSS}
N 920 700 1020 700 {lab=VSS}
N 1020 700 1020 800 {lab=VSS}
N 1120 700 1220 700 {lab=VSS}
N 1220 700 1220 800 {lab=VSS}
N 1440 310 1440 330 {lab=VDDV}
N 1440 390 1440 410 {lab=B5}
N 1440 410 1440 430 {lab=B5}
N 1440 490 1440 600 {lab=P5}
N 1440 600 1440 670 {lab=P5}
N 1440 360 1540 360 {lab=VDD}
N 1440 460 1540 460 {lab=VDD}
N 1540 460 1540 360 {lab=VDD}
N 1540 360 1540 260 {lab=VDD}
N 1540 260 1540 160 {lab=VDD}
N 1440 600 1640 600 {lab=P5}
N 1640 600 1840 600 {lab=P5}
N 1840 600 1980 600 {lab=P5}
N 1980 600 2040 600 {lab=P5}
N 1640 600 1640 670 {lab=P5}
N 1840 600 1840 670 {lab=P5}
N 1980 600 1980 670 {lab=P5}
N 1440 730 1440 800 {lab=VSS}
N 1640 730 1640 800 {lab=VSS}
N 1840 730 1840 800 {lab=VSS}
N 1980 730 1980 800 {lab=VSS}
N 1440 700 1540 700 {lab=VSS}
N 1540 700 1540 800 {lab=VSS}
N 1640 700 1740 700 {lab=VSS}
N 1740 700 1740 800 {lab=VSS}
N 1840 700 1940 700 {lab=VSS}
N 1940 700 1940 800 {lab=VSS}
N 2160 310 2160 330 {lab=VDDV}
N 2160 390 2160 410 {lab=B6}
N 2160 410 2160 430 {lab=B6}
N 2160 490 2160 600 {lab=P6}
N 2160 600 2160 670 {lab=P6}
N 2160 360 2260 360 {lab=VDD}
N 2160 460 2260 460 {lab=VDD}
N 2260 460 2260 360 {lab=VDD}
N 2260 360 2260 260 {lab=VDD}
N 2260 260 2260 160 {lab=VDD}
N 2160 600 2360 600 {lab=P6}
N 2360 600 2560 600 {lab=P6}
N 2560 600 2700 600 {lab=P6}
N 2700 600 2760 600 {lab=P6}
N 2360 600 2360 670 {lab=P6}
N 2560 600 2560 670 {lab=P6}
N 2700 600 2700 670 {lab=P6}
N 2160 730 2160 800 {lab=VSS}
N 2360 730 2360 800 {lab=VSS}
N 2560 730 2560 800 {lab=VSS}
N 2700 730 2700 800 {lab=VSS}
N 2160 700 2260 700 {lab=VSS}
N 2260 700 2260 800 {lab=VSS}
N 2360 700 2460 700 {lab=VSS}
N 2460 700 2460 800 {lab=VSS}
N 2560 700 2660 700 {lab=VSS}
N 2660 700 2660 800 {lab=VSS}
N 2880 310 2880 330 {lab=VDDV}
N 2880 390 2880 410 {lab=B7}
N 2880 410 2880 430 {lab=B7}
N 2880 490 2880 600 {lab=P7}
N 2880 600 2880 670 {lab=P7}
N 2880 360 2980 360 {lab=VDD}
N 2880 460 2980 460 {lab=VDD}
N 2980 460 2980 360 {lab=VDD}
N 2980 360 2980 260 {lab=VDD}
N 2980 260 2980 160 {lab=VDD}
N 2880 600 3080 600 {lab=P7}
N 3080 600 3280 600 {lab=P7}
N 3280 600 3420 600 {lab=P7}
N 3420 600 3480 600 {lab=P7}
N 3080 600 3080 670 {lab=P7}
N 3280 600 3280 670 {lab=P7}
N 3420 600 3420 670 {lab=P7}
N 2880 730 2880 800 {lab=VSS}
N 3080 730 3080 800 {lab=VSS}
N 3280 730 3280 800 {lab=VSS}
N 3420 730 3420 800 {lab=VSS}
N 2880 700 2980 700 {lab=VSS}
N 2980 700 2980 800 {lab=VSS}
N 3080 700 3180 700 {lab=VSS}
N 3180 700 3180 800 {lab=VSS}
N 3280 700 3380 700 {lab=VSS}
N 3380 700 3380 800 {lab=VSS}
T {eight nor3 phases, P0 = NOR(S0B, S1, ENB) ... P7 = NOR(S3, S0, ENB)} 140 -800 0 0 0.4 0.4 {}
T {ENB sits at the supply end as one header shared by the eight gates, so each gate's own pmos stack is two high:
the ending input at VDDV, the starting input next to the output} 140 -760 0 0 0.3 0.3 {}
T {in-cell wire estimates until the cell is drawn:
input buses across eight gates, ENB and VDDV rows, output risers} -340 860 0 0 0.25 0.25 {}
T {static, drives the header
and the eight ENB pull-downs} 340 -300 0 0 0.2 0.2 {}
T {144u header, 36 fingers: at 48u its drop cost 16 ps of window at slow_cold.
One gate rises at a time.} 390 -690 0 0 0.2 0.2 {}
T {12u ending pmos, 16u starting pmos, 4 fingers each:
the rise sets the window at slow_cold. 16u on both cost 8 ps of gap at fast_cold,
and 20u inputs loaded the divider until its phases drifted at slow_cold.} 840 -400 0 0 0.2 0.2 {}
T {start nmos 1u: only holds P low, and fights the rise less than 2u
end nmos 10u: its fall closes the phase and sets the gap between gates at the fast corners
ENB nmos 1u: holds P low while EN is low} 700 -270 0 0 0.2 0.2 {}
