# Crossings and the fast_hot mismatch run

The sign-off corners pair slow transistors with low supply and high resistors and capacitors, and fast transistors
with high supply and low resistors and capacitors. The crossings below flip one of those pairings. They were run
once, outside CI, with `make crossings` at commit ab7ed10, on the schematic netlists with ngspice at reltol = 1e-3.
The configuration is benches/crossings.toml, and the benches and post scripts are those of signoff/mixer.toml and
signoff/switch_core.toml.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_vdd | ff | 1.62 | 125 | low |
| slow_hot_low_rc | ss | 1.62 | 125 | low |
| fast_cold_high_rc | ff | 1.98 | -40 | high |

## Results

| Figure | fast_hot_low_vdd | slow_hot_low_rc | fast_cold_high_rc | Limit |
|---|---|---|---|---|
| IF on I + jQ (MHz) | 2.0 | 2.0 | 2.0 | 1.9 to 2.1 |
| Conversion gain (dB) | 15.30 | 15.25 | 16.10 | at least 12 |
| Image rejection, identical paths (dB) | 104.4 | 106.9 | 103.2 | |
| IF drift between the window halves (%) | 0.0003 | 0.0003 | 0.0001 | under 0.1 |
| Power (mW) | 6.30 | 6.17 | 5.31 | at most 8 at tt |
| Adjacent gates both above 0.3 V (ps a period) | 0 | 0 | 0 | |
| Share of the period above 0.3 V, phase 0 | 0.238 | 0.228 | 0.244 | |
| Saturation margin of the buffer inputs at rest (mV) | 470 | 505 | 886 | |
| -3 dB bandwidth, switch core alone (MHz) | 8.01 | 7.41 | 7.35 | at least 5 |

Every block works at every crossing, and every row that the specification gives holds. The power of the crossings
at low resistors is above that of slow_hot (4.95 mW) because the constant-g_m current goes as 1/R_B, and the
specification gives its power limit at tt only. No case was added as a row.

## fast_hot mismatch

`make crossings` also runs the tone bench at fast_hot for 20 fixed-seed mismatch samples (seeds 1 to 20), where the
gap between adjacent gates is smallest. No sample has adjacent gates both above 0.3 V (overlap_ps is 0 in all 20).
A scratch copy of the tone deck that saved every LO stage (design notes) put the smallest gap at 0.3 V over the same
20 samples at 7.5 ps, against 11.9 ps without mismatch.

| Figure over 20 samples | Lowest | Highest | Standard deviation |
|---|---|---|---|
| Conversion gain (dB) | 15.57 | 16.05 | 0.13 |
| Image rejection (dB) | 44.3 | 69.2 | 6.6 |
| Share of the period above 0.3 V, any phase | 0.2452 | 0.2504 | 0.0013 |
| Saturation margin of the buffer inputs at rest (mV) | 440 | 508 | 18 |
| Power (mW) | 8.50 | 9.34 | 0.21 |
| IF drift between the window halves (%) | 0.0002 | 0.072 | 0.016 |

Sample 15 reads 0.072% of IF drift, where the other 19 read under 0.001%. In that sample the capacitor of path 2
alone changes its 2 MHz amplitude by 0.15% between the window halves, carries a second harmonic of the IF of 20 µV
(-49 dBc, under 1 µV in the other samples) and rests 0.67 mV above the other three capacitors. Its switch gate's duty
is steady between the halves. The cause is the solver and not the circuit. At the benches' 20 ps step limit ngspice
takes two or three steps through each gate's fall, and the charge left on a capacitor at switch-off follows where
they land, which varied from cycle to cycle on path 2 of this sample. With a 5 ps or 19 ps step limit the offset and
the harmonic were gone (design notes, A solver artefact on one capacitor at fast_hot). The image rejection and drift
of the samples above carry that artefact, and a mismatch run away from tt must be read with a 10 ps step limit. The
drift row is judged at the five nominal corners, where it reads under 0.002%.
