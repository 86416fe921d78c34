<!-- written by `make datasheet` (doc/plots/datasheet.py) from doc/datasheet.template.md, the last signoff run and doc/records; edit the template -->
# murquadmix datasheet

murquadmix is a four-path passive I/Q downconversion mixer for the receive chain of a 433.92 MHz ISM-band radio,
in SKY130 at 1.8 V. It converts the wanted channel from a 50 Ω source to a 2 MHz IF on differential I and Q outputs,
with the LO at 431.92 MHz made on chip from an 863.84 MHz clock. Four nfet_01v8 switches connect the RF input to
four 66 pF MIM capacitors in four non-overlapping 25% phases of the LO, so each capacitor holds the window average
of the input (a switched-series-RC kernel in its mixing region). Two source-degenerated PMOS buffers, biased by a
constant-g_m cell built on their own load resistor, amplify I and Q by a resistor ratio.

Figures marked S in the tables come from the CI run of commit dce90aa. Figures marked C come from the characterisation of commits 4f8f263 and 8fe9415
(`make characterise`, records in doc/records), and M marks a model estimate from .noise. X means the figure was
simulated with the switch core drawn and extracted, and L that the divider, phase generator and LO drivers were drawn
and extracted as well. Without L they were schematics with estimated wire loads. The buffers and the bias cell are
schematics in every run. The ngspice runs use the kit's models at the five corners below.

## Features

- Conversion gain of 15.7 dB at tt and at least 15.1 dB over process, 1.62 V to 1.98 V and −40 °C to
  125 °C, from the source's open-circuit voltage to differential I
- Image rejection of at least 40.2 dB untrimmed over 20 mismatch samples at tt
- IF bandwidth of at least 5.0 MHz at every corner
- SSB noise figure of 8.3 dB at tt and at most 10.2 dB at every corner (model estimate)
- In-band IIP3 of at least −8.8 dBm, IIP2 of at least 34 dBm over 20 mismatch samples
- 6.2 mW at tt with the LO running, at most 17.4 µA with EN low
- Quadrature LO from a divide-by-two of an 863.84 MHz clock, no external I/Q generation
- Switch core of 390.3 µm by 443.9 µm, common-centroid capacitor array

## Block diagram

