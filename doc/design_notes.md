# Design notes

These notes record the failures met while the whole mixer was put together, each with its cause and fix, and the
decisions taken where the specification and the architecture leave a choice. The failures met inside single cells
are in the notes of those cells (LO chain, IF buffer and bias cell).

## Failures

**Switch too narrow for slow_hot.** The switch was first sized at 42 µm, the width that the architecture (Budgets,
Bandwidth) derives from 17 ohm at tt. In the kit's models the on-resistance of that switch was 33 ohm at
slow_hot, above the 30 ohm budget of the switch core
(Blocks), because the 1.62 V gate drive at 125 C costs more than the 1.8 times that the budget assumed. The
switch is now 48 µm in 16 fingers, 19 ohm at tt and 28.8 ohm at slow_hot, which adds 14% to the gate load of
the last driver stage.

**Bias settling inside the measurement window.** With the first start-up injector (XM7 of the bias cell at 1 µm
by 1 µm) the reference took 0.9 µs after EN rising to come within 5% of its final value. The tone bench raises EN
at 5 ns and measures from 0.5 µs, so the buffer outputs still carried a common-mode ramp of tens of millivolts in
the window, and the differential I and Q were read with a moving gain. The image rejection at tt read 36 dB on
identical paths, which is a measurement artefact and no mismatch. XM7 became 4 µm by 0.5 µm, which brings the
reference within 5% in 0.3 µs to 0.5 µs after EN. The same tone run then read 66.6 dB at tt. The stronger
injector overshoots (the tails reach about three times their final current some 65 ns after EN) and then
recovers through the loop, which the waveform notes show.

**Transient time against the CI budget.** At reltol = 1e-4 the whole-circuit tone transient (1.5 µs with a 5 ps
step limit) took 217 s of ngspice CPU time at tt, too close to the 4 CPU-minute limit for a slower CI host. The
configurations run at ngspice's default reltol = 1e-3. At tt the tone figures agreed within 0.01 dB and the
two-tone figures within 0.07 dB (IIP3 -6.18 dBm against -6.24 dBm, saturation margins within 0.4 mV), and the
transient takes 98 s to 108 s.

**Image rejection set by the LO path.** The first whole mixer read 38.7 dB of image rejection on its worst tt
mismatch sample (sample 17, signoff run of the landed design), under the 40 dB stretch row, with an I/Q phase error
of 0.53 degrees standard deviation. To find the stages that set it, a scratch copy of the tone deck saved every
stage output (divider, NOR, the three driver stages, the last inverter) and ran 40 ns at tt for seeds 1 to 20 with
the kit's mismatch models, as signoff draws its samples. The shift of each edge against the nominal run was split
into the increments of each stage, and the increments common to the four paths were removed, because only the
differences between paths make a phase error. An image rejection was also estimated from the conductance-weighted
first harmonic of each gate waveform. It read 38.3 dB for sample 17 against 38.7 dB from the whole mixer, so the LO
path alone explains the worst sample. The decks were scratch testbenches and are not part of the project.

| Stage, edge | Spread before (ps) | Spread after (ps) |
|---|---|---|
| driver stage 1, turn-on (its NMOS pulls X1 down) | 6.81 | 1.25 |
| NOR, turn-off (one NMOS pulls P down) | 3.44 | 1.42 |
| driver stage 2, turn-on (its weak PMOS) | 1.46 | 1.10 |
| driver stage 1, turn-off | 1.02 | 0.73 |
| divider, NOR turn-on, stage 3, last inverter | 0.2 to 0.9 | 0.2 to 0.9 |

