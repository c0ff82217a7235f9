# crest-delay

crest-delay is a PAM4 receive slice for the linear receiver of a multimode-fibre
optical module. It takes Gray-coded PAM4 at 2 GBd (4 Gb/s) from two pads and is
built on SKY130 at 1.8 V ±5 % from −40 to 105 °C. A fixed source-degenerated CTLE
is followed by a continuous-time 5-tap FIR equaliser whose taps sit on a tunable
active delay line, 375 ps (3/4 UI) apart. Each delay section is a peaked
second-order all-pass cell with a floating gyrator inductor. Half-rate StrongARM
slicers resolve the summing node, and a flip-flop demultiplexer brings the
decisions to 250 MHz.

## 1 Block diagram

```
 bench:  photoreceiver -> 3 fibre mode groups -> module trace (RLGC) -> pads
 -----------------------------------------------------------------------------
 pad_esd x2 -> term -> ctle -> delay_line: cell1 -> cell2 -> cell3 -> cell4
                         |            |        |        |        |
                       tap_gm0     tap_gm1  tap_gm2  tap_gm3  tap_gm4   (6-bit signed)
                         +------------+--------+--------+--------+
                                     summer (poly load)
                         +-----------------+-----------------+
                   ck_even: 3 data + 1 error      ck_odd: 3 data slicers
                         +------ demux 1:4 (one divider) ----+
                                  28 bits at 250 MHz
```

## 2 Results

The first table gives the figures of the CI run of commit 4f73db9 (`.ci/run`
in a clean clone with an empty HOME, on 8 cores with `make crossed` beside it
for most of the run), whose design is that of commit 4174382. The delay line
is simulated from its extracted layout (drawn by `layout/delay_line.py`,
capacitances only), with its parallel fingers merged by m, and every other
block is its schematic with junction areas and estimated wire capacitors.
The taps are sized by position: the main tap (tap 1) at 4/3 of the first
lane's equal taps, taps 0 and 2 at 1/2 and taps 3 and 4 at 0.3, into a
summing load of 0.88 kΩ a side (`doc/datasheet.rst`, section 2.2.1). The
lane's transient and its tap pulses run on KLU with gmin at 1e-10 and abstol
at 1e-9 (`doc/failures.rst`, note 84). The transistor lane sends 160
Gray-coded PRBS7 symbols at 2 GBd through the channel and compares every one
after 24 symbols of settling at the latency found, with the weights, slicer
codes and sampling phase that the logic found by training around the model
at the same corner, with the main tap on tap 1. A run that short proves no
error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistor lane | 0 of 140 | 0 of 142 | 0 of 140 | 0 of at least 127 | extracted line |
| worst sub-eye height at the summing node | 52.4 mV | 40.4 mV | 51.4 mV | at least 36 mV (ss) | extracted line |
| worst sub-eye width at the summing node | 0.42 UI | 0.37 UI | 0.46 UI | at least 0.30 UI (ss) | extracted line |
| worst sub-eye at the sampling phase | 52.4 mV | 39.5 mV | 49.8 mV |  | extracted line |
| level-mismatch ratio | 0.994 | 0.974 | 0.989 | at least 0.90 | extracted line |
| one-unit against three-unit pulse at tap 4 | 0.911 | 0.907 | 0.908 | at least 0.97 | extracted line |
| delay code set by the trim | 11 | 4 | 27 |  | extracted line |
| trained weights, taps 0 to 4 | −15, 23, −1, 6, −1 | −18, 23, 1, 8, 4 | −10, 20, −3, 4, −4 |  | extracted line |
| highest main weight over the training's last window | 23 | 24 | 20 | at most 26 of 31 | extracted line |
| slicer offset after trim, worst of 20 mismatch samples | 0.86 mV | | | at most 10 mV | schematic |
| noise at a decision, summing node 10 MHz to 20 GHz, its estimate above 20 GHz and one slicer | 1.74 mV | 1.80 mV | 1.61 mV | at most 2 mV | extracted line |
| fall of the noise density from its peak to 20 GHz | 26.6 dB | 26.7 dB | 25.7 dB |  | extracted line |
| summing-node pole, lowest of −40, 25 and 105 °C | 1.56 GHz | 1.55 GHz | 1.47 GHz | at least 1.3 GHz | schematic |
| tap compression at ±200 mV, worst of the three sizes | 0.97 % | 0.89 % | 1.31 % | within ±2 % | schematic |
| main tap's full-scale gain into the loaded summing node | 1.476 | 1.332 | 1.625 |  | schematic |
| CTLE output peak on PRBS7 behind the channel | 152.4 mV | 186.8 mV | 132.1 mV | at most 200 mV | schematic |
| supply current of the slice | 29.5 mA | 25.3 mA | 34.8 mA | 38.5 mA (budget, tt) | extracted line |
| supply energy per bit | 13.29 pJ | 10.80 pJ | 16.43 pJ | at most 20 pJ (stretch, tt) | extracted line |
| PRBS7 symbol errors at 2.4 GBd | 0 of 142 | | | 0 (stretch, tt) | extracted line |
| CPU time of the lane's transient, 320 bits | 424 s | 434 s | 540 s | 640 s (budget) | extracted line |
| shortest and longest tap delay, −40 and 105 °C | 365.0 to 380.4 ps | 362.7 to 390.5 ps | 371.4 to 378.7 ps | 355 to 395 ps | extracted line |
| largest tap-to-tap spread, 10 mismatch samples | 15.6 ps |  |  | at most 25 ps | extracted line |
| main cursor at the summing node, at the trained main weight | 32.4 mV | 30.5 mV | 30.6 mV | 45 mV a unit at full weight (budget, tt) | model |
| model eye height at an estimated 1e-6 | 15.50 mV | 9.94 mV | 10.80 mV | at least 1 mV (tt) | model |
| model eye width at an estimated 1e-6 | −0.016 UI | −0.052 UI | −0.087 UI | at least 0.01 UI (tt) | model |
| model against lane, worst sub-eye height | 6.1 % | 28.5 % | 11.9 % | at most 20 % | model and extracted line |
| best weights within two codes less the trained ones, height at 1e-6 | 8.06 mV | 9.63 mV | 7.38 mV | at most 2 mV | model |
| logic bench, failed checks in 9 cases | 0 | | | 0 | Icarus |
| output bits unknown after reset | 0 | | | 0 | Icarus |
| channel loss at 1 GHz | 9.02 dB | | | 9 dB | model (`make channel`, not rerun) |

