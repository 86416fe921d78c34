* murquadmix psrr: RF at rest, 10 mV of ripple on VDD at 1 MHz to 5 MHz
.include ../spice/mixer.spice
.include harness.spice

* one ripple source a frequency in series with the supply, schroeder phases
.param ripple=10m
vsup vdd r1 {vdd}
vrip1 r1 r2 sin(0 {ripple} 1meg 0 0 0)
vrip2 r2 r3 sin(0 {ripple} 2meg 0 0 288)
vrip3 r3 r4 sin(0 {ripple} 3meg 0 0 144)
vrip4 r4 r5 sin(0 {ripple} 4meg 0 0 288)
vrip5 r5 0 sin(0 {ripple} 5meg 0 0 0)

vrf src 0 0

.save v(vdd) v(ip) v(in) v(qp) v(qn)

.control
option reltol=1e-4
* the tone bench's step bound and window (design notes, Convergence)
tran 5p 1.3u 0 10p
write psrr.raw v(vdd) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
