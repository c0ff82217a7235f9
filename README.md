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

Most figures of this section come from CI runs, each `.ci/run` in a clean
clone, which runs `signoff run` on each configuration in `signoff/`, and
each table names the runs of its figures. The CI run of commit
c1ee2e8 took 28.5 minutes on 8 cores and ended SIGNOFF OPEN for the slice
(`crest_delay`), SIGNOFF PASS for the drawn line (`delay_line`) and SIGNOFF
OPEN for the drawn summing node (`summing_node`). In the lane's runs the
delay line is simulated from its extracted layout (drawn by
`layout/delay_line.py`, capacitances only) with its parallel fingers merged
by m, and every other block from its schematic with junction areas and
estimated wire capacitors. The lane's transient and its tap pulses run on
KLU with gmin at 1e-10 and abstol at 1e-9 (`doc/failures.rst`, note 84).
The transistor lane sends 160 Gray-coded PRBS7 symbols at 2 GBd through the
channel and compares every one after 24 symbols of settling, with the
weights, slicer codes and sampling phase that the logic found by training
around the model at the same corner, so it proves no error rate. The
model's eye at 1e-6 is an estimate that assumes 2 mVrms of noise at the
summing node, 0.02 UI rms of jitter and a trimmed slicer offset of 10 mV
(`doc/datasheet.rst`, section 6).

The next table gives the lane's figures at tt, ss and ff. The symbol errors
at 2 GBd, the worst sub-eye at the sampling phase, the highest main weight,
the noise at a decision, the CPU time of the transient, the tap-to-tap
spread, the main cursor, the model's agreement with the lane and the tt
column of the model's eye come from the CI run of commit c1ee2e8. Every
other figure comes from the CI run of commit 4f73db9, whose design is that
of commit 4174382, before the slicers' DACs hung from the lift block and the
bias block's servo took four replicas a side (`doc/failures.rst`, notes 95
and 97), except the channel loss, which comes from `make channel` and was
not rerun.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistor lane | 0 of 140 | 0 of 142 | 0 of 140 | 0 of at least 127 | extracted line |
| worst sub-eye height at the summing node | 52.4 mV | 40.4 mV | 51.4 mV | at least 36 mV (ss) | extracted line |
| worst sub-eye width at the summing node | 0.42 UI | 0.37 UI | 0.46 UI | at least 0.30 UI (ss) | extracted line |
| worst sub-eye at the sampling phase | 46.9 mV | 41.7 mV | 49.6 mV |  | extracted line |
| level-mismatch ratio | 0.994 | 0.974 | 0.989 | at least 0.90 | extracted line |
| one-unit against three-unit pulse at tap 4 | 0.911 | 0.907 | 0.908 | at least 0.97 | extracted line |
| delay code set by the trim | 11 | 4 | 27 |  | extracted line |
| trained weights, taps 0 to 4 | −15, 23, −1, 6, −1 | −18, 23, 1, 8, 4 | −10, 20, −3, 4, −4 |  | extracted line |
| highest main weight over the training's last window | 22 | 24 | 20 | at most 26 of 31 | extracted line |
| slicer offset after trim, worst of 20 mismatch samples | 0.86 mV | | | at most 10 mV | schematic |
| noise at a decision, summing node 10 MHz to 20 GHz, its estimate above 20 GHz and one slicer | 1.67 mV | 1.82 mV | 1.61 mV | at most 2 mV | extracted line |
| fall of the noise density from its peak to 20 GHz | 26.6 dB | 26.7 dB | 25.7 dB |  | extracted line |
| summing-node pole, lowest of −40, 25 and 105 °C | 1.56 GHz | 1.55 GHz | 1.47 GHz | at least 1.3 GHz | schematic |
| tap compression at ±200 mV, worst of the three sizes | 0.97 % | 0.89 % | 1.31 % | within ±2 % | schematic |
| main tap's full-scale gain into the loaded summing node | 1.476 | 1.332 | 1.625 |  | schematic |
| CTLE output peak on PRBS7 behind the channel | 152.4 mV | 186.8 mV | 132.1 mV | at most 200 mV | schematic |
| supply current of the slice | 29.5 mA | 25.3 mA | 34.8 mA | 38.5 mA (budget, tt) | extracted line |
| supply energy per bit | 13.29 pJ | 10.80 pJ | 16.43 pJ | at most 20 pJ (stretch, tt) | extracted line |
| PRBS7 symbol errors at 2.4 GBd | 0 of 142 | | | 0 (stretch, tt) | extracted line |
| worst sub-eye at 2.4 GBd | 15.7 mV | | | | extracted line |
| CPU time of the lane's transient, 320 bits | 363.6 s | 359.8 s | 443.0 s | 640 s (budget) | extracted line |
| shortest and longest tap delay, −40 and 105 °C | 365.0 to 380.4 ps | 362.7 to 390.5 ps | 371.4 to 378.7 ps | 355 to 395 ps | extracted line |
| largest tap-to-tap spread, 10 mismatch samples | 11.7 ps |  |  | at most 25 ps | extracted line |
| main cursor a unit at the summing node, at the trained main weight | 29.91 mV | 30.60 mV | 30.43 mV | 45 mV a unit at full weight (budget, tt) | model |
| model eye height at an estimated 1e-6 | 13.72 mV | 9.94 mV | 10.80 mV | at least 1 mV (tt) | model |
| model eye width at an estimated 1e-6 | −0.080 UI | −0.052 UI | −0.087 UI | at least 0.01 UI (tt) | model |
| model against lane, worst sub-eye height | 18.1 % | 28.8 % | 12.0 % | at most 20 % | model and extracted line |
| best weights within two codes less the trained ones, height at 1e-6 | 8.06 mV | 9.63 mV | 7.38 mV | at most 2 mV | model |
| logic bench, failed checks in 9 cases | 0 | | | 0 | Icarus |
| output bits unknown after reset | 0 | | | 0 | Icarus |
| channel loss at 1 GHz | 9.02 dB | | | 9 dB | model (`make channel`, not rerun) |