The delay cell is judged alone by the bench `delay_cell`, on its
schematic, at each corner and at −40 and 105 °C. The next table gives the
worst of the three temperatures from the same run.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| highest gain, DC to 1.2 GHz | 1.30 dB | 2.10 dB | 0.96 dB | at most 1 dB | schematic |
| lowest gain, DC to 1.2 GHz | −5.50 dB | −4.15 dB | −5.67 dB | at least −1 dB | schematic |
| filtered-node level less input common mode | −15.4 mV | 6.1 mV | −34.9 mV | within ±20 mV | schematic |
| compression at ±250 mV, DC and 1 GHz | 10.3 % | 15.2 % | 7.3 % | at most 2 % | schematic |
| least Vds − Vdsat of tails and sources | 84.4 mV | −35.9 mV | 138.2 mV | at least 50 mV | schematic |
| current of one cell | 4.71 mA | 3.79 mA | 5.89 mA | at most 5 mA (budget, tt) | schematic |

The logic's routed flow is the bench `flow` of the same run, and the next
table gives its six figures. Synthesis gives 116,295 µm² of standard cells.

| figure | value | limit | source |
|---|---|---|---|
| worst setup slack, slow corner | 0.054 ns | at least 0 | OpenROAD |
| worst hold slack, slow corner | 0.146 ns | at least 0 | OpenROAD |
| worst setup slack, fast corner | 2.160 ns | at least 0 | OpenROAD |
| worst hold slack, fast corner | 0.034 ns | at least 0 | OpenROAD |
| detailed-route violations | 0 | 0 | OpenROAD |
| antenna violations | 0 | 0 | OpenROAD |

