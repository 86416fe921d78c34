* murquadmix tone: 433.92 MHz at -40 dBm available, read at 2 MHz on I + jQ
.include ../spice/mixer.spice
.include harness.spice

* -40 dBm available from 50 ohm is 6.3246 mV peak open-circuit
vrf src 0 sin(0 6.3246m 433.92meg)

.save v(src) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)

.control
tran 5p 1.5u 0 20p
write tone.raw v(src) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
rusage time
.endc
.end
