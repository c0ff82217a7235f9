=========================
crest-delay design review
=========================

1. Findings of the plan review
==============================

The plan was reviewed against the specification before design work, by
reading and hand calculation. The table keeps each finding with its failing
case, its severity, the fix now in the design and the test or run that covers
it. The status column says whether that run has been made on the present
design, and names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The delay-cell equation as first written counted the filtered branch twice, which gave +8.8 dB at 1 GHz and 750 ps of delay.
     - Serious
     - The cell subtracts one filtered copy, H = 1 − gm1·Z, with the filtered devices weighted to keep gm1·R equivalent to 2.
     - Bench ``delay_cell`` prints gain flatness from DC to 1.2 GHz. Run at tt, ss and ff on the schematic of one cell in the release sign-off run of commit bc45bc8: the gain spans −6.27 to +1.43 dB over the corners and temperature ends, so flatness still misses its ±1 dB budget (rows ``cell_gain_high`` and ``cell_gain_low``, section 4).
   * - R2
     - A grounded active inductor held the filtered node near 1.0 V while the cell input sat at 1.25 V.
     - Serious
     - A floating differential gyrator with no common-mode path, and a replica loop that bleeds equal currents from both filtered nodes to hold their level at the cell's input level.
     - Bench ``delay_cell`` prints the filtered-node level against the input common mode (row ``filtered_level``). Run at tt, ss and ff on the schematic in the release sign-off run of commit bc45bc8: 18.8 mV at tt, 26.2 mV at ss and −21.5 mV at ff against ±20 mV, so the row stays open, since the line's tails now run on the I·R current (design failures, note 43).
   * - R3
     - A fixed mirrored current gave gm1·R of 2.62 at ss and −40 °C and 1.52 at ff and 105 °C.
     - Serious
     - A constant-gm·R bias, servoed on two replicas against the kit's poly resistor, feeds every gain that shapes a transfer function.
     - Bench ``bias`` prints gm·R at both temperature ends. Run at tt, ss and ff, within ±1.2 %. Under mismatch the gm kind spread from 10 to 109 uA over ten samples (design failures, note 43), so the delay line's tails no longer take it. A servo on four replicas a side and twice the step narrows the spread to 31 to 53 uA (note 97).
   * - R4
     - Poly loads on a fixed current cannot hold the common mode at 1.25 ± 0.10 V over the corners.
     - Serious
     - A constant-I·R bias holds 0.694·vdd on the stages whose common mode feeds the next.
     - Each block bench prints its output common mode. Run at tt, ss and ff on the schematic. The CTLE sits within −30 to +19 mV of 0.694·vdd and the delay line within −23 to −9 mV. The summing node, which feeds only the slicers, reaches 1.49 V at ff.
   * - R5
     - Sixteen delay codes of at most 15 ps could not cover the kit's spread of R·C.
     - Serious
     - A 5-bit delay code, with the tap delay measured on edges.
     - Locked rows ``tap_delay_min`` and ``tap_delay_max``, bench ``delay``, with the chosen code printed. On the schematic (commit abb26f9) the taps lay within 359.4 to 400.0 ps at the six points. On the extracted line in the release sign-off run of commit bc45bc8 the taps lay within 369.6 to 383.3 ps at tt and 371.4 to 382.5 ps at ff. Both ss points of that run stopped on an ngspice heap fault (design failures, note 70), so the rows ended in error there. The delay bench rerun at ss on commit 8b780c2 with the extracted line (``signoff sim signoff/crest_delay.toml delay --corner ss``) gave 367.7 to 385.8 ps, with the bank at codes 5 and 2, so both rows are met at the six points, run.
   * - R6
     - The slicer trim with the weights at zero cannot see the path offset, and a 4 mV offset moves the lower threshold by 23 mV.
     - Serious
     - The error slicer learns L+ and L− in alternate windows, and the centre absorbs the path offset.
     - The Python LMS of the model learns both levels (``tests/test_lms.py``, run). Logic-bench case e trains with a 15 mV path offset and slicer offsets of 8 mV sigma (``signoff sim signoff/crest_delay.toml logic``, run).
   * - R7
     - A 7-bit code at 2 mV reached only ±126 mV, and a wrapped sum locked the loop with the main tap inverted.
     - Serious
     - An 8-bit code of 2.0 mV ± 20 %, range at least ±200 mV, with saturated sums.
     - Bench ``slicer`` prints the step and range. Run at tt, ss and ff on the schematic: 1.98, 1.77 and 2.22 mV a step, and at least ±225 mV. Logic-bench case b drives offsets that leave no room for the level and sees ``cal_fail`` (``signoff sim signoff/crest_delay.toml logic``, run).
   * - R8
     - Cell 4 drove only a tap, about 40 fF lighter than cells 1 to 3, and was about 29 ps faster.
     - Serious
     - A dummy input load on cell 4.
     - Locked row ``tap_spread`` over ten mismatch samples, bench ``delay``. On the schematic (commit abb26f9) all ten samples gave figures and nine stayed within 25 ps (27.6 ps in the tenth). The dummy load is now a pair of gate capacitors. On the extracted line in the release sign-off run of commit bc45bc8 every sample stays within 25 ps, the worst at 15.4 ps, so the row is met, run.
   * - R9
     - Peak-distortion analysis and a 127-symbol lane run measure different things, 44 % apart.
     - Serious
     - For the agreement row the model superposes its pulses on the lane's own symbols and sampling phase.
     - ``lane.py`` prints ``model_error_pct``. Run in the release sign-off run of commit bc45bc8 on the extracted line: 12.0 % at tt and 6.8 % at ff, met, and 114.7 % at ss, where the lane's sub-eye is 20.9 mV against the model's 35.4 mV, so the row stays open (``doc/attempts.rst``, section 2).
   * - R10
     - The model's eye centre and the slicers' sampling instant had no common time reference.
     - Serious
     - The sampling delay from the bench clock to the slicer's effective sampling instant is measured, and the clocks are placed at the model's centre less that delay.
     - Bench ``slicer`` prints it (91 ps at tt, 114 ps at ss, 68 ps at ff). ``lane.py`` measures it again at its own corner and places the clocks. Run at tt.
   * - M1
     - With equal steps the main tap wandered between 21 and 30.
     - Minor
     - The main tap's step is an eighth of the side taps'.
     - ``tests/test_lms.py`` checks the main tap's range over the last window (run). Logic-bench case f prints the main tap's range over the last window, 25 to 25 (``signoff sim signoff/crest_delay.toml logic``, run).
   * - M2
     - A checker seeded with zeros could lock on a constant input.
     - Minor
     - The checker never locks on an all-zero state and needs all four levels in its window.
     - The lane's comparison refuses a window without all four levels (``tests/test_measure.py``, run). Logic-bench case d feeds constant levels, and the checker never locks (``signoff sim signoff/crest_delay.toml logic``, run).
   * - M3
     - The decode chain could be read as giving the level index instead of the sent bits.
     - Minor
     - Three decisions give the level 0 to 3, and the Gray map gives the two bits.
     - ``tests/test_prbs.py`` checks the decision-to-level and Gray maps (run). Logic-bench case g sends a known symbol sequence through ``rx_word`` and gets the expected words (``signoff sim signoff/crest_delay.toml logic``, run).

