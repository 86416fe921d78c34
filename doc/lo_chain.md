# LO chain

The LO chain turns the 863.84 MHz differential clock into four non-overlapping 25% phases at the switch gates G0 to G3. The divider makes quadrature square waves I and Q at 431.92 MHz, phase_gen decodes them into P0 to P3 with four NOR3 gates, and one lo_driver per phase drives the active-low line LkB into the last inverter of switch_core, whose output is the switch gate Gk. Every stage is static CMOS from the kit's nfet_01v8 and pfet_01v8 with L = 0.15 µm. The chain holds 92 transistors: 34 in the divider, 26 in phase_gen, 6 in each lo_driver and the 8 of the last inverters in switch_core.

| Cell | Ports | Transistors |
|---|---|---|
| divider | CK_P CK_N EN I IB Q QB VDD VSS | 34 |
| phase_gen | I IB Q QB EN P0 P1 P2 P3 VDD VSS | 26 |
| lo_driver | A Y VDD VSS | 6 |

## Divider

The divider is a master latch (outputs I, IB) open while CK_P is high and a slave latch (outputs Q, QB) open while CK_N is high, with the master's data taken from QB. The master output is I, so Q lags I by a quarter LO period from any start state, and (I, Q) steps through (1,0), (1,1), (0,1), (0,0).

Each latch is a differential clocked-inverter (C2MOS) stage. A shared NMOS tail (clock device, then enable device) pulls one output low through its data NMOS while a shared PMOS head (clock device, then enable device) pulls the other output high through its data PMOS. Both outputs are therefore driven by the same clock event. Every rising output and every falling output takes the same path, so the remaining skew between a rise and a fall is the same for I, IB, Q and QB and does not become a difference between phases. A weak cross-coupled inverter pair holds the state while the latch is closed, so the latch is static.

| Instance (master M, slave S) | Device | W (µm) / fingers | Function |
|---|---|---|---|
| MNM0, MNS0 | nfet_01v8 | 4 / 2 | enable tail, gate EN |
| MNM1, MNS1 | nfet_01v8 | 4 / 2 | clock tail, CK_P (master) or CK_N (slave) |
| MNM2, MNM3, MNS2, MNS3 | nfet_01v8 | 2 / 1 | data pull-down |
| MPM0, MPS0 | pfet_01v8 | 16 / 4 | enable head, gate ENB |
| MPM1, MPS1 | pfet_01v8 | 16 / 4 | clock head, CK_N (master) or CK_P (slave) |
| MPM2, MPM3, MPS2, MPS3 | pfet_01v8 | 6 / 2 | data pull-up |
| MPM4, MPM5, MNM4, MNM5 (and S) | pfet / nfet | 1.5 / 1 and 1 / 1 | keeper |
| MPM6, MNM6 (and S) | pfet / nfet | 2 / 1 and 1 / 1 | reset, IB or QB pulled high and I or Q pulled low |
| MPM7, MNM7 (and S) | pfet / nfet | 2 / 1 and 1 / 1 | dummies, off, balance the reset load |
| MPE, MNE | pfet / nfet | 2 / 1 each | EN inverter |

The heads are wide because the pull-up is a three-high PMOS stack that must still switch quickly at 1.62 V. Their width brings the output rise within 10 ps to 75 ps of the fall (table below), and a slow rise would widen every phase. Each output drives exactly two NOR inputs plus the other latch's data pair. Its wiring inside the divider and inside phase_gen is drawn (see the layout notes), and the route between the two cells is a 10 fF estimate in spice/mixer.spice. CK_P and CK_N each load the clock source with one 4 µm tail and one 16 µm head.

## Phase generator

Each phase is a NOR3 of one I-side input, one Q-side input and ENB:

| Output | Inputs | Starting input | Ending input |
|---|---|---|---|
| P0 | IB, Q, ENB | IB | Q |
| P1 | IB, QB, ENB | QB | IB |
| P2 | I, QB, ENB | I | QB |
| P3 | I, Q, ENB | Q | I |

A phase starts on the falling edge of its starting input. In every gate the PMOS stack is, from VDD, ENB, then the ending input, then the starting input next to the output, so every phase starts through the same stack position and the I-started and Q-started phases have the same delay. ENB never switches while the mixer runs, and its device at the supply end keeps the stack's internal nodes charged. The PMOS are 6 µm (2 fingers) each and the NMOS 2 µm, twice the first cut, because the NMOS that ends a phase gave the second largest share of the phase error under mismatch (see the design notes). A narrower stack made the rise far slower at slow_cold than at the fast corners, which spread the phase width over corners (see Design history). The EN inverter (MPE 2 µm, MNE 1 µm) drives the eight ENB gates. The route from each output to its driver is a 20 fF estimate in spice/mixer.spice.

## LO driver and last inverter

lo_driver is three inverters (MP1/MN1 1.5/2.5 µm, MP2/MN2 1.6/2 µm, MP3/MN3 10/4 µm), so Y is the inverted phase (LkB). Stage 3 drives the 30 fF estimate of its route to the core (in spice/mixer.spice) and the last inverter, whose drawn input adds 6 fF. The last inverter in switch_core (MP0 to MP3 18 µm in 6 fingers, MN0 to MN3 12 µm in 4 fingers) drives the 48 µm switch gate, about 100 fF. The four copies of both are identical.

