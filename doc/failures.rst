===========================
crest-delay design failures
===========================

Each note gives a failure met while the lane was designed, its cause and its
fix. Figures name the run that showed them.

1. Frozen level loop in the link model
======================================

The sign-sign LMS of the model froze when the error slicer's levels started at
plus and minus L_ref on a weak channel. The top data threshold c + 2L/3 then lay
above every sample, no symbol was decided +3, and no update ever ran. Started at
zero instead, a level could rest between the +1 and +3 clusters, where the update
signs balance, and 6 of 48 synthetic runs ended with wrong thresholds. The levels
now start at plus and minus L_ref/2, and all 48 runs ended without errors (the
synthetic cases of ``tests/test_lms.py``). The logic must use the same start.

2. Wandering sampling phase
===========================

The model first placed the sampling phase at the highest worst sub-eye. The top
of that curve is flat, so the phase followed each dither of the weights and moved
by up to 85 ps between adaptation rounds. The phase is now the middle of the
phases where the worst sub-eye is open, which moved by about 10 ps between
rounds in the same synthetic cases.

3. Drift of a beta-multiplier bias
==================================

A classic beta multiplier at L = 0.15 um let gm·R drift by ±13 % over the
corners and both temperature ends, because the short device is far from square
law and its gm depends on its drain voltage. The bias block now servos the gate
step of two replicas onto a known current through the poly resistor, which
holds gm·R within ±1.2 % (bench ``bias``, schematic, tt, ss and ff).

4. Mirror headroom with the standard pfet
=========================================

In this kit pfet_01v8 needs about 1.0 V of Vsg at L of 0.35 um and more, so
the current mirrors of the bias block and of the delay cell's gyrator had no
headroom at 1.71 V, and the gyrator's integrator node fell to 0.49 V. The
mirrors and loads now use pfet_01v8_lvt.

5. Constant-I·R loop out of regulation at ff and 105 °C
=======================================================

The constant-I·R loop of the bias block lost regulation at ff and 105 °C, with
a 210 mV common-mode error. The output of its pfet-input amplifier cannot rise
above its tail, which sat too low for the gate voltage that the wide output
devices needed. Narrower output devices and a smaller amplifier pair fixed it.

6. Current through an ESD diode with no path
============================================

A plain diode_pd2nw_05v5 conducted microamperes to ground in ngspice and
pulled the termination's centre tap to 0.38 V. The ``_esd`` variants of the
diodes do not show it, and the pad block uses them.

7. Comments after a device line
===============================

A ``*`` comment after a device line is read as part of the line, so signoff
took ``uA`` for a subcircuit name. Comments after a device use ``$``.

8. Slewing of the delay cell on PAM4 edges
==========================================

With the filter and gyrator pairs at the replica's gm/ID of about 12, a
±200 mV PAM4 edge saturated them, and cell 1 gave 621 ps on that edge against
349 ps on a small step. The gyrator pairs now run at a high overdrive and the
filtered devices are twice the input devices' width, so the filtered nodes
swing no more than the input (bench ``delay``, schematic, tt).

9. Capacitor-bank switches nearly off
=====================================

With the integrator near 1.0 V, body effect left the bank's nfet switches
nearly off, and the cell's group delay fell from 379 ps at 10 MHz to 263 ps at
250 MHz. The switches are now lvt devices and the integrator sits lower.

10. Filtered-level loop error
=============================

A resistor-loaded comparator with a gain of about 7 left 20 to 35 mV of
filtered-level error over temperature. A pfet mirror load and wider bleeders
bring it to 9 to 16 mV at tt (bench ``delay_cell``, schematic).

11. Residual gain of a tap at code 0
====================================

The switched half-units of a tap drained through series switches and the
fixed halves did not, and the unequal drain voltages moved current through
the output conductance of the short devices, which left 2 LSB of gain at
code 0. Every half-unit now has an identical switch, with the fixed halves'
switches always on (bench ``tap_gm``, schematic, DNL 0.056 LSB at tt).

12. Summing-node pole at ss
===========================

At ss the summing node fell to 0.91 V, the tap's sign switches went into
triode and put their capacitance on the summing node, and the pole fell to
1.08 GHz. A pfet feed on each output now carries part of the direct current
and holds the node at 1.14 V at ss (bench ``summer``, pole 1.34 GHz).

13. Threshold DAC with one ladder
=================================

With one ladder driving one gate of the auxiliary pair, the threshold stopped
at 116 mV for code 127 because the auxiliary device cut off. Two complementary
ladders now drive an auxiliary pair equal to the input pair (bench ``slicer``,
range +252 and −254 mV at tt).

14. Resistor model overflow at a DAC end
========================================

The voltage coefficient of the 2 kΩ/sq poly resistor overflowed in the
operating point at code −128, which ngspice reports as an error. The ladders
use the 325 Ω/sq poly resistor, whose model is linear.

15. Hysteresis from the SR latch
================================

A NAND SR latch on the StrongARM's latch nodes gave more than 20 mV of
hysteresis, because its gate load followed the held state. Only inverters
load the latch nodes now, and they drive a pull-up and pull-down latch with
keepers (0.06 mV of hysteresis at tt).

16. Decision carried over through reset
=======================================

Reset pfets of 1.5 um left 40 mV between the latch nodes, so the slicer
repeated its last decision against a 20 mV input. Equalisers and larger reset
switches clear it.

17. First clock edge after the operating point
==============================================

The first clock edge after the operating point starts from a tail node that the
running slicer never sees, and it read an offset 1.3 mV off at ss and −40 °C.
The slicer bench decides on the second edge.

18. Source level held through the coupling capacitors
=====================================================

The first lane runs held the first PRBS symbol's level (−3) from t = 0. The
channel is AC-coupled, so the operating point stored that level on the coupling
capacitors, and the whole sequence reached the pads shifted by three units. The
lane's sources now idle at the mid level until the first symbol, which is what
the capacitors hold after a long run of balanced data.

19. A signed vector in an ngspice list
======================================

``wrdata`` read ``v(clk250) -i(vsupply)`` as one difference, so the word clock
and the supply current came back as a single column and a 20-minute lane run was
lost. The run function now refuses a vector that starts with a sign, and the
supply current is negated in Python.

20. Delay cells not linear at full swing
========================================

The first transistor lane at tt gave 97 symbol errors in 142, with the eye at
the summing node closed, while the model's peak-distortion sub-eye was 47 mV
(run ``signoff sim signoff/crest_delay.toml lane --corner tt``, schematic). The
model's pulses, taken with isolated ±3-unit symbols, missed the lane's
waveform by 20 mV rms even at a third of the amplitude. Pulses of one unit
and of three units, divided by their size, agree at the CTLE output within
0.6 % but differ by 16 % at tap 1 and by 34 % at tap 4. The filter pair of
each delay cell, at a gm/ID of about 13, is steered by the CTLE's boosted
edges. The cell needs a wider linear range before the lane can close.

A candidate cell, kept out of the design so far, runs the filter pair as lvt
devices at a gm/ID of about 5, gives the gyrator's second pair split tails
with a degeneration resistor driven by the level loop, and stays at 148
devices. In the same pulse comparison it brought the ratio at tap 4 from 0.66
to 0.96 and the delay code nearest 375 ps to 9 (374.9 ps). Its lane run at tt
did not finish within the bench's 40-minute limit, so its PRBS result is not
known, and it was not run at ss or ff.

21. Tap delay on the CTLE's boosted edge
========================================

Fed through the CTLE with no channel in front, the boosted edge overshoots to
about 2.5 times its settled level. The all-pass passes that spike with less
group delay above 1 GHz, so tap 1 arrives 60 to 90 ps early and the later
taps slow down as the edge smooths (bench ``delay``, schematic, 302 to 416 ps
at tt). A capacitor of about 160 fF across tap 1, tried in a scratch copy,
evens the taps but costs 3.2 dB at 1 GHz, and it has not been taken into the
design.

22. Resistor model overflow in the level sense
==============================================

The voltage term of the res_xhigh_po model overflowed during gmin stepping and
voided two of ten mismatch runs of the delay bench. The integrator's level
sense now uses res_high_po of the same value.

23. Comparisons read as redirection in ngspice control blocks
=============================================================

In the ``.control`` blocks of the demux and tap benches, ngspice took ``>``
and ``<`` inside ``let`` as output redirection, so every bit read back wrong
and stray files appeared. The benches use ``gt``, ``lt``, ``ge`` and ``le``.

24. Demux reset released next to a clock edge
=============================================

Reset was released about 80 ps after a rising demux clock edge, so the
divider's first count hung on the flip-flops' recovery time, and at ss the
word alignment moved by one symbol (bench ``demux``, schematic). Reset is now
released midway between clock edges, in the demux bench and in the lane.

25. Word clock next to the shift-register update
================================================

