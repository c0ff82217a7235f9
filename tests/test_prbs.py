# ============================================================================
# test_prbs.py    PRBS generators, Gray map and slicer decode
# ============================================================================

import numpy as np
import pytest

from model import prbs


# ----------------------------------------------------------------------------
# Generators
# ----------------------------------------------------------------------------
def test_prbs7_first_bits_from_all_ones_seed():
    expected = "0000001" "0000011" "000010"
    assert "".join(map(str, prbs.prbs7(20))) == expected


def test_prbs15_first_bits_from_all_ones_seed():
    expected = "0" * 14 + "1" + "0" * 13 + "11"
    assert "".join(map(str, prbs.prbs15(30))) == expected


@pytest.mark.parametrize("order, period, divisors", [
    (7,  127,   []),
    (15, 32767, [7, 31, 151, 217, 1057, 4681]),
])
def test_period_is_maximal(order, period, divisors):
    bits = prbs.prbs_bits(order, 2 * period)
    assert np.array_equal(bits[period:], bits[:period])
    assert bits[:period].sum() == (period + 1) // 2
    for divisor in divisors:
        assert not np.array_equal(bits[divisor:period], bits[:period - divisor])


@pytest.mark.parametrize("order, tap", [(7, 6), (15, 14)])
def test_recurrence_follows_polynomial(order, tap):
    bits = prbs.prbs_bits(order, 400)
    n = np.arange(order, 400)
    assert np.array_equal(bits[n], bits[n - order] ^ bits[n - tap])


def test_seed_changes_start_only():
    shifted = prbs.prbs7(254, seed=0x01)
    reference = prbs.prbs7(254)
    assert not np.array_equal(shifted[:127], reference[:127])
    offsets = [k for k in range(127) if np.array_equal(np.roll(reference[:127], -k), shifted[:127])]
    assert len(offsets) == 1


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 0x80), (15, 0), (9, None)])
def test_bad_order_or_seed_raises(order, seed):
    with pytest.raises(ValueError):
        prbs.prbs_bits(order, 10, seed)


def test_prbs7_symbols_repeat_every_127_and_cover_all_triples():
    symbols = prbs.prbs_symbols(7, 254)
    assert np.array_equal(symbols[127:], symbols[:127])
    triples = {tuple(symbols[k:k + 3]) for k in range(127)}
    assert len(triples) == 64


# ----------------------------------------------------------------------------
# Gray map
# ----------------------------------------------------------------------------
def test_gray_map_table():
    bits = [0, 0, 0, 1, 1, 1, 1, 0]
    assert prbs.bits_to_symbols(bits).tolist() == [-3, -1, 1, 3]
    assert prbs.bits_to_levels(bits).tolist() == [0, 1, 2, 3]
    assert prbs.symbols_to_bits([3, -3, 1, -1]).tolist() == [1, 0, 0, 0, 1, 1, 0, 1]


def test_gray_map_round_trip():
    bits = prbs.prbs15(2000)
    symbols = prbs.bits_to_symbols(bits)
    assert np.array_equal(prbs.symbols_to_bits(symbols), bits)
    assert np.array_equal(prbs.levels_to_symbols(prbs.symbols_to_levels(symbols)), symbols)


@pytest.mark.parametrize("call, argument", [
    (prbs.bits_to_symbols, [0, 1, 1]),
    (prbs.bits_to_symbols, [0, 2]),
    (prbs.bits_to_symbols, [0.0, 1.0]),
    (prbs.symbols_to_bits, [-3, 0, 3]),
    (prbs.symbols_to_bits, [[1, 3]]),
    (prbs.levels_to_symbols, [0, 4]),
])
def test_gray_map_rejects_bad_input(call, argument):
    with pytest.raises(ValueError):
        call(argument)


# ----------------------------------------------------------------------------
# Slicer decode
# ----------------------------------------------------------------------------
def test_decisions_give_level_symbol_and_bubbles():
    low  = [0, 1, 1, 1, 0, 0, 1, 0]
    mid  = [0, 0, 1, 1, 1, 0, 0, 1]
    high = [0, 0, 0, 1, 0, 1, 1, 1]
    decoded = prbs.levels_from_decisions(low, mid, high)
    assert decoded.levels.tolist()  == [0, 1, 2, 3, 1, 1, 2, 2]
    assert decoded.symbols.tolist() == [-3, -1, 1, 3, -1, -1, 1, 1]
    assert decoded.bubbles.tolist() == [False] * 4 + [True] * 4
    assert decoded.bubble_count == 4


def test_decode_chain_returns_bits_sent():
    bits = prbs.prbs7(254)
    levels = prbs.bits_to_levels(bits)
    decoded = prbs.levels_from_decisions(levels >= 1, levels >= 2, levels >= 3)
    assert decoded.bubble_count == 0
    assert np.array_equal(prbs.symbols_to_bits(decoded.symbols), bits)


@pytest.mark.parametrize("low, mid, high", [
    ([0, 1], [0], [0, 1]),
    ([0, 2], [0, 1], [0, 1]),
    ([], [], []),
])
def test_decisions_reject_bad_input(low, mid, high):
    with pytest.raises(ValueError):
        prbs.levels_from_decisions(low, mid, high)
