# ============================================================================
# lane.py    Link model and transistor lane bench
# ============================================================================
# Run by signoff as `python3 model/lane.py model` or `python3 model/lane.py lane`,
# which reads the corner, header and cell netlist from SIGNOFF_* variables.

import argparse
import concurrent.futures
import contextlib
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import kernel, lms, measure, pda, prbs, pulses, spice  # noqa: E402
from model.deck import (BIAS_PINS, FULL_SCALE, LIFT, SLICERS, TAPS, UI, Corner,  # noqa: E402
                        clock_lines, code_pins, netlist, pulse_sources, source_lines,
                        supply_lines)
from model.noise import noise_figures  # noqa: E402
from model.plots import plot_bathtub, plot_eye, plot_training  # noqa: E402
from tb import train as logic  # noqa: E402

# ----------------------------------------------------------------------------
# Lane constants
# ----------------------------------------------------------------------------
SETTLE      = 24          # symbols skipped before comparison
SYMBOLS     = 160         # symbols sent in the lane run
STEP        = 5e-12       # transient print step
MAX_STEP    = 20e-12      # transient time step limit
TAP_DELAY   = pulses.TAP_SPACING  # tap spacing the delay code is trimmed to
WORKERS     = 3           # ngspice runs at once inside one bench run

# Run the transients on KLU with a larger gmin and a looser current tolerance:
# KLU alone stalled at ss with -40 C, and with both it ran the lane and its
# pulses at tt, ss, ff and both crossed corners 2.3 to 3.2 times faster than
# the default solver, the summing node within 0.35 mV (design failures,
# note 84). The noise analysis and operating points keep the default solver.
TRANSIENT_OPTIONS = ".options klu gmin=1e-10 abstol=1e-9"

# ----------------------------------------------------------------------------
# Tap pulses
# ----------------------------------------------------------------------------
PULSE_FIRST   = 3e-9 + 2 * UI * np.ceil(1e-9 / (2 * UI) - 1e-6)  # whole clock periods after the lane's start, 4 ns or more
PULSE_SPACING = 2 * UI * round(9e-9 / (2 * UI))   # whole clock periods, so periodic disturbances cancel
PULSE_BEFORE  = 1e-9      # record before the symbol starts
PULSE_AFTER   = 7e-9      # record after it
PULSE_UNITS   = 3         # symbol of the isolated pulses, in units


def tap_pulse(corner, tap, delay_code, units=PULSE_UNITS, even_edge=None, codes=None):
    """Pulse of one unit at the summing node with tap `tap` at +31, others 0.

    A symbol of +units and one of -units go through the lane one after the
    other; half their difference, divided by the size, cancels the offsets and
    the even-order terms. With even_edge the slicers are clocked as in the
    lane, at that edge relative to the lane's first symbol."""
    weights = [0] * TAPS
    weights[tap] = FULL_SCALE
    codes = codes or {name: 0 for name in SLICERS}
    events = [(PULSE_FIRST, units), (PULSE_FIRST + PULSE_SPACING, -units)]
    stop = PULSE_FIRST + PULSE_SPACING + PULSE_AFTER
    if even_edge is None:
        clocks, name = clock_lines(corner, 0, stop=True), f"pulse{tap}_{units}"
    else:
        clocks, name = clock_lines(corner, even_edge), f"clocked{tap}_{units}"
    deck = netlist(corner, weights, codes, pulse_sources(events), clocks, delay_code,
                   demux=False)
    deck += [TRANSIENT_OPTIONS, f".tran {STEP} {stop} 0 {MAX_STEP}"]
    time, (summing,) = spice.run(corner.folder, name, "\n".join(deck),
                                 ["v(sump)-v(sumn)"], saves=["v(sump)", "v(sumn)"])
    grid = np.arange(-PULSE_BEFORE, PULSE_AFTER, STEP)
    first  = np.interp(PULSE_FIRST + grid, time, summing)
    second = np.interp(PULSE_FIRST + PULSE_SPACING + grid, time, summing)
    volts = (first - second) / (2 * units)
    return pulses.Waveform(volts, STEP, -PULSE_BEFORE)