The delay cell is judged alone by the bench `delay_cell`, on its schematic,
at each corner and at −40 and 105 °C. The next table gives the worst of the
three temperatures from the CI run of commit 4f73db9.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| highest gain, DC to 1.2 GHz | 1.30 dB | 2.10 dB | 0.96 dB | at most 1 dB | schematic |
| lowest gain, DC to 1.2 GHz | −5.50 dB | −4.15 dB | −5.67 dB | at least −1 dB | schematic |
| filtered-node level less input common mode | −15.4 mV | 6.1 mV | −34.9 mV | within ±20 mV | schematic |
| compression at ±250 mV, DC and 1 GHz | 10.3 % | 15.2 % | 7.3 % | at most 2 % | schematic |
| least Vds − Vdsat of tails and sources | 84.4 mV | −35.9 mV | 138.2 mV | at least 50 mV | schematic |
| current of one cell | 4.71 mA | 3.79 mA | 5.89 mA | at most 5 mA (budget, tt) | schematic |

The logic's routed flow is the bench `flow`. The next table gives its six
figures from the CI run of commit 4f73db9, in which synthesis gave
116,295 µm² of standard cells.

| figure | value | limit | source |
|---|---|---|---|
| worst setup slack, slow corner | 0.054 ns | at least 0 | OpenROAD |
| worst hold slack, slow corner | 0.146 ns | at least 0 | OpenROAD |
| worst setup slack, fast corner | 2.160 ns | at least 0 | OpenROAD |
| worst hold slack, fast corner | 0.034 ns | at least 0 | OpenROAD |
| detailed-route violations | 0 | 0 | OpenROAD |
| antenna violations | 0 | 0 | OpenROAD |

