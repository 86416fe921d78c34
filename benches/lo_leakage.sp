* murquadmix lo_leakage: RF source at rest, LO harmonics at the RF pin into the 50 ohm source
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

vrf src 0 0

.save v(rf) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)

.control
* 5 ps step bound: at 10 ps the mismatch lines at LO to 3xLO read up to 3 dB from a 2.5 ps run (design notes,
* Convergence)
tran 5p 0.6u 0 5p
write lo_leakage.raw v(rf) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)
rusage time
.endc
.end
