# ============================================================================
# test_pulses.py    Pulse combination, cursors and superposition
# ============================================================================
import numpy as np
import pytest

from model import channel, pulses
from model.pulses import UI, Waveform

STEP = 250e-12


def flat_taps(value=0.0, length=8):
    return [Waveform(np.full(length, value), STEP) for _ in range(5)]


def spike_taps():
    taps = []
    for k in range(5):
        volts = np.zeros(12)
        volts[2 + k] = 31e-3 * (k + 1)
        taps.append(Waveform(volts, STEP))
    return taps


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------
def test_combine_is_weighted_sum():
    taps     = spike_taps()
    combined = pulses.combine(taps, [31, -31, 0, 15, 2])
    expected = np.zeros(12)
    expected[2] = 31e-3
    expected[3] = -62e-3
    expected[5] = 15 / 31 * 124e-3
    expected[6] = 2 / 31 * 155e-3
    assert np.allclose(combined.volts, expected, rtol=0, atol=1e-15)
    assert combined.step == STEP


def test_combine_zero_weights_gives_zero():
    assert not np.any(pulses.combine(spike_taps(), [0, 0, 0, 0, 0]).volts)


# ----------------------------------------------------------------------------
# Cursors and peak
# ----------------------------------------------------------------------------
def test_cursors_and_peak():
    time   = np.arange(-4, 6) * UI
    values = np.array([0, 0, 0, -10, 100, 15, -5, 0, 0, 0]) * 1e-3
    grid   = np.arange(-4 * UI, 5 * UI + 1e-15, 10e-12)
    pulse  = Waveform(np.interp(grid, time, values), 10e-12, -4 * UI)
    assert pulses.peak_time(pulse) == pytest.approx(0.0, abs=1e-15)
    taps = pulses.cursors(pulse, 0.0)
    assert taps.main == pytest.approx(0.100)
    assert taps.at(-1) == pytest.approx(-0.010)
    assert taps.at(1) == pytest.approx(0.015)
    assert taps.at(2) == pytest.approx(-0.005)
    assert taps.at(40) == 0.0
    assert np.abs(taps.isi).sum() == pytest.approx(0.030)
    shifted = pulses.cursors(pulse, 0.25 * UI)
    assert shifted.main == pytest.approx(0.75 * 0.100 + 0.25 * 0.015)


# ----------------------------------------------------------------------------
# Superposition on symbols
# ----------------------------------------------------------------------------
def test_waveform_matches_hand_sum():
    # a settled UI, two samples, before the pulse
    pulse = Waveform([0.0, 0.0, 0.0, 1e-3, 0.5e-3, 0.0, 0.0, 0.0, 0.0, 0.0], STEP)
    wave  = pulses.waveform(pulse, [1, -3, 3])
    # y = p(t) - 3 p(t - T) + 3 p(t - 2T), T two samples
    expected = np.array([0, 0, 0, 1, 0.5, -3, -1.5, 3, 1.5, 0, 0, 0, 0, 0]) * 1e-3
    assert np.allclose(wave.volts, expected, rtol=0, atol=1e-15)


