# ============================================================================
# pda.py    PAM4 peak-distortion analysis and 1e-6 budget
# ============================================================================
"""Worst-case sub-eyes of a pulse, and the voltage and timing budget at 1e-6.

Convention: symbols take the levels l = -3, -1, +1, +3 in units, and the pulse
is the response to one symbol of +1 unit. At a phase with cursors
c_i = p(phase + i*UI), i < 0 the pre-cursors and c_0 = h0 the main cursor,
the sample of symbol n is

    y_n = l_n * h0 + sum_(i != 0) c_i * l_(n-i)

The interfering sum ranges, over every sequence, from

    isi_low  = sum_(i != 0) min(l_min * c_i, l_max * c_i)
    isi_high = sum_(i != 0) max(l_min * c_i, l_max * c_i)

which for symmetric levels +-3 is -+3 * sum|c_i|. Sub-eye s lies between
levels l_s and l_(s+1); its lowest upper rail and highest lower rail give

    height_s = (l_(s+1) - l_s) * h0 - (isi_high - isi_low)
             = 2*h0 - 2*3*sum|c_i|                       (levels -3, -1, +1, +3)

so the three sub-eyes are equal unless the levels are compressed. Compression
enters as the levels argument, the symbol values the chain reproduces (for
example (-2.85, -1, 1, 2.85) in units); heights are in volts.

Budget at an estimated 1e-6. Offset moves a threshold towards one rail and
noise reaches both; the margin on the nearer rail is height/2 - Q*sigma - offset,
and the sub-eye open at 1e-6 is twice that:

    height_1e6 = height - 2*(Q*sigma_noise + offset)
    width_1e6  = width{phases where height_1e6 > 0} - 2*Q*sigma_jitter

with Q = 4.75, sigma_noise = 2 mVrms, offset = 10 mV (worst trimmed) and
sigma_jitter = 0.02 UI rms: 39 mV and 0.19 UI come off. The height is taken
at the best phase, the maximum of the worst sub-eye over phases within one UI
of the pulse's peak, and carries no jitter term; the width keeps the voltage
budget at every phase. Both go negative when the eye is closed.

Cursors beyond the pulse's record count as zero, so a pulse that has not
settled at both ends of its record, over a UI at its start, is refused
(pulses.SETTLED), and so is a phase outside the record (pulses.cursors).
"""

from dataclasses import dataclass

import numpy as np

from model import pulses
from model.pulses import PAM4_LEVELS, UI

Q            = 4.75         # 1e-6, one-sided
NOISE_RMS    = 2.0e-3       # V at the summing node
JITTER_RMS   = 0.02         # UI
OFFSET       = 10.0e-3      # V, worst trimmed, data and error slicer


# ----------------------------------------------------------------------------
# Sub-eyes at one phase
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class SubEyes:
    """Worst-case sub-eyes at one phase, in volts, lowest sub-eye first."""

    main:     float
    isi_low:  float
    isi_high: float
    heights:  tuple
    centres:  tuple

    @property
    def worst(self):
        return min(self.heights)


def check_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must be four finite values in rising order")
    return levels


def worst_isi(cursors, levels=PAM4_LEVELS):
    """(isi_low, isi_high): the extremes of sum_(i != 0) c_i * l_(n-i)."""
    levels = check_levels(levels)
    isi    = np.asarray(cursors.isi, dtype=float)
    low    = np.minimum(levels[0] * isi, levels[-1] * isi).sum()
    high   = np.maximum(levels[0] * isi, levels[-1] * isi).sum()
    return float(low), float(high)


def subeyes(cursors, levels=PAM4_LEVELS):
    """height_s = (l_(s+1) - l_s)*h0 - (isi_high - isi_low), for s = 0, 1, 2."""
    levels    = check_levels(levels)
    h0        = cursors.main
    low, high = worst_isi(cursors, levels)
    heights   = tuple(float((upper - lower) * h0 - (high - low))
                      for lower, upper in zip(levels[:-1], levels[1:]))
    centres   = tuple(float(0.5 * ((upper + lower) * h0 + high + low))
                      for lower, upper in zip(levels[:-1], levels[1:]))
    return SubEyes(float(h0), low, high, heights, centres)


