# ============================================================================
# test_lane.py    Netlist codes and demux reading of the lane bench
# ============================================================================
import numpy as np
import pytest

from model import deck, lane, noise


class Corner:
    vdd = 1.8


# ----------------------------------------------------------------------------
# Static codes
# ----------------------------------------------------------------------------
def test_weight_pins_sign_and_magnitude():
    assert deck.weight_pins(5) == ["vss", "vss", "vss", "vdd", "vss", "vdd"]
    assert deck.weight_pins(-5) == ["vdd", "vss", "vss", "vdd", "vss", "vdd"]
    assert deck.weight_pins(31) == ["vss"] + ["vdd"] * 5
    assert deck.weight_pins(0) == ["vss"] * 6


@pytest.mark.parametrize("weight", [32, -32, 100])
def test_weight_pins_refuse_out_of_range(weight):
    with pytest.raises(ValueError):
        deck.weight_pins(weight)


def test_code_pins_twos_complement():
    assert deck.code_pins(1) == ["vss"] * 7 + ["vdd"]
    assert deck.code_pins(-1) == ["vdd"] * 8
    assert deck.code_pins(-128) == ["vdd"] + ["vss"] * 7
    assert deck.code_pins(127) == ["vss"] + ["vdd"] * 7


def test_code_pins_refuse_a_code_beyond_the_dac():
    # these were clipped to 127 and -128 before
    with pytest.raises(ValueError, match="outside the 8-bit DAC's range -128..127"):
        deck.code_pins(300)
    with pytest.raises(ValueError, match="outside the 8-bit DAC's range -128..127"):
        deck.code_pins(-300)


# ----------------------------------------------------------------------------
# Lane netlist
# ----------------------------------------------------------------------------
class DeckCorner:
    name    = "tt"
    vdd     = 1.8
    header  = "header.spice"
    netlist = "cells.spice"


def zero_codes():
    return {name: 0 for name in deck.SLICERS}


def lane_deck(weights=(0, 0, 31, 0, 0), codes=None, delay_code=12):
    return deck.netlist(DeckCorner, weights, zero_codes() if codes is None else codes,
                        deck.pulse_sources([]), deck.clock_lines(DeckCorner, 0, stop=True),
                        delay_code)


def test_netlist_writes_the_codes_weights_and_delay_code():
    codes = zero_codes()
    codes["odd_high"] = -128
    lines = lane_deck(weights=(-31, 0, 31, 5, 0), codes=codes, delay_code=12)
    line = next(line for line in lines if line.startswith("xline "))
    assert line.split()[11:16] == ["vss", "vdd", "vdd", "vss", "vss"]
    tap = next(line for line in lines if line.startswith("xtap0 "))
    assert tap.split()[5:11] == ["vdd"] * 6
    slicer = next(line for line in lines if line.startswith("xslicer6 "))
    assert slicer.split()[4:12] == ["vdd"] + ["vss"] * 7


@pytest.mark.parametrize("code, message", [
    (200,  r"slicer code of even_mid 200 is outside the 8-bit DAC's range -128..127"),
    (-300, r"slicer code of even_mid -300 is outside the 8-bit DAC's range -128..127"),
    (3.7,  r"slicer code of even_mid must be an integer, got 3.7"),
])
def test_slicer_code_outside_the_dac_or_not_whole_is_refused(code, message):
    # code_pins clipped 200 and -300 to the rails and int() cut 3.7 to 3
    with pytest.raises(ValueError, match=message.replace("slicer code of even_mid", "slicer code")):
        deck.code_pins(code)
    codes = zero_codes()
    codes["even_mid"] = code
    with pytest.raises(ValueError, match=message):
        lane_deck(codes=codes)


@pytest.mark.parametrize("delay_code", [32, -1])
def test_delay_code_outside_0_to_31_is_refused(delay_code):
    # bits(delay_code, 5) wrote 32 as 0 and -1 as 31
    with pytest.raises(ValueError, match=f"delay code {delay_code} is outside 0..31"):
        lane_deck(delay_code=delay_code)


