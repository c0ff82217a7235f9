# ============================================================================
# lms.py    Sign-sign LMS of tap weights, levels and phase
# ============================================================================
"""Sign-sign LMS as the logic runs it, on noiseless samples of the model.

The error slicer sees the even phase only. In alternate windows it follows
the +3 and then the -3 symbols, and on each even sample n whose data decision
is that symbol

    e     = sign(y_n - L)                      L = L+ or L-, the window's level
    L    <- L + mu_L * e
    w_k  <- w_k - mu * e * sign(d_(n-j))       side tap k on cursor j
    w_m  <- w_m + mu_2 * sign(L_ref - (L+ - L-)/2)    main tap m

with d the data decision of the symbol that cursor j carries into sample n.
The main tap is tap 1 or tap 2, and each position gives every side tap a
cursor of its own (CURSOR_MAPS): with the main on tap 2, cursors -2, -1, +1,
+2 for taps 0, 1, 3, 4; with the main on tap 1, cursors -1, +1, +2, +3 for
taps 0, 2, 3, 4. The data slicers compare with
c and c +- 2L/3, where c = (L+ + L-)/2 and L = (L+ - L-)/2.

Units and number formats
    levels       slicer DAC codes of 2 mV; float accumulators, and each slicer
                 takes its code rounded to the nearest integer and saturated
                 at -128..127
    weights      accumulators with 8 fraction bits below the weight code; the
                 tap takes the accumulator rounded to the nearest code, and the
                 accumulator saturates at -31..+31
    sign(x)      +1 when x > 0, else -1, as a slicer decides; the main tap's
                 comparison of two registers gives 0 on equality

The symbol sequence repeats without end, as a PRBS generator's does. The
sampling phase starts at the main tap's peak. After each round of adaptation
it moves to the centre of the phases where the worst sub-eye is open
(pda.Budget.centre), on the weights that the hand-over would take, and the
next round adapts there, until the phase moves by no more than one time step
or the count of rounds runs out. The centre is steadier than the phase of the
highest sub-eye, whose flat top follows each dither of the weights.

Hand-over: on quantised taps the loop settles into a dither between two codes
on each side tap, and one code moves the 1e-6 eye by several millivolts. The
weights handed over, and held from then on, are the mean of those applied
over the last HAND_OVER windows, each rounded to the nearest code.
"""

from dataclasses import dataclass, field

import numpy as np

from model import pda, pulses
from model.pulses import FULL_SCALE, TAPS, UI

DAC_STEP        = 2.0e-3        # V a slicer code
CODE_MIN        = -128
CODE_MAX        = 127
FRACTION        = 256           # 8 fraction bits a weight
MAIN_TAP        = 1             # main tap's position at reset, tap 1 or tap 2
CURSOR_MAPS     = {
    1: {0: -1, 2: 1, 3: 2, 4: 3},
    2: {0: -2, 1: -1, 3: 1, 4: 2},
}

WEIGHT_STEP     = 1 / 16        # mu, weight codes an update
MAIN_STEP       = 1 / 128       # mu_2 = mu/8 (M1)
LEVEL_STEP      = 1 / 8         # mu_L, DAC codes an update
WINDOW          = 256           # even samples a window
WINDOWS         = 160           # windows a round
ROUNDS          = 3             # phase searches
START_MAIN      = 16
HAND_OVER       = 64            # windows whose weights are averaged, 4096 clk250 cycles
REFERENCE_WINDOWS = 4           # windows a step of L_ref towards the main-weight target
LEVEL_TOLERANCE = 2.0           # codes between L and L_ref at convergence


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
@dataclass
class Trace:
    """One row a window: weights applied at its end, levels in codes, symbol
    errors of its even and odd symbols under its final weights and thresholds,
    updates made, the main tap's lowest and highest code, and the phase."""

    round:      list = field(default_factory=list)
    polarity:   list = field(default_factory=list)
    weights:    list = field(default_factory=list)
    level_high: list = field(default_factory=list)
    level_low:  list = field(default_factory=list)
    errors:     list = field(default_factory=list)
    updates:    list = field(default_factory=list)
    main_low:   list = field(default_factory=list)
    main_high:  list = field(default_factory=list)
    phase:      list = field(default_factory=list)

    def arrays(self):
        return {name: np.asarray(value) for name, value in vars(self).items()}


@dataclass(frozen=True)
class Adaptation:
    weights:         tuple      # integer codes, taps 0..4
    level_high:      float      # L+, codes
    level_low:       float      # L-, codes
    centre_mv:       float      # c
    level_mv:        float      # L
    thresholds_mv:   tuple      # c - 2L/3, c, c + 2L/3 as the slicer codes give them
    threshold_codes: tuple
    phase:           float      # s, on the pulses' time axis
    phase_settled:   bool       # last phase search did not move the phase
    converged:       bool
    reason:          str        # empty when converged
    main_tap_range:  tuple      # lowest and highest main weight over the last window
    main_tap:        int        # position of the main tap
    reference:       int        # L_ref the loop ended on, codes
    errors_last:     int        # symbol errors over the last two windows
    trace:           Trace