With the divider first clocked on the inverted clock, ``clk250`` rose 29 ps
before the next shift-register update at tt and would have crossed it at ss.
The divider is now clocked on the rising edge, with a kit delay buffer in the
``clk250`` path (bench ``demux``, setup and hold margins above 100 ps at tt,
ss and ff).

26. Demux read from too late a word
===================================

The lane read the demux only from the first clk250 edge more than 6 ns after
reset, so its first received symbol was the third one sent and the symbol
comparison, which searches only non-negative latencies, judged every symbol
against the wrong one. With the source at a third of its amplitude the
summing node was open by 17.5 mV and an ideal slicer there made no error in
166 symbols, while the lane reported 102 errors in 142 (run ``signoff sim
signoff/crest_delay.toml lane --corner tt`` on a scratch copy with the source
scaled, schematic). Read from the first word after reset, the same record
gives no error in 166 symbols at a latency of 6. The lane now reads from the
first word after reset, whose stale words fall inside the settling window.

27. Resistor model overflow under KLU
=====================================

With ``.options klu`` the operating point of the lane's delay trim overflowed
the voltage term of the res_xhigh_po dividers in the termination and the bias
block, and ngspice printed an error although gmin stepping then converged.
The dividers are res_high_po now, as the delay cell's level sense already was
(note 22).

28. Lvt pfet below its shortest bin
===================================

The kit's pfet_01v8_lvt has no bin below L = 0.35 um, so a gyrator pair drawn
at 0.15 um failed with "could not find a valid modelname". The gyrator's
pfets are 0.35 um long.

29. Gyrator second pair in triode
=================================

A tailed pfet pair for the gyrator's second stage had only the 0.55 V between
vdd and the filtered nodes, so pair and tail were both in triode. Its output
conductance of about 250 uS lowered gm1·R to about 0.55 and the cell lost 8 to
14 dB near 1 GHz (scratch deck, tt, schematic). The second pair is now a
pseudo-differential pfet pair without a tail, on a supply node that the line's
level loop regulates.

30. Level loop latched with a weak mirror
=========================================

A 4/4 pfet mirror could not carry the level loop pair's 100 uA, its node
collapsed, and the loop held the filtered nodes at 1.70 V. A 16/1 mirror
regulates the level within 5 mV (scratch deck, tt, schematic).

31. Common-mode latch of a tailless gyrator stage
=================================================

A delay cell whose gyrator fed the filtered nodes from a pseudo-differential
pfet pair on a regulated supply ran cleanly for about 40 ns of PRBS7 in the
lane and then latched, with the filtered common mode swinging between 0.77 and
1.7 V and the eye at the summing node closed (run ``signoff sim
signoff/crest_delay.toml lane --corner tt`` on a scratch copy, 38 errors in
136 symbols, schematic). The integrator loads take their gates from 120 kohm
sense resistors and act as fixed currents above a few megahertz, so the
common-mode loop through the first pair and the pfet pair had a gain above
one, with a right-half-plane pole pair near 70 MHz. A tail on the pfet pair
removes the latch in a scratch copy at tt, ss and ff. The line now keeps the
second pair of the earlier cell, with its tail, and gains linearity from a
degenerated gm1 instead (note 33).

32. Output quad compression of the delay cell
=============================================

The cell's output quad adds the input and the filtered copy on one tail, and
at DC the two gates of one output differ by half the input, so the quad
compresses by 12 to 18 % at ±250 mV whatever its width (bench ``delay_cell``,
tt, schematic). Splitting the tail across a resistor did not remove it in a
scratch copy. Pfet current sources beside the loads would let the quad run at
a lower gm/ID, and they do not fit the line's device count yet. The row
``cell_compression`` stays open.

33. Degenerated gm1 in the delay cell
=====================================

The filter pair of the delay cell was an undegenerated 4/0.15 pair at 50 uA a
side, which steers fully at about ±0.21 V. As a pair on split 150 uA tails
with 1.7 kohm between the sources it raised the best sub-eye of the lane's
front end with fixed weights from 17 to 38 mV and the tap-4 pulse linearity
from 0.68 to 0.92 (scratch runs and ``signoff sim ... model --corner tt``,
schematic). Bank bits 2 and 1 became varactors, so the line stays at 148
devices.

34. Summing-node pole and the cascodes
======================================

The tap's output cascodes have their gates at vdd, and they entered triode
once the summing node fell below about 1.25 V, which dropped the pole to
1.04 GHz at tt and ff at 105 °C (bench ``summer``, schematic). More feed
current at the cascode sources lifts the node to 1.27 V hot at tt, with
poles of 1.36 to 1.52 GHz.

35. CTLE bench without KLU
==========================

With the real delay line and tap 0 on its output, the CTLE bench's step
transient ran for more than 15 minutes on the default solver. With KLU for
its transients the whole bench takes 68 s.

36. Weight updates after a halt
===============================

LMS updates still in the logic's pipeline were applied after the enable
dropped, so the weights moved after the sequencer had halted. The
accumulators are gated by the enable (logic bench, case c).

37. Slow Icarus runs from slice writes
======================================

Loops in ``always_comb`` blocks that wrote vector slices re-triggered every
block that read them, and a 20,000-cycle Icarus run took 7.5 s. Written as
generate assigns and whole-vector expressions it takes 1.5 s.

38. Ripple adders from the kit's adder map
==========================================

The stock flow mapped every adder of the logic to the kit's full-adder cells
as ripple chains, about 0.75 ns a bit at ss_100C_1v60, and the first routed
run missed setup at the slow corner by 6.67 ns (``python3 flow/run.py``). The
flow turns that map off, which left −2.58 ns after the clock tree.

39. Cells chosen at the typical corner
======================================

The synthesis mapper times with the typical Liberty file and relaxes every
path to the longest one of its module, with majority and OR cells that are
about twice as slow at the slow corner. Each module is now synthesised on its
own without those cells, and the LMS is split into modules, which brought the
routed setup slack at the slow corner to −1.18 ns (``python3 flow/run.py``).
It is still negative.

40. Array elements on module ports in Icarus
============================================

An element of an unpacked array driven by a continuous assign in a generate
loop read X when passed to a module port in Icarus, and the main tap lost its
start value, so the logic bench failed 23 checks. The ports take packed
slices and local nets now.

41. Model pulses with the slicers stopped
=========================================

The model measured each tap's pulse with the slicer clocks held low, while the
lane runs them. A clocked slicer's input pair loads the summing node more, and
the lane's summing node lagged the model's pulses by about 35 ps at tt. A
linear fit of the lane's summing-node samples against the sent symbols gave
cursors of −0.9 and +2.1 mV a unit on either side of the main one, where the
model's pulses gave +0.6 and 0.0 mV, and the model overstated the lane's
sampled sub-eye by 80 % (signoff run of commit 4304de4, tt, schematic). With
the clocks running at the lane's edge, the model's pulses agreed with that fit
within 0.3 mV over the main cursor's half-width (scratch model run, tt). The
model now trains once on stopped-clock pulses for a first phase, measures the
pulses again with the slicers clocked at that phase, and trains on those.

42. Clock breakpoints 0.03 ps apart
===================================

The bench clocks were written in seconds to five digits, so the even clock
started at 863.53 ps and the odd one at 1363.5 ps. The odd clock's fall and
the even clock's rise, meant to coincide, lay 0.03 ps apart, and the transient
crawled between the two breakpoints. A clocked pulse that ran in 45 CPU
seconds with the edge at 863.50 ps ran for more than 14 CPU minutes with the
edge at 863.53 ps (ngspice by hand on the model's deck, tt). The clocks are
now written in ps on one 0.1 ps grid.

43. Line latched under mismatch
===============================

The line's gm-kind bias current, from the bias block's constant-gm servo,
ran from 10 to 109 uA over the ten mismatch samples at tt against 47 uA,
while the I·R kind stayed within 47 to 51 uA. At 87 uA and above the filtered
nodes fell to 0.72 to 1.0 V, the level loop could not lift them, each cell
gained about 1.45 and the line rang or latched. At 10 to 15 uA the gyrator was
too slow for a crossing (bench ``delay``, samples 1 to 10, schematic). Every
tail of the line now takes the I·R input, and all ten samples give figures.
The servo's spread still reaches the taps, which take the gm kind.

44. Section delay set by a level difference
===========================================

With the output quad on one tail, a difference between a section's filtered
level and its input level moved current between the two pairs and the
section's delay by about 1.2 ps a millivolt, 23 ps for cell 1 at tt, whose
input sits on the CTLE's level (AC runs of the delay bench's netlist, tt,
samples 0 and 3). The input pair and the filtered pair now have tails of
their own, and the output loads put the sections' level on the CTLE's.

45. Starved bank switches
=========================

Wider integrator loads lifted the integrator above about 1.05 V for the
second gyrator tail's headroom, but the bank's nfet switches then barely
turned on, and at ss and 105 °C code 8 gave a shorter delay than code 0
(scratch AC runs, schematic). The loads stay at 12/0.5, and the second
gyrator pair is widened instead.

