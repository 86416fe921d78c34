* murquadmix driver_edge: lo_driver alone, driving its route and the switch core's last inverter

.param flo=431.92meg
.param tlo={1/flo}
.param tedge=100p

vsup vdd 0 {vdd}

* a 25% phase with the NOR's slow rise
va a 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4-tedge} {tlo})

xdut a y vdd 0 lo_driver

* route to the core, the core's own input wire, and its last inverter into the 48 um switch gate
cwire y 0 30f
cinput y 0 6f
xmp g y vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=18 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xmn g y 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xms rf g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=48 nf=16 ad=6.96 as=7.83 pd=52.64 ps=59.22
rrf rf 0 50

.save v(vdd) v(a) v(y) v(g)

.control
tran 1p 20n 0 2p
write driver_edge.raw v(vdd) v(a) v(y) v(g)
rusage time
.endc
.end
