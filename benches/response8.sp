* murquadmix response8: the eight-path mixer with twelve tones at LO + 1 MHz to LO + 12 MHz, -40 dBm each
.include ../spice/mixer8.spice
.include harness8.spice

vsup vdd 0 {vdd}
.include multitone.spice

.save v(src) v(rf) v(ip) v(in) v(qp) v(qn)

.control
* 5 ps step bound: at 10 ps the bandwidth at slow_hot read 17 kHz above the refined runs (design notes, Convergence)
tran 5p 1.3u 0 5p
write response8.raw v(src) v(rf) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
