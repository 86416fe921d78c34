# Model of errors and noise

The model (quadmix/model.py) describes the mixer as four switched-series-RC kernels combined in four phases, after
"Unified Frequency-Domain Analysis of Switched-Series-RC Passive Mixers and Samplers" (IEEE Transactions on Circuits
and Systems I, 2010). The bench model of signoff/mixer.toml (quadmix/modelbench.py) takes every parameter from block
simulations of the project's cells at the corner being judged, with the drawn core's extraction, and prints the
conversion gain, the image rejection and the SSB noise figure with every parameter that it used. The noise figure is
a model estimate from .noise: ngspice has no periodic noise analysis and its devices make no noise in a transient.

## Equations

The text of the paper that the project reads has lost its equations, so the ones used were derived again by the
method that the text describes (Section V-B and Appendix B): a state equation for each interval, the capacitor
voltage at the switching moments from a difference equation over one period, and the Fourier coefficients of the
steady state. Symbols: f_s the LO, T = 1/f_s, D the duty of a path's conduction window, R = R_s + R_sw (Section
III-A), C the path's capacitance, a = 1/(R·C). H_n(f) carries an input at f - n·f_s to the output at f
(Section II).

**Kernel.** For an input exp(jωt), ω = 2π(f - n·f_s), the capacitor follows L(ω) = a/(a + jω) with a transient
from the value V0 left at the switching moment, and holds after the window closes. The difference equation of one
period gives

    V0 = a·(e^{jωDT} - e^{-aDT}) / ((a + jω)·(e^{jωT} - e^{-aDT}))

and with ω_o = 2πf and φ(x) = (e^x - 1)/x

    H_n(f) = D·[L·e^{-jπnD}·sinc(nD) + (V0 - L)·φ(-(a + jω_o)·D·T)] + (1 - D)·V0·φ(jω_o·(1 - D)·T)

the first term for the track interval and the second for the hold (the zero-order hold of the paper's Fig. 9).
At D = 1 it is the RC low-pass, and for R·C much longer than D·T it becomes the mixing-region form of
Section VI-B, H_n(f) = e^{-jπnD}·sinc(nD) / (1 + j2πf·R·C/D).

**Four-phase combining (Section IV-A).** Path k's window starts at t_k, ideally k·T/4, and its HTF is the
kernel's times e^{-j2πn·f_s·t_k}. I = A_I·(B0 - B2) and Q = A_Q·(B3 - B1), with A the buffers' complex gains at the
IF. Even shifts cancel, odd shifts add to twice one path, and on I + jQ the upper sideband (n = -1) adds to four
times one path while the image cancels. With a and b the complex IF amplitudes of I and Q for a tone at LO + f_IF,
the image rejection is |a + jb|² / |a - jb|², and the gain is |a|, as the tone bench measures them.

**Noise folding (Sections II, III-B, IV-B and VI-C).** Every noise source is carried through every HTF:

    N = 4kT0·R_s·Σ_n |H_I,n|²  +  Σ_{k in I} e_sw,k²·Σ_n |H_k,n|²  +  v_b²

where H_I,n = H_0,n - H_2,n is the core's combined HTF to I, e_sw,k² the noise of switch k in series with its own
loop, and v_b² the buffer's differential input noise at the IF. The SSB noise factor is N over the source noise that
reaches I through the wanted sideband alone, 4kT0·R_s·|H_I,-1|², with the source at T0 = 290 K. The sums run to
|n| = 4000. For ideal switches and a quiet buffer at D = 1/4 this is 2/sinc²(1/4), 3.92 dB. The bench takes the
figure of the noisier of I and Q and prints the share of each term.

The tests (tests/test_model.py) check the kernel against a time-domain solution of its differential equation, the
RC low-pass at D = 1, the nulled even shifts, sinc(π/4) at D = 1/4 in the mixing region, the 3.92 dB of ideal
switches, the image rejection of a gain, phase and timing error against the closed-form expression of the
architecture (Budgets, Image rejection), and that a missing or garbled parameter fails.

## Parameters

Every deck of the bench instantiates all the cells in the order of the top level (spice/mixer.spice), rewired for
its measurement, so that a mismatch sample draws the same values for the same devices in every deck and in the tone
bench. This was confirmed once by printing the threshold offsets (delvto) of a buffer input device, a driver
transistor and a switch in the tone bench's circuit and in the buffer deck at tt sample 1: all four were equal.

| Deck | Analysis | Parameter |
|---|---|---|
| switch | .dc of the four switches together, gate inputs from VDD to 0, 1 mV across each | on-resistance R_sw at V_G = VDD and conductance G(V_G) of each switch |
| noise0 to noise3 | .noise of one switch on, RF from an ideal source, at 10 kHz | the switch's series noise voltage |
| cap | .ac at 2 MHz, switches off, buffers biased, B0 to B3 driven at 0°, -90°, 180° and 90° | C of each path, with the extracted core, the route estimates and the buffer's input |
| buffer_i, buffer_q | .op, .ac and .noise at 2 MHz of one buffer driven differentially at VSS, with the bias cell, outputs loaded by 1 pF | complex gain, differential input noise with flicker, tail current, the load resistors' share of the output noise |
| lo | transient of the whole mixer in the benches' harness, RF at rest, 30 ns | each switch gate's waveform over the last three LO periods |

**Conduction duty.** Each path's loop conductance is g(t) = 1/(R_s + 1/G(V_G(t))), with G from the switch deck and
V_G from the LO transient. The duty is D = mean(g)·(R_s + R_sw), the width of the rectangular window that carries
the same charge, and the window's centre is the phase of the fundamental of g. Both are taken in each of the last
three periods, and the bench fails when the last two differ by more than 0.002 in duty or 0.5 ps in centre. The
10% to 90% rise and fall times of each gate are printed with them.

**Switch noise.** The kit's .noise gives the switch a series noise of 4kT times 0.79 to 0.83 of its on-resistance
(rn0_ohm against ron0_ohm); at V_DS = 0 a channel is in equilibrium and its noise is 4kT·R_sw. The model takes
the larger of the two, which is 4kT·R_sw at every corner.

**Left out.** The RF node's own capacitance (86 fF of wiring and the switches' junctions, a 10 ps time constant
with the source), which the kernel leaves out because it ties the paths together; the 19.5 kohm bleed resistor
(0.02 dB of gain, 0.25% of the source noise); charge injection and the LO's phase noise; the buffers' distortion.

