# ============================================================================
# test_logic.py    Logic bench helpers and RTL training against the model
# ============================================================================
import shutil
import subprocess

import numpy as np
import pytest

from model import deck, lms, prbs
from model.pulses import TAP_SPACING, UI, Waveform, combine
from tb import front_end, simulate, taps

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus Verilog is not on the path")

WEIGHT_TOLERANCE    = 2        # codes between the logic's and the model's weights, each tap
LEVEL_TOLERANCE     = 3.0      # codes between the levels
THRESHOLD_TOLERANCE = 3        # codes between the data thresholds, trims taken out
SYNTHETIC           = {-1: 0.15, 0: 1.0, 1: 0.35, 2: 0.10}


# ----------------------------------------------------------------------------
# Demux word and weights
# ----------------------------------------------------------------------------
def read_like_the_lane(word):
    """Levels in time order, read as model.lane.received_symbols reads the demux."""
    bits = [(word >> k) & 1 for k in range(28)]
    levels = []
    for sample in range(4):
        for low, mid, high in ((0, 1, 2), (4, 5, 6)):
            levels.append(bits[4 * low + sample] + bits[4 * mid + sample] + bits[4 * high + sample])
    return levels


def test_demux_word_follows_the_lane_order():
    sent = [3, 0, 1, 2, 2, 3, 0, 1]
    word = front_end.demux_word(sent[0::2], sent[1::2], even_error=[1, 0, 0, 1])
    assert read_like_the_lane(word) == sent
    error = deck.SLICERS.index("even_error")
    assert [(word >> (4 * error + k)) & 1 for k in range(4)] == [1, 0, 0, 1]


@pytest.mark.parametrize("weight", [-31, -5, 0, 5, 31])
def test_sign_magnitude_matches_the_tap_pins(weight):
    pins = deck.weight_pins(weight)
    value = int("".join("1" if pin == "vdd" else "0" for pin in pins), 2)
    assert front_end.from_sign_magnitude(value) == weight


def test_slicer_decides_against_its_code_less_its_offset():
    pulses = taps.nine_db()
    symbols = prbs.prbs_symbols(7, 127)
    offsets = np.array([0, 0, 0, 10e-3, 0, 0, 0])
    model = front_end.FrontEnd(pulses, symbols, slicer_offsets=offsets)
    model.update(0, 4 << 24)                           # error slicer at 8 mV, weights 0
    _, bits = model.decide()
    assert bits[3].all()
    model.update(0, 5 << 24)                           # 10 mV, no longer below the offset
    _, bits = model.decide()
    assert not bits[3].any()
    assert not bits[[0, 1, 2, 4, 5, 6]].any()           # y = 0 is not above code 0


# ----------------------------------------------------------------------------
# Reset and training in Icarus
# ----------------------------------------------------------------------------
@needs_icarus
def test_reset_leaves_no_unknown_output(tmp_path):
    unknown, checked = simulate.run_reset_test(tmp_path)
    assert checked == 160
    assert unknown == 0


