# IF buffer and bias cell

## IF buffer

The IF buffer (cell if_buffer) is a source-degenerated pfet_01v8 differential pair with res_high_po loads to VSS and no feedback. Its gates are the baseband capacitors, whose DC level is VSS, so the pair's sources sit near |Vtp| above ground. The pair's n-well is tied to VDD, which raises |Vtp| by the body effect and keeps the drains well below V_G + |Vtp|. A pfet tail from VDD mirrors the bias cell's reference through VBP. INP drives the device whose drain is OUTN, so OUTP rises when INP rises.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | baseband capacitors, DC level VSS |
| OUTP, OUTN | output | differential output, 1 pF load each in the testbenches |
| VBP | input | tail gate from the bias cell |
| EN | input | active high, the tail gate is pulled to VDD while EN is low |
| VDD, VSS | supply | |

| Instance | Device | Size | Reason |
|---|---|---|---|
| XM1, XM2 | pfet_01v8 | W = 900 µm (180 fingers of 5 µm), L = 0.35 µm | g_m near 8 mS at 0.52 mA in moderate inversion, |Vth| near 1.0 V at fast_hot, r_o near 8 kohm |
| XM3 | pfet_01v8 | W = 450 µm (90 fingers), L = 0.5 µm | tail, 22.5 times XM16 of the bias cell, moderate inversion at about 1.1 µA per square |
| XM4 | pfet_01v8 | W = 1 µm, L = 0.15 µm | pulls VBP to VDD while EN is low |
| XRL1A[1:0], XRL1B[1:0], XRL2A[1:0], XRL2B[1:0] | res_high_po | W = 2.85 µm, L = 4.9 µm | R_L of each side, two pairs of units in series, 0.70 kohm at tt |
| XRS1[11:0], XRS2[11:0] | res_high_po | 12 units in parallel per side | R_S = R_L / 12 = 58 ohm |

The gain is g_m·R_L / (1 + (g_m + g_mb)·R_S). Because the n-well is at VDD, the body transconductance (about a quarter of g_m) adds to the degeneration, so R_S is a twelfth of R_L rather than the ninth that the Architecture's formula (Blocks) gives without g_mb. The loop factor 1 + (g_m + g_mb)·R_S is then about 1.6, as the Architecture intends. Every resistor is a copy of the same unit, and R_B in the bias cell is two units in series, so the gain is a ratio of resistors once the bias holds g_m·R_B constant. The input capacitance is 1.3 pF to 1.5 pF per gate, about 2% of the 66 pF baseband capacitor. Estimated wire loads (Cwire_*) are 20 fF on each output, 40 fF on the tail node and 30 fF on VBP.

## Bias cell

The bias cell (cell bias) is a pfet beta multiplier. The reference XM1 is diode connected at VBR, and XM2 is four times wider with R_B in its source. An nfet_01v8 mirror (XM5, XM6, L = 1 µm) forces equal currents in the two branches, so g_m of XM1 is set by R_B alone. XM1 is made of the buffer pair's own 5 µm fingers at L = 0.35 µm, at the pair's W/L divided by 11.25 and at its current per finger, so the pair's g_m tracks 1/R_B. A third NMOS (XM15) copies the loop current into the diode XM16, whose gate is VBP, and each buffer tail is 22.5 times XM16. The tails and XM16 run at about 1.1 µA per square, in moderate inversion, so VBP carries about 4 pF of gate.

| Port | Direction | Description |
|---|---|---|
| EN | input | active high, VBP is at VDD and no current flows while EN is low |
| VBP | output | gate voltage for the two buffer tails |
| VDD, VSS | supply | |

| Instance | Device | Size | Function |
|---|---|---|---|
| XM1 | pfet_01v8 | W = 80 µm (16 fingers), L = 0.35 µm | reference, diode connected at VBR |
| XM2 | pfet_01v8 | W = 320 µm (64 fingers), L = 0.35 µm | K = 4 |
| XM15 | nfet_01v8 | W = 10 µm, L = 1 µm | copy of the loop current for the tail reference |
| XM16 | pfet_01v8 | W = 20 µm (4 fingers), L = 0.5 µm | tail reference, diode connected at VBP |
| XRB1, XRB2 | res_high_po | W = 2.85 µm, L = 4.9 µm | R_B, two load units in series (1.40 kohm at tt) |
| XM5, XM6 | nfet_01v8 | W = 10 µm, L = 1 µm | current mirror, XM6 diode connected at VN |
| XM10, XM11 | pfet_01v8, nfet_01v8 | minimum | EN inverter (ENB) |
| XM12, XM13 | pfet_01v8, nfet_01v8 | W = 1 µm, L = 0.15 µm | hold VBR at VDD and VN at VSS while EN is low |
| XM8 | pfet_01v8 | W = 0.42 µm, L = 8 µm | start-up, weak pull-up of XS while EN is high |
| XM9 | nfet_01v8 | W = 4 µm, L = 1 µm | start-up, pulls XS low once VN is up |
| XM14 | nfet_01v8 | W = 0.5 µm, L = 0.15 µm | start-up, holds XS low while EN is low |
| XM7 | nfet_01v8 | W = 0.5 µm, L = 1 µm | start-up injector, weak, pulls VBR down while XS is high |