Spread is the standard deviation over the 20 samples and four paths. The first driver stage's NMOS (0.5 µm, the
weak device that delayed the turn-on) and the NOR NMOS (1 µm) dominated. Making the weak device longer at the same
W/L (2 µm by 0.6 µm) cut its spread to 0.8 ps, but every gate then turned on later at the slow corners, and the
share of the period above 0.3 V at slow_hot fell from 0.226 to 0.211, which would cost the bandwidth at slow_hot
its margin. A sweep of 22 variants of stage 1, stage 2 and the NOR NMOS (W and L) showed that, for a given gap at
fast_hot, the landed sizing already gave the widest window at slow_hot, because any delay-based skew grows about four
times from fast_hot to slow_hot. The chosen sizes keep the landed timing and widen the devices at L = 0.15 µm:
stage 1's NMOS is 2.5 µm and the NOR NMOS are 2 µm. The stage-1 inverter now pulls down hard, and the turn-on delay
comes from the NOR's PMOS stack, the weak PMOS of stage 2 and the last inverter.

| Figure (nominal, scratch LO deck) | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gap between adjacent gates at 0.3 V, before (ps) | 34.8 | 102.2 | 56.2 | 19.6 | 16.5 |
| gap between adjacent gates at 0.3 V, after (ps) | 32.0 | 97.5 | 53.6 | 18.4 | 11.9 |
| share of the period above 0.3 V, before | 0.235 | 0.207 | 0.226 | 0.242 | 0.243 |
| share of the period above 0.3 V, after | 0.236 | 0.207 | 0.225 | 0.242 | 0.245 |

The estimate from the gate waveforms then read 49.6 dB for the worst of the 20 samples. The whole mixer read 41.6 dB
(scratch runs of the tone bench, seeds 1 to 20), because the I/Q gain error, 0.07 dB standard deviation, now set
the worst samples. The power rose by 0.01 mW.

**Buffer load mismatch.** The gain error between I and Q came mostly from the load resistors. Each R_L was one
res_high_po unit of 2.85 µm by 4.9 µm, and the kit's mismatch model gives such a unit about 0.8% (0.55% from the
body, 2.06% µm over the square root of its area, and about 0.6% from its head), which is 0.07 dB between the I and Q
gains. R_L is now two pairs of the same unit in series, the same resistance from four units, so the gain is still a
ratio of identical units (R_S is twelve in parallel, R_B two in series). The worst of the 20 scratch samples then read
44.4 dB (sample 5, whose 0.62 degree phase error now dominates) and the median 51.3 dB. The figures of the sign-off
run are in the README.

**Enable overshoot and an unsettled window.** The tails (5175 µm by 1 µm each) and the loop devices (230 µm and
920 µm by 1 µm) put about 100 pF of gate on VBP in weak inversion, so the strong injector that brought the bias up
in time overshot, by 3.9 times in supply current at slow_cold, and the IF amplitude still moved inside the window.
The bias cell was rebuilt. The loop devices M1 and M2 have the buffer pair's 5 µm finger and 0.35 µm length, so the
reference matches the pair more closely than before, and they carry about 1 pF. A copy of the loop current (M15)
feeds a diode-connected tail reference M16 (20 µm by 0.5 µm), and each tail is 22.5 times M16 (450 µm by 0.5 µm)
at about 1.1 µA per square, which is moderate inversion (g_m/I_D near 10 per volt). VBP carries about 4 pF. The
injector M7 is 0.5 µm by 1 µm, so it can only nudge the loop, which then comes up on its own. In scratch runs of the
startup bench the peak supply current after EN was at most 1.33 times its settled value (fast_cold, a short spike
of the digital gates at the EN edge), and the current was within 5% 0.05 µs to 0.11 µs after EN. The IF amplitude
then changed by less than 0.001% between the two halves of the window, and identical paths read 99 dB to 112 dB of
image rejection. The running current rose 2% at tt and 10% at fast_hot, because the tails' 0.5 µm length lets the
tail current follow its V_SD more than before.

