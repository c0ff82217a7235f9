# ============================================================================
# test_pda.py    Peak-distortion sub-eyes and 1e-6 budget
# ============================================================================
import numpy as np
import pytest

from model import pda, pulses
from model.pulses import UI, Waveform

STEP = 5e-12


def cursor_pulse(values, first):
    """Piecewise-linear pulse through baud-spaced cursor values (V), from
    cursor `first`, after a settled UI and before a settled nanosecond of
    zero cursors."""
    values = [0.0] + list(values) + [0.0] * int(np.ceil(pulses.SETTLE_SPAN / UI))
    time = (first - 1 + np.arange(len(values))) * UI
    grid = np.arange(time[0], time[-1] + 1e-15, STEP)
    return Waveform(np.interp(grid, time, values), STEP, time[0])


def triangle(peak):
    """peak*(1 - |t|/T) for |t| < T: height 2*peak - 8*peak*|tau|/T at offset tau."""
    return cursor_pulse([0.0, 0.0, peak, 0.0, 0.0], -2)


# ----------------------------------------------------------------------------
# Sub-eyes
# ----------------------------------------------------------------------------
def test_known_cursors_give_known_height():
    # main 100 mV, |ISI| 10 + 15 + 5 = 30 mV: 2*100 - 2*3*30 = 20 mV
    pulse = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    eyes  = pda.subeyes(pulses.cursors(pulse, 0.0))
    assert eyes.main == pytest.approx(0.100)
    assert eyes.isi_low == pytest.approx(-0.090)
    assert eyes.isi_high == pytest.approx(0.090)
    assert eyes.heights == pytest.approx((0.020, 0.020, 0.020))
    assert eyes.centres == pytest.approx((-0.200, 0.0, 0.200), abs=1e-12)
    assert eyes.worst == pytest.approx(0.020)


def test_signed_isi_does_not_cancel():
    # cursors sum to zero; a signed sum would leave the full 200 mV
    pulse = cursor_pulse([0.0, 20e-3, 100e-3, -20e-3, 0.0], -2)
    assert pda.worst_height(pulse, 0.0) == pytest.approx(200e-3 - 6 * 40e-3)


def test_compressed_levels_shrink_outer_subeyes():
    pulse  = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    eyes   = pda.subeyes(pulses.cursors(pulse, 0.0), levels=(-2.8, -1.0, 1.0, 2.8))
    spread = 2 * 2.8 * 30e-3
    assert eyes.heights == pytest.approx((1.8 * 0.100 - spread, 2 * 0.100 - spread, 1.8 * 0.100 - spread))


def test_scan_finds_best_phase_off_the_peak():
    # past the peak by tau = T/11 cursor -1 crosses zero: h0 = 100 - 85/11,
    # sum|ISI| = 10/11 + 15 - 20/11 + 5 - 5/11, height 72.7 mV
    pulse  = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    budget = pda.budget(pulse, noise=0.0, offset=0.0, jitter=0.0)
    assert budget.phase / UI == pytest.approx(1 / 11, abs=0.011)
    assert budget.worst_height_mv == pytest.approx(72.73, abs=0.6)


def test_triangle_height_and_width():
    budget = pda.budget(triangle(100e-3), noise=0.0, offset=0.0, jitter=0.0)
    assert budget.phase == pytest.approx(0.0, abs=1e-15)
    assert budget.worst_height_mv == pytest.approx(200.0)
    assert budget.eye_width_ui == pytest.approx(0.5, abs=1e-3)
    assert budget.eye_height_1e6_mv == pytest.approx(200.0)
    assert budget.eye_width_1e6_ui == pytest.approx(0.5, abs=1e-3)


def test_sequence_heights_by_hand_and_bounded_by_pda():
    y = np.array([-0.30, -0.12, 0.08, 0.31, -0.28, -0.09, 0.11, 0.29])
    a = np.array([-3, -1, 1, 3, -3, -1, 1, 3])
    assert pda.sequence_heights(y, a) == pytest.approx((0.28 - 0.12, 0.08 + 0.09, 0.29 - 0.11))
    pulse   = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    symbols = np.random.default_rng(2).choice([-3, -1, 1, 3], 127)
    seen    = pda.sequence_heights(pulses.samples(pulse, symbols, 0.0), symbols)
    assert min(seen) >= pda.worst_height(pulse, 0.0) - 1e-12


@pytest.mark.parametrize("samples, symbols", [([0.1, 0.2], [1, 3]),
                                              ([0.1, 0.2, np.nan, 0.3], [-3, -1, 1, 3]),
                                              ([0.1, 0.2, 0.3], [-3, -1, 1, 3])])
def test_bad_sequences_rejected(samples, symbols):
    with pytest.raises(ValueError):
        pda.sequence_heights(samples, symbols)


# ----------------------------------------------------------------------------
# Budget at 1e-6
# ----------------------------------------------------------------------------
def test_budget_subtracts_noise_and_offset_twice():
    budget = pda.budget(triangle(100e-3))
    margin = 2 * (4.75 * 2.0 + 10.0)
    assert budget.margin_mv == pytest.approx(margin)
    assert budget.eye_height_1e6_mv == pytest.approx(200.0 - margin)
    assert budget.subeye_heights_1e6_mv == pytest.approx((200.0 - margin,) * 3)
    # height_1e6(tau) = 200 - 800*|tau|/T - 39 mV, open over (200 - 39)/400 UI
    assert budget.eye_width_ui == pytest.approx(0.5, abs=1e-3)
    assert budget.eye_width_1e6_ui == pytest.approx((200.0 - margin) / 400.0 - 2 * 4.75 * 0.02, abs=1e-3)
    assert budget.open_1e6


