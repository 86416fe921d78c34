* murquadmix twotone: LO + 2 MHz and LO + 3 MHz at -30 dBm each, in-band IIP3
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

* -30 dBm available from 50 ohm is 20 mV peak open-circuit a tone
vrf1 src s1 sin(0 20m {flo+2meg})
vrf2 s1 0 sin(0 20m {flo+3meg})

.save v(src) v(ip) v(in) v(qp) v(qn)

* buffer input devices: gates, and thresholds for the saturation margin (drains are the outputs)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
.save @m.xdut.xbufi.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufi.xm2.msky130_fd_pr__pfet_01v8[vth]
.save @m.xdut.xbufq.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm2.msky130_fd_pr__pfet_01v8[vth]

.control
* the floor must sit 20 dB under IM3 products 42 dB to 55 dB below the tones; at reltol = 1e-3 the
* solver's error on the 18 mV capacitor nodes alone reaches about -60 dBc
option reltol=1e-4
* trtol = 1: at the default the floor moved by 8 dB to 15 dB when refined (design notes, Convergence)
option trtol=1
tran 5p 1.3u 0 20p
write twotone.raw v(src) v(ip) v(in) v(qp) v(qn) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) @m.xdut.xbufi.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufi.xm2.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm2.msky130_fd_pr__pfet_01v8[vth]
rusage time
.endc
.end
