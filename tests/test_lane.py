# ============================================================================
# test_lane.py    Netlist codes and demux reading of the lane bench
# ============================================================================
import numpy as np
import pytest

from model import lane


class Corner:
    vdd = 1.8


# ----------------------------------------------------------------------------
# Static codes
# ----------------------------------------------------------------------------
def test_weight_pins_sign_and_magnitude():
    assert lane.weight_pins(5) == ["vss", "vss", "vss", "vdd", "vss", "vdd"]
    assert lane.weight_pins(-5) == ["vdd", "vss", "vss", "vdd", "vss", "vdd"]
    assert lane.weight_pins(31) == ["vss"] + ["vdd"] * 5
    assert lane.weight_pins(0) == ["vss"] * 6


@pytest.mark.parametrize("weight", [32, -32, 100])
def test_weight_pins_refuse_out_of_range(weight):
    with pytest.raises(ValueError):
        lane.weight_pins(weight)


def test_code_pins_twos_complement():
    assert lane.code_pins(1) == ["vss"] * 7 + ["vdd"]
    assert lane.code_pins(-1) == ["vdd"] * 8
    assert lane.code_pins(-128) == ["vdd"] + ["vss"] * 7
    assert lane.code_pins(127) == ["vss"] + ["vdd"] * 7


def test_code_pins_saturate():
    assert lane.code_pins(300) == lane.code_pins(127)
    assert lane.code_pins(-300) == lane.code_pins(-128)


# ----------------------------------------------------------------------------
# Bench clocks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", [4.86353e-9, 2e-9, 3.99997e-9])
def test_clock_edges_share_one_grid(edge):
    even, odd = lane.clock_lines(Corner, edge)[:2]
    even_start = float(even.split()[5].rstrip("p"))
    odd_start = float(odd.split()[5].rstrip("p"))
    assert odd_start - even_start == pytest.approx(500.0, abs=1e-9)
    assert even_start == pytest.approx(round(edge * 1e12 % 1000, 1), abs=1e-9)
    assert even.split()[6:] == odd.split()[6:]


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def pwl_points(lines):
    text = " ".join(line.lstrip("+") for line in lines[1:lines.index("+ )")])
    words = text.split()
    return [(float(t.rstrip("p")) * 1e-12, float(v)) for t, v in zip(words[::2], words[1::2])]


def test_source_idles_at_mid_level_then_sends_symbols():
    lines = lane.source_lines([3, -1], start=2e-9, common_mode=0.9)
    positive = pwl_points(lines)
    assert positive[0] == (0.0, 0.9)
    assert positive[1][1] == pytest.approx(0.9)
    assert positive[2][1] == pytest.approx(0.9 + 0.2)
    assert positive[-1][1] == pytest.approx(0.9 - 0.2 / 3)
    edge = 0.5 * (positive[1][0] + positive[2][0])
    assert edge == pytest.approx(2e-9)


def test_source_refuses_a_non_pam4_symbol():
    with pytest.raises(ValueError):
        lane.source_lines([3, 0, -3], start=1e-9)


# ----------------------------------------------------------------------------
# Demux words
# ----------------------------------------------------------------------------
def synthetic_words(symbols, vdd):
    """One column a demux output, one row a clk250 fall, with clock samples."""
    levels = (np.asarray(symbols) + 3) // 2
    words = len(symbols) // 8
    outputs = np.zeros((28, 2 * words))
    clock = np.tile([vdd, 0.0], words)
    for word in range(words):
        for sample in range(4):
            even = levels[8 * word + 2 * sample]
            odd = levels[8 * word + 2 * sample + 1]
            for slicer, level, rank in ((0, even, 1), (1, even, 2), (2, even, 3),
                                        (4, odd, 1), (5, odd, 2), (6, odd, 3)):
                outputs[4 * slicer + sample, 2 * word:2 * word + 2] = vdd if level >= rank else 0.0
    time = lane.RESET_END + 10e-9 + 2e-9 * np.arange(clock.size)
    return time, clock, list(outputs)