The drawn line itself is judged alone by `signoff/delay_line.toml`, which
ended SIGNOFF PASS in the same CI run. The last table gives its figures from
the release run of commit 8b780c2 (`signoff run signoff/delay_line.toml
--release`), and the line has not changed since.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic | 149 devices, match | match | layout |
| devices | 149 | under 150 | layout |
| area | 58,492 um² | | extracted |
| wiring capacitance | 4,006 fF | | extracted |
| largest distance of a tap from 375 ps, six points | 4.4 to 16.3 ps | at most 20 ps | extracted |

The summing node, the five taps and their load, is drawn as well
(`layout/summing_node.py`) and judged alone by `signoff/summing_node.toml`.
Its extracted pole misses the specification's 1.3 GHz, so the lane keeps the
schematic taps and load until the pole is met (`doc/failures.rst`, note 96).
The next table gives its figures from `signoff run signoff/summing_node.toml`
on commit ef43d7d of a side branch, whose node is the one drawn here, which
ended SIGNOFF OPEN with the pole in `signoff/pending`.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic, planted degeneration short caught | match | match | layout |
| area | 45,467 um² | | extracted |
| wiring capacitance | 4,751 fF | | extracted |
| pole from the main tap's input, weight 26, seven slicers as load, −40 to 105 °C | 0.553 to 0.961 GHz | at least 1.3 GHz | extracted |
| the same on the schematic | 1.192 to 1.840 GHz | | schematic |

The model's eye at 1e-6 assumes 2 mVrms of noise at the summing node, 0.02 UI
rms of jitter and a trimmed slicer offset of 10 mV, and its rate is an
estimate. The lane bench measures the noise at a decision itself, the
summing node from 10 MHz to 20 GHz at the trained weights, its noise above
20 GHz estimated on the density's slope and one slicer's input noise, and
finds 1.61 to 1.80 mVrms (`doc/datasheet.rst`, section 6).

Each tap's full scale follows its cursor. The main tap carries 4/3 of the
first lane's full scale, the taps beside it 1/2 and the outer taps 0.3, so
the five taps draw 4.4 mA at tt against 7.4 mA, and the summing load rose
from 0.65 to 0.88 kΩ a side on the capacitance and current that the smaller
taps left free. The main tap's full-scale gain into the loaded node is 1.48,
1.33 and 1.63 at tt, ss and ff against 0.93, 0.76 and 1.06 before, every
size compresses at most 1.31 % at ±200 mV, and the node's pole stays at
1.47 GHz or more. The logic now holds the main weight at 23, 24 and 20 of
31, under the project row's 26, so the level reference sets the main cursor
and the loop keeps gain to adapt. The smaller taps carry less direct
current, so the node sits higher, at 0.77 to 0.80 of vdd. With the old
fixed lift of the slicers' threshold DACs the lane at ss made 4 errors with
an open eye (`doc/failures.rst`, note 89), and the DACs now hang from the
lift block, which holds them at the node's common mode within 20 mV at every
corner and temperature end (project row `lift_error`, note 95).

The lane carries PRBS7 without error at tt, ss and ff on the extracted line,
and at 2.4 GBd, where the stretch bench gates nothing, it made no error in
142 symbols with a 15.7 mV sub-eye. The lane's worst sub-eye is 52.4, 40.4
and 51.4 mV at tt, ss and ff, so the row `subeye_height` at ss is met, the
model's eye at 1e-6 at tt is 15.50 mV high (row `model_eye_height`, met),
and the slice draws 29.5, 25.3 and 34.8 mA, within the plan's 38.5 mA at tt.
The taps lie within 355 to 395 ps at every corner and temperature, and the
mismatch spread stays within 15.6 ps. The delay line has 149 devices: one
header under the filtered loads of all four cells replaces the eight
bleeders, and the level loop's tap-4 pair stands for the dummy load
(`doc/datasheet.rst`, section 8.1). Its cells run at 1.85 times their first
current, widths and capacitors, 4.71 mA a cell at tt.

