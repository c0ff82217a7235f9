# ============================================================================
# test_measure.py    Comparison, eye, level ratio and edge delay
# ============================================================================

import numpy as np
import pytest

from model import measure, prbs

UI       = 500e-12
CENTRE   = 1.0e-9       # symbol 0 centre
SETTLE   = 4
COUNT    = 2 * 127 + 8


# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
def pam4_waveform(levels, post_cursor):
    """Centres at L[s_k] + post_cursor * L[s_k-1], straight lines between."""
    symbols = prbs.prbs_symbols(7, COUNT)
    level = np.asarray(levels)[prbs.symbols_to_levels(symbols)]
    centres = level.copy()
    centres[1:] += post_cursor * level[:-1]
    knots_t = np.concatenate(([0.0], CENTRE + np.arange(COUNT) * UI))
    knots_v = np.concatenate(([0.0], centres))
    t = np.linspace(0.0, knots_t[-1], 40 * round(knots_t[-1] / UI) + 1)
    return t, np.interp(t, knots_t, knots_v), symbols


def expected_width(spacing, span, post_cursor):
    # Sampling between centres k and k + 1 (late) or k - 1 and k (early)
    # with every triple of neighbours present.
    open_height = spacing - post_cursor * span
    late  = open_height / ((1 - post_cursor) * (spacing + span))
    early = open_height / (spacing + span)
    return late + early


def step_waveform(t, rising, falling, ramp=100e-12, swing=0.2):
    knots_t, knots_v = [t[0]], [-swing]
    for start, sign in sorted([(r, 1) for r in rising] + [(f, -1) for f in falling]):
        knots_t += [start, start + ramp]
        knots_v += [-sign * swing, sign * swing]
    knots_t.append(t[-1])
    knots_v.append(knots_v[-1])
    return np.interp(t, knots_t, knots_v)


# ----------------------------------------------------------------------------
# Eye and sub-eyes
# ----------------------------------------------------------------------------
def test_subeyes_and_width_with_known_isi():
    levels, alpha = [-0.15, -0.06, 0.04, 0.15], 0.1
    t, v, symbols = pam4_waveform(levels, alpha)
    # Reference 0.1 UI early, so the eye centre sits at phase +0.1
    t0 = CENTRE - 0.1 * UI
    scan = measure.scan_eye(t, v, symbols, t0, UI, SETTLE)
    assert scan.best_phase == pytest.approx(0.1, abs=1e-9)
    assert scan.best.heights == pytest.approx([0.06, 0.07, 0.08], abs=1e-9)
    assert scan.best.worst == 0
    assert scan.best.worst_height == pytest.approx(0.06, abs=1e-9)
    assert scan.width == pytest.approx(expected_width(0.09, 0.30, alpha), abs=0.003)
    assert scan.width == pytest.approx(0.3248, abs=0.003)
    assert not scan.clipped
    assert scan.best.symbols.size == COUNT - SETTLE - 1


def test_phase_sign_moves_the_sampling_instant_later():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.1)
    t0 = CENTRE - 0.1 * UI
    centred = measure.eye_at_phase(t, v, symbols, t0, UI, 0.1, SETTLE)
    early   = measure.eye_at_phase(t, v, symbols, t0, UI, -0.1, SETTLE)
    assert centred.worst_height == pytest.approx(0.06, abs=1e-9)
    assert early.worst_height < 0


@pytest.mark.parametrize("levels, worst, heights", [
    ([-0.15, -0.06, 0.04, 0.15], 0, [0.09, 0.10, 0.11]),
    ([-0.15, -0.04, 0.06, 0.15], 2, [0.11, 0.10, 0.09]),
    ([-0.15, -0.04, 0.04, 0.15], 1, [0.11, 0.08, 0.11]),
])
def test_worst_subeye_in_either_order(levels, worst, heights):
    t, v, symbols = pam4_waveform(levels, 0.0)
    eye = measure.eye_at_phase(t, v, symbols, CENTRE, UI, 0.0, SETTLE)
    assert eye.heights == pytest.approx(heights, abs=1e-9)
    assert eye.worst == worst
    assert eye.worst_height == pytest.approx(min(heights), abs=1e-9)


def test_closed_eye_has_no_width():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.4)
    scan = measure.scan_eye(t, v, symbols, CENTRE, UI, SETTLE)
    assert scan.best.worst_height < 0
    assert scan.width == 0.0


