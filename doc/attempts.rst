========================
crest-delay rows unmet
========================

A row of the specification that stays unmet after analysis and three
recorded attempts stays in ``signoff/pending`` with its best figure. This
document keeps those attempts, one section a row. Each attempt names the
change, the run that judged it and its figure, and says whether the change
was kept. Runs named ``signoff sim`` are schematic runs of one bench at the
corner given, in a copy of the tree with only that change.

1. Model eye height and width at 1e-6
=====================================

The row ``model_eye_width`` asks for a worst sub-eye at least 0.01 UI wide
at an estimated 1e-6 at tt, with 2 mVrms noise, 0.02 UI rms jitter and
10 mV offset, and ``model_eye_height`` for at least 1 mV. The jitter alone
takes about 0.19 UI off the width at that rate, so the sub-eye must be open
by well over the offset and noise before any width remains. The main cursor
is bounded by the taps' current and the summing node's pole (design review,
L8). With the slicers clocked in the model's pulses (design failures, note
41) the model gave −0.143 UI and 2.69 mV at tt on commit fcb06f0. The line
that followed, whose tails run on the I·R current (note 43), gives a main
cursor of 24.1 mV a unit and −0.19 UI and −3.7 mV on its extracted layout
(``signoff sim signoff/crest_delay.toml model --corner tt``, commit 38a228b
with the drawn line listed), and −2.8 mV on its schematic.

