* three fingers of one switch, written both ways round, and two of an inverter NMOS
.subckt core RF G B VDD VSS
X0 RF G B VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X1 B G RF VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.495 ps=3.33 w=3 l=0.15
X2 RF G B VSS sky130_fd_pr__nfet_01v8 ad=0.495 pd=3.33 as=0.93 ps=6.62 w=3 l=0.15
X3 G VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.4 as=0.9 ps=6.6 w=3 l=0.15
X4 VSS VDD G VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.6 as=0.5 ps=3.4 w=3 l=0.15
X5 B VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 B RF 1.2e-14
.ends