def pulse_linearity(one_unit, three_unit):
    """Agreement of the one-unit pulse with the three-unit pulse, both per unit.

    One less the largest difference of the two records, relative to the peak
    of the three-unit pulse; 1 for a linear chain."""
    if one_unit.volts.shape != three_unit.volts.shape or one_unit.step != three_unit.step:
        raise ValueError("pulse records of different grids cannot be compared")
    peak = float(np.max(np.abs(three_unit.volts)))
    if peak <= 0:
        raise ValueError("the three-unit pulse is empty")
    return 1 - float(np.max(np.abs(one_unit.volts - three_unit.volts))) / peak


def all_tap_pulses(corner, delay_code):
    """Pulses of the five taps, and tap 4's pulse of one unit for the linearity."""
    runs = [(tap, PULSE_UNITS) for tap in range(TAPS)] + [(TAPS - 1, 1)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda run: tap_pulse(corner, run[0], delay_code, run[1]), runs))
    return results[:TAPS], results[TAPS]


def clocked_tap_pulses(corner, delay_code, even_edge, codes):
    """Pulses of the five taps with the slicers clocked at the lane's edge.

    A clocked slicer loads the summing node more than a stopped one, and the
    lane's summing node lagged the stopped-clock pulses by about 35 ps at tt
    (design failures, note 41). The pulse symbols lie whole clock periods
    after the lane's first symbol, so the edge keeps its place. The slicers
    hold the first training's codes, so that their kickback follows the
    lane's decisions."""
    periods = np.array([PULSE_FIRST - LANE_START, PULSE_SPACING]) / (2 * UI)
    if np.any(np.abs(periods - np.round(periods)) > 1e-6):
        raise ValueError("the pulse symbols must lie whole clock periods from the lane's start")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda tap: tap_pulse(corner, tap, delay_code, even_edge=even_edge,
                                                   codes=codes), range(TAPS)))


# ----------------------------------------------------------------------------
# Delay code
# ----------------------------------------------------------------------------
DELAY_HOLD  = 10          # symbols at each outer level of the trim pattern
DELAY_CODES = 32
TRIM_FIRST  = (8, 16)     # first two probes
TRIM_ROUNDS = 6


def tap_delays(corner, delay_code):
    """Tap-to-tap delays on full -3 to +3 transitions through channel and CTLE."""
    pattern = [-3] * DELAY_HOLD + [3] * DELAY_HOLD + [-3] * DELAY_HOLD
    deck = netlist(corner, [0] * TAPS, {name: 0 for name in SLICERS},
                   source_lines(pattern, 1e-9), [], delay_code, slicers=False)
    stop = 1e-9 + len(pattern) * UI
    deck += [f".tran {STEP} {stop:.4e} 0 {MAX_STEP}"]
    nodes = [("ctp", "ctn")] + [(f"t{k}p", f"t{k}n") for k in range(1, TAPS)]
    time, taps = spice.run(corner.folder, f"delay{delay_code}", "\n".join(deck),
                           [f"v({p})-v({n})" for p, n in nodes],
                           saves=[f"v({node})" for pair in nodes for node in pair])
    start = 1e-9 + (DELAY_HOLD - 2) * UI
    return [measure.edge_delay(time, taps[k], taps[k + 1], start=start) for k in range(TAPS - 1)]