The table lists the attempts.

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Width, height
   * - 1
     - Summing load raised from 0.51 to 0.62 kohm a side, for more gain a unit at a lower pole
     - ``signoff sim signoff/crest_delay.toml model --corner tt``, commit 8cb6027 with the change
     - −0.121 UI, 9.20 mV, not kept
   * - 2
     - Summing load raised to 0.75 kohm a side
     - the same run
     - −0.103 UI, 5.74 mV, not kept
   * - 3
     - CTLE peaking capacitor raised from 0.25 to 0.35 pF, for more boost ahead of the line
     - the same run
     - −0.189 UI, 0.09 mV, not kept
   * - 4
     - Summing load 0.62 kohm a side with the present line extracted
     - ``signoff sim signoff/crest_delay.toml model`` at tt and ``lane`` at ss, commit 38a228b with the change
     - −0.156 UI and 4.0 mV at tt, but the logic did not bring the link up at ss, not kept
   * - 5
     - Degeneration 0.51 kohm and summing load 0.57 kohm a side, on the line of commit c33ad2f
     - ``signoff sim signoff/crest_delay.toml model --corner tt``, scratch tree
     - −5.63 mV against −8.78 mV on that line, but tap compression 1.91 % at ff, not kept
   * - 6
     - Degeneration 0.56 kohm and summing load 0.61 kohm a side
     - the same, and ``summer`` at ss
     - −2.98 mV at tt, but the summing pole 1.298 GHz at ss and −40 °C, not kept
   * - 7
     - Bit switches at the input width, tails at 0.70 mA a side, degeneration 0.56 kohm, summing load 0.59 kohm a side (note 68)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt and ss, commit 7867e89
     - −0.19 UI and −9.38 mV at tt against −7.67 mV on the same line before, main cursor 21.0 to 22.1 mV, kept
   * - 8
     - Main tap on tap 1 with a cursor of its own for every side tap, and the hand-over of the rounded mean weights (section 5, attempts 2 and 4)
     - the logic on the clocked pulses of the CI run of commit 7478bdc, scratch study
     - −0.175 UI and 0.50 mV at tt, against −0.19 UI and −2.04 mV with the main on tap 2, kept
   * - 9
     - The same, with the tap pulses simulated again around the new training
     - CI run of commit 53e5405
     - −0.19 UI and −3.11 mV, main cursor 24.3 mV, weights (−9, 31, 0, 2, 0), while (−8, 31, −2, 2, 0) give 2.36 mV
   * - 10
     - Delay cells at 1.85 times the current, widths and capacitors, 4.7 mA a cell at tt (section 3, attempt 9)
     - ``signoff sim signoff/crest_delay.toml model --corner tt``, commit 4946a64
     - −0.19 UI and −2.63 mV, main cursor 24.1 mV, kept for the noise
   * - 11
     - Slicer input and auxiliary pairs at half width and the summing load at 0.71 kohm a side, for 1.2 times the taps' gain at the same pole
     - ``signoff sim`` of ``summer``, ``slicer`` and ``tap_gm`` at ff and ``lane`` at ss, scratch tree on commit 4946a64
     - summing pole 1.39 GHz at ff and 105 °C, trimmed offset at most 0.86 mV, main cursor 24.8 mV at ss against 21.3 mV, but tap compression 2.26 % at ff against 2 %, not kept
   * - 12
     - Attempt 11 with the taps at 1.5 times the current, widths and feeds, the degeneration at 0.37 kohm and the bleeders at twice the width
     - ``signoff sim`` of ``tap_gm`` and ``summer`` at ff, scratch tree
     - full-scale gain 1.38 at −40 °C against 0.97, but 0.78 at 105 °C and tap compression 3.39 %, not kept
   * - 13
     - Attempt 11 with the summing load at 0.65 kohm a side, where the taps compress 1.98 % at ff
     - CI run of commit 390f632
     - −0.056 UI and 3.18 mV at tt, main cursor 29.3 mV, kept
   * - 14
     - Tap full scales by position, 4/3 of the first lane's for the main tap, 1/2 for taps 0 and 2 and 0.3 for taps 3 and 4, with the summing load at 0.80 kohm a side
     - ``signoff sim signoff/crest_delay.toml model --corner tt``, working tree of commit b1cbdbb with the change, model on the extracted line
     - −0.012 UI and 12.59 mV, main weight 25, but 4 errors in the lane at ss (design failures, note 89), not kept
   * - 15
     - Attempt 14 with the summing load at 0.88 kohm a side and the slicers' DACs lifted to 0.784·vdd, the node's level (note 89)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff, working tree of commit b1cbdbb with the change, model on the extracted line
     - −0.016 UI and 15.50 mV, main cursor 32.4 mV at main weight 23, kept
   * - 16
     - Attempt 15 with the main tap at 1.5 and the level reference at 52 codes in place of 45
     - the same, at tt and ss, model on the extracted line
     - −0.039 UI and 18.90 mV, main cursor 34.3 mV, noise at ss 1.94 mVrms, not kept
   * - 17
     - Attempt 15 with the summing load at 0.92 kohm a side and the level reference at 50 codes
     - ``signoff sim signoff/crest_delay.toml lane`` at tt and ss, working tree of commit 8b334da with the change, model on the extracted line
     - −0.013 UI and 18.14 mV, main cursor 33.3 mV at main weight 23, main weight 26 at ss and noise at ss 1.90 mVrms, not kept
   * - 18
     - The logic holds the main weight at 25 by moving the level reference one code every four windows from 45 (a target in LEVEL_REFERENCE, design review D8)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff on commit d8b4ba3, extracted line
     - −0.038 UI and 21.59 mV at tt, main cursor 35.85, 31.93 and 37.49 mV with the reference at 54, 48 and 56 codes, noise 1.79, 1.85 and 1.78 mVrms, kept
   * - 19
     - Training rules on the main weight of attempt 18: tap 2 held at a fixed code, a cursor target for tap 2 or taps 0 and 2 in every third window, taps 3 and 4 on cursors +1 and +2, and a search of one code either way on a count of samples near the thresholds
     - ``model/lms.py`` with each rule on the clocked tap pulses of the lane runs of commit c4a3196 at tt, ss and ff, six trainings a corner (scratch study)
     - no rule within 0.005 UI of the best weights at every corner; a tap-2 target came within 0.005 UI at tt but 0.025 UI at ss, not kept
   * - 20
     - The main tap's pulse scaled by 1.1, 1.15 and 1.2 with the loop of attempt 18
     - the same pulses and loop (scratch study)
     - −0.008, +0.0125 and +0.019 UI at tt on the mean of six trainings, each scale's noise at a decision estimated from the lane's noise figures, not built
   * - 21
     - Attempt 18 with the level reference and the compare of its step held in registers of their own (design failures, note 99)
     - CI run of commit efbf44d, and ``signoff sim signoff/crest_delay.toml model --corner tt`` on that commit and on the next register layout, extracted line
     - +0.012 UI and 21.17 mV at tt with (−16, 25, −1, 6, 0) on commit efbf44d, and −0.044 UI and 22.67 mV with (−15, 25, −3, 6, −1) once the target moved into LEVEL_REFERENCE, one register write fewer before the restart, not held

Neither load keeps the summing pole above the 1.3 GHz of the plan (1.10 GHz
at ss with 0.62 kohm, ``signoff sim signoff/crest_delay.toml summer --corner
ss``), neither opens the width, and the larger load lost the link at ss, so
the load stays at 0.51 kohm. More boost closes the eye, because the line and
the taps then see larger peaks. The best width is −0.103 UI with the
0.75 kohm load on the earlier line.