# ----------------------------------------------------------------------------
# Records that do not match their symbols
# ----------------------------------------------------------------------------
def test_eye_refuses_a_record_cut_in_half():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.1)
    t0 = CENTRE - 0.1 * UI
    half = t <= t[t.size // 2]
    with pytest.raises(ValueError, match="cut short"):
        measure.scan_eye(t[half], v[half], symbols, t0, UI, SETTLE)
    with pytest.raises(ValueError, match="cut short"):
        measure.eye_at_phase(t[half], v[half], symbols, t0, UI, 0.1, SETTLE)


def test_eye_refuses_a_record_cut_one_symbol_early():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.0)
    kept = t <= t[-1] - UI
    with pytest.raises(ValueError, match="cut short"):
        measure.eye_at_phase(t[kept], v[kept], symbols, CENTRE, UI, 0.0, SETTLE)
    eye = measure.eye_at_phase(t[kept], v[kept], symbols[:-1], CENTRE, UI, 0.0, SETTLE)
    assert eye.heights == pytest.approx([0.09, 0.10, 0.11], abs=1e-9)
    assert eye.symbols.size == COUNT - 1 - SETTLE


def test_eye_refuses_a_record_that_starts_late():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.0)
    late = t >= CENTRE + 10 * UI
    with pytest.raises(ValueError, match="starts"):
        measure.eye_at_phase(t[late], v[late], symbols, CENTRE, UI, 0.0, SETTLE)
    eye = measure.eye_at_phase(t[late], v[late], symbols, CENTRE, UI, 0.0, 10)
    assert eye.heights == pytest.approx([0.09, 0.10, 0.11], abs=1e-9)


def test_level_ratio_of_a_cut_record_is_refused():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.06, 0.15], 0.0)
    half = t <= t[t.size // 2]
    with pytest.raises(ValueError, match="cut short"):
        eye = measure.eye_at_phase(t[half], v[half], symbols, CENTRE, UI, 0.0, SETTLE)
        measure.level_ratio(eye.samples, eye.symbols)


@pytest.mark.parametrize("count", [126, COUNT - 40])
def test_eye_refuses_fewer_symbols_than_the_record_holds(count):
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.1)
    t0 = CENTRE - 0.1 * UI
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.scan_eye(t, v, symbols[:count], t0, UI, SETTLE)
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.eye_at_phase(t, v, symbols[:count], t0, UI, 0.1, SETTLE)


def test_record_tail_up_to_its_limit_is_accepted():
    # 30 symbols short of a record ending on the last centre leave 30 UI of tail
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.04, 0.15], 0.0)
    eye = measure.eye_at_phase(t, v, symbols[:-30], CENTRE, UI, 0.0, SETTLE)
    assert eye.heights == pytest.approx([0.09, 0.10, 0.11], abs=1e-9)
    assert eye.symbols.size == COUNT - 30 - SETTLE
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.eye_at_phase(t, v, symbols[:-30], CENTRE, UI, 0.0, SETTLE, tail=29)
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.eye_at_phase(t, v, symbols[:-33], CENTRE, UI, 0.0, SETTLE)
    with pytest.raises(ValueError, match="tail must not be negative"):
        measure.eye_at_phase(t, v, symbols, CENTRE, UI, 0.0, SETTLE, tail=-1)


def test_level_means_refuse_fewer_samples_than_symbols():
    with pytest.raises(ValueError, match="3 samples for 4 symbols"):
        measure.level_means([-0.15, -0.05, 0.05], [-3, -1, 1, 3])
    with pytest.raises(ValueError, match="5 samples for 4 symbols"):
        measure.level_means([-0.15, -0.05, 0.05, 0.15, 0.15], [-3, -1, 1, 3])


# ----------------------------------------------------------------------------
# Cursor fit
# ----------------------------------------------------------------------------
FIT_CURSORS = np.array([-1e-3, -4e-3, 7e-3, 30e-3, 9e-3, -3e-3, 2e-3, 0, 0, 0, 1e-3, 0])  # -3..8


def linear_samples(cursors, offset, pre=3):
    sent = prbs.prbs_symbols(7, 160)
    indices = np.arange(24, 150)
    lags = np.arange(-pre, cursors.size - pre)
    samples = sent[indices[:, None] - lags[None, :]] @ cursors + offset
    return sent, indices, samples