46. Group-delay peaking from the filtered pair's gates
======================================================

The section's Q grows with the capacitance on its filtered nodes, and larger
output-pair gates there pushed the group delay from 353 to 571 ps at 910 MHz
(scratch AC runs, tt). The filtered output pair is kept at L = 0.2.

47. Mismatch and device multipliers
===================================

The kit's mismatch term does not shrink with ``m``: a bias replica at m = 8
spread as much as one at m = 1 over ten samples, while the same replica drawn
eight times wider narrowed the spread from 10 to 109 uA to 31 to 74 uA
(scratch operating-point survey). Devices that must match are made wider,
not multiplied.

48. Cut arrays off the grid
===========================

After a resize, some finger widths of the drawn line fell off the 0.01 um
grid, and contact arrays centred on them put cuts on half-grid points, which
snapping shrank to 0.165 um. DRC failed licon, mcon and ct rules in both decks
(``signoff run signoff/delay_line.toml --only drc,lvs,pex``). The script now
snaps the corner of the first cut to the grid, so every cut keeps its size and
pitch.

49. Wiring on the filtered nodes of the drawn line
==================================================

A first floor plan with the four cells side by side put about 65 fF of wiring
on each filtered node and missed 375 ps by 145 ps at tt and 105 °C on the
extracted line (``signoff run signoff/delay_line.toml``). Stacked cells with
short met3 links, resistors above the channel and the filtered pair on the
lowest tracks brought it to 22 to 29 fF. Removing only the extracted
filtered-node capacitors from one run brought the sections within 7 ps of
each other, so the remaining wiring still slows the drawn line.

50. Carry chains at the slow corner
===================================

A 13-bit adder of the LMS alone missed setup by 1 ns at ss_100C_1v60 before
placement. Sums are now split over two stages with delayed carries, the
division by three runs one bit a clock, counters and timers count by bytes,
and the sequencer's and trim's flags are registered. The routed setup slack
at the slow corner went from −1.18 ns to −0.23 ns (``python3 flow/run.py``).

51. Slow cells on the register read path
========================================

A mux4_2 alone took 1.14 ns of the register read path at the slow corner.
Synthesis now leaves out mux4 and the four-input AND-OR cells a2111 and
o2111, which left −0.19 ns (``python3 flow/run.py``).

52. High-fanout enables on a late clock leaf
============================================

The LMS's init and enable nets fanned out to every window and accumulator
register from a late clock leaf and ended the worst paths at −0.19 ns. The
window and accumulators now take both a cycle late from registers of their
own, and the routed slow-corner setup slack became +0.025 ns
(``python3 flow/run.py``).

53. Logic bench after a level-loop cycle
========================================

An intermediate version of the pipelined logic failed two logic-bench checks
(``python3 tb/logic_bench.py``). The data thresholds trailed the levels by
about 30 cycles, so the codes moved after the halt, and the PRBS7 centre sat
at 5.1 mV against 4 mV once the level loop gained a cycle. The codes now hold
once the loop halts with its taps on, and the error code is taken from the
accumulator with its pending carry.

54. Pin access and antenna repair in the flow
=============================================

Pin access took about 150 s in both global and detailed routing, and one site
of cell padding cut it to about 55 s. Antenna repair after global routing
used layer jumps that the detailed router did not keep, which left 13
violations and a second routing pass of about 6 minutes. Repair by diodes
alone, with a margin, leaves 2 to 4 violations and one pass of about
2.5 minutes, never none (``python3 flow/run.py``).

55. Clocked pulses at 2.4 GBd
=============================

At 2.4 GBd a clocked tap pulse held the slicers' kickback offset of about
±4.6 mV from whichever way the middle slicers had last decided, so the
difference of the two pulse windows left 6 % of the peak at the start of the
record (``signoff sim signoff/crest_delay.toml lane_2g4 --corner tt``). With
the first training's codes on the slicers it settled on the schematic line,
but on the extracted line it left 2.3 % at the end of its record, and the
stretch bench gave no figure in the sign-off run of commit b657488. The
settling limit stays at 2 %; the pulse measurement needs the slicers' memory
set alike in both windows.

56. Range of the drawn line's bank
==================================

Drawn, the line sat at code 0 with 434 ps taps at ss and 105 °C and fell
short of 375 ps at its top code at ff and −40 °C. The fixed capacitor and the
off-state capacitance of the varactor bits set too much of code 0. A bank of
switched MIM bits with a smaller fixed capacitor gave 267 to 415 ps, and the
row ``line_delay_error`` went from 102.4 to 46.6 ps (``signoff run
signoff/delay_line.toml``, commit df39d36). The fixed capacitor then went
altogether (commit 0d262f0), so the parasitics alone set code 0.

57. Varactor bits that depend on the other bits
===============================================

With the top bits enlarged, a varactor bit's weight changed with the state
of the switched bits beside it, and code 4 gave 172.6 ps against 179.7 ps at
code 3 at ff and −40 °C (line bench on a resized extracted netlist, scratch
runs). Every bit is now a MIM capacitor and an nfet switch.

58. Filtered-node wiring and the spread of the sections
=======================================================

Removing only the filtered-node wiring from the extracted netlist cut the
spread of the sections at ss and 105 °C from 83 to about 30 ps, so the
layout was changed. Drain strips of the filtered pair in li below their top
cut, and empty tracks beside the filtered tracks, took about 5 fF off each
filtered node and the row from 46.6 to 37.5 ps (``signoff run
signoff/delay_line.toml``, commit c33ad2f).

59. Group-delay peaking from the filtered node's R·C
====================================================

The first section ran 30 to 45 ps slower than the others at 105 °C. Shorter
filtered resistors with a stronger and narrower gm1 pair and smaller bleeders
lowered the filtered node's R·C, and the delay bench's taps came to 369.8 to
388.5 ps with a spread of 3.0 to 15.8 ps (``signoff sim
signoff/crest_delay.toml delay`` at tt, ss and ff, commit 66ee1eb).

60. MIM capacitors below 2 um
=============================

A 1.6 um MIM capacitor put the layout script's two risers 0.3 um apart, which
failed m3.2 in the KLayout deck and met3.2 in Magic. Every capacitor of the
bank stays at 2 um or larger.

61. A ramp for the line bench's source
======================================

On a 553 ps ramp with the lane's 20-80 % time, cell 1 of the drawn line ran
25 to 30 ps slower than cells 2 to 4 at 105 °C, while the delay bench, which
feeds the line through the channel and the CTLE, showed almost none of it.
The lane's edge has a shelf near −33 mV from the channel's slower mode groups
and a 15 % overshoot from the CTLE. The line bench now drives the line with
the edge recorded at the line input of the delay bench at tt and 105 °C, and
the row ``line_delay_error`` went from 26.1 ps at ss and 105 °C to 9.1 ps,
the worst of the six points (``signoff run signoff/delay_line.toml``,
commit 8003c6b).

62. Idle level of the clocked pulses
====================================

Idling the clocked pulses half a unit above zero, stepped in after the
operating point, made the middle slicers decide alike in both windows. The
pulses then settled at 2.4 GBd on the extracted line, and the stretch bench
made no error in 136 symbols at tt (``signoff sim signoff/crest_delay.toml
lane_2g4 --corner tt``, commit 427b2a8 with the change). At 2 GBd the same
change moved the model's worst sub-eye at tt to 40.6 mV against the lane's
31.0 mV, an error of 31.1 % against 16.5 % before (``signoff sim
signoff/crest_delay.toml lane --corner tt``), so it was not kept. The first
try stepped the idle level in only 2.5 ns before the record, and tap 4's
step had not settled when its record began.

63. Slack that seemed to move between runs
==========================================

The slow-corner setup slack had seemed to move by 0.1 to 0.2 ns from run to
run, but the runs compared had different RTL or flow settings. Two runs of
one commit in separate folders gave the same databases after synthesis,
placement, clock tree and detailed routing, and the same six figures
(``python3 flow/run.py``, commit 29fb0dc). Each change of the netlist moves
the worst slack by about 0.1 to 0.2 ns, so repair now aims 0.3 ns past the
setup limit and 0.1 ns past the hold limit.

64. Ten-bit accumulator sums at the slow corner
===============================================

The lower sum of the weight accumulators ended the worst path at +0.025 ns,
with one a222oi_1 cell taking 0.82 ns of it. The sum now adds in two 5-bit
halves with the carry between them a cycle late, and no accumulator path is
left among those under 0.32 ns (``python3 flow/run.py``, commit ea8f917,
+0.207 ns).

65. Slow cells on the read and accumulator paths
================================================

An a222oi_1 cell took 1.22 ns on the register read path and four-input NOR
cells 0.8 to 1.0 ns each, which left −0.042 ns at the slow corner. Synthesis
now leaves these cells and the set flip-flops out, whose clock-to-output
time is up to 0.3 ns longer than that of the reset ones, and registers that
reset to one use reset flip-flops with inverters (``python3 flow/run.py``,
commit ea8f917, +0.207 ns in two runs).

