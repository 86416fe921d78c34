# murquadmix datasheet

murquadmix is a four-path passive I/Q downconversion mixer for the receive chain of a 433.92 MHz ISM-band radio,
in SKY130 at 1.8 V. It converts the wanted channel from a 50 Ω source to a 2 MHz IF on differential I and Q outputs,
with the LO at 431.92 MHz made on chip from an 863.84 MHz clock. Four nfet_01v8 switches connect the RF input to
four 66 pF MIM capacitors in four non-overlapping 25% phases of the LO, so each capacitor holds the window average
of the input (a switched-series-RC kernel in its mixing region). Two source-degenerated PMOS buffers, biased by a
constant-g_m cell built on their own load resistor, amplify I and Q by a resistor ratio.

Figures marked S in the tables come from {{signoff_run}}. Figures marked C come from the {{characterisation_run}}
(`make characterise`, records in doc/records), and M marks a model estimate from .noise. X means the figure was
simulated with the switch core drawn and extracted, and L that the divider, phase generator and LO drivers were drawn
and extracted as well. Without L they were schematics with estimated wire loads. The buffers and the bias cell are
schematics in every run. The ngspice runs use the kit's models at the five corners below.

## Features

- Conversion gain of {{gain_tt}} dB at tt and at least {{gain_min}} dB over process, 1.62 V to 1.98 V and −40 °C to
  125 °C, from the source's open-circuit voltage to differential I
- Image rejection of at least {{irr_min}} dB untrimmed over 20 mismatch samples at tt
- IF bandwidth of at least {{bandwidth_min}} MHz at every corner
- SSB noise figure of {{nf_tt}} dB at tt and at most {{nf_max}} dB at every corner (model estimate)
- In-band IIP3 of at least {{iip3_min}} dBm, IIP2 of at least {{iip2_worst}} dBm over 20 mismatch samples
- {{power_tt}} mW at tt with the LO running, at most {{idle_max}} µA with EN low
- Quadrature LO from a divide-by-two of an 863.84 MHz clock, no external I/Q generation
- Switch core of {{core_width}} µm by {{core_height}} µm, common-centroid capacitor array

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
| Clock duty cycle for image rejection of 30 dB or more, identical paths | {{duty30_low}} | 50 | {{duty30_high}} | % |
| Clock duty cycle for image rejection of 40 dB or more, identical paths | {{duty40_low}} | 50 | {{duty40_high}} | % |
| RF source resistance | | 50 | | Ω |
| RF input level for 1 dB of compression or less | | | {{p1db_min}} | dBm |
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

{{table_electrical}}

## LO leakage at the RF pin

With the RF source at rest, the RF pin carries the charge that every switch moves at each gate edge. Each LO period
has four such events, one for every phase, so the strongest lines are at 4×LO and 8×LO. The other harmonics
appear only through mismatch between the four paths. The levels are the power delivered into the 50 Ω source.

{{table_lo_leakage}}

The limits are the receiver spurious-emission limits of ETSI EN 300 220-1 for short-range devices (−57 dBm below
1 GHz, −47 dBm above), which apply at the antenna port. The 4×LO line reaches {{leak4_max}} dBm and the 8×LO line
{{leak8_max}} dBm, {{isolation_4x}} dB and {{isolation_8x}} dB over the limit. The front end between the antenna
and this pin must therefore attenuate 1.73 GHz and 3.46 GHz by at least {{isolation_needed}} dB, which includes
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

{{table_harmonic}}

The rejection is at least {{hr3_min}} dB at 3×LO and {{hr5_min}} dB at 5×LO, so an input filter must reject these
bands to the receiver's blocking needs. The eight-path harmonic-rejection version, which is later work, is
meant to cancel both.

## Clock duty cycle

A duty cycle away from 50% moves the slave latch's edges against the master's by (duty − 50%) × 1.1576 ns, which is
1.8° of the LO a percent. Part of that shift widens or narrows the phases instead of moving their centres, so a 1%
error reads {{irr_duty1_min}} dB to {{irr_duty1_max}} dB of image rejection over the three corners, where a 1.8°
phase error alone would give 36 dB. The figures below are for identical paths. A mismatch sample loses part of its
margin, since its own phase error adds to the clock's.

{{table_duty}}

## Typical performance curves

![conversion gain against IF](plots/datasheet_gain_if.png)

![image rejection over mismatch samples](plots/datasheet_image_rejection.png)

![two-tone spectrum](plots/datasheet_twotone.png)

![noise figure against IF](plots/datasheet_noise_figure.png)

![input return loss and impedance](plots/datasheet_return_loss.png)

![LO leakage spectrum](plots/datasheet_lo_leakage.png)

![compression, desensitisation and clock duty](plots/datasheet_characterisation.png)