The 0.62 kohm load lost the link at ss because the logic, with the slicers
clocked, trained to a phase about 85 ps early, where the model's sub-eye was
−15.2 mV and the checker never ran clean (note 67). Attempt 7 raised the
main cursor and the summing pole (1.48 GHz at ss), yet the model's eye at tt
closed further, because the weights that the logic trains decide the eye
more than the taps do. Re-scored with ``model/pda.py`` on the bench's own
pulses at tt, the trained weights (2, −12, 31, −2, 3) gave −9.38 mV and the
weights (2, −13, 31, −1, 2), one code away on three side taps, gave −1.69 mV.
On the best weights of a small grid the sub-eye rose from 35.6 to 37.3 mV
with attempt 7, about −1.7 mV at 1e-6. Sign-sign LMS settles at the least
error at its sampling phase, which is not the widest eye, so the rows need a
weight search in the logic beyond its present training.

Attempts 8 and 9 move the main tap to tap 1, which leaves only the first delay
cell's noise behind the main weight, and hand over the mean of the loop's
weights. At tt the height then depends on which codes the loop lands on as
much as on the position: the same training on pulses simulated again around
it landed 5.47 mV below the best weights within two codes (section 5).

Attempts 18 to 20 take the review's D3 and D8. With one level reference of
45 codes the main weights were 21, 24 and 20 at tt, ss and ff, so the gain
spread over the corners set the main cursor at tt low. The loop of attempt
18 holds the main weight at 25 at every corner, the main cursor at tt rises
from 29.9 to 35.9 mV, the lane's worst sub-eye at tt from 46.9 to 54.9 mV at
the sampling phase, and the width at 1e-6 from −0.080 to −0.038 UI. A
search over every weight set on the same pulses, with the main weight fixed,
gives −0.017 UI at 25 and −0.006 UI at 26, and a target of 26 let the main
weight reach 27 in the last window, past the project row's 26. The width is
a narrow ridge: of the 80 side-tap settings within a code of the best, only
8 to 23 lie within 0.005 UI, so a loop that dithers by one code cannot land
on it reliably, and no rule of attempt 19 reached it at every corner.
Attempt 21 shows it on the logic itself: the same loop, with one register
write fewer before its restart, settled two codes apart on tap 2 and one on
tap 4, and the width moved from +0.012 to −0.044 UI. Why one write moves
the landing was not looked into beyond that. The row is therefore not met by the
training, although one CI run gave +0.012 UI.

The width therefore needs about 1.15 to 1.2 times today's main cursor at tt
at the same main weight (attempt 20), that is a main tap 15 to 20 % larger.
The noise at a decision bounds it. In the lane runs of commit c4a3196 the
noise power at tt splits into 31 % from the first delay cell, 39 % from the
five taps, 22 % from the slicer's own input noise, 4 % from the CTLE and the
rest from the channel, the summing load and the estimate above 20 GHz (lane
bench, extracted line), so the line no longer gives the 86 % that plan
section 8 took from an older run. The first cell's and the CTLE's parts
grow with the main cursor and the main tap's own part with the square root
of its gain. At ss, where attempt 18 leaves 1.85 mVrms, a main tap 15 %
larger would take the noise to about 1.98 mVrms and 20 % larger to about
2.03 mVrms against the row's 2 mVrms. The width at tt and the noise at ss
then meet only with less noise elsewhere at the same capacitance on the
summing node, from the first delay cell's current or from the slicers'
input pairs, whose noise and kickback trade against the node's pole. The row
stays unmet at −0.044 UI in the CI run of commit 7b97d2d. Its best figure,
+0.012 UI in the CI run of commit efbf44d, came from a landing of the loop
that the training does not hold (attempt 21).

Attempts 10 to 13 follow plan section 8. The cells' current lowers the line's
noise but not the main cursor, and the gain into the summing node is bounded
by the taps' compression: the slicers at half width leave the node light
enough for a 0.71 kohm load above the pole's limit, but the taps then
compress 2.26 % at ff, and taps with more current compress more. At 0.65 kohm
the main cursor rose from 24.1 to 29.3 mV at tt and ``model_eye_height``
is met with 3.18 mV, but the width stays closed at −0.056 UI.

