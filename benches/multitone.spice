* twelve tones at LO + 1 MHz to LO + 12 MHz, vtone open-circuit each, between src and ground
* schroeder phases, -180 k (k - 1) / 12 degrees, keep the crest factor near that of two tones
vrf1 src s1 sin(0 {vtone} {flo+1meg} 0 0 0)
vrf2 s1 s2 sin(0 {vtone} {flo+2meg} 0 0 330)
vrf3 s2 s3 sin(0 {vtone} {flo+3meg} 0 0 270)
vrf4 s3 s4 sin(0 {vtone} {flo+4meg} 0 0 180)
vrf5 s4 s5 sin(0 {vtone} {flo+5meg} 0 0 60)
vrf6 s5 s6 sin(0 {vtone} {flo+6meg} 0 0 270)
vrf7 s6 s7 sin(0 {vtone} {flo+7meg} 0 0 90)
vrf8 s7 s8 sin(0 {vtone} {flo+8meg} 0 0 240)
vrf9 s8 s9 sin(0 {vtone} {flo+9meg} 0 0 0)
vrf10 s9 s10 sin(0 {vtone} {flo+10meg} 0 0 90)
vrf11 s10 s11 sin(0 {vtone} {flo+11meg} 0 0 150)
vrf12 s11 0 sin(0 {vtone} {flo+12meg} 0 0 180)
