# murquadmix

murquadmix is a four-path passive I/Q downconversion mixer for the receive chain of a 433.92 MHz ISM-band radio,
designed at transistor level in SKY130 for a 1.8 V supply (1.62 V to 1.98 V, -40 C to 125 C). Four nfet_01v8
switches connect the RF input, driven from a 50 ohm source, to four cap_mim_m3_1 baseband capacitors in four
non-overlapping 25% phases of the LO. Each capacitor holds the window average of the input, so the mixer works as
a switched-series-RC kernel in its mixing region. Four-phase combining cancels the even LO harmonics, and I + jQ
separates the wanted upper sideband from the image. Two source-degenerated PMOS buffers with res_high_po loads,
biased by a constant-g_m cell built on the same resistor, set the gain by a resistor ratio.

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

## Results

All figures are from the CI run of commit e569d2c (`.ci/run` on a clean clone, which runs `signoff run
signoff/mixer.toml` and `signoff run signoff/switch_core.toml`) on the schematic netlists of the six cells. No layout
is drawn yet. ngspice 45 ran every transient at reltol = 1e-3. The identical-path image rejection is read in the
settled window, and the mismatch rows are judged on 20 fixed-seed samples at tt.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| IF of a 433.92 MHz tone on I + jQ (MHz) | 1.9 to 2.1 | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| Conversion gain, source open-circuit voltage to differential I (dB) | ≥ 12 | 15.73 | 15.07 | 15.25 | 16.01 | 15.85 |
| Image rejection, identical paths (dB) | | 105.0 | 111.6 | 110.9 | 99.0 | 100.8 |
| Image rejection, worst of 20 mismatch samples (dB) | ≥ 30 (stretch 40) | 44.4 | | | | |
| -3 dB IF bandwidth, whole mixer (MHz) | ≥ 5 | 7.61 | 5.71 | 5.43 | 9.77 | 8.84 |
| -3 dB IF bandwidth, switch core alone (MHz) | ≥ 5 | 7.54 | 6.44 | 5.87 | 9.28 | 8.51 |
| In-band IIP3, available power (dBm) | ≥ -12 | -5.83 | -8.84 | -3.93 | -7.58 | -3.42 |
| Power with LO and RF applied (mW) | ≤ 8 at tt | 5.64 | 3.46 | 4.95 | 6.39 | 8.98 |
| Start-up, VDD current within 5% of its final value after VDD at 90% and after EN (µs) | ≤ 10 | 0.30 | 0.52 | 0.15 | 0.43 | 0.15 |
| Peak VDD current after EN over its settled value (own row) | ≤ 1.5 | 1.02 | 1.02 | 1.01 | 1.33 | 1.01 |
| IF amplitude change between the window halves (%, own row) | < 0.1 | 0.0004 | 0.0002 | 0.0002 | 0.00003 | 0.0002 |
| Smaller IM3 product over the two-tone floor (dB, own row) | ≥ 20 | 58.1 | 63.6 | 36.4 | 45.0 | 35.9 |
| SSB noise figure (dB) | ≤ 14 (stretch 11) | not built | | | | |
| Model conversion gain against transistors (dB) | ≤ 1 | not built | | | | |

The gain spread over the corners is 0.94 dB (limit 3 dB). The 20 mismatch samples read 44.4 dB to 66.9 dB of image
rejection, so the 40 dB stretch row is met. Figures printed with no row:

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Adjacent switch gates both above 0.3 V (ps a period) | 0 | 0 | 0 | 0 | 0 |
| Switch gate pulse width at VDD/2 (ps) | 510 | 441 | 478 | 529 | 531 |
| Saturation margin of the buffer input devices at rest, tone (mV) | 725 | 919 | 514 | 882 | 472 |
| Saturation margin at the two-tone peaks (mV) | 601 | 806 | 397 | 754 | 344 |
| Settled VDD current, clock static (mA) | 2.20 | 1.36 | 2.21 | 2.19 | 3.38 |
| VDD current with EN low, clock static (µA) | 0.07 | 0.02 | 0.33 | 0.09 | 17.3 |

The saturation margin is V_G + |V_th| - V_D, the smallest of the four input devices over the measurement window.
The power at fast_hot is above 8 mW, and the specification gives its power limit at tt only. Every whole-mixer
transient took 90 s to 117 s of ngspice analysis time on one thread in that run. The CI run took 10 min 16 s on
8 cores: 6 s of tests, 496 s for the rows and 94 s for the planted faults of signoff/mixer.toml, and 14 s for
signoff/switch_core.toml. The crossings of the specification's ranges and a mismatch run at fast_hot are recorded in
the crossing notes.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V), ground and substrate |
| EN | input | static enable, active high; low resets the divider, opens every switch and turns the bias off |
| CK_P, CK_N | input | complementary 2xLO clock at 863.84 MHz, rail to rail, 50% duty |
| RF | input | single-ended RF from a 50 ohm source at VSS DC level, 19.5 kohm bleed to VSS inside |
| IP, IN | output | differential I baseband, each pin loaded by 1 pF |
| QP, QN | output | differential Q baseband (Q = B3 - B1), each pin loaded by 1 pF |

## Running

```
python3 -m pip install -r requirements.txt
make && make test && make signoff
```

`make` netlists the xschem leaf cells into build/, `make test` runs the measurement tests (the test command that CI
runs), and `make signoff` runs `signoff run` on both configurations in signoff/. `make crossings` runs the crossings
of the specification's ranges and the fast_hot mismatch run, outside CI, from benches/crossings.toml. One bench at
one corner runs with
`signoff sim signoff/mixer.toml tone --corner tt --samples 0`. CI (.ci/run) installs what it needs, runs the same
commands and prints signoff/pending.

The tools are ngspice, xschem, Magic, netgen and KLayout with the sky130A PDK under $PDK_ROOT, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | xschem schematics and symbols of the six leaf cells |
| spice/ | mixer.spice, the top level |
| benches/ | ngspice testbenches, one a bench, and the stimulus files that they share |
| quadmix/ | raw-file reader and the FFT, response, two-tone and start-up measurements |
| signoff/ | configurations, the copies of the locked limits, and the pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | design review table, cell notes, design notes, waveform notes, plots and the script that draws them (doc/plots) |

## Pending

signoff/pending holds every open item, and CI prints it. In short:

- The model of errors and noise is not built, so the noise figure and the model's agreement with the transistors are
  not measured, and the switch-width fault that acts on the model does not exist yet.
- The switch core is not drawn, so its DRC, LVS and extracted resimulation, the layout fault and the gain and image
  rejection with the extracted core are open. Its bandwidth row is met on the schematic.
- The datasheet and the multitone level comparison are not built or run yet.
- The shared schematic-png tool can't render the wider sheets, which were read from xschem's SVG instead.