The measured noise bounds the main cursor that more tap gain could buy. In
the CI run of commit 390f632 the lane bench gives 1.64 mVrms at a decision at
tt, of which 0.96 mVrms comes from the blocks ahead of the taps, 1.09 mVrms
from the five taps and 0.77 mVrms from the summing load and the slicer. If
the taps' gain rises by a factor g through their current at an unchanged
linear range, the first part grows with g and the taps' own part with the
square root of g, and the noise reaches the budget's 2 mVrms at g = 1.38, a
main cursor of 40.5 mV a unit. On the tt pulses of the same run, with the
trained weights (−8, 31, 0, 2, 0) scaled as a whole (``model/pda.py``,
scratch study), the model's width at 1e-6 opens at g = 1.3, 38.1 mV, with
0.011 UI, and at g = 1.38 it is 0.023 UI wide and 19.2 mV high, with the
budget's 2 mVrms. The row therefore needs 1.3 to 1.38 times the taps'
full-scale gain at the same compression and pole. Holding the linear range
at 1.38 times the gain takes 1.38 times each tap's current, about 2.8 mA more
for the five taps at tt, and the pole then needs the node's capacitance
held, which the taps' larger output devices do not allow (attempt 12). The
other way is a tap design whose output swing does not compress it, for
example a cascode with more headroom at the summing node's common mode,
which the plan does not yet hold.

Attempts 14 to 17 follow plan section 8's tap ranges. Taps sized by their
cursors take 4.4 mA for the five against 7.4 mA, and the main tap's
full-scale gain into the loaded node rose from 0.930 to 1.476 at tt, 1.332
at ss and 1.625 at ff, with the summing pole at 1.47 GHz or more and every
tap's compression at most 1.31 % (``tap_gm`` and ``summer`` benches, working
tree). The logic now holds the main weight at 23, 24 and 20 at tt, ss and
ff, so the level reference, not the taps, sets the main cursor, about
32 mV a unit. The height at 1e-6 rose from 2.85 to 15.50 mV, but the width
stays shut. On the clocked pulses of attempt 15 at tt, with the main weight
held at most at 24, the best weights within two codes reach 0.006 UI
(``model/pda.py``, scratch study), and the trained weights, scaled as a whole,
open 0.01 UI near a main cursor of 36 mV. Attempt 16 raised the cursor to
34.3 mV and the noise at ss to 1.94 mVrms, yet the larger main tap's input
load on the line's first tap slowed the pulse and the trained weights gave
−0.039 UI. A level reference that opens the width at tt would take the
noise at ss past 2 mVrms and the main weight at ss past 26, so the row
stays unmet with attempt 15's −0.016 UI. Attempt 17 took the level
reference as far as the main weight at ss allows, with the load raised to
keep it at 26, and the trained weights gave −0.013 UI. What remains is the training gap
of section 5, 8.06 mV at tt in attempt 15, which a weight search in the logic
would close.

2. Model agreement
==================

The row ``model_agreement`` asks that the model's sampled worst sub-eye lie
within 20 % of the transistor lane's, at the same corner with the same
codes. A linear fit of the lane's summing-node samples against the symbols
sent separates the part that superposed pulses can hold from the rest. The
table lists the attempts.

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Error
   * - 1
     - Pulses of the tap chain with the slicers stopped, superposed on the lane's own symbols and phase
     - sign-off run of commit 4304de4
     - 80 %, 387 % at ss
   * - 2
     - Pulses measured again with the slicers clocked at the first trained phase (note 41)
     - ``signoff sim signoff/crest_delay.toml lane --corner tt``, commit fcb06f0
     - 52 %, kept
   * - 3
     - Clocked pulses taken with the slicers at the first training's codes, so that their kickback follows the lane's decisions
     - ``signoff sim signoff/crest_delay.toml lane --corner tt``, commit c6e071c
     - 20.35 %, kept
   * - 4
     - Delay cells at 1.85 times the current, widths and capacitors (section 3, attempt 9)
     - ``signoff sim signoff/crest_delay.toml lane --corner ss``, commit 4946a64
     - 21.5 % at ss against 30.6 % in the CI run of commit 53e5405, kept
   * - 5
     - Slicers at half width and the summing load at 0.65 kohm a side (section 1, attempt 13)
     - CI run of commit 390f632
     - 15.3 % at ss, kept
   * - 6
     - Taps sized by position, the summing load at 0.88 kohm a side and the slicers' DACs lifted to the node's level (section 1, attempt 15)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff, working tree of commit b1cbdbb with the change, extracted line
     - 6.1, 28.5 and 11.9 % at tt, ss and ff, kept for the other rows
   * - 7
     - The model's samples take a third-order kernel of the symbols around each sample, fitted to the chain's own record of 200 PRBS15 symbols at the trained codes, and the model holds the last symbol after the record as the lane's source does (``model/kernel.py``, design failures, note 98)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff on the working tree of commit c1ee2e8 with the change, extracted line
     - 8.01, 0.07 and 6.46 % at tt, ss and ff, kept

