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

The figures of this section come from the CI run of commit 56c44b6 (`.ci/run`
in a clean clone with an empty HOME, on 8 cores), which runs `signoff run`
on each configuration in `signoff/` and took 34.0 minutes. It ended SIGNOFF
OPEN for the slice (`crest_delay`), SIGNOFF PASS for the drawn line
(`delay_line`) and SIGNOFF OPEN for the drawn summing node (`summing_node`).
In the lane's runs the delay line is simulated from its extracted layout
(drawn by `layout/delay_line.py`, capacitances only) with its parallel
fingers merged by m, and every other block from its schematic with junction
areas and estimated wire capacitors. The lane's transient and its tap pulses
run on KLU with gmin at 1e-10 and abstol at 1e-9 (`doc/failures.rst`, note
84). The transistor lane sends 160 Gray-coded PRBS7 symbols at 2 GBd through
the channel and compares every one after 24 symbols of settling, with the
weights, slicer codes and sampling phase that the logic found by training
around the model at the same corner, so it proves no error rate. The logic
holds the main weight at 25 by moving the level reference from 45 codes,
and its adaptation ends only after a whole block of the hand-over mean has
held the main weight there (`doc/datasheet.rst`, section 4). The model's sub-eye compared with the lane
is the superposed tap pulses with the chain's third-order kernel
(`doc/datasheet.rst`, section 5.2), and its eye at 1e-6 is an estimate on
the pulses alone that assumes 2 mVrms of noise at the summing node, 0.02 UI
rms of jitter and a trimmed slicer offset of 10 mV.

The next table gives the lane's figures at tt, ss and ff. The channel loss
of 9.02 dB at 1 GHz comes from the channel model (`make channel`) and was
not rerun.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistor lane | 0 of 140 | 0 of 142 | 0 of 140 | 0 of at least 127 | extracted line |
| worst sub-eye height at the summing node | 56.5 mV | 44.5 mV | 62.2 mV | at least 36 mV (ss) | extracted line |
| worst sub-eye width at the summing node | 0.41 UI | 0.37 UI | 0.47 UI | at least 0.30 UI (ss) | extracted line |
| worst sub-eye at the sampling phase | 56.2 mV | 43.5 mV | 61.2 mV |  | extracted line |
| level-mismatch ratio | 0.991 | 0.975 | 0.990 | at least 0.90 | extracted line |
| one-unit against three-unit pulse at tap 4 | 0.911 | 0.907 | 0.908 | at least 0.97 | extracted line |
| delay code set by the trim | 11 | 4 | 27 |  | extracted line |
| trained weights, taps 0 to 4 | −15, 25, −3, 6, −1 | −19, 25, 0, 10, 4 | −13, 25, −5, 6, −4 |  | extracted line |
| highest main weight over the training's last window | 25 | 25 | 25 | at most 26 of 31 | extracted line |
| main cursor a unit at the summing node, at the trained main weight | 35.39 mV | 32.08 mV | 37.58 mV |  | model |
| slicer offset after the bench's trim search, nearer of two codes, worst of 20 mismatch samples (the logic's trim can leave up to one DAC step, 1.79 mV) | 0.83 mV |  |  | at most 10 mV | schematic |
| noise at a decision, summing node 10 MHz to 20 GHz, its estimate above 20 GHz and one slicer | 1.80 mV | 1.85 mV | 1.78 mV | at most 2 mV | extracted line |
| summing-node pole, lowest of −40, 25 and 105 °C | 1.55 GHz | 1.53 GHz | 1.46 GHz | at least 1.3 GHz | schematic |
| slicer DACs' lift less the node's level, worst of −40, 25 and 105 °C | 4.9 mV | 3.4 mV | 11.6 mV | within 20 mV | schematic |
| tap compression at ±200 mV, worst of the three sizes | 0.97 % | 0.91 % | 1.30 % | within ±2 % | schematic |
| main tap's full-scale gain into the loaded summing node | 1.468 | 1.324 | 1.617 |  | schematic |
| CTLE output peak on PRBS7 behind the channel | 152.4 mV | 186.8 mV | 132.1 mV | at most 200 mV | schematic |
| supply current of the slice | 29.7 mA | 25.4 mA | 34.9 mA | 38.5 mA (budget, tt) | extracted line |
| supply energy per bit | 13.36 pJ | 10.86 pJ | 16.51 pJ | at most 20 pJ (stretch, tt) | extracted line |
| PRBS7 symbol errors at 2.4 GBd | 0 of 142 |  |  | 0 (stretch, tt) | extracted line |
| worst sub-eye at 2.4 GBd | 20.0 mV |  |  |  | extracted line |
| CPU time of the lane's transient, 320 bits | 413 s | 413 s | 587 s | 640 s (budget) | extracted line |
| shortest and longest tap delay, −40 and 105 °C | 365.0 to 383.9 ps | 362.7 to 390.5 ps | 371.4 to 378.7 ps | 355 to 395 ps | extracted line |
| largest tap-to-tap spread, 10 mismatch samples | 11.7 ps |  |  | at most 25 ps | extracted line |
| model eye height at an estimated 1e-6 | 22.67 mV | 13.48 mV | 22.97 mV | at least 1 mV (tt) | model |
| model eye width at an estimated 1e-6 | −0.044 UI | −0.025 UI | 0.012 UI | at least 0.01 UI (tt) | model |
| model, pulses and kernel, against lane, worst sub-eye height | 5.8 % | 0.1 % | 2.6 % | at most 20 % | model and extracted line |
| linear fit of the lane's samples, what it leaves, rms and peak | 2.12 and 7.6 mV | 3.05 and 10.9 mV | 1.61 and 6.3 mV |  | extracted line |
| best weights within two codes less the trained ones, height at 1e-6 | 6.42 mV | 10.58 mV | 8.31 mV | at most 2 mV | model |
| logic bench, failed checks in 11 cases | 0 |  |  | 0 | Icarus |
| output bits unknown after reset | 0 |  |  | 0 | Icarus |