66. Carry-select slicer codes
=============================

Both upper sums of the slicer codes computed in the first stage gave
−0.148 ns, because the new netlist drew a 1.26 ns hold buffer onto a register
address path, and the codes were not the worst paths. The change was
reverted (``python3 flow/run.py``, scratch tree).

67. Training lost at ss with a larger summing load
==================================================

With a 0.62 kohm summing load the logic did not bring the link up at ss. The
cause was neither headroom nor a time-out: with the slicers clocked, it
trained to weights (2, −10, 31, −7, 10) at a phase about 85 ps early, where
the model's sub-eye was −15.2 mV, so the checker never ran clean and the
sequencer stayed in adapt. The same pulses allowed a 33.9 mV sub-eye with
other weights at a later phase (``signoff sim signoff/crest_delay.toml model
--corner ss``, line of commit 427b2a8). The summing pole is now raised first,
and the load only while the pole stays above 1.35 GHz at ss.

68. Cascode-source capacitance at the summing node
==================================================

About 19 fF of each tap's output was the capacitance of its bit switches and
feeds at the cascode source, seen at the summing node through the short
cascode. The switches now have the input devices' width, and the summing
pole rose from 1.54 to 1.69 GHz at tt and from 1.39 to 1.53 GHz at ss
(scratch decks of the tap and summing benches, commit 7867e89).

69. Model eye and the trained side taps
=======================================

One code on three side taps moved the model's eye at 1e-6 at tt by 7.7 mV,
from −9.38 mV with the trained weights to −1.69 mV, re-scored with
``model/pda.py`` on the bench's own clocked pulses (commit 7867e89). The
logic's sign-sign training settles at the least error at its phase, not at
the widest eye. Not mended.

70. Heap corruption under KLU in the delay search
=================================================

In the sign-off run of commit bc45bc8 both ss points of the delay bench
stopped with ngspice aborting on a corrupted heap ("corrupted size vs.
prev_size" and "free(): invalid next size") after several passes of the
code search. The same decks ran to the end when rerun alone, so the fault is
not repeatable. Without ``option klu`` the ss and −40 °C deck gave the same
four delays to the last digit in 48 s against 85 s, so the delay and line
benches now keep ngspice's default solver. The lane keeps KLU for its long
transients, where it is 1.8 times faster. That run, ``signoff run
signoff/crest_delay.toml --release`` with KLU on the lane's transients, ended
SIGNOFF FAIL with both of its planted faults caught, and its tap-delay rows
had no figure at ss. Rerun at ss on commit 8b780c2 on the default solver and
the extracted line (``signoff sim signoff/crest_delay.toml delay --corner
ss``), the delay bench gave taps within 367.7 to 385.8 ps, and the drawn
line's release run on that commit (``signoff run signoff/delay_line.toml
--release``) ended SIGNOFF PASS, with its device count then kept open in
``signoff/pending`` as the row ``delay_line_devices``.

71. Eye plot titled schematic on the extracted line
===================================================

The lane bench titled its eye plot "schematic" in every run, though the lane
has simulated the extracted delay line since commit b657488. The title now
reads the delay line's view from the head of the cell netlist, and
``doc/eye_tt.png`` was drawn again from the lane data of the sign-off run of
commit bc45bc8.

72. KLU stalls the lane at the crossed temperature corners
==========================================================

Under ``.options klu`` the lane bench stalled in its first delay-trim round at
ss with −40 °C and at ff with 105 °C and 1.71 V, with time steps near 0.18 ps.
The lane's own transient deck, cut to its first 2 ns, showed the same in the
crossed-corner run of commit 041aa3a. On the default solver the 2 ns took 64
CPU s at ss_cold and 55 CPU s at ff_hot. Under KLU neither deck had finished
when both were stopped after about six minutes, and KLU's operating point at
ss_cold needed true gmin stepping after dynamic gmin stepping failed. The
lane, model and pulse decks now keep ngspice's default solver, on which the
lane bench ran to its figures at both crossed corners
(``doc/crossed_corners.rst``).

The default solver costs the lane about half again as much CPU time. The
following table gives the CPU time of the lane's 92 ns transient at each
corner on both solvers, on the same decks with the delay line extracted (``signoff sim
signoff/crest_delay.toml lane`` at each corner on commit 041aa3a, then the
same lane deck rerun with ``.options klu`` added). Other simulations shared
the machine in both runs. At tt the two solvers gave the same summing node
within 0.19 mV over the whole record.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25

   * - Corner
     - Default solver
     - KLU
   * - tt
     - 923 CPU s
     - 633 CPU s
   * - ss
     - 972 CPU s
     - 557 CPU s
   * - ff
     - 1292 CPU s
     - 770 CPU s

The CTLE bench's PRBS transient stalled the same way under KLU at ff_hot in
that crossed-corner run, which stopped it at its 30-minute time-out. On the
default solver the same schematic deck ran in 248 CPU s, and at tt it took 300 CPU s
against 331 under KLU with the same step, rise and PRBS peak, so the CTLE
bench now keeps the default solver too.

A 12 ns profile of the tt deck on the default solver spent 90 of its 165 s
in loading the device models and 41 s in factoring, with about five Newton
iterations at each of its 961 time points, so a faster solver would win at
most the factoring share.

73. Three measurements that accepted bad input
==============================================

The review of the built lane fed three measurements inputs that their tests
did not name. The lane's reading of the demux took the 250 MHz word clock's
falling edges as they came, so a clock with one edge missing dropped eight
symbols without a word, and the latency search hid the loss. The reading now
refuses a clock whose falls are not one word period apart within 5 %. The
grid check of ``pulses.combine`` compared time steps with numpy's default
absolute tolerance of 10 ns, so a 10 ps tap was combined with 5 ps taps. Steps
now agree to one part in a million. The settling check read the last sample
of a pulse alone, so a tail held at 1.9 % of the peak passed, and its eye
depended on where the record stopped. The check now also sums the cursors of
the record's last nanosecond, averaged over the phase, against the same 2 %.
A clocked slicer's kickback leaves spikes of up to 2.7 % of the peak in the
last nanosecond of the ss pulses, which a check at the worst phase refused,
so the average is taken. The lane's pulses of commit 041aa3a, on the extracted
line, give at most 1.27 % at ss and 0.85 % at tt and ff. Each input has its own case in ``make
test``, and the synthetic pulses of the older tests now end in a settled
nanosecond.

74. Time-outs shorter than the lane's whole run
===============================================

A clean clone's ``.ci/run`` on 8 cores ended SIGNOFF FAIL in the review of the
built lane. The flow bench, about 15 minutes alone on two threads, was
stopped at its 20-minute time-out while the three lane benches held the
other cores, and ``lane_2g4`` ended near its 40-minute time-out. Each
time-out had been set from a bench's time alone on an idle machine. Every
bench's ``minutes`` is now at least twice its time in a whole CI run, taken
from the bench logs of the run that its comment names, and ``.ci/run`` runs
both configurations at once so that the drawn line's checks overlap the
lane's transients. Later CI runs, each a clean clone's ``.ci/run`` on 8
cores, took 30.9 minutes on commit 808c0bc with two other simulations beside
it, 36.4 minutes on commit f5e17df with other simulations beside it for most
of the run, 27.4 minutes on commit 1e789bb on an otherwise idle machine and
32.1 minutes on commit 4f73db9 with ``make crossed`` beside it for 26 of its
minutes. Their longest runs were the flow, at 15.4 to 19.8 minutes, and the
lane at ff, at 14.5 to 20.9 minutes, and in the run of commit 4f73db9 the tap
bench, which then measured three sizes, took 5.9 minutes at ff against its
25-minute time-out. In the run of commit 1e789bb the block benches solved
each operating point once and reused the codes that their searches had
already simulated, with every printed figure the same at tt, ss and ff.

75. The README's first command on a fresh clone
===============================================

``make lane`` on a fresh clone stopped in every row with no
``build/layout/delay_line.gds``, because the bench targets did not depend on
the drawn line that the configuration lists with its layout. The ``lane``,
``model``, ``bench`` and ``crossed`` targets now draw the line first, and the
README says what ``make lane`` prints and why it ends in make's error while
rows of the lane stand in ``signoff/pending``.

76. Tap bench killed for memory
===============================

In the crossed-corner run of commit 041aa3a the tap bench's run at ss_rc_low
ended without figures. The kernel had killed its ngspice for want of memory,
at 4.0 GB resident, while the lanes and other benches filled the machine. The
bench's code sweep runs 63 operating points and 63 AC points, and ngspice
kept every plot of the sweep. The sweep now destroys its plots as it goes,
which lowered the bench's peak from 4.07 to 0.83 GB and its time from 182 to
112 s at tt with the same figures (``signoff sim signoff/crest_delay.toml
tap_gm --corner tt`` on the schematic, before and after). The table cell of
that run in ``doc/crossed_corners.rst`` gives the log's last lines as the
reason, and the CTLE's cell at ff_hot gives a figure named ``output_cm_error_mv``,
because ``model/crossed.py`` kept no output of signoff and its error pattern
matched inside figure names. It now keeps signoff's output beside each run and
matches whole words, but that document was not made again. Run alone afterwards, the bench at
ss_rc_low gave its figures. The tap bench runs in CI since the row
``tap_compression`` reads it, so the fix also keeps CI's three tap runs from
filling the memory beside the lanes.

