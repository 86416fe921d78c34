* murquadmix divider_toggle: the divider alone, clock stepped from 863.84 MHz to 3.5 times that

.param fclk=863.84meg
.param tck={1/fclk}
.param tedge=50p
.param tstop={2.2n+40*tck}

vsup vdd 0 {vdd}

* complementary clock from 50 ohm with real edges
vckp ckp_open 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tck-tedge} {tck})
vckn ckn_open 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5*tck-tedge} {tck})
rckp ckp_open ck_p 50
rckn ckn_open ck_n 50

ven en_open 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_open en 1k

xdut ck_p ck_n en i ib q qb vdd 0 divider

* load: schematic copies of the four NOR3 gates of phase_gen, enabled, each NOR output on a 20 fF route; lighter than
* the drawn phase_gen with its four lo_driver in the mixer (LO chain notes, Drawn cells)
.subckt nor3 a b c y vdd vss
xmp0 n1 c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp1 n2 b n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp2 y a n2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn0 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cy y vss 20f
.ends nor3
xp0 ib q 0 p0 vdd 0 nor3
xp1 qb ib 0 p1 vdd 0 nor3
xp2 i qb 0 p2 vdd 0 nor3
xp3 q i 0 p3 vdd 0 nor3

* route from each output to its two NOR inputs
ci i 0 10f
cib ib 0 10f
cq q 0 10f
cqb qb 0 10f

.save v(ck_p) v(i) v(ib) v(q) v(qb)

.control
let ratio = 1.0
let run = 0
while ratio < 3.55
    let f = 863.84e6*ratio
    alterparam fclk = $&f
    reset
    let stop = 2.2e-9 + 40/f
    tran 2p $&stop 0 5p
    write toggle_{$&run}.raw v(ck_p) v(i) v(ib) v(q) v(qb)
    let ratio = ratio + 0.1
    let run = run + 1
end
rusage time
.endc
.end
