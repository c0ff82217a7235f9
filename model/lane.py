# ============================================================================
# lane.py    Link model and transistor lane bench
# ============================================================================
# Run by signoff as `python3 model/lane.py model` or `python3 model/lane.py lane`,
# which reads the corner, header and cell netlist from SIGNOFF_* variables.

import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, lms, measure, pda, prbs, pulses, spice  # noqa: E402
from tb import train as logic  # noqa: E402

# ----------------------------------------------------------------------------
# Lane constants
# ----------------------------------------------------------------------------
UI          = pulses.UI
TAPS        = 5
FULL_SCALE  = 31
SETTLE      = 24          # symbols skipped before comparison
SYMBOLS     = 160         # symbols sent in the lane run
STEP        = 5e-12       # transient print step
MAX_STEP    = 20e-12      # transient time step limit
REFERENCE   = 20e-6       # bench reference current into the bias block
TAP_DELAY   = pulses.TAP_SPACING  # tap spacing the delay code is trimmed to
WORKERS     = 3           # ngspice runs at once inside one bench run

# Every deck keeps ngspice's default solver. Under KLU the trim transients
# stalled at ss with -40 C and at ff with 105 C and 1.71 V, with steps near
# 0.18 ps (note 72).

# Bias outputs of `bias` by block, and each block's bias pins in port order
BIAS_PINS = {
    "ctle":       ["ir0", "gm0"],
    "delay_line": ["ir1", "gm1"],
    "tap":        ["gm2", "gm3", "gm4", "gm5", "gm6"],
    "slicer":     ["gm7", "gm8", "gm9", "gm10", "gm11", "ir2", "ir3"],
}

# Slicer order on the demux inputs: even low, middle, high, error, odd low, middle, high
SLICERS = ["even_low", "even_mid", "even_high", "even_error",
           "odd_low", "odd_mid", "odd_high"]


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self, name, vdd, temp, folder, header, netlist):
        self.name    = name
        self.vdd     = vdd
        self.temp    = temp
        self.folder  = pathlib.Path(folder)
        self.header  = header
        self.netlist = netlist

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lane.py runs under signoff; missing {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ.get("SIGNOFF_TEMP", "25")), os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def line_view(self):
        """How the cell netlist gives the delay line, for plot titles."""
        text = pathlib.Path(self.netlist).read_text(errors="replace")
        return "line extracted" if "delay_line, extracted" in text else "schematic"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def bits(value, width):
    """Rail names for an unsigned value, most significant bit first."""
    return ["vdd" if (value >> k) & 1 else "vss" for k in reversed(range(width))]


def weight_pins(weight):
    """Sign and 5-bit magnitude of a tap weight, sign first (1 = negative)."""
    if not -FULL_SCALE <= weight <= FULL_SCALE:
        raise ValueError(f"tap weight {weight} is outside -31..31")
    sign = "vdd" if weight < 0 else "vss"
    return [sign] + bits(abs(weight), 5)


def code_pins(code):
    """8-bit two's complement slicer code, most significant bit first."""
    code = int(np.clip(code, -128, 127))
    return bits(code & 0xFF, 8)


BIAS_OUTPUTS = [f"gm{k}" for k in range(12)] + [f"ir{k}" for k in range(8)]


def supply_lines(corner, used):
    """Supply, bench reference current and the bias block; spare outputs loaded."""
    lines = ["* supply and reference",
             f"vsupply vdd 0 {corner.vdd}",
             "vground vss 0 0",
             f"iref vdd iref {REFERENCE}",
             "xbias iref " + " ".join(BIAS_OUTPUTS) + " vdd vss bias"]
    spare = [pin for pin in BIAS_OUTPUTS if pin not in used]
    return lines + [f"rspare{k} {pin} vss 10k" for k, pin in enumerate(spare)]