The delay cell is judged alone by the bench `delay_cell`, on its schematic,
at each corner and at −40 and 105 °C. The next table gives the worst of the
three temperatures from the same run.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| highest gain, DC to 1.2 GHz | 1.30 dB | 2.10 dB | 0.96 dB | at most 1 dB | schematic |
| lowest gain, DC to 1.2 GHz | −5.50 dB | −4.15 dB | −5.67 dB | at least −1 dB | schematic |
| filtered-node level less input common mode | −15.4 mV | 6.1 mV | −34.9 mV | within ±20 mV | schematic |
| compression at ±250 mV, DC and 1 GHz | 10.3 % | 15.2 % | 7.3 % | at most 2 % | schematic |
| least Vds − Vdsat of tails and sources | 84.4 mV | −35.9 mV | 138.2 mV | at least 50 mV | schematic |
| current of one cell | 4.71 mA | 3.79 mA | 5.89 mA | at most 5 mA (budget, tt) | schematic |

The logic's routed flow is the bench `flow`. The next table gives its six
figures from the same run.

| figure | value | limit | source |
|---|---|---|---|
| worst setup slack, slow corner | 0.076 ns | at least 0 | OpenROAD |
| worst hold slack, slow corner | 0.035 ns | at least 0 | OpenROAD |
| worst setup slack, fast corner | 2.004 ns | at least 0 | OpenROAD |
| worst hold slack, fast corner | 0.029 ns | at least 0 | OpenROAD |
| detailed-route violations | 0 | 0 | OpenROAD |
| antenna violations | 0 | 0 | OpenROAD |

The drawn line is judged alone by `signoff/delay_line.toml`. The next table
gives its figures from the same run.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic | 149 devices, match | match | layout |
| area | 58,492 µm² | | extracted |
| wiring capacitance | 4,006 fF | | extracted |
| largest distance of a tap from 375 ps, six points | 16.3 ps | at most 20 ps | extracted |

