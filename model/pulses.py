# ============================================================================
# pulses.py    Tap pulse responses, cursors and symbol superposition
# ============================================================================
"""Pulse responses at the summing node and the waveforms built from them.

Conventions
    time      seconds; a waveform's sample i lies at start + i*step
    voltage   volts, differential at the summing node
    symbol    PAM4 units -3, -1, +1, +3; a pulse is the response to one
              isolated symbol of +1 unit
    weight    integer tap code -31..+31; code 31 is full scale
    phase     the absolute time, on the pulse's own axis, at which the main
              cursor is sampled; cursor i is p(phase + i*UI), i < 0 the
              pre-cursors. A sequence whose symbol 0 is launched as the
              isolated symbol was is sampled at n*UI + phase on that axis.

Five taps k = 0..4 sit 375 ps apart, the main one tap 1 or tap 2. For weights w
the combined pulse is the linear superposition

    p(t) = sum_k (w_k / 31) * p_k(t)

and a symbol stream a_n launched at n*UI gives

    y(t) = sum_n a_n * p(t - n*UI),      y_n = y(n*UI + phase) = sum_i c_i * a_(n-i)

with c_i = p(phase + i*UI) the cursors.
"""

import os
from dataclasses import dataclass

import numpy as np

# The symbol rate is 2 GBd; the stretch bench runs the lane at 2.4 GBd by
# setting LANE_BAUD for the whole process, so every module sees one UI.
BAUD        = float(os.environ.get("LANE_BAUD", "2e9"))
UI          = 1 / BAUD
TAP_SPACING = 0.75 * UI
TAPS        = 5
FULL_SCALE  = 31
PAM4_LEVELS = (-3.0, -1.0, 1.0, 3.0)

# A pulse must have settled to this fraction of its peak over the first UI
# of its record and at its last sample, since the cursors beyond the record
# are taken as zero. A check of the first sample alone passed a record cut at
# the zero crossing after a pre-cursor, which then went missing: the UI
# before the first cursor the record needs must lie in the record, settled.
# Its tail must also stay within the bound over the record's last nanosecond,
# taken as the cursors of that nanosecond summed and averaged over the phase:
# a slow tail just inside the bound at the last sample otherwise makes the eye
# depend on where the record stops. The average keeps a clocked slicer's
# kickback, a few picoseconds wide, from deciding. The channel's pulse at the
# pads falls to 0.35 % of its peak 4 ns after it, and a lane tap pulse is
# recorded from 1 ns before its symbol to 7 ns after.
SETTLED     = 0.02
SETTLE_SPAN = 1e-9        # seconds at the record's end whose cursors are summed


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Waveform:
    """Uniformly sampled signal: volts[i] at start + i*step seconds."""

    volts: np.ndarray
    step:  float
    start: float = 0.0

    def __post_init__(self):
        volts = np.asarray(self.volts, dtype=float)
        if volts.ndim != 1 or volts.size < 2:
            raise ValueError("waveform needs a one-dimensional array of at least two samples")
        if not np.all(np.isfinite(volts)):
            raise ValueError("waveform holds NaN or infinite samples")
        if not (np.isfinite(self.step) and self.step > 0):
            raise ValueError(f"time step must be positive, got {self.step}")
        if not np.isfinite(self.start):
            raise ValueError("waveform start must be finite")
        volts.setflags(write=False)
        object.__setattr__(self, "volts", volts)
        object.__setattr__(self, "step", float(self.step))
        object.__setattr__(self, "start", float(self.start))

    @property
    def time(self):
        return self.start + self.step * np.arange(self.volts.size)

    @property
    def end(self):
        return self.start + self.step * (self.volts.size - 1)

    def at(self, times):
        """Linear interpolation; zero outside the record."""
        times = np.asarray(times, dtype=float)
        if not np.all(np.isfinite(times)):
            raise ValueError("sample times must be finite")
        return np.interp(times, self.time, self.volts, left=0.0, right=0.0)


