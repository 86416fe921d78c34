* murquadmix divider4_toggle: divider4 alone, clock stepped from 1727.68 MHz to twice that

.param fclk=1727.68meg
.param tck={1/fclk}
.param tedge=50p
.param tstop={2.2n+80*tck}

vsup vdd 0 {vdd}

* complementary clock from 50 ohm with real edges
vckp ckp_open 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5*tck-tedge} {tck})
vckn ckn_open 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5*tck-tedge} {tck})
rckp ckp_open ck_p 50
rckn ckn_open ck_n 50

ven en_open 0 pwl(0 0 2n 0 2.2n {vdd})
ren en_open en 1k

xdut ck_p ck_n en s0 s1 s2 s3 s0b s1b s2b s3b vdd 0 divider4

* next stage: phase_gen8 enabled, each phase on its route and its driver's input, and the route from each
* divider output to its two NOR inputs
xload s0 s1 s2 s3 s0b s1b s2b s3b vdd p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 phase_gen8
cp0 p0 0 25f
cp1 p1 0 25f
cp2 p2 0 25f
cp3 p3 0 25f
cp4 p4 0 25f
cp5 p5 0 25f
cp6 p6 0 25f
cp7 p7 0 25f
cs0 s0 0 10f
cs1 s1 0 10f
cs2 s2 0 10f
cs3 s3 0 10f
cs0b s0b 0 10f
cs1b s1b 0 10f
cs2b s2b 0 10f
cs3b s3b 0 10f

.save v(ck_p) v(s0) v(s1) v(s2) v(s3) v(s0b) v(s1b) v(s2b) v(s3b)

.control
let ratio = 1.0
let run = 0
while ratio < 2.05
    let f = 1727.68e6*ratio
    alterparam fclk = $&f
    reset
    let stop = 2.2e-9 + 80/f
    tran 2p $&stop 0 5p
    write toggle_{$&run}.raw v(ck_p) v(s0) v(s1) v(s2) v(s3) v(s0b) v(s1b) v(s2b) v(s3b)
    let ratio = ratio + 0.1
    let run = run + 1
end
rusage time
.endc
.end
