# murquadmix

murquadmix is a four-path passive I/Q downconversion mixer for the receive chain of a 433.92 MHz ISM-band radio,
designed at transistor level in SKY130 for a 1.8 V supply (1.62 V to 1.98 V, -40 C to 125 C). Four nfet_01v8
switches connect the RF input, driven from a 50 ohm source, to four cap_mim_m3_1 baseband capacitors in four
non-overlapping 25% phases of the LO. Each capacitor holds the window average of the input, so the mixer works as
a switched-series-RC kernel in its mixing region. Four-phase combining cancels the even LO harmonics, and I + jQ
separates the wanted upper sideband from the image. Two source-degenerated PMOS buffers with res_high_po loads,
biased by a constant-g_m cell built on the same resistor, set the gain by a resistor ratio.

Its eight-path version, mixer8, takes the same input and gives the same IF, and also rejects tones near the third
and fifth LO harmonics, which the four-path mixer converts only about 10 dB and 14 dB below the wanted one (its quarter-period
windows pass the nth harmonic at 1/n of the fundamental's gain). Eight
switches sample the input into eight capacitors in eight non-overlapping 12.5% phases of a 4xLO-clocked Johnson
ring, and two combiners weight the differences of opposite capacitors by 5 : 7 : 5 unit transconductors, close to
1 : √2 : 1, which cancels every harmonic except 8m ± 1 (eight-path notes).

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

All figures are from the CI run of commit dce90aa (`.ci/run` on a clean clone, which runs `signoff run` on
signoff/mixer.toml, signoff/switch_core.toml, signoff/divider.toml, signoff/phase_gen.toml and
signoff/lo_driver.toml). The switch core and the three cells of the LO chain (divider, phase generator and LO
driver) are drawn in Magic (layout/, see the layout notes), and every figure of the whole mixer is simulated with
their extraction (capacitance only; the core with each transistor's fingers joined) in place of their schematics.
The IF buffers and the bias cell are schematics, and the routes between the cells are estimates in spice/mixer.spice.
ngspice 45 ran every transient at reltol = 1e-3, and the two-tone bench at reltol = 1e-4. The mismatch rows are
judged on 20 fixed-seed samples at tt. The noise figure and the model's gain are model estimates: the model
(quadmix/model.py, model notes) takes its parameters from block simulations at each corner (.dc, .ac and .noise of
the extracted core, the buffers and the bias cell, and a short transient of the extracted LO chain), and the noise
figure comes from .noise, because ngspice has no periodic noise analysis. The Extracted column names the drawn cells
whose extraction the figure was simulated with.

| Figure | Limit | Extracted | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| IF of a 433.92 MHz tone on I + jQ (MHz) | 1.9 to 2.1 | core, LO chain | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| Conversion gain, source open-circuit voltage to differential I (dB) | ≥ 12 | core, LO chain | 15.71 | 15.05 | 15.20 | 16.00 | 15.85 |
| Image rejection, worst of 20 mismatch samples (dB) | ≥ 30 (stretch 40) | core, LO chain | 40.2 | | | | |
| -3 dB IF bandwidth, whole mixer (MHz) | ≥ 5 | core, LO chain | 7.29 | 5.59 | 5.01 | 9.39 | 8.29 |
| -3 dB IF bandwidth, switch core alone (MHz) | ≥ 5 | core | 7.22 | 6.19 | 5.62 | 8.81 | 8.06 |
| In-band IIP3, available power (dBm) | ≥ -12 | core, LO chain | -5.87 | -8.83 | -3.82 | -7.54 | -3.43 |
| Power with LO and RF applied (mW) | ≤ 8 at tt | core, LO chain | 6.17 | 3.86 | 5.37 | 7.06 | 9.70 |
| Start-up, VDD current within 5% of its final value after VDD at 90% and after EN (µs) | ≤ 10 | core, LO chain | 0.33 | 0.48 | 0.16 | 0.39 | 0.17 |
| Peak VDD current after EN over its settled value (own row) | ≤ 1.5 | core, LO chain | 1.01 | 1.01 | 1.01 | 1.42 | 1.01 |
| IF amplitude change between the window halves (%, own row) | < 0.1 | core, LO chain | 0.0003 | 0.0000 | 0.0001 | 0.0005 | 0.0004 |
| Smaller IM3 product over the two-tone floor (dB, own row) | ≥ 20 | core, LO chain | 34.1 | 39.4 | 36.7 | 35.5 | 27.6 |
| SSB noise figure at 2 MHz, model estimate from .noise (dB) | ≤ 14 (stretch 11) | core, LO chain | 8.31 | 8.31 | 10.23 | 7.01 | 8.85 |
| Conversion gain from the model, model estimate (dB) | | core, LO chain | 15.74 | | | | |
| Model gain less transistor gain at tt (dB) | ≤ 1 | core, LO chain | 0.03 | | | | |
| Image rejection from the model, worst of the same 20 samples (dB, own stretch row) | ≥ 30 | core, LO chain | 42.7 | | | | |
| LO leakage at the RF pin into 50 ohm, 4xLO (dBm, own row) | ≤ -30 | core, LO chain | -38.7 | -34.5 | -34.3 | -41.5 | -39.8 |
| LO leakage at the RF pin into 50 ohm, 8xLO (dBm, own row) | ≤ -30 | core, LO chain | -34.7 | -32.2 | -31.8 | -38.2 | -35.9 |
| LO leakage at LO, 2xLO and 3xLO, worst of 6 mismatch samples (dBm, own rows) | ≤ -65, -65, -60 | core, LO chain | -75.6, -75.2, -64.5 | | | | |

The gain spread over the corners is 0.95 dB (limit 3 dB). The 20 mismatch samples at tt read 40.2 dB to 57.0 dB of
image rejection, so the 40 dB stretch row is met at tt, by 0.2 dB. It fails at slow_cold, where some mismatch
samples read under 40 dB, none under 30 dB. The model's gain lies 0.03 dB above the transistors' at tt,
and the noise figure meets its 11 dB stretch row at every corner, worst at slow_hot, where the buffer makes half of
the noise (model notes). The three faults of the whole mixer fail their rows: the swapped quadrature nets fail
function_typical, the missing start-up injector fails startup, and the twentyfold narrower switch (schematic and
layout) fails noise_figure at four corners (20.1 dB at slow_hot).

The drawn cells, each judged alone on its extraction by its own configuration:

| Cell | Size (µm) | DRC, LVS, extraction, LEF | Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| switch_core | 390.3 × 443.9 | pass (157 devices, 11 ports) | -3 dB bandwidth (MHz) | ≥ 5 | 7.22 | 6.19 | 5.62 | 8.81 | 8.06 |
| divider | 34.0 × 45.0 | pass (34 devices, 9 ports) | highest toggling clock, outputs loaded by schematic copies of the four NOR3 gates and 10 fF (MHz) | ≥ 1123 | 2160 | 1469 | 1469 | 2937 | 2678 |
| phase_gen | 31.4 × 18.1 | pass (26 devices, 11 ports) | largest difference of the four phase delays (ps) | ≤ 2 | 0.71 | 1.02 | 0.75 | 0.62 | 0.52 |
| lo_driver | 18.0 × 7.6 | pass (6 devices, 4 ports) | slower output edge, 20% to 80% (ps) | ≤ 150 | 75.1 | 96.9 | 104.9 | 59.7 | 70.5 |

The divider is stepped in tenths of 863.84 MHz, so its figure is the highest step at which it still divides. Its
load on that bench is lighter than in the mixer: with the drawn phase generator, the routes and the four drawn LO
drivers as its load, the extracted divider fails at 1.6 times the clock at slow_cold, and in the whole mixer it fails
at 1.5 times the clock at slow_cold (LO chain notes, Drawn cells). The
layout faults fail LVS: one capacitor unit on the wrong path in the switch core, and one NOR gate of phase_gen drawn
with its inputs in the wrong stack order.

The LO chain extracted against the LO chain as schematics with estimated wire loads (the switch core extracted in
both):

| Figure | LO chain schematics | LO chain extracted (CI run of dce90aa) |
|---|---|---|
| Gate pulse width at VDD/2, tt, slow_cold, slow_hot, fast_cold, fast_hot (ps) | 507, 437, 475, 528, 527 | 510 to 512, 442 to 445, 457 to 460, 536 to 537, 526 to 528 |
| Conduction duty (time above 0.3 V), same corners | 0.239, 0.210, 0.230, 0.245, 0.248 | 0.240, 0.213, 0.223, 0.249, 0.248 |
| Smallest gap between adjacent gates at 0.3 V at fast_hot (ps) | 3.5 | 4.1 |
| Image rejection, worst of 20 mismatch samples (dB) | 45.1 | 40.2 |
| -3 dB bandwidth at slow_hot (MHz) | 5.18 | 5.01 |
| Power at tt (mW) | 5.79 | 6.17 |

The schematic figures are those of the CI run of commit 4e9a133, except the pulse widths and duties, which are from a
local `signoff run` of signoff/mixer.toml on the tree of commit 4f8f263 (the same circuit), and the gap, from the
tone bench at fast_hot on the tree after commit 7e394c5 with the LO chain as schematics (`signoff sim`). A mismatch
sample of one netlist is not the same sample of the other, because the seed draws the devices in netlist order. The
bandwidth at slow_hot keeps 6 kHz of margin: the extracted LO chain narrows the conduction window at the slow corners
more than at the fast ones, and the window cannot widen again without adjacent gates overlapping at the fast corners
(design notes, Bandwidth margin taken by the extracted LO chain).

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
| Image rejection, identical paths (dB) | 74.4 | 53.9 | 56.3 | 64.7 | 71.8 |
| Adjacent switch gates both above 0.3 V (ps a period) | 0 | 0 | 0 | 0 | 0 |
| Smallest gap between adjacent gates at 0.3 V (ps) | 23.2 | 84.0 | 62.8 | 3.1 | 4.1 |
| Switch gate pulse width at VDD/2, widest and narrowest phase (ps) | 511.6, 509.8 | 445.2, 441.6 | 459.9, 456.6 | 536.7, 536.1 | 527.5, 526.2 |
| Saturation margin of the buffer input devices at rest, tone (mV) | 725 | 919 | 514 | 882 | 472 |
| Saturation margin at the two-tone peaks (mV) | 603 | 806 | 398 | 755 | 346 |
| Settled VDD current, clock static (mA) | 2.20 | 1.36 | 2.21 | 2.19 | 3.38 |
| VDD current with EN low, clock static (µA) | 0.07 | 0.01 | 0.32 | 0.08 | 17.4 |
| Input impedance at 433.92 MHz (ohm) | 95 − j170 | 74 − j183 | 79 − j182 | 113 − j154 | 111 − j169 |
| Input return loss against 50 ohm at 433.92 MHz (dB) | 2.09 | 1.57 | 1.67 | 2.59 | 2.27 |

The image rejection of identical paths is no longer the solver's floor alone. The extracted LO chain gives the four
phases slightly different widths (the widest and narrowest differ by 0.6 ps to 3.6 ps), which at slow_cold and
slow_hot leaves 54 dB to 56 dB (layout notes, LO chain). The saturation margin is V_G + |V_th| - V_D, the smallest of
the four input devices over the measurement window. The power at fast_hot is above 8 mW, and the specification gives
its power limit at tt only. The crossings of the specification's ranges and a mismatch run at fast_hot are recorded
in the crossing notes, on the schematic core.

The CI run took 22 min 27 s on 8 cores. The mixer's configuration runs beside the four drawn cells' configurations,
which run one after another:

| Part | Wall time |
|---|---|
| netlists, layout and extraction (`make netlists layout extracted`) | 10 s |
| tests (`make test`) | 11 s |
| signoff/mixer.toml with 7 cores: rows, the model bench at 5 corners and 20 samples, the LO leakage bench at 5 corners and 6 samples | 1179 s |
| signoff/mixer.toml: planted faults | 142 s |
| signoff/mixer.toml in all | 1322 s |
| signoff/switch_core.toml with 1 core, alongside: DRC, LVS, extraction, LEF, bandwidth row, layout fault | 186 s |
| then signoff/divider.toml with 1 core: DRC, LVS, extraction, LEF, toggle row (26 clock steps at 5 corners) | 381 s |
| then signoff/phase_gen.toml with 1 core: DRC, LVS, extraction, LEF, phase delay row, layout fault | 41 s |
| then signoff/lo_driver.toml with 1 core: DRC, LVS, extraction, LEF, transition row | 13 s |

Each tone transient took 147 s to 187 s of ngspice analysis time on one thread with eight runs sharing the host (181 s
at tt), each two-tone transient, at reltol = 1e-4, 241 s to 340 s, and each LO leakage transient 86 s to 96 s. The
extracted LO chain makes each transient about 40% longer than with its schematics. Run alone on the host (`signoff
sim` after the CI run), the tone transient at tt took 150.4 s, 0.4 s over the 2.5 CPU minutes that the Architecture
(Budgets, Simulation time) allows for it; the whole of CI stays within its 30 minutes. The front-end figures (input
impedance, LO leakage, compression, blocking, IIP2, supply rejection, clock duty range and harmonic response) are in
the datasheet.

## Results of the eight-path mixer

```
             EN ───────────────┬────────────────────┬──────────────────┐
                               │                    │                  │
 CK_P ──┐  ┌──────────┐ S0..S3 ┌┴───────────┐ P0..P7 ┌┴──────────┐     ┌┴────┐
 CK_N ──┴──│ divider4 │───────►│ phase_gen8 │───────►│lo_driver8 │x8   │bias │
   4xLO    │ 2 flops, │ S0B..  │  8 x NOR3  │        └────┬──────┘     └──┬──┘
           │ Johnson  │ S3B    └────────────┘             │ L0B..L7B      │ VBP
           └──────────┘                      ┌────────────▼───────────┐   │
 RF ──── 50 ohm source ──────────────────────│      switch_core8      │   │
                                             │ last driver, switch,   │   │
                                             │ 20.0 pF MIM per path   │   │
                                             └──┬───────────────────┬─┘   │
                                             B0..B7              B0..B7   │
                                           ┌───▼─────┐        ┌───▼─────┐ │
                                           │hr_buffer│ I      │hr_buffer│ Q ◄┘
                                           │ 5:7:5   │        │ 5:7:5   │
                                           └──┬──┬───┘        └──┬──┬───┘
                                             IP  IN             QP  QN
```

All figures are from the CI run of commit 7aee7d0 (`.ci/run` on a clean clone, `signoff run` on
signoff/mixer8.toml), on schematics: every cell of mixer8 (divider4, phase_gen8, lo_driver8, switch_core8,
hr_buffer and the four-path bias cell) is an xschem schematic, none is drawn yet, and the routes between the cells
are estimates in spice/mixer8.spice. ngspice 45 ran every transient with KLU at reltol = 1e-3, and the two-tone
bench at reltol = 1e-4. The mismatch rows are judged on 20 fixed-seed samples at tt. Rows marked open are in
signoff/pending with their reasons; the configuration's verdict is SIGNOFF OPEN while they stand.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| IF of a 433.92 MHz tone on I + jQ (MHz) | 1.9 to 2.1 | 2.0 | 2.0 | 2.0 | 2.0 | 2.0 |
| Conversion gain, source open-circuit voltage to differential I (dB) | ≥ 12 | 15.07 | 14.28 | 14.40 | 15.42 | 15.25 |
| Third-harmonic rejection, tone at 3xLO + 3 MHz, worse of I and Q (dB, own row) | ≥ 30 (stretch 40) | 48.45 | 44.14 | 46.75 | 51.46 | 46.94 |
| Fifth-harmonic rejection, tone at 5xLO + 1 MHz, worse of I and Q (dB, own row) | ≥ 30 (stretch 40) | 48.50 | 45.85 | 47.67 | 49.55 | 46.24 |
| Third-harmonic rejection, worst of 20 mismatch samples (dB, own row) | ≥ 30 (stretch 40) | 40.07 | | | | |
| Fifth-harmonic rejection, worst of 20 mismatch samples (dB, own row) | ≥ 30 (stretch 40) | 36.10 | | | | |
| Image rejection, worst of 20 mismatch samples (dB) | ≥ 30 (stretch 40) | 44.16 | | | | |
| -3 dB IF bandwidth (MHz) | ≥ 5 | 10.66 | 7.00 | 5.54 | 14.30 | 12.70 |
| In-band IIP3, available power (dBm) | ≥ -12 | -7.36 | -10.02 | -5.61 | -9.09 | -4.85 |
| Power with LO and RF applied (mW) | ≤ 8 at tt | 7.95 | 5.30 | 6.48 | 9.44 | 11.60 |
| Start-up, VDD current within 5% of its final value (µs) | ≤ 10 | 0.28 | 0.44 | 0.16 | 0.41 | 0.21 |
| Smaller IM3 product over the two-tone floor (dB, own row) | ≥ 20 | 41.6 | 46.6 | 26.1 | 51.3 | 26.5 |
| Highest clock at which divider4 divides, loaded by phase_gen8 (MHz, own row, open) | ≥ 2246 | 2591.5 | 1727.7 | 1900.5 | ≥ 3455.4 | ≥ 3455.4 |
| Peak VDD current after EN over its settled value (own row, open) | ≤ 1.5 | 1.00 | 1.00 | 1.01 | 2.29 | 1.00 |
| IF amplitude change between the window halves (%, own row, open) | < 0.1 | 0.020 | 0.18 | 0.033 | 0.049 | 0.018 |
| SSB noise figure, model estimate (dB, open) | ≤ 14 (stretch 11) | not measured | | | | |

The gain spread over the corners is 1.14 dB (limit 3 dB). The 20 mismatch samples read 40.1 dB to 49.3 dB of HR3,
36.1 dB to 54.2 dB of HR5 (the 40 dB stretch row is missed by five samples) and 44.2 dB to 63.3 dB of image
rejection. The planted combiner fault (input 1 of the I combiner with 7 units, input 2 with 5, a patch on the drawn
hr_buffer) reads HR3 = 12.4 dB at tt and fails hr3_typical, so it is caught. The divider's sweep stops at twice the
4xLO clock, so the fast corners read its last step. Three own rows are open. The divider misses its 30% margin at the
slow corners and still divides at the 4xLO clock there. The start-up peak at fast_cold is the one LO edge that EN
starts, and at tt and fast_hot the solver stepped over that edge, so the figures of 1.00 to 1.01 do not show the row
met. The IF drift figure reads the four tones' intermodulation products between a half window's bins and misses
most of a real change, so it shows the row at no corner (eight-path notes, Design failures). The noise figure and
the model's gain wait for the model's eight-path extension.

Figures printed with no row, same run:

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Image rejection, identical paths (dB) | 61.8 | 53.4 | 65.2 | 60.1 | 67.7 |
| Adjacent switch gates both above 0.3 V (ps a period) | 0 | 0 | 0 | 0 | 0 |
| Smallest gap between adjacent gates at 0.3 V (ps) | 19.7 | 61.1 | 75.0 | 10.4 | 7.8 |
| Conduction duty, time above 0.3 V over the LO period | 0.116 | 0.098 | 0.092 | 0.120 | 0.122 |
| Switch gate pulse width at VDD/2, widest and narrowest phase (ps) | 224.7, 224.5 | 176.9, 176.6 | 158.6, 158.2 | 241.0, 240.7 | 236.6, 235.9 |
| Input impedance at 433.92 MHz (ohm) | 45 − j298 | 40 − j280 | 49 − j277 | 65 − j321 | 60 − j318 |
| Input return loss against 50 ohm at 433.92 MHz (dB) | 0.42 | 0.42 | 0.52 | 0.52 | 0.49 |

With the combiner fault's HR3 of 12.4 dB against 48.5 dB, the weights are what set the harmonic rejection, and
the mismatch samples show that random path errors, not the 7 : 5 ratio (47.8 dB and 52.3 dB with ideal paths in
the synthetic case of the measurement tests), set its worst case. The eight-path notes give the cells, the measurement, the budgets against the plan and the
design failures.

CI takes more than its 30 minutes, and the eight-path configuration is the part that takes it. The CI run of
commit 7aee7d0 took 80 min 1 s on 8 cores, with the four-path mixer on 5 cores, the eight-path mixer on 3 and the
drawn cells on 1:

| Part | Wall time |
|---|---|
| signoff/mixer.toml with 5 cores | 2085 s |
| signoff/mixer8.toml with 3 cores: rows (25 tone runs, 5 response, 5 two-tone, 5 start-up and 5 divider sweeps) | 4491 s |
| signoff/mixer8.toml: the combiner fault, a tone run at tt | 285 s |
| signoff/mixer8.toml in all | 4776 s |
| the four drawn cells' configurations one after another, 1 core | 732 s |

Each eight-path tone transient took 258 s to 362 s of ngspice analysis time on one thread with nine runs sharing the
host (319 s at tt), each response transient 242 s to 390 s and each two-tone transient, at reltol = 1e-4, 536 s to
658 s. The plan's 2.5 CPU minutes for a tone run at tt is missed (eight-path notes, Design failures). After that run
.ci/run gives the eight-path configuration 5 cores and the four-path one 3, since the eight-path runs take more core
time. The CI run of commit 6a56f46, with that split and the same circuits, took 52 min 50 s: 3137 s for
signoff/mixer.toml on 3 cores and 3096 s for signoff/mixer8.toml on 5, still over the 30 minutes because of the
eight-path configuration.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 V to 1.98 V), ground and substrate |
| EN | input | static enable, active high; low resets the divider, opens every switch and turns the bias off |
| CK_P, CK_N | input | complementary 2xLO clock at 863.84 MHz, rail to rail, 50% duty |
| RF | input | single-ended RF from a 50 ohm source at VSS DC level, 19.5 kohm bleed to VSS inside |
| IP, IN | output | differential I baseband, each pin loaded by 1 pF |
| QP, QN | output | differential Q baseband (Q = B3 - B1), each pin loaded by 1 pF |

mixer8 has the same ports, except that CK_P and CK_N carry a complementary 4xLO clock at 1727.68 MHz (rail to
rail, 50% duty) and that Q is the Q combiner's output, 5 (B5 - B1) + 7 (B6 - B2) + 5 (B7 - B3).

## Running

```
python3 -m pip install -r requirements.txt
make && make test && make signoff
```

`make` netlists the xschem leaf cells into build/, draws the switch core and the three cells of the LO chain
(`make layout`: build/switch_core.gds, .mag and .lef, with each path's centroid and edge count printed, and
build/divider/, build/phase_gen/ and build/lo_driver/) and writes the core's extracted netlist (`make extracted`).
`make test` runs the measurement tests (the test command that CI runs), and `make signoff` runs `signoff run` on the
six configurations in signoff/. `$PYTHON_EXE doc/plots/layout.py` and `$PYTHON_EXE doc/plots/lo_layout.py` draw the
layout plots from the built GDS files. `make crossings` runs the crossings of the specification's ranges and the fast_hot mismatch run on the
schematic core, outside CI, from benches/crossings.toml. One bench at one corner runs with
`signoff sim signoff/mixer.toml tone --corner tt --samples 0` (the eight-path tone bench with
`signoff sim signoff/mixer8.toml tone --corner tt --samples 0`), and the model with `signoff sim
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
| cells/ | xschem schematics and symbols of the eleven leaf cells: six of the four-path mixer, and divider4, phase_gen8, lo_driver8, switch_core8 and hr_buffer of the eight-path one |
| layout/ | the Magic scripts that draw the switch core, the divider, the phase generator and the LO driver, and the script that joins the fingers of the core's extraction |
| spice/ | mixer.spice and mixer8.spice, the top levels |
| benches/ | ngspice testbenches, one a bench, and the stimulus files that they share |
| quadmix/ | raw-file reader, the FFT, the four- and eight-path tone measurements, response, two-tone, start-up, input impedance, LO leakage, blocker, IIP2 and supply rejection measurements, the edge timing of the LO cells, the model and its bench, the characterisation sweeps |
| signoff/ | configurations, the copies of the locked limits, and the pending list |
| tests/ | pytest tests, tests/cases (own inputs), tests/faults (planted faults) |
| doc/ | datasheet and its template, design review table, cell notes, design notes, eight-path notes, model notes, waveform notes, plots and the scripts that draw them (doc/plots), characterisation records (doc/records) |

## Pending

signoff/pending holds every open item, and CI prints it. In short:

- Eight-path mixer: the divider's 30% clock margin at the slow corners (1727.68 MHz at slow_cold against
  2246 MHz, after three recorded attempts), the start-up peak at fast_cold (one LO edge), the IF drift (a
  measurement that the four-tone window cannot answer), and the noise figure and the model's gain (the model is not
  yet extended to eight paths).
- The start-up benches of both mixers can step over the one LO edge that EN starts.
- The eight-path cells are not yet drawn and extracted.
