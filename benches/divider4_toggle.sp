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

* next stage: the eight NOR3 gates of phase_gen8, enabled, each output on a 20 fF route
.subckt nor3 a b c y vdd vss
xmp0 n1 c vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp1 n2 b n1 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmp2 y a n2 vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmn0 y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 y b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 y c vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cy y vss 20f
.ends nor3

* phase k starts as S(k) rises (its complement falls) and ends as S(k+1) rises, S4..S7 being S0B..S3B
xp0 s0b s1 0 p0 vdd 0 nor3
xp1 s1b s2 0 p1 vdd 0 nor3
xp2 s2b s3 0 p2 vdd 0 nor3
xp3 s3b s0b 0 p3 vdd 0 nor3
xp4 s0 s1b 0 p4 vdd 0 nor3
xp5 s1 s2b 0 p5 vdd 0 nor3
xp6 s2 s3b 0 p6 vdd 0 nor3
xp7 s3 s0 0 p7 vdd 0 nor3

* route from each output to its two NOR inputs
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
.endc
.end