Several rows stay open. The model's eye at 1e-6 at tt is −0.016 UI wide: on
the tt pulses it would open near a main cursor of 36 mV, but a level
reference that high takes the noise at ss past 2 mVrms and the main weight
at ss past 26 (`doc/attempts.rst`, section 1, attempts 14 to 17). The
weights that the logic holds after training lie 8.06, 9.63 and 7.38 mV
below the best weights within two codes, against 2 mV, because its
sign-sign zero forcing is not the widest eye (`doc/attempts.rst`, section
5). At ss the model stands 28.5 % from the lane against 20 % (row
`model_agreement`). The delay cell misses its gain, level, compression and
headroom rows, and the pulses at tap 4 stay near 0.91 against 0.97
(`doc/attempts.rst`, section 4). The planted CTLE fault no longer fails
`model_eye_height`, whose margin the taps raised, and stands in the pending
list as a missed fault (`doc/failures.rst`, note 92). The noise density
falls only 26 to 27 dB from its peak to 20 GHz, because past the summing
pole it falls 20 dB a decade, so the row `summing_noise` takes the noise
above 20 GHz as well, and the project row `noise_rolloff`, which asked for a
fall of 40 dB, is retired (design review, C5). Every unmet row, and every
part of the specification not built yet, is listed with its reason in
`signoff/pending`, which `.ci/run` prints.

The lane bench prints the CPU seconds of each of its stages and names each
stage on stderr as it starts. Its transient took 349, 318 and 408 CPU s at
tt, ss and ff for 320 bits, 1.1, 1.0 and 1.3 s a bit, against 1943, 1866 and
2470 s in the CI run of commit 390f632, and the whole bench at tt 8.3 minutes
and 624 CPU s against 21.7 minutes and 1814 CPU s on the reference commit
5fde3d4, both with other simulations beside them. The drawn line is
simulated from Magic's extraction with its 958 finger transistors merged by
m into 101 (`layout/merge_fingers.py`, note 83), the transient and the tap
pulses run on KLU with gmin at 1e-10 and abstol at 1e-9, which ran every
corner and both crossed corners with the summing node within 0.35 mV of the
default solver (note 84), and the delay trim simulates the line and taps
alone in five to seven probes (note 85). The figures after the first training moved
by more than their simulations, because a 4 µV change of the stopped pulses
moved the logic's first phase by 5.9 ps at tt (note 87). No bench sets a
time limit of its own; each time-out names the run that set it. The CI run
of commit 808c0bc, a clean clone with an empty HOME on 8 cores with two
other simulations beside it, took 30.9 minutes, its longest runs the flow at
16.4 minutes and the lane at ff at 15.4, with the transient at 354, 342 and
452 CPU s at tt, ss and ff. It ended SIGNOFF FAIL on the row `tap_spread`,
36.3 ps in one mismatch sample, because the merged fingers drew the mismatch
of one finger for the whole group; the merged devices now carry the kit's
mult beside m (note 88), and the delay bench at tt then gave 15.4 ps at
worst. The CI run of commit f5e17df, with them, ended SIGNOFF OPEN for the
slice and SIGNOFF PASS for the drawn line in 36.4 minutes, with other
simulations beside it for most of the run; there the transient took 494,
477 and 623 CPU s at tt, ss and ff, the lane at ff ran 20.9 minutes and the
flow 19.8, each under half its time-out. The block benches now solve each
operating point once and reuse the codes that their searches have already
simulated, with every printed figure the same at tt, ss and ff. The CI run
of commit 1e789bb, which has them, on an otherwise idle 8-core machine,
ended SIGNOFF OPEN for the slice and SIGNOFF PASS for the drawn line in 27.4
minutes, its longest runs the flow at 15.4 minutes and the lane at ff at
14.5, with the transient at 405, 381 and 492 CPU s at tt, ss and ff, 1.3,
1.2 and 1.5 s a bit, and the noise at a decision 1.67, 1.66 and 1.64 mVrms
with the estimate above 20 GHz. The CI run of commit 4f73db9, with the taps sized by
position and `make crossed` running beside it for 26 of its minutes, ended
the same in 32.1 minutes, its longest runs the flow at 18.6 minutes and the
lane at ff at 17.8, with the transient at 424, 434 and 540 CPU s at tt, ss
and ff, 1.3, 1.4 and 1.7 s a bit. The tap bench now measures three sizes and
took 5.9 minutes at ff, under half its 25-minute time-out.