def test_delay_code_not_whole_is_refused():
    with pytest.raises(ValueError, match="the delay code must be an integer, got 12.5"):
        lane_deck(delay_code=12.5)
    with pytest.raises(ValueError, match="does not fit 5 unsigned bits"):
        deck.bits(32, 5)


def test_netlist_refuses_a_sixth_tap_weight():
    # the writer took the first five and dropped the sixth
    with pytest.raises(ValueError, match=r"expected 5 tap weights, got 6"):
        lane_deck(weights=(0, 0, 31, 0, 0, 7))


@pytest.mark.parametrize("weights, message", [
    ((0, 0, 31, 0), r"expected 5 tap weights, got 4"),
    ((0, 0, 32, 0, 0), r"tap weight 32 is outside -31..31"),
    ((0, 0, 30.5, 0, 0), r"a tap weight must be an integer, got 30.5"),
])
def test_netlist_refuses_weights_that_are_not_five_integers_in_range(weights, message):
    with pytest.raises(ValueError, match=message):
        lane_deck(weights=weights)


def test_netlist_refuses_an_unknown_slicer_name():
    # the writer read the seven names it knows and ignored the eighth
    codes = zero_codes()
    codes["odd_error"] = 12
    with pytest.raises(ValueError, match=r"must name exactly the seven slicers .*"
                                         r"missing \[\], unknown \['odd_error'\]"):
        lane_deck(codes=codes)


def test_netlist_refuses_a_missing_slicer_name():
    codes = zero_codes()
    del codes["even_error"]
    with pytest.raises(ValueError, match=r"missing \['even_error'\], unknown \[\]"):
        lane_deck(codes=codes)


# ----------------------------------------------------------------------------
# Bench clocks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("edge", [4.86353e-9, 2e-9, 3.99997e-9])
def test_clock_edges_share_one_grid(edge):
    even, odd = deck.clock_lines(Corner, edge)[:2]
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
    lines = deck.source_lines([3, -1], start=2e-9, common_mode=0.9)
    positive = pwl_points(lines)
    assert positive[0] == (0.0, 0.9)
    assert positive[1][1] == pytest.approx(0.9)
    assert positive[2][1] == pytest.approx(0.9 + 0.2)
    assert positive[-1][1] == pytest.approx(0.9 - 0.2 / 3)
    edge = 0.5 * (positive[1][0] + positive[2][0])
    assert edge == pytest.approx(2e-9)


def test_source_refuses_a_non_pam4_symbol():
    with pytest.raises(ValueError):
        deck.source_lines([3, 0, -3], start=1e-9)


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


def clocked_words(symbols, vdd, duty, output_delay=0.5e-9, step=10e-12):
    """The synthetic demux words on a fine grid: clk250 rises every word
    period and stays high for `duty` of it, and each word's outputs change
    `output_delay` after its rise, as the word register's do."""
    _, _, columns = synthetic_words(symbols, vdd)
    words = len(symbols) // 8
    start = lane.RESET_END + 10e-9
    time = start + step * np.arange(int(round((words + 1) * lane.WORD_PERIOD / step)))
    rises = start + 1e-9 + lane.WORD_PERIOD * np.arange(words)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + duty * lane.WORD_PERIOD)] = vdd
    shown = np.searchsorted(rises + output_delay, time, side="right") - 1
    outputs = [np.where(shown >= 0, np.asarray(column)[2 * np.maximum(shown, 0)], 0.0)
               for column in columns]
    return time, clock, outputs


def test_received_symbols_at_half_duty_read_each_word():
    symbols = [-3, -1, 1, 3, 3, 1, -1, -3, 1, 1, -3, 3, -1, -1, 3, -3] * 4
    time, clock, outputs = clocked_words(symbols, Corner.vdd, 0.5)
    received, bubbles = lane.received_symbols(Corner, time, clock, outputs)
    assert list(received) == symbols
    assert bubbles == 0