In the run of attempt 2 the model gave 45.8 mV, a linear fit of the lane
37.7 mV, and the lane's sampled sub-eye 30.2 mV. The model's clocked pulses
agreed with the fitted pulse of the lane within 0.5 mV over the main
cursor's half-width, and the lane's residual after the fit reached 11.4 mV
at 2.5 mV rms. With the slicers clocked at the codes they hold in the lane,
the trained phase moved to within 0.02 UI of the lane's best phase, the
lane's sampled sub-eye rose to 36.4 mV and the model gave 43.8 mV. The rest
of the error comes from the chain's compression (row ``pulse_linearity``,
0.92 at tt), which superposed pulses cannot hold.

In the run of attempt 6 at ss the model gave 50.8 mV against the lane's
39.5 mV at the sampling phase, and the line's compression (row
``pulse_linearity``, 0.907 at ss), which superposed pulses leave out, did
not change.

Before attempt 7 a least-squares fit of the lane's samples at the sampling
phase on the symbols sent, three pre-cursors and eight post-cursors with an
offset, matched the model's main cursor within 0.6 mV at tt and left
1.75 mVrms with a 6.4 mV peak, and 2.91 mVrms with a 10.5 mV peak at ss.
The model's pulses with those fitted cursors gave a sub-eye within 3 % of the
model's own, so the linear part was sound and the gap lay in what the fit
left. Neither a cubic of the fitted sample, nor the slope at the sampling
instant, nor the sample's place in the word explained that part, but
products of the form a_i² a_j over the next, present and two previous
symbols took it to 1.0 mVrms at tt and 1.9 mVrms at ss in leave-one-out
cross-validation. The largest terms give the present symbol's square times
the next and the previous symbol, so a sample after an outer symbol carries
more of its neighbours, which reads as a delay that moves with the swing
(scratch study on the lane records of the run that attempt 6 named again at
c1ee2e8). Transition responses of the chain taken one level step at a time
(scratch study, ss) gave a sub-eye within 7 % but left 3.6 mVrms, and were not
kept. The lane's worst sample at ss also came from its last two symbols,
whose pre-cursors the model had taken as nothing while the lane's source
held the last level (note 98).

3. Tap delays and the drawn line
================================

The rows ``tap_delay_min`` and ``tap_delay_max`` ask for every tap-to-tap
delay within 355 to 395 ps at tt, ss and ff and both temperature ends,
``tap_spread`` for adjacent taps within 25 ps over ten mismatch samples, and
``line_delay_error`` for every tap of the extracted line within 20 ps of
375 ps. The specification also asks for a line of under 150 devices. The
table lists the attempts on the line.

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Result
   * - 1
     - Every tail of the line on the I·R input instead of the gm kind, whose current spread from 10 to 109 uA over the samples (note 43)
     - bench ``delay``, ten samples at tt, scratch decks, schematic
     - all ten samples give figures, spread 9.5 to 28.9 ps, five over 25 ps
   * - 2
     - Tails at four times the area, the output pairs on tails of their own, output loads that put the sections on the CTLE's level (notes 44 and 47)
     - the same
     - spread 5.4 to 31.3 ps, one sample over 25 ps
   * - 3
     - Capacitor bank rebalanced, output pairs at L = 0.2, bank bits 4 and 3 at 7.6 and 5.35 um square, committed as abb26f9
     - ``signoff sim signoff/crest_delay.toml delay --schematic``
     - taps 359.4 to 400.0 ps over the six points, spread 5.4 to 27.6 ps with one sample over 25 ps
   * - 4
     - Line drawn, then redrawn with stacked cells and the filtered pair on the lowest tracks (note 49)
     - ``signoff run signoff/delay_line.toml``, commit 3ce4d79
     - 22 to 29 fF on each filtered node, error 9.5 to 51.4 ps, 150 devices
   * - 5
     - Bits 4 to 2 as switched MIM capacitors and bits 1 and 0 as varactors, 150 devices
     - line bench at tt and −40 °C on a scratch tree, extracted
     - 399.6 ps at code 17 and 394.9 ps at code 18, steps backwards, not kept
   * - 6
     - Five switched MIM bits, no fixed capacitor, less wiring and a lower R·C on the filtered nodes (notes 56 to 59), 158 devices
     - ``signoff sim signoff/crest_delay.toml delay`` at tt, ss and ff, commit 0d262f0, extracted
     - taps 367.3 to 385.7 ps over the six points, spread 3.9 to 15.5 ps over ten samples, kept
   * - 7
     - Line bench fed with the edge recorded at the line input in the lane instead of a ramp (note 61)
     - ``signoff run signoff/delay_line.toml``, commit 8003c6b
     - error 3.8 to 9.1 ps at the six points, kept
   * - 8
     - One header under the filtered loads of all four cells in place of the eight bleeders, and the level loop's tap-4 pair at three times the filtered pair in place of the dummy load, 149 devices
     - ``signoff run signoff/delay_line.toml``, commit 90d52e2
     - error 5.2 to 17.0 ps at the six points, LVS match with 149 devices, kept
   * - 9
     - Cells at 1.85 times the current, widths and capacitors, with the header and the loop's pairs scaled with them
     - ``signoff run signoff/delay_line.toml``, commit 4946a64
     - codes 4 to 28, error 4.6 to 16.2 ps at the six points, 149 devices, kept
   * - 10
     - Line bench driven through the CTLE's output resistance and capacitance, measured at each point (design review, B10)
     - ``signoff run signoff/delay_line.toml``, commit 8ed8250
     - error 4.4 to 16.3 ps, loaded input within 1.6 mV of the recorded edge, kept