def trim_delay_code(corner):
    """Code whose mean tap delay is nearest 375 ps, as a production trim finds it.

    The delay rises with the code nearly in a straight line, so two probes
    apart give a first guess, and each further round probes the codes at and
    beside the guess, interpolated between the nearest codes measured, until
    two adjacent codes bracket the target."""
    delays = {}

    def measure_codes(codes):
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            means = pool.map(lambda code: float(np.mean(tap_delays(corner, code))), codes)
            delays.update(zip(codes, means))

    # Keep the first probes low: at ss with -40 C code 23 delays the last tap
    # so far that its falling edge pairs with the wrong one, and the bench
    # stopped on the measure's refusal.
    measure_codes(TRIM_FIRST)
    for _ in range(TRIM_ROUNDS):
        codes = sorted(delays)
        rising = np.diff([delays[code] for code in codes])
        if np.any(rising <= 0):
            raise RuntimeError("the tap delay does not rise with the delay code: "
                               + ", ".join(f"{code}: {delays[code] * 1e12:.1f} ps" for code in codes))
        below = [code for code in codes if delays[code] < TAP_DELAY]
        above = [code for code in codes if delays[code] >= TAP_DELAY]
        low  = below[-1] if below else None
        high = above[0] if above else None
        if (low is not None and high == low + 1) or high == 0 or low == DELAY_CODES - 1:
            candidates = [code for code in (low, high) if code is not None]
            return min(candidates, key=lambda code: abs(delays[code] - TAP_DELAY)), delays
        if low is not None and high is not None:
            pair = (low, high)
        elif low is not None:
            pair = (below[-2], low)
        else:
            pair = (high, above[1])
        slope = (delays[pair[1]] - delays[pair[0]]) / (pair[1] - pair[0])
        guess = float(np.clip(pair[0] + (TAP_DELAY - delays[pair[0]]) / slope,
                              0, DELAY_CODES - 1))
        floor = int(np.floor(guess))
        nearby = sorted(range(floor - 1, floor + 3), key=lambda code: abs(code + 0.5 - guess))
        probes = [code for code in nearby
                  if 0 <= code < DELAY_CODES and code not in delays
                  and (low is None or code > low) and (high is None or code < high)]
        measure_codes(probes[:WORKERS])
    raise RuntimeError(f"no two adjacent delay codes bracket {TAP_DELAY * 1e12:.0f} ps after "
                       f"{TRIM_ROUNDS} rounds: measured {sorted(delays)}")


# ----------------------------------------------------------------------------
# Training on the model
# ----------------------------------------------------------------------------
LEVEL_REFERENCE = 45      # L_ref register, DAC codes, where the loop on it starts
MAIN_TARGET     = 25      # main-weight target, one code of dither under the row's 26
MAIN_TAP        = lms.MAIN_TAP   # main tap register, left at its reset value


def train(corner, tap_pulses):
    """Codes found by the logic around the model, and the Python LMS as reference."""
    reference = lms.adapt(tap_pulses, prbs.prbs_symbols(7, 127), LEVEL_REFERENCE, main=MAIN_TAP,
                          main_target=MAIN_TARGET)
    training = logic.train(tap_pulses, LEVEL_REFERENCE, folder=corner.folder / "logic", main=MAIN_TAP,
                           main_target=MAIN_TARGET)
    combined = pulses.combine(tap_pulses, training.weights)
    return training, reference, combined, pda.budget(combined)


def first_training(corner, tap_pulses):
    """Phase and codes the logic finds on the stopped-clock pulses."""
    training = logic.train(tap_pulses, LEVEL_REFERENCE, folder=corner.folder / "logic_unclocked",
                           main=MAIN_TAP, main_target=MAIN_TARGET)
    if not training.link_up:
        print(f"the logic did not bring the link up on the stopped-clock pulses: "
              f"state {training.state}, flags {training.flags}", file=sys.stderr)
    return training


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------
APERTURE_EDGE   = 2e-9    # bench clock edge judged
APERTURE_SPAN   = 400e-12 # search either side of it
APERTURE_STEPS  = 9       # bisection steps, about 1.6 ps
APERTURE_STEP   = 10e-3   # input step either side of zero, volts


def aperture_decision(corner, common_mode, offset, index):
    """Decision of one even slicer when its input steps down `offset` after the edge."""
    change = APERTURE_EDGE + offset
    ramp = 20e-12
    clocks = clock_lines(corner, APERTURE_EDGE)
    deck = [f"* sampling instant, {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            *supply_lines(corner, BIAS_PINS["lift"]),
            f"vinp inps 0 pwl(0 {common_mode + APERTURE_STEP / 2} {change:.5e} {common_mode + APERTURE_STEP / 2} "
            f"{change + ramp:.5e} {common_mode - APERTURE_STEP / 2})",
            f"vinn inns 0 pwl(0 {common_mode - APERTURE_STEP / 2} {change:.5e} {common_mode - APERTURE_STEP / 2} "
            f"{change + ramp:.5e} {common_mode + APERTURE_STEP / 2})",
            "rinp inps sump 300",
            "rinn inns sumn 300",
            *clocks,
            "xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer",
            "xslicer sump sumn cke_slc " + " ".join(code_pins(0)) + " q qb lift vdd vss slicer",
            LIFT,
            "cq q 0 5f",
            "cqb qb 0 5f",
            "cdmx cke_dmx 0 30f",
            f".tran {STEP} {APERTURE_EDGE + 700e-12} 0 {STEP}"]
    time, (q,) = spice.run(corner.folder, f"aperture{index}", "\n".join(deck), ["v(q)"],
                           saves=["v(q)"])
    return q[-1] > corner.vdd / 2