2. Cases of the second review
=============================

A second reading of the plan and the specification raised the case below. It
was worked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Run, result
   * - 1
     - The filtered nodes of the delay cell follow only R and gm1's constant-gm·R current, so their level leaves the cell input's by 27 mV at 1.71 V and by more than 200 mV at 105 °C.
     - Bleeder devices on both filtered nodes of every cell, set by one shared loop that compares cell 1's filtered level with the line's level, while gm1 keeps its constant-gm·R current.
     - Bench ``delay_cell`` at tt, ss and ff and both temperature ends, schematic. The error is 9 to 16 mV at tt and 21.4 mV at ss and −40 °C, so the case is fixed at tt and still open at ss and −40 °C.

3. Findings of the first lane's review
======================================

The first transistor lane was reviewed from its netlists, benches, link model
and measurements. The table keeps each finding with its failing case, the fix
and the test or run that covers it, marked run with the run named, or not yet
run. Runs named ``signoff sim`` are schematic runs at the corner given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - The delay cell's gm1 was an undegenerated pair that steers fully at ±0.21 V, so one-unit and three-unit pulses differed by 34 % at tap 4.
     - Serious
     - gm1 is a pair on split 150 uA tails with 1.7 kohm between the sources.
     - Rows ``pulse_linearity`` and ``cell_compression``. Run in the release sign-off run of commit bc45bc8: the linearity is 0.922 at tt, 0.912 at ss and 0.913 at ff on the extracted line against 0.97, and the cell compresses 7.5 to 17.0 % at ±250 mV on its schematic, so both rows stay open (``doc/attempts.rst``, section 4).
   * - L2
     - The CTLE handed the line ±184 mV levels and ±270 mV peaks, and the tap compressed about 8 % at ±184 mV.
     - Serious
     - CTLE DC gain −3.9 dB at tt, tap degeneration 0.51 kohm with gate-side sign switches.
     - Bench ``ctle`` prints its PRBS peak through the channel (158, 194 and 137 mV at tt, ss and ff) and bench ``tap_gm`` its compression at ±200 mV (1.30, 1.06 and 1.86 %). Run on the schematic. The lane's ``level_ratio`` is 0.992, 0.992 and 0.986 at tt, ss and ff on the extracted line in the release sign-off run of commit bc45bc8, run.
   * - L3
     - The filtered-path weight was 2.32 instead of 2, and the output devices' drain conductance moved the cell gain with temperature.
     - Serious
     - The degenerated gm1 of L1 makes gm1·R closer to a resistor ratio. The output devices are unchanged.
     - Rows ``cell_gain_high`` and ``cell_gain_low``, bench ``delay_cell``. Run in the release sign-off run of commit bc45bc8 on the schematic: the gain spans −6.27 to +1.43 dB against ±1 dB, so both stay open.
   * - L4
     - The gyrator's first pair compressed at ±82 mV and its second tail had no headroom at ss and 1.71 V.
     - Serious
     - The second gyrator pair is widened to 24/0.3 and every tail runs on the I·R input. A cell with a tailless pfet second pair latched in common mode (design failures, note 31).
     - Row ``tail_headroom``, bench ``delay_cell``. Run in the release sign-off run of commit bc45bc8 on the schematic: 85.8 mV at tt and 147.7 mV at ff, but −35.3 mV at ss and −40 °C, so the row stays open.
   * - L5
     - The delay bench measured the tap delay on a CTLE-boosted edge with no channel in front.
     - Serious
     - Bench ``delay`` drives the line through the photoreceiver, the channel, pads, termination and CTLE, on a full −3 to +3 transition.
     - Rows ``tap_delay_min``, ``tap_delay_max`` and ``tap_spread``, run on the extracted line in the release sign-off run of commit bc45bc8, with the ss points rerun on commit 8b780c2 after a heap fault (design failures, note 70). Every mismatch sample gives a figure. The taps lie within 367.7 to 385.8 ps at the six points and the spread is at most 15.4 ps, so the three rows are met. The line bench now drives the line with the edge recorded at the line input in the lane (design failures, note 61).
   * - L6
     - Measurements printed figures from cut records, short symbol lists, inverted edge pairs, unsettled pulses and cut or misnamed ngspice tables.
     - Serious
     - Each measurement refuses such input with a clear error.
     - ``tests/test_measure.py``, ``tests/test_pulses.py``, ``tests/test_pda.py`` and ``tests/test_spice.py``, one case for each input. Run in ``make test``.
   * - L7
     - The lane's CPU time was not visible and its transient took more than 30 CPU minutes.
     - Serious
     - KLU for every transient, 160 symbols sent, and the lane prints ``transient_cpu_s``.
     - Run in the release sign-off run of commit bc45bc8 on the extracted line: the transient took 435, 409 and 505 CPU s at tt, ss and ff, against the 7-minute budget, which tt and ff still exceed. The tt figure fell from 1033 s to 372 s on the schematic once the bench clocks were written on one grid (design failures, note 42).
   * - L8
     - The main cursor of 30 mV a unit left the model's 1e-6 eye 4 mV closed.
     - Serious
     - Not met. At 7.42 mA for the five taps at tt (commit 7867e89, design failures, note 68), 2 % compression at ±200 mV and a 1.3 GHz pole with seven slicers on the node, the full-weight tap gain is bounded near 1.25 at tt, below what 45 mV a unit needs.
     - The model bench prints ``main_cursor_mv``: 22.1 mV at tt on the extracted line in the release sign-off run of commit bc45bc8, with the main weight at 31. Rows ``model_eye_height`` (−9.38 mV) and ``model_eye_width`` (−0.19 UI) at tt are open. A larger summing load opened the height at tt but lost the link at ss, and the trained side taps decide the eye more than the taps' gain (``doc/attempts.rst``, section 1, and design failures, note 69).