def test_waveform_off_grid_matches_hand_sum():
    # a settled UI, three samples of 200 ps, before the pulse
    pulse = Waveform([0.0, 0.0, 0.0, 0.0, 1e-3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 200e-12)
    wave  = pulses.waveform(pulse, [1, -1])
    # second pulse peaks at 1300 ps: samples at 1200 and 1400 ps read half of it
    expected = np.array([0, 0, 0, 0, 1, 0, -0.5, -0.5, 0, 0, 0, 0, 0, 0]) * 1e-3
    assert np.allclose(wave.volts, expected, rtol=0, atol=1e-15)


def test_samples_match_waveform_at_phase():
    rng     = np.random.default_rng(3)
    symbols = rng.choice([-3, -1, 1, 3], 40)
    time    = np.arange(-UI, 7 * UI, 50e-12)
    pulse   = Waveform(np.exp(-0.5 * ((time - 1.2 * UI) / (0.4 * UI)) ** 2) * 40e-3, 50e-12, -UI)
    phase   = 1.2 * UI
    wave    = pulses.waveform(pulse, symbols)
    y       = pulses.samples(pulse, symbols, phase)
    assert np.allclose(y, wave.at(phase + UI * np.arange(40)), rtol=0, atol=1e-12)


def test_periodic_samples_wrap():
    time   = np.arange(-2, 3) * UI
    pulse  = Waveform(np.interp(np.arange(-3 * UI, 4 * UI + 1e-15, 50e-12), time, [0, 0.2, 1.0, 0.3, 0]),
                      50e-12, -3 * UI)
    y = pulses.samples(pulse, [1, 3, -1], 0.0, periodic=True)
    # y_n = 0.2 a_(n+1) + a_n + 0.3 a_(n-1), indices modulo 3
    assert np.allclose(y, [0.2 * 3 + 1 - 0.3, 0.2 * -1 + 3 + 0.3, 0.2 * 1 - 1 + 0.9])


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("volts", [[], [1.0], [0.0, np.nan, 0.0], [[0.0, 1.0], [1.0, 0.0]], [0.0, np.inf]])
def test_bad_waveform_rejected(volts):
    with pytest.raises(ValueError):
        Waveform(volts, STEP)


@pytest.mark.parametrize("step", [0.0, -1e-12, np.nan])
def test_bad_step_rejected(step):
    with pytest.raises(ValueError):
        Waveform([0.0, 1.0], step)


@pytest.mark.parametrize("weights", [[0, 0, 31, 0], [0, 0, 32, 0, 0], [0, 0, 1.5, 0, 0],
                                     [0, 0, np.nan, 0, 0], [[0, 0, 31, 0, 0]]])
def test_bad_weights_rejected(weights):
    with pytest.raises(ValueError):
        pulses.combine(flat_taps(), weights)


def test_taps_on_different_grids_rejected():
    taps = flat_taps()
    taps[3] = Waveform(np.zeros(9), STEP)
    with pytest.raises(ValueError):
        pulses.combine(taps, [0, 0, 31, 0, 0])
    with pytest.raises(ValueError):
        pulses.combine([], [])


def test_taps_on_different_steps_rejected():
    taps = [Waveform(np.zeros(40), 5e-12) for _ in range(5)]
    taps[1] = Waveform(np.zeros(40), 10e-12)
    with pytest.raises(ValueError, match="one time grid"):
        pulses.combine(taps, [0, -3, 31, 0, 0])


@pytest.mark.parametrize("symbols", [[], [1, 2, 3], [1, np.nan], [[1, 3], [3, 1]]])
def test_bad_symbols_rejected(symbols):
    pulse = Waveform([0.0, 1e-3, 0.0], STEP)
    with pytest.raises(ValueError):
        pulses.waveform(pulse, symbols)
    with pytest.raises(ValueError):
        pulses.samples(pulse, symbols, 0.0)


def test_bad_phase_rejected():
    with pytest.raises(ValueError):
        pulses.cursors(Waveform([0.0, 1e-3, 0.0], STEP), np.nan)


# ----------------------------------------------------------------------------
# Pulses that have not settled
# ----------------------------------------------------------------------------
def tailed_pulse(first, last):
    """100 mV triangle of 1 UI half-width with steps at the record's ends,
    in fractions of the peak."""
    time  = np.arange(-4 * UI, 6 * UI + 1e-15, 10e-12)
    volts = 0.1 * np.clip(1 - np.abs(time) / UI, 0, None)
    volts[0]  = 0.1 * first
    volts[-1] = 0.1 * last
    return Waveform(volts, 10e-12, time[0])


@pytest.mark.parametrize("first, last", [(0.04, 0.0), (0.0, 0.04), (-0.04, 0.0), (0.0, -0.04),
                                         (0.04, 0.01), (0.01, 0.04)])
def test_pulse_not_settled_at_an_end_is_refused(first, last):
    pulse = tailed_pulse(first, last)
    end   = "start" if abs(first) > abs(last) else "end"
    with pytest.raises(ValueError, match=f"not settled at the {end}"):
        pulses.cursors(pulse, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        pulses.waveform(pulse, [1, -3, 3])
    with pytest.raises(ValueError, match="not settled"):
        pulses.samples(pulse, [1, -3, 3], 0.0)


def test_pulse_settled_within_the_limit_is_accepted():
    pulse = tailed_pulse(-0.01, 0.01)
    taps  = pulses.cursors(pulse, 0.0)
    assert taps.main == pytest.approx(0.1)
    assert taps.at(-4) == pytest.approx(-0.001)
    assert np.abs(taps.isi).sum() <= 0.002 + 1e-12
    assert pulses.samples(pulse, [1, -3, 3], 0.0) == pytest.approx([0.1, -0.3, 0.3])


def channel_pulse(before, after):
    """The channel's pulse at the pads over a record around its symbol."""
    time, volts = channel.pulse_response(UI, time_step=5e-12, span=40e-9)
    grid = np.arange(-before, after, 5e-12)
    return Waveform(np.interp(grid, np.real(time), np.real(volts)), 5e-12, -before)


def test_channel_pulse_over_a_lane_record_is_settled():
    pulse = channel_pulse(1e-9, 7e-9)
    taps  = pulses.cursors(pulse, pulses.peak_time(pulse))
    assert taps.main == pytest.approx(0.3358, abs=2e-4)


def test_channel_pulse_cut_after_its_peak_is_refused():
    peak = pulses.peak_time(channel_pulse(1e-9, 7e-9))
    with pytest.raises(ValueError, match="not settled at the end"):
        pulses.cursors(channel_pulse(1e-9, peak + 1.5 * UI), peak)
    with pytest.raises(ValueError, match="not settled at the start"):
        pulses.cursors(channel_pulse(-peak + 0.5 * UI, 7e-9), peak)


@pytest.mark.parametrize("end", [7e-9, 14e-9, 28e-9])
def test_pulse_with_a_slow_tail_is_refused(end):
    # a tail held at 1.9 % of the peak passes a check of the last sample
    # alone, while its summed cursors make the eye depend on the record's end
    pulse = channel_pulse(1e-9, end)
    tail  = pulse.time > pulses.peak_time(pulse) + 2 * UI
    volts = np.where(tail, np.maximum(pulse.volts, 0.019 * pulse.volts.max()), pulse.volts)
    slow  = Waveform(volts, pulse.step, pulse.start)
    assert abs(slow.volts[-1]) < pulses.SETTLED * np.abs(slow.volts).max()
    with pytest.raises(ValueError, match="not settled at the end"):
        pulses.cursors(slow, pulses.peak_time(slow))
