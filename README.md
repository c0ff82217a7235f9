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

The table gives the figures of one sign-off run of commit b657488
(`signoff run signoff/crest_delay.toml` and `signoff run
signoff/delay_line.toml` in a clean clone, as `.ci/run` makes them). The
delay line is simulated from its extracted layout (drawn by
`layout/delay_line.py`, capacitances only); every other block is its
schematic with junction areas and estimated wire capacitors. The transistor
lane sends 160 Gray-coded PRBS7 symbols at 2 GBd through the channel and
compares the 136 after the settling and latency window, with the weights,
slicer codes and sampling phase that the logic found by training around the
model at the same corner. A run that short proves no error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistor lane | 0 of 136 | 0 of 136 | 0 of 136 | 0 of at least 127 | extracted line |
| worst sub-eye height at the summing node | 32.7 mV | 19.4 mV | 39.6 mV | at least 36 mV (ss) | extracted line |
| worst sub-eye width at the summing node | 0.37 UI | 0.23 UI | 0.40 UI | at least 0.30 UI (ss) | extracted line |
| worst sub-eye at the sampling phase | 30.4 mV | 16.3 mV | 36.2 mV | | extracted line |
| level-mismatch ratio | 0.985 | 0.978 | 0.990 | at least 0.90 | extracted line |
| slicer offset after trim, worst of 20 mismatch samples | 0.86 mV | | | at most 10 mV | schematic |
| integrated noise at the summing node, 10 MHz to 2 GHz | 1.68 mV | 1.61 mV | 1.63 mV | at most 2 mV | extracted line |
| supply energy per bit | 10.99 pJ | 9.26 pJ | 13.03 pJ | at most 20 pJ (stretch, tt) | extracted line |
| PRBS7 symbol errors at 2.4 GBd | not measured | | | 0 (stretch, tt) | extracted line |
| CPU time of the lane's transient | 483 s | 485 s | 632 s | 7 minutes (budget) | extracted line |
| shortest and longest tap delay, −40 and 105 °C | shortest 357.5 ps (105 °C) | longest 473.8 ps (105 °C) | | 355 to 395 ps | extracted line |
| largest tap-to-tap spread, 10 mismatch samples | 50.6 ps | | | at most 25 ps | extracted line |
| main cursor at the summing node | 24.1 mV | | | 45 mV (budget, tt) | model |
| model eye height at an estimated 1e-6 | −3.72 mV | | | at least 1 mV (tt) | model |
| model eye width at an estimated 1e-6 | −0.19 UI | | | at least 0.01 UI (tt) | model |
| model against lane, worst sub-eye height | 16.5 % | 137.7 % | 5.5 % | at most 20 % | model and extracted line |
| logic bench, failed checks in 7 cases | 0 | | | 0 | Icarus |
| channel loss at 1 GHz | 9.02 dB | | | 9 dB | model (`make channel`) |

The drawn line itself is judged alone by `signoff/delay_line.toml`. The
table gives its figures from the same run.

| figure | value | limit | source |
|---|---|---|---|
| DRC, KLayout deck and Magic's full rules | clean | clean | layout |
| LVS against the schematic, 150 devices | match | match | layout |
| area | 34,686 um² | | extracted |
| wiring capacitance | 2,505 fF | | extracted |
| largest distance of a tap from 375 ps, six points | 14.1 to 102.4 ps | at most 20 ps | extracted |

The model's eye at 1e-6 assumes 2 mVrms of noise at the summing node, 0.02 UI
rms of jitter and a trimmed slicer offset of 10 mV, and its rate is an
estimate. At every corner the logic's main weight rests at its full scale of
31, because the tap's full-weight gain cannot reach the level reference
within its current and the summing node's pole.

The lane carries PRBS7 without error at tt, ss and ff on the extracted line.
At 2.4 GBd the stretch bench gave no figure on the extracted line, because
a clocked tap pulse had not settled to 2 % of its peak at the end of its
record (2.3 %); on the schematic line of commit 7825227 it made no error in
136 symbols at tt (`signoff sim signoff/crest_delay.toml lane_2g4 --corner
tt`).
The drawn line's filtered nodes carry 22 to 29 fF of wiring, which slows it
beyond the reach of its bank at ss (438 ps taps at code 0), and the cell's
output pairs still compress by 9 to 16 % at ±250 mV. Every unmet row, and
every part of the specification not built yet, is listed with its reason in
`signoff/pending`, which `.ci/run` prints, and `doc/attempts.rst` keeps the
attempts made on each.

The plots are `doc/channel_loss.png` (loss of the channel model),
`doc/eye_tt.png` (summing node of the transistor lane at tt, from `make eye`),
`doc/training_tt.png` (weights and levels of the logic's training around the
model at tt, from `make training`), both from the run of the table, and
`doc/layout.png` (the drawn delay line, from `make layout-png`).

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
| `make lane` | runs the transistor lane at the typical corner (`signoff sim`) |
| `make test` | runs the tests (`pytest`) |

The table lists the other targets.

| command | what it does |
|---|---|
| `make model` | pulse responses, training by the logic and the model's eye at the typical corner |
| `make training` | the model bench, then `doc/training_tt.png` from the logic's training trace |
| `make bench BENCH=delay CORNER=ss` | one block bench at one corner |
| `make channel` | writes `benches/channel.sp` and `doc/channel_loss.png` from the channel model |
| `make sizing` | prints the gm/ID and all-pass delay tables |
| `make signoff` | `signoff run` on every configuration in `signoff/` |
| `make crossed` | block benches at crossed corners, into `doc/crossed_corners.rst` (outside CI) |
| `make layout` | draws the delay line into `build/layout/delay_line.gds` with gdstk |
| `make layout-png` | the layout, then `doc/layout.png` from it with KLayout |

Continuous integration runs `.ci/run`, which installs what it uses, runs
`make test`, draws the delay line and ends with `signoff run` on each
configuration in `signoff/`: `crest_delay.toml` for the lane and
`delay_line.toml` for the drawn line.

## 4 Repository

The folders are laid out as the table shows.

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | plain ngspice decks, one a block, and the generated channel |
| `model/` | channel, pulses, peak-distortion analysis, LMS, sizing tables, measurements and `lane.py` |
| `rtl/` | the logic in SystemVerilog |
| `tb/` | cocotb bench around the model, Icarus reset test and the training entry |
| `flow/` | OpenROAD configuration and script of the logic |
| `layout/` | the gdstk script of the drawn delay line and its plot |
| `signoff/` | configuration, the copy of the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, rows unmet and plots |