The drawn line is judged alone by `signoff/delay_line.toml`, which ended
SIGNOFF PASS in the CI run of commit c1ee2e8. The next table gives its
figures from the CI run of commit 390f632, except the largest distance of a
tap from 375 ps, which comes from `signoff run signoff/delay_line.toml` on
commit 8ed8250 (`doc/attempts.rst`, section 3).

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic | 149 devices, match | match | layout |
| devices | 149 | under 150 | layout |
| area | 58,492 um² | | extracted |
| wiring capacitance | 4,006 fF | | extracted |
| largest distance of a tap from 375 ps, six points | 4.4 to 16.3 ps | at most 20 ps | extracted |

The summing node, the five taps and their load, is drawn as well
(`layout/summing_node.py`) and judged alone by `signoff/summing_node.toml`,
which ended SIGNOFF OPEN in the CI run of commit c1ee2e8. Its extracted pole
misses the specification's 1.3 GHz, so the lane keeps the schematic taps and
load until the pole is met (`doc/failures.rst`, note 96). The next table
gives its figures from `signoff run signoff/summing_node.toml` on commit
ef43d7d of a side branch, whose node is the one drawn here.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic, planted degeneration short caught | match | match | layout |
| area | 45,467 um² | | extracted |
| wiring capacitance | 4,751 fF | | extracted |
| pole from the main tap's input, weight 26, seven slicers as load, −40 to 105 °C | 0.553 to 0.961 GHz | at least 1.3 GHz | extracted |
| the same on the schematic | 1.192 to 1.840 GHz | | schematic |

Every row that the CI run of commit c1ee2e8 left unmet, and every part of
the specification not built yet, is listed with its reason in
`signoff/pending`, which `.ci/run` prints. The slice's unmet rows fall in
four groups. In that run the model's eye at 1e-6 at tt is 13.72 mV high but
−0.080 UI wide, because a level reference high enough to open it takes the
noise and the main weight at ss past their rows (`doc/attempts.rst`, section
1). In the same run the model stands 28.8 % from the lane at ss against
20 %, because superposed pulses cannot hold the delay cell's compression
(`doc/attempts.rst`, section 2). The weights that the logic holds lie below
the best weights within two codes, because its sign-sign zero forcing does
not seek the widest eye (`doc/attempts.rst`, section 5). The delay cell
misses its gain, level, compression and headroom rows, and its compression
keeps the ratio of the one-unit to the three-unit pulse at tap 4 under 0.97
(`doc/attempts.rst`, section 4).

The drawn summing node stays open on its extracted pole (`doc/failures.rst`,
note 96). In `make crossed` on commit 498184b, outside CI and on the
extracted line, the lane made no error at the four points of the whole
temperature and supply range, but its main weight rested on its rail at both
hot, low-supply points (`doc/crossed_corners.rst` and `doc/attempts.rst`,
section 7).

Five faults are planted, each as a patch applied to a copy of the project.
The slice's configuration catches a series slip in the slicer's DAC ladder
(row `slicer_offset`) and an inverted sign of tap 3's update in the logic
(row `logic_bench`). It misses the CTLE's peaking capacitor drawn at a tenth
of its size. With that fault the model's 1e-6 height at tt falls only from
15.50 to 2.73 mV, above the row's 1 mV (model bench on a copy of the tree of
commit 4174382), so the fault stands in `signoff/pending` as a missed fault
(`doc/failures.rst`, note 92). The drawn line's configuration catches a
third of the level loop's tap-4 pair left out of the layout, and the drawn
summing node's configuration a short across the main tap's degeneration,
both by LVS.

The plots are `doc/channel_loss.png` (loss of the channel model),
`doc/eye_tt.png` (summing node of the transistor lane at tt, from `make eye`),
`doc/training_tt.png` (weights and levels of the logic's training around the
model at tt, from `make training`), `doc/bathtub_tt.png` (the model's worst
sub-eye at 1e-6 against the sampling phase at tt, from `make bathtub`), the
last three from `signoff sim signoff/crest_delay.toml lane --corner tt` in
the working tree that became commit 4174382, `doc/layout.png` (the drawn
delay line, from `make layout-png`) and `doc/summing_node.png` (the drawn
summing node, from `make layout-png`).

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
