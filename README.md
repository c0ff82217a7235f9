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

RESULTS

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