With attempt 6 the drawn line met ``tap_delay_min``, ``tap_delay_max``,
``tap_spread`` and ``line_delay_error`` with 158 devices. At ss and 105 °C a
varactor bit kept about its weight at ff while a MIM bit counted 2.5 to 3.1
times as much, so no sizing of a mixed bank suits every corner, and a bank
of five switched bits needs ten devices a cell. Attempt 8 takes the nine
devices from the level loop instead, by the device table of the datasheet's
section 8.1, and with attempt 9 the line meets the specification's under
150 devices as well as every delay row. The steps reach about 27 ps at ss
and 105 °C between codes 4 and 5.

4. Delay-cell gain, level, linearity and headroom
=================================================

The project rows ``cell_gain_high``, ``cell_gain_low``, ``filtered_level``,
``cell_compression``, ``tail_headroom`` and ``pulse_linearity`` hold the
design review's L1, L3, L4 and R2 on the schematic of one cell. The table
lists the attempts.

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Result
   * - 1
     - gm1 as a degenerated pair on split tails (design review, L1)
     - sign-off run of commit 4304de4
     - gain −4.5 to +3.5 dB, compression 11 to 21 %, headroom −49 mV at ss, linearity 0.87 to 0.92
   * - 2
     - A pseudo-differential pfet gyrator on a regulated supply (note 31)
     - lane at tt, schematic
     - latched in common mode after about 40 ns of PRBS, not kept
   * - 3
     - Output pairs on tails of their own at L = 0.2, every tail on the I·R input, second gyrator pair at 24/0.3
     - ``signoff sim signoff/crest_delay.toml delay_cell`` at tt, ss and ff, commit abb26f9
     - gain −5.0 to +2.2 dB, filtered level −30.3 to +22.6 mV, compression 9.0 to 16.4 %, headroom −35 mV at ss, linearity 0.93 at tt
   * - 4
     - Bank of five switched MIM bits, lower R·C on the filtered nodes (section 3, attempt 6)
     - ``signoff sim signoff/crest_delay.toml delay_cell`` at tt, ss and ff, commit 0d262f0
     - gain −6.3 to +1.4 dB, filtered level −21.5 to +26.2 mV, compression 7.5 to 17.0 %, headroom −35 mV at ss, kept for the range
   * - 5
     - Bank switches twice and one and a half times as wide, for less on-resistance at 105 °C
     - the same, scratch trees
     - low gain better, high gain and compression worse and less range at ss, not kept
   * - 6
     - One header under the filtered loads of all cells in place of the bleeders (section 3, attempt 8)
     - ``signoff sim signoff/crest_delay.toml delay_cell --corner ss``, commit 90d52e2
     - gain −4.2 to +1.6 dB, filtered level 10.5 mV, compression 15.3 %, headroom −35.1 mV at ss, kept
   * - 7
     - Cells at 1.85 times the current, widths and capacitors (section 3, attempt 9)
     - ``signoff sim signoff/crest_delay.toml delay_cell`` at tt, ss and ff, commit 4946a64
     - gain −5.7 to +1.3 dB, filtered level −34.9 mV at ff and 105 °C and −15.4 to +6.1 mV elsewhere, compression 7.3 to 15.5 %, headroom −35.9 mV at ss, kept
   * - 8
     - Integrator loads 1.5 times as wide, which lifts the integrator and the second gyrator tail's drain at ss and −40 °C
     - ``signoff sim signoff/crest_delay.toml delay_cell --corner ss``, scratch tree on commit 8ed8250
     - headroom +5.0 mV, but low gain −7.1 dB and compression 14.1 %, not kept