The IF bandwidth read with twelve tones at −50 dBm each differs from that at −40 dBm by at most
{{bandwidth_change}} MHz at any corner, so the response bench stays in the small-signal region.

## Layout

The switch core (last driver inverters, switches, capacitor array and RF bleed resistor) is drawn in Magic and is
{{core_width}} µm by {{core_height}} µm ({{core_area}} mm²). Each path's 66 pF is 36 units of 30 µm by 30 µm
cap_mim_m3_1 in a 12 by 12 common-centroid array, with every path's centroid at the array's centre and 11 of its
units on the edge. The four slices of last inverter and switch are identical and sit under the array.

![switch core layout](plots/switch_core_layout.png)

The divider (34.0 µm by 45.0 µm), the phase generator (31.4 µm by 18.1 µm) and the LO driver (18.0 µm by 7.6 µm, one
cell for all four phases) are drawn in Magic too. The two latches of the divider are mirror images, and the four NOR3
gates of the phase generator are one drawing with equal wire from each divider output to its two gates. The buffers
and the bias cell are schematics, and the routes between the cells are estimates.

![LO chain layout](plots/lo_chain_layout.png)

## Application information

**RF input.** The mixer presents {{zin_re_tt}} − j{{zin_im_tt}} Ω at 433.92 MHz (tt), a return loss of
{{return_loss_tt}} dB against 50 Ω. Its gain is given from the source's open-circuit voltage, so the mismatch is
already counted in it. It is meant to follow an LNA whose output behaves as a 50 Ω voltage source. The impedance
changes quickly within the IF bandwidth of the LO (curve above), which is the band-pass response of a four-path
filter. The RF pin must sit at VSS in DC. The internal 19.5 kΩ bleed holds it there
when the input is AC-coupled. A signal that drives the pin more than one switch threshold (about 0.6 V) below VSS
turns the off switches on.

**Input filter.** The front end must attenuate the 4×LO and 8×LO leakage by {{isolation_needed}} dB (LO leakage
above) and the bands at 3×LO and 5×LO to the receiver's blocking needs (harmonic response above). A blocker at
LO + 20 MHz desensitises the wanted tone by 1 dB at {{desense20}} dBm and one at LO + 80 MHz at {{desense80}} dBm.

**Clock source.** CK_P and CK_N must be complementary, rail to rail, with a duty cycle between {{duty30_low}}% and
{{duty30_high}}% for 30 dB of image rejection and between {{duty40_low}}% and {{duty40_high}}% for 40 dB, at tt,
slow_cold and fast_hot with identical paths. The figures were taken with 50 ps edges from 50 Ω.

**Supply.** Ripple on VDD from 1 MHz to 5 MHz reaches differential I and Q at least {{psrr_worst}} dB down over
20 mismatch samples at tt.

**Enable and start-up.** The VDD current is within 5% of its final value {{startup_max}} µs after VDD reaches 90% or
after EN rises, at the worst corner. The divider leaves reset in a defined state when EN rises with the clock
running. With EN low the mixer draws at most {{idle_max}} µA with the clock static.

**Output loading.** The outputs are the drains of the buffer pair across res_high_po loads of about 0.7 kΩ, so the
next stage must present a high impedance. The gain and bandwidth are given with 1 pF on each pin.

**Receiver budget.** The figures below are referred to the available power of a 50 Ω source. The worst case is that
of the five corners, and for IIP2 and image rejection that of 20 mismatch samples at tt.

| Figure | tt | Worst case | Unit |
|---|---|---|---|
| Conversion gain | {{gain_tt}} | {{gain_min}} | dB |
| SSB noise figure at 2 MHz, model estimate | {{nf_tt}} | {{nf_max}} | dB |
| In-band IIP3 | {{iip3_tt}} | {{iip3_min}} | dBm |
| Input 1 dB compression point | {{p1db_tt}} | {{p1db_min}} | dBm |
| IIP2 | {{iip2_median}} (median) | {{iip2_worst}} | dBm |
| Image rejection | | {{irr_min}} | dB |

## Sign-off state

The last signoff runs ended SIGNOFF {{verdict_mixer}} on the whole mixer and SIGNOFF {{verdict_core}} on the
switch core alone. In the whole-mixer benches the switch core is Magic's extraction of the drawn layout
(capacitance only, each transistor's fingers joined), the divider, phase generator and LO drivers are Magic's
extractions of theirs (capacitance only), and the buffers and bias cell are schematics with estimated wire loads.
The three LO cells are also signed off alone, each in its own configuration. The noise figure and everything derived from the model are model
estimates from .noise, because ngspice has no periodic noise analysis. The characterisation ran {{failed_runs}}
failed runs. Still open: the eight-path harmonic-rejection version. The drawing of the buffers, the bias cell and the
top level is later work.
