* murquadmix tone: 433.92 MHz at -40 dBm available, read at 2 MHz on I + jQ
.include ../spice/mixer.spice
.include harness.spice

vsup vdd 0 {vdd}

.param frf=433.92meg
vrf src 0 sin(0 {vtone} {frf})

.save v(src) v(rf) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup)
.save v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3)

* buffer input devices: gates, and thresholds for the saturation margin (drains are the outputs)
.save v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3)
.save @m.xdut.xbufi.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufi.xm2.msky130_fd_pr__pfet_01v8[vth]
.save @m.xdut.xbufq.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm2.msky130_fd_pr__pfet_01v8[vth]

* bias: gate line, reference and the two tail currents
.save v(xdut.vbp) @m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbufi.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbufq.xm3.msky130_fd_pr__pfet_01v8[id]

.control
* 10 ps step bound: at 20 ps the worst mismatch samples read 2 dB to 3 dB of image rejection away from a refined
* run (design notes, Convergence); the window opens at 0.3 us, once the slowest corner has settled
tran 5p 1.3u 0 10p
write tone.raw v(src) v(rf) v(ip) v(in) v(qp) v(qn) v(vdd) i(vsup) v(xdut.xcore.g0) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.b0) v(xdut.b1) v(xdut.b2) v(xdut.b3) @m.xdut.xbufi.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufi.xm2.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm1.msky130_fd_pr__pfet_01v8[vth] @m.xdut.xbufq.xm2.msky130_fd_pr__pfet_01v8[vth] v(xdut.vbp) @m.xdut.xbias.xm1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbufi.xm3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbufq.xm3.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc
.end
