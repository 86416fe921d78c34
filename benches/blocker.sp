* murquadmix blocker: wanted tone at LO + 2 MHz, -40 dBm, beside a blocker above the LO
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

* blocker offset from the LO, and its available power
.param fblk=20e6
.param pblk_dbm=-30
vrf src s1 sin(0 {vtone} {flo+2meg})
vblk s1 0 sin(0 {sqrt(0.4*pow(10, pblk_dbm/10))} {flo+fblk})

.save v(src) v(rf) v(ip) v(in) v(qp) v(qn)

.control
* the tone bench's step bound and window (design notes, Convergence)
tran 5p 1.3u 0 10p
write blocker.raw v(src) v(rf) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