def test_received_symbols_in_order():
    symbols = [-3, -1, 1, 3, 3, 1, -1, -3, 1, 1, -3, 3, -1, -1, 3, -3] * 2
    symbols[20] = 1
    time, clock, outputs = synthetic_words(symbols, Corner.vdd)
    received, bubbles = lane.received_symbols(Corner, time, clock, outputs)
    assert list(received) == symbols
    assert bubbles == 0


def test_received_symbols_count_a_bubble():
    symbols = [3] * 32
    time, clock, outputs = synthetic_words(symbols, Corner.vdd)
    outputs[4 * 1 + 0][0:2] = 0.0
    received, bubbles = lane.received_symbols(Corner, time, clock, outputs)
    assert bubbles == 1
    assert received[0] == 1


@pytest.mark.parametrize("fault", ["missing", "extra"])
def test_received_symbols_refuse_an_uneven_word_clock(fault):
    symbols = [-3, -1, 1, 3, 3, 1, -1, -3] * 8
    time, clock, outputs = synthetic_words(symbols, Corner.vdd)
    if fault == "missing":
        clock[5] = Corner.vdd
    else:
        time = np.insert(time, 4, time[3] + 1e-9)
        clock = np.insert(clock, 4, 0.0)
        clock = np.insert(clock, 4, Corner.vdd)
        time = np.insert(time, 4, time[3] + 0.5e-9)
        outputs = [np.insert(np.insert(column, 4, column[3]), 4, column[3]) for column in outputs]
    with pytest.raises(RuntimeError, match="not evenly spaced"):
        lane.received_symbols(Corner, time, clock, outputs)


def test_received_symbols_need_clock_edges():
    time = np.linspace(0, 50e-9, 100)
    clock = np.zeros_like(time)
    outputs = [np.zeros_like(time)] * 28
    with pytest.raises(RuntimeError):
        lane.received_symbols(Corner, time, clock, outputs)


# ----------------------------------------------------------------------------
# Pulse linearity
# ----------------------------------------------------------------------------
def gaussian_pulse(peak, centre=1e-9, step=5e-12):
    time = np.arange(0, 4e-9, step)
    return lane.pulses.Waveform(peak * np.exp(-((time - centre) / 200e-12) ** 2), step)


def test_pulse_linearity_of_a_linear_chain():
    assert lane.pulse_linearity(gaussian_pulse(0.03), gaussian_pulse(0.03)) == pytest.approx(1.0)


def test_pulse_linearity_compressed_either_way():
    three = gaussian_pulse(0.030)
    assert lane.pulse_linearity(gaussian_pulse(0.027), three) == pytest.approx(0.90)
    assert lane.pulse_linearity(gaussian_pulse(0.033), three) == pytest.approx(0.90)


def test_pulse_linearity_sees_a_delayed_pulse():
    late = gaussian_pulse(0.03, centre=1.1e-9)
    assert lane.pulse_linearity(late, gaussian_pulse(0.03)) < 0.7


def test_pulse_linearity_refuses_other_grids():
    with pytest.raises(ValueError):
        lane.pulse_linearity(gaussian_pulse(0.03, step=10e-12), gaussian_pulse(0.03))
    with pytest.raises(ValueError):
        lane.pulse_linearity(gaussian_pulse(0.03), gaussian_pulse(0.0))


# ----------------------------------------------------------------------------
# Delay code search
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("base, slope", [(300e-12, 8e-12), (250e-12, 9e-12), (500e-12, 1e-12),
                                         (100e-12, 1e-12), (362e-12, 13e-12)])
def test_trim_finds_the_code_nearest_375_ps(monkeypatch, base, slope):
    def delays(corner, code):
        return [base + slope * code] * 4
    monkeypatch.setattr(lane, "tap_delays", delays)
    code, measured = lane.trim_delay_code(None)
    nearest = min(range(32), key=lambda c: abs(base + slope * c - lane.TAP_DELAY))
    assert code == nearest
    assert len(measured) <= 12
