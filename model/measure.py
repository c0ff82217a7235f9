# ============================================================================
# measure.py    Symbol comparison, eye, level and edge-delay measures
# ============================================================================

from dataclasses import dataclass

import numpy as np

SYMBOLS       = np.array([-3, -1, 1, 3])
PHASE_SCAN    = np.linspace(-0.5, 0.5, 201)     # UI, 0.005 UI steps
ROUNDING      = 1e-6                            # UI, of t0 + k * ui against the record's ends

# A record may run on this far past its last symbol: the lane holds 28 UI for
# the demux latency and the model's waveform its 14 UI pulse tail. More than
# that means the symbol list is shorter than the record.
RECORD_TAIL   = 32                              # UI, or symbols of a received stream


# ----------------------------------------------------------------------------
# PRBS comparison
# ----------------------------------------------------------------------------
@dataclass
class Comparison:
    errors:  int        # symbols that differ at the chosen latency
    symbols: int        # symbols compared
    latency: int        # received[i] = sent[i - latency]
    unique:  bool       # no other latency had as few errors


def compare_symbols(sent, received, settle, max_latency, tail=RECORD_TAIL):
    """Errors at the latency, 0 to max_latency, that gives the fewest.

    The latency is chosen on the same received symbols for every latency.
    At that latency every sent symbol from the first judged one to the last
    is compared, so that the received stream must hold the last sent symbol
    there, and run at most `tail` symbols past it."""
    sent     = pam4(sent, "sent")
    received = pam4(received, "received")
    settle      = _whole(settle, "settle")
    max_latency = _whole(max_latency, "max_latency")
    tail        = _whole(tail, "tail")
    if received.size < sent.size:
        raise ValueError(f"{received.size} symbols received for {sent.size} sent: the received "
                         f"record ends before the last sent symbol")
    # Start no earlier than max_latency so that every latency is judged on
    # the same received symbols.
    start = max(settle, max_latency)
    stop  = min(received.size, sent.size)
    if stop <= start:
        raise ValueError(f"too few symbols: {received.size} received and {sent.size} sent "
                         f"leave none after settle {settle} and max_latency {max_latency}")
    window = received[start:stop]
    errors = np.array([np.count_nonzero(window != sent[start - latency:stop - latency])
                       for latency in range(max_latency + 1)])
    latency = int(np.argmin(errors))
    missing = np.setdiff1d(SYMBOLS, sent[start - latency:stop - latency])
    if missing.size:
        raise ValueError(f"sent symbols in the compared window lack {missing.tolist()}; "
                         f"a window without all four levels cannot confirm alignment")
    # At the latency the last sent symbol arrives at received[sent.size - 1 + latency].
    end = sent.size + latency
    if received.size < end:
        raise ValueError(f"{received.size} symbols received for {sent.size} sent at latency "
                         f"{latency}: the received record ends before the last sent symbol, "
                         f"and the last {end - received.size} sent would go uncompared")
    surplus = received.size - end
    if surplus > tail:
        raise ValueError(f"{received.size} symbols received run {surplus} past the last of "
                         f"{sent.size} sent at latency {latency}, more than {tail}: the sent "
                         f"list is shorter than the record")
    unique = bool(np.count_nonzero(errors == errors[latency]) == 1)
    compared = received[start:end]
    wrong = np.count_nonzero(compared != sent[start - latency:])
    return Comparison(int(wrong), int(compared.size), latency, unique)


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------
def sample(t, v, times):
    """Waveform values at the given times, linearly interpolated."""
    t, v = _waveform(t, v)
    times = finite(times, "times")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times {times.min():.6g} to {times.max():.6g} s "
                         f"leave the waveform, {t[0]:.6g} to {t[-1]:.6g} s")
    return np.interp(times, t, v)


# ----------------------------------------------------------------------------
# Eye and sub-eyes
# ----------------------------------------------------------------------------
@dataclass
class Eye:
    phase:   float          # UI after each symbol's centre reference
    indices: np.ndarray     # symbols used, positions in the sent sequence
    symbols: np.ndarray     # their values, -3 to +3
    samples: np.ndarray     # waveform at each symbol's sampling instant
    heights: np.ndarray     # lower, middle and upper sub-eye

    @property
    def worst(self):
        return int(np.argmin(self.heights))

    @property
    def worst_height(self):
        return float(self.heights.min())