The output pairs still compress because each pair steers its whole tail
over the ±250 mV swing, and the gain follows the I·R current, which does not
track the gyrator's gm over process and temperature. A cell that meets these
rows needs degenerated output and gyrator pairs on a bias that tracks gm and
holds under mismatch, for which a line already over the specification's 150
devices has no room. The bank's switches add their on-resistance at 105 °C,
which lowers the low gain further.

5. Training to the widest eye
=============================

The project row ``training_gap`` scores the weights that the logic holds
after training against the best weights within two codes of them on every
tap, found by search on the same pulses (``model/pda.py``, ``best_near``).
It asks that their heights at an estimated 1e-6 differ by at most 2 mV at
each corner. The lane bench prints the difference as ``training_gap_mv``.
The attempts below were judged on the clocked tap pulses of the CI run of
commit 7478bdc, read from that run's folders, with the logic of each change
trained around the model on them (scratch study) or with the Python loop of
``model/lms.py`` where the table says so. The figures are model figures on
the extracted line.

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Gap at tt, ss, ff
   * - 1
     - None, main tap on tap 2, the last weights of the loop
     - CI run of commit 7478bdc, trained weights re-scored
     - 4.37, 2.30, 10.34 mV
   * - 2
     - Main tap on tap 1 with a cursor of its own for every side tap, the last weights of the loop
     - ``model/lms.py`` on those pulses
     - 2.90, 2.80, 5.04 mV, kept
   * - 3
     - The loop adapts at the phase of the highest sub-eye, or at the peak of the adapted pulse, in place of the centre of the open eye
     - ``model/lms.py`` on those pulses
     - 6.19, 3.58, 5.14 mV and 4.72, 3.40, 6.82 mV, not kept
   * - 4
     - The rounded mean of the weights over the last 4096 cycles handed over and held through check and run
     - the logic on those pulses
     - 2.67, 0.00, 6.48 mV, kept
   * - 5
     - A last 10240 cycles of adaptation at a weight step of 1/32 or 1/64 of a code, against 1/16
     - the logic on those pulses, its phase search then on the last weights
     - 3.81 or 2.67 mV at tt and 6.29 mV at ff for both, against 2.67 and 6.29 mV at 1/16 in the same runs, not kept
   * - 6
     - After the hand-over, each side tap tried one code either way, keeping the code whose outer samples fall least often into the inner 8, 12 or 16 % of their level, as an eye monitor on the error slicer would count them
     - ``model/pda.py`` on those pulses and the logic's weights of attempt 4, PRBS7 at the trained phase
     - unchanged at tt and ss, and at ff 4.66 mV at 8 % and 6.48 mV otherwise, not kept
   * - 7
     - The main weight held at 25 by the loop on the level reference (section 1, attempt 18)
     - ``signoff sim signoff/crest_delay.toml lane`` at tt, ss and ff on commit d8b4ba3, extracted line
     - 8.53, 12.12 and 5.88 mV against 5.04, 9.83 and 7.22 mV at main weights 22, 24 and 20, kept for section 1

A sign-sign loop forces each side tap's cursor to zero, which is not the
widest eye: the peak-distortion height sums every cursor of the record,
including those beyond the taps' reach, and the best weights trade a little
residual on the forced cursors for less elsewhere. At ff the mean of the
loop's last block lies two codes from the best weights on tap 3. In the CI
run of commit 53e5405, on tap pulses simulated again around this training,
the gap is 5.47, 4.90 and 0.00 mV at tt, ss and ff, so it stays open at tt
and ss. A weight search by the logic itself, by an eye
monitor on the error slicer, would take hardware that the plan does not yet
hold.


6. Worst sub-eye at the slow corner
===================================

The row ``subeye_height`` asks for a worst sub-eye of at least 36 mV in the
transistor lane at ss, with the delay line extracted. The table lists the
attempts since the design review that found the slow corner 41 % below the
model (finding B2).

