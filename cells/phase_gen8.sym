v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 210 -80 210 -80 -10 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=S0 dir=in}
T {S0} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=S1 dir=in}
T {S1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=S2 dir=in}
T {S2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=S3 dir=in}
T {S3} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=S0B dir=in}
T {S0B} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=S1B dir=in}
T {S1B} -75 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=S2B dir=in}
T {S2B} -75 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=S3B dir=in}
T {S3B} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=EN dir=in}
T {EN} -75 164 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=P0 dir=out}
T {P0} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=P1 dir=out}
T {P1} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=P2 dir=out}
T {P2} 75 44 0 1 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=P3 dir=out}
T {P3} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=P4 dir=out}
T {P4} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=P5 dir=out}
T {P5} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=P6 dir=out}
T {P6} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=P7 dir=out}
T {P7} 75 144 0 1 0.2 0.2 {}
L 4 -100 190 -80 190 {}
B 5 -102.5 187.5 -97.5 192.5 {name=VDD dir=inout}
T {VDD} -75 184 0 0 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=VSS dir=inout}
T {VSS} 75 184 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {hcenter=true}
