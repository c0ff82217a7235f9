# ============================================================================
# prbs.py    PRBS generators and the Gray-coded PAM4 map
# ============================================================================

from dataclasses import dataclass

import numpy as np

# order: (tap, all-ones seed)
POLYNOMIALS = {
    7:  (6,  0x7F),
    15: (14, 0x7FFF),
}

SYMBOLS = np.array([-3, -1, 1, 3])


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def prbs_bits(order, count, seed=None):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1) as 0/1."""
    if order not in POLYNOMIALS:
        raise ValueError(f"order must be one of {sorted(POLYNOMIALS)}, got {order}")
    tap, all_ones = POLYNOMIALS[order]
    if seed is None:
        seed = all_ones
    if not 0 < seed <= all_ones:
        raise ValueError(f"seed must be a non-zero {order}-bit value, got {seed:#x}")
    count = _count(count)
    # Bit i of the state holds the bit sent i + 1 steps ago, as in
    # state <= {state[order-2:0], state[order-1] ^ state[tap-1]}.
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & all_ones
        bits[index] = bit
    return bits


def prbs7(count, seed=None):
    return prbs_bits(7, count, seed)


def prbs15(count, seed=None):
    return prbs_bits(15, count, seed)


def prbs_symbols(order, count, seed=None):
    """PAM4 symbols -3, -1, +1, +3 from 2 * count PRBS bits."""
    return bits_to_symbols(prbs_bits(order, 2 * _count(count), seed))


# ----------------------------------------------------------------------------
# Gray map
# ----------------------------------------------------------------------------
def bits_to_levels(bits):
    bits = _binary(bits, "bits")
    if bits.size % 2:
        raise ValueError(f"bits must come in pairs, got {bits.size}")
    first, second = bits[0::2], bits[1::2]
    return (2 * first + (first ^ second)).astype(np.int64)


def levels_to_bits(levels):
    levels = _levels(levels)
    first = levels >> 1
    second = first ^ (levels & 1)
    bits = np.empty(2 * levels.size, dtype=np.int8)
    bits[0::2] = first
    bits[1::2] = second
    return bits


def levels_to_symbols(levels):
    return 2 * _levels(levels) - 3


def symbols_to_levels(symbols):
    symbols = _integers(symbols, "symbols")
    bad = ~np.isin(symbols, SYMBOLS)
    if bad.any():
        raise ValueError(f"symbols must be -3, -1, +1 or +3; "
                         f"{int(bad.sum())} are not (first {symbols[bad][0]})")
    return (symbols + 3) // 2


def bits_to_symbols(bits):
    """Gray map, first bit most significant: 00, 01, 11, 10 -> -3, -1, +1, +3."""
    return levels_to_symbols(bits_to_levels(bits))


def symbols_to_bits(symbols):
    return levels_to_bits(symbols_to_levels(symbols))


# ----------------------------------------------------------------------------
# Slicer decisions
# ----------------------------------------------------------------------------
@dataclass
class Decisions:
    levels:  np.ndarray     # 0 to 3, count of ones
    symbols: np.ndarray     # -3, -1, +1, +3
    bubbles: np.ndarray     # True where the three decisions are not a thermometer code

    @property
    def bubble_count(self):
        return int(self.bubbles.sum())


def levels_from_decisions(low, mid, high):
    """Level and symbol from the data slicers at c - 2L/3, c and c + 2L/3."""
    low  = _binary(low,  "low")
    mid  = _binary(mid,  "mid")
    high = _binary(high, "high")
    if not low.size == mid.size == high.size:
        raise ValueError(f"decisions differ in length: low {low.size}, "
                         f"mid {mid.size}, high {high.size}")
    if low.size == 0:
        raise ValueError("decisions are empty")
    # Take a bubble as its count of ones, which is the nearest level for a
    # single wrong decision, and flag it so the caller can count it.
    levels = low.astype(np.int64) + mid + high
    bubbles = (mid > low) | (high > mid)
    return Decisions(levels, levels_to_symbols(levels), bubbles)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------
def _count(count):
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    return int(count)


def _integers(values, name):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size and array.dtype.kind not in "iu":
        raise ValueError(f"{name} must hold integers, got {array.dtype}")
    return array.astype(np.int64)


def _binary(values, name):
    array = np.asarray(values)
    if array.dtype.kind == "b":
        array = array.astype(np.int64)
    array = _integers(array, name)
    bad = (array != 0) & (array != 1)
    if bad.any():
        raise ValueError(f"{name} must hold 0 or 1; {int(bad.sum())} do not "
                         f"(first {array[bad][0]})")
    return array


def _levels(levels):
    levels = _integers(levels, "levels")
    bad = (levels < 0) | (levels > 3)
    if bad.any():
        raise ValueError(f"levels must be 0 to 3; {int(bad.sum())} are not "
                         f"(first {levels[bad][0]})")
    return levels
