* murquadmix lo_leakage: RF source at rest, LO harmonics at the RF pin into the 50 ohm source
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

vrf src 0 0

.save v(rf) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)

.control
* 3.46 GHz at the eighth harmonic, so the step is held to 10 ps
tran 5p 0.6u 0 10p
write lo_leakage.raw v(rf) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
rusage time
.endc
.end
