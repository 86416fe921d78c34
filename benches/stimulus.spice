* clock, enable, RF source impedance and output loads of a running mixer

.param flo=431.92meg
* clock_per_lo clock periods to one LO period, written so that the four-path clock is 0.5/flo exactly
.param tck={0.5/flo*2/clock_per_lo}
.param tedge=50p

* share of the clock period with CK_P high
.param duty=0.5

* available power of each RF tone from 50 ohm, and its open-circuit peak
.param pin_dbm=-40
.param vtone={sqrt(0.4*pow(10,pin_dbm/10))}

* complementary clock from 50 ohm with real edges
vckp ckp_open 0 pulse(0 {vdd} 0 {tedge} {tedge} {duty*tck-tedge} {tck})
vckn ckn_open 0 pulse({vdd} 0 0 {tedge} {tedge} {duty*tck-tedge} {tck})
rckp ckp_open ck_p 50
rckn ckn_open ck_n 50

* enable rises once the clock runs, so the latches leave reset in a defined state
ven en_open 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_open en 1k

* rf source impedance
rsrc src rf 50

* output loads
cip ip 0 1p
cin in 0 1p
cqp qp 0 1p
cqn qn 0 1p