The CI run of commit 11237a3, with the slicers' DACs on the lift block and
the constant-gm servo of four replicas a side (`doc/failures.rst`, notes 95
and 97), ended the same in 30.5 minutes on 8 cores, with SIGNOFF OPEN for the
drawn summing node as well. Its lane, on the extracted line and the other
blocks' schematics, made no error at tt, ss and ff, with
worst sub-eyes of 47.9, 42.7 and 51.1 mV, the main weight at 22, 24 and 20
and the transient at 368, 346 and 433 CPU s (`doc/datasheet.rst`, section 9).

The lane also ran at four points of the whole temperature and supply range,
outside CI, in `make crossed` on commit 498184b (`doc/crossed_corners.rst`,
with every block bench at six crossed corners, 51 minutes with three benches
at once). With the slicers' threshold DACs hung from the lift block, which
follows the summing node (`doc/failures.rst`, note 95), it made no error at
any of them: at ss with −40 °C (27.7 mV sub-eye, main weight 15 to 16), at
tt with −40 °C and 1.89 V (47.1 mV, 16 to 17), at tt with 105 °C and 1.71 V
(49.7 mV, 31) and at ff with 105 °C and 1.71 V (35.5 mV, 31), where commit
4174382 made 11 errors in 140. The main weight still rests on its rail at
both hot points, because the gain from the pads to the summing node falls
with temperature. Tails of the delay line and the CTLE on the bias block's
gm kind brought the hot typical point to 24 to 25 but left the fast one at
31, and wait for a constant-gm servo that holds under mismatch
(`doc/attempts.rst`, section 7).

Each configuration was also run with `signoff run --release` on earlier
commits, with KLU on the lane's transients. The slice,
`signoff run signoff/crest_delay.toml --release` on commit bc45bc8, ended
SIGNOFF FAIL, with the spec rows above open and both planted faults caught.
In that run the delay bench's two ss points stopped on an ngspice heap
fault (`doc/failures.rst`, note 70), so the tap-delay rows had no ss figure
there. The delay bench was rerun at ss on commit 8b780c2, on the
default solver and the extracted line (`signoff sim signoff/crest_delay.toml
delay --corner ss`), and gave 367.7 to 385.8 ps, the figures of the ss
column above. The drawn line, `signoff run signoff/delay_line.toml
--release` on commit 8b780c2, ended SIGNOFF PASS, with its device count then kept
open in `signoff/pending` as the row `delay_line_devices`.

Four faults are planted, each as a patch applied to a copy of the project.
The slice's configuration catches a series slip in the slicer's DAC ladder
(row `slicer_offset`) and an inverted sign of tap 3's update in the logic
(row `logic_bench`). It no longer catches the CTLE's peaking capacitor drawn
at a tenth of its size: with the taps sized by position the model's 1e-6
height at tt falls from 15.50 to 2.73 mV with the fault, above the row's
1 mV, so the fault stands in `signoff/pending` (`doc/failures.rst`, note
92). The drawn line's configuration catches a third of the level loop's
tap-4 pair left out of the layout (LVS).

