* murquadmix twotone8: the eight-path mixer with LO + 2 MHz and LO + 3 MHz at -30 dBm each, in-band IIP3
.include ../spice/mixer8.spice
.include harness8.spice

vsup vdd 0 {vdd}

* -30 dBm available from 50 ohm is 20 mV peak open-circuit a tone
vrf1 src s1 sin(0 20m {flo+2meg})
vrf2 s1 0 sin(0 20m {flo+3meg})

.save v(src) v(ip) v(in) v(qp) v(qn)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)

.control
* as in the four-path bench, the floor must sit 20 dB under the IM3 products, which reltol = 1e-3 does not give
option reltol=1e-4
* trtol = 1, as in the four-path bench (design notes, Convergence)
option trtol=1
tran 5p 1.3u 0 20p
write twotone8.raw v(src) v(ip) v(in) v(qp) v(qn) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
rusage time
.endc
.end