77. The 2.4 GBd clocks crawled on the default solver
====================================================

In the CI run of commit faac4c6 the stretch bench ``lane_2g4`` spent 3 to
20 minutes on each clocked tap pulse, and the pulse of tap 1 had run 26
minutes without finishing when the run was stopped, against about a minute
at 2 GBd. The bench clocks wrote the odd clock's start on a 0.1 ps grid but
the even clock's width to 0.1 fs, so at 2.4 GBd the odd clock's rise and the
even clock's fall, meant to coincide, lay 0.033 ps apart, the fault of note
42 at another rate. At 2 GBd the two roundings happen to agree. Every clock
time is now built from the edge and width as written, and the same tap-1
deck, on the extracted line, with the clocks so written ran in 81 CPU s. The 2 GBd clocks are the
same numbers as before.

78. The trained weights were one sample of the loop's dither
============================================================

On quantised taps the sign-sign loop does not stop at its fixed point. Each
side tap steps between the codes on either side of it, and the logic kept
adapting in run, so the weights that the lane and the model were given were
whichever codes the loop held when the training stopped. On the clocked tap
pulses of the CI run of commit 7478bdc, the weights that the loop visited over
its last 64 windows spanned 7.1 to 9.4 mV of the model's worst sub-eye at each
corner (``model/lms.py`` on those pulses, scratch study). The logic now sums
the weights that it applies over blocks of 4096 cycles, and when adaptation
ends it hands the taps the rounded mean of the last whole block and holds
them, with the levels and codes, through check and run. The bench's phase
search takes the same mean, because the centre taken from the last weights
moved 15 ps and back between rounds on the nine-dB pulses of the logic's
unit test and never settled.

79. The hand-over's sums and the logic's slack
==============================================

The block sums of the hand-over (note 78) added five 18-bit accumulators to
the logic. Routed by the flow bench, the logic kept 0.054 ns of setup slack
at the slow corner and 0.034 ns of hold slack at the fast one, against
0.207 and 0.100 ns before (``signoff sim signoff/crest_delay.toml flow`` on
this change, and the CI run of commit 2a3113a). A version whose sums split at
bit 12 rather than bit 10 and whose block restart came from a register with
no gate behind it routed with −0.035 ns of setup slack at the slow corner and
−0.028 ns of hold slack at the fast one (the same bench, scratch tree), so the
first version stays. Its margin is thin, and the next change to the logic
should take the sums off the routed paths, for example by sharing one
accumulator among the five taps.

80. A wide finger is not three narrow ones
==========================================

The level loop of the 149-device line (``spice/line_common.sp``) compares
cell 1's filtered pair with a tap-4 pair three times its size, which also
stands for the next section's input load on cell 4, through a mirror of the
same ratio. Written as one 12 µm device against the filtered pair's 4 µm,
the tap-4 pair carried 3.45 times the filtered pair's current at the same
bias, not 3, and the loop settled with the filtered level 10 to 14 mV above
the output level at tt and ss (operating points of the line on its
schematic, scratch decks). The extracted line would have held another
ratio, because Magic extracts every finger as a device of its own. The
tap-4 pair and the mirror's output are now written as three of the filtered
pair's device and three of the diode, ``m=3``, as the layout draws them, and
the loop's offset fell to −3.2 to +1.7 mV over tt, ss and ff.

81. The header's middle lay too far from a tap
==============================================

The header that replaced the bleeders was first drawn as one unit of forty
fingers with an n-well tap on one side, and Magic's DRC found its far
fingers more than 15 µm from the tap (rule LU.3). With a tap on each side it
passed, until the header grew with the cells to 370 µm and sixty-two fingers,
whose middle lay more than 15 µm from both. The header is now two units with
a tap between them and one at each end.

82. ddt() in a B source forgets its slope after the first transient
===================================================================

The line bench leads the recorded edge by the node's time constant, so that
the edge at the line's input, behind the CTLE's output resistance and
capacitance, is the recorded one. Written with ``ddt()`` in a B source, the
lead held in the bench's first transient only: in ngspice 45 the later
transients of the same run, six more in the code search, ran with no slope
and the input strayed about 29 mV from the recorded edge (a small test deck
showed the same). The slope now comes from the current of a capacitor
driven by the recorded edge, which held over every transient of the run.

83. signoff extract gave back the project's own netlist
=======================================================

The drawn line is simulated from Magic's extraction with its parallel
fingers merged by m (``layout/merge_fingers.py``), which the line's
``extracted`` key names. With that key set, ``signoff extract
signoff/delay_line.toml delay_line`` returned the merged netlist instead of
Magic's, and on a clean build it failed, since no merged netlist existed
yet. ``make layout`` now sets the key through ``line_netlist`` in the
configuration's vars and empties it for the extraction. The planted layout
fault met a second hazard. In a scratch copy with the fault drawn and the
clean line's merged netlist left in place, pex passed on that netlist, which
still matches the schematic, while lvs failed. A merged netlist of the
faulty line cannot be made, because signoff extract refuses a layout that
does not match. The fault's build now removes the merged netlist, and pex
then fails on the missing file.

84. The lane's transient cost six CPU seconds a bit
===================================================

In the CI run of commit 390f632 the lane's 92 ns transient took 1943, 1866
and 2470 CPU s at tt, ss and ff for 320 bits, where a lean lane of its size
costs about one a bit. Two causes were measured on scratch copies of the
lane's own deck with fixed codes, cut to its first 10 ns on one thread.
Magic's extraction gave the drawn line 958 transistors, one for every
finger, and merged by m they are 101 (note 83), which took the tt deck from
121 to 82 CPU s. The rest of the cost lies in loading the device models at
about five Newton iterations a time point, two thirds of it in the demux's
1,531 kit transistors, which run in 19 s of the 58 s with the demux left
out. KLU factors faster than the default solver but stalled at ss with
−40 °C (note 72). With gmin at 1e-10 beside it, and abstol at 1e-9, which
spares Newton iterations on the demux's off devices' picoampere currents,
it ran every corner. The next table gives the CPU time of those 10 ns
decks, Magic's fingers on the default solver against the merged line with
those options, and the largest difference of the summing node between the
two after 4 ns, where the demux's reset has ended, both with the line
extracted.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 22

   * - Corner
     - Default, fingers
     - Options, merged
     - Summing node
   * - tt
     - 121 CPU s
     - 42 CPU s
     - 0.35 mV
   * - ss
     - 143 CPU s
     - 62 CPU s
     - 0.16 mV
   * - ff
     - 152 CPU s
     - 63 CPU s
     - 0.17 mV
   * - ss, −40 °C
     - 156 CPU s
     - 55 CPU s
     - 0.05 mV
   * - ff, 105 °C, 1.71 V
     - 141 CPU s
     - 51 CPU s
     - 0.08 mV

Six more settings were tried on the tt deck and left out, each against the
0.5 mV bound on the summing node. ngspice's device bypass ran it 1.5 times
faster but moved the node by 2.5 mV, and with reltol at 3e-4 to hold it the
time points rose from 765 to 1,265. A 40 ps step limit gave 1.3 mV, trtol
at 10 gave 3.1 mV, abstol at 1e-7 gave 0.9 mV, chgtol at 1e-13 gave 3.8 mV,
and gear integration was slower. Sources written as behavioural pwl()
functions, which set no breakpoints, cut the time points by a fifth but
moved the node by 1.2 mV for the photoreceiver and 3.3 mV for the clocks.

The whole tt lane deck of the reference run (``signoff sim
signoff/crest_delay.toml lane --corner tt`` on commit 5fde3d4), rerun with
the merged line and the options, took 369 CPU s against the reference's 842,
with the summing node within 0.35 mV of the reference over all 92 ns, the
demux outputs within 5 mV and the mean supply current within 1 µA. The
clocked tap pulses took 28 to 35 CPU s against 79 to 114 at tt, ss and both
crossed corners, within 0.21 mV of the default solver at tt on a 26 mV
pulse, and the stopped pulses 11 to 13 CPU s against 39 to 45. The trim's
decks keep the default solver, where KLU saved a fifth and moved the tap
delays by 0.6 ps. Other simulations shared the machine in every run of this
note, so each pair was run side by side.

85. Where the lane bench's time went
====================================