## Results

All figures below are from the CI run of commit 39108f0 (`.ci/run` on a clean clone), with the drawn core's
extraction in every deck. ![model against transistors](plots/model_vs_transistors.png)

(doc/plots/model.py draws the plot from the run's spec folder.)

**Parameters at every corner.** Nominal paths, so the four paths agree to the printed digits except for the skew,
which is the solver's: under 0.03 ps.

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Switch on-resistance R_sw (ohm) | 16.0 | 15.7 | 25.7 | 10.9 | 17.4 |
| Switch noise from the kit's .noise, as a resistance (ohm) | 12.6 | 12.1 | 21.7 | 6.8 | 14.2 |
| Capacitance of a path C (pF) | 72.9 | 80.9 | 80.8 | 65.4 | 65.3 |
| Conduction duty D | 0.2168 | 0.1807 | 0.1983 | 0.2280 | 0.2286 |
| Gate rise and fall, 10% to 90% (ps) | 82, 45 | 105, 52 | 106, 62 | 67, 35 | 75, 43 |
| Buffer gain at 2 MHz (dB) | 10.73 | 10.09 | 10.38 | 11.00 | 10.86 |
| Buffer input noise at 2 MHz, differential (nV/rtHz) | 2.85 | 2.72 | 3.66 | 2.26 | 3.11 |
| Share of the buffer's output noise from its res_high_po loads (%) | 21.7 | 24.1 | 22.0 | 21.2 | 20.2 |
| Buffer tail current (mA) | 1.03 | 0.63 | 1.04 | 1.03 | 1.58 |

The conduction duty is well under the gate's width above V_tn (0.239 at tt in the tone bench, figure phase0_duty),
because the ramps count only with the share of the on-conductance that they reach. At slow_cold it is 0.181: the
threshold is highest and the gate drive lowest there, and the 105 ps rise eats the most of the window. The loads'
share shows that the res_high_po resistors make noise in .noise. In the buffer decks' logs of the same run the
degeneration resistors make 35% of the buffer's output noise and the input pair 43%, at tt and at slow_hot alike;
the tail and the bias cell add nothing measurable to the differential output.

**Gain, model against transistors.**

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Model, gain_db (dB) | 15.74 | 15.09 | 15.23 | 16.06 | 15.88 |
| Tone bench, gain_db (dB) | 15.69 | 15.04 | 15.20 | 16.02 | 15.82 |
| Model minus tone bench (dB) | +0.05 | +0.05 | +0.03 | +0.04 | +0.06 |

The goal model_gain_error_db reads 0.050 dB at tt (limit 1 dB). The model reads 0.03 dB to 0.06 dB high at every
corner. The 19.5 kohm bleed on RF takes 0.02 dB, and the RF node's capacitance, which the kernel leaves out, takes
part of the rest. A hand check at tt: 2·sinc(0.2168) = 1.849 (5.34 dB) and the IF pole at
D/(2π·R·C) = 7.17 MHz (R = 66.0 ohm, C = 72.9 pF) costs 0.33 dB at 2 MHz, so the core gives 5.01 dB, and with the
buffer's 10.73 dB the total is 15.74 dB.

**Image rejection, model against transistors.** The own stretch row model_image_rejection runs the model on the
same 20 samples as row image_rejection, and the same seed gives the same device values in both (Parameters).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Tone bench (dB) | 55.0 | 52.8 | 54.2 | 47.8 | 51.2 | 50.5 | 53.2 | 45.1 | 56.2 | 50.0 |
| Model (dB) | 54.9 | 51.5 | 56.0 | 48.5 | 47.7 | 51.7 | 52.4 | 45.4 | 58.2 | 49.6 |

| Sample | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| Tone bench (dB) | 58.7 | 47.4 | 49.8 | 62.1 | 56.7 | 49.5 | 45.7 | 63.5 | 45.9 | 51.1 |
| Model (dB) | 60.6 | 48.3 | 51.0 | 57.7 | 51.8 | 50.3 | 46.6 | 65.1 | 47.4 | 54.4 |

Both pick sample 8 as the worst (45.1 dB and 45.4 dB). The model minus the tone bench is +0.13 dB on average with a
standard deviation of 2.2 dB; for the five samples under 48 dB it lies between +0.3 dB and +1.5 dB. Above 55 dB the
image is less than 0.2% of the wanted tone, and errors of that size (the solver's timing of the edges, the RF
node's coupling of the paths) spread the two by up to 4.9 dB (sample 15).

**Noise figure (model estimate from .noise).**

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| SSB noise figure, noisier of I and Q (dB) | 8.31 | 8.32 | 10.17 | 7.03 | 8.85 |
| Share of the output noise: source, folded (%) | 39.8 | 45.4 | 27.7 | 51.7 | 34.0 |
| Share: switches, folded (%) | 13.2 | 11.5 | 19.5 | 9.0 | 16.3 |
| Share: buffer, thermal and flicker (%) | 47.0 | 43.1 | 52.8 | 39.3 | 49.8 |

The limit is 14 dB and the stretch row 11 dB; both are met at every corner. The worst corner is slow_hot, where the
buffer sets half of the noise (3.66 nV/rtHz against a core gain of 4.85 dB) and the switch, at 25.7 ohm and 398 K,
a fifth. A quieter buffer (more current in the pair, less degeneration) is the change that the figure would ask
for first, but no row needs it.

**Switch-width fault.** tests/faults/narrow_switch.patch enters the four switches as 2.4 µm (two 1.2 µm fingers)
in the schematic and in the layout script. The fault's build remakes the netlists, the layout and the extraction,
and the extraction still matches the schematic (LVS passed on the fault's tree in a scratch `signoff run --only
lvs`). The model then reads R_sw = 335 ohm at tt, and:

| Corner | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Noise figure with the narrow switch (dB) | 15.12 | 15.35 | 19.90 | 11.97 | 16.05 |
| Gain with the narrow switch (dB) | 10.40 | 8.10 | 5.55 | 13.32 | 11.06 |

Row noise_figure fails at four corners, and the fault is caught.