def test_received_symbols_refuse_a_word_clock_high_shorter_than_the_register_output():
    # at 5 % duty clk250 falls 0.2 ns after its rise, before the word
    # register's output changes, and each fall read the previous word: the
    # lane's latency moved from 3 to 11 symbols with no error
    symbols = [-3, -1, 1, 3, 3, 1, -1, -3, 1, 1, -3, 3, -1, -1, 3, -3] * 4
    time, clock, outputs = clocked_words(symbols, Corner.vdd, 0.05)
    with pytest.raises(RuntimeError, match=r"clk250 is high for 0.200 ns from its rise at "
                                           r"[0-9.]+ ns, shorter than the word register's "
                                           r"clock-to-output bound of 1.000 ns"):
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
    assert len(measured) <= 8


@pytest.mark.parametrize("first", [0, 4, 13, 20, 27])
def test_trim_follows_a_curved_delay(monkeypatch, first):
    def delay(code):
        return 130e-12 + 20e-12 * (code - first) - 0.25e-12 * (code - first) ** 2 + 120e-12 * first / 20

    def delays(corner, code):
        return [delay(code)] * 4
    monkeypatch.setattr(lane, "tap_delays", delays)
    code, measured = lane.trim_delay_code(None)
    assert code == min(range(32), key=lambda c: abs(delay(c) - lane.TAP_DELAY))
    assert len(measured) <= 8


def test_trim_refuses_a_delay_that_does_not_rise(monkeypatch):
    monkeypatch.setattr(lane, "tap_delays", lambda corner, code: [400e-12 - 1e-12 * code] * 4)
    with pytest.raises(RuntimeError, match="does not rise"):
        lane.trim_delay_code(None)


# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------
TAP_NFET = "m.xtap1.xinap.msky130_fd_pr__nfet_01v8_lvt"
LOAD     = "r.xsummer.xloadp1.rbody"

NOISE2 = {
    "onoise_total":                      5e-3,
    f"onoise_total.{TAP_NFET}":          3e-3,
    f"onoise_total.{TAP_NFET}.id":       2.9e-3,
    f"onoise_total.{TAP_NFET}.1overf":   0.7e-3,
    f"onoise_total_{LOAD}":              4e-3,
    f"onoise_total_{LOAD}_thermal":      4e-3,
    "onoise_total_rspare0":              1e-6,
    "inoise_total":                      1.0,
    f"inoise_total.{TAP_NFET}":          0.6,
}


def test_device_shares_keep_devices_and_drop_generators():
    shares = noise.device_shares(NOISE2)
    assert shares == {TAP_NFET: 3e-3, LOAD: 4e-3, "rspare0": 1e-6}


def test_device_shares_pass_a_nan_generator_but_not_a_nan_share():
    totals = dict(NOISE2)
    totals[f"onoise_total.{TAP_NFET}.id"] = float("nan")
    assert noise.device_shares(totals)[TAP_NFET] == 3e-3
    totals[f"onoise_total.{TAP_NFET}"] = float("nan")
    with pytest.raises(ValueError):
        noise.device_shares(totals)