In the review's CI run of commit 5fde3d4 the lane bench at tt spent 47
minutes of a busy machine before its transient, 15.8 of them in seven
delay-trim probes of the whole lane with its slicers and clock buffers, and
the bench gave no figure of where the time went. It now prints the CPU
seconds of each stage, its own and its simulators' together, as
``STAGE_cpu_s``, names each stage on stderr as the stage starts, and prints
the transient's CPU seconds a bit. The trim simulates the channel, CTLE,
line, taps and summing load alone, since the slicers and clocks behind the
summing node do not move the tap delays (0.01 ps at tt and ff with 105 °C,
0.25 ps at ss with −40 °C, on the same code). It probes codes 8 and 16 and
then the codes at and beside the code interpolated on the delay's slope.
In the CI run of commit 80859aa it took 5 probes in two rounds at tt and ss
and 7 in three at ff, where the slope flattens above code 16 and the first
guess fell short, against 7 in three at every corner before. The model bench
leaves the noise analysis to the lane bench, whose figure the noise rows
read. The next table gives the stages of the reference run (``signoff sim
signoff/crest_delay.toml lane --corner tt`` on commit 5fde3d4, wall time
from its run folders, three ngspice runs at once in its pre-stages) and of
the same run on commit 45ef467 (CPU seconds as the bench prints them).
Other simulations shared the machine during both.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25

   * - Stage
     - Commit 5fde3d4, wall
     - Commit 45ef467, CPU
   * - Delay trim
     - 100 s
     - 23.6 s
   * - Stopped tap pulses
     - 102 s
     - 75.3 s
   * - First training
     - 19 s
     - 13.7 s
   * - Sampling instant
     - 23 s
     - 14.8 s
   * - Clocked tap pulses
     - 171 s
     - 116.5 s
   * - Training
     - 20 s
     - 13.7 s
   * - Noise analysis
     - 29 s
     - 11.3 s
   * - Transient
     - 852 s (841.6 CPU s)
     - 348.9 s
   * - Whole bench
     - 21.7 min, 1814 CPU s
     - 8.3 min, 624 CPU s

At ss and ff on commit 45ef467 the transient took 318.2 and 407.5 CPU s,
0.99 and 1.27 s a bit, and the whole bench 8.0 and 9.6 minutes of wall time
and 633 and 734 CPU s, the two running beside each other (``signoff sim`` at
each corner). In the CI runs that followed, with the line extracted, the
transient took 354, 342 and 452 CPU s at tt, ss and ff on commit 808c0bc,
494, 477 and 623 on commit f5e17df, 405, 381 and 492 on commit 1e789bb and
424, 434 and 540 on commit 4f73db9, and only the run of commit 1e789bb had
no other simulation beside it (note 74).

86. Seven inputs that the deck writers and measurements let through
===================================================================

Fed on a scratch copy, the lane's deck writer clipped a slicer code of 200
or −300 to the DAC's ends and truncated 3.7 to 3, wrapped a delay code of 32
to 0 and −1 to 31, and ignored a sixth tap weight and an unknown slicer
name. The settling check read a pulse record's first sample alone, so a
record that began at the zero crossing after a pre-cursor passed and its
1e-6 budget lost that cursor. A sampling phase past the record gave a main
cursor of 0 instead of an error. A word clock of 5 % duty let the demux
reading take the previous word, which the latency search hid. The symbol
comparison's length guard ignored the latency, so the last symbols of a
record at that latency were never compared. Each now refuses with an error
that names the value and its range. The pulse record must hold a settled UI
before its first cursor, the phase must lie within the record, the word
clock's high time must exceed the word register's clock-to-output bound of
1 ns, and at the chosen latency every sent symbol after settling is
compared. The logic forms each threshold from the level and the trim and
clips it at the DAC's ends, so a code that lands on an end is no longer the
threshold that the loop found, and the training now raises the flag
``threshold_range`` there instead of handing the lane a clipped code. Each
input has its own pytest case.

87. Four microvolts moved the first training's phase
====================================================

On commit 45ef467 the lane bench's figures before its transient moved
further than its simulations did. The first training, the logic's run on
the stopped-clock pulses, put its phase at 1555.0 ps at tt against 1549.1
ps in the reference run of note 85, at 1612.3 against 1600.0 ps at ss and
at 1520.0 against 1511.3 ps at ff (the reference's ss and ff from ``signoff
sim signoff/crest_delay.toml model`` on commit 5fde3d4). The cause was found
at tt on the reference run's own stopped-pulse decks. Rerun with the merged
line alone, the five pulses lay within 4 µV of the reference, rerun with
KLU alone within 0.26 mV, and the logic's first training on either set gave
1555.0 ps, while on the reference's pulses the same code gave 1549.1 ps.
The clocked pulses are recorded with the slicers clocked at that phase, and
at the same clock edge and codes the reference solver and line and the new
ones gave the same tap-1 and tap-0 pulses within 0.06 mV, against 1.5 mV
between the two edges, because the slicers' kickback lies near the sampling
instant. The training on the clocked pulses then moves with the phase. The
next table sets the figures of the model and lane benches on commit 45ef467
beside those of the reference, which are the CI run of commit 390f632's at
every corner; the phase, weights, cursor, eye at 1e-6 and gap are the
model's, and the sub-eye and agreement the transistor lane's on the
extracted line.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - First phase
     - 1549.1 → 1555.0 ps
     - 1600.0 → 1612.3 ps
     - 1511.3 → 1520.0 ps
   * - Trained weights
     - unchanged
     - tap 2 from 0 to 1
     - unchanged
   * - Main cursor
     - 29.30 → 27.82 mV
     - 24.67 → 24.67 mV
     - 29.54 → 30.21 mV
   * - Model eye height at 1e-6
     - 3.18 → 2.85 mV
     - 0.02 → 2.81 mV
     - 9.42 → 10.53 mV
   * - Model eye width at 1e-6
     - −0.056 → −0.053 UI
     - −0.189 → −0.147 UI
     - −0.109 → −0.100 UI
   * - Training gap
     - 5.76 → 5.98 mV
     - 4.46 → 1.49 mV
     - 3.09 → 1.87 mV
   * - Lane's worst sub-eye
     - 43.73 → 43.63 mV
     - 33.7 → 33.87 mV
     - 49.2 → 49.07 mV
   * - Model against lane
     - 4.51 → 7.98 %
     - 15.3 → 21.83 %
     - 10.1 → 12.59 %

The delay codes, tap delays, pulse linearity, noise at a decision, supply
current, level ratio, errors and sub-eye widths stayed within the last
printed digit or two. The compared symbols rose from 136 to 140 to 142,
because every symbol after settling is now compared at the latency found
(note 86). The row ``model_agreement`` missed at ss with 21.83 % against
20 %, where tap 2 now trains to 1, so it stands in ``signoff/pending``; the
model superposes pulses recorded at full weight, and at ss it already stood
15.3 % above the lane with tap 2 at 0. The lane bench's figures after its
first training thus depend on a phase decision that a 4 µV change of the
pulses can flip, which no setting of the simulator can hold still; the
training's phase search, not the simulation, sets that resolution.

88. Merged fingers drew one finger's mismatch
=============================================

The CI run of commit 808c0bc, the first with the drawn line merged by m,
ended SIGNOFF FAIL on ``tap_spread``: 36.3 ps at tt in mismatch sample 7
against 25 ps, where Magic's fingers had given 19.2 ps at worst. The kit
draws each transistor's threshold mismatch once, divided by the square
root of w·l·mult, and knows nothing of ngspice's m, so six fingers merged
as one device with m=6 drew the mismatch of one finger for all six. The
merged devices now carry mult beside m, which scales the draw to the
group's whole area and leaves the nominal device as it was, and signoff's
extraction check accepts the netlist. The delay bench at tt then gave a
spread of 4.2 to 15.4 ps over its ten samples, and taps within 362.2 to
381.2 ps at −40 and 105 °C (``signoff sim signoff/crest_delay.toml delay
--corner tt`` on commit 7724202, extracted line). The samples are other draws
than the fingers' own, so the worst spread is not the same figure. The
schematics of the CTLE, the tap and the line's common part give some
devices m alone, which over-states their mismatch in a mismatch run; no
row draws mismatch on them yet. The CI run of commit f5e17df, with mult,
ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the drawn line.

89. The slicers' thresholds followed the summing node's level
=============================================================