**A numerical floor on the extracted core.** The first whole-mixer run on the extracted core simulated Magic's
netlist as written, with every gate finger a device of its own (104 for the four slices). In that run (signoff run
of the working tree that became commit 1c8b142) every row was met, but the two-tone floor at slow_cold had risen
from -105 dBc on the schematic to -65.5 dBc, and twotone_floor read 22.1 dB against its 20 dB limit. The floor bin
holds the sum of the two tones, an even-order product, and the single-ended B0 and B2 carried it at -54.7 dB and
-52.7 dB of their fundamentals, where the schematic core gave -54.0 dB and -54.1 dB on both. The same run at
reltol = 1e-4 read 48.0 dB, so the error lay in the solver and not in the circuit. Each whole-mixer transient also
took 155 s to 197 s of analysis time, against 90 s to 117 s on the schematic. Joining the fingers (see Decisions,
Extracted netlist) brought the transients back to 88 s to 118 s, but the CI run of commit 7d2082b still read a
floor margin of 16.2 dB at fast_cold and 8.7 dB at fast_hot. At reltol = 1e-3 the solver may leave an error of
about reltol times the 18 mV on each capacitor node, some -60 dBc of the fundamental, and the floor must lie 20 dB
under IM3 products 42 dB to 55 dB below the tones. The two-tone bench now sets reltol = 1e-4 in its own control
block. In `signoff sim` runs of one bench at one corner on the tree of commit 8f72972 it read 45.4 dB at fast_hot
and 44.6 dB at fast_cold, with 208 s and 226 s of analysis time. The IM3 products at fast_hot moved by up to
1.1 dB with the tighter tolerance, so the IIP3 figures before this change carried the same error.

**Image rejection of identical paths at the fast corners.** With the extracted core, the tone bench at fast_cold
read only 44.7 dB of image rejection on identical paths in the CI run of commit 7d2082b, with the I gates 1.6 ps
wider than the Q gates (528.3 ps and 528.4 ps against 526.7 ps and 526.9 ps). The same bench at reltol = 1e-4 read
74.4 dB, with all four widths within 0.22 ps, and the gain moved by 0.004 dB (scratch `signoff sim` run of one
bench at one corner on the tree of commit 8f72972). The split is the solver's timing of the edges that come from
the two clock phases, and no circuit effect. The image rejection row is judged at tt, where identical paths read
94 dB at reltol = 1e-3, far above the 45 dB to 64 dB of the mismatch samples, so the tone bench stays at
reltol = 1e-3. The identical-path figures at the other corners are printed by the bench but are no rows, and they
show the solver's floor.

