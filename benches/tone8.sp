* murquadmix tone8: the eight-path mixer with the wanted tone at LO + 2 MHz, a second fundamental tone at
* LO + 4 MHz and the harmonic tones at 3xLO + 3 MHz and 5xLO + 1 MHz, -40 dBm each
.include ../spice/mixer8.spice
.include harness8.spice

vsup vdd 0 {vdd}

vrf1 src s1 sin(0 {vtone} {flo+2meg})
vrf2 s1 s2 sin(0 {vtone} {flo+4meg} 0 0 90)
vrf3 s2 s3 sin(0 {vtone} {3*flo+3meg} 0 0 180)
vrf4 s3 0 sin(0 {vtone} {5*flo+1meg} 0 0 270)

.save v(src) v(rf) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
.save v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7)
.save v(xdut.vbp)

.control
* 10 ps step bound: at 20 ps the worst mismatch samples read HR3 and HR5 up to 2.3 dB from a refined run
* (design notes, Convergence); the window opens at 0.3 us, and the run goes on to 1.8 us for the second drift window
tran 5p 1.8u 0 10p
write tone8.raw v(src) v(rf) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4) v(xdut.xcore.g5) v(xdut.xcore.g6) v(xdut.xcore.g7) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.b4) v(xdut.b5) v(xdut.b6) v(xdut.b7) v(xdut.vbp)
rusage time
.endc
.end