def netlist(corner, weights, codes, stimulus, clocks, delay_code, demux=True):
    """The whole lane from the photoreceiver source to the demux outputs."""
    lines = [
        f"* crest-delay lane, {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches' / 'channel.sp'}",
        "",
    ]
    lines += supply_lines(corner, [pin for pins in BIAS_PINS.values() for pin in pins])

    lines += ["", "* photoreceiver and channel"]
    lines += stimulus
    lines += ["xchannel srcp srcn padp padn channel",
              "",
              "* pads, termination and CTLE",
              "xpadp padp corep vdd vss pad_esd",
              "xpadn padn coren vdd vss pad_esd",
              "xterm corep coren vcm vdd vss term",
              "cwirecp corep 0 10f",
              "cwirecn coren 0 10f",
              "xctle corep coren ctp ctn " + " ".join(BIAS_PINS["ctle"]) + " vdd vss ctle",
              "cwirectp ctp 0 15f",
              "cwirectn ctn 0 15f",
              "",
              "* delay line and taps",
              "xline ctp ctn t1p t1n t2p t2n t3p t3n t4p t4n "
              + " ".join(bits(delay_code, 5)) + " "
              + " ".join(BIAS_PINS["delay_line"]) + " vdd vss delay_line"]
    taps = [("ctp", "ctn")] + [(f"t{k}p", f"t{k}n") for k in range(1, TAPS)]
    for k, (inp, inn) in enumerate(taps):
        lines.append(f"xtap{k} {inp} {inn} sump sumn " + " ".join(weight_pins(weights[k]))
                     + f" {BIAS_PINS['tap'][k]} vdd vss tap_gm")
    lines += ["xsummer sump sumn vdd vss summer",
              "cwiresp sump 0 30f",
              "cwiresn sumn 0 30f",
              "",
              "* clocks, slicers and demux"]
    lines += clocks
    lines.append("xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer")
    for k, name in enumerate(SLICERS):
        clock = "cke_slc" if name.startswith("even") else "cko_slc"
        lines.append(f"xslicer{k} sump sumn {clock} " + " ".join(code_pins(codes[name]))
                     + f" q{k} qb{k} {BIAS_PINS['slicer'][k]} vdd vss slicer")
    if demux:
        lines.append("xdemux " + " ".join(f"q{k}" for k in range(7)) + " cke_dmx rst "
                     + " ".join(f"out{k}" for k in range(28)) + " clk250 vdd vss demux")
    else:
        lines += [f"cload{k} q{k} 0 5f" for k in range(7)]
        lines.append("cloaddmx cke_dmx 0 30f")
    lines += [f"cloadb{k} qb{k} 0 2f" for k in range(7)]
    return lines


# ----------------------------------------------------------------------------
# Bench sources
# ----------------------------------------------------------------------------
def photoreceiver_lines(points, common_mode=channel.COMMON_MODE):
    """Differential PWL pair of the photoreceiver from (time, volts) points."""
    lines = []
    for node, sign in (("srcp", 1), ("srcn", -1)):
        pairs = [f"{t * 1e12:.3f}p {common_mode + sign * v / 2:.6f}" for t, v in points]
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        lines.append(f"v{node} {node} 0 pwl(")
        lines += [f"+ {row}" for row in rows]
        lines.append("+ )")
    return lines