With the taps sized by position (main tap 4/3, inner taps 1/2, outer taps
0.3 of the first lane's full scale) and the summing load at 0.80 kΩ a side,
the lane at ss made 4 errors in 142 symbols although its worst sub-eye was
43.5 mV high and 0.38 UI wide (``signoff sim signoff/crest_delay.toml lane
--corner ss`` on the working tree of commit b1cbdbb with the change,
extracted line). Every error read a symbol of ±1 as ±3, with the summing node
at ±34 to ±39 mV at the sampling instant against thresholds of ±31 codes,
about ±62 mV. The smaller side taps carry less direct current, so the node
sat at 1.338 V, while each slicer's threshold DAC lifts its auxiliary pair
to 0.694·vdd, 1.187 V. With the input pair 151 mV above the auxiliary pair,
the input pair takes the larger share of the tail and the threshold that a
code gives shrinks. The first lane had sat 51 to 100 mV above the lift at
tt, ss and ff. The DAC now lifts to 0.784·vdd, the mean of the node's level
at the three corners (0.780, 0.771 and 0.803 of vdd with the 0.88 kΩ load),
with the same scale and a step of 1.75 to 1.79 mV (``signoff sim
signoff/crest_delay.toml slicer --corner tt``, schematic, 20 samples, offset
after trim at most 0.86 mV). The lane at ss then made no error in 142 symbols with a
40.4 mV sub-eye. The node's level still moves with temperature, by 143 mV
from −40 to 105 °C at tt (``summer`` bench, schematic), which note 90 leaves
open.

90. Two common-mode loops for the summing node
==============================================

A loop that held the summing node at a fixed fraction of vdd, the same
fraction as the DAC's lift, would have taken the level's temperature drift
out of the slicers' thresholds. Two were built in the summer and rejected on
the tap bench (``signoff sim signoff/crest_delay.toml tap_gm`` at tt, ss and
ff, schematic, working tree). The first sensed the node through two 50 kΩ resistors
and injected current from two lvt pfets at the node. With 0.2·vdd across
them the pfets ran in triode, their conductance followed their gate, and
the main tap's full-scale gain at tt spanned 1.70 at −40 °C to 1.09 at
105 °C, with 4.5 % compression at ±200 mV. The second drove the gates of the
taps' pfet feeds at the cascode sources instead. It held the level within
46 mV of its target, but it changed the cascodes' direct current with the
level, so the cascode on the low side starved sooner: the main tap
compressed 1.87 % at tt and 2.99 % at ff against 2 %, and its gain spanned
1.61 to 1.27 over temperature. The node is left without a loop, its level set
by the load and the taps' feeds and bleeders, and the DAC's lift matched to
it at the three corners (note 89).

91. The lvt model's bin for narrow fingers
==========================================

The bench decks run with the kit's model check switched off, as signoff's
ngspice set-up gives it. Run with the check on, the tap bench stopped at the
outer tap's cascode (w=4.8, nf=4, l=0.15, fingers 1.2 µm wide), whose lvt bin
gives Pclm = −0.22, which BSIM4 refuses. With the check off the device runs
on that value without a word. The cascodes now take their finger count from
their size, so that a finger stays near the 4 µm of the size-1 tap, and the
tap bench's operating point with all three sizes passes with the check on
(ngspice on that bench's deck, schematic, working tree).

92. The planted CTLE fault slipped under the eye-height row
===========================================================

The planted fault ``tests/faults/ctle_peaking_small.patch`` draws the CTLE's
peaking capacitor at a tenth of its size and was caught by
``model_eye_height``, whose 1 mV the sound design met by 2.85 mV. With the
taps sized by position the sound design's height at tt is 15.5 mV, and the
model bench with the patch applied gave 2.73 mV, still above the row, and a
width of −0.143 UI against −0.016 UI (``signoff sim signoff/crest_delay.toml
model --corner tt`` on a copy of the tree of commit 4174382 with the patch;
model figures on the extracted line).
The fault's effect now shows only on ``model_eye_width``, which the sound
design does not yet meet, so no met row tells the two apart. The planted
case stays as it is and stands in ``signoff/pending`` as a fault that the
configuration misses.

With the main weight held at 25 by the loop on the level reference
(``doc/datasheet.rst``, section 4), the sound design's height at tt rose to
21.6 mV, and with the patch the weaker chain drives the reference down to 31
codes, so the main cursor falls to 21.6 mV a unit and the height to
−5.75 mV (``signoff sim
signoff/crest_delay.toml model --corner tt`` on a copy of the working tree
of commit d8b4ba3 with the patch, model on the extracted line). The case is
caught again by ``model_eye_height`` and has left ``signoff/pending``.

93. The node's level at the hot, low-supply corners
===================================================

``make crossed`` on commit 4174382 ran the lane at the four points of the
whole temperature and supply range, on the extracted line. It made no
error at ss with −40 °C
(24.3 mV sub-eye), tt with −40 °C and 1.89 V (47.3 mV) and tt with 105 °C
and 1.71 V (50.3 mV), but 11 errors in 140 symbols at ff with 105 °C and
1.71 V, where the lane of commit b8db833 made none. Every error read an even
+3 as +1 with the summing node at 60 to 63 mV, above the threshold of code
22. The summer bench (schematic) puts the node at 1.148 V there, 193 mV under the DACs'
lift of 0.784·vdd, so the input pair runs weaker than the auxiliary pair and
each code's threshold grows (note 89 from the other side). The node's level
follows the taps' direct current, which the gm·R bias raises with
temperature, through the load: 1.550 V at tt with −40 °C and 1.89 V, 1.234 V
at tt with 105 °C and 1.71 V. Before the tap sizes the node sat lower and
the lift at 0.694·vdd, 123 mV above the node at ff with 105 °C. The level
needs a reference that the slicers' DACs and the node share over
temperature, which the two loops of note 90 could not give at the node. The
crossed corners gate nothing, and the lane's three locked corners keep the
node within 35 mV of the lift.

94. Small taps scaled by current alone compressed
=================================================

The first taps sized by position scaled the tail current, feeds, bleeders
and cascodes with the size and the degeneration as 1/size, keeping the
input units at their minimum width. The outer tap (size 0.3) then
compressed 3.17 % at ±200 mV and 10.96 % at ±250 mV at tt, and the inner
tap 1.48 %, and both gave more gain than their size, 0.336 and 0.531 against
0.279 and 0.465 (``signoff sim signoff/crest_delay.toml tap_gm --corner tt``,
schematic, working tree of commit b1cbdbb with the change). At a lower
current density the units' own 1/gm falls only with the square root of the
current, so a tap steered a larger share of its tail for the same input.
The degeneration now adds the difference, 7.3·(1/size − 1/√size) µm of
resistor below size 1, and the outer tap compressed 0.90 % and gave 0.219 at
ss in the next run, in proportion to its size.

95. A fixed DAC lift could not follow the node over process
===========================================================

The node's level below vdd ran from 0.286 V at ss with −40 °C to 0.562 V at
ff with 105 °C and 1.71 V (``summer`` bench, schematic, commit 1853a30 and
its crossed corners), because the taps' gm-kind tails rise with temperature
into a poly load, and the share of a tap's tail that the feeds and
bleeders leave to the load changes with process. A sink in each DAC on the
gm kind, in place of the lower lift resistors, would follow the temperature
but not that share, so a servo was built instead. The block ``lift`` senses the node's common mode
through two 107 kΩ resistors, compares it with a replica of one DAC's
auxiliary common mode, and drives the slicers' shared lift pin from an lvt
pfet. Each DAC now hangs from that pin by its upper resistor alone. The
auxiliary pairs sit within 2.1 to 4.9 mV of the node at tt over −40 to 105 °C,
within 4.5 mV at ss, within 11.5 mV at ff and within 14.0 mV at ff with
105 °C and 1.71 V (``summer`` bench, schematic, on the tree of commit
818e62f), and the project row ``lift_error`` holds them within
20 mV. The lane at ff with 105 °C and 1.71 V then made no error in 140
symbols with a 35.5 mV sub-eye against 11 errors before, and at tt, ss and
ff it made none with sub-eyes of 50.3, 43.1 and 50.2 mV (``signoff sim`` of
the lane bench on commit 818e62f, extracted line). The main weight at ff
with 105 °C still rests at 31, with the post-cursor tap at −31 (note 93 and
the design review's C2).

96. The drawn summing node's pole
=================================

The first drawing of the summing node, ``layout/summing_node.py``, is clean
in Magic and KLayout and matches its subcircuit, but its pole from the main
tap's input pins to the node, with the main tap at weight 26 and the seven
slicers as load, is 0.553 GHz at ss with −40 °C and at most 0.961 GHz at any
corner and temperature, against 1.3 GHz (``signoff run
signoff/summing_node.toml`` on commit ef43d7d, extracted). The same bench on
the schematic gives 1.192 to 1.840 GHz and misses the row at ss with −40 °C
as well. There the sign-select pfets ahead of the input pair and the gates'
capacitance make a pole at 1.68 GHz, and the gates to the node give
2.25 GHz (ngspice on that bench's schematic deck at ss and −40 °C). The
``summer`` bench drives the node with a current and does not see it.

The drawing's wiring costs the rest. The first drawing, with the two sides'
tracks next to each other and the node's buses in met3, gave 0.64 GHz at tt
and −40 °C. Stripping the extracted capacitors of that run's netlist showed
the twins of each pair coupled through adjacent tracks, 17 fF between the
input pair's gates and 31 fF between the cascode sources. The tracks now keep
the two sides apart with the static weight bits between them, the buses run
in met4 2.6 µm apart, the load legs sit at the buses, and the node's drain
strips carry li alone, which gave 0.80 GHz there (commit 2bf235c). The
following table gives the pole of that netlist at tt and −40 °C with the
extracted capacitors of one group of nets kept and all others removed
(ngspice on the deck of ``signoff sim signoff/summing_node.toml summing
--corner tt``, commit 2bf235c). With no extracted capacitor the pole is
1.575 GHz.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Nets whose capacitors are kept
     - Pole (GHz)
   * - Input pair's gates
     - 0.988
   * - Cascode sources
     - 1.085
   * - All nets in no other row of this table
     - 1.102
   * - Node, sump and sumn
     - 1.273
   * - Switch nodes between the input units and their bit switches
     - 1.391
   * - Line-tap inputs
     - 1.489
   * - Input pair's sources
     - 1.591

No group alone holds the pole above 1.3 GHz. The drawing places every device
of a tap in two rows about 190 µm long, and every source and drain strip
rises to its net's track, so each inner net of the tap runs the width of the
rows. The main tap's cascode sources carry 104 fF and its gates 37.5 fF of
wiring. A drawing that meets the row needs each bit's input units and
switches in shared diffusion, with no wire between them, and the gate and
cascode-source nets kept within one group of devices, and the sign select
needs a lower resistance at ss and −40 °C, which the tap's sizing does not
give. The row stands in ``signoff/pending``.

With the drawn node the lane at tt still made no error, but its worst
sub-eye fell from 52.4 to 46.54 mV and the main weight rose from 23 to 29
against the project row's 26 (``signoff sim signoff/crest_delay.toml lane
--corner tt`` on the working tree that became commit ef43d7d of a side
branch, against the CI run of commit 4f73db9). The lane's configuration
therefore keeps the schematic taps and load with their estimated wiring, and
the drawn node is judged in its own configuration until its pole is met.

97. The constant-gm servo's spread under mismatch
=================================================

The bias block's gm kind ran from 10.4 to 108.8 µA over ten mismatch samples
at tt against 49.0 µA nominal (``signoff sim signoff/crest_delay.toml bias
--corner tt --samples 10`` on commit 498184b), the spread of note 43, which
still reached the taps, the CTLE's gm pin, the line's gyrators and the lift.
The servo held the Vgs step between one replica at 2·I and one at 1.5·I,
about 22 mV, and each replica, W = 4 µm at L = 0.15 µm, carries a threshold
mismatch of several millivolts. The servo now holds the step between four
replicas at 2·I and four at I, each its own instance so that their mismatch
averages, across four rx resistors in parallel, which doubles the step to
about 48 mV. Its amplifier's input pair has four times the area, and the
outputs narrow from 35 to 32.6 µm so that the nominal currents stay within
1 % of the old ones at every corner and temperature end (``bias`` bench,
schematic). The same samples now give 31.3 to 52.9 µA, and the block draws
1.52 mA at tt against 1.26 mA. The delay bench's tap-to-tap spread fell from
30.7 to 23.0 ps at ss, where the row is not judged, and gave 11.7 ps at tt
against 15.6 ps in the CI run of commit 4f73db9 (``signoff sim
signoff/crest_delay.toml delay`` with ten samples, extracted line, the tree
of commit 76a53ae with and without the change). The lane at tt, ss and ff made
no error, with sub-eyes of 47.9, 42.7 and 51.1 mV and the main weight at 22,
24 and 20 (``signoff sim`` of the lane bench on the same tree with the
change, extracted line).

98. The model's sub-eye judged the lane's last symbols on other inputs
======================================================================

The lane's source holds its last symbol after the record, while the model's
waveform took nothing after the last symbol. The lane bench compares every
symbol to the end of the record, so the last two or three samples of the
lane carried the pre-cursors of the held level and the model's did not. At
ss, where the second pre-cursor is −1.1 mV a unit, the lane's worst sample
came from its last two symbols (41.67 mV, and 43.81 mV without them), and
the model's sub-eye stood 22.5 % from the lane's on the other symbols alone
(scratch study on the lane record of ``signoff sim
signoff/crest_delay.toml lane --corner ss``, commit c1ee2e8, extracted
line). The model now holds the last symbol for eight more symbols before its
samples are taken (``model/lane.py``, HELD).

The model's superposed pulses also left out the chain's swing-dependent
delay, which a linear fit of the lane's own samples could not hold either
(``doc/attempts.rst``, section 2). The lane bench now runs the lane's deck
without the demux on 224 PRBS15 symbols at the trained codes and phase,
fits a third-order kernel of the symbols around each sample to what that
record leaves of the superposed pulses (``model/kernel.py``), and adds the
kernel to the model's samples of the lane's PRBS7. The pulses keep the
cursors, since the kernel's terms are uncorrelated with each symbol alone
and the fit takes a linear correction of its own that it then drops. The
kernel's record takes 117 to 134 CPU s.

99. The level reference's select on the slow corner's longest path
==================================================================

The logic's loop on the level reference first chose between the register's
reference and the moved one with a select on a new target register, feeding
the level compare of the main tap's update directly. The routed flow then
gave −0.275 ns of setup slack at the slow corner on that path, and the hold
slack on two input ports, −0.252 and −0.082 ns, was left unrepaired
(``signoff sim signoff/crest_delay.toml flow`` on the working tree of commit
d8b4ba3, OpenROAD). With the reference and the compare of its step held in
registers of their own, the CI run of commit efbf44d still gave −0.069 ns
of setup slack at the slow corner, now on the register block's read path
from the new register's address to the read data's sign fill. Registering
the bus on entry to the register block gave −0.750 ns there and changed the
logic's read timing. The target now sits in bits 13:8 of LEVEL_REFERENCE as a
write-only field, so the read path is that of commit c1ee2e8, and the flow
gives 0.160, 0.290, 2.040 and 0.093 ns of setup and hold slack at the slow
and fast corners (``signoff sim`` of the flow bench on the final working
tree, OpenROAD).

100. Adaptation handed over before the main weight reached its target
======================================================================

The sequencer ended adaptation once ADAPT_MINIMUM had passed and the checker
ran clean, whatever the main weight. The lane's training writes a minimum of
30720 cycles, which spans its phase rounds, but the chip's reset value is
8192. At ss, −40 °C and 1.71 V the chain is weak, the level reference climbs
from 45 at one code every four windows, and 8192 cycles did not take the
main weight to its target of 25. On the clocked pulses of the lane at that
point, trained with every register at its reset value except
LEVEL_REFERENCE, the logic handed over the weights −23, 23, 5, 3 and 4 after
8995 cycles (logic bench, case k, in Icarus on the logic of commit 66f35ab,
with pulses of the extracted line). The same
training through the transistor lane at the lane's phase made no error in
142 symbols, with a worst sub-eye of 32.3 mV at the sampling phase and
41.1 mV at its best phase.

Adaptation now also waits for a whole block of the hand-over mean in which
the main weight stayed within one code of its target, or sat beyond it with
the reference at the end of its range (datasheet, section 4). The same
training then ends after 13093 cycles with the weights −24, 25, 6, 4 and 3,
and the transistor lane makes no error in 142 symbols, with a worst sub-eye
of 39.5 mV at the sampling phase and 46.7 mV at its best phase (scratch runs
of the logic with this change and of the lane's deck, on the pulses, delay
code 6 and phase of ``signoff sim benches/crossed.toml lane --corner
ss_cold`` on commit 66f35ab, extracted line). At tt, −40 °C and 1.89 V the
same training from the reset values handed over a main weight of 24 after
8995 cycles and now hands over 25 after 13093 cycles, and the transistor
lane makes no error in 140 symbols either way, with worst sub-eyes of 67.6
and 73.0 mV at the sampling phase (the same scratch runs on the pulses of
``signoff sim benches/crossed.toml lane --corner tt_cold`` on commit
311d79c, extracted line). At tt, ss and ff the lane's own training request
gives the same weights, codes and cycle count as before, because the main
weight sits at its target well before 30720 cycles. Case k of the logic
bench trains on those ss pulses from the reset values and fails with the
former sequencer (planted fault ``tests/faults/adapt_ignores_main.patch``).

The band's compare first read the main weight's own register, beside the
compare of the reference's step, and the routed flow gave −0.444 ns of setup
slack at the slow corner from the target register to the step's compare
(the logic of commit 311d79c). With the band's ends in registers of their
own it gave −0.020 ns on the main range's compare (working tree after that
commit). With the compare on a late copy of the weight it gave 0.094 ns of
setup slack but −0.014 ns of hold slack at the slow corner, from the
register address input to a limit register (commit f608c9c). Hold repair
now aims at 0.20 ns instead of 0.10 ns, and the flow gives 0.076, 0.035,
2.004 and 0.029 ns of setup and hold slack at the slow and fast corners
(commit 8b66c13). An aim of 0.15 ns left −0.034 ns of hold slack at the
slow corner on the same logic. Each figure is from ``signoff sim
signoff/crest_delay.toml flow`` (OpenROAD).