@needs_icarus
def test_hand_over_means_round_to_the_nearest_code(tmp_path):
    image = tmp_path / "mean_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "mean_test",
                            str(simulate.ROOT / "tb" / "mean_test.sv"), str(simulate.ROOT / "rtl" / "lms.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert figures.get("mean_valid") == "1", run.stdout
    assert [int(figures[f"mean_{t}"]) for t in range(5)] == [-8, 31, -2, -1, 1]


def synthetic_taps(scale=60e-3, step=5e-12):
    time  = np.arange(-6 * UI, 10 * UI, step)
    volts = np.zeros_like(time)
    for cursor, value in SYNTHETIC.items():
        x = time - cursor * UI
        volts += value * np.where(np.abs(x) < UI, np.cos(np.pi * x / (2 * UI)) ** 2, 0.0)
    volts *= scale
    return [Waveform(np.interp(time - (k - 2) * TAP_SPACING, time, volts, left=0.0, right=0.0),
                     step, time[0]) for k in range(5)]


@needs_icarus
@pytest.mark.parametrize("name, make, reference", [
    ("nine_db",   taps.nine_db, 55),
    ("synthetic", synthetic_taps, 55),
])
def test_rtl_training_matches_the_model(name, make, reference):
    """Logic and model adapt at the model's final phase on the same pulses.

    Both slicer sets have no offset here, so the logic's effective error
    threshold is its level plus the error slicer's trim, and its data codes
    compare with the model's threshold codes directly."""
    from tb.train import train

    pulses = make()
    model = lms.adapt(pulses, prbs.prbs_symbols(7, 127), reference)
    logic = train(pulses, reference, phase=model.phase)
    print(f"{name}: logic {logic.weights} model {model.weights}")
    assert model.converged, model.reason
    assert logic.link_up and logic.state == "run"
    assert not any(value for flag, value in logic.flags.items() if flag != "prbs_lock")
    assert max(abs(a - b) for a, b in zip(logic.weights, model.weights)) <= WEIGHT_TOLERANCE
    trim = logic.trims["even_error"]
    assert abs(logic.level_high + trim - model.level_high) <= LEVEL_TOLERANCE
    assert abs(logic.level_low + trim - model.level_low) <= LEVEL_TOLERANCE
    data = [logic.codes[slicer] for slicer in ("even_low", "even_mid", "even_high")]
    assert max(abs(a - b) for a, b in zip(data, model.threshold_codes)) <= THRESHOLD_TOLERANCE
    low, high = logic.main_tap_range
    assert high - low <= 2


@needs_icarus
def test_rtl_training_searches_the_phase():
    from tb.train import train

    pulses = taps.nine_db()
    logic = train(pulses, 55)
    assert logic.link_up and logic.phase_settled
    combined = combine(pulses, logic.weights)
    for tap, cursor in lms.CURSOR_MAPS[lms.MAIN_TAP].items():
        residual = combined.at(logic.phase + cursor * UI)
        gain = abs(pulses[tap].at(logic.phase + cursor * UI)) / 31
        assert abs(residual) <= 1.5 * gain, (tap, cursor, residual, gain)


def test_train_refuses_a_wrong_tap_count():
    from tb.train import train

    with pytest.raises(ValueError):
        train(taps.nine_db()[:4], 55)
    with pytest.raises(ValueError):
        train(taps.nine_db(), 0)


# ----------------------------------------------------------------------------
# Thresholds beyond the slicer DAC
# ----------------------------------------------------------------------------
def logic_result(codes, trims):
    """A training result as tb/training.py writes it, link up."""
    return {"weights": [0, 0, 31, -4, 1], "codes": dict(zip(deck.SLICERS, codes)),
            "trims": dict(zip(deck.SLICERS, trims)), "level_high": 40.0, "level_low": -40.0,
            "phase": 1.2e-9, "phase_settled": True, "link_up": True, "state": "run",
            "prbs_lock": True, "cal_fail": False, "lms_timeout": False, "trim_timeout": False,
            "check_timeout": False, "main_tap_range": [30, 31], "cycles": 40000, "trace": []}


def test_training_flags_a_threshold_beyond_the_dac():
    # code 120 less trim -20 asks the even_high slicer for 140 codes, which
    # code_pins clipped to 127; the training flags it and refuses the thresholds
    from tb.train import from_result

    training = from_result(logic_result([-27, 0, 120, 40, -27, 0, 27], [0, 0, -20, 0, 0, 0, 0]))
    assert training.flags["threshold_range"]
    assert training.link_up
    with pytest.raises(ValueError, match=r"training flag threshold_range: even_high threshold 140 "
                                         r"\(code 120 less trim -20\) is beyond the 8-bit DAC's "
                                         r"range -128..127"):
        training.thresholds
    below = from_result(logic_result([-120, 0, 27, 40, -27, 0, 27], [9, 0, 0, 0, 0, 0, 0]))
    assert below.flags["threshold_range"]
    with pytest.raises(ValueError, match="even_low threshold -129"):
        below.thresholds


def test_training_flags_a_code_the_logic_saturated():
    # the logic adds a threshold of 120 and a trim of +20 and saturates the
    # sum to 127: the code less its trim, 107, is in range but is not the
    # logic's threshold
    from tb.train import from_result

    training = from_result(logic_result([-27, 0, 127, 40, -27, 0, 27], [0, 0, 20, 0, 0, 0, 0]))
    assert training.flags["threshold_range"]
    with pytest.raises(ValueError, match=r"training flag threshold_range: even_high code 127 "
                                         r"\(code 127 less trim 20 is 107\) sits at a rail .* "
                                         r"may lie beyond 107"):
        training.thresholds


def test_training_flags_a_threshold_the_logic_saturated():
    # levels that ask for 140 saturate to a threshold of 127 before the
    # trim of -5 gives the code 122
    from tb.train import from_result

    training = from_result(logic_result([-27, 0, 122, 40, -27, 0, 27], [0, 0, -5, 0, 0, 0, 0]))
    assert training.flags["threshold_range"]
    with pytest.raises(ValueError, match=r"even_high threshold 127 \(code 122 less trim -5 is "
                                         r"127\) sits at a rail"):
        training.thresholds


def test_training_within_the_dac_has_no_threshold_flag():
    from tb.train import from_result

    training = from_result(logic_result([-127, 0, 120, 40, -27, 0, 125], [0, 0, 7, 0, 0, 0, -1]))
    assert not training.flags["threshold_range"]
    assert training.thresholds["even_low"] == -127
    assert training.thresholds["even_high"] == 113
    assert training.thresholds["odd_high"] == 126