4. Findings of the built lane's review
======================================

The built lane was reviewed again once every part of the specification stood.
The review reran CI on a clean clone, read the blocks, re-scored the typical
corner's tap pulses in the model and fed the measurements inputs that their
tests did not name. The table keeps each finding with its fix and the test or
run that must show it, marked run with the run named, or not yet run. The
measuring run is ``.ci/run`` in a clean clone of commit 2a3113a with an
empty HOME, on 8 cores that also carried other simulations for part of it.
In that run and in the crossed-corner and ``make lane`` runs named below, the
lane's figures are extracted (the drawn delay line extracted, every other
block schematic), the 1e-6 eye and main cursor are the model's on those
pulses, and the pole, compression and CTLE figures of B6 are schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - B1
     - The margin is bounded by the line's signal-to-noise ratio. The main cursor of 22.1 mV a unit left the model's 1e-6 eye at −9.38 mV and −0.19 UI at tt, and the line gives 86 % of the summing node's noise.
     - Serious
     - Plan section 8's levers, each measured. The main tap sits on tap 1 (B3). The delay cells run at 1.85 times their current, widths and capacitors, 4.7 mA a cell at tt, within the 149 devices of B8. The slicers' input pairs run at half width, and the summing load at 0.65 kΩ a side for 1.1 times the taps' gain, where the taps compress 1.98 % at ff (``doc/attempts.rst``, section 1, attempts 10 to 13).
     - Run in the CI run of commit 390f632: the line's noise at the summing node is 0.90 mVrms at tt against 1.77 mVrms in the review's bench, and the noise at a decision 1.64 mVrms with the slicer's own noise, to 20 GHz (B7). The main cursor rose to 29.3 mV a unit at tt and ``model_eye_height`` is met with 3.18 mV, but ``model_eye_width`` stays at −0.056 UI. On the same pulses the width opens at 1.3 times the main cursor, and the measured noise reaches 2 mVrms at 1.38 times, so the row needs about 1.3 times the taps' gain at the same compression and pole. It stands in ``signoff/pending`` with that analysis. The slice draws 32.5 mA at tt against the plan's 38.5 mA.
   * - B2
     - The slow corner loses 41 % of its sub-eye to compression, and one gyrator tail keeps −35 mV of Vds − Vdsat at ss and −40 °C.
     - Serious
     - The levers of B1. The cells' linear range and the gyrator tail's headroom were not raised: both need degenerated or re-biased pairs, for which the 149 devices leave no room (``doc/attempts.rst``, section 4, attempts 6 to 8).
     - Run in the CI run of commit 390f632: the ss sub-eye rose to 33.7 mV against 36 mV, and the model stands 15.3 % from the lane at ss, so ``model_agreement`` is met at ss. ``subeye_height``, ``cell_compression`` (7.3 to 15.5 %), ``tail_headroom`` (−35.9 mV at ss and −40 °C) and ``pulse_linearity`` (0.904 to 0.910) stay open in ``signoff/pending`` with their attempts (``doc/attempts.rst``, sections 4 and 6).
   * - B3
     - The training leaves height behind. Weights one code from the trained ones gave −1.69 mV at 1e-6 at tt against −9.38 mV, and at ss with a 0.62 kohm summing load the loop never brought the link up.
     - Serious
     - The main tap sits on tap 1 by the register MAIN_TAP, with a cursor map for each position that gives every side tap a cursor of its own, and the loop hands over the rounded mean of its weights over 4096 cycles and holds them in run (design failures, note 78). The lane bench prints ``training_gap_mv``, the 1e-6 height of the best weights within two codes less that of the trained ones, read by the project row ``training_gap``.
     - Run in the CI run of commit 53e5405: the gap is 5.47, 4.90 and 0.00 mV at tt, ss and ff against 2 mV, so the row stands in ``signoff/pending`` with five recorded attempts (``doc/attempts.rst``, section 5). The model's eye at 1e-6 at tt is −3.11 mV, and 2.36 mV with the best weights within two codes. The logic-bench case i trains on the ss pulses with a 0.62 kohm summing load, simulated again (``tests/cases/summing_load_ss.npz``), and the link came up with a 39.7 mV sub-eye; case h trains with the main on tap 2.
   * - B4
     - A clean clone's ``.ci/run`` ended SIGNOFF FAIL after 77 minutes on 8 cores. The flow bench was stopped at its 20-minute time-out and ``lane_2g4`` ended near its 40-minute one.
     - Serious
     - Every bench's ``minutes`` is at least twice its time in the measuring run and names that run, and ``.ci/run`` runs both configurations at once (design failures, note 74).
     - Run in the measuring run: it ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the drawn line after 69 minutes, with the longest runs 54.8 minutes for the lane at ff, 26.6 for the flow and 14.7 for the model, and ``lane_2g4``, a stretch bench that gates nothing, stopped at its former 40-minute time-out. The present time-outs were set from it. The CI run of commit 53e5405, in a clean clone on an otherwise idle 8-core machine, ran with them to SIGNOFF OPEN and SIGNOFF PASS in 50 minutes, its longest runs 39.8 minutes for the lane at ff, 28.0 for ``lane_2g4`` and 25.2 for the flow, each under half its time-out.
   * - B5
     - The lane's demux reading took a word clock with one edge missing, ``pulses.combine`` combined a 10 ps tap with 5 ps taps, and the settling check passed a tail held at 1.9 % of the peak.
     - Serious
     - The reading refuses word-clock falls that are not one period apart, tap steps must agree to one part in a million, and the cursors of the record's last nanosecond are summed against the settling bound (design failures, note 73).
     - ``test_received_symbols_refuse_an_uneven_word_clock`` in ``tests/test_lane.py``, ``test_taps_on_different_steps_rejected`` and ``test_pulse_with_a_slow_tail_is_refused`` in ``tests/test_pulses.py``. Run in ``make test`` in the measuring run.
   * - B6
     - The CTLE, tap and summing-load benches never ran in CI, so the budgets that the margin rests on could move without a failure.
     - Serious
     - Project rows ``summing_pole``, ``tap_compression`` and ``ctle_peak`` at every corner (section 5).
     - Run in the measuring run at tt, ss and ff: the pole is 1.44, 1.35 and 1.41 GHz, the compression 1.25, 1.12 and 1.78 % and the CTLE's peak 154.8, 189.8 and 133.9 mV at tt, ss and ff, so the three rows are met.
   * - B7
     - The noise bench integrates to 2 GHz, leaves out the slicers' own noise and takes tt's weights and code 12 at every corner.
     - Serious
     - The lane and model benches run ``.noise`` on their own deck after training, at the corner's trained weights, slicer codes and delay code, from 10 MHz to 20 GHz, and print each block's share. One slicer's input noise, from a small-signal picture of its integration phase over the bandwidth 1/(2·T) of its measured integration time, is added in power. The row ``summing_noise`` reads the lane bench at every corner. The project row ``noise_rolloff`` asks that the density at 20 GHz lie 40 dB below its peak.
     - Run in the CI run of commit 390f632: 1.64, 1.63 and 1.61 mVrms at tt, ss and ff against 2 mVrms, of which the slicer gives 0.75 to 0.84 mVrms (datasheet, section 6). The density falls only 24 to 25 dB to 20 GHz, since past the summing pole it falls 20 dB a decade, so ``noise_rolloff`` stands in ``signoff/pending``, and the bench prints the noise above 20 GHz estimated on the density's slope, 0.29 to 0.33 mVrms.
   * - B8
     - The drawn line has 158 devices against the specification's under 150, and degenerating its pairs would add about 32.
     - Serious
     - The device table of the datasheet's section 8.1 came first and sums to 149. One header under the filtered loads of all four cells replaces the eight bleeders, and the level loop's tap-4 pair, three of its filtered pair's devices, stands for the dummy load (design failures, notes 80 and 81). The signal-to-noise factor is taken from the cells' current (B1).
     - Run: the drawn line matches its schematic in LVS with 149 devices in ``signoff run signoff/delay_line.toml`` on commits 90d52e2 and 4946a64 and in the CI run of commit 390f632. The planted layout fault now leaves out a third of the loop's tap-4 pair and is caught. ``delay_line_devices`` has left ``signoff/pending``.
   * - B9
     - The first power table of plan section 8 summed to 41 mA, with tap 3 between two cursors when the main cursor sits on tap 1, and the lane's transient took 435 to 505 CPU s against its 7-minute budget.
     - Minor
     - The plan's table is corrected to 38.5 mA. The cursor map for each main position belongs with B3. The lane now runs on the default solver (B11).
     - Run for the CPU time: the lane's transient took 1113, 1053 and 1357 CPU s at tt, ss and ff in the measuring run on the default solver, against the 7-minute budget, which stays missed (design failures, note 72). With the cells at 1.85 times their first size it took 1943, 1866 and 2470 CPU s in the CI run of commit 390f632, and the lane at ff ran 77 minutes of that run. The cursor map for each main position is run in the logic bench's cases a and h in the CI run of commit 53e5405.
   * - B10
     - The line bench drives the line from two behavioural sources with no source impedance.
     - Minor
     - The line bench drives each side through the CTLE's output resistance and capacitance, measured on a CTLE at the run's corner and temperature (524 to 757 Ω and 20.7 to 29.3 fF), with an open-circuit edge that leads the recorded one by the node's time constant. The bench prints how far the loaded input strays from the recorded edge and fails beyond 3 mV (design failures, note 82).
     - Run at the six points of the line bench, tt, ss and ff at −40 and 105 °C. On the line of commit db759fb the delay error was 6.92, 5.88, 7.98, 9.10, 3.79 and 7.54 ps before and 6.90, 6.03, 8.08, 9.40, 3.71 and 7.52 ps after (``signoff sim signoff/delay_line.toml line`` at each corner, before and after the change). On the present line it was 11.43, 9.89, 16.15, 12.02, 4.56 and 7.13 ps before (``signoff run signoff/delay_line.toml``, commit 4946a64) and 11.83, 9.89, 16.26, 12.03, 4.36 and 7.23 ps after (commit 8ed8250), with the loaded input within 1.6 mV of the recorded edge. The row ``line_delay_error`` is met.
   * - B11
     - The lane could not be simulated at ss with −40 °C or at ff with 105 °C and 1.71 V: under KLU its first trim transients ran 13 to 16 CPU minutes without finishing.
     - Serious
     - The lane's decks keep ngspice's default solver, which was measured to run at both crossed corners, while KLU stalled there on the lane's own deck (design failures, note 72).
     - Run by ``make crossed JOBS=4`` on commit 041aa3a: the lane ran to its figures at both crossed corners on the default solver, but made 1 error in 136 symbols at ss_cold with a pulse linearity of 0.63, and 70 errors at ff_hot, where the main cursor fell to 6.4 mV and the logic did not bring the link up (``doc/crossed_corners.rst``).
   * - B12
     - ``make lane`` stopped on a fresh clone with an empty HOME, because the bench targets did not depend on the drawn line.
     - Minor
     - The ``lane``, ``model``, ``bench`` and ``crossed`` targets draw the line first, and the README says what ``make lane`` prints and why it ends in make's error while rows are pending (design failures, note 75).
     - Run: ``make lane`` on a fresh clone of commit 9f6fcf7 with an empty HOME drew the line, ran the lane at tt to its figures in 20 minutes (0 errors in 136 symbols, sub-eye 29.3 mV) and ended in make's error on the two pending rows ``subeye_height`` and ``pulse_linearity``, as the README says.

