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

## Decisions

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