@dataclass
class EyeScan:
    phases:  np.ndarray     # UI
    heights: np.ndarray     # sub-eye heights, one row a phase
    best:    Eye            # eye at the phase with the largest worst height
    width:   float          # UI around the best phase with the worst height above 0
    clipped: bool           # open range reached an end of the scan

    @property
    def best_phase(self):
        return self.best.phase

    @property
    def worst_heights(self):
        return self.heights.min(axis=1)


def eye_at_phase(t, v, symbols, t0, ui, phase, settle, tail=RECORD_TAIL):
    """Samples and sub-eye heights at t0 + (k + phase) * ui for symbol k.

    The record must hold the centre t0 + k * ui of every symbol from settle
    on and end at most `tail` UI after the last; a symbol whose sampling
    instant leaves the record is left out."""
    t, v = _waveform(t, v)
    phase = _scalar(phase, "phase")
    indices, symbols = _eye_symbols(t, symbols, t0, ui, settle, abs(phase), tail)
    samples = np.interp(t0 + (indices + phase) * ui, t, v)
    return Eye(phase, indices, symbols, samples, _subeyes(samples[None, :], symbols)[0])


def scan_eye(t, v, symbols, t0, ui, settle, phases=None, tail=RECORD_TAIL):
    """Sub-eyes over a phase scan, the best phase and the worst sub-eye width.

    The record is held to the rules of eye_at_phase; a symbol is left out
    when any phase of the scan samples it outside the record."""
    t, v = _waveform(t, v)
    phases = PHASE_SCAN if phases is None else finite(phases, "phases")
    if phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must hold at least two values in increasing order")
    indices, symbols = _eye_symbols(t, symbols, t0, ui, settle, np.abs(phases).max(), tail)
    samples = np.interp(t0 + (indices[None, :] + phases[:, None]) * ui, t, v)
    heights = _subeyes(samples, symbols)
    worst = heights.min(axis=1)
    best = int(np.argmax(worst))
    eye = Eye(float(phases[best]), indices, symbols, samples[best], heights[best])
    if worst[best] <= 0:
        return EyeScan(phases, heights, eye, 0.0, False)
    left,  left_clipped  = _open_edge(phases, worst, best, -1)
    right, right_clipped = _open_edge(phases, worst, best, +1)
    return EyeScan(phases, heights, eye, float(right - left), left_clipped or right_clipped)


def _eye_symbols(t, symbols, t0, ui, settle, reach, tail):
    symbols = pam4(symbols, "symbols")
    t0 = _scalar(t0, "t0")
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui must be positive, got {ui}")
    settle = _whole(settle, "settle")
    tail = _scalar(tail, "tail")
    if tail < 0:
        raise ValueError(f"tail must not be negative, got {tail}")
    if settle >= symbols.size:
        raise ValueError(f"settle {settle} leaves none of the {symbols.size} symbols")
    first, last = t0 + settle * ui, t0 + (symbols.size - 1) * ui
    if first < t[0] - ROUNDING * ui:
        raise ValueError(f"the record starts at {t[0]:.6g} s, after symbol {settle} at "
                         f"{first:.6g} s, the first one judged")
    if last > t[-1] + ROUNDING * ui:
        raise ValueError(f"the record ends at {t[-1]:.6g} s, before the last of {symbols.size} "
                         f"symbols at {last:.6g} s: the record is cut short")
    surplus = (t[-1] - last) / ui
    if surplus > tail:
        raise ValueError(f"the record runs {surplus:.1f} UI past the last of {symbols.size} "
                         f"symbols, more than {tail:g}: the symbol list is shorter than the record")
    indices = np.arange(settle, symbols.size)
    inside = (t0 + (indices - reach) * ui >= t[0]) & (t0 + (indices + reach) * ui <= t[-1])
    indices = indices[inside]
    missing = np.setdiff1d(SYMBOLS, symbols[indices])
    if missing.size:
        raise ValueError(f"the {indices.size} symbols inside the waveform after settle "
                         f"{settle} lack {missing.tolist()}")
    return indices, symbols[indices]


def subeye_heights(samples, symbols):
    """Lower, middle and upper sub-eye of samples taken at the given symbols."""
    samples, symbols = _every_level(samples, symbols)
    return _subeyes(samples[None, :], symbols)[0]