@pytest.mark.parametrize("device, group", [
    ("r.xchannel.rskinp3", "channel"),
    ("d.xpadn.xdncore.xd1.dsky130_fd_pr__diode_pw2nd_05v5", "pads"),
    ("r.xterm.xlegp.rbody", "termination"),
    ("m.xctle.xinp.msky130_fd_pr__nfet_01v8", "ctle"),
    ("m.xline.xcell2.xm1p.msky130_fd_pr__nfet_01v8", "cell2"),
    ("r.xline.xcommon.xrs.rbody", "line_common"),
    ("m.xline.x17.msky130_fd_pr__nfet_01v8", "cell4"),
    (TAP_NFET, "tap1"),
    (LOAD, "summing_load"),
    ("m.xslicer6.xlnp.msky130_fd_pr__nfet_01v8", "slicers"),
    ("m.xclock.xeven.xsl2n.msky130_fd_pr__nfet_01v8", "clocks"),
    ("rcke", "clocks"),
    ("m.xbias.xgm3.msky130_fd_pr__pfet_01v8_lvt", "bias"),
    ("rspare2", "bias"),
    ("m.xline.x99.msky130_fd_pr__nfet_01v8", None),
    ("m.xdemux.xff0.msky130_fd_pr__nfet_01v8", None),
    ("rsomething", None),
])
def test_noise_group_of_each_block(device, group):
    assert noise.noise_group(device, {"x17": "cell4"}) == group


def test_noise_groups_add_power():
    power = noise.noise_groups({TAP_NFET: 3e-3, "m.xtap1.xtailp.msky130_fd_pr__nfet_01v8": 4e-3,
                               LOAD: 1e-3})
    assert power["tap1"] == pytest.approx(25e-6)
    assert power["summing_load"] == pytest.approx(1e-6)
    assert sum(power.values()) == pytest.approx(26e-6)
    assert set(power) == set(noise.NOISE_GROUPS)


def test_noise_groups_refuse_a_device_in_no_group():
    with pytest.raises(ValueError, match="no noise group"):
        noise.noise_groups({TAP_NFET: 3e-3, "m.xmystery.xm1.msky130_fd_pr__nfet_01v8": 1e-3})


EXTRACTED_LINE = """* delay_line, extracted
.subckt delay_line inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0 ibcm ibias vdd vss
X0 xcell1_sg2 xcell1_xp filter1n vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 w=6 l=0.3
X1 bleed t4n xcommon_sc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 vdd filter3p vss sky130_fd_pr__res_high_po w=2 l=7.5
X3 vdd t2n vss sky130_fd_pr__res_high_po_2p85 l=4.34
X4 vss t4p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X5 vss ibcm ibcm vss sky130_fd_pr__nfet_01v8 w=4 l=1
X6 xcell2_xp net_1 vss sky130_fd_pr__res_high_po_0p35 l=60
X7 net_1 net_2 vss sky130_fd_pr__res_high_po_0p35 l=60
X8 net_2 xcell2_xcm vss
+ sky130_fd_pr__res_high_po_0p35 l=60
X9 xcell1_xp xcell1_b4 sky130_fd_pr__cap_mim_m3_1 l=8.6 w=8.6
C0 xcell1_xp xcell2_xn 1e-17
.ends delay_line
"""


def test_line_devices_by_their_nets():
    assert noise.line_devices(EXTRACTED_LINE) == {
        "x0": "cell1", "x1": "line_common", "x2": "cell3", "x3": "cell2", "x4": "line_common",
        "x5": "line_common", "x6": "cell2", "x7": "cell2", "x8": "cell2", "x9": "cell1"}


def test_line_devices_of_the_schematic_are_named_by_section():
    schematic = (".subckt delay_line inp inn t1p t1n\n"
                 "xcell1 inp inn t1p t1n f1p f1n dly4 dly3 dly2 dly1 dly0 ibcm ibcm bleed vdd vss\n"
                 "+ delay_cell\n"
                 ".ends delay_line\n")
    assert noise.line_devices(schematic) == {}


def test_line_devices_refuse_two_sections():
    with pytest.raises(ValueError, match="touches"):
        noise.line_devices(EXTRACTED_LINE.replace("X0 xcell1_sg2", "X0 xcell2_sg2"))


def test_line_devices_refuse_an_isolated_piece():
    with pytest.raises(ValueError, match="no section"):
        noise.line_devices(EXTRACTED_LINE.replace("X7 net_1 net_2", "X7 net_8 net_9"))


