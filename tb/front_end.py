# ============================================================================
# front_end.py    Summing node and slicers around the logic
# ============================================================================
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import lms, prbs, pulses  # noqa: E402
from model.lane import SLICERS  # noqa: E402
from model.pulses import FULL_SCALE, TAPS, UI  # noqa: E402

DAC_STEP   = 2.0e-3            # V a slicer code
SAMPLES    = 4                 # even and odd samples a clk250 cycle
EVEN       = [SLICERS.index(name) for name in ("even_low", "even_mid", "even_high", "even_error")]
ODD        = [SLICERS.index(name) for name in ("odd_low", "odd_mid", "odd_high")]
WEIGHT     = 2.0 ** np.arange(28)


# ----------------------------------------------------------------------------
# Logic outputs
# ----------------------------------------------------------------------------
def signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def from_sign_magnitude(value):
    magnitude = value & 0x1F
    return -magnitude if value & 0x20 else magnitude


def pack(bits):
    """Demux word from a 7 x 4 array of decisions, bit 4*slicer + sample."""
    return int(np.asarray(bits, dtype=float).ravel() @ WEIGHT)


def thermometer(levels):
    """Decisions of three data slicers giving levels 0 to 3."""
    levels = np.asarray(levels)
    return np.stack([levels >= 1, levels >= 2, levels >= 3])


def demux_word(even_levels, odd_levels, even_error=(0, 0, 0, 0)):
    """Demux bits of four even and four odd symbols given as levels 0 to 3."""
    bits = np.zeros((7, SAMPLES), dtype=bool)
    bits[EVEN[:3]] = thermometer(even_levels)
    bits[EVEN[3]]  = np.asarray(even_error, dtype=bool)
    bits[ODD]      = thermometer(odd_levels)
    return pack(bits)


# ----------------------------------------------------------------------------
# Closed-loop front end
# ----------------------------------------------------------------------------
class FrontEnd:
    """Summing-node samples of a periodic symbol stream and their decisions.

    Each call to decide() takes the logic's present weights and codes and
    returns the demux word of the next eight symbols, even sample k before
    odd sample k. The path offset stands for the CTLE, line and tap offsets,
    and reaches the summing node through the taps' DC gain sum(w)/31, so it
    is absent while the weights are 0."""

    def __init__(self, tap_pulses, symbols, phase=None, slicer_offsets=None,
                 path_offset=0.0, noise=0.0, seed=1, main=lms.MAIN_TAP):
        self.taps     = pulses.check_taps(tap_pulses)
        if len(self.taps) != TAPS:
            raise ValueError(f"expected {TAPS} tap pulses")
        self.symbols  = pulses.check_symbols(symbols)
        self.levels   = prbs.symbols_to_levels(self.symbols.astype(int))
        self.offsets  = np.zeros(7) if slicer_offsets is None else np.asarray(slicer_offsets, float)
        self.path     = float(path_offset)
        self.noise    = float(noise)
        self.random   = np.random.default_rng(seed)
        self.position = 0
        self.sent     = []
        self.main     = main
        self.set_phase(pulses.peak_time(pulses.combine(self.taps, lms.main_start(main)))
                       if phase is None else phase)
        self.update(0, 0)

    def set_phase(self, phase):
        self.phase   = float(phase)
        self.samples = np.array([pulses.samples(p, self.symbols, self.phase, UI, periodic=True)
                                 for p in self.taps])

    def update(self, weights_bits, codes_bits):
        """Weights (5 x 6 bits, sign and magnitude) and codes (7 x 8 bits)."""
        self.weights = np.array([from_sign_magnitude((weights_bits >> 6 * k) & 0x3F)
                                 for k in range(TAPS)], dtype=float)
        self.codes   = np.array([signed(codes_bits >> 8 * s, 8) for s in range(7)], dtype=float)
        self.gain    = self.weights / FULL_SCALE
        self.bias    = self.path * self.gain.sum()
        self.even_threshold = (DAC_STEP * self.codes[EVEN] - self.offsets[EVEN])[:, None]
        self.odd_threshold  = (DAC_STEP * self.codes[ODD] - self.offsets[ODD])[:, None]

    def next_samples(self):
        index = (self.position + np.arange(2 * SAMPLES)) % self.symbols.size
        self.position = (self.position + 2 * SAMPLES) % self.symbols.size
        y = self.gain @ self.samples[:, index] + self.bias
        if self.noise:
            y = y + self.noise * self.random.standard_normal(y.size)
        return index, y

    def decide(self):
        index, y = self.next_samples()
        bits = np.empty((7, SAMPLES), dtype=bool)
        bits[EVEN] = y[0::2] > self.even_threshold
        bits[ODD]  = y[1::2] > self.odd_threshold
        return index, bits

    def decide_word(self):
        index, bits = self.decide()
        return index, bits, pack(bits)


def symbol_errors(index, bits, levels):
    """Data decisions of one cycle against the levels sent."""
    even = bits[EVEN[:3]].sum(axis=0)
    odd  = bits[ODD].sum(axis=0)
    got  = np.empty(2 * SAMPLES, dtype=int)
    got[0::2] = even
    got[1::2] = odd
    return int(np.count_nonzero(got != levels[index]))