def _subeyes(samples, symbols):
    heights = np.empty((samples.shape[0], 3))
    for lower in range(3):
        upper_samples = samples[:, symbols == SYMBOLS[lower + 1]]
        lower_samples = samples[:, symbols == SYMBOLS[lower]]
        heights[:, lower] = upper_samples.min(axis=1) - lower_samples.max(axis=1)
    return heights


def _open_edge(phases, worst, best, step):
    index = best
    while 0 <= index + step < phases.size:
        if worst[index + step] <= 0:
            inside, outside = worst[index], worst[index + step]
            fraction = inside / (inside - outside)
            return phases[index] + fraction * (phases[index + step] - phases[index]), False
        index += step
    return phases[index], True


# ----------------------------------------------------------------------------
# Cursor fit
# ----------------------------------------------------------------------------
FIT_PRE  = 3            # pre-cursors fitted
FIT_POST = 8            # post-cursors fitted


@dataclass
class CursorFit:
    first:    int           # cursor of cursors[0], negative for a pre-cursor
    cursors:  np.ndarray    # volts a unit
    offset:   float         # volts
    residual: np.ndarray    # sample less the fit, volts

    @property
    def main(self):
        return float(self.cursors[-self.first])

    @property
    def residual_rms(self):
        return float(np.sqrt(np.mean(self.residual ** 2)))

    @property
    def residual_peak(self):
        return float(np.max(np.abs(self.residual)))