The plots are `doc/channel_loss.png` (loss of the channel model),
`doc/eye_tt.png` (summing node of the transistor lane at tt, from `make eye`),
`doc/training_tt.png` (weights and levels of the logic's training around the
model at tt, from `make training`), `doc/bathtub_tt.png` (the model's worst
sub-eye at 1e-6 against the sampling phase at tt, from `make bathtub`), the
last three from `signoff sim signoff/crest_delay.toml lane --corner tt` in
the working tree that became commit 4174382, and `doc/layout.png` (the drawn
delay line, from `make layout-png`).

## 3 Use

The project needs `signoff`, the sign-off command installed on the design
machine, as well as ngspice, Icarus Verilog, Magic, netgen, KLayout, Python
3.11 and the SKY130 kit under `$PDK_ROOT`.
Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every check that failed is listed in `signoff/pending`.

Two commands do the whole set-up on a fresh machine. Each creates the Python
environment in `.venv` first.

| command | what it does |
|---|---|
| `make lane` | draws the delay line, then runs the transistor lane at the typical corner (`signoff sim`) |
| `make test` | runs the tests (`pytest`) |

`make lane` prints one summary line of the lane's figures, then a line for
each row that reads the lane bench, saying whether the row is met and by what
figure. The bench writes a line as each of its stages starts, and the CPU
seconds of each stage, into `build/signoff/crest_delay.sim.lane/spec/lane/tt/command.log`
while it runs. On commit 45ef467, with the drawn line already built and
other simulations beside it on 8 cores, the bench took 8.3 minutes, of which
the lane's 92 ns transient took 349 CPU s. The command ends in make's error
whenever a row misses. Two rows that read the lane bench,
`pulse_linearity` and `training_gap`, miss at the typical
corner, and they stand in `signoff/pending` with their reasons. Only
`signoff run` reads that list, so the error of `make lane` then says no more
than that those rows are still open.

The table lists the other targets.

| command | what it does |
|---|---|
| `make model` | pulse responses, training by the logic, the model's eye and the summing node's noise at the typical corner |
| `make training` | the model bench, then `doc/training_tt.png` from the logic's training trace |
| `make bathtub` | the model bench, then `doc/bathtub_tt.png`, the model's worst sub-eye at 1e-6 against the sampling phase |
| `make bench BENCH=delay CORNER=ss` | one block bench at one corner |
| `make channel` | writes `benches/channel.sp` and `doc/channel_loss.png` from the channel model |
| `make sizing` | prints the gm/ID and all-pass delay tables |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make crossed JOBS=4` | block benches at six crossed corners and the lane at four, into `doc/crossed_corners.rst` (outside CI) |
| `make layout` | draws the delay line and the summing node into `build/layout/delay_line.gds` and `build/layout/summing_node.gds` with gdstk, extracts each with `signoff extract` and merges its parallel fingers into `build/layout/delay_line.spice` and `build/layout/summing_node.spice` |
| `make layout-png` | the layouts, then `doc/layout.png` and `doc/summing_node.png` from them with KLayout |

Continuous integration runs `.ci/run`, which installs what it uses, runs
`make test`, draws the delay line and the summing node, prints
`signoff/pending` and ends with `signoff run` on each configuration in
`signoff/`: `crest_delay.toml` for the lane, `delay_line.toml` for the drawn
line and `summing_node.toml` for the drawn summing node. The three runs start together and
each log is printed whole when its run ends. Each bench's time-out in the
configurations is at least twice its time in a whole CI run, and its comment
names the run that set it, none above 100 minutes.

## 4 Repository

The folders are laid out as the table shows.

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | plain ngspice decks, one a block, and the generated channel |
| `model/` | channel, pulses, peak-distortion analysis, LMS, sizing tables, measurements, the lane's deck writer `deck.py`, its noise analysis `noise.py`, its plots `plots.py` and the bench's stages `lane.py` |
| `rtl/` | the logic in SystemVerilog |
| `tb/` | cocotb bench around the model, Icarus reset test and the training entry |
| `flow/` | OpenROAD configuration and script of the logic |
| `layout/` | the gdstk script of the drawn delay line, the finger merge of its extraction and its plot |
| `signoff/` | configuration, the copy of the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, rows unmet and plots |
