# Eight-path harmonic-rejection mixer

mixer8 (spice/mixer8.spice) is the eight-path version of the mixer. It takes the same 433.92 MHz input from the
same 50 ohm source and gives the same 2 MHz IF on differential I and Q, and it also rejects tones near the third
and fifth LO harmonics. Eight nfet_01v8 switches connect RF to eight baseband capacitors in eight non-overlapping
12.5% phases, so capacitor k holds the input sampled at LO phase k·45°. Two combiners weight the differences
B_k − B_(k+4) by 5 : 7 : 5 unit pairs, an integer ratio close to 1 : √2 : 1, which cancels every LO harmonic
except 8m ± 1 up to the ratio's error:

| Output | Input 1 (weight 5) | Input 2 (weight 7) | Input 3 (weight 5) |
|---|---|---|---|
| I | B7 − B3 | B0 − B4 | B1 − B5 |
| Q | B5 − B1 | B6 − B2 | B7 − B3 |

With B_k = a·cos(x + k·45°) for the wanted tone, I = 2(7 + 5√2)·a·cos x and Q = 2(7 + 5√2)·a·sin x, so the upper
sideband reads at +2 MHz on I + jQ. Each odd capacitor drives one input of each combiner (ten units of gate), each
even one a single input of weight 7.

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

## Ports

As the four-path mixer, except that CK_P and CK_N carry a complementary 4xLO clock at 1727.68 MHz (rail to rail,
50% duty) and Q is formed by the Q combiner of the table above.

## Cells

| Cell | Ports | Content |
|---|---|---|
| divider4 | CK_P CK_N EN S0 S1 S2 S3 S0B S1B S2B S3B VDD VSS | two master-slave flip-flops of the four-path latch in a Johnson ring, 68 transistors |
| phase_gen8 | S0..S3 S0B..S3B EN P0..P7 VDD VSS | eight NOR3 gates behind one shared enable header |
| lo_driver8 | A Y VDD VSS | three inverters, eight copies |
| switch_core8 | RF L0B..L7B B0..B7 VDD VSS | last driver inverter, 48 µm switch and 11 MIM units of 30 µm × 30 µm for each path, 19.5 kohm RF bleed |
| hr_buffer | INP1 INN1 INP2 INN2 INP3 INN3 OUTP OUTN VBP EN VDD VSS | three source-degenerated PMOS pairs of 5, 7 and 5 equal units into one pair of res_high_po loads |
| bias | EN VBP VDD VSS | the four-path constant-g_m cell |

### divider4

Each latch is the four-path cell's clocked-inverter latch at three times its width (heads 48 µm, tails 12 µm, data
devices 18 µm and 6 µm), with the four-path keeper, reset and dummy devices. S0 and S2 are masters open on CK_P, S1
and S3 slaves open on CK_N. S1 takes S0, S2 takes S1, S3 takes S2 and S0 takes S3 inverted, so the four outputs
change one after another on alternate clock edges and, with their complements, form eight square waves at the LO
289.4 ps apart (S4 = S0B to S7 = S3B). A two-flop Johnson ring has no unused state. EN low resets every latch output
low and opens the clock heads and tails. The tails are enabled by ENT, one inverter after ENB, so that a latch open
at the moment of release is not half written by tails that start before the heads.

### phase_gen8

P_k = NOR(S̄_k, S_(k+1), ENB), indices modulo 8, is high from S_k's rise to S_(k+1)'s. The starting input S̄_k is
the PMOS next to the output in every gate. The enable is one 144 µm PMOS header from VDD to a local supply shared by
the eight gates, so each gate's own pull-up stack is two high, plus a 1 µm ENB pull-down in each gate. The end
input's NMOS is 10 µm, because its fall closes the phase and sets the gap at the fast corners, and the start input's
PMOS is 16 µm, because its rise opens the phase and must finish within the window at slow_cold.

### lo_driver8 and the last inverter

lo_driver8 is the four-path driver with a stronger second and third stage (2/4.5 µm and 10/6 µm against 1.6/2 µm and
10/4 µm), so that a 12.5% phase still reaches the rail at slow_cold. The non-overlap comes from the NOR rather than
from a skewed driver. The last inverter in switch_core8 (18/12 µm) and the switch (48 µm, 16 fingers) are the
four-path sizes.

### hr_buffer

