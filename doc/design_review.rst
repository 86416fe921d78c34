Design review
=============

The architecture was reviewed before any circuit was drawn, from the requirement and the architecture alone.
Each finding below was worked through a concrete case, and the architecture was changed before design work
started. The last column names the test or signoff run in this repository that covers the finding. A second
review of the same documents added findings 11 and 12. Findings 13 to 19 come from the review of the first whole
mixer, which read its netlists, the raw files of every corner and of the mismatch samples. Findings 20 to 22 come
from the review of the drawn core and the model, which ran CI on a clean clone and read the netlists, the layout
plot, the tone waveforms at tt and slow_hot and the fault results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Capacitor k samples at LO phase 45° + k·90°, so with Q = B1 - B3 the wanted 433.92 MHz tone lands at
       -2 MHz on I + jQ and a working mixer reads an image rejection of about -36 dB.
     - serious
     - Q = B3 - B1 (the Q buffer takes B3 on INP), with the expected sign derived once in the frequency plan.
     - ``tests/test_tone.py``: a synthetic four-capacitor tone built from the sampling phases reads +2 MHz,
       and the same with B1 and B3 exchanged reads -2 MHz with a negative image rejection. Row
       function_typical of ``signoff/mixer.toml`` (bench tone at tt, transistors), met at 2 MHz.
   * - 2
     - The buffer's input pair leaves saturation at the hot corners. With g_m held by the constant-g_m cell, the
       drain voltage rises about 1.4 times from 27 C to 125 C while the threshold falls, and at -25 dBm a tone the
       drain swing makes the two-tone test measure clipping.
     - serious
     - Pair n-well at VDD, moderate inversion, light degeneration, two-tone level -30 dBm, a drain rule that
       includes both swings, then the hvt device or a lifted common mode if the rule does not close.
     - Bench tone prints the saturation margin of each input device at rest (sat_margin_*_mv, 472 mV at least,
       at fast_hot), and bench twotone at the two-tone peaks (344 mV at least, at fast_hot), at every corner of
       ``signoff/mixer.toml``. Rows gain (fast_hot, slow_hot) and iip3 at every corner. The device choice is
       recorded in the buffer notes.
   * - 3
     - Exchanging Q and QB at two NOR gates only swaps two adjacent phases or makes two gates equal, so the
       planted logic fault costs about 3 dB of gain and may still meet every row.
     - serious
     - The fault exchanges the Q and QB nets between divider and phase generator, which makes the phase order
       1, 0, 3, 2 and mirrors the spectrum.
     - The fault ``tests/faults/swap_q_qb.patch`` on row function_typical, caught in the faults check of
       ``signoff/mixer.toml``.
   * - 4
     - The switch resistance at slow_hot is 1.8 times its tt value, so a 20 ohm switch gives about 36 ohm and an IF
       pole near 5.4 MHz.
     - minor
     - Switch sized for 30 ohm at slow_hot, 66 pF, duty cycle taken at the switch gate above V_tn.
     - Row bandwidth at every corner, on bench response (whole mixer) and core_response (core alone).
   * - 5
     - Non-overlap was checked at the NOR outputs at VDD/2, but a switch conducts from V_tn. Gates that cross at
       0.85 V tie an I and a Q capacitor through about 140 ohm.
     - minor
     - Adjacent switch gates must never both be above 0.3 V.
     - Bench tone prints overlap_ps (time per LO period that adjacent gates are both above 0.3 V) and each
       phase's width at every corner.
   * - 6
     - The noise budget used the ideal core gain of 1.80 at every corner and left no room for flicker noise, which
       understated the noise figure at slow_hot by about 1 dB.
     - minor
     - Each corner's core gain in the noise formula, buffer budget 3.3 nV/rtHz including flicker.
     - Bench model of ``signoff/mixer.toml`` (``quadmix/modelbench.py``): at every corner it takes the switch's
       on-resistance, each path's capacitance, the conduction windows and the buffers' gain and input noise with
       flicker (.noise with the bias cell) from block simulations of the extracted core and the cells, and the
       model (``quadmix/model.py``) folds the noise through every harmonic transfer function. Rows noise_figure
       and noise_figure_stretch at every corner, row model_gain and the goal model_gain_error_db at tt.
       ``tests/test_model.py``. CI run of commit 39108f0, recorded in the README and the model notes.
   * - 7
     - A tenfold switch-width fault crosses the 14 dB noise limit at one corner only, by 0.4 dB.
     - minor
     - The planted fault shrinks the switch twentyfold, in the schematic and in the layout script, because the
       whole-mixer benches simulate the extracted core and a schematic change alone would not reach them.
     - The fault ``tests/faults/narrow_switch.patch`` (build ``make netlists layout extracted``) on row
       noise_figure, caught at the model bench in the faults check of ``signoff/mixer.toml``. CI run of commit
       39108f0, recorded in the README and the model notes.
   * - 8
     - Twelve tones in phase peak at twelve times one tone, close to the two-tone swing.
     - minor
     - Schroeder phases on the twelve tones.
     - Benches response and core_response (``benches/multitone.spice``). The comparison at -40 dBm and -50 dBm
       has not been run yet (listed in ``signoff/pending``).
   * - 9
     - The buffer figures did not give their own stated gain, and the core budget left out the IF roll-off at 2 MHz.
     - minor
     - New buffer values for 10.7 dB and the roll-off in the gain budget of each corner.
     - Rows gain_tt to gain_fast_hot and the spread goal of ``signoff/mixer.toml``.
   * - 10
     - A 45 minute CI ceiling against a 30 minute aim, and a clocked 10 us start-up ramp of about 40 CPU minutes
       a corner.
     - minor
     - Whole-circuit transients of at most 2.5 CPU minutes at tt, the start-up bench with the clock static.
     - Bench startup (static clock). The analysis time of each transient is in its run.log (90 s to 117 s in the
       CI run recorded in the README), and the README records the CI wall time.
   * - 11
     - Gain and image rejection are judged only on the schematic core. Drawn L1B and L3B lines 30 ps slower than
       L0B and L2B would cost 4.7 degrees and miss 30 dB of image rejection, while core_response would still pass.
     - serious
     - Once the core is drawn, bench tone runs with the extracted core for the gain, spread and image rejection
       rows, mismatch samples included.
     - The switch core is drawn (``layout/switch_core.tcl``). Benches tone, response, twotone and startup of
       ``signoff/mixer.toml`` simulate its extraction through the configuration's ``[[cell]]`` entry, so rows
       gain_tt to gain_fast_hot, the spread goal, image_rejection with its 20 samples, bandwidth, iip3 and the own
       rows are judged with the extracted core. Bench core_response of ``signoff/switch_core.toml`` simulates
       the extraction alone, and the same configuration's drc, lvs, pex and lef pass, with the fault
       ``tests/faults/moved_cap_unit.patch`` (one capacitor unit on the wrong path) caught by lvs. CI run of
       commit 8f72972, recorded in the README.
   * - 12
     - A start-up path that fires once as VDD ramps leaves the bias cell dead after EN goes low and high, yet a
       settling time taken from VDD alone still passes.
     - serious
     - settle_us is the larger of the settling times from VDD at 90% and from EN rising, and it is left out when
       either settled current stays below a running floor.
     - Bench startup and row startup of ``signoff/mixer.toml``, the fault ``tests/faults/no_startup.patch`` on that
       row, and ``tests/test_startup.py``. See also finding 17.
   * - 13
     - The I/Q phase error is set by near-minimum LO-path devices. Over 20 tt samples it has a standard deviation
       of 0.53 degrees, and sample 17 reads 38.7 dB, under the 40 dB stretch row.
     - serious
     - The stages were found from the edge times at every stage output in all 20 samples. The first driver
       stage's NMOS went from 0.5 µm to 2.5 µm and the NOR NMOS from 1 µm to 2 µm. The gain error that then
       dominated came from the single-unit buffer loads, which became two pairs of units in series.
     - Rows image_rejection and image_rejection_stretch (20 mismatch samples at tt) of ``signoff/mixer.toml``. The
       stage analysis and the before and after figures are in the design notes.
   * - 14
     - The gap between adjacent gates at 0.3 V is 10 ps to 16 ps at fast_hot without mismatch, while mismatch at
       tt moves edges by up to 19 ps. Mismatch ran only at tt.
     - serious
     - The resized LO path moves the edges far less under mismatch, and the overlap is printed for 20 mismatch
       samples at fast_hot.
     - ``make crossings`` (20 samples of bench tone at fast_hot with overlap_ps), recorded in the crossing notes.
       Bench tone prints overlap_ps at every corner of ``signoff/mixer.toml``.
   * - 15
     - VBP carried about 100 pF of gate in weak inversion, so the start-up injector overshot (tails at 6.6 times
       their final current at fast_cold), the IF was within 0.1% only near 0.8 µs while the benches measure from
       0.5 µs, and the identical-path image rejection of 59 dB to 71 dB was that drift.
     - serious
     - The tails run at moderate inversion (450/0.5) from their own reference branch in the bias cell, the loop
       devices have the pair's finger and length, and the injector is weak. VBP now carries about 4 pF of gate.
     - Rows startup_peak (peak VDD current after EN over its settled value, at most 1.5) and if_drift (change of
       the IF amplitude between the window halves, under 0.1%) at every corner of ``signoff/mixer.toml``.
       ``tests/test_startup.py`` and ``tests/test_tone.py`` for the two figures.
   * - 16
     - The empty bins next to the IM3 products lay only 6 dB under them at fast_hot, so IIP3 there was uncertain by
       about 1.5 dB.
     - minor
     - Bench twotone prints floor_dbc, the highest empty bin next to the IM3 products, and floor_margin_db, the
       smaller IM3 product over it. The settled bias removed the drift that raised the floor.
     - Row twotone_floor (at least 20 dB) at every corner of ``signoff/mixer.toml``, ``tests/test_twotone.py``.
   * - 17
     - The own rows startup_current_low and startup_current_high held a constant-g_m current to one range over
       the corners, which its mobility spread can't meet, while a bias cell that never starts passed row startup
       because the supply current settled to the leakage.
     - serious
     - The two rows were removed (recorded in the design notes). Below a running floor of 0.5 mA on the startup
       bench's post line, settle_us is left out with a message, so the row fails and the run does not.
     - Row startup with the fault ``tests/faults/no_startup.patch`` (the injector removed from the drawn bias
       schematic), caught in the faults check of ``signoff/mixer.toml``. ``tests/test_startup.py`` has a dead
       and a running case.
   * - 18
     - The six leaf schematics were written by scripts as grids of devices tied by labels, with no wires.
     - serious
     - The scripts were removed and the schematics drawn as circuits in xschem. Each netlist was shown equal to
       the landed one with netgen before any size changed.
     - The netgen comparison in the design notes (Drawn schematics). ``make`` netlists the drawn schematics.
   * - 19
     - The measurement refused a window whose end is one rounding short of the last time point, and the RF
       bleed resistor was 1 µm wide, which is not a drawn width of the kit.
     - minor
     - A window end within half a time step of the last point is accepted. The bleed resistor is 1.41 µm by
       83.6 µm, 19.5 kohm as before.
     - ``tests/test_tone.py`` (test_window_end_one_rounding_short). The switch_core schematic.
   * - 20
     - The shared schematic-png tool rendered only the device symbols of the wide sheets (divider, phase_gen,
       switch_core, bias), because ImageMagick stopped on the classes that xschem writes.
     - minor
     - The tool now writes the classes inline. The pending row on it was removed.
     - The four wide sheets were rendered once with the tool and show their wires and devices (outside CI).
   * - 21
     - Mismatch sample 15 of the fast_hot tone run showed IF drift, a second harmonic of the IF and a 0.67 mV offset on
       the capacitor of path 2 alone, with the cause unknown.
     - minor
     - The waveforms of that sample show no leaking switch or junction. The charge left at switch-off followed the
       solver's step pattern through the gate's fall at the 20 ps step limit, and a 5 ps, 10 ps or 19 ps limit
       removed the offset. The rows judged at tt move by at most 0.34 dB, so the benches keep 20 ps and the crossing
       notes say how to read mismatch runs away from tt.
     - Scratch reruns at other step limits and tolerances, recorded in the design notes (A solver artefact on one
       capacitor at fast_hot) and the crossing notes.
   * - 22
     - The front-end figures that a receiver needs (input impedance, LO leakage at the RF pin, IIP2, compression,
       clock duty range, harmonic response) were not measured, and there was no datasheet.
     - serious
     - The tone and response benches give the input impedance and return loss, the lo_leakage bench the LO harmonics
       at the RF pin with own rows at the guaranteed levels, and `make characterise` the compression, blocking,
       IIP2, offset, supply rejection, duty range, harmonic response, multitone level and noise against IF.
       ``make datasheet`` writes the datasheet.
     - Rows lo_leakage_1x to lo_leakage_4x, their mismatch rows, lo_leakage_8x and lo_leakage_settle of
       ``signoff/mixer.toml``. ``tests/test_impedance.py``, ``tests/test_lo_leakage.py``, ``tests/test_blocker.py``,
       ``tests/test_iip2.py``, ``tests/test_psrr.py``, ``tests/test_characterise.py`` and the flicker-corner tests in
       ``tests/test_modelbench.py``. The records in ``doc/records`` and the datasheet.