def source_lines(symbols, start, common_mode=channel.COMMON_MODE):
    """Photoreceiver Thevenin sources, idle at zero until `start`, then the symbols.

    The channel is AC-coupled, so the operating point takes the level held
    at t = 0; an idle mid level stands for the long-run mean of the data."""
    symbols = list(symbols)
    channel.source_levels(symbols)
    half = channel.ramp_time() / 2
    levels = [0.0] + [channel.OUTER_LEVEL * symbol / 3 for symbol in symbols]
    points = [(0.0, 0.0)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            edge = start + (k - 1) * UI
            points += [(edge - half, levels[k - 1]), (edge + half, levels[k])]
    return photoreceiver_lines(points, common_mode)


def clock_lines(corner, even_edge, stop=False):
    """Bench clocks through 50 ohm with 50 ps edges, ck_even rising at even_edge."""
    if stop:
        return ["vcke ckes 0 0", "vcko ckos 0 0",
                "rcke ckes cke 50", "rcko ckos cko 50"]
    # Build every time in ps from the edge and width as written, so that the
    # odd clock rises exactly as the even clock falls. Rounded apart, the two
    # edges lay 0.03 ps apart, and the transient crawled between the two
    # breakpoints (notes 42 and 77).
    edge   = round(50 / 0.6, 4)
    width  = round(UI * 1e12 - edge, 4)
    half   = edge + width
    period = 2 * half
    first  = round(even_edge * 1e12 % period, 1)
    pulse  = f"{edge:.4f}p {edge:.4f}p {width:.4f}p {period:.4f}p"
    return [f"vcke ckes 0 pulse(0 {corner.vdd} {first:.4f}p {pulse})",
            f"vcko ckos 0 pulse(0 {corner.vdd} {first + half:.4f}p {pulse})",
            "rcke ckes cke 50",
            "rcko ckos cko 50"]


def pulse_sources(events, common_mode=channel.COMMON_MODE):
    """Photoreceiver sources idle at zero with isolated symbols.

    events holds (start time, symbol in units); zero is not a PAM4 level, so
    these points are made here rather than by the channel's level check."""
    half = channel.ramp_time() / 2
    points = [(0.0, 0.0)]
    for start, symbol in sorted(events):
        level = channel.OUTER_LEVEL * symbol / 3
        points += [(start - half, 0.0), (start + half, level),
                   (start + UI - half, level), (start + UI + half, 0.0)]
    return photoreceiver_lines(points, common_mode)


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
    deck += [f".tran {STEP} {stop} 0 {MAX_STEP}"]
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
DELAY_HOLD = 10           # symbols at each outer level of the trim pattern


def tap_delays(corner, delay_code):
    """Tap-to-tap delays on full -3 to +3 transitions through channel and CTLE."""
    pattern = [-3] * DELAY_HOLD + [3] * DELAY_HOLD + [-3] * DELAY_HOLD
    deck = netlist(corner, [0] * TAPS, {name: 0 for name in SLICERS},
                   source_lines(pattern, 1e-9), clock_lines(corner, 0, stop=True),
                   delay_code, demux=False)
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

    The delay grows with the code, so a search with WORKERS probes a round
    finds the first code at or above the target, and the code below it is
    compared."""
    delays = {}

    def measure_codes(codes):
        codes = [code for code in codes if 0 <= code <= 31 and code not in delays]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            means = pool.map(lambda code: float(np.mean(tap_delays(corner, code))), codes)
            delays.update(zip(codes, means))

    low, high = 0, 31
    while low < high:
        span = high - low
        probes = sorted({low + span * (k + 1) // (WORKERS + 1) for k in range(WORKERS)})
        measure_codes(probes)
        for probe in probes:
            if delays[probe] < TAP_DELAY:
                low = probe + 1
            else:
                high = probe
                break
    measure_codes([low - 1, low])
    candidates = [code for code in (low - 1, low) if code in delays]
    return min(candidates, key=lambda code: abs(delays[code] - TAP_DELAY)), delays


# ----------------------------------------------------------------------------
# Training on the model
# ----------------------------------------------------------------------------
LEVEL_REFERENCE = 45      # L_ref register, DAC codes
MAIN_TAP        = lms.MAIN_TAP   # main tap register, left at its reset value


def train(corner, tap_pulses):
    """Codes found by the logic around the model, and the Python LMS as reference."""
    reference = lms.adapt(tap_pulses, prbs.prbs_symbols(7, 127), LEVEL_REFERENCE, main=MAIN_TAP)
    training = logic.train(tap_pulses, LEVEL_REFERENCE, folder=corner.folder / "logic", main=MAIN_TAP)
    combined = pulses.combine(tap_pulses, training.weights)
    return training, reference, combined, pda.budget(combined)


def first_training(corner, tap_pulses):
    """Phase and codes the logic finds on the stopped-clock pulses."""
    training = logic.train(tap_pulses, LEVEL_REFERENCE, folder=corner.folder / "logic_unclocked",
                           main=MAIN_TAP)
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
            *supply_lines(corner, [BIAS_PINS["slicer"][0]]),
            f"vinp inps 0 pwl(0 {common_mode + APERTURE_STEP / 2} {change:.5e} {common_mode + APERTURE_STEP / 2} "
            f"{change + ramp:.5e} {common_mode - APERTURE_STEP / 2})",
            f"vinn inns 0 pwl(0 {common_mode - APERTURE_STEP / 2} {change:.5e} {common_mode - APERTURE_STEP / 2} "
            f"{change + ramp:.5e} {common_mode + APERTURE_STEP / 2})",
            "rinp inps sump 300",
            "rinn inns sumn 300",
            *clocks,
            "xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer",
            "xslicer sump sumn cke_slc " + " ".join(code_pins(0)) + f" q qb {BIAS_PINS['slicer'][0]} vdd vss slicer",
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
MODEL_FLOOR = 0.1e-3      # least lane sub-eye the model's error is taken against, volts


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
             f".tran {LANE_STEP} {stop:.5e} 0 {MAX_STEP}"]
    outputs = [f"v(out{k})" for k in range(28)]
    vectors = ["v(sump)-v(sumn)", "v(clk250)", "i(vsupply)"] + outputs
    saves = ["v(sump)", "v(sumn)", "v(clk250)", "i(vsupply)"] + outputs
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    time, columns = spice.run(corner.folder, "lane", "\n".join(deck), vectors, saves=saves)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"transient_cpu_s = {cpu:.1f}")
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


def lane_figures(corner, training, combined, delay_code, delay):
    phase = training.phase
    even_edge = LANE_START + phase - delay
    print(f"clock_even_edge_ps = {even_edge % (2 * UI) * 1e12:.1f}")

    symbols = prbs.prbs_symbols(7, SYMBOLS)
    time, summing, clock, current, outputs = lane_run(
        corner, symbols, training.weights, training.thresholds, even_edge, delay_code)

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

    model = pulses.waveform(combined, symbols)
    predicted = measure.eye_at_phase(model.time, model.volts, symbols, phase, UI, 0.0, SETTLE)
    if len(predicted.symbols) != len(sampled.symbols):
        raise RuntimeError("model and lane compared different symbol windows")
    if abs(sampled.worst_height) < MODEL_FLOOR:
        raise RuntimeError(f"the lane's worst sub-eye is {sampled.worst_height * 1e3:.3f} mV, "
                           "too near zero to judge the model against it")
    error = abs(predicted.worst_height - sampled.worst_height) / abs(sampled.worst_height)
    print(f"model_subeye_mv = {predicted.worst_height * 1e3:.2f}")
    print(f"model_error_pct = {error * 100:.2f}")
    plot_eye(corner, time, summing, reference)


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


def plot_eye(corner, time, summing, reference):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    period = 2 * UI
    keep = time > LANE_START + SETTLE * UI
    folded = ((time[keep] - reference + UI / 2) % period) - UI / 2
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot(folded * 1e12, summing[keep] * 1e3, ",", color="tab:blue", alpha=0.4)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.axvline(UI * 1e12, color="grey", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("summing node (mV)")
    axes.set_title(f"Summing node, {corner.name}, {corner.line_view()}")
    figure.tight_layout()
    figure.savefig(corner.folder / "eye.png")
    pyplot.close(figure)


def plot_bathtub(corner, combined, eye):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    phases, heights = pda.scan(combined)
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=110)
    axes.plot((phases - eye.phase) / UI, (heights * 1e3 - eye.margin_mv), color="tab:blue")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(-60, max(10, eye.eye_height_1e6_mv + 5))
    axes.set_xlabel("sampling phase from the best (UI)")
    axes.set_ylabel("worst sub-eye at 1e-6 (mV)")
    axes.set_title(f"Model eye at 1e-6, {corner.name}, {corner.line_view()}")
    figure.tight_layout()
    figure.savefig(corner.folder / "bathtub.png")
    pyplot.close(figure)


def plot_training(corner, training):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    trace = np.array(training.trace, dtype=float)
    if trace.ndim != 2 or trace.shape[0] < 2:
        raise RuntimeError("the logic's training run left no trace to plot")
    micro = trace[:, 0] * 8 * UI * 1e6
    figure, (weights, levels) = pyplot.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    for k in range(TAPS):
        weights.plot(micro, trace[:, 1 + k], label=f"tap {k}")
    weights.set_ylabel("weight (codes)")
    weights.legend(fontsize=7, ncol=5, loc="center")
    levels.plot(micro, trace[:, 6] * lms.DAC_STEP * 1e3, label="L+")
    levels.plot(micro, trace[:, 7] * lms.DAC_STEP * 1e3, label="L-")
    levels.set_ylabel("level (mV)")
    levels.set_xlabel("time (us of clk250)")
    levels.legend(fontsize=7)
    weights.set_title(f"Training by the logic around the model, {corner.name}")
    figure.tight_layout()
    figure.savefig(corner.folder / "training.png")
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
NOISE_START    = 10e6     # band of the summing node, Hz
NOISE_STOP     = 20e9
NOISE_POINTS   = 40       # per decade
NOISE_TAIL     = 10e9     # the density's slope above the band is taken from here
NOISE_BALANCE  = 0.01     # groups against the total, in power
SLICER_NAME    = "even_mid"
SLICER_EDGE    = 600e-12  # bench clock edge of the integration transient
SLICER_AFTER   = 400e-12  # transient after it
SLICER_STEP    = 0.5e-12
LATCH_NFETS    = ["xlnp", "xlnn"]
NFET_MODEL     = "msky130_fd_pr__nfet_01v8"

# First instance of a device's path, and the block it belongs to
NOISE_BLOCKS = {
    "xchannel": "channel",
    "xpadp":    "pads",
    "xpadn":    "pads",
    "xterm":    "termination",
    "xctle":    "ctle",
    "xsummer":  "summing_load",
    "xclock":   "clocks",
    "xbias":    "bias",
    **{f"xtap{k}": f"tap{k}" for k in range(TAPS)},
    **{f"xslicer{k}": "slicers" for k in range(len(SLICERS))},
}
# Top-level devices by name: the bias block's spare loads and the bench clocks' 50 ohm
TOP_DEVICES = {"rspare": "bias", "rck": "clocks"}
LINE_SECTIONS = {"xcell1": "cell1", "xcell2": "cell2", "xcell3": "cell3", "xcell4": "cell4",
                 "xcommon": "line_common"}
NOISE_GROUPS = (["channel", "pads", "termination", "ctle"] + list(LINE_SECTIONS.values())
                + [f"tap{k}" for k in range(TAPS)]
                + ["summing_load", "slicers", "clocks", "bias"])


def device_shares(totals):
    """Integrated output noise of each device from noise2's vectors.

    noise2 holds onoise_total, each device's share and each of its
    generators' shares, named after the device's with a dot or underscore.
    A device's share is the name that extends no other. Only the shares are
    used, and each must be finite, while a generator's may be NaN."""
    names = {name for name in totals if name.startswith("onoise_total") and name != "onoise_total"}
    shares = {}
    for name in names:
        parent = any(name[:k] in names for k in range(len("onoise_total") + 1, len(name))
                     if name[k] in "._")
        if not parent:
            if not np.isfinite(totals[name]):
                raise ValueError(f"the noise share of {name} is {totals[name]}")
            shares[name[len("onoise_total") + 1:]] = totals[name]
    return shares


def noise_group(device, line_devices=None):
    """Block of one device of the lane's noise deck, or None.

    device is the name in noise2 less its onoise_total prefix, for example
    m.xtap1.xinap.msky130_fd_pr__nfet_01v8_lvt or rspare0 at the top level.
    line_devices maps each device of an extracted delay line to its section."""
    parts = device.lower().split(".")
    if len(parts) == 1:
        return next((group for start, group in TOP_DEVICES.items()
                     if re.fullmatch(rf"{start}\w*", parts[0])), None)
    if len(parts) < 3:
        return None
    block = parts[1]
    if block != "xline":
        return NOISE_BLOCKS.get(block)
    if parts[2] in LINE_SECTIONS:
        return LINE_SECTIONS[parts[2]]
    return (line_devices or {}).get(parts[2])


def noise_groups(shares, line_devices=None):
    """Noise power of each block; a device in no block raises ValueError."""
    power = {group: 0.0 for group in NOISE_GROUPS}
    lost = []
    for device, volts in shares.items():
        group = noise_group(device, line_devices)
        if group is None:
            lost.append(device)
        else:
            power[group] += volts ** 2
    if lost:
        raise ValueError(f"{len(lost)} devices fall in no noise group, "
                         f"for example {sorted(lost)[:5]}")
    return power


def line_devices(netlist_text):
    """Section of each device of an extracted delay line, by the nets it touches.

    Empty for the schematic, whose device names carry the section. Magic
    names a section's inner nets after it (xcell2_xp), and the line's own
    nets say the section too (filter2p, t2p, the output of cell 2). A
    transistor with drain and source on vss is the common part's dummy load
    on tap 4. Resistor pieces joined only by unnamed nets take the section
    of their neighbours."""
    body = re.search(r"^\.subckt\s+delay_line\b(.*?)^\.ends", netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("the cell netlist holds no delay_line")
    cards = []
    for line in body.group(1).splitlines()[1:]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    if any(re.search(r"\bdelay_cell\b", card, re.IGNORECASE) for card in cards):
        return {}

    devices = {}
    for card in cards:
        fields = card.lower().split()
        if fields[0].startswith("c"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = (words[:-1], words[-1])

    sections, floating = {}, {}
    for name, (nets, model) in devices.items():
        found = set()
        for net in nets:
            if net.startswith("xcommon_"):
                found.add("line_common")
            elif match := re.fullmatch(r"xcell(\d)_.*", net):
                found.add(f"cell{match.group(1)}")
        if not found:
            for net in nets:
                if match := re.fullmatch(r"filter(\d)[pn]", net):
                    found.add(f"cell{match.group(1)}")
        if not found and "fet" in model and nets[0] == nets[2] == "vss":
            found.add("line_common")
        if not found:
            for net in nets:
                if match := re.fullmatch(r"t(\d)[pn]", net):
                    found.add(f"cell{match.group(1)}")
        unnamed = {net for net in nets if net.startswith("net_")}
        if len(found) > 1:
            raise ValueError(f"line device {name} touches {sorted(found)}")
        if found:
            sections[name] = found.pop()
        elif unnamed:
            floating[name] = unnamed
        else:
            sections[name] = "line_common"

    while floating:
        placed = False
        for name, unnamed in list(floating.items()):
            near = {sections[other] for other, (nets, _) in devices.items()
                    if other in sections and unnamed & set(nets)}
            if len(near) == 1:
                sections[name] = near.pop()
                del floating[name]
                placed = True
        if not placed:
            raise ValueError(f"line devices {sorted(floating)} have no section")
    return sections


def density_at(frequency, density, target):
    """Density at target from the nearest two points, straight on log-log axes."""
    index = int(np.clip(np.searchsorted(frequency, target), 1, len(frequency) - 1))
    low, high = frequency[index - 1], frequency[index]
    slope = np.log(density[index] / density[index - 1]) / np.log(high / low)
    return float(density[index - 1] * np.exp(slope * np.log(target / low)))


def noise_above_band(frequency, density, stop, start):
    """Noise above stop, volts rms, on the power slope of the density from start to stop.

    A first-order pole falls only 20 dB a decade, so the band's end does not
    reach far below the peak and the rest is estimated rather than dropped."""
    within = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(within) < 2:
        raise RuntimeError(f"fewer than two noise points from {start / 1e9:.0f} to "
                           f"{stop / 1e9:.0f} GHz")
    slope = np.polyfit(np.log(frequency[within]), 2 * np.log(density[within]), 1)[0]
    if slope >= -1:
        raise RuntimeError(f"the noise power falls as f^{slope:.2f} above {start / 1e9:.0f} GHz, "
                           "too slowly for its integral to end")
    power = density_at(frequency, density, stop) ** 2
    return float(np.sqrt(power * stop / (-slope - 1)))


def summing_node_noise(corner, training, delay_code):
    """.noise of the lane's own deck at the trained codes, clocks stopped.

    The channel reads only the difference of its inputs, so one floating
    source carries the noise input with the other side at the common mode."""
    stimulus = [f"vsrcn srcn 0 {channel.COMMON_MODE}",
                "vsrcd srcp srcn dc 0 ac 1"]
    deck = netlist(corner, training.weights, training.thresholds, stimulus,
                   clock_lines(corner, 0, stop=True), delay_code, demux=False)
    return spice.noise(corner.folder, "noise", "\n".join(deck), "v(sump,sumn)", "vsrcd",
                       NOISE_START, NOISE_STOP, NOISE_POINTS,
                       levels=["(v(sump)+v(sumn))/2", "v(cke_slc)", "v(cko_slc)"])


def slicer_lines(corner, clock, code):
    """The slicer of SLICER_NAME on its bias output, inputs sump and sumn."""
    pin = BIAS_PINS["slicer"][SLICERS.index(SLICER_NAME)]
    return [f"* slicer {SLICER_NAME}, {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            *supply_lines(corner, [pin]),
            f"xslicer sump sumn {clock} " + " ".join(code_pins(code))
            + f" q qb {pin} vdd vss slicer",
            "cq q 0 5f",
            "cqb qb 0 5f"]


def slicer_integration(corner, code, common_mode):
    """Clock mid-rise at the slicer's pin to the end of its integration phase, seconds."""
    nodes = ["v(cke_slc)", "v(xslicer.dp)", "v(xslicer.dn)"]
    thresholds = [f"@m.xslicer.{fet}.{NFET_MODEL}[vth]" for fet in LATCH_NFETS]
    deck = slicer_lines(corner, "cke_slc", code) + [
        f"vinp sump 0 {common_mode:.6f}",
        f"vinn sumn 0 {common_mode:.6f}",
        *clock_lines(corner, SLICER_EDGE),
        "xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer",
        "cdmx cke_dmx 0 30f",
        f".tran {SLICER_STEP} {SLICER_EDGE + SLICER_AFTER:.5e} 0 {SLICER_STEP}"]
    time, (clock, positive, negative, *vth) = spice.run(
        corner.folder, "slicer_integration", "\n".join(deck), nodes + thresholds,
        saves=nodes + thresholds)
    start = first_crossing(time, clock - corner.vdd / 2, 0.0)
    # The phase ends where dp and dn have fallen by the latch nfets' own vth at that step
    fall = corner.vdd - 0.5 * (positive + negative) - 0.5 * (vth[0] + vth[1])
    return first_crossing(time, fall, start) - start


def first_crossing(time, values, after):
    """First time after `after` at which values rise through zero, interpolated."""
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0) & (time[1:] > after))[0]
    if rising.size == 0:
        raise RuntimeError(f"no rising crossing after {after * 1e12:.1f} ps "
                           "in the slicer's transient")
    k = rising[0]
    return float(time[k] - values[k] * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def slicer_noise(corner, code, common_mode, bandwidth):
    """Input-referred noise of one slicer in its integration phase, volts rms.

    The clock pin is held at vdd and the integration nodes at vdd, where the
    phase starts, by zero-volt sources on the instance's inner nodes; a
    noiseless H source turns the difference of their currents into the
    output."""
    deck = slicer_lines(corner, "vdd", code) + [
        f"vinn sumn 0 {common_mode:.6f}",
        "vind sump sumn dc 0 ac 1",
        "vdp vdd xslicer.dp 0",
        "vdn vdd xslicer.dn 0",
        "hdiff diff 0 poly(2) vdp vdn 0 1 -1"]
    result = spice.noise(corner.folder, "slicer_noise", "\n".join(deck), "v(diff)", "vind",
                         NOISE_START, bandwidth, NOISE_POINTS)
    return result.totals["inoise_total"]


def noise_figures(corner, training, delay_code):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    node = summing_node_noise(corner, training, delay_code)
    common_mode = node.levels["(v(sump)+v(sumn))/2"]
    stopped = max(node.levels["v(cke_slc)"], node.levels["v(cko_slc)"])
    if stopped > 0.1 * corner.vdd:
        raise RuntimeError(f"the slicers' clocks stand at {stopped:.3f} V, not in reset")

    total = node.totals["onoise_total"]
    density = node.output * 1e9
    peak = float(np.max(density))
    end = density_at(node.frequency, density, NOISE_STOP)
    rolloff = 20 * np.log10(peak / end)
    print(f"summing_node_noise_mvrms = {total * 1e3:.4f}")
    print(f"noise_density_peak_nv = {peak:.3f}")
    print(f"noise_density_peak_mhz = {node.frequency[np.argmax(density)] / 1e6:.1f}")
    print(f"noise_density_20ghz_nv = {end:.4f}")
    print(f"noise_rolloff_db = {rolloff:.2f}")
    tail = noise_above_band(node.frequency, node.output, NOISE_STOP, NOISE_TAIL)
    print(f"noise_above_band_mvrms = {tail * 1e3:.4f}")
    print(f"noise_above_band_pct = {100 * tail ** 2 / total ** 2:.2f}")

    shares = device_shares(node.totals)
    sections = line_devices(pathlib.Path(corner.netlist).read_text(errors="replace"))
    power = noise_groups(shares, sections)
    for group in NOISE_GROUPS:
        print(f"noise_{group}_mvrms = {np.sqrt(power[group]) * 1e3:.4f}")
    balance = sum(power.values()) / total ** 2 - 1

    code = training.thresholds[SLICER_NAME]
    integration = slicer_integration(corner, code, common_mode)
    slicer = slicer_noise(corner, code, common_mode, 1 / (2 * integration))
    print(f"slicer_integration_ps = {integration * 1e12:.2f}")
    print(f"slicer_bandwidth_ghz = {1 / (2 * integration) / 1e9:.2f}")
    print(f"slicer_noise_mvrms = {slicer * 1e3:.4f}")
    print(f"summing_noise_mvrms = {np.hypot(total, slicer) * 1e3:.4f}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"noise_cpu_s = {cpu:.1f}")

    if abs(balance) > NOISE_BALANCE:
        raise RuntimeError(f"the noise groups add up to {balance * 100:+.2f} % of the total "
                           f"{total * 1e3:.4f} mVrms in power, against {NOISE_BALANCE * 100:.0f} %")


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
    print(f"main_cursor_mv = {eye.main_mv:.2f}")
    print(f"pda_subeye_mv = {eye.worst_height_mv:.2f}")
    print(f"eye_height_1e6_mv = {eye.eye_height_1e6_mv:.2f}")
    print(f"eye_width_1e6_ui = {eye.eye_width_1e6_ui:.3f}")
    nearby, best = pda.best_near(tap_pulses, training.weights, span=2)
    for k, weight in enumerate(nearby):
        print(f"nearby_weight_{k} = {weight}")
    print(f"nearby_height_1e6_mv = {best.eye_height_1e6_mv:.2f}")
    print(f"training_gap_mv = {best.eye_height_1e6_mv - eye.eye_height_1e6_mv:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("model", "lane"))
    options = parser.parse_args()

    corner = Corner.from_environment()
    code, delays = trim_delay_code(corner)
    print(f"delay_code = {code}")
    print(f"tap_delay_mean_ps = {delays[code] * 1e12:.1f}")
    stopped, one_unit = all_tap_pulses(corner, code)
    print(f"pulse_linearity = {pulse_linearity(one_unit, stopped[TAPS - 1]):.4f}")
    first = first_training(corner, stopped)
    delay = sampling_delay(corner, summing_common_mode(corner, code))
    print(f"first_phase_ps = {first.phase * 1e12:.1f}")
    print(f"sampling_delay_ps = {delay * 1e12:.1f}")
    tap_pulses = clocked_tap_pulses(corner, code, LANE_START + first.phase - delay,
                                    first.thresholds)
    training, reference, combined, eye = train(corner, tap_pulses)
    if not training.link_up:
        print(f"the logic did not bring the link up: state {training.state}, flags {training.flags}",
              file=sys.stderr)
    model_figures(training, reference, eye, tap_pulses)
    plot_training(corner, training)
    plot_bathtub(corner, combined, eye)
    noise_figures(corner, training, code)
    if options.bench == "lane":
        lane_figures(corner, training, combined, code, delay)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, logic.simulate.SimulationError, RuntimeError, ValueError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        sys.exit(1)