def sampling_delay(corner, common_mode):
    """Bench clock edge to the effective sampling instant (review R10)."""
    early, late = -APERTURE_SPAN, APERTURE_SPAN
    if not aperture_decision(corner, common_mode, late, 0):
        raise RuntimeError("slicer did not see the input before the late step")
    if aperture_decision(corner, common_mode, early, 1):
        raise RuntimeError("slicer saw the input before the early step")
    for step in range(APERTURE_STEPS):
        middle = 0.5 * (early + late)
        if aperture_decision(corner, common_mode, middle, step + 2):
            late = middle
        else:
            early = middle
    return 0.5 * (early + late)


# ----------------------------------------------------------------------------
# Transistor lane
# ----------------------------------------------------------------------------
LANE_START  = 3e-9        # first symbol at the source
RESET_END   = 4e-9        # demux reset released
LANE_TAIL   = 9e-9        # last words out of the demux, one word spare
LANE_STEP   = 5e-12
MAX_LATENCY = 24          # symbols
WORD_PERIOD = 8 * UI      # clk250, four even and four odd symbols a word
WORD_JITTER = 0.05        # largest spacing error of its falls, of a period
# The word register's sky130_fd_sc_hd__dfxtp_1 takes at most 0.88 ns from
# its clock's rise to its output in the kit's ss Liberty tables at 1.60 V,
# -40 and 100 C, for a clock edge up to 0.22 ns and a load up to 11 fF, a
# lower supply than the lane's slowest corner at 1.71 V; clk250 must stay
# high longer than this bound, or its fall reads the previous word.
WORD_CLOCK_TO_Q = 1.0e-9  # s
MODEL_FLOOR = 0.1e-3      # least lane sub-eye the model's error is taken against, volts
HELD        = 8           # symbols the model holds after the last, as the lane's source does


def lane_run(corner, symbols, weights, codes, even_edge, delay_code):
    stop = LANE_START + len(symbols) * UI + LANE_TAIL
    edge = 50e-12 / 0.6
    period = 2 * UI
    # Release reset midway between demux clock edges, so that the divider's
    # first count does not hang on the flip-flops' recovery time.
    release = even_edge % period + UI
    release += period * np.ceil((RESET_END - release) / period)
    deck = netlist(corner, weights, codes, source_lines(symbols, LANE_START),
                   clock_lines(corner, even_edge), delay_code)
    deck += [f"vreset rst 0 pwl(0 {corner.vdd} {release:.4e} {corner.vdd} "
             f"{release + edge:.4e} 0)",
             TRANSIENT_OPTIONS,
             f".tran {LANE_STEP} {stop:.5e} 0 {MAX_STEP}"]
    outputs = [f"v(out{k})" for k in range(28)]
    vectors = ["v(sump)-v(sumn)", "v(clk250)", "i(vsupply)"] + outputs
    saves = ["v(sump)", "v(sumn)", "v(clk250)", "i(vsupply)"] + outputs
    time, columns = spice.run(corner.folder, "lane", "\n".join(deck), vectors, saves=saves)
    return time, columns[0], columns[1], -columns[2], columns[3:]