```
             EN ──────────────┬──────────────────────┬──────────────┐
                              │                      │              │
 CK_P ──┐  ┌─────────┐ I,IB  ┌┴──────────┐ P0..P3  ┌─┴────────┐    ┌┴────┐
 CK_N ──┴──│ divider │──────►│ phase_gen │────────►│lo_driver │x4  │bias │
           │ 2 latch │ Q,QB  │  4 x NOR3 │         └────┬─────┘    └──┬──┘
           └─────────┘       └───────────┘              │ L0B..L3B    │ VBP
                                            ┌───────────▼──────────┐  │
 RF ──── 50 ohm source ─────────────────────│     switch_core      │  │
                                            │ last driver, switch, │  │
                                            │ 66 pF MIM per path   │  │
                                            └──┬──────┬─────┬──────┘  │
                                             B0,B2         B3,B1      │
                                           ┌───▼────┐    ┌──▼─────┐   │
                                           │if_buffer│   │if_buffer│◄──┘
                                           └──┬──┬───┘   └──┬──┬───┘
                                             IP  IN        QP  QN
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| EN | input | static enable, active high, CMOS levels; low resets the divider, opens every switch and turns the bias off |
| CK_P, CK_N | input | complementary 2×LO clock, 863.84 MHz, rail to rail |
| RF | input | single-ended RF input, DC level VSS, 19.5 kΩ to VSS inside |
| IP, IN | output | differential I baseband |
| QP, QN | output | differential Q baseband, Q = B3 − B1, so the wanted upper sideband reads +2 MHz on I + jQ |

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Clock frequency, CK_P and CK_N | | 863.84 | | MHz |
| Clock level | | 0 to VDD | | V |
| Clock duty cycle for image rejection of 30 dB or more, identical paths | 47.1 | 50 | 52.9 | % |
| Clock duty cycle for image rejection of 40 dB or more, identical paths | 49.02 | 50 | 50.98 | % |
| RF source resistance | | 50 | | Ω |
| RF input level for 1 dB of compression or less | | | −18.7 | dBm |
| Load on each output pin | | 1 | | pF |

Every figure of this datasheet was simulated with the clock from two complementary 50 Ω sources with 50 ps edges,
EN rising through 1 kΩ once the clock runs, and 1 pF on each output. The outputs rest near 0.36 V and have no
resistive load. The five corners are:

| Corner | Process | VDD (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | nominal |
| slow_cold | ss | 1.62 | −40 | high |
| slow_hot | ss | 1.62 | 125 | high |
| fast_cold | ff | 1.98 | −40 | low |
| fast_hot | ff | 1.98 | 125 | low |

## Electrical characteristics

Min and Max are the lowest and highest of the five corners, and Typ is tt, unless the conditions name mismatch
samples, where Min and Max are the worst and best sample and Typ is their median. The specification's rows are
conversion gain of at least 12 dB at every corner with a spread of at most 3 dB, image rejection of at least 30 dB,
bandwidth of at least 5 MHz, IIP3 of at least −12 dBm, noise figure of at most 14 dB and 8 mW at tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Conversion gain, source open-circuit voltage to differential I | RF 433.92 MHz, −40 dBm | 15.05 | 15.71 | 16.00 | dB | S, X, L |
| Gain spread over the five corners |  |  |  | 0.95 | dB | S, X, L |
| IF bandwidth, −3 dB, differential I | twelve tones at LO + 1 MHz to 12 MHz | 5.01 | 7.29 | 9.39 | MHz | S, X, L |
| Image rejection, I + jQ, untrimmed | 20 mismatch samples at tt | 40.2 | 47.6 | 57.0 | dB | S, X, L |
| In-band IIP3, available power | LO + 2 MHz and LO + 3 MHz, −30 dBm each | −8.8 | −5.9 | −3.4 | dBm | S, X, L |
| Input 1 dB compression point, available power | LO + 2 MHz; tt, slow_cold, fast_hot | −18.7 | −15.8 | −13.6 | dBm | C, X |
| Blocker at LO + 20 MHz for 1 dB desensitisation | wanted tone LO + 2 MHz, −40 dBm; tt |  | −9.6 |  | dBm | C, X |
| Blocker at LO + 80 MHz for 1 dB desensitisation | wanted tone LO + 2 MHz, −40 dBm; tt |  | 1.2 |  | dBm | C, X |
| IIP2, worse of I and Q | LO + 2 MHz and LO + 2.5 MHz, −30 dBm each; 20 samples at tt | 34.0 | 43.2 |  | dBm | C, X |
| Output DC offset, differential I, magnitude | 20 samples at tt |  |  | 5.71 | mV | C, X |
| Output DC offset, differential Q, magnitude | 20 samples at tt |  |  | 5.85 | mV | C, X |
| SSB noise figure | 2 MHz IF | 7.01 | 8.31 | 10.23 | dB | S, M, L |
| SSB noise figure | 0.1 MHz IF | 8.16 | 9.31 | 10.86 | dB | C, M |
| Flicker corner of the IF buffer's input noise |  | 57 | 73 | 92 | kHz | C, M |
| Input impedance, real part | 433.92 MHz, −40 dBm | 74 | 95 | 113 | Ω | S, X, L |
| Input impedance, imaginary part | 433.92 MHz, −40 dBm | −183 | −170 | −154 | Ω | S, X, L |
| Input return loss against 50 Ω | 433.92 MHz | 1.57 | 2.09 | 2.59 | dB | S, X, L |
| Supply rejection, ripple on VDD to differential I or Q | 1 MHz to 5 MHz, 10 mV; 20 samples at tt | 49.9 | 54.5 |  | dB | C, X |
| Power from VDD, LO and RF applied |  | 3.86 | 6.17 | 9.70 | mW | S, X, L |
| VDD current with EN low, clock static |  | 0.01 | 0.07 | 17.38 | µA | S, X, L |
| Start-up, VDD current within 5% of its final value | after VDD at 90% and after EN | 0.16 | 0.33 | 0.48 | µs | S, X, L |

## LO leakage at the RF pin

With the RF source at rest, the RF pin carries the charge that every switch moves at each gate edge. Each LO period
has four such events, one for every phase, so the strongest lines are at 4×LO and 8×LO. The other harmonics
appear only through mismatch between the four paths. The levels are the power delivered into the 50 Ω source.

| Harmonic | Frequency (MHz) | Typ, median of 6 samples at tt (dBm) | Max, five corners and 6 samples (dBm) | Guaranteed by own row (dBm) | ETSI EN 300 220-1 receiver limit (dBm) | Margin to the limit (dB) |
|---|---|---|---|---|---|---|
| 1×LO | 431.92 | −77.8 | −75.6 | −65 | −57 | 18.6 |
| 2×LO | 863.84 | −76.0 | −75.2 | −65 | −57 | 18.2 |
| 3×LO | 1295.76 | −71.2 | −64.5 | −60 | −47 | 17.5 |
| 4×LO | 1727.68 | −38.6 | −34.3 | −30 | −47 | −12.7 |
| 5×LO | 2159.60 | −62.4 | −61.6 | none | −47 | 14.6 |
| 6×LO | 2591.52 | −65.7 | −63.4 | none | −47 | 16.4 |
| 7×LO | 3023.44 | −65.0 | −60.2 | none | −47 | 13.2 |
| 8×LO | 3455.36 | −34.7 | −31.8 | −30 | −47 | −15.2 |

The limits are the receiver spurious-emission limits of ETSI EN 300 220-1 for short-range devices (−57 dBm below
1 GHz, −47 dBm above), which apply at the antenna port. The 4×LO line reaches −34.3 dBm and the 8×LO line
−31.8 dBm, 12.7 dB and 15.2 dB over the limit. The front end between the antenna
and this pin must therefore attenuate 1.73 GHz and 3.46 GHz by at least 22 dB, which includes
6 dB of margin, from the LNA's reverse isolation, an input filter that rejects these bands, or both. The
other harmonics lie under the limit without isolation. Most of each line comes from the switches' own gate and channel charge,
which does not cancel between the turn-off of one phase and the turn-on of the next because the two edges are some
60 ps to 70 ps apart (design notes, LO leakage at the RF pin).

## Harmonic response

A passive mixer driven by square phases also converts tones near the odd LO harmonics. The table gives the gain
for a tone at 3×LO + 2 MHz (1297.76 MHz) and at 5×LO + 2 MHz (2161.6 MHz, inside the UMTS band 1 downlink), read on
differential I at 2 MHz, and its rejection against the gain at LO + 2 MHz. On I + jQ the third harmonic's product
appears at the image frequency and the fifth's at the wanted one. The rejection follows
sin(nπD) / (n·sin(πD)) of the switches' conduction duty D, which the non-overlap gaps and the gate edges shorten to
0.18 at slow_cold and 0.23 at the fast corners (model notes). The short windows cost the third harmonic part of the
9.5 dB that a 25% window would give, and bring the fifth near a null at slow_hot.

| Corner | Gain at 3×LO + 2 MHz (dB) | Rejection of 3×LO + 2 MHz (dB) | Gain at 5×LO + 2 MHz (dB) | Rejection of 5×LO + 2 MHz (dB) |
|---|---|---|---|---|
| tt | 9.0 | 6.7 | −5.4 | 21.1 |
| slow_cold | 10.6 | 4.4 | −5.1 | 20.2 |
| slow_hot | 9.7 | 5.5 | −19.0 | 34.2 |
| fast_cold | 8.3 | 7.7 | −1.0 | 17.1 |
| fast_hot | 8.1 | 7.8 | −1.5 | 17.3 |

The rejection is at least 4.4 dB at 3×LO and 17.1 dB at 5×LO, so an input filter must reject these
bands to the receiver's blocking needs. The eight-path harmonic-rejection version, which is later work, is
meant to cancel both.

## Clock duty cycle

A duty cycle away from 50% moves the slave latch's edges against the master's by (duty − 50%) × 1.1576 ns, which is
1.8° of the LO a percent. Part of that shift widens or narrows the phases instead of moving their centres, so a 1%
error reads 39.7 dB to 44.3 dB of image rejection over the three corners, where a 1.8°
phase error alone would give 36 dB. The figures below are for identical paths. A mismatch sample loses part of its
margin, since its own phase error adds to the clock's.

| Corner | Duty with image rejection ≥ 30 dB (%) | Duty with image rejection ≥ 40 dB (%) |
|---|---|---|
| tt | below 47 to above 53 | 48.43 to 51.57 |
| slow_cold | 47.10 to 52.89 | 49.02 to 50.98 |
| fast_hot | below 47 to above 53 | 48.29 to 51.71 |

## Typical performance curves

![conversion gain against IF](plots/datasheet_gain_if.png)

![image rejection over mismatch samples](plots/datasheet_image_rejection.png)

![two-tone spectrum](plots/datasheet_twotone.png)

![noise figure against IF](plots/datasheet_noise_figure.png)

![input return loss and impedance](plots/datasheet_return_loss.png)

![LO leakage spectrum](plots/datasheet_lo_leakage.png)

![compression, desensitisation and clock duty](plots/datasheet_characterisation.png)

The IF bandwidth read with twelve tones at −50 dBm each differs from that at −40 dBm by at most
0.06 MHz at any corner, so the response bench stays in the small-signal region.

## Layout

The switch core (last driver inverters, switches, capacitor array and RF bleed resistor) is drawn in Magic and is
390.3 µm by 443.9 µm (0.173 mm²). Each path's 66 pF is 36 units of 30 µm by 30 µm
cap_mim_m3_1 in a 12 by 12 common-centroid array, with every path's centroid at the array's centre and 11 of its
units on the edge. The four slices of last inverter and switch are identical and sit under the array.

![switch core layout](plots/switch_core_layout.png)

The divider (34.0 µm by 45.0 µm), the phase generator (31.4 µm by 18.1 µm) and the LO driver (18.0 µm by 7.6 µm, one
cell for all four phases) are drawn in Magic too. The two latches of the divider are mirror images, and the four NOR3
gates of the phase generator are one drawing with equal wire from each divider output to its two gates. The buffers
and the bias cell are schematics, and the routes between the cells are estimates.

![LO chain layout](plots/lo_chain_layout.png)

## Application information

**RF input.** The mixer presents 95 − j170 Ω at 433.92 MHz (tt), a return loss of
2.1 dB against 50 Ω. Its gain is given from the source's open-circuit voltage, so the mismatch is
already counted in it. It is meant to follow an LNA whose output behaves as a 50 Ω voltage source. The impedance
changes quickly within the IF bandwidth of the LO (curve above), which is the band-pass response of a four-path
filter. The RF pin must sit at VSS in DC. The internal 19.5 kΩ bleed holds it there
when the input is AC-coupled. A signal that drives the pin more than one switch threshold (about 0.6 V) below VSS
turns the off switches on.

**Input filter.** The front end must attenuate the 4×LO and 8×LO leakage by 22 dB (LO leakage
above) and the bands at 3×LO and 5×LO to the receiver's blocking needs (harmonic response above). A blocker at
LO + 20 MHz desensitises the wanted tone by 1 dB at −9.6 dBm and one at LO + 80 MHz at 1.2 dBm.

**Clock source.** CK_P and CK_N must be complementary, rail to rail, with a duty cycle between 47.1% and
52.9% for 30 dB of image rejection and between 49.02% and 50.98% for 40 dB, at tt,
slow_cold and fast_hot with identical paths. The figures were taken with 50 ps edges from 50 Ω.

**Supply.** Ripple on VDD from 1 MHz to 5 MHz reaches differential I and Q at least 50 dB down over
20 mismatch samples at tt.

**Enable and start-up.** The VDD current is within 5% of its final value 0.48 µs after VDD reaches 90% or
after EN rises, at the worst corner. The divider leaves reset in a defined state when EN rises with the clock
running. With EN low the mixer draws at most 17.4 µA with the clock static.

**Output loading.** The outputs are the drains of the buffer pair across res_high_po loads of about 0.7 kΩ, so the
next stage must present a high impedance. The gain and bandwidth are given with 1 pF on each pin.

**Receiver budget.** The figures below are referred to the available power of a 50 Ω source. The worst case is that
of the five corners, and for IIP2 and image rejection that of 20 mismatch samples at tt.

| Figure | tt | Worst case | Unit |
|---|---|---|---|
| Conversion gain | 15.7 | 15.1 | dB |
| SSB noise figure at 2 MHz, model estimate | 8.3 | 10.2 | dB |
| In-band IIP3 | −5.9 | −8.8 | dBm |
| Input 1 dB compression point | −15.8 | −18.7 | dBm |
| IIP2 | 43 (median) | 34 | dBm |
| Image rejection | | 40.2 | dB |

## Sign-off state

The last signoff runs ended SIGNOFF PASS on the whole mixer and SIGNOFF PASS on the
switch core alone. In the whole-mixer benches the switch core is Magic's extraction of the drawn layout
(capacitance only, each transistor's fingers joined), the divider, phase generator and LO drivers are Magic's
extractions of theirs (capacitance only), and the buffers and bias cell are schematics with estimated wire loads.
The three LO cells are also signed off alone, each in its own configuration. The noise figure and everything derived from the model are model
estimates from .noise, because ngspice has no periodic noise analysis. The characterisation ran 0
failed runs. Still open: the eight-path harmonic-rejection version. The drawing of the buffers, the bias cell and the
top level is later work.