## Non-overlap

Adjacent switch gates must never both be above 0.3 V, because a switch conducts from about V_tn. The turn-off of phase k and the turn-on of phase k+1 come from the same divider event (for P0 and P1 the slave edge, where Q rises and QB falls), so the margin is set by the difference between the turn-on and turn-off paths. Three things make the turn-on path slower:

- The NOR rises through three series PMOS and falls through one NMOS.
- Driver stage 2 has a weak PMOS on the turn-on path. Stage 1 pulls down hard (2.5 µm NMOS), because its first-cut weak NMOS (0.5 µm) set most of the phase error under mismatch.
- The last inverter's 12 µm pull-down turns a gate off in 22 ps to 37 ps (20% to 80%), faster than the 41 ps to 62 ps turn-on, so a gate is below 0.3 V early.

The divider adds the opposite skew, because its output rise is slower than its fall. The sizes were set so that the gap at 0.3 V is smallest at the fast corners, where the edges are fastest, and the fraction of time above 0.3 V stays between 0.21 and 0.24. The four phases are identical in the schematic, so their widths and spacings differ only by numerical noise. Under mismatch the gap at fast_hot is recorded by `make crossings` in the crossing notes.

## Enable and reset

While EN is low, the enable devices open both clocked stacks and the reset devices force I = Q = 0 (IB = QB = VDD) in both latches. The reset pulls both sides of each latch, so the keeper never decides the state. Because the clocked stacks are open, the state holds with the clock running, and no latch depends on the simulator's operating point. ENB also holds every NOR output low, so all four switches are open. The reset PMOS is gated by EN itself, so it releases as the tail turns on, and the EN inverter is wide enough that the reset NMOS and the PMOS heads follow one gate delay later.

EN is asynchronous to the clock. When it rises while CK_N is high, the slave is open in state (0,0) and P3 may produce a runt, which the drivers filter. When it rises while CK_P is high, the master writes I = 1 at once and the sequence starts from P0 or P1. A release close to a clock edge can leave the first phase after release stretched (741 ps above 0.3 V at slow_cold, against 476 ps in steady state). No overlap was seen after either release instant at any corner.

## Simulated figures

The table below is that of the first-cut sizes (stage 1 NMOS 0.5 µm, NOR NMOS 1 µm). The gaps and shares of the present sizes are in the design notes (Image rejection set by the LO path), and the phase widths of every corner are printed by the tone bench.

The figures come from a chain testbench run with ngspice through `signoff sim` at each corner. It contains divider, phase_gen, four lo_driver and switch_core, with RF tied to ground through 50 ohm. The clock comes from two complementary 0 V to VDD pulse sources with 50 ps edges through 50 ohm each (period 1.1576 ns), and EN rises at 5 ns with the clock running. The transient is 60 ns with a 5 ps maximum step, and the figures are taken over 16 LO periods from 20 ns. The testbench is a scratch deck and is not kept in the repository. Power is that of divider, phase_gen, the four lo_driver and the four last inverters, without the clock source.

| Figure | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| adjacent gates both above 0.3 V, per LO period (ps) | 0 | 0 | 0 | 0 | 0 |
| smallest gap between adjacent gates at 0.3 V (ps) | 34.5 | 102.0 | 56.0 | 19.5 | 16.2 |
| fraction of time above 0.3 V, each gate | 0.235 | 0.206 | 0.226 | 0.242 | 0.243 |
| gate pulse width at VDD/2 (ps) | 506.8 | 437.1 | 476.0 | 527.2 | 524.3 |
| spread of the four widths (ps) | 0.02 | 0.06 | 0.04 | 0.01 | 0.01 |
| spread of the four rising-edge spacings (ps) | < 0.01 | 0.01 | < 0.01 | < 0.01 | 0.01 |
| gate rise, 20% to 80% (ps) | 48.9 | 61.1 | 62.1 | 41.1 | 45.3 |
| gate fall, 80% to 20% (ps) | 27.4 | 31.5 | 36.8 | 22.0 | 26.2 |
| divider clock to output, rising output (ps) | 119.3 | 170.7 | 147.5 | 95.7 | 97.6 |
| divider clock to output, falling output (ps) | 89.6 | 97.1 | 134.1 | 64.9 | 87.5 |
| divider spare time, share of the 578.8 ps half period | 79% | 71% | 75% | 84% | 83% |
| power (mW) | 1.61 | 1.22 | 1.32 | 1.96 | 2.21 |
| gate maximum while EN is low (V) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |

At every corner the gates pulse in the order 0, 1, 2, 3, both with EN released at 5 ns (CK_P high) and at 5.6 ns (CK_N high). The divider budget in the Architecture (Budgets) asks for 40% spare at slow_cold, and 71% is met. The Architecture's LO chain budget is about 1.3 mW, and the chain draws 1.61 mW at tt.