@dataclass(frozen=True)
class Cursors:
    """Baud-spaced samples of a pulse: volts[j] is cursor first + j."""

    first: int
    volts: np.ndarray

    @property
    def index(self):
        return self.first + np.arange(self.volts.size)

    @property
    def main(self):
        return self.at(0)

    def at(self, cursor):
        j = cursor - self.first
        return float(self.volts[j]) if 0 <= j < self.volts.size else 0.0

    @property
    def isi(self):
        """All cursors but the main one."""
        return self.volts[self.index != 0]


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def check_weights(weights, taps=TAPS):
    weights = np.asarray(weights)
    if weights.shape != (taps,):
        raise ValueError(f"expected {taps} weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights.astype(float))):
        raise ValueError("weights hold NaN or infinite values")
    if np.any(weights != np.round(weights)) or np.any(np.abs(weights) > FULL_SCALE):
        raise ValueError(f"weights must be integers within -{FULL_SCALE}..{FULL_SCALE}")
    return weights.astype(int)


def check_symbols(symbols, levels=PAM4_LEVELS):
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or symbols.size == 0:
        raise ValueError("symbols must be a non-empty one-dimensional sequence")
    if not np.all(np.isin(symbols, levels)):
        raise ValueError(f"symbols must be PAM4 levels {levels}")
    return symbols


def check_taps(tap_pulses):
    if isinstance(tap_pulses, Waveform) or len(tap_pulses) == 0:
        raise ValueError("expected a sequence of tap pulses")
    for pulse in tap_pulses:
        if not isinstance(pulse, Waveform):
            raise ValueError("tap pulses must be Waveform objects")
    first = tap_pulses[0]
    for pulse in tap_pulses[1:]:
        if (pulse.volts.size != first.volts.size
                or not np.isclose(pulse.step, first.step, rtol=1e-6, atol=0)
                or not np.isclose(pulse.start, first.start, rtol=0, atol=1e-3 * first.step)):
            raise ValueError("tap pulses must share one time grid")
    return list(tap_pulses)


def check_settled(pulse, ui=UI):
    """Refuses a pulse whose record starts or ends before it has settled.

    The record must hold a UI of settled signal before the first cursor it
    needs, that is before its first sample beyond SETTLED of its peak."""
    if not isinstance(pulse, Waveform):
        raise ValueError("expected a Waveform pulse")
    peak = float(np.abs(pulse.volts).max())
    lead = int(np.ceil(ui / pulse.step - 1e-6))
    if pulse.volts.size <= lead:
        raise ValueError(f"pulse record of {pulse.volts.size} samples spans less than a UI, "
                         f"{ui * 1e12:.0f} ps")
    early = np.flatnonzero(np.abs(pulse.volts[:lead + 1]) > SETTLED * peak)
    if early.size:
        index = int(early[0])
        value = float(pulse.volts[index])
        raise ValueError(f"pulse has not settled at the start of its record: "
                         f"{value * 1e3:.3g} mV at {pulse.time[index] * 1e12:.0f} ps, "
                         f"{index * pulse.step * 1e12:.0f} ps after the record starts, is "
                         f"{abs(value) / peak:.1%} of its {peak * 1e3:.3g} mV peak, more than "
                         f"{SETTLED:.0%}; the record must hold a settled UI "
                         f"({ui * 1e12:.0f} ps) before the first cursor it needs")
    value = float(pulse.volts[-1])
    if abs(value) > SETTLED * peak:
        raise ValueError(f"pulse has not settled at the end of its record: "
                         f"{value * 1e3:.3g} mV at {pulse.end * 1e12:.0f} ps is "
                         f"{abs(value) / peak:.1%} of its {peak * 1e3:.3g} mV peak, "
                         f"more than {SETTLED:.0%}")
    span = min(pulse.volts.size, int(round(SETTLE_SPAN / pulse.step)))
    tail = float(np.abs(pulse.volts[-span:]).mean()) * span * pulse.step / ui
    if tail > SETTLED * peak:
        raise ValueError(f"pulse has not settled at the end of its record: its cursors "
                         f"over the last {span * pulse.step * 1e9:.3g} ns sum to "
                         f"{tail * 1e3:.3g} mV on average over the phase, "
                         f"{tail / peak:.1%} of its {peak * 1e3:.3g} mV peak, "
                         f"more than {SETTLED:.0%}")
    return pulse


# ----------------------------------------------------------------------------
# Combination and cursors
# ----------------------------------------------------------------------------
def combine(tap_pulses, weights):
    """p(t) = sum_k (w_k / 31) p_k(t) for integer weights w_k."""
    taps    = check_taps(tap_pulses)
    weights = check_weights(weights, len(taps))
    volts   = sum((w / FULL_SCALE) * p.volts for w, p in zip(weights, taps))
    return Waveform(volts, taps[0].step, taps[0].start)


def peak_time(pulse):
    """Time of the pulse's largest sample, taken as the main cursor."""
    return pulse.start + pulse.step * int(np.argmax(pulse.volts))


def cursors(pulse, phase, ui=UI):
    """Cursors c_i = p(phase + i*UI) over the whole record of the pulse.

    The phase must lie within the record: outside it the main cursor reads
    zero and the sub-eyes the negative sum of the pulse's samples."""
    check_settled(pulse, ui)
    if not np.isfinite(phase):
        raise ValueError("phase must be finite")
    margin = 1e-6 * pulse.step
    if not pulse.start - margin <= phase <= pulse.end + margin:
        raise ValueError(f"sampling phase {phase * 1e12:.1f} ps lies outside the pulse's record, "
                         f"{pulse.start * 1e12:.1f} to {pulse.end * 1e12:.1f} ps")
    first = int(np.ceil((pulse.start - phase) / ui - 1e-9))
    last  = int(np.floor((pulse.end - phase) / ui + 1e-9))
    first = min(first, 0)
    last  = max(last, 0)
    index = np.arange(first, last + 1)
    return Cursors(first, pulse.at(phase + index * ui))


# ----------------------------------------------------------------------------
# Superposition on a symbol sequence
# ----------------------------------------------------------------------------
def waveform(pulse, symbols, ui=UI):
    """y(t) = sum_n a_n p(t - n*UI) on the pulse's grid, until the last tail ends."""
    symbols = check_symbols(symbols)
    check_settled(pulse, ui)
    shift   = ui / pulse.step
    length  = pulse.volts.size + int(np.ceil((symbols.size - 1) * shift - 1e-9))
    if np.isclose(shift, round(shift), rtol=0, atol=1e-6):
        train = np.zeros((symbols.size - 1) * int(round(shift)) + 1)
        train[::int(round(shift))] = symbols
        volts = np.convolve(train, pulse.volts)
        volts = np.pad(volts, (0, max(0, length - volts.size)))[:length]
    else:
        time  = pulse.start + pulse.step * np.arange(length)
        volts = np.zeros(length)
        for n, a in enumerate(symbols):
            volts += a * pulse.at(time - n * ui)
    return Waveform(volts, pulse.step, pulse.start)


def samples(pulse, symbols, phase, ui=UI, periodic=False):
    """y_n = y(n*UI + phase) for each symbol n, without noise, jitter or offset.

    A finite sequence has nothing before its first symbol or after its last;
    a periodic one repeats without end, as a PRBS generator does."""
    symbols = check_symbols(symbols)
    taps    = cursors(pulse, phase, ui)
    y       = np.zeros(symbols.size)
    for i, c in zip(taps.index, taps.volts):
        if periodic:
            y += c * np.roll(symbols, i)
        elif abs(i) < symbols.size:
            if i >= 0:
                y[i:] += c * symbols[:symbols.size - i]
            else:
                y[:i] += c * symbols[-i:]
    return y