def test_fit_recovers_known_cursors_and_offset():
    sent, indices, samples = linear_samples(FIT_CURSORS, 5e-3)
    fit = measure.fit_cursors(samples, indices, sent)
    assert fit.first == -3
    assert fit.cursors == pytest.approx(FIT_CURSORS, abs=1e-12)
    assert fit.main == pytest.approx(30e-3, abs=1e-12)
    assert fit.offset == pytest.approx(5e-3, abs=1e-12)
    assert fit.residual_rms == pytest.approx(0, abs=1e-12)


def test_fit_keeps_the_pre_cursor_apart_from_the_post_cursor():
    # The only cursor is the first post-cursor; a swapped lag would put it
    # on the first pre-cursor
    cursors = np.zeros(12)
    cursors[3], cursors[4] = 20e-3, 6e-3
    sent, indices, samples = linear_samples(cursors, 0.0)
    fit = measure.fit_cursors(samples, indices, sent)
    assert fit.cursors[4] == pytest.approx(6e-3, abs=1e-12)
    assert fit.cursors[2] == pytest.approx(0, abs=1e-12)


def test_fit_residual_is_the_compression_of_the_outer_levels():
    # Outer symbols 10 % short on the main cursor: a part no linear fit holds
    sent, indices, samples = linear_samples(FIT_CURSORS, 0.0)
    outer = np.abs(sent[indices]) == 3
    samples = samples - np.where(outer, 0.1 * 30e-3 * sent[indices], 0.0)
    fit = measure.fit_cursors(samples, indices, sent)
    assert fit.residual_peak > 2e-3
    assert fit.residual_rms < fit.residual_peak
    assert fit.residual_rms == pytest.approx(np.sqrt(np.mean(fit.residual ** 2)))
    assert fit.main < 30e-3


@pytest.mark.parametrize("change", ["nan", "short", "levels", "outside", "few"])
def test_fit_rejects_garbled_input(change):
    sent, indices, samples = linear_samples(FIT_CURSORS, 0.0)
    if change == "nan":
        samples = samples.copy()
        samples[7] = np.nan
    elif change == "short":
        samples = samples[:-1]
    elif change == "levels":
        sent = sent * 0.05
    elif change == "outside":
        indices = indices + 10
    elif change == "few":
        indices, samples = indices[:20], samples[:20]
    with pytest.raises(ValueError):
        measure.fit_cursors(samples, indices, sent)


# ----------------------------------------------------------------------------
# Level ratio
# ----------------------------------------------------------------------------
def test_level_ratio_of_unequal_spacings():
    symbols = np.tile([-3, -1, 1, 3], 6)
    means = {-3: -0.15, -1: -0.07, 1: 0.05, 3: 0.15}
    spread = np.tile([0.01, 0.01, 0.01, 0.01, -0.01, -0.01, -0.01, -0.01], 3)
    samples = np.array([means[s] for s in symbols]) + spread
    assert measure.level_means(samples, symbols) == pytest.approx([-0.15, -0.07, 0.05, 0.15])
    assert measure.level_ratio(samples, symbols) == pytest.approx(3 * 0.08 / 0.30)


def test_level_ratio_from_eye_samples():
    t, v, symbols = pam4_waveform([-0.15, -0.06, 0.06, 0.15], 0.0)
    eye = measure.eye_at_phase(t, v, symbols, CENTRE, UI, 0.0, SETTLE)
    assert measure.level_ratio(eye.samples, eye.symbols) == pytest.approx(3 * 0.09 / 0.30)


def test_level_ratio_rejects_inverted_levels():
    with pytest.raises(ValueError):
        measure.level_ratio([0.15, 0.05, -0.05, -0.15], [-3, -1, 1, 3])


# ----------------------------------------------------------------------------
# Edge delay
# ----------------------------------------------------------------------------
def test_crossings_of_differential_pair():
    t = np.arange(0, 9001) * 1e-12
    diff = step_waveform(t, rising=[1.0e-9, 5.0e-9], falling=[3.0e-9, 7.0e-9])
    edges = measure.crossings(t, 1.25 + diff / 2, 1.25 - diff / 2)
    assert edges.rising  == pytest.approx([1.05e-9, 5.05e-9], abs=1e-15)
    assert edges.falling == pytest.approx([3.05e-9, 7.05e-9], abs=1e-15)