def received_symbols(corner, time, clock, outputs):
    """Symbols from the demux words, read at the falling clk250 edges.

    Each word holds four even and four odd samples; the even sample k is
    taken 500 ps before the odd sample k."""
    threshold = corner.vdd / 2
    above = clock > threshold
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    # Read from the first word after reset. Words before the first clk250 edge
    # are stale, and the comparison's settling skips them; a later start drops
    # sent symbols that the comparison's latency search cannot reach.
    falling = falling[time[falling] > RESET_END]
    if falling.size < 4:
        raise RuntimeError(f"clk250 fell {falling.size} times after reset")
    # Refuse a word clock that skipped or doubled an edge: the reading would
    # drop or repeat eight symbols, which the latency search then hides.
    spacing = np.diff(time[falling])
    uneven = np.abs(spacing - WORD_PERIOD) > WORD_JITTER * WORD_PERIOD
    if np.any(uneven):
        first = int(np.argmax(uneven))
        raise RuntimeError(f"clk250 falls are not evenly spaced: {spacing[first] * 1e9:.3f} ns "
                           f"after the fall at {time[falling][first] * 1e9:.3f} ns, "
                           f"against {WORD_PERIOD * 1e9:.3f} ns")
    # Refuse a clock whose fall comes before the word register's output: from
    # each rise of clk250 to the next of the falls read here, interpolated.
    edges = measure.crossings(time, clock - threshold)
    rises, falls = edges.rising, edges.falling[-falling.size:]
    before = np.searchsorted(rises, falls) - 1
    paired = before >= 0
    high = falls[paired] - rises[before[paired]]
    if high.size == 0:
        raise RuntimeError("clk250 did not rise before any of its falls after reset")
    if np.any(high < WORD_CLOCK_TO_Q):
        first = int(np.argmax(high < WORD_CLOCK_TO_Q))
        raise RuntimeError(f"clk250 is high for {high[first] * 1e9:.3f} ns from its rise at "
                           f"{rises[before[paired]][first] * 1e9:.3f} ns, shorter than the word "
                           f"register's clock-to-output bound of {WORD_CLOCK_TO_Q * 1e9:.3f} ns: "
                           f"its fall would read the previous word")
    stream = []
    for index in falling:
        word = [outputs[k][index] > threshold for k in range(28)]
        for sample in range(4):
            for low, mid, high in ((0, 1, 2), (4, 5, 6)):
                stream.append((word[4 * low + sample], word[4 * mid + sample],
                               word[4 * high + sample]))
    low, mid, high = (np.array(column, dtype=int) for column in zip(*stream))
    decisions = prbs.levels_from_decisions(low, mid, high)
    return decisions.symbols, decisions.bubble_count


# ----------------------------------------------------------------------------
# Large-signal kernel
# ----------------------------------------------------------------------------
KERNEL_ORDER   = 15       # PRBS of the kernel's record, apart from the lane's PRBS7
KERNEL_SYMBOLS = 224
KERNEL_LEAD    = 8        # last symbols left out, whose pre-cursors were never sent


def kernel_record(corner, training, combined, even_edge, delay_code):
    """Third-order kernel of the chain at the trained codes, on its own PRBS15 record.

    The lane's deck without the demux runs the first symbols of a PRBS15
    with the slicers clocked at the lane's edge, and the kernel takes what
    the record leaves of the superposed pulses at the trained phase."""
    symbols = prbs.prbs_symbols(KERNEL_ORDER, KERNEL_SYMBOLS)
    deck = netlist(corner, training.weights, training.thresholds, source_lines(symbols, LANE_START),
                   clock_lines(corner, even_edge), delay_code, demux=False)
    indices = np.arange(SETTLE, KERNEL_SYMBOLS - KERNEL_LEAD)
    times = LANE_START + training.phase + indices * UI
    deck += [TRANSIENT_OPTIONS, f".tran {STEP} {times[-1] + 4 * STEP:.5e} 0 {MAX_STEP}"]
    time, (summing,) = spice.run(corner.folder, "kernel", "\n".join(deck), ["v(sump)-v(sumn)"],
                                 saves=["v(sump)", "v(sumn)"])
    linear = pulses.samples(combined, symbols, training.phase)[indices]
    return kernel.fit(measure.sample(time, summing, times), linear, indices, symbols)


