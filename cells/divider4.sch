v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divide by four: two master-slave flops in a Johnson ring, S0 and S2 open on CK_P, S1 and S3 open on CK_N} 0 -1080 0 0 0.4 0.4 {}
T {S1 takes S0, S2 takes S1, S3 takes S2 and S0 takes S3 inverted, so the latches change one after another on alternate clock edges} 0 -1030 0 0 0.25 0.25 {}
T {EN low opens the clocked stacks and resets every latch output low, which holds with the clock running} 0 -1000 0 0 0.25 0.25 {}
T {first master (S0), open on CK_P} 540 -940 0 0 0.3 0.3 {}
T {drives 192u of head gates and the
tail inverter, fast so the heads and
the reset release open together} 220 -620 0 0 0.2 0.2 {}
T {tail enable one gate after ENB, so a latch
open at release is never written by its tail
alone while the heads and reset still hold it} 20 1020 0 0 0.2 0.2 {}
T {drives 48u of tail gates} 220 580 0 0 0.2 0.2 {}
T {enable and clock heads, shared by both sides,
wide for the 1.62 V stack, three times the
four-path latch for 2.25 GHz at slow_cold} 860 -800 0 0 0.2 0.2 {}
T {clock and enable tails, a two-high nmos
stack needs a quarter of the heads} 860 -120 0 0 0.2 0.2 {}
T {data pair three times the four-path
latch, output rise close to the fall} 400 -580 0 0 0.2 0.2 {}
T {keeper, only holds the state,
four-path size} 1100 -640 0 0 0.2 0.2 {}
T {reset pulls both sides, so the keeper
never decides the reset state} 1580 -640 0 0 0.2 0.2 {}
T {dummies balance the reset load} 1900 -640 0 0 0.2 0.2 {}
T {first slave (S1), open on CK_N} 2260 -940 0 0 0.3 0.3 {}
T {second master (S2), open on CK_P} 540 460 0 0 0.3 0.3 {}
T {second slave (S3), open on CK_N} 2260 460 0 0 0.3 0.3 {}
T {heads as in the first flop} 860 600 0 0 0.2 0.2 {}
T {tails as in the first flop} 860 1280 0 0 0.2 0.2 {}
T {data pair as in the first flop} 400 820 0 0 0.2 0.2 {}
T {keeper, only holds the state} 1100 760 0 0 0.2 0.2 {}
T {reset on both sides} 1580 760 0 0 0.2 0.2 {}
T {dummies balance the reset load} 1900 760 0 0 0.2 0.2 {}
T {wire estimates inside the cell, from
the four-path extraction (21.5 fF an
output, 17.4 fF a clock, 31 fF ENB),
doubled where the net spans both flops} 20 160 0 0 0.2 0.2 {}
T {wire estimates of the outputs} 3960 -800 0 0 0.2 0.2 {}
N 0 -880 3600 -880 {lab=VDD}
N 0 80 3760 80 {lab=VSS}
N 400 520 3600 520 {lab=VDD}
N 400 1480 3760 1480 {lab=VSS}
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
N 60 800 140 800 {lab=ENB}
N 140 700 140 900 {lab=ENB}
N 140 700 160 700 {lab=ENB}
N 140 900 160 900 {lab=ENB}
N 200 640 200 670 {lab=VDD}
N 200 640 280 640 {lab=VDD}
N 200 700 280 700 {lab=VDD}
N 200 730 200 870 {lab=ENT}
N 200 800 320 800 {lab=ENT}
N 200 900 280 900 {lab=VSS}
N 200 930 200 960 {lab=VSS}
N 200 960 280 960 {lab=VSS}
N 60 340 100 340 {lab=CK_P}
N 100 340 100 370 {lab=CK_P}
N 100 430 100 460 {lab=VSS}
N 200 340 240 340 {lab=CK_N}
N 240 340 240 370 {lab=CK_N}
N 240 430 240 460 {lab=VSS}
N 340 340 380 340 {lab=ENB}
N 380 340 380 370 {lab=ENB}
N 380 430 380 460 {lab=VSS}
N 720 -880 720 -830 {lab=VDD}
N 720 -770 720 -740 {lab=F0}
N 720 -740 720 -710 {lab=F0}
N 720 -650 720 -600 {lab=H0}
N 600 -600 660 -600 {lab=H0}
N 660 -600 840 -600 {lab=H0}
N 600 -600 600 -530 {lab=H0}
N 840 -600 840 -530 {lab=H0}
N 600 -470 600 -330 {lab=S0}
N 840 -470 840 -330 {lab=S0B}
N 600 -270 600 -200 {lab=T0}
N 840 -270 840 -200 {lab=T0}
N 600 -200 660 -200 {lab=T0}
N 660 -200 840 -200 {lab=T0}
N 720 -200 720 -150 {lab=T0}
N 720 -90 720 -60 {lab=E0}
N 720 -60 720 -30 {lab=E0}
N 720 30 720 80 {lab=VSS}
N 720 -800 800 -800 {lab=VDD}
N 720 -680 800 -680 {lab=VDD}
N 600 -500 680 -500 {lab=VDD}
N 840 -500 920 -500 {lab=VDD}
N 600 -300 680 -300 {lab=VSS}
N 840 -300 920 -300 {lab=VSS}
N 720 -120 800 -120 {lab=VSS}
N 720 0 800 0 {lab=VSS}
N 540 -500 560 -500 {lab=S1}
N 540 -300 560 -300 {lab=S1}
N 540 -500 540 -400 {lab=S1}
N 540 -400 540 -300 {lab=S1}
N 780 -500 800 -500 {lab=S1B}
N 780 -300 800 -300 {lab=S1B}
N 780 -500 780 -400 {lab=S1B}
N 780 -400 780 -300 {lab=S1B}
N 600 -440 940 -440 {lab=S0}
N 940 -440 1080 -440 {lab=S0}
N 1080 -440 1260 -440 {lab=S0}
N 1260 -440 1720 -440 {lab=S0}
N 1720 -440 1880 -440 {lab=S0}
N 840 -360 940 -360 {lab=S0B}
N 940 -360 1020 -360 {lab=S0B}
N 1020 -360 1320 -360 {lab=S0B}
N 1320 -360 1560 -360 {lab=S0B}
N 1560 -360 2040 -360 {lab=S0B}
N 1080 -880 1080 -530 {lab=VDD}
N 1080 -470 1080 -330 {lab=S0}
N 1080 -270 1080 80 {lab=VSS}
N 1020 -500 1020 -300 {lab=S0B}
N 1020 -500 1040 -500 {lab=S0B}
N 1020 -300 1040 -300 {lab=S0B}
N 1080 -500 1160 -500 {lab=VDD}
N 1080 -300 1160 -300 {lab=VSS}
N 1320 -880 1320 -530 {lab=VDD}
N 1320 -470 1320 -330 {lab=S0B}
N 1320 -270 1320 80 {lab=VSS}
N 1260 -500 1260 -300 {lab=S0}
N 1260 -500 1280 -500 {lab=S0}
N 1260 -300 1280 -300 {lab=S0}
N 1320 -500 1400 -500 {lab=VDD}
N 1320 -300 1400 -300 {lab=VSS}
N 1560 -880 1560 -530 {lab=VDD}
N 1560 -470 1560 -360 {lab=S0B}
N 1560 -500 1640 -500 {lab=VDD}
N 1720 -330 1720 -440 {lab=S0}
N 1720 -270 1720 80 {lab=VSS}
N 1720 -300 1800 -300 {lab=VSS}
N 1880 -880 1880 -530 {lab=VDD}
N 1880 -470 1880 -440 {lab=S0}
N 1880 -500 1960 -500 {lab=VDD}
N 1820 -500 1840 -500 {lab=VDD}
N 1820 -560 1820 -500 {lab=VDD}
N 1820 -560 1880 -560 {lab=VDD}
N 2040 -330 2040 -360 {lab=S0B}
N 2040 -270 2040 80 {lab=VSS}
N 2040 -300 2120 -300 {lab=VSS}
N 1980 -300 2000 -300 {lab=VSS}
N 1980 -300 1980 -240 {lab=VSS}
N 1980 -240 2040 -240 {lab=VSS}
N 2440 -880 2440 -830 {lab=VDD}
N 2440 -770 2440 -740 {lab=F1}
N 2440 -740 2440 -710 {lab=F1}
N 2440 -650 2440 -600 {lab=H1}
N 2320 -600 2380 -600 {lab=H1}
N 2380 -600 2560 -600 {lab=H1}
N 2320 -600 2320 -530 {lab=H1}
N 2560 -600 2560 -530 {lab=H1}
N 2320 -470 2320 -330 {lab=S1}
N 2560 -470 2560 -330 {lab=S1B}
N 2320 -270 2320 -200 {lab=T1}
N 2560 -270 2560 -200 {lab=T1}
N 2320 -200 2380 -200 {lab=T1}
N 2380 -200 2560 -200 {lab=T1}
N 2440 -200 2440 -150 {lab=T1}
N 2440 -90 2440 -60 {lab=E1}
N 2440 -60 2440 -30 {lab=E1}
N 2440 30 2440 80 {lab=VSS}
N 2440 -800 2520 -800 {lab=VDD}
N 2440 -680 2520 -680 {lab=VDD}
N 2320 -500 2400 -500 {lab=VDD}
N 2560 -500 2640 -500 {lab=VDD}
N 2320 -300 2400 -300 {lab=VSS}
N 2560 -300 2640 -300 {lab=VSS}
N 2440 -120 2520 -120 {lab=VSS}
N 2440 0 2520 0 {lab=VSS}
N 2260 -500 2280 -500 {lab=S0B}
N 2260 -300 2280 -300 {lab=S0B}
N 2260 -500 2260 -400 {lab=S0B}
N 2260 -400 2260 -300 {lab=S0B}
N 2500 -500 2520 -500 {lab=S0}
N 2500 -300 2520 -300 {lab=S0}
N 2500 -500 2500 -400 {lab=S0}
N 2500 -400 2500 -300 {lab=S0}
N 2320 -440 2660 -440 {lab=S1}
N 2660 -440 2800 -440 {lab=S1}
N 2800 -440 2980 -440 {lab=S1}
N 2980 -440 3440 -440 {lab=S1}
N 3440 -440 3600 -440 {lab=S1}
N 2560 -360 2660 -360 {lab=S1B}
N 2660 -360 2740 -360 {lab=S1B}
N 2740 -360 3040 -360 {lab=S1B}
N 3040 -360 3280 -360 {lab=S1B}
N 3280 -360 3760 -360 {lab=S1B}
N 2800 -880 2800 -530 {lab=VDD}
N 2800 -470 2800 -330 {lab=S1}
N 2800 -270 2800 80 {lab=VSS}
N 2740 -500 2740 -300 {lab=S1B}
N 2740 -500 2760 -500 {lab=S1B}
N 2740 -300 2760 -300 {lab=S1B}
N 2800 -500 2880 -500 {lab=VDD}
N 2800 -300 2880 -300 {lab=VSS}
N 3040 -880 3040 -530 {lab=VDD}
N 3040 -470 3040 -330 {lab=S1B}
N 3040 -270 3040 80 {lab=VSS}
N 2980 -500 2980 -300 {lab=S1}
N 2980 -500 3000 -500 {lab=S1}
N 2980 -300 3000 -300 {lab=S1}
N 3040 -500 3120 -500 {lab=VDD}
N 3040 -300 3120 -300 {lab=VSS}
N 3280 -880 3280 -530 {lab=VDD}
N 3280 -470 3280 -360 {lab=S1B}
N 3280 -500 3360 -500 {lab=VDD}
N 3440 -330 3440 -440 {lab=S1}
N 3440 -270 3440 80 {lab=VSS}
N 3440 -300 3520 -300 {lab=VSS}
N 3600 -880 3600 -530 {lab=VDD}
N 3600 -470 3600 -440 {lab=S1}
N 3600 -500 3680 -500 {lab=VDD}
N 3540 -500 3560 -500 {lab=VDD}
N 3540 -560 3540 -500 {lab=VDD}
N 3540 -560 3600 -560 {lab=VDD}
N 3760 -330 3760 -360 {lab=S1B}
N 3760 -270 3760 80 {lab=VSS}
N 3760 -300 3840 -300 {lab=VSS}
N 3700 -300 3720 -300 {lab=VSS}
N 3700 -300 3700 -240 {lab=VSS}
N 3700 -240 3760 -240 {lab=VSS}
N 720 520 720 570 {lab=VDD}
N 720 630 720 660 {lab=F2}
N 720 660 720 690 {lab=F2}
N 720 750 720 800 {lab=H2}
N 600 800 660 800 {lab=H2}
N 660 800 840 800 {lab=H2}
N 600 800 600 870 {lab=H2}
N 840 800 840 870 {lab=H2}
N 600 930 600 1070 {lab=S2}
N 840 930 840 1070 {lab=S2B}
N 600 1130 600 1200 {lab=T2}
N 840 1130 840 1200 {lab=T2}
N 600 1200 660 1200 {lab=T2}
N 660 1200 840 1200 {lab=T2}
N 720 1200 720 1250 {lab=T2}
N 720 1310 720 1340 {lab=E2}
N 720 1340 720 1370 {lab=E2}
N 720 1430 720 1480 {lab=VSS}
N 720 600 800 600 {lab=VDD}
N 720 720 800 720 {lab=VDD}
N 600 900 680 900 {lab=VDD}
N 840 900 920 900 {lab=VDD}
N 600 1100 680 1100 {lab=VSS}
N 840 1100 920 1100 {lab=VSS}
N 720 1280 800 1280 {lab=VSS}
N 720 1400 800 1400 {lab=VSS}
N 540 900 560 900 {lab=S3}
N 540 1100 560 1100 {lab=S3}
N 540 900 540 1000 {lab=S3}
N 540 1000 540 1100 {lab=S3}
N 780 900 800 900 {lab=S3B}
N 780 1100 800 1100 {lab=S3B}
N 780 900 780 1000 {lab=S3B}
N 780 1000 780 1100 {lab=S3B}
N 600 960 940 960 {lab=S2}
N 940 960 1080 960 {lab=S2}
N 1080 960 1260 960 {lab=S2}
N 1260 960 1720 960 {lab=S2}
N 1720 960 1880 960 {lab=S2}
N 840 1040 940 1040 {lab=S2B}
N 940 1040 1020 1040 {lab=S2B}
N 1020 1040 1320 1040 {lab=S2B}
N 1320 1040 1560 1040 {lab=S2B}
N 1560 1040 2040 1040 {lab=S2B}
N 1080 520 1080 870 {lab=VDD}
N 1080 930 1080 1070 {lab=S2}
N 1080 1130 1080 1480 {lab=VSS}
N 1020 900 1020 1100 {lab=S2B}
N 1020 900 1040 900 {lab=S2B}
N 1020 1100 1040 1100 {lab=S2B}
N 1080 900 1160 900 {lab=VDD}
N 1080 1100 1160 1100 {lab=VSS}
N 1320 520 1320 870 {lab=VDD}
N 1320 930 1320 1070 {lab=S2B}
N 1320 1130 1320 1480 {lab=VSS}
N 1260 900 1260 1100 {lab=S2}
N 1260 900 1280 900 {lab=S2}
N 1260 1100 1280 1100 {lab=S2}
N 1320 900 1400 900 {lab=VDD}
N 1320 1100 1400 1100 {lab=VSS}
N 1560 520 1560 870 {lab=VDD}
N 1560 930 1560 1040 {lab=S2B}
N 1560 900 1640 900 {lab=VDD}
N 1720 1070 1720 960 {lab=S2}
N 1720 1130 1720 1480 {lab=VSS}
N 1720 1100 1800 1100 {lab=VSS}
N 1880 520 1880 870 {lab=VDD}
N 1880 930 1880 960 {lab=S2}
N 1880 900 1960 900 {lab=VDD}
N 1820 900 1840 900 {lab=VDD}
N 1820 840 1820 900 {lab=VDD}
N 1820 840 1880 840 {lab=VDD}
N 2040 1070 2040 1040 {lab=S2B}
N 2040 1130 2040 1480 {lab=VSS}
N 2040 1100 2120 1100 {lab=VSS}
N 1980 1100 2000 1100 {lab=VSS}
N 1980 1100 1980 1160 {lab=VSS}
N 1980 1160 2040 1160 {lab=VSS}
N 2440 520 2440 570 {lab=VDD}
N 2440 630 2440 660 {lab=F3}
N 2440 660 2440 690 {lab=F3}
N 2440 750 2440 800 {lab=H3}
N 2320 800 2380 800 {lab=H3}
N 2380 800 2560 800 {lab=H3}
N 2320 800 2320 870 {lab=H3}
N 2560 800 2560 870 {lab=H3}
N 2320 930 2320 1070 {lab=S3}
N 2560 930 2560 1070 {lab=S3B}
N 2320 1130 2320 1200 {lab=T3}
N 2560 1130 2560 1200 {lab=T3}
N 2320 1200 2380 1200 {lab=T3}
N 2380 1200 2560 1200 {lab=T3}
N 2440 1200 2440 1250 {lab=T3}
N 2440 1310 2440 1340 {lab=E3}
N 2440 1340 2440 1370 {lab=E3}
N 2440 1430 2440 1480 {lab=VSS}
N 2440 600 2520 600 {lab=VDD}
N 2440 720 2520 720 {lab=VDD}
N 2320 900 2400 900 {lab=VDD}
N 2560 900 2640 900 {lab=VDD}
N 2320 1100 2400 1100 {lab=VSS}
N 2560 1100 2640 1100 {lab=VSS}
N 2440 1280 2520 1280 {lab=VSS}
N 2440 1400 2520 1400 {lab=VSS}
N 2260 900 2280 900 {lab=S2B}
N 2260 1100 2280 1100 {lab=S2B}
N 2260 900 2260 1000 {lab=S2B}
N 2260 1000 2260 1100 {lab=S2B}
N 2500 900 2520 900 {lab=S2}
N 2500 1100 2520 1100 {lab=S2}
N 2500 900 2500 1000 {lab=S2}
N 2500 1000 2500 1100 {lab=S2}
N 2320 960 2660 960 {lab=S3}
N 2660 960 2800 960 {lab=S3}
N 2800 960 2980 960 {lab=S3}
N 2980 960 3440 960 {lab=S3}
N 3440 960 3600 960 {lab=S3}
N 2560 1040 2660 1040 {lab=S3B}
N 2660 1040 2740 1040 {lab=S3B}
N 2740 1040 3040 1040 {lab=S3B}
N 3040 1040 3280 1040 {lab=S3B}
N 3280 1040 3760 1040 {lab=S3B}
N 2800 520 2800 870 {lab=VDD}
N 2800 930 2800 1070 {lab=S3}
N 2800 1130 2800 1480 {lab=VSS}
N 2740 900 2740 1100 {lab=S3B}
N 2740 900 2760 900 {lab=S3B}
N 2740 1100 2760 1100 {lab=S3B}
N 2800 900 2880 900 {lab=VDD}
N 2800 1100 2880 1100 {lab=VSS}
N 3040 520 3040 870 {lab=VDD}
N 3040 930 3040 1070 {lab=S3B}
N 3040 1130 3040 1480 {lab=VSS}
N 2980 900 2980 1100 {lab=S3}
N 2980 900 3000 900 {lab=S3}
N 2980 1100 3000 1100 {lab=S3}
N 3040 900 3120 900 {lab=VDD}
N 3040 1100 3120 1100 {lab=VSS}
N 3280 520 3280 870 {lab=VDD}
N 3280 930 3280 1040 {lab=S3B}
N 3280 900 3360 900 {lab=VDD}
N 3440 1070 3440 960 {lab=S3}
N 3440 1130 3440 1480 {lab=VSS}
N 3440 1100 3520 1100 {lab=VSS}
N 3600 520 3600 870 {lab=VDD}
N 3600 930 3600 960 {lab=S3}
N 3600 900 3680 900 {lab=VDD}
N 3540 900 3560 900 {lab=VDD}
N 3540 840 3540 900 {lab=VDD}
N 3540 840 3600 840 {lab=VDD}
N 3760 1070 3760 1040 {lab=S3B}
N 3760 1130 3760 1480 {lab=VSS}
N 3760 1100 3840 1100 {lab=VSS}
N 3700 1100 3720 1100 {lab=VSS}
N 3700 1100 3700 1160 {lab=VSS}
N 3700 1160 3760 1160 {lab=VSS}
N 3600 -440 3920 -440 {lab=S1}
N 3920 -440 3920 -480 {lab=S1}
N 3920 -480 4160 -480 {lab=S1}
N 4160 -480 4320 -480 {lab=S1}
N 4160 -480 4160 -450 {lab=S1}
N 3760 -360 4240 -360 {lab=S1B}
N 4240 -360 4320 -360 {lab=S1B}
N 4240 -360 4240 -330 {lab=S1B}
N 3960 -720 4000 -720 {lab=S0}
N 4000 -720 4320 -720 {lab=S0}
N 4000 -720 4000 -690 {lab=S0}
N 3960 -600 4080 -600 {lab=S0B}
N 4080 -600 4320 -600 {lab=S0B}
N 4080 -600 4080 -570 {lab=S0B}
N 3980 -630 4000 -630 {lab=VSS}
N 4060 -510 4080 -510 {lab=VSS}
N 4140 -390 4160 -390 {lab=VSS}
N 4220 -270 4240 -270 {lab=VSS}
N 3600 960 3920 960 {lab=S3}
N 3920 960 3920 920 {lab=S3}
N 3920 920 4160 920 {lab=S3}
N 4160 920 4320 920 {lab=S3}
N 4160 920 4160 950 {lab=S3}
N 3760 1040 4240 1040 {lab=S3B}
N 4240 1040 4320 1040 {lab=S3B}
N 4240 1040 4240 1070 {lab=S3B}
N 3960 680 4000 680 {lab=S2}
N 4000 680 4320 680 {lab=S2}
N 4000 680 4000 710 {lab=S2}
N 3960 800 4080 800 {lab=S2B}
N 4080 800 4320 800 {lab=S2B}
N 4080 800 4080 830 {lab=S2B}
N 3980 770 4000 770 {lab=VSS}
N 4060 890 4080 890 {lab=VSS}
N 4140 1010 4160 1010 {lab=VSS}
N 4220 1130 4240 1130 {lab=VSS}
C {ipin.sym} 0 -700 0 0 {name=p1 lab=CK_P}
C {ipin.sym} 0 -640 0 0 {name=p2 lab=CK_N}
C {ipin.sym} 0 -400 0 0 {name=p3 lab=EN}
C {opin.sym} 4320 -720 0 0 {name=p4 lab=S0}
C {opin.sym} 4320 -480 0 0 {name=p5 lab=S1}
C {opin.sym} 4320 680 0 0 {name=p6 lab=S2}
C {opin.sym} 4320 920 0 0 {name=p7 lab=S3}
C {opin.sym} 4320 -600 0 0 {name=p8 lab=S0B}
C {opin.sym} 4320 -360 0 0 {name=p9 lab=S1B}
C {opin.sym} 4320 800 0 0 {name=p10 lab=S2B}
C {opin.sym} 4320 1040 0 0 {name=p11 lab=S3B}
C {iopin.sym} 0 -880 2 0 {name=p12 lab=VDD}
C {iopin.sym} 0 80 2 0 {name=p13 lab=VSS}
C {lab_pin.sym} 280 -500 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l3 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 520 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1480 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 340 0 0 {name=l72 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 200 340 0 0 {name=l73 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 340 340 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 100 460 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 460 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 460 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 800 0 0 {name=l78 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 640 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 700 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 800 0 1 {name=l81 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 280 900 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 960 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 -720 0 0 {name=l64 sig_type=std_logic lab=S0}
C {lab_pin.sym} 3960 -600 0 0 {name=l65 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 3980 -630 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 -510 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 -390 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 -270 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 680 0 0 {name=l164 sig_type=std_logic lab=S2}
C {lab_pin.sym} 3960 800 0 0 {name=l165 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 3980 770 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 890 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 1010 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 1130 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -740 0 1 {name=l4 sig_type=std_logic lab=F0}
C {lab_wire.sym} 660 -600 0 0 {name=l5 sig_type=std_logic lab=H0}
C {lab_wire.sym} 660 -200 0 0 {name=l6 sig_type=std_logic lab=T0}
C {lab_pin.sym} 720 -60 0 1 {name=l7 sig_type=std_logic lab=E0}
C {lab_pin.sym} 680 -800 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 -680 0 0 {name=l9 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 680 -120 0 0 {name=l10 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 680 0 0 0 {name=l11 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 800 -800 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -680 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -500 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -500 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -120 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -400 0 0 {name=l20 sig_type=std_logic lab=S3}
C {lab_pin.sym} 780 -400 0 0 {name=l21 sig_type=std_logic lab=S3B}
C {lab_wire.sym} 940 -440 0 0 {name=l22 sig_type=std_logic lab=S0}
C {lab_wire.sym} 940 -360 0 0 {name=l23 sig_type=std_logic lab=S0B}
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
C {lab_pin.sym} 2440 -740 0 1 {name=l34 sig_type=std_logic lab=F1}
C {lab_wire.sym} 2380 -600 0 0 {name=l35 sig_type=std_logic lab=H1}
C {lab_wire.sym} 2380 -200 0 0 {name=l36 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2440 -60 0 1 {name=l37 sig_type=std_logic lab=E1}
C {lab_pin.sym} 2400 -800 0 0 {name=l38 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2400 -680 0 0 {name=l39 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 2400 -120 0 0 {name=l40 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 2400 0 0 0 {name=l41 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 2520 -800 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 -680 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -500 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 -500 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 -300 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -120 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -400 0 0 {name=l50 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 2500 -400 0 0 {name=l51 sig_type=std_logic lab=S0}
C {lab_wire.sym} 2660 -440 0 0 {name=l52 sig_type=std_logic lab=S1}
C {lab_wire.sym} 2660 -360 0 0 {name=l53 sig_type=std_logic lab=S1B}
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
C {lab_pin.sym} 720 660 0 1 {name=l14 sig_type=std_logic lab=F2}
C {lab_wire.sym} 660 800 0 0 {name=l15 sig_type=std_logic lab=H2}
C {lab_wire.sym} 660 1200 0 0 {name=l16 sig_type=std_logic lab=T2}
C {lab_pin.sym} 720 1340 0 1 {name=l17 sig_type=std_logic lab=E2}
C {lab_pin.sym} 680 600 0 0 {name=l18 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 680 720 0 0 {name=l19 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 680 1280 0 0 {name=l110 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 680 1400 0 0 {name=l111 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 800 600 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 720 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 900 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 900 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1100 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1280 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1000 0 0 {name=l120 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 780 1000 0 0 {name=l121 sig_type=std_logic lab=S1}
C {lab_wire.sym} 940 960 0 0 {name=l122 sig_type=std_logic lab=S2}
C {lab_wire.sym} 940 1040 0 0 {name=l123 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 1160 900 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 1100 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 900 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1100 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l128 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1640 900 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 1100 0 0 {name=l130 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1800 1100 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 900 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 1100 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 660 0 1 {name=l134 sig_type=std_logic lab=F3}
C {lab_wire.sym} 2380 800 0 0 {name=l135 sig_type=std_logic lab=H3}
C {lab_wire.sym} 2380 1200 0 0 {name=l136 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2440 1340 0 1 {name=l137 sig_type=std_logic lab=E3}
C {lab_pin.sym} 2400 600 0 0 {name=l138 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2400 720 0 0 {name=l139 sig_type=std_logic lab=CK_P}
C {lab_pin.sym} 2400 1280 0 0 {name=l140 sig_type=std_logic lab=CK_N}
C {lab_pin.sym} 2400 1400 0 0 {name=l141 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 2520 600 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 720 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 900 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 900 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 1100 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2640 1100 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1280 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 1400 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 1000 0 0 {name=l150 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2500 1000 0 0 {name=l151 sig_type=std_logic lab=S2}
C {lab_wire.sym} 2660 960 0 0 {name=l152 sig_type=std_logic lab=S3}
C {lab_wire.sym} 2660 1040 0 0 {name=l153 sig_type=std_logic lab=S3B}
C {lab_pin.sym} 2880 900 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 1100 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 900 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 1100 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 900 0 0 {name=l158 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3360 900 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 1100 0 0 {name=l160 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3520 1100 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 900 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 1100 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -500 0 0 {name=MPE
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 180 -300 0 0 {name=MNE
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MP0_0
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -680 0 0 {name=MP0_1
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -500 0 0 {name=MP0_2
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
C {sky130_fd_pr/pfet_01v8.sym} 820 -500 0 0 {name=MP0_3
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -300 0 0 {name=MN0_2
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -300 0 0 {name=MN0_3
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -120 0 0 {name=MN0_1
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN0_0
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1060 -500 0 0 {name=MP0_4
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MP0_5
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 -300 0 0 {name=MN0_4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MN0_5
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 -500 0 0 {name=MP0_6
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
C {sky130_fd_pr/pfet_01v8.sym} 1860 -500 0 0 {name=MP0_7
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=MN0_6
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 -300 0 0 {name=MN0_7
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -800 0 0 {name=MP1_0
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 -680 0 0 {name=MP1_1
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=MP1_2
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
C {sky130_fd_pr/pfet_01v8.sym} 2540 -500 0 0 {name=MP1_3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MN1_2
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 -300 0 0 {name=MN1_3
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 -120 0 0 {name=MN1_1
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=MN1_0
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 2780 -500 0 0 {name=MP1_4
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
C {sky130_fd_pr/pfet_01v8.sym} 3020 -500 0 0 {name=MP1_5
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
C {sky130_fd_pr/nfet_01v8.sym} 2780 -300 0 0 {name=MN1_4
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
C {sky130_fd_pr/nfet_01v8.sym} 3020 -300 0 0 {name=MN1_5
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 -500 0 0 {name=MP1_6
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 -500 0 0 {name=MP1_7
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
C {sky130_fd_pr/nfet_01v8.sym} 3420 -300 0 0 {name=MN1_6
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
C {sky130_fd_pr/nfet_01v8.sym} 3740 -300 0 0 {name=MN1_7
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
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MP2_0
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=MP2_1
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 580 900 0 0 {name=MP2_2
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
C {sky130_fd_pr/pfet_01v8.sym} 820 900 0 0 {name=MP2_3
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
C {sky130_fd_pr/nfet_01v8.sym} 580 1100 0 0 {name=MN2_2
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 820 1100 0 0 {name=MN2_3
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1280 0 0 {name=MN2_1
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MN2_0
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1060 900 0 0 {name=MP2_4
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
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=MP2_5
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
C {sky130_fd_pr/nfet_01v8.sym} 1060 1100 0 0 {name=MN2_4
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MN2_5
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
C {sky130_fd_pr/pfet_01v8.sym} 1540 900 0 0 {name=MP2_6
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
C {sky130_fd_pr/pfet_01v8.sym} 1860 900 0 0 {name=MP2_7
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MN2_6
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
C {sky130_fd_pr/nfet_01v8.sym} 2020 1100 0 0 {name=MN2_7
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 600 0 0 {name=MP3_0
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 2420 720 0 0 {name=MP3_1
W=48
L=0.15
nf=12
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 900 0 0 {name=MP3_2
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
C {sky130_fd_pr/pfet_01v8.sym} 2540 900 0 0 {name=MP3_3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 1100 0 0 {name=MN3_2
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 1100 0 0 {name=MN3_3
W=6
L=0.15
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 1280 0 0 {name=MN3_1
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 2420 1400 0 0 {name=MN3_0
W=12
L=0.15
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 2780 900 0 0 {name=MP3_4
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
C {sky130_fd_pr/pfet_01v8.sym} 3020 900 0 0 {name=MP3_5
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
C {sky130_fd_pr/nfet_01v8.sym} 2780 1100 0 0 {name=MN3_4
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
C {sky130_fd_pr/nfet_01v8.sym} 3020 1100 0 0 {name=MN3_5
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
C {sky130_fd_pr/pfet_01v8.sym} 3260 900 0 0 {name=MP3_6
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 900 0 0 {name=MP3_7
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
C {sky130_fd_pr/nfet_01v8.sym} 3420 1100 0 0 {name=MN3_6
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
C {sky130_fd_pr/nfet_01v8.sym} 3740 1100 0 0 {name=MN3_7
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
C {sky130_fd_pr/pfet_01v8.sym} 180 700 0 0 {name=MPT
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 900 0 0 {name=MNT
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
C {capa.sym} 100 400 0 0 {name=Cwire_ckp value=35f}
C {capa.sym} 240 400 0 0 {name=Cwire_ckn value=35f}
C {capa.sym} 380 400 0 0 {name=Cwire_enb value=62f}
C {capa.sym} 4000 -660 0 0 {name=Cwire_s0 value=22f}
C {capa.sym} 4080 -540 0 0 {name=Cwire_s0b value=22f}
C {capa.sym} 4160 -420 0 0 {name=Cwire_s1 value=22f}
C {capa.sym} 4240 -300 0 0 {name=Cwire_s1b value=22f}
C {capa.sym} 4000 740 0 0 {name=Cwire_s2 value=22f}
C {capa.sym} 4080 860 0 0 {name=Cwire_s2b value=22f}
C {capa.sym} 4160 980 0 0 {name=Cwire_s3 value=22f}
C {capa.sym} 4240 1100 0 0 {name=Cwire_s3b value=22f}