def worst_height(pulse, phase, ui=UI, levels=PAM4_LEVELS):
    return subeyes(pulses.cursors(pulse, phase, ui), levels).worst


def sequence_heights(samples, symbols):
    """Sub-eye heights seen on one sequence, min(y | l_(s+1)) - max(y | l_s), in volts.

    This is the model's figure against the transistor lane on the lane's own
    symbols (-3, -1, +1, +3) and phase; the peak-distortion heights bound it
    from below."""
    levels  = np.asarray(PAM4_LEVELS)
    samples = np.asarray(samples, dtype=float)
    symbols = pulses.check_symbols(symbols)
    if samples.shape != symbols.shape or not np.all(np.isfinite(samples)):
        raise ValueError("samples must be finite and match the symbols one to one")
    if not np.all(np.isin(levels, symbols)):
        raise ValueError("every level must occur in the sequence")
    return tuple(float(samples[symbols == upper].min() - samples[symbols == lower].max())
                 for lower, upper in zip(levels[:-1], levels[1:]))


# ----------------------------------------------------------------------------
# Phase scan
# ----------------------------------------------------------------------------
def scan(pulse, ui=UI, levels=PAM4_LEVELS, resolution=None):
    """Worst sub-eye height at phases within one UI either side of the peak."""
    resolution = pulse.step if resolution is None else resolution
    if not (np.isfinite(resolution) and 0 < resolution <= ui / 8):
        raise ValueError("phase resolution must be positive and at most UI/8")
    centre  = pulses.peak_time(pulse)
    count   = int(np.ceil(ui / resolution))
    phases  = centre + resolution * np.arange(-count, count + 1)
    heights = np.array([worst_height(pulse, phase, ui, levels) for phase in phases])
    return phases, heights


def open_span(phases, heights, best):
    """(start, end) of the run of positive heights around index best, edges interpolated."""
    if heights[best] <= 0:
        return float(phases[best]), float(phases[best])
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < heights.size - 1 and heights[right + 1] > 0:
        right += 1
    start = phases[left]
    if left > 0:
        start -= (phases[left] - phases[left - 1]) * heights[left] / (heights[left] - heights[left - 1])
    end = phases[right]
    if right < heights.size - 1:
        end += (phases[right + 1] - phases[right]) * heights[right] / (heights[right] - heights[right + 1])
    return float(start), float(end)


def open_width(phases, heights, best):
    start, end = open_span(phases, heights, best)
    return end - start


# ----------------------------------------------------------------------------
# Budget at 1e-6
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Budget:
    """Peak-distortion eye and its 1e-6 budget; heights in mV, widths in UI."""

    phase:                  float   # s, phase of the best worst-sub-eye height
    centre:                 float   # s, middle of the phases where the worst sub-eye is open
    main_mv:                float   # h0, one unit
    isi_sum_mv:             float   # sum|c_i|, i != 0
    subeye_heights_mv:      tuple   # lowest sub-eye first
    worst_height_mv:        float
    eye_width_ui:           float   # worst sub-eye above zero
    eye_height_1e6_mv:      float   # negative when closed
    subeye_heights_1e6_mv:  tuple
    eye_width_1e6_ui:       float   # negative when closed
    margin_mv:              float   # 2*(Q*sigma_noise + offset)
    open_1e6:               bool


