* murquadmix startup: 10 us supply ramp, then enable low and high again, clock held static
.include ../spice/mixer.spice

* bench supply through a bond wire (1 nH, 0.1 ohm) to the VDD pin
vsup supply 0 pwl(0 0 10u {vdd})
lbond supply bond 1n
rbond bond vdd 0.1

* enable follows the supply, drops at 25 us and returns at 30 us
ven en_open 0 pwl(0 0 10u {vdd} 25u {vdd} 25.01u 0 30u 0 30.01u {vdd})
ren en_open en 1k

* The LO edges that EN starts last about 30 ps and fall within tens of ns of 30 us. This unconnected pulse
* train puts a breakpoint every tbound from 29.995 us to 30.045 us, so the solver can't step over them there
* and keeps its 20 ns bound everywhere else.
.param tbound=20p
vbound bound 0 pulse(0 1 29.995u {tbound} {tbound} {tbound} {4*tbound} {floor(50n/(4*tbound)+0.5)})
rbound bound 0 1meg

* clock parked with CK_P low
vckp ckp_open 0 0
vckn ckn_open 0 pwl(0 0 10u {vdd})
rckp ckp_open ck_p 50
rckn ckn_open ck_n 50

vrf src 0 0
rsrc src rf 50

xdut vdd 0 en ck_p ck_n rf ip in qp qn mixer

cip ip 0 1p
cin in 0 1p
cqp qp 0 1p
cqn qn 0 1p

.save v(supply) v(vdd) v(en) i(vsup) v(ip) v(in) v(qp) v(qn)

* The trapezoidal rule at the default trtol leaves the bond wire's current alternating from step to step over
* the 20 ns steps of the supply ramp, which moved settle_us by up to 0.1 us at slow_cold. At trtol = 1 it agrees
* within 0.001 us with a run bounded at 2 ns, for no more CPU time.
.option trtol=1

.control
tran 1n 45u 0 20n
write startup.raw v(supply) v(vdd) v(en) i(vsup) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
