# ============================================================================
# test_lms.py    Sign-sign LMS on synthetic tap pulses
# ============================================================================
import numpy as np
import pytest

from model import lms, pulses
from model.pulses import TAP_SPACING, UI, Waveform

STEP      = 5e-12
REFERENCE = 55.0                    # codes, 110 mV outer level
CHANNEL   = {-1: 0.15, 0: 1.0, 1: 0.35, 2: 0.10}
TOLERANCE = 1.5                     # weight codes of the tap's own gain at its cursor


def channel_taps(cursor_values, scale):
    """Each tap sees the channel pulse delayed by its place on the line.

    The channel pulse is sum_j c_j * cos^2(pi (t - jT) / 2T) over |t - jT| < T,
    so its cursors at the peak are exactly c_j * scale. The record starts
    1.5 UI before tap 0's pulse, which leads the channel's by 1.5 UI, so
    that it holds a settled UI before its first cursor."""
    time  = np.arange(-5 * UI, 8 * UI, STEP)
    volts = np.zeros_like(time)
    for cursor, value in cursor_values.items():
        x      = time - cursor * UI
        volts += value * np.where(np.abs(x) < UI, np.cos(np.pi * x / (2 * UI)) ** 2, 0.0)
    volts *= scale
    return [Waveform(np.interp(time - (k - 2) * TAP_SPACING, time, volts, left=0.0, right=0.0),
                     STEP, time[0]) for k in range(5)]


def symbols(seed=5, count=1023):
    return np.random.default_rng(seed).choice([-3.0, -1.0, 1.0, 3.0], count)


@pytest.fixture(scope="module")
def adapted():
    taps = channel_taps(CHANNEL, 60e-3)
    return taps, lms.adapt(taps, symbols(), REFERENCE, main=2)


# ----------------------------------------------------------------------------
# Convergence
# ----------------------------------------------------------------------------
def test_main_target_moves_the_reference(adapted):
    taps, free = adapted
    target = free.weights[2] - 4
    held = lms.adapt(taps, symbols(), REFERENCE, main=2, main_target=target)
    assert held.converged, held.reason
    assert target - 1 <= held.main_tap_range[0] <= held.main_tap_range[1] <= target + 1
    # a smaller main weight at the same gain needs a lower level
    assert held.reference < REFERENCE - 4
    assert abs(held.level_mv / 2.0 - held.reference) <= lms.LEVEL_TOLERANCE


def test_no_target_holds_the_reference(adapted):
    _, free = adapted
    assert free.reference == REFERENCE
    assert abs(free.level_mv / 2.0 - REFERENCE) <= lms.LEVEL_TOLERANCE

def test_weights_take_the_cancelling_signs(adapted):
    _, result = adapted
    assert result.converged, result.reason
    assert result.reason == ""
    assert result.weights[1] < 0
    assert result.weights[3] < 0
    assert 0 < result.weights[2] < 31


def test_side_cursors_zero_forced(adapted):
    taps, result = adapted
    pulse = pulses.combine(taps, result.weights)
    for tap, cursor in lms.CURSOR_MAPS[2].items():
        residual = pulse.at(result.phase + cursor * UI)
        gain     = abs(taps[tap].at(result.phase + cursor * UI)) / 31
        assert abs(residual) <= TOLERANCE * gain, (tap, cursor, residual, gain)


def test_level_reaches_reference_and_centre_stays(adapted):
    _, result = adapted
    level = 0.5 * (result.level_high - result.level_low)
    assert abs(level - REFERENCE) <= lms.LEVEL_TOLERANCE
    assert result.level_mv == pytest.approx(2.0 * level)
    assert abs(result.centre_mv) <= 4.0
    low, centre, high = result.thresholds_mv
    assert low < centre < high
    assert result.thresholds_mv == tuple(2.0 * c for c in result.threshold_codes)
    assert high - centre == pytest.approx(2 / 3 * result.level_mv, abs=2.0)
    assert result.errors_last == 0


def test_main_tap_range_in_last_window(adapted):
    _, result = adapted
    low, high = result.main_tap_range
    print(f"main_tap_range = {low} {high}")
    assert high - low <= 2
    assert low <= result.weights[2] <= high


def test_trace_has_one_row_a_window(adapted):
    _, result = adapted
    trace = result.trace.arrays()
    rows  = len(trace["errors"])
    assert rows % lms.WINDOWS == 0 and rows >= lms.WINDOWS
    assert trace["weights"].shape == (rows, 5)
    assert list(trace["polarity"][:4]) == [1, -1, 1, -1]
    assert trace["weights"][0][2] in (15, 16, 17)
    assert all(len(values) == rows for values in trace.values())


