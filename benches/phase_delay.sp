* murquadmix phase_delay: phase_gen alone, driven by ideal quadrature and loaded by the drivers' first stage

.param flo=431.92meg
.param tlo={1/flo}
.param tedge=60p

vsup vdd 0 {vdd}

* divider outputs: I high for the first half period, Q a quarter period later; each edge is centred on its
* instant, and 1 kohm stands for the divider's output resistance
vi i_open 0 pulse(0 {vdd} {-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vib ib_open 0 pulse({vdd} 0 {-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vq q_open 0 pulse(0 {vdd} {tlo/4-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vqb qb_open 0 pulse({vdd} 0 {tlo/4-tedge/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
ri i_open i 1k
rib ib_open ib 1k
rq q_open q 1k
rqb qb_open qb 1k

ven en 0 {vdd}

xdut i ib q qb en p0 p1 p2 p3 vdd 0 phase_gen

* next stage: the first inverter of each driver, behind a 20 fF route
.subckt driver_input a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
ca a vss 20f
cy y vss 5f
.ends driver_input
xd0 p0 x0 vdd 0 driver_input
xd1 p1 x1 vdd 0 driver_input
xd2 p2 x2 vdd 0 driver_input
xd3 p3 x3 vdd 0 driver_input

.save v(vdd) v(i_open) v(ib_open) v(q_open) v(qb_open) v(i) v(ib) v(q) v(qb) v(p0) v(p1) v(p2) v(p3)

.control
tran 1p 40n 0 2p
write phase_delay.raw v(vdd) v(i_open) v(ib_open) v(q_open) v(qb_open) v(i) v(ib) v(q) v(qb) v(p0) v(p1) v(p2) v(p3)
rusage time
.endc
.end
