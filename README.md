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

All figures are from the CI run of commit 4e9a133 (`.ci/run` on a clean clone, which runs `signoff run
signoff/mixer.toml` and `signoff run signoff/switch_core.toml`). The switch core is drawn in Magic
(layout/switch_core.tcl, see the layout notes) and every figure of the whole mixer is simulated with its
extraction (capacitance only, each transistor's fingers joined) in place of its schematic. The other five cells
are schematics. ngspice 45 ran every transient at reltol = 1e-3, and the two-tone bench at reltol = 1e-4. The
mismatch rows are judged on 20 fixed-seed samples at tt. The noise figure and the model's gain are model
estimates: the model (quadmix/model.py, model notes) takes its parameters from block simulations at each corner
(.dc, .ac and .noise of the extracted core, the buffers and the bias cell, and a short LO-chain transient), and
the noise figure comes from .noise, because ngspice has no periodic noise analysis.

| Figure | Limit | Core | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| IF of a 433.92 MHz tone on I + jQ (MHz) | 1.9 to 2.1 | extracted | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| Conversion gain, source open-circuit voltage to differential I (dB) | ≥ 12 | extracted | 15.69 | 15.04 | 15.20 | 16.02 | 15.82 |
| Image rejection, worst of 20 mismatch samples (dB) | ≥ 30 (stretch 40) | extracted | 45.1 | | | | |
| -3 dB IF bandwidth, whole mixer (MHz) | ≥ 5 | extracted | 7.23 | 5.45 | 5.18 | 9.26 | 8.33 |
| -3 dB IF bandwidth, switch core alone (MHz) | ≥ 5 | extracted | 7.22 | 6.19 | 5.62 | 8.81 | 8.06 |
| In-band IIP3, available power (dBm) | ≥ -12 | extracted | -5.88 | -8.80 | -3.93 | -7.60 | -3.31 |
| Power with LO and RF applied (mW) | ≤ 8 at tt | extracted | 5.79 | 3.58 | 5.08 | 6.57 | 9.16 |
| Start-up, VDD current within 5% of its final value after VDD at 90% and after EN (µs) | ≤ 10 | extracted | 0.27 | 0.53 | 0.16 | 0.42 | 0.15 |
| Peak VDD current after EN over its settled value (own row) | ≤ 1.5 | extracted | 1.01 | 1.02 | 1.01 | 1.39 | 1.00 |
| IF amplitude change between the window halves (%, own row) | < 0.1 | extracted | 0.0003 | 0.0002 | 0.0002 | 0.0001 | 0.0003 |
| Smaller IM3 product over the two-tone floor (dB, own row) | ≥ 20 | extracted | 36.3 | 42.5 | 43.1 | 44.6 | 45.4 |
| SSB noise figure at 2 MHz, model estimate from .noise (dB) | ≤ 14 (stretch 11) | extracted | 8.31 | 8.32 | 10.17 | 7.03 | 8.85 |
| Conversion gain from the model, model estimate (dB) | | extracted | 15.74 | 15.09 | 15.23 | 16.06 | 15.88 |
| Model gain less transistor gain at tt (dB) | ≤ 1 | extracted | 0.05 | | | | |
| Image rejection from the model, worst of the same 20 samples (dB, own stretch row) | ≥ 30 | extracted | 45.4 | | | | |
| LO leakage at the RF pin into 50 ohm, 4xLO (dBm, own row) | ≤ -30 | extracted | -38.3 | -34.2 | -35.4 | -40.8 | -39.8 |
| LO leakage at the RF pin into 50 ohm, 8xLO (dBm, own row) | ≤ -30 | extracted | -34.4 | -32.2 | -32.4 | -37.1 | -35.9 |
| LO leakage at LO, 2xLO and 3xLO, worst of 6 mismatch samples (dBm, own rows) | ≤ -65, -65, -60 | extracted | -77.3, -74.0, -70.9 | | | | |

The gain spread over the corners is 0.98 dB (limit 3 dB). The 20 mismatch samples read 45.1 dB to 63.5 dB of image
rejection, so the 40 dB stretch row is met. The model reads 0.03 dB to 0.06 dB more gain than the transistors at
every corner, and picks the same worst sample of image rejection (sample 8, 45.4 dB against 45.1 dB); the noise
figure meets its 11 dB stretch row at every corner, worst at slow_hot, where the buffer makes half of the noise
(model notes). The switch core passes DRC in KLayout's and Magic's rules, LVS (157
devices and 11 ports), its extraction and its LEF abstract, and is 390.3 µm by 443.9 µm. The layout fault (one
capacitor unit on the wrong path) fails LVS, and the three faults of the whole mixer fail their rows: the swapped
quadrature nets fail function_typical, the missing start-up injector fails startup, and the twentyfold narrower
switch (schematic and layout) fails noise_figure at four corners (19.9 dB at slow_hot).

The extracted core against the schematic core, each from the CI run that judged it:

| Figure | Schematic core (CI run of e569d2c) | Extracted core (CI run of 8f72972) |
|---|---|---|
| Conversion gain over the corners (dB) | 15.07 to 16.01 | 15.04 to 16.02 |
| Image rejection, worst of 20 mismatch samples (dB) | 44.4 | 45.1 |
| -3 dB bandwidth at slow_hot, whole mixer (MHz) | 5.43 | 5.18 |
| -3 dB bandwidth at slow_hot, switch core alone (MHz) | 5.87 | 5.62 |
| In-band IIP3, worst corner (dBm) | -8.84 | -8.80 |
| Wiring capacitance on RF | 50 fF (estimate) | 86.2 fF |
| Wiring capacitance on each B node | none | 5.31 pF to 5.33 pF |

Of the 5.3 pF that the extraction puts on each B node, 2.84 pF is met4 over the MIM top plate counted as
capacitance to the bottom plate, which the top plate shields in silicon (layout notes, Extraction). It is kept, so
the bandwidth on the extracted core is pessimistic. Before the two-tone bench ran at reltol = 1e-4, the CI run of
commit 7d2082b read a two-tone floor margin of 8.7 dB at fast_hot, the solver's error and not the circuit's (design
notes, A numerical floor on the extracted core).

Figures printed with no row:

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Image rejection, identical paths (dB) | 93.9 | 91.6 | 91.2 | 44.7 | 68.8 |
| Adjacent switch gates both above 0.3 V (ps a period) | 0 | 0 | 0 | 0 | 0 |
| Switch gate pulse width at VDD/2 (ps) | 507 | 437 | 475 | 528 | 527 |
| Saturation margin of the buffer input devices at rest, tone (mV) | 726 | 919 | 514 | 882 | 472 |
| Saturation margin at the two-tone peaks (mV) | 602 | 807 | 398 | 754 | 345 |
| Settled VDD current, clock static (mA) | 2.20 | 1.36 | 2.21 | 2.19 | 3.38 |
| VDD current with EN low, clock static (µA) | 0.09 | 0.01 | 0.33 | 0.08 | 17.3 |
| Input impedance at 433.92 MHz (ohm) | 94 − j172 | 73 − j184 | 81 − j177 | 112 − j160 | 111 − j167 |
| Input return loss against 50 ohm at 433.92 MHz (dB) | 2.04 | 1.53 | 1.75 | 2.45 | 2.30 |

The identical-path image rejection at the fast corners is the solver's floor at reltol = 1e-3. At fast_cold the
same bench read 74.4 dB at reltol = 1e-4 (design notes, Image rejection of identical paths at the fast corners).
The saturation margin is V_G + |V_th| - V_D, the smallest of the four input devices over the measurement window.
The power at fast_hot is above 8 mW, and the specification gives its power limit at tt only. The crossings of the
specification's ranges and a mismatch run at fast_hot are recorded in the crossing notes, on the schematic core.

The CI run took 19 min 8 s on 8 cores. The two configurations run side by side:

| Part | Wall time |
|---|---|
| netlists, layout and extraction (`make netlists layout extracted`) | 11 s |
| tests (`make test`) | 15 s |
| signoff/mixer.toml with 6 cores: rows, the model bench at 5 corners and 20 samples, the LO leakage bench at 5 corners and 6 samples | 1005 s |
| signoff/mixer.toml: planted faults | 110 s |
| signoff/mixer.toml in all | 1116 s |
| signoff/switch_core.toml with 2 cores, alongside: DRC, LVS, extraction, LEF, bandwidth row, layout fault | 103 s |

Each tone transient took 98 s to 139 s of ngspice analysis time on one thread, each two-tone transient, at
reltol = 1e-4, 180 s to 252 s, and each LO leakage transient 62 s to 91 s. The front-end figures (input impedance,
LO leakage, compression, blocking, IIP2, supply rejection, clock duty range and harmonic response) are in the
datasheet.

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

`make` netlists the xschem leaf cells into build/, draws the switch core and the three cells of the LO chain
(`make layout`: build/switch_core.gds, .mag and .lef, with each path's centroid and edge count printed, and
build/divider/, build/phase_gen/ and build/lo_driver/) and writes the core's extracted netlist (`make extracted`).
`make test` runs the measurement tests (the test command that CI runs), and `make signoff` runs `signoff run` on the
five configurations in signoff/. `$PYTHON_EXE doc/plots/layout.py` and `$PYTHON_EXE doc/plots/lo_layout.py` draw the
layout plots from the built GDS files. `make crossings` runs the crossings of the specification's ranges and the fast_hot mismatch run on the
schematic core, outside CI, from benches/crossings.toml. One bench at one corner runs with
`signoff sim signoff/mixer.toml tone --corner tt --samples 0`, and the model with `signoff sim
signoff/mixer.toml model --corner tt --samples 0`. `python3 doc/plots/model.py --run NAME` draws the model plot from
a signoff run's spec folder. CI (.ci/run) installs what it needs, runs the same
commands and prints signoff/pending.

The datasheet is [doc/datasheet.md](doc/datasheet.md). `make characterise` runs the sweeps that are too long for CI
(compression, blocking, IIP2 and output offset, supply rejection, clock duty range, harmonic response, multitone
level and the model's noise figure against IF) from benches/characterise.toml, about an hour on six cores, and
records every figure with its command and commit in doc/records. `make datasheet RUN='CI run of commit ...'` then
writes the datasheet's tables and curves from the last `signoff run` (build/signoff) and those records.

The tools are ngspice, xschem, Magic, netgen and KLayout with the sky130A PDK under $PDK_ROOT, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | xschem schematics and symbols of the six leaf cells |
| layout/ | the Magic scripts that draw the switch core, the divider, the phase generator and the LO driver, and the script that joins the fingers of the core's extraction |
| spice/ | mixer.spice, the top level |
| benches/ | ngspice testbenches, one a bench, and the stimulus files that they share |
| quadmix/ | raw-file reader, the FFT, response, two-tone, start-up, input impedance, LO leakage, blocker, IIP2 and supply rejection measurements, the edge timing of the LO cells, the model and its bench, the characterisation sweeps |
| signoff/ | configurations, the copies of the locked limits, and the pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | datasheet and its template, design review table, cell notes, design notes, model notes, waveform notes, plots and the scripts that draw them (doc/plots), characterisation records (doc/records) |

## Pending

signoff/pending holds every open item, and CI prints it. In short:

- The eight-path harmonic-rejection version is later work.
