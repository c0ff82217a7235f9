# ============================================================================
# cases.py    Self-checking cases of the logic bench
# ============================================================================
import json
import os
import pathlib

import cocotb
import numpy as np

from model import lms as reference, pda, prbs, pulses
from model.pulses import UI
from tb import loop as bench, taps
from tb.front_end import DAC_STEP, FrontEnd, demux_word, symbol_errors

LEVEL_REFERENCE = 55           # codes, 110 mV outer level
SIGMA_OFFSET    = 8e-3         # V, slicer offset before trim
PATH_OFFSET     = 15e-3        # V at the line input, reaching the summing node through sum(w)/31
SEED            = 7
RUN_CYCLES      = 2048         # cycles judged after the link is up
TRAIN_LIMIT     = 40000
ZERO_FORCE      = 1.5          # weight codes of the tap's own gain at its cursor
LANE_REFERENCE  = 45           # codes, L_ref of the lane's training
LANE_TARGET     = 25           # codes, main-weight target of the lane's training
LOST_PULSES     = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "summing_load_ss.npz"
ROUND_CYCLES    = 10240        # cycles at each phase, as the lane's training runs
ROUNDS          = 3
SAMPLE_CYCLES   = 256          # cycles between two samples of the weights in a round

BENCH = {
    bench.LEVEL_REFERENCE: LEVEL_REFERENCE,
    bench.BIAS_CYCLES:     64,
    bench.ADAPT_MINIMUM:   8192,     # two blocks of the hand-over mean
    bench.ADAPT_LIMIT:     TRAIN_LIMIT,
    bench.CHECK_LIMIT:     8192,
}

