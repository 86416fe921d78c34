* murquadmix response: twelve tones at LO + 1 MHz to LO + 12 MHz, -40 dBm each
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}
.include multitone.spice

.save v(src) v(rf) v(ip) v(in) v(qp) v(qn)

.control
* the tone bench's step bound and window (design notes, Convergence)
tran 5p 1.3u 0 10p
write response.raw v(src) v(rf) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