The summing node, the five taps and their load, is drawn as well
(`layout/summing_node.py`) and judged alone by `signoff/summing_node.toml`.
Its extracted pole misses the specification's 1.3 GHz, so the lane keeps the
schematic taps and load until the pole is met (`doc/failures.rst`, note 96).
The next table gives its figures from the same run.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic, planted degeneration short caught | match | match | layout |
| area | 45,467 µm² | | extracted |
| wiring capacitance | 4,751 fF | | extracted |
| lowest pole from the main tap's input, weight 26, seven slicers as load, −40 to 105 °C | 0.551 GHz | at least 1.3 GHz | extracted |

Every row that this run left unmet, and every part of the specification not
built yet, is listed with its reason in `signoff/pending`, which `.ci/run`
prints. The model's eye at 1e-6 at tt is 22.67 mV high but −0.044 UI wide.
The width lies on a narrow ridge of the weights: the CI run of commit
efbf44d, whose loop settled two codes away on tap 2 and one on tap 4, gave
+0.012 UI, and a main tap 15 to 20 % larger would hold the width on the
model but take the noise at a decision at ss to about 2 mVrms
(`doc/attempts.rst`, section 1). The weights that the logic holds lie below
the best weights within two codes, because its sign-sign zero forcing does
not seek the widest eye (`doc/attempts.rst`, section 5). The delay cell
misses its gain, level, compression and headroom rows, and its compression
keeps the ratio of the one-unit to the three-unit pulse at tap 4 under 0.97
(`doc/attempts.rst`, section 4). The model's 1e-6 budget does not yet take
the kernel's worst case, which takes 5.4 mV off the model's sub-eye on the
lane's record at tt (`doc/datasheet.rst`, section 5.2).

The drawn summing node stays open on its extracted pole (`doc/failures.rst`,
note 96). In `make crossed` on commit 498184b, outside CI and before the
loop on the level reference, the lane made no error at the four points of
the whole temperature and supply range, but its main weight rested on its
rail at both hot, low-supply points (`doc/crossed_corners.rst` and
`doc/attempts.rst`, section 7). The crossed corners were not run again with
the loop.

Five faults are planted, each as a patch applied to a copy of the project,
and each configuration caught its own in this run. The slice's configuration
catches a series slip in the slicer's DAC ladder (row `slicer_offset`), an
inverted sign of tap 3's update in the logic (row `logic_bench`) and the
CTLE's peaking capacitor drawn at a tenth of its size, whose weaker chain
drives the level reference down until the model's 1e-6 height at tt falls
below zero (row `model_eye_height`, `doc/failures.rst`, note 92). The drawn
line's configuration catches a third of the level loop's tap-4 pair left
out of the layout, and the drawn summing node's configuration a short across
the main tap's degeneration, both by LVS.

The plots are `doc/channel_loss.png` (loss of the channel model),
`doc/eye_tt.png` (summing node of the transistor lane at tt, from `make eye`),
`doc/training_tt.png` (weights and levels of the logic's training around the
model at tt, from `make training`), `doc/bathtub_tt.png` (the model's worst
sub-eye at 1e-6 against the sampling phase at tt, from `make bathtub`), the
last three from `signoff sim signoff/crest_delay.toml lane --corner tt` in
the working tree that became commit 4174382, before the loop on the level
reference, `doc/layout.png` (the drawn delay line, from `make layout-png`)
and `doc/summing_node.png` (the drawn summing node, from `make layout-png`).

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
while it runs. On commit 45ef467 the bench took 8.3 minutes at tt with other
simulations beside it (`doc/failures.rst`, note 85). The command ends in
make's error whenever a row misses. Two rows that read the lane bench,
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
| `model/` | channel, pulses, peak-distortion analysis, LMS, sizing tables, measurements, the lane's deck writer `deck.py`, its noise analysis `noise.py`, its plots `plots.py`, the chain's third-order kernel `kernel.py` and the bench's stages `lane.py` |
| `rtl/` | the logic in SystemVerilog |
| `tb/` | cocotb bench around the model, Icarus reset test and the training entry |
| `flow/` | OpenROAD configuration and script of the logic |
| `layout/` | the gdstk script of the drawn delay line, the finger merge of its extraction and its plot |
| `signoff/` | configuration, the copy of the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, rows unmet and plots |
