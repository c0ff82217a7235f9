# ============================================================================
# deck.py    Lane netlist, sources and bench clocks
# ============================================================================
import os
import pathlib
from collections.abc import Mapping

import numpy as np

from model import channel, pulses

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Lane constants
# ----------------------------------------------------------------------------
UI          = pulses.UI
TAPS        = 5
FULL_SCALE  = 31
CODE_MIN    = -128        # slicer DAC, 8-bit two's complement
CODE_MAX    = 127
DELAY_MAX   = 31          # delay-line code, 5 bits
REFERENCE   = 20e-6       # bench reference current into the bias block

# Bias outputs of `bias` by block, and each block's bias pins in port order
BIAS_PINS = {
    "ctle":       ["ir0", "gm0"],
    "delay_line": ["ir1", "gm1"],
    "tap":        ["gm2", "gm3", "gm4", "gm5", "gm6"],
    "lift":       ["gm7"],
}

# Slicer order on the demux inputs: even low, middle, high, error, odd low, middle, high
SLICERS = ["even_low", "even_mid", "even_high", "even_error",
           "odd_low", "odd_mid", "odd_high"]


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
class Corner:
    def __init__(self, name, vdd, temp, folder, header, netlist):
        self.name    = name
        self.vdd     = vdd
        self.temp    = temp
        self.folder  = pathlib.Path(folder)
        self.header  = header
        self.netlist = netlist

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lane.py runs under signoff; missing {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ.get("SIGNOFF_TEMP", "25")), os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def line_view(self):
        """How the cell netlist gives the delay line, for plot titles."""
        text = pathlib.Path(self.netlist).read_text(errors="replace")
        return "line extracted" if "delay_line, extracted" in text else "schematic"


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def whole(value, name):
    """value as an int; a float, even 3.0, a bool or a string is refused."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def bits(value, width):
    """Rail names for an unsigned value, most significant bit first."""
    value = whole(value, "an unsigned pin value")
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit {width} unsigned bits")
    return ["vdd" if (value >> k) & 1 else "vss" for k in reversed(range(width))]


def weight_pins(weight):
    """Sign and 5-bit magnitude of a tap weight, sign first (1 = negative)."""
    weight = whole(weight, "a tap weight")
    if not -FULL_SCALE <= weight <= FULL_SCALE:
        raise ValueError(f"tap weight {weight} is outside -{FULL_SCALE}..{FULL_SCALE}")
    sign = "vdd" if weight < 0 else "vss"
    return [sign] + bits(abs(weight), 5)


def code_pins(code, slicer=None):
    """8-bit two's complement slicer code, most significant bit first.

    A code outside the DAC's range is refused, not clipped: a threshold the
    training puts beyond the DAC is its flag threshold_range (tb/train.py)."""
    name = "slicer code" if slicer is None else f"slicer code of {slicer}"
    code = whole(code, name)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"{name} {code} is outside the 8-bit DAC's range "
                         f"{CODE_MIN}..{CODE_MAX}")
    return bits(code & 0xFF, 8)


def delay_pins(delay_code):
    """5-bit delay-line code, most significant bit first."""
    delay_code = whole(delay_code, "the delay code")
    if not 0 <= delay_code <= DELAY_MAX:
        raise ValueError(f"delay code {delay_code} is outside 0..{DELAY_MAX}")
    return bits(delay_code, 5)


def check_weights(weights):
    """Exactly TAPS integer tap weights within -31..31, as a list."""
    if isinstance(weights, (str, bytes, Mapping)) or not hasattr(weights, "__len__"):
        raise ValueError(f"tap weights must be a sequence of {TAPS} integers, got {weights!r}")
    weights = list(weights)
    if len(weights) != TAPS:
        raise ValueError(f"expected {TAPS} tap weights, got {len(weights)}: {weights}")
    for weight in weights:
        weight_pins(weight)
    return weights


def check_codes(codes):
    """A mapping of exactly the seven SLICERS to their codes."""
    if not isinstance(codes, Mapping):
        raise ValueError(f"slicer codes must map the slicer names to codes, got {codes!r}")
    missing = [name for name in SLICERS if name not in codes]
    unknown = [name for name in codes if name not in SLICERS]
    if missing or unknown:
        raise ValueError(f"slicer codes must name exactly the seven slicers {SLICERS}: "
                         f"missing {missing}, unknown {unknown}")
    for name in SLICERS:
        code_pins(codes[name], name)
    return codes


BIAS_OUTPUTS = [f"gm{k}" for k in range(12)] + [f"ir{k}" for k in range(8)]

# The slicers' threshold DACs follow the summing node's level through the lift
LIFT = "xlift sump sumn " + " ".join(BIAS_PINS["lift"]) + " lift vdd vss lift"


def supply_lines(corner, used):
    """Supply, bench reference current and the bias block; spare outputs loaded."""
    lines = ["* supply and reference",
             f"vsupply vdd 0 {corner.vdd}",
             "vground vss 0 0",
             f"iref vdd iref {REFERENCE}",
             "xbias iref " + " ".join(BIAS_OUTPUTS) + " vdd vss bias"]
    spare = [pin for pin in BIAS_OUTPUTS if pin not in used]
    return lines + [f"rspare{k} {pin} vss 10k" for k, pin in enumerate(spare)]


def netlist(corner, weights, codes, stimulus, clocks, delay_code, demux=True, slicers=True):
    """The whole lane from the photoreceiver source to the demux outputs.

    Without slicers the deck ends at the summing node and its load, with no
    clocks, slicers or demux, for stages that judge the line and taps alone."""
    weights = check_weights(weights)
    codes = check_codes(codes)
    delay = delay_pins(delay_code)
    lines = [
        f"* crest-delay lane, {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'benches' / 'channel.sp'}",
        "",
    ]
    blocks = BIAS_PINS if slicers else {block: pins for block, pins in BIAS_PINS.items()
                                        if block != "lift"}
    lines += supply_lines(corner, [pin for pins in blocks.values() for pin in pins])

    lines += ["", "* photoreceiver and channel"]
    lines += stimulus
    lines += ["xchannel srcp srcn padp padn channel",
              "",
              "* pads, termination and CTLE",
              "xpadp padp corep vdd vss pad_esd",
              "xpadn padn coren vdd vss pad_esd",
              "xterm corep coren vcm vdd vss term",
              "cwirecp corep 0 10f",
              "cwirecn coren 0 10f",
              "xctle corep coren ctp ctn " + " ".join(BIAS_PINS["ctle"]) + " vdd vss ctle",
              "cwirectp ctp 0 15f",
              "cwirectn ctn 0 15f",
              "",
              "* delay line and taps",
              "xline ctp ctn t1p t1n t2p t2n t3p t3n t4p t4n "
              + " ".join(delay) + " "
              + " ".join(BIAS_PINS["delay_line"]) + " vdd vss delay_line"]
    taps = [("ctp", "ctn")] + [(f"t{k}p", f"t{k}n") for k in range(1, TAPS)]
    for k, (inp, inn) in enumerate(taps):
        lines.append(f"xtap{k} {inp} {inn} sump sumn " + " ".join(weight_pins(weights[k]))
                     + f" {BIAS_PINS['tap'][k]} vdd vss tap_gm size={{tap{k}_size}}")
    lines += ["xsummer sump sumn vdd vss summer",
              "cwiresp sump 0 30f",
              "cwiresn sumn 0 30f"]
    if not slicers:
        return lines
    lines += ["", "* clocks, slicers and demux"]
    lines += clocks
    lines.append("xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer")
    for k, name in enumerate(SLICERS):
        clock = "cke_slc" if name.startswith("even") else "cko_slc"
        lines.append(f"xslicer{k} sump sumn {clock} " + " ".join(code_pins(codes[name], name))
                     + f" q{k} qb{k} lift vdd vss slicer")
    lines.append(LIFT)
    if demux:
        lines.append("xdemux " + " ".join(f"q{k}" for k in range(7)) + " cke_dmx rst "
                     + " ".join(f"out{k}" for k in range(28)) + " clk250 vdd vss demux")
    else:
        lines += [f"cload{k} q{k} 0 5f" for k in range(7)]
        lines.append("cloaddmx cke_dmx 0 30f")
    lines += [f"cloadb{k} qb{k} 0 2f" for k in range(7)]
    return lines


# ----------------------------------------------------------------------------
# Bench sources
# ----------------------------------------------------------------------------
def photoreceiver_lines(points, common_mode=channel.COMMON_MODE):
    """Differential PWL pair of the photoreceiver from (time, volts) points."""
    lines = []
    for node, sign in (("srcp", 1), ("srcn", -1)):
        pairs = [f"{t * 1e12:.3f}p {common_mode + sign * v / 2:.6f}" for t, v in points]
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        lines.append(f"v{node} {node} 0 pwl(")
        lines += [f"+ {row}" for row in rows]
        lines.append("+ )")
    return lines


def source_lines(symbols, start, common_mode=channel.COMMON_MODE):
    """Photoreceiver Thevenin sources, idle at zero until `start`, then the symbols.

    The channel is AC-coupled, so the operating point takes the level held
    at t = 0; an idle mid level stands for the long-run mean of the data."""
    symbols = list(symbols)
    channel.source_levels(symbols)
    half = channel.ramp_time() / 2
    levels = [0.0] + [channel.OUTER_LEVEL * symbol / 3 for symbol in symbols]
    points = [(0.0, 0.0)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            edge = start + (k - 1) * UI
            points += [(edge - half, levels[k - 1]), (edge + half, levels[k])]
    return photoreceiver_lines(points, common_mode)


def clock_lines(corner, even_edge, stop=False):
    """Bench clocks through 50 ohm with 50 ps edges, ck_even rising at even_edge."""
    if stop:
        return ["vcke ckes 0 0", "vcko ckos 0 0",
                "rcke ckes cke 50", "rcko ckos cko 50"]
    # Build every time in ps from the edge and width as written, so that the
    # odd clock rises exactly as the even clock falls. Rounded apart, the two
    # edges lay 0.03 ps apart, and the transient crawled between the two
    # breakpoints (notes 42 and 77).
    edge   = round(50 / 0.6, 4)
    width  = round(UI * 1e12 - edge, 4)
    half   = edge + width
    period = 2 * half
    first  = round(even_edge * 1e12 % period, 1)
    pulse  = f"{edge:.4f}p {edge:.4f}p {width:.4f}p {period:.4f}p"
    return [f"vcke ckes 0 pulse(0 {corner.vdd} {first:.4f}p {pulse})",
            f"vcko ckos 0 pulse(0 {corner.vdd} {first + half:.4f}p {pulse})",
            "rcke ckes cke 50",
            "rcko ckos cko 50"]


def pulse_sources(events, common_mode=channel.COMMON_MODE):
    """Photoreceiver sources idle at zero with isolated symbols.

    events holds (start time, symbol in units); zero is not a PAM4 level, so
    these points are made here rather than by the channel's level check."""
    half = channel.ramp_time() / 2
    points = [(0.0, 0.0)]
    for start, symbol in sorted(events):
        level = channel.OUTER_LEVEL * symbol / 3
        points += [(start - half, 0.0), (start + half, level),
                   (start + UI - half, level), (start + UI + half, 0.0)]
    return photoreceiver_lines(points, common_mode)