def lane_figures(corner, training, combined, delay_code, delay, stages):
    phase = training.phase
    even_edge = LANE_START + phase - delay
    print(f"clock_even_edge_ps = {even_edge % (2 * UI) * 1e12:.1f}")

    with stages.stage("kernel"):
        chain = kernel_record(corner, training, combined, even_edge, delay_code)
    print(f"kernel_fit_rms_mv = {chain.fit_rms * 1e3:.2f}")

    symbols = prbs.prbs_symbols(7, SYMBOLS)
    with stages.stage("transient") as cpu:
        time, summing, clock, current, outputs = lane_run(
            corner, symbols, training.weights, training.thresholds, even_edge, delay_code)
    print(f"transient_cpu_per_bit_s = {cpu.seconds / (2 * SYMBOLS):.2f}")

    received, bubbles = received_symbols(corner, time, clock, outputs)
    result = measure.compare_symbols(symbols.astype(int), received.astype(int),
                                     SETTLE, MAX_LATENCY)
    errors = result.errors if result.unique else max(result.errors, 1)
    print(f"prbs_errors = {errors}")
    print(f"symbols_checked = {result.symbols}")
    print(f"latency_symbols = {result.latency}")
    print(f"latency_unique = {int(result.unique)}")
    print(f"bubbles = {bubbles}")

    reference = LANE_START + phase
    scan = measure.scan_eye(time, summing, symbols, reference, UI, SETTLE)
    sampled = measure.eye_at_phase(time, summing, symbols, reference, UI, 0.0, SETTLE)
    print(f"subeye_height_mv = {scan.best.worst_height * 1e3:.2f}")
    print(f"subeye_width_ui = {scan.width:.3f}")
    print(f"subeye_best_phase_ui = {scan.best_phase:.3f}")
    print(f"subeye_sampled_mv = {sampled.worst_height * 1e3:.2f}")
    print(f"level_ratio = {measure.level_ratio(sampled.samples, sampled.symbols):.4f}")

    window = time > LANE_START + SETTLE * UI
    power = corner.vdd * float(np.mean(current[window]))
    print(f"supply_current_ma = {power / corner.vdd * 1e3:.2f}")
    print(f"energy_pj_per_bit = {power / (2 * pulses.BAUD) * 1e12:.2f}")

    held = np.concatenate([symbols, np.full(HELD, symbols[-1])])
    model = pulses.waveform(combined, held)
    predicted = measure.eye_at_phase(model.time, model.volts, symbols, phase, UI, 0.0, SETTLE)
    if not np.array_equal(predicted.indices, sampled.indices):
        raise RuntimeError("model and lane compared different symbol windows")
    if abs(sampled.worst_height) < MODEL_FLOOR:
        raise RuntimeError(f"the lane's worst sub-eye is {sampled.worst_height * 1e3:.3f} mV, "
                           "too near zero to judge the model against it")
    third = chain.apply(held, predicted.indices)
    heights = measure.subeye_heights(predicted.samples + third, predicted.symbols)
    error = abs(heights.min() - sampled.worst_height) / abs(sampled.worst_height)
    print(f"model_linear_subeye_mv = {predicted.worst_height * 1e3:.2f}")
    print(f"kernel_rms_mv = {np.sqrt(np.mean(third ** 2)) * 1e3:.2f}")
    print(f"model_subeye_mv = {heights.min() * 1e3:.2f}")
    print(f"model_error_pct = {error * 100:.2f}")

    # The source holds its last symbol, so the last pre-cursors' symbols were never sent
    fitted = sampled.indices + measure.FIT_PRE < symbols.size
    fit = measure.fit_cursors(sampled.samples[fitted], sampled.indices[fitted], symbols)
    print(f"fit_main_cursor_mv = {fit.main * 1e3:.2f}")
    print(f"model_main_cursor_mv = {combined.at(phase) * 1e3:.2f}")
    print(f"fit_residual_rms_mv = {fit.residual_rms * 1e3:.2f}")
    print(f"fit_residual_peak_mv = {fit.residual_peak * 1e3:.2f}")
    plot_eye(corner, time, summing, reference, LANE_START + SETTLE * UI)


def summing_common_mode(corner, delay_code):
    """Summing-node common mode at the operating point with the pulses' set-up."""
    weights = [0] * TAPS
    weights[MAIN_TAP] = FULL_SCALE
    deck = netlist(corner, weights, {name: 0 for name in SLICERS},
                   pulse_sources([]), clock_lines(corner, 0, stop=True), delay_code,
                   demux=False)
    deck += [".op"]
    _, (level,) = spice.run(corner.folder, "operating", "\n".join(deck),
                            ["(v(sump)+v(sumn))/2"], uniform=False)
    return float(level[0])