def budget(pulse, ui=UI, levels=PAM4_LEVELS, noise=NOISE_RMS, jitter=JITTER_RMS,
           offset=OFFSET, q=Q, resolution=None):
    """Sub-eyes at the best phase and the 1e-6 budget of the module docstring."""
    for name, value in (("noise", noise), ("jitter", jitter), ("offset", offset), ("q", q)):
        if not (np.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be finite and not negative")
    phases, heights = scan(pulse, ui, levels, resolution)
    best        = int(np.argmax(heights))
    phase       = float(phases[best])
    taps        = pulses.cursors(pulse, phase, ui)
    eyes        = subeyes(taps, levels)
    margin      = 2.0 * (q * noise + offset)
    start, end  = open_span(phases, heights, best)
    width_1e6   = open_width(phases, heights - margin, best) / ui - 2.0 * q * jitter
    height_1e6  = eyes.worst - margin
    return Budget(
        phase                 = phase,
        centre                = 0.5 * (start + end),
        main_mv               = 1e3 * eyes.main,
        isi_sum_mv            = 1e3 * float(np.abs(taps.isi).sum()),
        subeye_heights_mv     = tuple(1e3 * h for h in eyes.heights),
        worst_height_mv       = 1e3 * eyes.worst,
        eye_width_ui          = (end - start) / ui,
        eye_height_1e6_mv     = 1e3 * height_1e6,
        subeye_heights_1e6_mv = tuple(1e3 * (h - margin) for h in eyes.heights),
        eye_width_1e6_ui      = width_1e6,
        margin_mv             = 1e3 * margin,
        open_1e6              = bool(height_1e6 > 0 and width_1e6 > 0),
    )


# ----------------------------------------------------------------------------
# Best weights near a set
# ----------------------------------------------------------------------------
SHORTLIST = 8             # candidates scored again by budget()


def best_near(tap_pulses, weights, span=2, ui=UI, levels=PAM4_LEVELS):
    """Weights within span codes of weights, on every tap, with the highest 1e-6 eye.

    At one phase each cursor is linear in the weights, so every candidate is
    ranked at once on a phase grid one UI either side of the given weights'
    peak. The best few, and the given weights, are then scored again by
    budget(), which scans each pulse's own phases. Returns the weights and
    their Budget."""
    taps    = pulses.check_taps(tap_pulses)
    weights = pulses.check_weights(weights, len(taps))
    levels  = check_levels(levels)
    if int(span) != span or span < 0:
        raise ValueError("span must be a whole count of codes")
    for pulse in taps:
        pulses.check_settled(pulse, ui)

    ranges = [np.arange(max(-pulses.FULL_SCALE, w - span), min(pulses.FULL_SCALE, w + span) + 1)
              for w in weights]
    grid   = np.stack(np.meshgrid(*ranges, indexing="ij"), axis=-1).reshape(-1, len(taps))
    centre = pulses.peak_time(pulses.combine(taps, weights))
    step   = taps[0].step
    count  = int(np.ceil(ui / step))
    index  = np.arange(int(np.floor((taps[0].start - centre) / ui)) - 2,
                       int(np.ceil((taps[0].end - centre) / ui)) + 3)
    main   = index == 0
    gaps   = np.diff(levels)
    spread = levels[-1] - levels[0]
    best   = np.full(len(grid), -np.inf)
    for phase in centre + step * np.arange(-count, count + 1):
        per_tap = np.array([p.at(phase + index * ui) for p in taps]) / pulses.FULL_SCALE
        values  = grid @ per_tap
        h0      = values[:, main][:, 0]
        isi     = np.abs(values[:, ~main]).sum(axis=1)
        worst   = np.min(gaps[None, :] * h0[:, None], axis=1) - spread * isi
        best    = np.maximum(best, worst)

    shortlist = {tuple(int(v) for v in grid[i]) for i in np.argsort(best)[::-1][:SHORTLIST]}
    shortlist.add(tuple(int(v) for v in weights))
    scored = [(budget(pulses.combine(taps, candidate), ui, levels), candidate)
              for candidate in sorted(shortlist)]
    eye, chosen = max(scored, key=lambda item: item[0].eye_height_1e6_mv)
    return chosen, eye