# The merged line as signoff hands it to a bench, parallel fingers by m
MERGED_LINE = """* delay_line, extracted by the project
* delay_line
.subckt delay_line inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0 ibcm ibias vdd vss
X0 xcommon_level t4p xcommon_sc vss sky130_fd_pr__nfet_01v8 ad=0.5365 pd=3.99 as=1.073 ps=7.98 w=3.7 l=0.15 m=6
X1 ftop xcommon_level vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.893574 pd=6.46194 as=0.893574 ps=6.46194 w=5.97 l=0.35 m=62
X2 xcell2_xn net_123_98_100_31 vss sky130_fd_pr__res_high_po_0p35 l=60
X4 vss t4p vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15 m=3
X6 ftop filter4p vss sky130_fd_pr__res_high_po w=3.7 l=7.5
X18 t1n filter1n xcell1_sf vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.2 m=4
X20 xcell3_s1n t2n filter3p vss sky130_fd_pr__nfet_01v8 ad=1.0875 pd=8.08 as=0.54375 ps=4.04 w=3.75 l=0.15 m=4
X90 xcell3_xp xcell3_b0 sky130_fd_pr__cap_mim_m3_1 l=2.92 w=2.92
X123 filter4n t3p xcell4_s1p vss sky130_fd_pr__nfet_01v8 ad=0.54375 pd=4.04 as=1.0875 ps=8.08 w=3.75 l=0.15 m=4
X144 xcell1_b0 dly0 xcell1_xn vss sky130_fd_pr__nfet_01v8_lvt ad=1.6095 pd=11.68 as=1.6095 ps=11.68 w=5.55 l=0.15
X157 t2p filter2p xcell2_sf vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.2 m=4
X281 xcell2_xcm net_123_98_100_31 vss sky130_fd_pr__res_high_po_0p35 l=60
X626 vss ibcm ibcm vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1 m=2
Cw0 dly0 dly1 1.0587e-13
.ends delay_line
"""


def test_line_devices_of_merged_fingers():
    sections = noise.line_devices(MERGED_LINE)
    assert sections == {
        "x0": "line_common", "x1": "line_common", "x2": "cell2", "x4": "line_common",
        "x6": "cell4", "x18": "cell1", "x20": "cell3", "x90": "cell3", "x123": "cell4",
        "x144": "cell1", "x157": "cell2", "x281": "cell2", "x626": "line_common"}
    assert noise.noise_group("m.xline.x18.msky130_fd_pr__nfet_01v8_lvt", sections) == "cell1"
    assert noise.noise_group("m.xline.x1.msky130_fd_pr__pfet_01v8_lvt", sections) == "line_common"


def test_density_at_follows_a_power_law():
    frequency = np.logspace(7, np.log10(19.95e9), 60)
    density = 3e-9 * (frequency / 1e9) ** -1.5
    assert noise.density_at(frequency, density, 20e9) == pytest.approx(3e-9 * 20 ** -1.5, rel=1e-9)
    assert noise.density_at(frequency, density, 1e9) == pytest.approx(3e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# Noise above the band
# ----------------------------------------------------------------------------
def test_noise_above_band_of_a_single_pole():
    pole, floor = 1.5e9, 40e-9
    frequency = np.logspace(7, np.log10(20e9), 133)
    density = floor / np.sqrt(1 + (frequency / pole) ** 2)
    tail = noise.noise_above_band(frequency, density, 20e9, 10e9)
    exact = floor * np.sqrt(pole * (np.pi / 2 - np.arctan(20e9 / pole)))
    assert tail == pytest.approx(exact, rel=0.02)


def test_noise_above_band_refuses_a_flat_density():
    frequency = np.logspace(7, np.log10(20e9), 133)
    with pytest.raises(RuntimeError):
        noise.noise_above_band(frequency, np.full_like(frequency, 1e-9), 20e9, 10e9)