Review of the eight-path plan
-----------------------------

The eight-path plan was reviewed against the specification, the four-path plan and the landed four-path mixer
before any eight-path circuit was drawn, and the plan was changed for each finding. The last column names what
covers each finding in this repository; the figures are from the CI run of commit 7aee7d0.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The Q combiner was mirrored: with B_k = a·cos(x + k·45°), Q = 5·(B1 − B5) + 7·(B2 − B6) + 5·(B3 − B7)
       puts the wanted tone at -2 MHz, and function_typical fails on a working circuit.
     - serious
     - Q = 5·(B5 − B1) + 7·(B6 − B2) + 5·(B7 − B3), the weights −sin(k·45°), wired in spice/mixer8.spice.
     - ``tests/test_tone8.py``: test_wanted_tone_and_plan_rejection (the eight synthetic capacitors read +2 MHz)
       and test_mirrored_quadrature_reads_as_image. Row function_typical of ``signoff/mixer8.toml``, met at
       2.0 MHz at tt on transistors, and row function at every corner.
   * - E2
     - The bandwidth budget took the slow_hot edge loss only; with the four-path chain's losses at slow_cold, 16
       capacitor units a path give about 4 MHz there against the 5 MHz row.
     - serious
     - The capacitor is sized from the first slow runs for 5.5 MHz at the worse slow corner: 11 units (20.0 pF).
     - Row bandwidth at every corner: 7.00 MHz at slow_cold and 5.54 MHz at slow_hot. The duties and the sizing
       runs are in the eight-path notes (Budgets measured).
   * - E3
     - Power missed 8 mW by the plan's own sums, with active dummy combiner units that were not needed.
     - serious
     - No dummy units; the combiner units carry 0.85 times the bias cell's reference (17 µm tail) after the LO
       chain came out at 5.24 mW.
     - Row power at tt: 7.95 mW (5.24 mW LO chain, 2.70 mW bias cell and combiners, eight-path notes, Budgets
       measured). No dummy unit is drawn in hr_buffer.
   * - E4
     - CI time over 30 minutes at 4 CPU minutes a tone run.
     - minor
     - The first tt tone run was timed before corners and samples were added, the combiner units were merged
       a pair side and KLU chosen, the fault is judged on a row at tt alone, and the overrun is stated.
     - The first run (530 s) and the run alone after the fix (254 s) are in the eight-path notes (Design
       failures); the plan's 2.5 CPU minutes is still missed. The README states the CI time of the run of
       commit 7aee7d0 (80 min 1 s) and the part that takes it.
   * - E5
     - The planted combiner fault could not fail: inputs 1 and 3 both have weight 5, and HR3 was read on I only.
     - serious
     - The fault gives input 1 of the I combiner 7 units and input 2 five; the HR rows take the worse of I and Q.
     - ``tests/faults/combiner_weights.patch`` on the drawn hr_buffer, the [[fault]] on row hr3_typical of
       ``signoff/mixer8.toml``: HR3 12.4 dB at tt, caught. ``tests/test_tone8.py``:
       test_swapped_weights_leave_the_third_harmonic and test_worse_channel_is_read.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Divider clock stated for schematic NOR3 loads, lighter than the drawn phase generator; 40 dB image
       rejection claimed without its corner (tt).
     - minor
     - Load and corner named, failing cases stated.
     - README, datasheet, LO chain notes.