A unit is the four-path buffer pair divided by 20: a 45 µm pfet_01v8 of 9 fingers at L = 0.35 µm a side, with a
17 µm tail at L = 0.5 µm (0.85 times the bias cell's reference diode) and a source resistor of two res_high_po units
in series a side. Each pair is n units: its input device and its tail are one device of n unit widths and n·(unit
fingers), and its source resistors are n units in parallel (the kit symbol's mult), so every unit carries the same
g_m, R_S and I_D and a pair's weight is its unit count. One device of n units draws its mismatch over its whole area,
which is what n separate units average to, and ngspice evaluates 18 transistors a combiner instead of 104. Each pair
keeps its own tail and degeneration, because tied sources would average the weights away. The loads are three
sections of two units in parallel a side (1.05 kohm at tt). The ratio of input 2's gain to that of inputs 1 and 3 is
1.4000 at every corner, and its spread over ten mismatch samples at tt is 0.42% (one sigma).

## Benches and measurement

The eight-path decks are benches/tone8.sp, response8.sp, twotone8.sp, startup8.sp and divider4_toggle.sp, with the
clock, enable, source and loads of benches/stimulus.spice shared with the four-path harness. The tone bench carries
four tones of -40 dBm each: the wanted tone at LO + 2 MHz, a second fundamental tone at LO + 4 MHz, the third-harmonic
tone at 3xLO + 3 MHz and the fifth-harmonic tone at 5xLO + 1 MHz. `python3 -m quadmix tone8` reads it over 0.5 µs to
1.5 µs (1 MHz bins). The gain is the I amplitude at 2 MHz over the wanted tone's open-circuit amplitude, and the
image rejection compares +2 MHz with -2 MHz on I + jQ. For HR3 and HR5 the gains at 2 MHz and 4 MHz of one channel
give a single pole (1/gain² linear in f²), whose gain at 3 MHz or 1 MHz is divided by the harmonic tone's conversion
gain to that bin. Both are read on differential I and on differential Q, and the worse is the figure. The IF drift
takes the other three tones out with a fit over the whole window before it compares the halves, because a half
window puts the 1 MHz and 3 MHz tones off its bins. That fit also takes out most of a real change of amplitude, and
the products at odd MHz still leak, so the drift row is open (Design failures).

The measurement tests (tests/test_tone8.py) build the outputs from eight capacitors at the plan's sampling phases,
with a single pole and an LO ripple: the ideal 5 : 7 : 5 combiners read +2 MHz and HR3 = 47.8 dB, HR5 = 52.3 dB, a
mirrored Q reads as image, exchanged weights read HR3 near 13 dB, residues of known size at ±3 MHz and ±1 MHz read
their own HR3 and HR5 behind ideal 1 : √2 : 1 weights, a residue on Q alone is the figure, and a missing or cut raw
file fails.

## Decisions

- The combiner units of one pair are drawn as one device of n unit widths (mismatch over the pair's area) and one
  resistor of mult n, for the run time (Design failures, First tone transient too slow).
- signoff/mixer8.toml runs ngspice with KLU, which ran the eight-path tone transient faster than the default solver
  in scratch runs; the drift figure at slow_cold was the same with either solver. No bench of this configuration
  runs .noise.
- The combiner fault exchanges the input ports 1 and 2 in the drawn hr_buffer, and both combiners are instances of
  that cell, so both carry it. The I combiner then forms 7 (B7 − B3) + 5 (B0 − B4) + 5 (B1 − B5), as in the plan.
- The routes between cells are estimates in spice/mixer8.spice: 10 fF on each divider output, 20 fF on each phase,
  30 fF on each LkB, 30 fF on each odd capacitor (two combiners) and 20 fF on each even one.
- The divider keeps the four-path latch at three times its width, which divides at the 4xLO clock at every corner
  with the phases intact, and its 30% margin row stays open after three attempts (Design failures, Phases collapsed
  at slow_cold with a faster divider), until the rest of the specification is built.
- The enable releases the ring in its reset state, which is a valid state with P7 high, so one switch conducts
  while the clock is static. A reset state with no phase high is not a state of the ring, and holding the phases
  low until the clock runs would only move the same edge out of the start-up bench, so the start-up peak row stays
  open with its figure.

## Results

The figures of every row at every corner, the mismatch samples and the combiner fault are in the README (Results
of the eight-path mixer), from the CI run of commit 7aee7d0. function_typical, the gain, the HR rows, the image
rejection, the bandwidth, IIP3, power, start-up and the two-tone floor are met at every corner where they are
judged. The divider's toggle row, the start-up peak and the IF drift are open with their figures and reasons in
signoff/pending; the noise figure and the model's gain wait for the model.

The waveforms of the tt tone run of that CI run were read over the measurement window (0.5 µs to 1.5 µs): the eight
switch gates swing from -0.02 V to 1.85 V, and their fundamentals at the LO step by -45.00° ± 0.02° from one to the
next; adjacent gates are never both above 0.3 V, with 19.7 ps of gap at least. The eight capacitors carry 6.11 mV
to 6.12 mV of the 2 MHz tone each, 45° apart in IF phase (74.3°, 119.2°, ..., 29.2°), at a DC level of 0.7 mV
(the RF bleed holds them at VSS), with 0.56 mV of LO ripple. VBP stands at 0.6606 V with no movement above
0.01 mV. The four combiner outputs sit at 0.357 V with 17.9 mV of 2 MHz tone each, and swing between 0.32 V
and 0.39 V. The divider outputs are not saved in the tone bench; in the divider bench at slow_cold (scratch run on
the tree of commit 7aee7d0) they change 289.4 ps apart with duties of 0.480 at the 4xLO clock.

## Budgets measured

Each budget of the eight-path plan (Budgets) beside the measured figure:

| Budget | Plan | Measured |
|---|---|---|
| Conduction duty, gate above 0.3 V over the LO period | 0.125 ideal; about 0.077 at slow_hot, 0.06 to 0.073 at slow_cold | 0.116 at tt, 0.098 at slow_cold, 0.092 at slow_hot (CI run of commit 7aee7d0) |
| Capacitor for 5.5 MHz at the worse slow corner | about 10 units (18.2 pF) | 11 units (20.0 pF): 7.00 MHz at slow_cold and 5.54 MHz at slow_hot (CI run of commit 7aee7d0); with 10 units, 6.08 MHz at slow_hot (`signoff run` on the tree of commit 3df1a53) |
| Power at tt | 4.0 mW LO chain, 3.2 mW combiners, 7.2 mW in all | 5.24 mW LO chain (divider4 1.95, phase_gen8 0.73, eight lo_driver8 1.44, last inverters 1.13), 2.70 mW bias cell and combiners, 7.95 mW in all |
| Noise estimate's inputs | core factor 1/(4D·sinc²(πD)) about 5.2 dB at D = 0.077; combiner 1.6 dB over one pair; about 11.4 dB at slow_hot | core factor 3.5 dB at tt, 4.2 dB at slow_cold and 4.4 dB at slow_hot from the measured duties; combiner as planned (14.1 of 17 units carry signal); the noise figure itself waits for the model |
| Divider's spare time at slow_cold | the four-path latch's 170 ps, about 40% of 289.4 ps spare | clock edge to output 165 ps (rise) and 119 ps (fall) at the 4xLO clock loaded by phase_gen8, 43% of 289.4 ps spare on the slower edge; the ring still skips an edge at 1.1 times that clock |
| Gain at tt | 15.7 dB with g_u = 0.22 | 15.07 dB |
| HR3 and HR5 | 47.8 dB and 52.3 dB with ideal paths; about 37 dB and 34 dB at the worst of 20 samples | 48.45 dB and 48.50 dB at tt; 40.1 dB and 36.1 dB at the worst of 20 samples |
| Tone run at tt | 2.5 CPU minutes | 530 s at first (cells of commit 4c7e394, host shared); 254 s alone (tree of commit 3df1a53); 319 s in CI with nine runs sharing the host |

The power split comes from a scratch tone run at tt on the tree of commit 7aee7d0 with a 0 V source in each block's
supply; its total, 7.947 mW, is the CI figure. The divider's edge times come from the divider bench at slow_cold
(`signoff sim`, same tree). The LO chain takes 1.2 mW more than planned: the NOR gates and the drivers take 2.17 mW against 0.9 mW (lo_driver8
has stronger second and third stages) and the divider 1.95 mW against 1.4 mW (three times the four-path latch width
at twice the clock), while the last inverters take 1.13 mW of the 1.7 mW planned for the switches and last stages.
The combiner units were cut to a 17 µm tail, 0.85 times the bias cell's reference, to hold the 8 mW row, and the
bias cell and combiners take 2.70 mW against the planned 3.2 mW. The duties at both slow corners are higher than the
plan's estimate (0.077 and 0.06 to 0.073): the eight-path chain loses 62 ps of the 289.4 ps window at slow_cold and
76 ps at slow_hot, so 11 units give the bandwidth that the plan gave 10.

## Design failures

**First tone transient too slow.** The first tone transient at tt, with each combiner drawn as 52 separate unit
transistors and ngspice's default solver, took 530 s of analysis time on the cells of commit 4c7e394, with other
runs sharing the host, against the 2.5 CPU minutes that the eight-path plan (Budgets, Simulation time) allows.
Cause: 104 combiner transistors of identical bias, each evaluated on its own. Fix: each pair became one device of n
unit widths a side, with its resistors as one instance of mult n (ngspice honours the kit symbol's mult: m = 5
gave 140.27 ohm both ways), and the configuration runs KLU. Run alone, the tt tone transient then took 254 s on the
tree of commit 3df1a53, which still misses the plan's 150 s; that budget is recorded as missed, and the CI time it
costs is stated in the README.

**Phases collapsed at slow_cold with a faster divider.** To raise the divider's highest clock, a version of
divider4 passed the ring through the latches' internal nodes and drove S0..S3B through output inverters. Its
highest clock was 2591.5 MHz at slow_cold with 1.82 mW, but the output inverters' unequal rise and fall delays
narrowed every phase: the conduction duty fell to 0.067 at tt and the phases collapsed at slow_cold. Sweeps of the
output inverters' PMOS and NMOS and of the data PMOS traded the smallest gap at fast_hot against the phase height at
slow_cold (for example -1.6 ps of gap with a 0.943 VDD peak, or +7.1 ps with 0.76 VDD), and none gave both. These
were scratch runs of drawn variants that were not kept. Fix: the divider went back to the four-path latch at three
times its width with its outputs taken straight from the latches, and the divider's row is open in signoff/pending.

**Combiner power over the row.** With a 21 µm unit tail (the plan's 0.83 times the four-path buffer current) the
power at tt was over the 8 mW row, because the LO chain takes 5.24 mW against the plan's 4.0 mW. Fix: the unit
tail became 17 µm, 0.85 times the bias cell's reference diode, and the power at tt is 7.95 mW (CI run of commit
7aee7d0), with 2.70 mW in the bias cell and the combiners.

**The IF drift read the half window's leakage.** The first drift figure compared the 2 MHz amplitude of the two
halves of the window directly, and the 1 MHz and 3 MHz harmonic residues, half a bin off a half window's bins,
leaked into it. The whole-window fit of the other three tones, taken out before the halves are compared, removed
that leakage, but it still reads 0.18% at slow_cold, where a run of 2.5 µs on the tree of commit 7aee7d0 (the tone
bench with its stop time raised, `signoff sim` at slow_cold) gives the same gain, 14.276 dB, over 0.5 µs to
1.5 µs and over 1.5 µs to 2.5 µs. Cause: the four tones make intermodulation products at every integer MHz, and
those at odd MHz (5 MHz and 7 MHz about 54 dB and 56 dB under the wanted tone on differential I at slow_cold in that run) lie between a half window's
bins. Taking them out too would not help: a change of amplitude between the halves lives in the sidebands at odd
MHz offsets from the wanted tone, so the whole-window fit of the 1 MHz and 3 MHz tones already takes out most of a
real drift. A synthetic tone whose amplitude rises by 1.0% between the halves reads 0.24% through this measurement
and 1.0% without the fit. The row is open in signoff/pending until a drift check that a four-tone window can answer is built.

**Start-up peak at fast_cold.** The peak VDD current after EN rises reads 2.29 times its settled value at
fast_cold (CI run of commit 7aee7d0): a 3.45 mA edge of about 30 ps, 6 ns after EN starts to rise, over a settled
1.51 mA. Cause: the ring's reset state has P7 high once the enable releases the NOR gates, so one lo_driver8 and
one last inverter switch and charge one switch gate, as every LO edge does in operation; the bias cell settles
without overshoot. At tt and fast_hot the solver stepped 61 ps and 77 ps across that edge, so their figures of
1.00 do not show the edge. One attempt, two small inverters buffering EN to the enable devices (on the divider version that was not kept), left the spike as
it was. The row is open in signoff/pending, and the start-up benches' step bound is recorded there too.

**A rise on the window's first edge.** The divider's count of output rises in the last 64 clock periods refused a
run whose output rose exactly on the window's first clock edge, counting 15 rises of 16. Fix: 15 or 16 rises are
accepted, and the spacing check stays; tests/test_edges.py has the case.
