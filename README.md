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

The table gives the figures of the sign-off run of this revision
(`signoff run signoff/crest_delay.toml`, as `.ci/run` makes it). Every
transistor figure is from the schematic, with junction areas and estimated
wire capacitors, and no figure is from an extracted layout yet. The transistor
lane simulates 190 Gray-coded PRBS7 symbols at 2 GBd and compares the 142
after the settling and latency window. A run that short proves no error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| PRBS7 symbol errors, transistor lane | 99 of 142 | 98 of 142 | 90 of 142 | 0 of at least 127 | schematic |
| worst sub-eye height at the summing node | −15.5 mV | −20.8 mV | −31.4 mV | at least 36 mV (ss, extracted) | schematic |
| worst sub-eye width at the summing node | 0 UI | 0 UI | 0 UI | at least 0.30 UI (ss, extracted) | schematic |
| level-mismatch ratio | 0.840 | 0.841 | 0.826 | at least 0.90 | schematic |
| supply energy per bit | 9.62 pJ | 8.02 pJ | 11.53 pJ | at most 20 pJ (stretch, tt) | schematic |
| model against lane, worst sub-eye height | 195 % | 220 % | 212 % | at most 20 % | model and schematic |
| model eye height at an estimated 1e-6 | −4.1 mV | | | at least 1 mV (tt) | model |
| model eye width at an estimated 1e-6 | −0.19 UI | | | at least 0.01 UI (tt) | model |
| slicer offset after trim, worst of 20 mismatch samples | 0.87 mV | | | at most 10 mV | schematic |
| channel loss at 1 GHz | 9.02 dB | | | 9 dB | model (`make channel`) |

The model's eye at 1e-6 assumes 2 mVrms of noise at the summing node, 0.02 UI
rms of jitter and a trimmed slicer offset of 10 mV, and its rate is an
estimate.

The first lane does not carry data yet. Its weak block is the delay cell, whose
filter pair is steered by the CTLE's boosted edges, so pulses of one and of
three PAM4 units differ by 34 % at tap 4 and the eye at the summing node closes
(`doc/failures.rst`, note 20). The tap-delay rows miss at every corner on the
same edges. Every unmet row, and every part of the specification not built yet,
is listed with its reason in `signoff/pending`, which `.ci/run` prints.

The plots are `doc/channel_loss.png` (loss of the channel model) and
`doc/eye_tt.png` (summing node of the transistor lane at tt, from
`make eye`).

## 3 Use

The project needs `signoff`, the sign-off command installed on the design
machine, as well as ngspice, Python 3.11 and the SKY130 kit under `$PDK_ROOT`.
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
| `make model` | pulse responses, LMS training and the model's eye at the typical corner |
| `make bench BENCH=delay CORNER=ss` | one block bench at one corner |
| `make channel` | writes `benches/channel.sp` and `doc/channel_loss.png` from the channel model |
| `make sizing` | prints the gm/ID and all-pass delay tables |
| `make signoff` | `signoff run` on every configuration in `signoff/` |

Continuous integration runs `.ci/run`, which installs what it uses, runs
`make test` and ends with `signoff run` on each configuration in `signoff/`.

## 4 Repository

The folders are laid out as the table shows.

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block |
| `benches/` | plain ngspice decks, one a block, and the generated channel |
| `model/` | channel, pulses, peak-distortion analysis, LMS, sizing tables, measurements and `lane.py` |
| `signoff/` | configuration, the copy of the locked limits and `pending` |
| `tests/` | pytest, with own inputs in `tests/cases/` |
| `doc/` | design review, design failures and plots |