**The switch's noise read at the IF.** The model bench first took each switch's noise from .noise at 2 MHz and
checked that the switch was on by the gain from RF to its capacitor, which had to lie above 0.9. With the
twentyfold narrower switch of the planted fault, the on-resistance at slow_hot reached about 500 ohm, the path's
capacitor was only about 1 kohm at 2 MHz, the gain read 0.877 and the bench stopped instead of giving a noise
figure (scratch `signoff sim` run of the model bench on the fault's tree). The switch carries no current, so its
noise is white, and the bench now reads it at 10 kHz, where the capacitor is far above any switch that conducts,
with the gain between 0.99 and 1.001. The input-referred noise was never the problem: the switch's noise and the
input see the same divider, so their ratio is the switch's series noise at any frequency.

**A solver artefact on one capacitor at fast_hot.** The fast_hot mismatch run of `make crossings` (crossing notes)
read 0.072% of IF drift in sample 15, with a second harmonic of the IF and a 0.67 mV offset on the capacitor of path 2
alone. Its waveforms were read in scratch copies of that sample's tone deck, with the RF node, the four B nodes, the
gates and each switch's currents and threshold saved (working tree after commit 0c5b228). Nothing in the circuit
sets path 2 apart. Every gate rests at 0.25 mV when low, the off switch of path 2 carries 0.36 nA like the others
(a 0.67 mV offset would need about 2.6 µA), the junction currents are tens of picoamperes and the path-2 switch's
threshold (627.2 mV) lies inside the range of the four. The RF kickback (at most −61 mV) is about 0.55 V short of
turning an off switch on. What does differ is the solver's step pattern. At reltol = 1e-3 with the tone bench's
20 ps step limit, ngspice takes two or three steps through each gate's fall, and the charge left on the capacitor at
switch-off depends on where they land. The fall of G2 moved by 0.49 ps rms from one LO cycle to the next, where every
other gate repeated to 0.01 ps, and the only other paths with such jitter (path 0 of samples 8 and 10) showed the same
offset in a milder form.

| Sample 15, schematic core, fast_hot | B2 above the other capacitors | Second harmonic on B2 | Drift | Gain | Image rejection |
|---|---|---|---|---|---|
| as run in the benches, 20 ps step | 0.69 mV | −43.5 dBc | 0.0012% | 15.877 dB | 58.97 dB |
| 19 ps step | 0.05 mV | −79 dBc | 0.0002% | 15.851 dB | 64.2 dB |
| 5 ps step | 0.014 mV | −77 dBc | 0.0002% | 15.872 dB | 57.33 dB |
| reltol = 1e-4, 20 ps step | 0.008 mV | −72 dBc | 0.019% | 15.874 dB | 58.37 dB |

The present tree reads 0.0012% for sample 15, not the recorded 0.072%. Since that run the schematic core has lost its
50 fF RF wire estimate and the B nodes have gained 20 fF route estimates, so the circuit and its step pattern are
not those of the recorded run. On the extracted core the same artefact is larger. The
fast_hot mismatch run of the tone bench on signoff/mixer.toml (`signoff sim` with 15 samples, same tree) read up to
0.097% of drift (sample 1) and single capacitor nodes with second harmonics of −30 dBc to −53 dBc. Sample 1 read 43.8 dB
of image rejection at the 20 ps step, 57.7 dB at a 10 ps step and 58.1 dB at 5 ps, with its drift down to 0.0002%.
The mixer is not affected, and no row is. image_rejection is judged at tt, where the worst sample (8) read 45.10 dB
at 20 ps, 45.44 dB at 10 ps and 45.35 dB at 5 ps (scratch copies of that sample's deck from the signoff run of the
tree of commit 4f8f263), and if_drift and the gain rows are judged without mismatch, where the drift stays under
0.002%. A 10 ps step limit in the tone bench takes 163 s to 166 s of analysis against 100 s, above the 2.5 CPU minutes a
run that the architecture allows (Budgets, Simulation time), so the benches keep 20 ps. Image rejection and drift
figures of mismatch samples away from tt are the solver's at that step, and must be read with a 10 ps step limit.

**Supply rejection read at the solver's floor.** The supply rejection deck first ran at reltol = 1e-3. Identical paths
read 57 dB to 61 dB, where a symmetric circuit with RF at rest should give no differential spur, and at reltol = 1e-4
the same deck read 66 dB to 75 dB (`signoff sim` of the psrr bench at tt, tree of commit 0c5b228 with the new benches).
The output nodes rest near 0.36 V, and a relative tolerance of 1e-3 leaves tens of microvolts of error between
them. The deck now runs at reltol = 1e-4, and the characterisation records its identical-path figure as the method's
floor next to the mismatch samples.

**Bandwidth margin taken by the extracted LO chain.** With the LO chain extracted, the conduction duty at slow_hot
fell from 0.230 to 0.223 and the bandwidth there from 5.18 MHz (CI run of commit 4e9a133) to 5.006 MHz (CI run of
commit dce90aa), so the row is met by 6 kHz. The duty is 0.25 less the
gap between adjacent gates at 0.3 V over the LO period. Scratch runs of the tone deck (60 ns, gates only, with the first
divider drawing, before its clock stubs were crossed; scratch decks, not kept) with one cell at a time put back to its schematic
show where the gap grew:

| Cell extracted | Duty at slow_hot | Gap at slow_hot (ps) | Gap at fast_hot (ps) |
|---|---|---|---|
| none (schematics) | 0.2301 | 46.0 | 3.8 |
| all three | 0.2228 | 62.7 | 3.9 |
| all but the divider | 0.2257 | 56.0 | 1.8 |
| all but phase_gen | 0.2234 | 61.1 | 7.4 |
| all but lo_driver | 0.2285 | 49.5 | -1.9 |

The wiring of the driver's inner nodes and of the divider's outputs slows the turn-on path more than the turn-off
path, and at slow_hot 2.3 to 3.2 times as much as at fast_hot. The window cannot simply be widened again, because the
gap at fast_hot is only 3.9 ps and adjacent gates must not both exceed 0.3 V. Every sizing of the LO path that was
tried moves the two gaps in the same direction, the slow_hot gap 1.6 to 1.7 times as far as the fast_hot one, on the
extracted chain (same scratch runs): NOR PMOS 8 µm instead of 6 µm (−57 ps and −35 ps), driver stage 2 PMOS 2.0 µm instead of 1.6 µm
(−36 ps and −21 ps), stage 1 PMOS 2.2 µm instead of 1.5 µm (+31 ps and +20 ps), stage 2 NMOS 3 µm instead of 2 µm
(+23 ps and +14 ps) and stage 3 PMOS 14 µm instead of 10 µm (+50 ps and +28 ps). With the fast_hot gap kept above
about 1.5 ps, no such change can take more than about 4 ps from the slow_hot gap, which is 0.04 MHz of bandwidth.
The sizes therefore stay, the capacitors stay at 66 pF, and the row stands with this small margin. More bandwidth
would need a lower switch resistance, which is a change of the drawn core.

## Decisions

**Model parameters from the corner's own blocks.** The model bench simulates its blocks with the same header,
mismatch seed and extracted core as the other benches, and every deck instantiates all the cells in the top level's
order, so that a sample draws the same device values in the model's decks as in the tone bench (model notes,
Parameters). The conduction duty is the conductance-weighted one, with the source resistance in the loop, and the
window's position is the phase of the loop conductance's fundamental, because these two set the wanted harmonic's
magnitude and phase. The noise figure is taken on the noisier of I and Q.