The testbench's transient takes 8 s to 9 s of ngspice CPU time (`rusage`) for 60 ns at tt with the 5 ps maximum step, about 130 s to 155 s per microsecond, on a host shared with other runs. With a 20 ps maximum step it takes 6 s (100 s per microsecond) and gives the same figures within 0.5 ps. Replacing the 144 MIM units with four lumped capacitors did not shorten the run noticeably, so the time goes into the transistors.

## Drawn cells

The three cells are drawn in Magic (layout notes, LO chain), and every whole-mixer bench simulates their extraction.
Each cell also has a configuration of its own (signoff/divider.toml, signoff/phase_gen.toml, signoff/lo_driver.toml)
that signs off its layout and judges one figure on its extraction alone, loaded by schematic copies of its next
stage's input devices and the estimated route. The reasons for the three limits are in those configurations and in the
design notes (Rows of the drawn LO cells). The figures below are from the CI run of commit dce90aa.

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| divider: highest clock at which it divides, outputs loaded by schematic copies of the four NOR3 gates and 10 fF (MHz) | ≥ 1123 | 2160 | 1469 | 1469 | 2937 | 2678 |
| phase_gen: largest difference of the four phases' delays from their starting input (ps) | ≤ 2 | 0.71 | 1.02 | 0.75 | 0.62 | 0.52 |
| phase_gen: delay from the starting input's fall to the phase's rise (ps) | | 148.6 | 233.1 | 174.8 | 124.3 | 114.0 |
| phase_gen: delay from the ending input's rise to the phase's fall (ps) | | 100.2 | 103.4 | 128.5 | 82.8 | 96.1 |
| phase_gen: largest difference of the four widths (ps) | | 1.11 | 1.49 | 1.22 | 0.98 | 0.90 |
| lo_driver: output rise, 20% to 80% (ps) | | 68.2 | 96.9 | 85.9 | 54.9 | 57.5 |
| lo_driver: output fall, 20% to 80% (ps) | | 75.1 | 87.3 | 104.9 | 59.7 | 70.5 |
| lo_driver: slower output edge (ps) | ≤ 150 | 75.1 | 96.9 | 104.9 | 59.7 | 70.5 |
| lo_driver: delay from A rising to Y falling (ps) | | 218.2 | 308.4 | 293.2 | 170.5 | 182.8 |

On its extraction, with each output loaded by schematic copies of the phase generator's NOR3 gates and 10 fF, the
divider divides up to 1.70 times the LO clock at the slow corners, against 2.50 times (2160 MHz) as a schematic with
the same bench (`signoff sim` of divider_toggle with --schematic at slow_cold, on the tree after commit 7e394c5). Each
of its outputs carries 21.5 fF of wire inside the cell. Its load in the mixer is heavier than that bench's: the drawn
phase generator adds 11.4 fF to 11.6 fF of wire to each input (layout notes, Extraction of the LO chain) and drives
the four drawn LO drivers. With the drawn phase generator, the routes and the four drawn LO drivers as its load, the
extracted divider fails at 1.6 times the clock at slow_cold, and in the whole mixer the divider fails at 1.5 times the
clock at slow_cold. The 863.84 MHz clock divides at every corner. In the whole mixer the extracted chain gives the
four gate pulses widths that differ by 0.6 ps to 3.6 ps over the corners, where the schematics gave identical ones,
and narrows the conduction window at slow_hot from 0.230 to 0.223 of the period, which takes the bandwidth there to
5.01 MHz (README, Results).

## Design history

The divider was first built from ratioed latches, in which an NMOS write pair pulls one output down against a cross-coupled PMOS pair. The other output then rises only after the first one has fallen, so the rise came 140 ps after the fall at tt and 210 ps after at slow_cold, and every phase grew wider by that amount. The differential clocked-inverter latch drives both outputs from the same clock edge and replaced it.

With 2 µm and then 4 µm NOR PMOS and strongly skewed minimum-width driver stages, the non-overlap came almost entirely from delay ratios that grow at low supply and low temperature. The fraction above 0.3 V was 0.23 to 0.24 at tt and only 0.10 to 0.16 at slow_cold, which would cost bandwidth. Widening the NOR PMOS to 6 µm made the rise track the fall over corners. Most of the remaining skew now comes from the last inverter's strong pull-down (12 µm instead of 3 µm) and a mild skew in the first two driver stages.

The first EN inverter (0.84 µm and 0.42 µm) drove 32 µm of head gates, so ENB fell slowly and the reset NMOS was still on after the tails had turned on. The master's write and its reset then fought, both master outputs sat near 0.3 V and the phases were garbled for about 2 ns. The inverter was widened to 2 µm for both devices.

A reset that only pulled IB and QB high through a 2 µm PMOS lost against a 1 µm keeper NMOS. With EN low, IB sat at 0.4 V and I = Q = 1, a state that the gates hid because ENB held every NOR low. The reset now also pulls I and Q low.

With a weak keeper (0.84 µm and 0.6 µm), a release just before a CK_P falling edge at slow_cold left a half-written master that took about 1.5 ns to resolve. It produced a 0.39 V runt on G0 and skipped G1. The keeper was widened to 1.5 µm and 1 µm. The same release now gives one stretched first phase and no runt.
