v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by two: master latch (I) open on CK_P, slave latch (Q) open on CK_N} 0 -1080 0 0 0.4 0.4 {}
T {each latch is a pair of clocked inverters that drive both outputs at once, held by a weak cross-coupled pair} 0 -1030 0 0 0.25 0.25 {}
T {EN low opens the clocked stacks and resets both latches to I = Q = 0, which holds with the clock running} 0 -1000 0 0 0.25 0.25 {}
T {master latch, open on CK_P} 540 -940 0 0 0.3 0.3 {}
T {drives 32u of head gates, fast
so the heads open with the tails} 220 -590 0 0 0.2 0.2 {}
T {enable and clock heads, shared by both
sides, wide for the 1.62 V stack} 860 -800 0 0 0.2 0.2 {}
T {data pmos, output rise
close to the nmos fall} 430 -580 0 0 0.2 0.2 {}
T {keeper, only holds the state} 1100 -640 0 0 0.2 0.2 {}
T {reset pulls both sides, so the keeper
never decides the reset state} 1580 -640 0 0 0.2 0.2 {}
T {dummies balance the reset load} 1900 -640 0 0 0.2 0.2 {}
T {slave latch, open on CK_N} 2260 -940 0 0 0.3 0.3 {}
N 0 -880 3600 -880 {lab=VDD}
N 0 80 3760 80 {lab=VSS}
N 0 -400 140 -400 {lab=EN}
N 140 -500 140 -300 {lab=EN}
N 140 -500 160 -500 {lab=EN}
N 140 -300 160 -300 {lab=EN}
N 200 -880 200 -530 {lab=VDD}
N 200 -270 200 80 {lab=VSS}
N 200 -470 200 -330 {lab=ENB}
N 200 -400 320 -400 {lab=ENB}
N 200 -500 280 -500 {lab=VDD}
N 200 -300 280 -300 {lab=VSS}
N 720 -880 720 -830 {lab=VDD}
N 720 -770 720 -740 {lab=FM}
N 720 -740 720 -710 {lab=FM}
N 720 -650 720 -600 {lab=HM}
N 600 -600 660 -600 {lab=HM}
N 660 -600 840 -600 {lab=HM}
N 600 -600 600 -530 {lab=HM}
N 840 -600 840 -530 {lab=HM}
N 600 -470 600 -330 {lab=I}
N 840 -470 840 -330 {lab=IB}
N 600 -270 600 -200 {lab=TM}
N 840 -270 840 -200 {lab=TM}
N 600 -200 660 -200 {lab=TM}
N 660 -200 840 -200 {lab=TM}
N 720 -200 720 -150 {lab=TM}
N 720 -90 720 -60 {lab=EM}
N 720 -60 720 -30 {lab=EM}
N 720 30 720 80 {lab=VSS}
N 720 -800 800 -800 {lab=VDD}
N 720 -680 800 -680 {lab=VDD}
N 600 -500 680 -500 {lab=VDD}
N 840 -500 920 -500 {lab=VDD}
N 600 -300 680 -300 {lab=VSS}
N 840 -300 920 -300 {lab=VSS}
N 720 -120 800 -120 {lab=VSS}
N 720 0 800 0 {lab=VSS}
N 540 -500 560 -500 {lab=Q}
N 540 -300 560 -300 {lab=Q}
N 540 -500 540 -400 {lab=Q}
N 540 -400 540 -300 {lab=Q}
N 780 -500 800 -500 {lab=QB}
N 780 -300 800 -300 {lab=QB}
N 780 -500 780 -400 {lab=QB}
N 780 -400 780 -300 {lab=QB}
N 600 -440 940 -440 {lab=I}
N 940 -440 1080 -440 {lab=I}
N 1080 -440 1260 -440 {lab=I}
N 1260 -440 1720 -440 {lab=I}
N 1720 -440 1880 -440 {lab=I}
N 840 -360 940 -360 {lab=IB}
N 940 -360 1020 -360 {lab=IB}
N 1020 -360 1320 -360 {lab=IB}
N 1320 -360 1560 -360 {lab=IB}
N 1560 -360 2040 -360 {lab=IB}
N 1080 -880 1080 -530 {lab=VDD}
N 1080 -470 1080 -330 {lab=I}
N 1080 -270 1080 80 {lab=VSS}
N 1020 -500 1020 -300 {lab=IB}
N 1020 -500 1040 -500 {lab=IB}
N 1020 -300 1040 -300 {lab=IB}
N 1080 -500 1160 -500 {lab=VDD}
N 1080 -300 1160 -300 {lab=VSS}
N 1320 -880 1320 -530 {lab=VDD}
N 1320 -470 1320 -330 {lab=IB}
N 1320 -270 1320 80 {lab=VSS}
N 1260 -500 1260 -300 {lab=I}
N 1260 -500 1280 -500 {lab=I}
N 1260 -300 1280 -300 {lab=I}
N 1320 -500 1400 -500 {lab=VDD}
N 1320 -300 1400 -300 {lab=VSS}
N 1560 -880 1560 -530 {lab=VDD}
N 1560 -470 1560 -360 {lab=IB}
N 1560 -500 1640 -500 {lab=VDD}
N 1720 -330 1720 -440 {lab=I}
N 1720 -270 1720 80 {lab=VSS}
N 1720 -300 1800 -300 {lab=VSS}
N 1880 -880 1880 -530 {lab=VDD}
N 1880 -470 1880 -440 {lab=I}
N 1880 -500 1960 -500 {lab=VDD}
N 1820 -500 1840 -500 {lab=VDD}
N 1820 -560 1820 -500 {lab=VDD}
N 1820 -560 1880 -560 {lab=VDD}
N 2040 -330 2040 -360 {lab=IB}
N 2040 -270 2040 80 {lab=VSS}
N 2040 -300 2120 -300 {lab=VSS}
N 1980 -300 2000 -300 {lab=VSS}
N 1980 -300 1980 -240 {lab=VSS}
N 1980 -240 2040 -240 {lab=VSS}
N 2440 -880 2440 -830 {lab=VDD}
N 2440 -770 2440 -740 {lab=FS}
N 2440 -740 2440 -710 {lab=FS}
N 2440 -650 2440 -600 {lab=HS}
N 2320 -600 2380 -600 {lab=HS}
N 2380 -600 2560 -600 {lab=HS}
N 2320 -600 2320 -530 {lab=HS}
N 2560 -600 2560 -530 {lab=HS}
N 2320 -470 2320 -330 {lab=Q}
N 2560 -470 2560 -330 {lab=QB}
N 2320 -270 2320 -200 {lab=TS}
N 2560 -270 2560 -200 {lab=TS}
N 2320 -200 2380 -200 {lab=TS}
N 2380 -200 2560 -200 {lab=TS}
N 2440 -200 2440 -150 {lab=TS}
N 2440 -90 2440 -60 {lab=ES}
N 2440 -60 2440 -30 {lab=ES}
N 2440 30 2440 80 {lab=VSS}
N 2440 -800 2520 -800 {lab=VDD}
N 2440 -680 2520 -680 {lab=VDD}
N 2320 -500 2400 -500 {lab=VDD}
N 2560 -500 2640 -500 {lab=VDD}
N 2320 -300 2400 -300 {lab=VSS}
N 2560 -300 2640 -300 {lab=VSS}
N 2440 -120 2520 -120 {lab=VSS}
N 2440 0 2520 0 {lab=VSS}
N 2260 -500 2280 -500 {lab=IB}
N 2260 -300 2280 -300 {lab=IB}
N 2260 -500 2260 -400 {lab=IB}
N 2260 -400 2260 -300 {lab=IB}
N 2500 -500 2520 -500 {lab=I}
N 2500 -300 2520 -300 {lab=I}
N 2500 -500 2500 -400 {lab=I}
N 2500 -400 2500 -300 {lab=I}
N 2320 -440 2660 -440 {lab=Q}
N 2660 -440 2800 -440 {lab=Q}
N 2800 -440 2980 -440 {lab=Q}
N 2980 -440 3440 -440 {lab=Q}
N 3440 -440 3600 -440 {lab=Q}
N 2560 -360 2660 -360 {lab=QB}
N 2660 -360 2740 -360 {lab=QB}
N 2740 -360 3040 -360 {lab=QB}
N 3040 -360 3280 -360 {lab=QB}
N 3280 -360 3760 -360 {lab=QB}
N 2800 -880 2800 -530 {lab=VDD}
N 2800 -470 2800 -330 {lab=Q}
N 2800 -270 2800 80 {lab=VSS}
N 2740 -500 2740 -300 {lab=QB}
N 2740 -500 2760 -500 {lab=QB}
N 2740 -300 2760 -300 {lab=QB}
N 2800 -500 2880 -500 {lab=VDD}
N 2800 -300 2880 -300 {lab=VSS}
N 3040 -880 3040 -530 {lab=VDD}
N 3040 -470 3040 -330 {lab=QB}
N 3040 -270 3040 80 {lab=VSS}
N 2980 -500 2980 -300 {lab=Q}
N 2980 -500 3000 -500 {lab=Q}
N 2980 -300 3000 -300 {lab=Q}
N 3040 -500 3120 -500 {lab=VDD}
N 3040 -300 3120 -300 {lab=VSS}
N 3280 -880 3280 -530 {lab=VDD}
N 3280 -470 3280 -360 {lab=QB}
N 3280 -500 3360 -500 {lab=VDD}
N 3440 -330 3440 -440 {lab=Q}
N 3440 -270 3440 80 {lab=VSS}
N 3440 -300 3520 -300 {lab=VSS}
N 3600 -880 3600 -530 {lab=VDD}
N 3600 -470 3600 -440 {lab=Q}
N 3600 -500 3680 -500 {lab=VDD}
N 3540 -500 3560 -500 {lab=VDD}
N 3540 -560 3540 -500 {lab=VDD}
N 3540 -560 3600 -560 {lab=VDD}
N 3760 -330 3760 -360 {lab=QB}
N 3760 -270 3760 80 {lab=VSS}
N 3760 -300 3840 -300 {lab=VSS}
N 3700 -300 3720 -300 {lab=VSS}
N 3700 -300 3700 -240 {lab=VSS}
N 3700 -240 3760 -240 {lab=VSS}
N 3600 -440 3920 -440 {lab=Q}
N 3920 -440 3920 -480 {lab=Q}
N 3920 -480 4160 -480 {lab=Q}
N 4160 -480 4320 -480 {lab=Q}
N 3760 -360 4240 -360 {lab=QB}
N 4240 -360 4320 -360 {lab=QB}
N 3960 -720 4000 -720 {lab=I}
N 4000 -720 4320 -720 {lab=I}
N 3960 -600 4080 -600 {lab=IB}
N 4080 -600 4320 -600 {lab=IB}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=CK_P}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=CK_N}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=EN}
C {opin.sym} 4320 -720 0 0 {name=p4 lab=I}
C {opin.sym} 4320 -600 0 0 {name=p5 lab=IB}
C {opin.sym} 4320 -480 0 0 {name=p6 lab=Q}
C {opin.sym} 4320 -360 0 0 {name=p7 lab=QB}
C {iopin.sym} 0 -880 2 0 {name=p8 lab=VDD}
C {iopin.sym} 0 80 2 0 {name=p9 lab=VSS}
C {lab_pin.sym} 280 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 -740 0 1 {name=l4 sig_type=std_logic lab=FM}
C {lab_wire.sym} 660 -600 0 0 {name=l5 sig_type=std_logic lab=HM}
C {lab_wire.sym} 660 -200 0 0 {name=l6 sig_type=std_logic lab=TM}
C {lab_pin.sym} 720 -60 0 1 {name=l7 sig_type=std_logic lab=EM}
C {lab_pin.sym} 680 -800 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 -680 0 0 {name=l9 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 680 -120 0 0 {name=l10 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} 800 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -680 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -500 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -400 0 0 {name=l20 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 -400 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_wire.sym} 940 -440 0 0 {name=l22 sig_type=std_logic lab=I}
C {lab_wire.sym} 940 -360 0 0 {name=l23 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1160 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -500 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 -300 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -500 0 0 {name=l28 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1640 -500 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 -300 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1800 -300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 -500 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -740 0 1 {name=l34 sig_type=std_logic lab=FS}
C {lab_wire.sym} 2380 -600 0 0 {name=l35 sig_type=std_logic lab=HS}
C {lab_wire.sym} 2380 -200 0 0 {name=l36 sig_type=std_logic lab=TS}
C {lab_pin.sym} 2440 -60 0 1 {name=l37 sig_type=std_logic lab=ES}
C {lab_pin.sym} 2400 -800 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2400 -680 0 0 {name=l39 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 2400 -120 0 0 {name=l40 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 2400 0 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2520 -800 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -680 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -500 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -400 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2500 -400 0 0 {name=l51 sig_type=std_logic lab=I}
C {lab_wire.sym} 2660 -440 0 0 {name=l52 sig_type=std_logic lab=Q}
C {lab_wire.sym} 2660 -360 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2880 -500 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -300 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -500 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -300 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 -500 0 0 {name=l58 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3360 -500 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 -300 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 -300 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 -500 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 -300 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 -720 0 0 {name=l64 sig_type=std_logic lab=I}
C {lab_pin.sym} 3960 -600 0 0 {name=l65 sig_type=std_logic lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 180 -500 0 0 {name=MPE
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=MNE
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MPM0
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -680 0 0 {name=MPM1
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -500 0 0 {name=MPM2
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
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 0 {name=MPM3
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=MNM2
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 0 {name=MNM3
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MNM1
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
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNM0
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
C {sky130_fd_pr/pfet_01v8.sym} 1060 -500 0 0 {name=MPM4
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MPM5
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=MNM4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MNM5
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -500 0 0 {name=MPM6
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
C {sky130_fd_pr/pfet_01v8.sym} 1860 -500 0 0 {name=MPM7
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MNM6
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 -300 0 0 {name=MNM7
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -800 0 0 {name=MPS0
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -680 0 0 {name=MPS1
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=MPS2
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
C {sky130_fd_pr/pfet_01v8.sym} 2540 -500 0 0 {name=MPS3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MNS2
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 -300 0 0 {name=MNS3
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 -120 0 0 {name=MNS1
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=MNS0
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
C {sky130_fd_pr/pfet_01v8.sym} 2780 -500 0 0 {name=MPS4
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
C {sky130_fd_pr/pfet_01v8.sym} 3020 -500 0 0 {name=MPS5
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
C {sky130_fd_pr/nfet_01v8.sym} 2780 -300 0 0 {name=MNS4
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
C {sky130_fd_pr/nfet_01v8.sym} 3020 -300 0 0 {name=MNS5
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 -500 0 0 {name=MPS6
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 -500 0 0 {name=MPS7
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
C {sky130_fd_pr/nfet_01v8.sym} 3420 -300 0 0 {name=MNS6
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
C {sky130_fd_pr/nfet_01v8.sym} 3740 -300 0 0 {name=MNS7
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
