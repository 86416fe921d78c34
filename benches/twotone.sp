* murquadmix twotone: LO + 2 MHz and LO + 3 MHz at -30 dBm each, in-band IIP3
.include ../spice/mixer.spice
.include harness.spice

* -30 dBm available from 50 ohm is 20 mV peak open-circuit a tone
vrf1 src s1 sin(0 20m {flo+2meg})
vrf2 s1 0 sin(0 20m {flo+3meg})

.save v(src) v(ip) v(in) v(qp) v(qn)

.control
tran 5p 1.5u 0 20p
write twotone.raw v(src) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
