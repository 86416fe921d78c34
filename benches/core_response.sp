* murquadmix core_response: switch core alone, bench phases, twelve tones
.param flo=431.92meg
.param tlo={1/flo}
.param tedge=50p
.param tgap=60p

vsup vdd 0 {vdd}

* active-low 25% phases with a small gap, through the output resistance of a driver chain
vl0 l0_open 0 pulse({vdd} 0 {0*tlo/4} {tedge} {tedge} {tlo/4-tedge-tgap} {tlo})
vl1 l1_open 0 pulse({vdd} 0 {1*tlo/4} {tedge} {tedge} {tlo/4-tedge-tgap} {tlo})
vl2 l2_open 0 pulse({vdd} 0 {2*tlo/4} {tedge} {tedge} {tlo/4-tedge-tgap} {tlo})
vl3 l3_open 0 pulse({vdd} 0 {3*tlo/4} {tedge} {tedge} {tlo/4-tedge-tgap} {tlo})
rl0 l0_open l0b 200
rl1 l1_open l1b 200
rl2 l2_open l2b 200
rl3 l3_open l3b 200

* -40 dBm available a tone
.param vtone=6.3246m
.include multitone.spice
rsrc src rf 50

* B0 and B2 make I, B3 and B1 make Q
xdut rf l0b l1b l2b l3b ip qn in qp vdd 0 switch_core

* gate capacitance of the buffer input devices (1.3 pF to 1.5 pF over the corners)
cip ip 0 1.4p
cin in 0 1.4p
cqp qp 0 1.4p
cqn qn 0 1.4p

.save v(src) v(ip) v(in) v(qp) v(qn)

.control
tran 5p 1.5u 0 20p
write core_response.raw v(src) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