def test_delayed_copy_gives_mean_of_rising_and_falling():
    t = np.arange(0, 9001) * 1e-12
    a = step_waveform(t, rising=[1.0e-9, 5.0e-9], falling=[3.0e-9, 7.0e-9])
    b = step_waveform(t, rising=[1.38e-9, 5.38e-9], falling=[3.36e-9, 7.36e-9])
    delays = measure.edge_delays(t, a, b)
    assert delays.rising  == pytest.approx(380e-12, abs=1e-15)
    assert delays.falling == pytest.approx(360e-12, abs=1e-15)
    assert delays.rising_pairs == delays.falling_pairs == 2
    assert measure.edge_delay(t, a, b) == pytest.approx(370e-12, abs=1e-15)
    assert measure.edge_delay(t, b, a) == pytest.approx(-370e-12, abs=1e-15)


def test_hysteresis_ignores_ringing_through_zero():
    t = np.arange(0, 9001) * 1e-12
    a = step_waveform(t, rising=[1.0e-9], falling=[3.0e-9])
    ringing = 0.21 * np.exp(-((t - 1.3e-9) / 20e-12) ** 2)
    a = a - ringing
    b = step_waveform(t, rising=[1.4e-9], falling=[3.4e-9])
    assert measure.crossings(t, a).rising.size == 2
    assert measure.crossings(t, a, hysteresis=0.05).rising.size == 1
    assert measure.edge_delay(t, a, b, hysteresis=0.05) == pytest.approx(400e-12, abs=1e-15)


def test_inverted_second_signal_is_refused():
    # b inverted pairs a's rising edge with its falling one 4.375 ns later and
    # a's falling edge with its rising one 3.625 ns earlier: the mean of the
    # two is the true 375 ps, so only the signs tell.
    t = np.arange(0, 9001) * 1e-12
    a = step_waveform(t, rising=[2.0e-9], falling=[6.0e-9])
    b = step_waveform(t, rising=[2.375e-9], falling=[6.375e-9])
    assert measure.edge_delay(t, a, b) == pytest.approx(375e-12, abs=1e-15)
    for first, second in ((a, -b), (-b, a), (-a, b), (b, -a)):
        with pytest.raises(ValueError, match="differ in sign"):
            measure.edge_delay(t, first, second)
        with pytest.raises(ValueError, match="differ in sign"):
            measure.edge_delays(t, first, second)


def test_rising_and_falling_of_opposite_sign_are_refused():
    t = np.arange(0, 9001) * 1e-12
    a = step_waveform(t, rising=[2.0e-9], falling=[6.0e-9])
    for rising, falling in ((2.1e-9, 5.9e-9), (1.9e-9, 6.1e-9)):
        b = step_waveform(t, rising=[rising], falling=[falling])
        with pytest.raises(ValueError, match="differ in sign"):
            measure.edge_delay(t, a, b)


def test_edge_delay_without_edges_raises():
    t = np.arange(0, 1001) * 1e-12
    with pytest.raises(ValueError):
        measure.edge_delay(t, np.full(t.size, 0.1), np.full(t.size, 0.1))


# ----------------------------------------------------------------------------
# PRBS comparison
# ----------------------------------------------------------------------------
def test_comparison_finds_latency_and_planted_errors():
    # the received record holds every sent symbol at the latency; the error
    # at 10 lies before the settling and is not counted
    sent = prbs.prbs_symbols(7, 300)
    received = np.full(305, -3)
    received[5:] = sent
    for index in (10, 50, 120, 200):
        received[index] = -received[index]
    result = measure.compare_symbols(sent, received, settle=20, max_latency=12)
    assert result.latency == 5
    assert result.errors == 3
    assert result.symbols == 285
    assert result.unique


def test_comparison_at_zero_latency_without_errors():
    sent = prbs.prbs_symbols(7, 160)
    result = measure.compare_symbols(sent, sent.copy(), settle=8, max_latency=4)
    assert (result.latency, result.errors, result.symbols) == (0, 0, 152)


def test_comparison_refuses_a_received_record_cut_short():
    sent = prbs.prbs_symbols(7, 300)
    with pytest.raises(ValueError, match="ends before the last sent symbol"):
        measure.compare_symbols(sent, sent[:150].copy(), settle=20, max_latency=12)
    with pytest.raises(ValueError, match="ends before the last sent symbol"):
        measure.compare_symbols(sent, sent[:-1].copy(), settle=20, max_latency=12)