# ----------------------------------------------------------------------------
# Bench entry
# ----------------------------------------------------------------------------
def model_figures(training, reference, eye, tap_pulses):
    print(f"main_tap = {MAIN_TAP}")
    for k, weight in enumerate(training.weights):
        print(f"weight_{k} = {weight}")
    for name, code in training.thresholds.items():
        print(f"code_{name} = {code}")
    print(f"level_mv = {training.level * lms.DAC_STEP * 1e3:.2f}")
    print(f"centre_mv = {training.centre * lms.DAC_STEP * 1e3:.2f}")
    print(f"phase_ps = {training.phase * 1e12:.1f}")
    print(f"lms_converged = {int(training.link_up and not training.flags['lms_timeout'])}")
    print(f"main_tap_low = {training.main_tap_range[0]}")
    print(f"main_tap_high = {training.main_tap_range[1]}")
    for k, weight in enumerate(reference.weights):
        print(f"reference_weight_{k} = {weight}")
    print(f"reference_level_mv = {reference.level_mv:.2f}")
    print(f"reference_level_reference_codes = {reference.reference}")
    print(f"main_cursor_mv = {eye.main_mv:.2f}")
    print(f"pda_subeye_mv = {eye.worst_height_mv:.2f}")
    print(f"eye_height_1e6_mv = {eye.eye_height_1e6_mv:.2f}")
    print(f"eye_width_1e6_ui = {eye.eye_width_1e6_ui:.3f}")
    nearby, best = pda.best_near(tap_pulses, training.weights, span=2)
    for k, weight in enumerate(nearby):
        print(f"nearby_weight_{k} = {weight}")
    print(f"nearby_height_1e6_mv = {best.eye_height_1e6_mv:.2f}")
    print(f"training_gap_mv = {best.eye_height_1e6_mv - eye.eye_height_1e6_mv:.2f}")


class Stages:
    """CPU seconds of each stage, this process and its simulators together.

    Each stage announces itself on stderr as it starts, so that a slower
    change is seen in the log before the bench ends."""

    def __init__(self, corner, bench):
        self.label = f"{bench} {corner.name}"

    @contextlib.contextmanager
    def stage(self, name):
        print(f"{self.label}: {name.replace('_', ' ')}", file=sys.stderr, flush=True)
        spent = Spent()
        before = cpu_seconds()
        yield spent
        spent.seconds = cpu_seconds() - before
        print(f"{name}_cpu_s = {spent.seconds:.1f}", flush=True)


class Spent:
    seconds = 0.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "lane"))
    parser.add_argument("--no-noise", action="store_true",
                        help="leave out the noise analysis, which no row of the stretch bench reads")
    options = parser.parse_args()

    corner = Corner.from_environment()
    stages = Stages(corner, options.bench)
    with stages.stage("trim"):
        code, delays = trim_delay_code(corner)
    print(f"delay_code = {code}")
    print(f"tap_delay_mean_ps = {delays[code] * 1e12:.1f}")
    with stages.stage("stopped_pulses"):
        stopped, one_unit = all_tap_pulses(corner, code)
    print(f"pulse_linearity = {pulse_linearity(one_unit, stopped[TAPS - 1]):.4f}")
    with stages.stage("first_training"):
        first = first_training(corner, stopped)
    with stages.stage("aperture"):
        delay = sampling_delay(corner, summing_common_mode(corner, code))
    print(f"first_phase_ps = {first.phase * 1e12:.1f}")
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    with stages.stage("clocked_pulses"):
        tap_pulses = clocked_tap_pulses(corner, code, LANE_START + first.phase - delay,
                                        first.thresholds)
    with stages.stage("training"):
        training, reference, combined, eye = train(corner, tap_pulses)
    if not training.link_up:
        print(f"the logic did not bring the link up: state {training.state}, flags {training.flags}",
              file=sys.stderr)
    model_figures(training, reference, eye, tap_pulses)
    plot_training(corner, training)
    plot_bathtub(corner, combined, eye)
    # The model bench leaves the noise to the lane bench, whose figure the
    # noise rows read at every corner.
    if options.bench == "lane" and not options.no_noise:
        with stages.stage("noise"):
            noise_figures(corner, training, code)
    if options.bench == "lane":
        lane_figures(corner, training, combined, code, delay, stages)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, logic.simulate.SimulationError, RuntimeError, ValueError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        sys.exit(1)