**Switch noise.** The kit's .noise gives each switch, at V_DS = 0, a series noise of 4kT times about 0.8 of its
on-resistance. A channel at V_DS = 0 is in equilibrium, so its noise is 4kT·R_sw; the model takes the larger of the
two, and prints both.

**Model against transistors.** In the CI run of commit 39108f0 the model's gain lies 0.03 dB to 0.06 dB above the
tone bench's at every corner (15.74, 15.09, 15.23, 16.06 and 15.88 dB against 15.69, 15.04, 15.20, 16.02 and
15.82 dB, tt, slow_cold, slow_hot, fast_cold, fast_hot), so model_gain_error_db reads 0.05 dB against its 1 dB
limit. Over the 20 mismatch samples the model's image rejection, from each sample's own path and buffer
parameters, lies within 1.5 dB of the tone bench's for every sample under 48 dB, and both take sample 8 as the
worst (45.4 dB and 45.1 dB); above 55 dB they spread by up to 4.9 dB. The tables and the plot are in the model
notes (Results).

**Model image rejection over the samples.** An own stretch row, model_image_rejection, runs the model bench on the
same 20 samples as image_rejection, so that every CI run records the model's image rejection of each sample next
to the tone bench's. It is printed and gates nothing.

**Extracted netlist.** Both configurations simulate build/switch_core.extracted.spice, which `make extracted`
writes from Magic's flat extraction by joining the parallel fingers of each transistor (layout/merge_fingers.py).
W is summed, nf is the finger count, and the drain and source areas and perimeters are summed on their own
terminals. Every capacitor that Magic extracts is kept, and signoff checks that the netlist matches the schematic.
A single device of nf fingers is also what the schematic simulates, but a seed still draws other device values on
the two netlists. At fast_hot, seed 15 gives the four switches thresholds of 625.5, 624.4, 627.2 and 628.0 mV on the
schematic core and 624.8, 626.5, 624.9 and 628.5 mV on the extracted core (scratch runs of the tone deck on the working
tree after commit 0c5b228), so a mismatch sample of one netlist is not the same sample of the other.
Against the netlist with the fingers apart, the joined one read 15.693 dB of gain at tt (15.692 dB) and an IIP3 of
-8.81 dBm at slow_cold (-8.84 dBm with the fingers apart at reltol = 1e-4), in scratch `signoff sim` runs of one
bench at one corner on the working tree of commit 1c8b142. The extraction counts the met4 over each MIM unit's top
plate as capacitance to the bottom plate, 2.84 pF a path that silicon does not have (layout notes, Extraction).
That capacitance is kept, so the figures on the extracted core are pessimistic in bandwidth.