def test_main_on_tap_one_forces_its_own_cursors():
    taps   = channel_taps(CHANNEL, 60e-3)
    result = lms.adapt(taps, symbols(), REFERENCE)
    assert lms.MAIN_TAP == 1 and result.main_tap == 1
    assert result.converged, result.reason
    assert result.weights[0] < 0 and result.weights[2] < 0
    assert 0 < result.weights[1] < 31
    pulse = pulses.combine(taps, result.weights)
    for tap, cursor in lms.CURSOR_MAPS[1].items():
        residual = pulse.at(result.phase + cursor * UI)
        gain     = abs(taps[tap].at(result.phase + cursor * UI)) / 31
        assert abs(residual) <= TOLERANCE * gain, (tap, cursor, residual, gain)


def test_cursor_maps_give_each_side_tap_its_own_cursor():
    for main, cursor_map in lms.CURSOR_MAPS.items():
        assert sorted(cursor_map) == [tap for tap in range(5) if tap != main]
        assert len(set(cursor_map.values())) == 4 and 0 not in cursor_map.values()
    with pytest.raises(ValueError):
        lms.adapt(channel_taps(CHANNEL, 60e-3), symbols(), REFERENCE, main=3)


def test_hand_over_rounds_the_mean_of_recent_windows():
    windows = [(0, -8, 31, 1, 0)] * 10 + [(0, -7, 31, 0, 0)] * 30 + [(0, -8, 31, 0, 1)] * 34
    assert lms.hand_over(windows) == (0, -8, 31, 0, 1)
    assert lms.hand_over(windows, windows=30) == (0, -8, 31, 0, 1)
    assert lms.hand_over(windows, windows=74) == (0, -8, 31, 0, 0)
    with pytest.raises(ValueError):
        lms.hand_over([])


def test_adaptation_repeats_with_one_seed():
    taps   = channel_taps(CHANNEL, 60e-3)
    first  = lms.adapt(taps, symbols(9), REFERENCE, windows=40, rounds=1, main=2)
    second = lms.adapt(taps, symbols(9), REFERENCE, windows=40, rounds=1, main=2)
    assert first.weights == second.weights
    assert first.level_high == second.level_high


# ----------------------------------------------------------------------------
# Channels beyond reach
# ----------------------------------------------------------------------------
def test_small_pulse_ends_unconverged():
    # full scale gives 3 * 30 mV = 45 codes of outer level, short of 55
    result = lms.adapt(channel_taps(CHANNEL, 30e-3), symbols(), REFERENCE, main=2)
    assert not result.converged
    assert "level" in result.reason
    assert "tap 2 at full scale" in result.reason
    assert result.weights[2] == 31


def test_tiny_pulse_never_updates_and_says_so():
    result = lms.adapt(channel_taps(CHANNEL, 10e-3), symbols(), REFERENCE, windows=20, main=2)
    assert not result.converged
    assert "no sample decided" in result.reason
    assert result.weights == (0, 0, lms.START_MAIN, 0, 0)


# ----------------------------------------------------------------------------
# Slicer arithmetic
# ----------------------------------------------------------------------------
def test_thresholds_from_levels():
    # c = 5, L = 45: c - 30, c, c + 30
    assert lms.threshold_codes(50.0, -40.0) == (-25, 5, 35)
    assert lms.threshold_codes(200.0, 190.0) == (127, 127, 127)
    assert list(lms.decide(np.array([-0.2, -0.01, 0.02, 0.2]), (-25, 5, 35))) == [-3, -1, 1, 3]


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"level_reference": -5.0},
    {"level_reference": np.nan},
    {"windows": 0},
    {"window": 2.5},
    {"main_step": 1 / 64},
    {"weight_step": 0.1},
    {"start": [0, 0, 40, 0, 0]},
    {"start_level": -1.0},
    {"main_target": -1},
    {"main_target": 32},
    {"main_target": 2.5},
    {"main_target": 20, "level_reference": 55.5},
])
def test_bad_arguments_rejected(change):
    arguments = {"level_reference": REFERENCE, "windows": 2}
    arguments.update(change)
    with pytest.raises(ValueError):
        lms.adapt(channel_taps(CHANNEL, 60e-3), symbols(), **arguments)


@pytest.mark.parametrize("sequence", [[], [1.0, 3.0] * 20, [0.0, 1.0, 3.0, -1.0, -3.0] * 4,
                                      [np.nan, 1.0, 3.0, -1.0, -3.0] * 4])
def test_bad_symbols_rejected(sequence):
    with pytest.raises(ValueError):
        lms.adapt(channel_taps(CHANNEL, 60e-3), sequence, REFERENCE, windows=2)


def test_wrong_tap_count_rejected():
    with pytest.raises(ValueError):
        lms.adapt(channel_taps(CHANNEL, 60e-3)[:4], symbols(), REFERENCE, windows=2)
