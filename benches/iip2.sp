* murquadmix iip2: LO + 2 MHz and LO + 2.5 MHz at -30 dBm each, IM2 at 0.5 MHz and output offsets
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

.param pin_dbm=-30
vrf1 src s1 sin(0 {vtone} {flo+2meg})
vrf2 s1 0 sin(0 {vtone} {flo+2.5meg})

.save v(src) v(ip) v(in) v(qp) v(qn)

.control
* the 2 us window gives 0.5 MHz bins; the difference product lies 70 dB to 90 dB under the tones, so the
* solver's tolerance is that of the two-tone bench
option reltol=1e-4
tran 5p 2.5u 0 20p
write iip2.raw v(src) v(ip) v(in) v(qp) v(qn)
rusage time
.endc
.end