**Drawn schematics.** The six leaf cells were first written by scripts as grids of devices tied by net labels. They
are now drawn in xschem as circuits, with wires between the devices, and no script writes them. The redraw kept
every device, size and net name. Each new netlist was compared once with the netlist of the landed cells by
`netgen -batch lvs` with the kit's sky130A_setup.tcl, and the sorted device lines were compared as text.

| Cell | Devices | Nets | netgen | Property errors | Sorted device lines |
|---|---|---|---|---|---|
| divider | 38 | 18 | match uniquely | none | identical |
| phase_gen | 30 | 20 | match uniquely | none | identical |
| lo_driver | 6 | 6 | match uniquely | none | identical |
| switch_core | 22 | 15 | match uniquely | none | identical |
| if_buffer | 12 | 11 | match uniquely | none | identical |
| bias | 15 | 8 | match uniquely | none | identical |

netgen counts parallel units as one device (the 36 capacitor units of a path, the 12 degeneration units of a side).
The sizes changed after this comparison are listed with their reasons below and in the cell notes.

**Measurement window.** Every whole-mixer transient runs 1.5 µs and is measured from 0.5 µs to 1.5 µs, which holds
exactly two periods of the 2 MHz IF and one period of every tone of the response bench, so no window function is
needed. The first 0.5 µs cover the bias start and the settling of the IF pole (a time constant near 20 ns at tt).

**Enable in the running benches.** EN rises 5 ns after the clock starts, through 1 kohm, so both latches leave reset
with the clock running. This is also the condition a receiver meets when it wakes the mixer with the LO on.

**Core bench loads.** The core bench (core_response) loads each capacitor node with 1.4 pF, the gate capacitance
of one buffer input device (1.3 pF to 1.5 pF over the corners), so the core's pole is that of the mixer. It drives
the four switch-gate lines from ideal pulses through 200 ohm with a 60 ps gap, which stands for the driver chain.

**Saturation margin.** The tone and two-tone benches print V_G + |V_th| - V_D of each buffer input device, with
|V_th| taken from the device model at every time point. The figure is the smallest value in the measurement
window, which is the margin at rest in the tone bench and at the two-tone peaks in the two-tone bench.

**Gain above the budget.** The conversion gain reads 15.2 dB to 16.0 dB over the corners, above the 15.0 dB of the
architecture's budget (Budgets, Conversion gain). The core gain is higher than sinc(π/4) = 0.900 a path because
the non-overlap gaps shorten each switch's conduction window to a duty of about 0.235, and the window average over
a duty D gives sin(πD)/(πD), 0.911 at D = 0.235. The core alone reads 5.21 dB at 1 MHz, which matches
20·log(2·0.911) = 5.21 dB. The gain is thus expected and not a measurement error.

**Raw-file reader.** The measurement package reads ngspice's raw files with its own reader of about 140 lines. The
PyPI readers were looked up in their issue trackers and not installed. spicelib's RawRead is built around LTspice's
dialect and has misread ngspice files with more than one plot ("ReadRaw function bytes error", spicelib issue 115),
and ltspice (ltspice_pytool) needs ngspice's double-precision values declared by hand before it parses. The own
reader takes the binary and the ASCII layout, checks the data against the header's point count, and fails on a
missing, cut or garbled file.

**Start-up rows.** Two own rows held the settled supply current after the VDD ramp and after EN to 1.5 mA at least
and 3.0 mA at most. They were never met (1.447 mA at slow_cold and 3.091 mA at fast_hot in the signoff run of the
landed design), because a constant-g_m current follows the mobility, and they could not tell a dead cell from a
running one better than settle_us. They were removed. The startup bench's post line now gives a running floor of
0.5 mA, three decades above the idle current. Below it settle_us is left out and the reason goes to stderr, so the
row startup fails while the run stands. The ratio of the settled currents after EN and after the ramp is printed as
restart_ratio with no row, and the peak after EN over its settled value (peak_ratio) has its own row, startup_peak,
at most 1.5.