def test_budget_reports_a_closed_eye():
    budget = pda.budget(triangle(15e-3))
    assert budget.worst_height_mv == pytest.approx(30.0)
    assert budget.eye_width_ui == pytest.approx(0.5, abs=1e-3)
    assert budget.eye_height_1e6_mv == pytest.approx(30.0 - 39.0)
    assert budget.eye_width_1e6_ui < 0
    assert budget.eye_width_1e6_ui < 0
    assert not budget.open_1e6


def test_budget_follows_its_arguments():
    budget = pda.budget(triangle(100e-3), noise=1e-3, offset=5e-3, q=3.0, jitter=0.05)
    assert budget.eye_height_1e6_mv == pytest.approx(200.0 - 2 * (3.0 * 1.0 + 5.0))
    assert budget.eye_width_1e6_ui == pytest.approx((200.0 - 16.0) / 400.0 - 2 * 3.0 * 0.05, abs=1e-3)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("levels", [(-3, -1, 1), (-3, 1, -1, 3), (-3, -1, 1, np.nan)])
def test_bad_levels_rejected(levels):
    with pytest.raises(ValueError):
        pda.subeyes(pulses.cursors(triangle(0.1), 0.0), levels)


@pytest.mark.parametrize("argument", [{"noise": np.nan}, {"offset": -1e-3}, {"jitter": np.inf},
                                      {"resolution": 0.0}, {"resolution": UI}])
def test_bad_budget_arguments_rejected(argument):
    with pytest.raises(ValueError):
        pda.budget(triangle(0.1), **argument)


def test_garbled_pulse_rejected():
    with pytest.raises(ValueError):
        pda.budget(Waveform([0.0, np.nan, 0.0], STEP))


# ----------------------------------------------------------------------------
# Pulses cut before they settle
# ----------------------------------------------------------------------------
def test_pulse_cut_after_its_peak_is_refused():
    # the whole pulse gives 72.7 mV (test_scan_finds_best_phase_off_the_peak);
    # cut 1.5 UI after its peak it still stands at 5 mV, 5 % of its peak, and
    # would lose its -5 mV cursor
    whole = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    cut   = Waveform(whole.volts[whole.time <= 1.5 * UI + 1e-15], STEP, whole.start)
    assert cut.volts[-1] == pytest.approx(5e-3)
    with pytest.raises(ValueError, match="not settled at the end"):
        pda.budget(cut)
    with pytest.raises(ValueError, match="not settled at the end"):
        pda.worst_height(cut, 0.0)


def test_pulse_cut_before_its_precursor_is_refused():
    whole = cursor_pulse([0.0, -10e-3, 100e-3, 15e-3, -5e-3, 0.0], -2)
    kept  = whole.time >= -0.5 * UI - 1e-15
    cut   = Waveform(whole.volts[kept], STEP, whole.time[kept][0])
    assert cut.volts[0] == pytest.approx(45e-3)
    with pytest.raises(ValueError, match="not settled at the start"):
        pda.budget(cut)



def test_record_cut_at_a_precursor_zero_crossing_is_refused():
    # a -16 mV pre-cursor and a 100 mV main cursor: 2*100 - 6*16 = 104 mV at
    # the peak, and 157 mV at the best phase, where the pre-cursor shrinks
    whole = cursor_pulse([0.0, -16e-3, 100e-3, 0.0], -2)
    assert pda.worst_height(whole, 0.0) == pytest.approx(104e-3)
    assert pda.budget(whole).worst_height_mv == pytest.approx(157.12, abs=0.01)
    # cut where the pulse crosses zero between the pre-cursor and the main
    # cursor: its first sample is settled and the pre-cursor is lost, which
    # gave 200 mV at the peak and at the best phase
    crossing = -UI + UI * 16 / 116
    kept = whole.time >= crossing - 1e-15
    cut = Waveform(whole.volts[kept], STEP, whole.time[kept][0])
    assert abs(cut.volts[0]) < pulses.SETTLED * np.abs(cut.volts).max()
    with pytest.raises(ValueError, match=r"not settled at the start of its record: .* the record "
                                         r"must hold a settled UI \(500 ps\) before the first "
                                         r"cursor it needs"):
        pda.budget(cut)
    with pytest.raises(ValueError, match="must hold a settled UI"):
        pda.worst_height(cut, 0.0)


# ----------------------------------------------------------------------------
# Sampling phase outside the record
# ----------------------------------------------------------------------------
def test_sampling_phase_past_the_record_is_refused():
    # 20 ns past the record the main cursor read zero and the worst sub-eye
    # -6 * 100 mV, with no error
    pulse = triangle(100e-3)
    phase = pulse.end + 20e-9
    message = r"sampling phase .* ps lies outside the pulse's record, -1500.0 to 2000.0 ps"
    with pytest.raises(ValueError, match=message):
        pulses.cursors(pulse, phase)
    with pytest.raises(ValueError, match=message):
        pda.worst_height(pulse, phase)
    with pytest.raises(ValueError, match=message):
        pulses.samples(pulse, [1, -3, 3], phase)