While EN is low, XM12 and XM13 hold the loop in its zero-current state and XM14 holds XS low. When EN rises (or VDD ramps up with EN tied to it), XM8 lifts XS, XM7 pulls VBR down, both branches conduct, VN rises and XM9 pulls XS back to about 10 mV, which turns XM7 off. The start-up therefore fires at every rising edge of EN and not only on the supply ramp. The injector is far weaker than the loop, so it only starts the loop and the loop settles with no overshoot. While EN is low the buffers' XM4 hold VBP at VDD. With XM7 removed, the present cell stays at zero current after EN rises at all five corners (scratch runs of the startup bench), so removing the start-up path is a real fault. The supply ramp alone started it at tt, slow_hot and fast_hot.

## Headroom study

The threshold of the input device was read from the operating point with the gate at 0 V, the drain at 0.35 V, the n-well at VDD and 0.57 µA per µm of width forced into the source (the pair's current density at tt). The deck (headroom.sp) was a scratch testbench and is not part of the project.

| Device | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| pfet_01v8, L = 0.35 µm, \|Vth\| (V) | 1.111 | 1.184 | 0.969 | 1.211 | 1.003 |
| pfet_01v8_hvt, L = 0.35 µm, \|Vth\| (V) | 1.180 | 1.258 | 1.050 | 1.268 | 1.062 |
| pfet_01v8, L = 0.15 µm, \|Vth\| (V) | 0.877 | 1.027 | 0.783 | 0.916 | 0.656 |
| Source voltage, pfet_01v8, L = 0.35 µm (V) | 1.125 | 1.212 | 0.971 | 1.232 | 0.996 |
| Source voltage, pfet_01v8_hvt, L = 0.35 µm (V) | 1.198 | 1.283 | 1.068 | 1.286 | 1.069 |

The drain rule of the Architecture (Budgets, Headroom) is V_D + peak drain swing + peak gate swing ≤ |Vtp| - 0.1 V. At the two-tone level each gate swings ±36 mV and each drain ±0.13 V, so the rule asks for a resting margin V_G + |Vth| - V_D of at least 0.27 V. With pfet_01v8 at L = 0.35 µm the drain sits at 0.466 V at fast_hot and 0.431 V at slow_hot, so the rule holds with 0.27 V to spare at both. At L = 0.15 µm the same device would miss it by about 0.08 V at fast_hot, which is why the pair is not minimum length. The tail keeps V_SD = 0.40 V at slow_cold with pfet_01v8. The hvt device would add about 0.07 V to the source and take that from the tail, and it is not needed, so the pair is pfet_01v8.

## Verification

The figures in this section are those of the first cut (tails 5175 µm by 1 µm, XM1 230 µm by 1 µm, a 4 µm by 0.5 µm injector and single-unit loads). The present cell's figures are in the design notes and the README.

Each figure below is from a scratch testbench, run with `signoff sim` on the schematic netlists at each corner. The decks are not part of the project. Deck dc.sp holds the bias cell and two buffers (I and Q) with all inputs at 0 V DC and 1 pF on every output, and runs .op, .ac and .noise (default sparse solver). Deck startup.sp ramps VDD from 0 V over 10 µs with EN tied to it, takes EN low at 40 µs and high again at 60 µs, and runs to 80 µs. Deck nostart.sp repeats startup.sp with XM7 removed from a copy of the bias netlist.

| Figure | Deck | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Reference current (µA) | dc | 46.4 | 31.6 | 46.3 | 45.3 | 65.3 |
| Bias cell current (µA) | dc | 94 | 65 | 94 | 93 | 132 |
| Current per buffer (mA) | dc | 1.03 | 0.69 | 1.03 | 1.01 | 1.47 |
| VDD current, EN high (mA) | dc | 2.16 | 1.45 | 2.16 | 2.11 | 3.07 |
| VDD current, EN low (nA) | startup | 6.0 | 5.7 | 14.3 | 4.8 | 13.4 |
| g_m of XM1 (mS) | dc | 8.25 | 7.05 | 6.64 | 9.98 | 9.16 |
| g_m·R_S | dc | 0.48 | 0.46 | 0.46 | 0.49 | 0.48 |
| Drain voltage (V) | dc | 0.362 | 0.268 | 0.431 | 0.296 | 0.466 |
| Tail V_SD (V) | dc | 0.644 | 0.404 | 0.612 | 0.725 | 0.920 |
| \|Vth\| of XM1 (V) | dc | 1.111 | 1.187 | 0.969 | 1.210 | 0.999 |
| Margin V_G + \|Vth\| - V_D at rest (V) | dc | 0.749 | 0.919 | 0.539 | 0.914 | 0.533 |
| Differential gain at 2 MHz (dB) | dc | 10.75 | 10.51 | 10.37 | 10.92 | 10.59 |
| Output pole (MHz) | dc | 189 | 168 | 157 | 230 | 215 |
| Input noise at 2 MHz (nV/rtHz) | dc | 2.84 | 2.66 | 3.67 | 2.27 | 3.17 |
| Gate capacitance of XM1 (pF) | dc | 1.42 | 1.49 | 1.32 | 1.52 | 1.35 |
| Reference current without XM7 (A) | nostart | 3e-19 | 2e-24 | 1e-15 | 5e-24 | 4e-15 |

The margin is the same for all four input devices because the two buffers and both sides are identical at rest. The settling times of this deck were read with the first injector (XM7 at 1 µm by 1 µm), which took 0.57 µs to 1.32 µs after EN rising and was replaced (see the design notes). The settling of the present cell is that of the mixer's startup bench, below. The gain spread over the corners is 0.55 dB (10.37 dB to 10.92 dB). The noise includes flicker, and the res_high_po resistors contribute (R_L alone gives 2.9 nV/rtHz at the output at tt). The output pole is lower than the R_L·1 pF estimate because of the pair's drain junction and gate-drain capacitance, and it costs under 0.01 dB and 0.8 degrees at 2 MHz.

A transient can read a pfet's threshold at every time point with `.save @m.PATH.xm1.msky130_fd_pr__pfet_01v8[vth]`, for example `.save @m.xdut.xbuf.xm1.msky130_fd_pr__pfet_01v8[vth]`. In ngspice 45 the vector appears under exactly that name, in lower case, and the kit's pfet returns a positive value (|Vth|). It was run in startup.sp on @m.xi.xm1.msky130_fd_pr__pfet_01v8[vth].

The crossings of slow transistors with low resistors and of fast transistors at low supply are run by `make crossings` (crossing notes). The mismatch of the two buffers' gain is part of the image rejection samples (design notes).

## Start-up in the mixer

The startup bench of the mixer configuration ramps VDD over 10 µs with EN following it, takes EN low at 25 µs and high at 30 µs, and holds the clock static. Settling is the last time the VDD current leaves ±5% of its final value, counted from VDD at 90% or from the EN edge. Below a settled current of 0.5 mA the bias counts as not started and no settling time is given. The figures are from the CI run recorded in the README, on the schematic netlists.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Settling after VDD reaches 90% (µs) | 0.30 | 0.52 | 0.15 | 0.43 | 0.15 |
| Settling after EN rises (µs) | 0.07 | 0.10 | 0.08 | 0.06 | 0.05 |
| VDD current after the VDD ramp (mA) | 2.200 | 1.360 | 2.214 | 2.194 | 3.384 |
| VDD current after EN rises again (mA) | 2.201 | 1.360 | 2.215 | 2.195 | 3.384 |
| Peak VDD current after EN over its settled value | 1.02 | 1.02 | 1.01 | 1.33 | 1.01 |
| VDD current, EN low (µA) | 0.07 | 0.02 | 0.33 | 0.09 | 17.3 |

The peak at fast_cold is a short spike of the digital gates at the EN edge. The bias currents themselves rise with no overshoot of the tails (waveform notes).

## Open items

The input noise of the first cut is 3.67 nV/rtHz at slow_hot and 3.17 nV/rtHz at fast_hot, and the present cell has not been run through .noise yet. Both figures are within the 3.8 nV/rtHz that the Architecture's noise estimate (Budgets, Noise) assumes at slow_hot, but above the 3.3 nV/rtHz that holds at tt. The first cut's tails (5175 µm by 1 µm) put about 50 pF on VBP. The present tails carry about 2 pF each.

## Design failures met

**Pins drawn on one point.** The first bias sheet placed the VDD and VSS pins at the same coordinates, which shorted them, and xschem exited with code 10 and no message. The pins were moved apart.

**Minimum-length mirror.** The first cut used L = 0.2 µm for the pair, the reference and the tail. The pair's r_o of 2.8 kohm loaded R_L and the gain was 8.9 dB at tt. The tail mirror's ratio moved from 0.71 to 1.16 of nominal with the tail V_SD, so g_m ran from 4.6 mS (slow_cold) to 11.6 mS (fast_hot). The pair went to L = 0.35 µm (r_o 5 kohm to 10 kohm) and the reference, K device and tail to L = 1 µm, which brought the spread to 0.55 dB. An intermediate L = 0.5 µm pair worked but had 2.2 pF of gate capacitance.

**Body effect in the degeneration.** With R_S = R_L / 9 the gain was 9.8 dB at tt, although g_m·R_L / (1 + g_m·R_S) predicted 10.9 dB. The n-well at VDD adds g_mb to the degeneration. R_S became twelve units in parallel, which gives 10.75 dB.
