* running mixer: supply, 2xLO clock, enable and output loads

.param flo=431.92meg
.param tck={0.5/flo}
.param tedge=50p

vsup vdd 0 {vdd}

* complementary clock from 50 ohm with real edges, exactly 50% duty
vckp ckp_open 0 pulse(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
vckn ckn_open 0 pulse({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
rckp ckp_open ck_p 50
rckn ckn_open ck_n 50

* enable rises once the clock runs, so the latches leave reset in a defined state
ven en_open 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_open en 1k

* rf source impedance
rsrc src rf 50

xdut vdd 0 en ck_p ck_n rf ip in qp qn mixer

cip ip 0 1p
cin in 0 1p
cqp qp 0 1p
cqn qn 0 1p