**IF drift.** The tone bench prints drift_pct, the change of the 2 MHz amplitude on differential I from the first
half of the window to the second, in percent of the second. Its own row, if_drift, holds it under 0.1% at every
corner. With the rebuilt bias it reads under 0.001%, so the window stays at 0.5 µs to 1.5 µs.

**Two-tone floor.** The bins within two bins of each IM3 product that hold no odd product of third order or lower
count as empty. Even-order products cancel in the differential output of the balanced circuit, so the bin at the
sum of the two tones counts as empty too. For the bench's 2 MHz and 3 MHz tones in a 1 µs window this is the 5 MHz
bin. The bench prints floor_dbc and floor_margin_db, the smaller IM3 product over the floor, and the own row
twotone_floor holds the margin at 20 dB at least.

**Crossings.** Each crossing is a corner of the sign-off configuration with one condition flipped: fast transistors
hot at 1.62 V with low resistors and capacitors, slow_hot with low resistors and capacitors, and fast_cold with high
resistors and capacitors. `make crossings` runs them with `signoff sim` from benches/crossings.toml, which is not a
sign-off configuration, and the results are in the crossing notes.

**LO leakage at the RF pin.** With the RF source at rest the RF pin carries a spike of about −43 mV at each falling
gate and +10 mV to +28 mV at each rising one (tt), four of each an LO period, so the strongest lines are at 4×LO
(1727.68 MHz) and 8×LO (3455.36 MHz). In the signoff run of the tree of commit 4f8f263 they reach −34.2 dBm and
−32.2 dBm at slow_cold, 13 dB and 15 dB over the −47 dBm receiver limit of ETSI EN 300 220-1 above 1 GHz. LO, 2×LO and
3×LO come only from mismatch and stay under −70 dBm. Their source was split in scratch copies of the lo_leakage deck
at tt (working tree after commit 0c5b228), some with the core alone driven by the recorded gate waveforms, which read
the whole mixer's lines within 0.01 dB.

| Change, tt | 4×LO (dBm) | 8×LO (dBm) |
|---|---|---|
| none | −38.3 | −34.4 |
| extracted coupling from the gate and L lines to RF removed | −38.8 | −34.8 |
| switch 24 µm (half) | −41.9 | −37.3 |
| ideal gate drive, equal 47 ps edges, gap at 0.3 V 27 ps, 10 ps, 0 ps | −39.1, −41.2, −43.0 | −35.0, −37.3, −39.2 |
| ideal gate drive, equal 47 ps edges crossing at mid-rail | −60.2 | −55.3 |
| ideal half-size dummy switch in antiphase, same edge; 10 ps late | −53.6; −45.7 | −52.1 |
| last inverter's NMOS 12 µm to 6 µm | −42.3 | −38.3 |
| last inverter's NMOS 12 µm to 4 µm | −46.9 | −42.4 |

The layout's coupling gives about 5% of each line and the switches' own gate and channel charge the rest. The charge
does not cancel because one gate's fall and the next gate's rise inject 60 ps to 70 ps apart, and the gap between
them is largest at slow_cold (93 ps at 0.3 V), which is why that corner is worst. Every change on chip that was run
trades the line against a real cost. Closer edges make adjacent switches conduct together at the fast corners (the
6 µm NMOS puts 9.7 ps a period of both gates above 0.5 V at fast_hot), a narrower switch costs gain and noise and
reaches the limit at no corner, and a dummy switch needs its drive aligned to within about 5 ps. None brings
slow_cold under −47 dBm without overlap. The mixer is therefore left as it is, the levels at every corner and over
six mismatch samples at tt are held by own rows (lo_leakage_1x to lo_leakage_4x and their mismatch rows,
lo_leakage_8x, and lo_leakage_settle for a settled window), and the datasheet states the isolation that the front
end must give at 1.73 GHz and 3.46 GHz.

