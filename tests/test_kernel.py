# ============================================================================
# test_kernel.py    Third-order symbol kernel
# ============================================================================
import numpy as np
import pytest

from model import kernel, prbs

CURSORS = np.array([-1e-3, -4e-3, 30e-3, 8e-3, -2e-3, 1e-3])   # lags -2..3
OFFSET  = 2e-3


def record(symbols, coefficients, gain=1.0):
    """Samples of a chain with the given kernel, and the pulses' linear samples."""
    indices = np.arange(24, symbols.size - 8)
    lags = np.arange(-2, CURSORS.size - 2)
    linear = symbols[indices[:, None] - lags[None, :]] @ CURSORS
    third = kernel.features(symbols, indices) @ coefficients
    return indices, gain * linear + third + OFFSET, linear


def single(term, value):
    coefficients = np.zeros(len(kernel.terms()))
    coefficients[kernel.terms().index(term)] = value
    return coefficients


# ----------------------------------------------------------------------------
# Known kernels
# ----------------------------------------------------------------------------
def test_fit_recovers_a_known_kernel():
    symbols = prbs.prbs_symbols(15, 224)
    coefficients = np.linspace(-0.2e-3, 0.3e-3, len(kernel.terms()))
    indices, samples, linear = record(symbols, coefficients)
    chain = kernel.fit(samples, linear, indices, symbols)
    assert chain.coefficients == pytest.approx(coefficients, abs=1e-12)
    assert chain.fit_rms == pytest.approx(0, abs=1e-12)
    assert chain.samples == indices.size


def test_kernel_predicts_another_sequence():
    coefficients = single("a0^2*a1", 0.15e-3)
    symbols = prbs.prbs_symbols(15, 224)
    indices, samples, linear = record(symbols, coefficients)
    chain = kernel.fit(samples, linear, indices, symbols)
    lane = prbs.prbs_symbols(7, 160)
    lane_indices = np.arange(24, 159)
    # sample n after a previous outer symbol and a present outer symbol
    expected = (lane[lane_indices] ** 2 - 5.0) * lane[lane_indices - 1] * 0.15e-3
    assert chain.apply(lane, lane_indices) == pytest.approx(expected, abs=1e-12)


def test_term_lands_on_its_own_lags():
    # a0^2*a1 and a1^2*a0 differ only by which lag is squared; a swap of the
    # lags or of their sign would put the value on the other or on a-1
    symbols = prbs.prbs_symbols(15, 224)
    indices, samples, linear = record(symbols, single("a0^2*a1", 0.2e-3))
    chain = kernel.fit(samples, linear, indices, symbols)
    names = kernel.terms()
    assert chain.coefficients[names.index("a0^2*a1")] == pytest.approx(0.2e-3, abs=1e-12)
    assert chain.coefficients[names.index("a1^2*a0")] == pytest.approx(0, abs=1e-12)
    assert chain.coefficients[names.index("a0^2*a-1")] == pytest.approx(0, abs=1e-12)


def test_linear_error_of_the_pulses_stays_out_of_the_kernel():
    # The record's chain has 10 % more gain than its pulses and no kernel
    symbols = prbs.prbs_symbols(15, 224)
    indices, samples, linear = record(symbols, np.zeros(len(kernel.terms())), gain=1.1)
    chain = kernel.fit(samples, linear, indices, symbols)
    assert np.abs(chain.coefficients).max() < 1e-12
    assert chain.fit_rms == pytest.approx(0, abs=1e-12)


def test_features_are_centred():
    symbols = np.array([-3, -1, 1, 3] * 16)
    rows = kernel.features(symbols, np.arange(4, 60))
    assert rows.shape == (56, len(kernel.terms()))
    # present symbol -3, -1 and +3: -27 + 24.6, -1 + 8.2 and 27 - 24.6
    column = kernel.terms().index("a0^3")
    assert rows[0, column] == pytest.approx(-2.4)
    assert rows[3, column] == pytest.approx(2.4)
    assert rows[1, column] == pytest.approx(-1 + 8.2)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", ["nan", "short", "levels", "outside", "few"])
def test_fit_rejects_garbled_input(change):
    symbols = prbs.prbs_symbols(15, 224)
    indices, samples, linear = record(symbols, single("a0^3", 0.1e-3))
    if change == "nan":
        samples = samples.copy()
        samples[5] = np.nan
    elif change == "short":
        linear = linear[:-1]
    elif change == "levels":
        symbols = symbols * 0.1
    elif change == "outside":
        indices = indices + 8
    elif change == "few":
        indices, samples, linear = indices[:60], samples[:60], linear[:60]
    with pytest.raises(ValueError):
        kernel.fit(samples, linear, indices, symbols)