def test_comparison_refuses_fewer_sent_symbols_than_received():
    sent = prbs.prbs_symbols(7, 300)
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.compare_symbols(sent[:126], sent.copy(), settle=20, max_latency=12)


def test_comparison_accepts_a_received_tail_up_to_its_limit():
    sent = prbs.prbs_symbols(7, 300)
    received = np.concatenate((np.full(5, -3), sent, np.full(measure.RECORD_TAIL, 3)))
    result = measure.compare_symbols(sent, received, settle=20, max_latency=12)
    assert (result.latency, result.errors, result.symbols) == (5, 0, 285)
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.compare_symbols(sent, np.append(received, 3), settle=20, max_latency=12)
    with pytest.raises(ValueError, match="shorter than the record"):
        measure.compare_symbols(sent, received, settle=20, max_latency=12,
                                tail=measure.RECORD_TAIL - 1)


def test_comparison_compares_the_last_sent_symbols_at_the_latency():
    # a record as long as the sent list at latency 5 left the last 5 sent
    # symbols uncompared; it is refused as too short
    sent = prbs.prbs_symbols(7, 300)
    received = np.concatenate((np.full(5, -3), sent[:-5]))
    with pytest.raises(ValueError, match=r"300 symbols received for 300 sent at latency 5: the "
                                         r"received record ends before the last sent symbol, "
                                         r"and the last 5 sent would go uncompared"):
        measure.compare_symbols(sent, received, settle=20, max_latency=12)
    # errors among the last 5 sent symbols, once unseen, count
    received = np.concatenate((np.full(5, -3), sent))
    received[-3:] = -received[-3:]
    result = measure.compare_symbols(sent, received, settle=20, max_latency=12)
    assert (result.latency, result.errors, result.symbols) == (5, 3, 285)


@pytest.mark.parametrize("sent, received", [
    ([], [1, 3]),
    ([1, 3, -1, -3], []),
    (None, [1, 3]),
    ([1, 3, -1, -3] * 10, [1.0, 3.0, -1.0, -3.0] * 10),
    ([1, 3, -1, -3] * 10, [0, 1, 2, 3] * 10),
    ([1, 3, -1, -3] * 10, ["1", "3", "-1", "-3"] * 10),
    ([1, 3, -1, -3] * 10, [1, 3, -1, -3]),
    ([-3] * 40, [-3] * 40),
])
def test_comparison_rejects_bad_input(sent, received):
    with pytest.raises(ValueError):
        measure.compare_symbols(sent, received, settle=8, max_latency=4)


# ----------------------------------------------------------------------------
# Sampling and garbled waveforms
# ----------------------------------------------------------------------------
def test_sample_interpolates():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 2.0, -2.0])
    assert measure.sample(t, v, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])


@pytest.mark.parametrize("t, v, times", [
    ([0.0, 1.0, np.nan], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5]),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [np.nan]),
    ([], [], [0.5]),
    (None, [0.0, 1.0], [0.5]),
])
def test_sample_rejects_garbled_waveform(t, v, times):
    with pytest.raises(ValueError):
        measure.sample(t, v, times)


def test_eye_and_delay_reject_garbled_waveform():
    t, v, symbols = pam4_waveform([-0.15, -0.05, 0.05, 0.15], 0.0)
    unsorted = t.copy()
    unsorted[[10, 11]] = unsorted[[11, 10]]
    with_nan = v.copy()
    with_nan[100] = np.nan
    with pytest.raises(ValueError):
        measure.scan_eye(unsorted, v, symbols, CENTRE, UI, SETTLE)
    with pytest.raises(ValueError):
        measure.eye_at_phase(t, with_nan, symbols, CENTRE, UI, 0.0, SETTLE)
    with pytest.raises(ValueError):
        measure.eye_at_phase(t, v[:-1], symbols, CENTRE, UI, 0.0, SETTLE)
    with pytest.raises(ValueError):
        measure.eye_at_phase(t, v, symbols[:3], CENTRE, UI, 0.0, 0)
    with pytest.raises(ValueError):
        measure.edge_delay(unsorted, v, v)
    with pytest.raises(ValueError):
        measure.edge_delay(t, with_nan, v)