.. list-table::
   :header-rows: 1
   :widths: 8 42 30 20

   * - Attempt
     - Change
     - Run
     - Sub-eye at ss
   * - 1
     - Main tap on tap 1 and the hand-over of the mean weights (section 5)
     - CI run of commit 53e5405
     - 26.9 mV, 0.36 UI wide, against 20.1 mV with the main on tap 2, kept
   * - 2
     - Delay cells at 1.85 times the current, widths and capacitors, for the line's noise (section 3, attempt 9)
     - ``signoff sim signoff/crest_delay.toml lane --corner ss``, commit 4946a64
     - 26.6 mV, 0.38 UI wide, main cursor 21.3 mV a unit, kept for the noise
   * - 3
     - Slicers at half width and the summing load at 0.71 kohm a side (section 1, attempt 11)
     - ``signoff sim signoff/crest_delay.toml lane --corner ss``, scratch tree on commit 4946a64
     - 34.0 mV, 0.37 UI wide, but tap compression 2.26 % at ff, not kept
   * - 4
     - The same with the summing load at 0.65 kohm a side (section 1, attempt 13)
     - CI run of commit 390f632
     - 33.7 mV, 0.38 UI wide, main cursor 24.7 mV a unit, kept
   * - 5
     - Taps sized by position, the summing load at 0.88 kohm a side and the slicers' DACs lifted to the node's level (section 1, attempt 15)
     - ``signoff sim signoff/crest_delay.toml lane --corner ss``, working tree of commit b1cbdbb with the change, extracted line
     - 40.4 mV, 0.37 UI wide, main cursor 30.5 mV a unit, kept; the row is met

The cells' larger input capacitance loads the CTLE, whose output resistance
is highest at ss (757 Ω at 105 °C in the line bench), and the main cursor at
ss fell from 24.0 to 21.3 mV a unit with attempt 2, while the model's
agreement with the lane at ss improved from 30.6 to 21.5 %. The sub-eye at ss
follows the main cursor, which the taps' compression bounds (section 1), and
stays 2.3 mV short of the row. At the lane's sampling phase in the same run
the model gives 38.8 mV against the lane's 33.7 mV, 15.3 % apart, which is
about the part that the chain's compression takes (row ``pulse_linearity``,
0.904 at ss).



7. Main weight over the whole temperature and supply range
==========================================================

The lane should keep the main weight at most at 26 of 31 at the four points
of ``benches/crossed.toml`` as well as at the three locked corners, so that
the loop keeps gain to adapt where the gain from the pads to the summing
node falls at the hot, low-supply end. The table lists the attempts. Each
lane run sends 160 PRBS7 symbols and compares 140, with the delay line
extracted and the other blocks on their schematics.

.. list-table::
   :header-rows: 1
   :widths: 8 40 30 22

   * - Attempt
     - Change
     - Run
     - Main weight, tt and ff at 105 °C and 1.71 V
   * - 1
     - The slicers' threshold DACs hang from the lift block, which follows the summing node (``doc/failures.rst``, note 95)
     - ``make crossed`` on commit 498184b
     - 31 and 31, with 15 to 16 and 16 to 17 at ss and tt at −40 °C, no error at any of the four points, kept
   * - 2
     - Every tail of the delay line on the bias block's gm kind (output gm8) in place of the I·R kind
     - ``signoff sim benches/crossed.toml lane`` at both hot points, scratch tree on commit 498184b
     - 27 to 28 and 31, the outer level at ff reaching 75.1 mV against its 88 mV reference and the main cursor 25.2 mV a unit against 20.0, no error, not kept
   * - 3
     - Attempt 2 with the CTLE's tails on the gm kind as well (output gm9)
     - the same runs
     - 24 to 25 and 31, the outer level at ff 84.8 mV and the main cursor 28.7 mV a unit, sub-eyes of 51.7 and 50.9 mV, no error, not kept

The gm kind raises the tails' current with temperature, as the lvt output
pairs' mobility falls, and attempt 3 brings the hot typical point within the
bound and the fast one within 4 % of its reference. It is not kept, because
the bias block's gm kind spreads from 10.4 to 108.8 µA over ten mismatch
samples at tt (``signoff sim signoff/crest_delay.toml bias --samples 10`` on
commit 498184b), the spread with which the line latched before
(``doc/failures.rst``, note 43). Its replicas run at L = 0.15 µm and W = 4 µm,
and their Vgs step is half of the 27 µA unit across the 1.6 kΩ rx, about
22 mV at tt, so a few millivolts of their threshold mismatch move the
current by tens of percent. The servo of ``doc/failures.rst``, note 97,
with four replicas a side and twice the step, narrows the spread to 31.3 to
52.9 µA, which is still too wide for the line's tails. The cold points and
the delay bench's mismatch samples were not run with attempts 2 and 3.