RUN   = bench.STATES.index("run")
HALT  = bench.STATES.index("halt")
ADAPT = bench.STATES.index("adapt")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
class Checks:
    """Checks of one case, appended to the results file as JSON lines."""

    def __init__(self, dut, case, title):
        self.dut   = dut
        self.case  = case
        self.path  = os.environ.get("LOGIC_RESULTS")
        self.write({"event": "start", "title": title})

    def write(self, record):
        record = {"case": self.case, **record}
        if self.path:
            with open(self.path, "a") as handle:
                handle.write(json.dumps(record) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.dut._log.info(f"case {self.case}: {'pass' if passed else 'FAIL'} {name} {detail}")
        self.write({"event": "check", "name": name, "passed": passed, "detail": str(detail)})

    def note(self, text):
        self.dut._log.info(f"case {self.case}: {text}")
        self.write({"event": "note", "text": text})

    def finish(self):
        self.write({"event": "finish"})


# ----------------------------------------------------------------------------
# Bring-up helpers
# ----------------------------------------------------------------------------
def stopped(probe):
    return probe.state in (RUN, HALT)


async def start(lane, settings, control=bench.AUTO_START):
    """Reset, hold the sequencer idle while the registers are written, then restart it.

    A time-out is loaded as its state begins, so the registers are written
    before the sequence runs."""
    await lane.reset()
    await lane.write(bench.CONTROL, control & ~bench.AUTO_START)
    await lane.configure(settings)
    await lane.write(bench.CONTROL, control | bench.RESTART)


async def bring_up(lane, settings, control=bench.AUTO_START, limit=TRAIN_LIMIT + 12000):
    await start(lane, settings, control)
    return await lane.run(limit, until=stopped)


async def judge_run(lane, checks, label):
    """Runs the link for RUN_CYCLES and checks the checker's and the bench's counts."""
    before_words  = await lane.read(bench.CHECKED_WORDS)
    before_errors = await lane.read(bench.ERROR_WORDS)
    held_weights  = lane.probe.weights
    held_codes    = lane.probe.codes
    lane.record, lane.history = True, []
    await lane.run(RUN_CYCLES)
    lane.record = False
    checks.check(f"{label} weights and codes held in run",
                 lane.probe.weights == held_weights and lane.probe.codes == held_codes,
                 f"{held_weights} then {lane.probe.weights}")
    words  = await lane.read(bench.CHECKED_WORDS) - before_words
    errors = await lane.read(bench.ERROR_WORDS) - before_errors
    sent   = lane.front_end.levels
    wrong  = sum(symbol_errors(index, bits, sent) for index, bits in lane.history)
    checks.check(f"{label} checker error-free", errors == 0 and words >= RUN_CYCLES // 2 - 8,
                 f"{errors} error words in {words}")
    checks.check(f"{label} symbols correct at the slicers", wrong == 0,
                 f"{wrong} of {16 * len(lane.history)} symbols wrong")
    checks.check(f"{label} link stays up", lane.probe.link_up and lane.probe.prbs_lock,
                 f"state {lane.probe.state_name}")


def stored_pulses(path):
    """Tap pulses of a file in tests/cases, and the file's other fields."""
    stored = np.load(path)
    return [pulses.Waveform(volts, float(stored["step"]), float(stored["start"]))
            for volts in stored["volts"]], stored


def residual_cursors(tap_pulses, weights, phase, main):
    """Combined pulse at each side tap's cursor against that tap's own gain."""
    combined = pulses.combine(tap_pulses, weights)
    rows = []
    for tap, cursor in reference.CURSOR_MAPS[main].items():
        residual = combined.at(phase + cursor * UI)
        gain     = abs(tap_pulses[tap].at(phase + cursor * UI)) / 31
        rows.append((tap, cursor, float(residual), float(gain)))
    return rows


async def check_training(lane, checks, label, tap_pulses, centre_expected=0.0):
    probe = lane.probe
    checks.check(f"{label} reaches run", probe.state == RUN and probe.link_up,
                 f"state {probe.state_name} after {lane.cycles} cycles")
    checks.check(f"{label} no flag", not (probe.cal_fail or probe.trim_timeout
                                          or probe.lms_timeout or probe.check_timeout))
    weights = probe.weights
    high, low = await lane.levels()
    level  = 0.5 * (high - low)
    centre = 0.5 * (high + low)
    checks.note(f"{label} weights {weights}, L+ {high:.2f}, L- {low:.2f}, codes {probe.codes}")
    checks.check(f"{label} level at reference", abs(level - LEVEL_REFERENCE) <= reference.LEVEL_TOLERANCE + 1,
                 f"L {level:.2f} codes against {LEVEL_REFERENCE}")
    checks.check(f"{label} centre", abs(DAC_STEP * centre - centre_expected) <= 4e-3,
                 f"c {1e3 * DAC_STEP * centre:.2f} mV against {1e3 * centre_expected:.2f} mV")
    main = lane.front_end.main
    checks.check(f"{label} main weight in range", 0 < weights[main] < 31, f"tap {main} at {weights[main]}")
    for tap, cursor, residual, gain in residual_cursors(tap_pulses, weights, lane.front_end.phase, main):
        checks.check(f"{label} tap {tap} forces cursor {cursor:+d}", abs(residual) <= ZERO_FORCE * gain,
                     f"{1e3 * residual:.2f} mV, tap gain {1e3 * gain:.2f} mV a code")
    return weights


# ----------------------------------------------------------------------------
# (a) 9 dB channel trains, PRBS7 and PRBS15; (f) main tap range
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_a_trains(dut):
    checks = Checks(dut, "a", "9 dB channel trains and the checker counts error-free words")
    tap_pulses = taps.nine_db()
    lane = bench.Loop(dut)
    for order, control in ((7, bench.AUTO_START), (15, bench.AUTO_START | bench.LONG_SEQUENCE)):
        label = f"PRBS{order}"
        period = 127 if order == 7 else 32767
        lane.front_end = FrontEnd(tap_pulses, prbs.prbs_symbols(order, period))
        lane.cycles = 0
        await bring_up(lane, BENCH, control)
        await check_training(lane, checks, label, tap_pulses)
        await judge_run(lane, checks, label)
        if order == 7:
            await main_tap_range(lane, dut)
    checks.finish()


async def main_tap_range(lane, dut):
    checks = Checks(dut, "f", "main tap range over the last window")
    window = await lane.read(bench.WINDOW)
    await lane.run(window)
    seen = []
    for _ in range(window):
        probe = await lane.tick()
        seen.append(probe.weights[lane.front_end.main])
    low, high = await lane.main_range()
    checks.note(f"main tap range over the last window {low} to {high} (register), "
                f"{min(seen)} to {max(seen)} (outputs)")
    checks.check("main tap range register within 2 codes", high - low <= 2, f"{low} to {high}")
    checks.check("main tap outputs within 2 codes", max(seen) - min(seen) <= 2,
                 f"{min(seen)} to {max(seen)}")
    checks.check("register agrees with the outputs", low <= min(seen) and max(seen) <= high + 1
                 and low >= min(seen) - 1, f"{low} to {high} against {min(seen)} to {max(seen)}")
    checks.finish()


# ----------------------------------------------------------------------------
# (b) slicer offset beyond the DAC's range sets cal_fail
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_b_cal_fail(dut):
    checks = Checks(dut, "b", "slicer offset beyond the DAC's range sets cal_fail")
    tap_pulses = taps.nine_db()
    symbols = prbs.prbs_symbols(7, 127)
    lane = bench.Loop(dut)
    trials = (
        ("offset beyond range",          2, 300e-3, True),
        ("offset leaving no room for L", 3, -200e-3, True),
        ("offset within range",          3, 100e-3, False),
    )
    for label, slicer, offset, fails in trials:
        offsets = np.zeros(7)
        offsets[slicer] = offset
        lane.front_end = FrontEnd(tap_pulses, symbols, slicer_offsets=offsets)
        await start(lane, BENCH)
        await lane.run(4000, until=lambda p: p.state in (HALT, ADAPT))
        probe = lane.probe
        trims = [await lane.read(bench.TRIM_BASE + s, 32) for s in range(7)]
        if fails:
            checks.check(f"{label}: cal_fail set", probe.cal_fail == 1, f"trims {trims}")
            checks.check(f"{label}: sequencer halts", probe.state == HALT, probe.state_name)
            await lane.run(200)
            checks.check(f"{label}: taps stay at 0", lane.probe.weights == (0,) * 5, lane.probe.weights)
            checks.check(f"{label}: no other flag", not (probe.lms_timeout or probe.trim_timeout
                                                        or probe.check_timeout))
        else:
            checks.check(f"{label}: cal_fail clear", probe.cal_fail == 0, f"trims {trims}")
            checks.check(f"{label}: adaptation starts", probe.state == ADAPT,
                         probe.state_name)
            residual = [trims[s] * DAC_STEP - offsets[s] for s in range(7)]
            worst = max(abs(r) for r in residual)
            checks.check(f"{label}: trims within one step", worst <= DAC_STEP + 1e-9,
                         f"worst residual {1e3 * worst:.2f} mV")
    checks.finish()


# ----------------------------------------------------------------------------
# (c) channel beyond reach times out
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_c_lms_timeout(dut):
    checks = Checks(dut, "c", "channel beyond reach sets lms_timeout and stops")
    limit = 12000
    lane = bench.Loop(dut, FrontEnd(taps.beyond_reach(), prbs.prbs_symbols(7, 127)))
    settings = dict(BENCH)
    settings[bench.ADAPT_LIMIT] = limit
    cycles = await bring_up(lane, settings, limit=limit + 2000)
    probe = lane.probe
    checks.check("lms_timeout set", probe.lms_timeout == 1, f"after {cycles} cycles")
    checks.check("sequencer halts", probe.state == HALT, probe.state_name)
    checks.check("no other flag", not (probe.cal_fail or probe.trim_timeout or probe.check_timeout))
    checks.check("link not up", probe.link_up == 0)
    await lane.run(16)
    frozen = lane.probe.weights
    codes  = lane.probe.codes
    await lane.run(500)
    checks.check("weights held after the halt", lane.probe.weights == frozen,
                 f"{frozen} then {lane.probe.weights}")
    checks.check("codes held after the halt", lane.probe.codes == codes)
    read_weights = tuple([await lane.read(bench.WEIGHT_BASE + t, 32) for t in range(5)])
    read_codes   = tuple([await lane.read(bench.CODE_BASE + s, 32) for s in range(7)])
    checks.check("weights and codes read back", read_weights == frozen and read_codes == codes,
                 f"weights {read_weights}, codes {read_codes}")
    checks.check("still halted", lane.probe.state == HALT and lane.probe.lms_timeout == 1)
    checks.finish()


# ----------------------------------------------------------------------------
# (d) a constant input never locks the checker
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_d_constant(dut):
    checks = Checks(dut, "d", "constant input never locks the checker")
    lane = bench.Loop(dut)
    await lane.reset()
    await lane.write(bench.CONTROL, 0)
    for control in (0, bench.LONG_SEQUENCE):
        await lane.write(bench.CONTROL, control)
        name = "PRBS15" if control else "PRBS7"
        for level in range(4):
            lane.source = lambda cycle, level=level: demux_word([level] * 4, [level] * 4)
            locked = 0
            for _ in range(600):
                probe = await lane.tick()
                locked |= probe.prbs_lock
            clean = await lane.read(bench.STATUS) >> 8 & 1
            checks.check(f"{name} constant level {level} never locks", locked == 0 and clean == 0)

    # The same checker locks on a real stream and counts a planted error
    await lane.write(bench.CONTROL, 0)
    levels = prbs.symbols_to_levels(prbs.prbs_symbols(7, 127).astype(int))

    def stream(cycle, wrong=None):
        index = (8 * cycle + np.arange(8)) % levels.size
        symbol = levels[index].copy()
        if wrong is not None and cycle == wrong:
            symbol[3] = (symbol[3] + 1) % 4
        return demux_word(symbol[0::2], symbol[1::2])

    lane.source = stream
    cycles = await lane.run(400, until=lambda p: p.prbs_lock)
    checks.check("PRBS7 stream locks", lane.probe.prbs_lock == 1, f"after {cycles} cycles")
    errors = await lane.read(bench.ERROR_WORDS)
    await lane.run(200)
    errors_after = await lane.read(bench.ERROR_WORDS)
    checks.check("no error words on a clean stream", errors_after == errors, f"{errors_after - errors}")
    planted = lane.cycles + 4
    lane.source = lambda cycle: stream(cycle, planted)
    await lane.run(40)
    counted = await lane.read(bench.ERROR_WORDS) - errors_after
    bits = await lane.read(bench.ERROR_BITS)
    checks.check("one wrong symbol counted", 1 <= counted <= 2 and bits >= 1,
                 f"{counted} error words, {bits} error bits")
    checks.check("lock held over one error", lane.probe.prbs_lock == 1)

    # A locked checker whose input falls to a steady -3 sees all-zero words,
    # which satisfy the recurrence; each must count as an error word.
    before = await lane.read(bench.ERROR_WORDS)
    lane.source = lambda cycle: demux_word([0] * 4, [0] * 4)
    clean = 0
    for _ in range(100):
        probe = await lane.tick()
        clean |= (await lane.read(bench.STATUS)) >> 8 & 1 if probe.prbs_lock else 0
    counted = await lane.read(bench.ERROR_WORDS) - before
    checks.check("stuck input after lock counted as errors", counted >= 3, f"{counted} error words")
    checks.check("stuck input drops lock", lane.probe.prbs_lock == 0 and clean == 0)
    lane.source = None
    checks.finish()


# ----------------------------------------------------------------------------
# (e) path offset and slicer offsets
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_e_offsets(dut):
    checks = Checks(dut, "e", "path offset and slicer offsets still train")
    tap_pulses = taps.nine_db()
    offsets = np.random.default_rng(SEED).normal(0.0, SIGMA_OFFSET, 7)
    checks.note("slicer offsets (mV) " + " ".join(f"{1e3 * v:.2f}" for v in offsets))
    front_end = FrontEnd(tap_pulses, prbs.prbs_symbols(7, 127), slicer_offsets=offsets,
                         path_offset=PATH_OFFSET, noise=1e-3, seed=SEED)
    lane = bench.Loop(dut, front_end)
    await bring_up(lane, BENCH)
    trims = [await lane.read(bench.TRIM_BASE + s, 32) for s in range(7)]
    residual = [trims[s] * DAC_STEP - offsets[s] for s in range(7)]
    worst = max(abs(r) for r in residual)
    checks.check("trim residual within 5 mV", worst <= 5e-3, f"worst {1e3 * worst:.2f} mV")
    summing = PATH_OFFSET * sum(lane.probe.weights) / 31
    await check_training(lane, checks, "offsets", tap_pulses, centre_expected=summing)
    await judge_run(lane, checks, "offsets")
    checks.finish()


# ----------------------------------------------------------------------------
# (g) known symbols through rx_word, and the generator against the model
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_g_words(dut):
    checks = Checks(dut, "g", "known symbols give the expected words")
    random = np.random.default_rng(SEED)
    cycles = 64
    decisions = random.integers(0, 2, size=(cycles, 3, 8))
    thermometer = random.random((cycles, 8)) < 0.8
    levels = random.integers(0, 4, size=(cycles, 8))
    for bit in range(3):
        decisions[:, bit, :] = np.where(thermometer, levels > bit, decisions[:, bit, :])
    expected_levels = decisions.sum(axis=1)
    lane = bench.Loop(dut)
    await lane.reset()
    await lane.write(bench.CONTROL, 0)

    def source(cycle):
        index = cycle - first
        if not 0 <= index < cycles:
            return 0
        d = decisions[index]
        bits = np.zeros((7, 4), dtype=bool)
        for bit in range(3):
            bits[bit]     = d[bit, 0::2]
            bits[4 + bit] = d[bit, 1::2]
        return int(bits.ravel() @ (2.0 ** np.arange(28)))

    first = lane.cycles + 2
    lane.source, lane.record, lane.words = source, True, []
    valid_cycles = []
    for _ in range(cycles + 8):
        probe = await lane.tick()
        if probe.word_valid:
            valid_cycles.append(lane.cycles)
    lane.record, lane.source = False, None

    stream = prbs.levels_to_bits(expected_levels.ravel())
    expected = [int("".join(map(str, stream[32 * j:32 * j + 32])), 2) for j in range(len(stream) // 32)]
    best = None
    for start in range(len(lane.words)):
        got = lane.words[start:start + cycles // 2]
        if len(got) >= cycles // 2 - 1 and got == expected[:len(got)]:
            best = start
            break
    checks.check("words equal the Gray bits of the levels sent", best is not None,
                 f"{len(lane.words)} words captured, first match at word {best}")
    bubbles = int((~thermometer).sum())
    model_levels = prbs.levels_from_decisions(decisions[:, 0, :].ravel(), decisions[:, 1, :].ravel(),
                                              decisions[:, 2, :].ravel()).levels
    checks.check("bubbles decoded as the model decodes them", np.array_equal(model_levels, expected_levels.ravel()),
                 f"{bubbles} symbols with random decisions")
    spacing = np.diff(valid_cycles)
    checks.check("word_valid on every second cycle", spacing.size > 0 and np.all(spacing == 2))

    for order, control in ((7, bench.LOOPBACK), (15, bench.LOOPBACK | bench.LONG_SEQUENCE)):
        await lane.reset()
        await lane.write(bench.CONTROL, control)
        await lane.run(100)
        words = []
        for _ in range(6):
            words.append(await lane.read(bench.PATTERN))
            await lane.tick()
        reference_bits = prbs.prbs_bits(order, 2 * (2 ** order - 1) + 64 * 8)
        text = "".join(map(str, reference_bits))
        found = "".join(f"{w:032b}" for w in words)
        checks.check(f"PRBS{order} generator equals the model", found in text,
                     f"words {' '.join(f'{w:08x}' for w in words)}")
        checks.check(f"PRBS{order} checker locks on the generator", lane.probe.prbs_lock == 1)
    checks.finish()


# ----------------------------------------------------------------------------
# (h) main tap on tap 2
# ----------------------------------------------------------------------------
@cocotb.test()
async def case_h_main_tap(dut):
    checks = Checks(dut, "h", "main tap on tap 2 trains with its own cursor map")
    tap_pulses = taps.nine_db()
    lane = bench.Loop(dut, FrontEnd(tap_pulses, prbs.prbs_symbols(7, 127), main=2))
    await lane.reset()
    checks.check("main tap at reset is tap 1", await lane.read(bench.MAIN_TAP) == 1)
    for value in (0, 3, 7):
        await lane.write(bench.MAIN_TAP, value)
        checks.check(f"write of {value} ignored", await lane.read(bench.MAIN_TAP) == 1)
    await bring_up(lane, {**BENCH, bench.MAIN_TAP: 2})
    checks.check("main tap reads 2", await lane.read(bench.MAIN_TAP) == 2)
    await check_training(lane, checks, "tap 2", tap_pulses)
    await judge_run(lane, checks, "tap 2")
    checks.finish()


# ----------------------------------------------------------------------------
# (i) pulses on which the link was lost at ss
# ----------------------------------------------------------------------------
# The clocked ss pulses with a 0.62 kohm summing load (design failures, note
# 67), trained as the lane trains: rounds at one phase each, the phase moved
# between rounds to the centre of the open eye on the mean weights of the
# round's last block, as the hand-over takes them.
@cocotb.test()
async def case_i_lost_link(dut):
    checks = Checks(dut, "i", "ss pulses that once lost the link come up or flag")
    tap_pulses, _ = stored_pulses(LOST_PULSES)
    front_end = FrontEnd(tap_pulses, prbs.prbs_symbols(7, 127))
    lane = bench.Loop(dut, front_end)
    limit = ROUNDS * ROUND_CYCLES + 4 * 4096
    settings = {**BENCH, bench.LEVEL_REFERENCE: LANE_REFERENCE | LANE_TARGET << bench.TARGET_SHIFT,
                bench.ADAPT_MINIMUM: ROUNDS * ROUND_CYCLES, bench.ADAPT_LIMIT: limit}
    await start(lane, settings)
    await lane.run(4000, until=lambda p: p.state >= ADAPT)
    for _ in range(ROUNDS):
        weights = []
        for _ in range(ROUND_CYCLES // SAMPLE_CYCLES):
            await lane.run(SAMPLE_CYCLES, until=stopped)
            weights.append(lane.probe.weights)
            if stopped(lane.probe):
                break
        if stopped(lane.probe):
            break
        recent = weights[-(bench.HAND_OVER_CYCLES // SAMPLE_CYCLES):]
        front_end.set_phase(reference.phase_centre(tap_pulses, recent))
    cycles = await lane.run(limit + BENCH[bench.CHECK_LIMIT], until=stopped)
    probe = lane.probe
    flagged = probe.lms_timeout or probe.check_timeout
    eye = pda.budget(pulses.combine(tap_pulses, probe.weights))
    checks.note(f"state {probe.state_name}, weights {probe.weights}, phase "
                f"{1e12 * front_end.phase:.1f} ps, sub-eye {eye.worst_height_mv:.2f} mV")
    checks.check("link up, or halted on its flag", (probe.state == RUN and probe.link_up)
                 or (probe.state == HALT and flagged), f"state {probe.state_name}")
    checks.check("stopped within the time-outs", stopped(probe), f"{cycles} cycles after the rounds")
    if probe.state == RUN:
        await judge_run(lane, checks, "ss load")
    checks.finish()


# ----------------------------------------------------------------------------
# (j) main-weight target
# ----------------------------------------------------------------------------
# On the 9 dB pulses L_ref 55 trains the main weight to 25, so a target of 20
# must take the reference down by about a fifth.
MAIN_TARGET = 20               # codes


@cocotb.test()
async def case_j_main_target(dut):
    checks = Checks(dut, "j", "a main-weight target moves the level reference")
    tap_pulses = taps.nine_db()
    lane = bench.Loop(dut, FrontEnd(tap_pulses, prbs.prbs_symbols(7, 127)))
    await lane.reset()
    await bring_up(lane, {**BENCH, bench.LEVEL_REFERENCE: LEVEL_REFERENCE | MAIN_TARGET << bench.TARGET_SHIFT})
    checks.check("register reads the reference alone", await lane.read(bench.LEVEL_REFERENCE)
                 == LEVEL_REFERENCE)
    probe = lane.probe
    checks.check("target reaches run", probe.state == RUN and probe.link_up,
                 f"state {probe.state_name} after {lane.cycles} cycles")
    checks.check("target no flag", not (probe.cal_fail or probe.trim_timeout
                                        or probe.lms_timeout or probe.check_timeout))
    low, high = await lane.main_range()
    checks.check("main weight at its target", MAIN_TARGET - 1 <= low <= high <= MAIN_TARGET + 1,
                 f"main weight {low} to {high} against {MAIN_TARGET}")
    level_high, level_low = await lane.levels()
    level = 0.5 * (level_high - level_low)
    checks.check("level moved down from the register's reference", level < LEVEL_REFERENCE - 4,
                 f"L {level:.2f} codes against {LEVEL_REFERENCE}")
    await judge_run(lane, checks, "target")
    checks.finish()


# ----------------------------------------------------------------------------
# (k) main weight at its target before the hand-over
# ----------------------------------------------------------------------------
# The clocked pulses of ss at -40 C and 1.71 V, trained from the registers'
# reset values with the lane's reference and target. At ADAPT_MINIMUM's 8192
# cycles the main weight there still climbs, and the adaptation must go on
# until a whole block of the hand-over mean holds it at its target.
COLD_PULSES = pathlib.Path(__file__).resolve().parents[1] / "tests" / "cases" / "cold_ss.npz"


@cocotb.test()
async def case_k_main_settled(dut):
    checks = Checks(dut, "k", "adaptation ends with the main weight at its target")
    tap_pulses, stored = stored_pulses(COLD_PULSES)
    lane = bench.Loop(dut, FrontEnd(tap_pulses, prbs.prbs_symbols(7, 127), phase=float(stored["phase"])))
    await bring_up(lane, {bench.LEVEL_REFERENCE: LANE_REFERENCE | LANE_TARGET << bench.TARGET_SHIFT,
                          bench.BIAS_CYCLES:     64})
    probe = lane.probe
    checks.note(f"cold weights {probe.weights}, run after {lane.cycles} cycles")
    checks.check("cold reaches run", probe.state == RUN and probe.link_up,
                 f"state {probe.state_name} after {lane.cycles} cycles")
    checks.check("cold no flag", not (probe.cal_fail or probe.trim_timeout
                                      or probe.lms_timeout or probe.check_timeout))
    main = lane.front_end.main
    checks.check("main weight handed over at its target", abs(probe.weights[main] - LANE_TARGET) <= 1,
                 f"tap {main} at {probe.weights[main]} against {LANE_TARGET}, weights {probe.weights}")
    await judge_run(lane, checks, "cold")
    checks.finish()
