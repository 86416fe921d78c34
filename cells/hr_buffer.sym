v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 250 -80 250 -80 -10 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP1 dir=in}
T {INP1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN1 dir=in}
T {INN1} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=INP2 dir=in}
T {INP2} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=INN2 dir=in}
T {INN2} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=INP3 dir=in}
T {INP3} -75 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=INN3 dir=in}
T {INN3} -75 104 0 0 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTP dir=out}
T {OUTP} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=OUTN dir=out}
T {OUTN} 75 24 0 1 0.2 0.2 {}
L 4 -100 150 -80 150 {}
B 5 -102.5 147.5 -97.5 152.5 {name=VBP dir=in}
T {VBP} -75 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=EN dir=in}
T {EN} -75 164 0 0 0.2 0.2 {}
L 4 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=VDD dir=inout}
T {VDD} -75 204 0 0 0.2 0.2 {}
L 4 -100 230 -80 230 {}
B 5 -102.5 227.5 -97.5 232.5 {name=VSS dir=inout}
T {VSS} -75 224 0 0 0.2 0.2 {}
T {5 : 7 : 5} 0 120 0 0 0.3 0.3 {hcenter=true}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -50 0 0 0.2 0.2 {hcenter=true}