# ----------------------------------------------------------------------------
# Slicers
# ----------------------------------------------------------------------------
def slicer_code(value):
    return int(min(CODE_MAX, max(CODE_MIN, np.floor(value + 0.5))))


def threshold_codes(level_high, level_low):
    """Codes of c - 2L/3, c and c + 2L/3."""
    centre = 0.5 * (level_high + level_low)
    level  = 0.5 * (level_high - level_low)
    return tuple(slicer_code(centre + k * 2.0 * level / 3.0) for k in (-1, 0, 1))


def decide(y, codes):
    """PAM4 data decisions of samples y (V) against three threshold codes."""
    volts = DAC_STEP * np.asarray(codes, dtype=float)
    return -3.0 + 2.0 * (np.asarray(y)[..., None] > volts).sum(axis=-1)


def slice_one(y, bounds):
    return -3 + 2 * sum(1 for bound in bounds if y > bound)


def applied(accumulator):
    return int(min(FULL_SCALE, max(-FULL_SCALE, np.floor(accumulator + 0.5))))


# ----------------------------------------------------------------------------
# One round at a fixed phase
# ----------------------------------------------------------------------------
def check_step(name, value):
    if not (np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be positive")
    if abs(value * FRACTION - round(value * FRACTION)) > 1e-9:
        raise ValueError(f"{name} must be a multiple of 1/{FRACTION}")


def adapt_round(tap_samples, symbols, state, windows, window, steps, trace, round_index, phase):
    """Runs the loop for a count of windows at one phase, updating state in place."""
    weight_step, main_step, level_step = steps
    main         = state["main"]
    cursor_map   = CURSOR_MAPS[main]
    accumulators = state["accumulators"]
    levels       = state["levels"]      # L+ and L-, keyed by polarity
    count        = symbols.size
    sample       = state["sample"]

    def combined(weights):
        return (np.asarray(weights, dtype=float) / FULL_SCALE) @ tap_samples

    for _ in range(windows):
        polarity = 1 if state["window"] % 2 == 0 else -1
        weights  = [applied(a) for a in accumulators]
        y        = combined(weights)
        main_low = main_high = weights[main]
        first    = sample
        updates  = 0
        for _ in range(window):
            n       = (2 * sample) % count
            sample += 1
            bounds  = [DAC_STEP * c for c in threshold_codes(levels[1], levels[-1])]
            if slice_one(y[n], bounds) != 3 * polarity:
                continue
            updates   += 1
            error_code = slicer_code(levels[polarity])
            error      = 1 if y[n] > DAC_STEP * error_code else -1
            levels[polarity] += level_step * error
            for tap, cursor in cursor_map.items():
                d = slice_one(y[(n - cursor) % count], bounds)
                accumulators[tap] -= weight_step * error * (1 if d > 0 else -1)
            level = 0.5 * (levels[1] - levels[-1])
            accumulators[main] += main_step * float(np.sign(state["reference"] - level))
            for tap in range(TAPS):
                accumulators[tap] = min(float(FULL_SCALE), max(-float(FULL_SCALE), accumulators[tap]))
            new = [applied(a) for a in accumulators]
            if new != weights:
                weights = new
                y       = combined(weights)
                main_low  = min(main_low, weights[main])
                main_high = max(main_high, weights[main])
        seen   = ((2 * np.arange(first, sample)[:, None] + np.arange(2)) % count).ravel()
        codes  = threshold_codes(levels[1], levels[-1])
        errors = int(np.count_nonzero(decide(y[seen], codes) != symbols[seen]))
        state["window"] += 1
        trace.round.append(round_index)
        trace.polarity.append(polarity)
        trace.weights.append(tuple(weights))
        trace.level_high.append(levels[1])
        trace.level_low.append(levels[-1])
        trace.errors.append(errors)
        trace.updates.append(updates)
        trace.main_low.append(main_low)
        trace.main_high.append(main_high)
        trace.phase.append(phase)
        target = state["main_target"]
        if target and state["window"] % REFERENCE_WINDOWS == 0:
            step = int(np.sign(target - weights[main]))
            state["reference"] = min(CODE_MAX, max(1, state["reference"] + step))
    state["sample"] = sample


def main_start(main):
    """Start weights: the main tap at START_MAIN, the rest at 0."""
    start = [0] * TAPS
    start[main] = START_MAIN
    return start


def hand_over(window_weights, windows=HAND_OVER):
    """Mean of the weights applied over the last windows, rounded to the nearest code."""
    recent = np.asarray(window_weights[-windows:], dtype=float)
    if recent.ndim != 2 or recent.shape[1] != TAPS:
        raise ValueError("no windows of weights to hand over")
    return tuple(applied(value) for value in recent.mean(axis=0))


def phase_centre(tap_pulses, window_weights, ui=UI):
    """Centre of the open eye on the weights that the hand-over would take."""
    return pda.budget(pulses.combine(tap_pulses, hand_over(window_weights)), ui).centre


# ----------------------------------------------------------------------------
# Adaptation with phase search
# ----------------------------------------------------------------------------
def adapt(tap_pulses, symbols, level_reference, start=None, windows=WINDOWS, window=WINDOW,
          rounds=ROUNDS, weight_step=WEIGHT_STEP, main_step=MAIN_STEP, level_step=LEVEL_STEP,
          ui=UI, level_tolerance=LEVEL_TOLERANCE, start_level=None, main=MAIN_TAP,
          main_target=0):
    """Adapts weights, L+ and L- on the periodic symbol sequence; see the module docstring.

    level_reference is L_ref in DAC codes; main is the main tap's position;
    start gives the initial weight codes (default the main tap at 16, the
    rest at 0). L+ and L- start at
    +-start_level codes, by default L_ref/2. Started above the channel's outer
    level, c + 2L/3 lies above every sample, no symbol is decided +3 and nothing
    updates; started at 0, a level can rest between the +1 and +3 clusters of a
    clean eye, where the signs balance. A main_target other than 0 moves L_ref
    by a code every REFERENCE_WINDOWS windows towards the level at which the
    main weight sits at that target. Returns an Adaptation."""
    taps    = pulses.check_taps(tap_pulses)
    if len(taps) != TAPS:
        raise ValueError(f"expected {TAPS} tap pulses, got {len(taps)}")
    symbols = pulses.check_symbols(symbols)
    if symbols.size < 8:
        raise ValueError("symbol sequence too short to adapt on")
    if set(np.unique(symbols)) != {-3.0, -1.0, 1.0, 3.0}:
        raise ValueError("symbol sequence must carry all four levels")
    if not (np.isfinite(level_reference) and 0 < level_reference <= CODE_MAX):
        raise ValueError(f"level reference must lie within 0..{CODE_MAX} codes")
    for name, value in (("windows", windows), ("window", window), ("rounds", rounds)):
        if int(value) != value or value < 1:
            raise ValueError(f"{name} must be a positive count")
    check_step("weight step", weight_step)
    check_step("main step", main_step)
    if main_step > weight_step / 8:
        raise ValueError("main step must be at most an eighth of the weight step")
    start_level = 0.5 * level_reference if start_level is None else start_level
    if not (np.isfinite(start_level) and 0 <= start_level <= CODE_MAX):
        raise ValueError(f"start level must lie within 0..{CODE_MAX} codes")
    if not (np.isfinite(level_step) and level_step > 0):
        raise ValueError("level step must be positive")
    if main not in CURSOR_MAPS:
        raise ValueError(f"the main tap is tap 1 or tap 2, not {main}")
    if not (0 <= main_target <= FULL_SCALE and int(main_target) == main_target):
        raise ValueError(f"main target must be a whole code within 0..{FULL_SCALE}")
    if main_target and int(level_reference) != level_reference:
        raise ValueError("a loop on L_ref needs a whole count of codes to start from")
    start = main_start(main) if start is None else list(pulses.check_weights(start))

    state = {
        "accumulators": [float(w) for w in start],
        "levels":       {1: float(start_level), -1: -float(start_level)},
        "sample":       0,
        "window":       0,
        "main":         main,
        "reference":    level_reference,
        "main_target":  int(main_target),
    }
    trace   = Trace()
    steps   = (weight_step, main_step, level_step)
    phase   = pulses.peak_time(pulses.combine(taps, start))
    settled = False
    for round_index in range(int(rounds)):
        tap_samples = np.array([pulses.samples(p, symbols, phase, ui, periodic=True) for p in taps])
        adapt_round(tap_samples, symbols, state, int(windows), int(window), steps, trace,
                    round_index, phase)
        best    = phase_centre(taps, trace.weights, ui)
        settled = abs(best - phase) <= taps[0].step
        if settled:
            break
        if round_index < rounds - 1:
            phase = best

    weights = hand_over(trace.weights)
    high    = state["levels"][1]
    low     = state["levels"][-1]
    codes   = threshold_codes(high, low)
    level   = 0.5 * (high - low)
    errors  = int(sum(trace.errors[-2:]))
    problems = []
    if not all(trace.updates[-2:]):
        problems.append("no sample decided +3 or -3 in a last window")
    if errors:
        problems.append(f"{errors} symbol errors over the last two windows")
    if abs(level - state["reference"]) > level_tolerance:
        problems.append(f"level {level:.1f} codes against reference {state['reference']:.1f}")
    for tap in range(TAPS):
        if abs(weights[tap]) == FULL_SCALE:
            problems.append(f"tap {tap} at full scale")
    return Adaptation(
        weights         = weights,
        level_high      = high,
        level_low       = low,
        centre_mv       = 1e3 * DAC_STEP * 0.5 * (high + low),
        level_mv        = 1e3 * DAC_STEP * level,
        thresholds_mv   = tuple(1e3 * DAC_STEP * c for c in codes),
        threshold_codes = codes,
        phase           = phase,
        phase_settled   = settled,
        converged       = not problems,
        reason          = "; ".join(problems),
        main_tap_range  = (trace.main_low[-1], trace.main_high[-1]),
        main_tap        = main,
        reference       = state["reference"],
        errors_last     = errors,
        trace           = trace,
    )