def fit_cursors(samples, indices, sent, pre=FIT_PRE, post=FIT_POST):
    """Least-squares cursors and offset of samples taken at sent[indices].

    Sample j is fitted as offset + sum_i c_i * sent[indices[j] - i] for
    i = -pre..post. What the fit leaves is the part of the record that no
    linear superposition of pulses can hold."""
    samples = finite(samples, "samples")
    pre, post = _whole(pre, "pre"), _whole(post, "post")
    columns = lagged(sent, indices, range(-pre, post + 1))
    if columns.shape[0] != samples.size:
        raise ValueError(f"{samples.size} samples for {columns.shape[0]} indices")
    matrix = np.hstack([columns, np.ones((samples.size, 1))])
    if samples.size < 2 * matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError(f"{samples.size} samples cannot fix {matrix.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    residual = samples - matrix @ solution
    return CursorFit(-pre, solution[:-1], float(solution[-1]), residual)


def lagged(sent, indices, lags):
    """sent[indices[j] - lag] as floats, one row a sample and one column a lag."""
    sent = pam4(sent, "sent")
    indices = np.asarray(indices)
    lags = np.asarray(list(lags))
    if indices.ndim != 1 or indices.size == 0 or indices.dtype.kind not in "iu":
        raise ValueError("indices must be a non-empty one-dimensional array of integers")
    if indices.min() - lags.max() < 0 or indices.max() - lags.min() >= sent.size:
        raise ValueError(f"indices {indices.min()} to {indices.max()} need symbols {lags.max()} "
                         f"before and {-lags.min()} after, outside the {sent.size} sent")
    return sent[indices[:, None] - lags[None, :]].astype(float)


# ----------------------------------------------------------------------------
# Level ratio
# ----------------------------------------------------------------------------
def level_means(samples, symbols):
    """Mean sample of each level, V0 (-3) to V3 (+3)."""
    samples, symbols = _every_level(samples, symbols)
    return np.array([samples[symbols == symbol].mean() for symbol in SYMBOLS])


def level_ratio(samples, symbols):
    """3 * min(V1 - V0, V2 - V1, V3 - V2) / (V3 - V0)."""
    means = level_means(samples, symbols)
    span = means[3] - means[0]
    if span <= 0:
        raise ValueError(f"outer levels inverted or equal: V0 {means[0]:.6g}, V3 {means[3]:.6g}")
    return float(3 * np.diff(means).min() / span)


# ----------------------------------------------------------------------------
# Edge delay
# ----------------------------------------------------------------------------
@dataclass
class Crossings:
    rising:  np.ndarray     # s
    falling: np.ndarray     # s


@dataclass
class EdgeDelay:
    rising:         float   # s, mean over rising pairs
    falling:        float   # s, mean over falling pairs
    rising_pairs:   int
    falling_pairs:  int

    @property
    def mean(self):
        return 0.5 * (self.rising + self.falling)


def crossings(t, vp, vn=None, hysteresis=0.0):
    """Zero crossings of vp - vn (or of vp alone), linearly interpolated."""
    t, vp = _waveform(t, vp)
    v = vp if vn is None else vp - _waveform(t, vn, "vn")[1]
    hysteresis = _scalar(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis}")
    return Crossings(_rising(t, v, hysteresis), _rising(t, -v, hysteresis))


def edge_delays(t, a, b, hysteresis=0.0, start=None):
    """Delay from each edge of a to the matching edge of b, rising and falling."""
    a_edges = crossings(t, a, hysteresis=hysteresis)
    b_edges = crossings(t, b, hysteresis=hysteresis)
    start = -np.inf if start is None else _scalar(start, "start")
    rising  = _paired_delays(a_edges.rising,  b_edges.rising,  start)
    falling = _paired_delays(a_edges.falling, b_edges.falling, start)
    for name, delays in (("rising", rising), ("falling", falling)):
        if delays.size == 0:
            raise ValueError(f"no {name} edge of a pairs with a {name} edge of b")
    # An inverted b pairs each edge with the opposite edge of a, one way late
    # and the other early, and their mean can pass for the true delay.
    delays = np.concatenate((rising, falling))
    if delays.max() > 0 > delays.min():
        raise ValueError(f"edge delays differ in sign: rising {rising.min():.4g} to "
                         f"{rising.max():.4g} s, falling {falling.min():.4g} to "
                         f"{falling.max():.4g} s; b may be inverted against a")
    return EdgeDelay(float(rising.mean()), float(falling.mean()), rising.size, falling.size)


def edge_delay(t, a, b, hysteresis=0.0, start=None):
    """Mean of the rising-edge and falling-edge delays from a to b, s."""
    return edge_delays(t, a, b, hysteresis, start).mean


def _rising(t, v, hysteresis):
    # Arm below -hysteresis, fire above +hysteresis; the crossing is the last
    # upward pass through zero before firing.
    state = np.where(v > hysteresis, 1, np.where(v < -hysteresis, -1, 0))
    known = np.maximum.accumulate(np.where(state != 0, np.arange(v.size), 0))
    held = state[known]
    fired = np.flatnonzero((held[:-1] == -1) & (held[1:] == 1)) + 1
    upward = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    segment = upward[np.searchsorted(upward, fired) - 1]
    fraction = -v[segment] / (v[segment + 1] - v[segment])
    return t[segment] + fraction * (t[segment + 1] - t[segment])


def _paired_delays(a, b, start):
    # Pair edges that are each other's nearest, so that a missing or extra
    # edge at either end of the record drops out instead of shifting pairs.
    a = a[a >= start]
    b = b[b >= start]
    if a.size == 0 or b.size == 0:
        return np.empty(0)
    to_b = _nearest(b, a)
    to_a = _nearest(a, b[to_b])
    mutual = to_a == np.arange(a.size)
    return b[to_b[mutual]] - a[mutual]


def _nearest(sorted_times, times):
    if sorted_times.size == 1:
        return np.zeros(times.size, dtype=int)
    right = np.clip(np.searchsorted(sorted_times, times), 1, sorted_times.size - 1)
    left = right - 1
    closer_left = np.abs(times - sorted_times[left]) <= np.abs(sorted_times[right] - times)
    return np.where(closer_left, left, right)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def pam4(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.dtype.kind not in "iu":
        raise ValueError(f"{name} must hold integer symbols, got {array.dtype}")
    bad = ~np.isin(array, SYMBOLS)
    if bad.any():
        raise ValueError(f"{name} holds {int(bad.sum())} values that are not -3, -1, +1 "
                         f"or +3 (first {array[bad][0]}); pass symbols, not levels or bits")
    return array.astype(np.int64)


def finite(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds {int(np.sum(~np.isfinite(array)))} NaN or infinite values")
    return array


def _every_level(samples, symbols):
    samples = finite(samples, "samples")
    symbols = pam4(symbols, "symbols")
    if samples.size != symbols.size:
        raise ValueError(f"{samples.size} samples for {symbols.size} symbols")
    missing = np.setdiff1d(SYMBOLS, symbols)
    if missing.size:
        raise ValueError(f"symbols lack {missing.tolist()}")
    return samples, symbols


def _waveform(t, v, name="v"):
    t = finite(t, "t")
    v = finite(v, name)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        first = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"t must strictly increase; t[{first + 1}] = {t[first + 1]:.6g} "
                         f"follows {t[first]:.6g}")
    return t, v


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _whole(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return int(value)