**Input impedance.** The tone and response benches save the RF pin, and the measurement fits the source and the
pin's voltage at each tone together with the tone's mirror about the LO, the IF offsets and the first eight LO
harmonics, which the pin also carries. The impedance is 50 ohm times V_rf / (V_src − V_rf). At tt the tone bench
reads 94.2 − j171.6 ohm at 433.92 MHz and the response bench, with twelve tones, 94.0 − j171.8 ohm at the same
frequency.

**Characterisation.** The sweeps that CI can't afford are run by `make characterise` with `signoff sim` on
benches/characterise.toml, which includes the locked limits for the five corners and simulates the extracted core.
Each point is its own run, and every figure that a run prints is recorded with its command and commit in
doc/records, with the figures derived from each sweep in a summary beside it. A run that fails is recorded as failed.
The clock duty, the tone level and frequency and the blocker are parameters of the decks with the benches' values as
defaults. IIP2 uses two tones at −30 dBm, as the two-tone bench does, and reltol = 1e-4, and the difference product is
fitted together with the LO harmonics on the outputs, because 1.1 mV of LO ripple on differential I would otherwise
leak into a bin 80 dB to 90 dB under the tones. The supply rejection applies its five ripple tones at once, 10 mV
each with Schroeder phases, and reads each one's spur on the worse of I and Q. The sweeps with mismatch also run
identical paths, whose figure is the method's floor. `signoff sim` refuses a parameter that it can't find used in
a deck's expressions, and it read `pow(10, pin_dbm/10)` as no use of pin_dbm until the space was taken out, so the
harness writes `pow(10,pin_dbm/10)`. A sweep forced to fast_hot also judges the power row there (9.2 mW against
its 8 mW at tt) and exits 1, so a run counts as made when every one of its folders holds the figures that it
printed.

**Datasheet.** doc/datasheet.md is written by `make datasheet` (doc/plots/datasheet.py) from doc/datasheet.template.md,
the run folders of the last `signoff run signoff/mixer.toml`, the switch core's abstract and report, and the
characterisation records. The run that made the signoff figures is named on the command line, and the records name
their own commit. A figure that the template needs and no source gives stops the script.

**Rows of the drawn LO cells.** Each drawn cell of the LO chain is judged alone on one figure that its function
depends on, at every corner, on its extraction, loaded by schematic copies of its next stage's input devices and the
estimated route. The divider_toggle bench steps the clock from 863.84 MHz to 3.5 times that in steps of a tenth, with
each output loaded by schematic copies of the four NOR3 gates of the phase generator (enabled) and its 10 fF route,
and the measurement (quadmix/edges.py) takes the highest clock below which every run gives full-swing I, IB, Q and QB
at half the clock with Q a quarter of its period behind I. The limit,
1.3 × 863.84 MHz, keeps the margin of the Architecture's divider budget with the clock's own 50 ps edges. The
phase_delay bench drives phase_gen from ideal quadrature sources through 1 kohm, with edges centred on their instants,
and loads each phase with a driver's first inverter and its 20 fF route. Its row holds the largest difference between
the four phases' delays from the fall of their starting input to 2 ps, a fifth of the 9.6 ps of timing that the image
rejection allocates to the worst mismatch sample. The driver_edge bench loads lo_driver with the 30 fF route, the
core's 6 fF input wire and a copy of the last inverter driving a 48 µm switch gate, and holds the slower output edge
(20% to 80%) to 150 ps, so that the last inverter's input reaches both rails within every 579 ps phase and its
threshold offset turns into less than a picosecond of timing error.

**Scratch runs of signoff's decks.** A deck that `signoff sim` wrote (run.sp with its cells.spice) gives the same
figures when it is run again by hand only with `set ngbehavior=hsa` in a .spiceinit beside it, which signoff sets for
its own runs. Without it the kit's models are read differently, and the duty at slow_hot read 0.2213 instead of
0.2301 on the same netlist.