5. Findings of the margin work's review
=======================================

The margin work was reviewed once the lane carried PRBS7 at tt, ss and ff.
The review reran CI on a clean clone of commit 5fde3d4, read the taps, the
summing load and the delay cell again with the trained weights, ran the lane
at the two crossed corners and at tt with both supply and temperature ends,
timed each stage of the lane bench and fed the deck writers and measurements
inputs that their tests did not name. The table keeps each finding with its
fix and the test or run that must show it, marked run with the run named, or
not yet run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - C1
     - The main tap rests on its rail while the side taps use at most 8 of their 31 codes, and the four side taps give 42 % of the summing node's noise power at tt.
     - Serious
     - Tap full scales that follow the cursors, the summing load raised on the capacitance freed, and a project row that holds the main weight at most at 26 of 31 (plan section 8).
     - Run: ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff in the working tree that became commit 4174382 (taps at 4/3, 1/2 and 0.3 of the first lane's full scale by position, summing load 0.88 kΩ a side, slicers' DACs lifted to the node's level, design failures notes 89 to 91). The lane made no error at any corner, the main weight rested at 23, 24 and 20 (project row ``main_weight``), the worst sub-eye at ss rose from 33.9 to 40.4 mV and ``subeye_height`` left ``signoff/pending``, the noise at a decision stayed at 1.74, 1.80 and 1.61 mVrms, and the slice drew 29.5 mA at tt. The tap bench gave every size's compression at most 1.31 % and the summer bench a pole of at least 1.47 GHz. ``model_eye_width`` at tt stays unmet at −0.016 UI with 15.5 mV of height (``doc/attempts.rst``, section 1, attempts 14 to 17), and ``training_gap``, measured again with the main weight off its rail, is 8.06, 9.63 and 7.38 mV. The five taps and their load are now drawn (``layout/summing_node.py``), and their extracted pole from the main tap's input, with the seven slicers as load, is 0.551 to 0.961 GHz against 1.3 GHz (``signoff run signoff/summing_node.toml`` in the CI run of commit 8490c71, extracted), so the lane keeps the schematic taps and load (design failures, note 96).
   * - C2
     - The gain from the pads to the summing node spans about 3.5 times over 1.71 to 1.89 V and −40 to 105 °C, and the lane made 6 errors at ff with 105 °C and 4 at ss with −40 °C.
     - Serious
     - Find the cause with the block benches at the crossed points, mend it in the blocks, and add tt at 105 °C with 1.71 V and tt at −40 °C with 1.89 V to ``benches/crossed.toml``.
     - Run in part, not mended. The block benches at tt, tt with 105 °C and 1.71 V, tt with −40 °C and 1.89 V, ss with −40 °C and ff with 105 °C on commit b1cbdbb, with pulses probed node by node on the delay bench's deck (scratch study), put 42 to 53 % of the span in the first delay cell, whose velocity-saturated lvt output pairs lose gm with temperature while the I·R tails fall at the hot, low-supply end and the gyrator's filtered path loses weight, 23 % and 13 % in the CTLE (its R·C corner at the crossed points) and 25 to 37 % in tap 1 and the summing node (the bleeders' conductance and the node's level, which put the cascode in triode at ff with 105 °C). The bias block's gm outputs hold gm·R of their own replica (1.10 to 1.11 at every point) but not of the devices that use them. Tails on the gm kind, degenerated output pairs (165 devices) and diffusion loads in the cell were tried in probes; the last narrowed the main cursor's span from 3.55 to 2.83 times but moved the filtered level 39 to 57 mV against 20 mV, and none was kept. The tap sizes of C1 raise the node's level and narrow tap 1's own share: the main tap's full-scale gain spans 1.56 to 1.39 from −40 to 105 °C at tt against 1.03 to 0.82 before (``tap_gm`` bench). The two typical corners are in ``benches/crossed.toml``, and ``doc/crossed_corners.rst`` gives the lane at the four points from ``make crossed`` on commit 4174382: no error at ss with −40 °C and at tt at both ends, with the main weight at 15, 16 and 31, and 11 errors in 140 at ff with 105 °C and 1.71 V, where the main weight rests at 31 and the summing node's level lies 193 mV under the slicers' DAC lift (design failures, note 93). The lift block of commit 818e62f holds the DACs at the node's common mode (note 95), and ``make crossed`` on commit 498184b (extracted line, other blocks on their schematics) gives no error at any of the four points, with sub-eyes of 27.7, 35.5, 49.7 and 47.1 mV at ss with −40 °C, ff with 105 °C, tt with 105 °C and tt with −40 °C, but the main weight still at 31 at both hot points. Tails of the line and the CTLE on the gm kind brought tt with 105 °C to 24 to 25 and left ff with 105 °C at 31 (``doc/attempts.rst``, section 7, scratch runs), and wait for a gm servo that holds under mismatch: its gm kind spread 10.4 to 108.8 µA over ten samples at tt (``bias`` bench, schematic, commit 498184b), and 31.3 to 52.9 µA with the servo of note 97.
   * - C3
     - The lane is too expensive to design with. Its transient took 1943 to 2470 CPU s for 320 bits, its pre-stages more than 40 minutes of a busy machine, and CI 158 minutes against its 120.
     - Serious
     - The drawn line is simulated from Magic's extraction with its parallel fingers merged by m, 101 transistors for 958 (design failures, note 83). The lane's transient and the tap pulses run on KLU with gmin at 1e-10 and abstol at 1e-9 (note 84). The trim simulates the line and taps alone and probes on the delay's slope, the model bench leaves the noise analysis to the lane bench, no bench sets a time limit of its own, and the lane bench prints the CPU seconds of each stage (note 85).
     - Run for the lane: ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff on commit 45ef467 gave 349, 318 and 408 CPU s for the transient, 1.1, 1.0 and 1.3 s a bit, and the whole bench at tt 8.3 minutes against 21.7 on the reference commit 5fde3d4, with other simulations beside both (notes 84 and 85). The lane at the two crossed corners (``python3 model/crossed.py --bench lane`` on commit b8db833) took 393 CPU s at each. The CI run of commit 808c0bc (``.ci/run`` in a clean clone with an empty HOME on 8 cores, two other simulations beside it) took 30.9 minutes, its longest runs the flow at 16.4 minutes and the lane at ff at 15.4, with the transient at 354, 342 and 452 CPU s at tt, ss and ff. It ended SIGNOFF FAIL on ``tap_spread``, because the merged fingers drew one finger's mismatch, which note 88 mends. The CI run of commit f5e17df, with that mended and other simulations beside it for most of the run, ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the drawn line in 36.4 minutes, with the transient at 494, 477 and 623 CPU s at tt, ss and ff. The CI run of commit 1e789bb, on an otherwise idle 8-core machine, ended the same in 27.4 minutes, with the transient at 405, 381 and 492 CPU s, 1.3, 1.2 and 1.5 s a bit, and every time-out at least twice its bench's run.
   * - C4
     - Deck writers and measurements accepted seven bad inputs, from a slicer code of 200 to a comparison that left the last symbols of a record uncompared.
     - Serious
     - Each refuses with a clear error, and a threshold that the training puts beyond the DAC is the training flag ``threshold_range`` (note 86).
     - Run in ``make test``: one pytest case on each of the seven inputs, in ``tests/test_lane.py``, ``tests/test_logic.py``, ``tests/test_pda.py`` and ``tests/test_measure.py``.
   * - C5
     - The row ``noise_rolloff`` asks for a fall of 40 dB by 20 GHz, which no single-pole summing node has.
     - Minor
     - ``summing_noise`` adds the noise above the band estimated on the density's slope, and ``noise_rolloff`` is retired as superseded by that row.
     - The row ``noise_rolloff`` is retired, superseded by the stricter ``summing_noise``. Run in the CI run of commit 1e789bb: 1.67, 1.66 and 1.64 mVrms at tt, ss and ff against 2 mVrms, the root sum of squares of the in-band noise, the noise above the band and the slicer's noise. Run again with the taps of C1 (in the working tree that became commit 4174382): 1.74, 1.80 and 1.61 mVrms.
   * - C6
     - A stuck weight bit cannot be seen: with tap 1's bit 2 held at 0 the link came up with 0 errors and the model's 1e-6 eye fell from +3.40 to −6.18 mV.
     - Minor
     - None in this round. A tap self-test that sweeps each weight against the error slicer belongs to the modes that follow the specification.
     - Not yet run.
   * - C7
     - ``model/lane.py`` held the deck writer, the bench's stages, the noise analysis and the plots in 1,012 lines.
     - Minor
     - The deck writer is ``model/deck.py``, the noise analysis ``model/noise.py`` and the plots ``model/plots.py``, and ``model/lane.py`` keeps the bench's stages and its entry.
     - Run: the benches' entry is unchanged, and ``make test`` imports each module.

6. Findings of the tap ranges' review
=====================================

The tap ranges and the drawn summing node were reviewed once the lane carried
PRBS7 without error at tt, ss, ff and the four crossed points. The review
reran CI on a clean clone of commit c1ee2e8, fitted the lane's own
summing-node samples against the symbols sent at each corner, searched every
weight set on that run's tap pulses for the widest 1e-6 eye, and read the
taps, the node's drawing, the bias block and the CTLE again. The table keeps
each finding with its fix and the test or run that must show it, marked run
with the run named, or not yet run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - ``model_agreement``, once met at 15.3 % at ss, gave 18.1, 28.8 and 12.0 % at tt, ss and ff. A linear fit of the lane's samples left 3.2 mVrms at ss, with peaks of 8 to 9 mV on full-swing transitions.
     - Serious
     - The model's samples take a third-order kernel of the symbols around each sample, fitted to the chain's own record of PRBS15 at the trained codes and never to the lane's record, and the model holds the lane's last symbol after the record (design failures, note 98). The lane bench prints the linear fit's main cursor and residual beside the model's.
     - Run: ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff with the model of commit c4a3196 (extracted line) gave 8.01, 0.07 and 6.46 %, with the fit's residual at 1.75, 2.91 and 1.25 mVrms, and the CI run of commit 7b97d2d, with the main weight held at 25, gave 5.8, 0.1 and 2.6 %, with 2.12, 3.05 and 1.61 mVrms. The row left ``signoff/pending``. The 1e-6 budget of ``model/pda.py`` still takes the pulses alone, without the kernel.
   * - D2
     - The planted CTLE fault leaves a 1e-6 height of 2.73 mV against the row's 1 mV and moves only the width, which is unmet.
     - Minor
     - The case stays a listed miss until ``model_eye_width`` is met, and then a second entry runs it on that row. No gate is tuned to the fault.
     - Run: with the main weight held at its target (D8) the weaker chain drives the level reference down, and the model bench at tt on a copy with the patch gave −5.75 mV against the sound design's 21.6 mV (design failures, note 92), so ``model_eye_height`` catches the case again and it left ``signoff/pending``. The second entry on ``model_eye_width`` waits for that row.
   * - D3
     - The logic's weights at tt give −0.080 UI at 1e-6, and the widest-eye weights with the main weight at most 26 reach only −0.006 UI. Sign-sign zero forcing drives tap 2 negative, where a positive tap 2 widens the main cursor.
     - Serious
     - A training that reaches the widest-eye weights with the main weight near 26 at tt and at most 26 at every corner, and about 10 % more signal at the node with the noise at a decision at most 2 mVrms.
     - Run in part: the loop of D8 took the width at tt from −0.080 to −0.038 UI. No training rule tried reaches the widest weights at every corner, and a main tap 15 to 20 % larger, which opens the width on the model, would take the noise at ss to about 2 mVrms (``doc/attempts.rst``, section 1, attempts 18 to 20). ``model_eye_width`` stays in ``signoff/pending``.
   * - D4
     - The tap's sign select sits in the signal path, and with the main tap's 62 unit gates it makes a pole at 1.68 GHz at ss with −40 °C.
     - Serious
     - The select's resistance out of the signal path, with the units' DC routing the same for both signs (D10).
     - Not yet run.
   * - D5
     - The drawing of the summing node puts 104 fF on the main tap's cascode sources and 37.5 fF on its gates, and its extracted pole is 0.553 to 0.961 GHz.
     - Serious
     - Each bit's unit and switches in one diffusion, the main tap's units interleaved around short nets and short node buses, and the lane on both drawn blocks.
     - Not yet run. ``summing_pole_extracted`` stands in ``signoff/pending``.
   * - D6
     - The gm bias spreads from 31 to 53 µA over ten mismatch samples at tt, so the gain-shaping tails stay on the I·R kind and the main weight rests at 31 at both hot crossed points.
     - Serious
     - A servo matched within ±10 % that still tracks gm, and the gain-shaping tails on it.
     - Not yet run.
   * - D7
     - The README's results narrated a dozen CI runs between its tables.
     - Minor
     - Section 2 gives one run's results and a paragraph on what is open, and the history stays in the design failure notes.
     - Run: README section 2 and datasheet section 9 give the CI run of commit 7b97d2d alone, and the history moved into design failures notes 70, 74, 85 and 88.
   * - D8
     - One level reference of 45 codes gives main weights of 21, 24 and 20 at tt, ss and ff, so a reference that brings tt near 26 takes ss past it.
     - Serious
     - The gain budgeted at the weakest corner, and the training holds the main weight near its target at every corner, or the gain's spread narrows.
     - Run: the logic moves the level reference one code every four windows until the main weight sits at the target in bits 13:8 of LEVEL_REFERENCE, 25 in the lane's training (datasheet, section 4, and logic bench case j). ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff on commit d8b4ba3 gave the main weight at 25 at every corner with the reference at 54, 48 and 56 codes, no error, and worst sub-eyes of 54.9, 42.8 and 59.7 mV at the sampling phase (extracted line).
   * - D9
     - The hot fast corner is bounded by the summing node's level, 1.15 V, below which the cascodes gated at vdd leave saturation.
     - Serious
     - Find that point's limit on the block benches before the servo work, for example with a cascode gate bias that follows the node.
     - Not yet run.
   * - D10
     - A sign taken at the output switches would reroute 61 of 62 half-units of the main tap at every zero crossing of a side tap, which flips the units' mismatch at the node and sends a glitch of about ±21 mV at ss.
     - Serious
     - The units' DC routing independent of the sign, or a break-before-make switch from one registered edge, and a tap bench that steps a side tap through zero under data with mismatch samples.
     - Not yet run.
   * - D11
     - Tails on the gm kind carry 1.26 to 1.59 times the I·R current at 105 °C, which would take the CTLE's PRBS peak at ss to about 209 mV and the cells' output levels out of their window.
     - Serious
     - Tails that set a level stay on the I·R kind unless a common-mode loop fits the device table, the tracking comes from the pairs that shape the gain, and ``ctle_peak`` and ``model_agreement`` stay met.
     - Not yet run.

Minor notes of the same review: the delay line's share of the node's noise
must be measured again before power is spent on it, a change of the weight
pins changes the register block, the logic bench's front end and the deck
writer together, and a PRBS15 record starts where its longest run and largest
running sum are compared. The first was run: in the lane runs of commit
c4a3196 the first delay cell gives 31 % of the noise power at tt, the taps
39 %, the slicer 22 % and the CTLE 4 % (``doc/attempts.rst``, section 1).
The other two are not yet run.

7. Project rows
===============

Twelve rows of the project's own configuration hold the fixes of R1, R3, L1,
L2, L4, B3, B6, B7, C1, C5 and the second review's first case at every corner.
Five read the ``delay_cell`` bench, which measures at the corner's
temperature and at both ends of the range, and four read the lane bench, which measures the
tap pulses, trains and runs the noise analysis before it runs the lane. The
other three read the summing-load, tap and CTLE benches. The table lists
them.

.. list-table::
   :header-rows: 1
   :widths: 22 34 22 22

   * - Row
     - Figure
     - Limit
     - Covers
   * - ``cell_gain_high``
     - highest cell gain from DC to 1.2 GHz
     - at most 1 dB
     - R1, R3
   * - ``cell_gain_low``
     - lowest cell gain from DC to 1.2 GHz
     - at least −1 dB
     - R1, R3
   * - ``filtered_level``
     - filtered-node level less the input common mode
     - within ±20 mV
     - R2, second review case 1
   * - ``cell_compression``
     - compression at ±250 mV, at DC and at 1 GHz
     - at most 2 %
     - L1
   * - ``tail_headroom``
     - least Vds − Vdsat of the cell's tails and current sources
     - at least 50 mV
     - L4
   * - ``pulse_linearity``
     - one-unit pulse against a third of the three-unit pulse at tap 4
     - at least 0.97
     - L1
   * - ``summing_pole``
     - pole of the loaded summing node, lowest of the corner and both temperature ends
     - at least 1.3 GHz
     - B6
   * - ``tap_compression``
     - full-scale tap gain at ±200 mV against its small-signal gain, either way
     - within ±2 %
     - L2, B6
   * - ``ctle_peak``
     - largest CTLE output on PRBS7 through the channel and pads
     - at most 200 mV
     - L2, B6
   * - ``training_gap``
     - 1e-6 height of the best weights within two codes of the trained ones, less that of the trained ones
     - at most 2 mV
     - B3
   * - ``summing_noise``
     - noise at a decision, the summing node from 10 MHz to 20 GHz, its noise above 20 GHz estimated on the density's slope and one slicer's input noise, at the trained weights and delay code
     - at most 2 mVrms
     - B7, C5
   * - ``main_weight``
     - highest main-tap weight over the training's last window
     - at most 26 of 31
     - C1
