#!/usr/bin/env python3
# ============================================================================
# channel.py    Bench photoreceiver, fibre mode groups and module trace
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Photoreceiver
# ----------------------------------------------------------------------------
SOURCE_RESISTANCE = 50.0       # ohm per side
OUTER_LEVEL       = 0.400      # V differential open circuit at symbol +3
EDGE_20_80        = 80e-12     # s
COMMON_MODE       = 0.9        # V, bench
LEVELS            = (-3, -1, 1, 3)

# ----------------------------------------------------------------------------
# Fibre mode groups
# ----------------------------------------------------------------------------
# (weight, delay); the first group is the pre-cursor, 300 ps ahead of the main
MODE_GROUPS = (
    (0.25, 100e-12),
    (0.50, 400e-12),
    (0.25, 600e-12),
)
MODE_GROUP_NAMES  = ("precursor", "main", "slow")
GROUP_IMPEDANCE   = 50.0       # ohm, delay lines of the groups
MODAL_BANDWIDTH   = 2.0e9      # Hz, one pole shared by the groups
SUM_RESISTANCE    = 1e3        # ohm, summing node

# ----------------------------------------------------------------------------
# Module trace, per side
# ----------------------------------------------------------------------------
COUPLING          = 100e-9     # F, module coupling capacitor
TRACE_IMPEDANCE   = 50.0       # ohm
TRACE_DELAY       = 300e-12    # s
TRACE_SECTIONS    = 10
TRACE_RESISTANCE  = 0.8        # ohm, DC
SKIN_BRANCHES     = ((5.9, 62e6), (55.0, 2.8e9))   # (R ohm, R/L corner Hz)
DIELECTRIC_BRANCH = (200.0, 530e6)                 # (R ohm, RC corner Hz)

# ----------------------------------------------------------------------------
# Receiver load (pad_esd and term, not in the subckt)
# ----------------------------------------------------------------------------
PAD_CAPACITANCE   = 200e-15    # F per side
TERMINATION       = 100.0      # ohm differential


# ----------------------------------------------------------------------------
# Two-port algebra
# ----------------------------------------------------------------------------
def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = np.einsum("ijf,jkf->ikf", total, stage)
    return total


def voltage_gain(abcd, source, load):
    """Load voltage over the open-circuit source voltage."""
    (a, b), (c, d) = abcd
    return 1.0 / (a + b / load + source * (c + d / load))


# ----------------------------------------------------------------------------
# Module trace
# ----------------------------------------------------------------------------
def section_elements():
    """Element values of one ladder section, per side."""
    n = TRACE_SECTIONS
    skin = [(r / n, r / (2 * math.pi * corner) / n) for r, corner in SKIN_BRANCHES]
    r_dielectric, corner = DIELECTRIC_BRANCH
    return {
        "resistance": TRACE_RESISTANCE / n,
        "inductance": TRACE_IMPEDANCE * TRACE_DELAY / n,
        "capacitance": TRACE_DELAY / TRACE_IMPEDANCE / n,
        "skin": skin,
        "dielectric": (r_dielectric * n, 1 / (2 * math.pi * corner * r_dielectric) / n),
    }


def trace_abcd(f):
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    e = section_elements()

    z = e["resistance"] + s * e["inductance"]
    for r, l in e["skin"]:
        z = z + r * s * l / (r + s * l)

    r_d, c_d = e["dielectric"]
    y = s * e["capacitance"] + s * c_d / (1 + s * r_d * c_d)

    section = cascade(series(z), shunt(y))
    return cascade(*[section] * TRACE_SECTIONS)


def trace_s21(f):
    """S21 of the trace alone between 100 ohm differential ports."""
    return 2 * voltage_gain(trace_abcd(f), SOURCE_RESISTANCE, TRACE_IMPEDANCE)


# ----------------------------------------------------------------------------
# Fibre mode groups
# ----------------------------------------------------------------------------
def fibre_response(f, groups=MODE_GROUPS):
    s = 2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float))
    h = sum(weight * np.exp(-s * delay) for weight, delay in groups)
    return h / (1 + s / (2 * math.pi * MODAL_BANDWIDTH))


# ----------------------------------------------------------------------------
# Whole channel
# ----------------------------------------------------------------------------
def channel_s21(f, groups=MODE_GROUPS, coupled=True):
    """S21 from the photoreceiver to the pads, 2 V(pads) / V(source).

    The pads carry PAD_CAPACITANCE per side and TERMINATION; the
    photoreceiver is the 100 ohm reference. coupled=False shorts the
    module coupling capacitors.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    with np.errstate(divide="ignore", invalid="ignore"):
        coupling = 1 / (s * COUPLING) if coupled else np.zeros_like(s)
        coupling = np.where(f > 0, coupling, 0)
        network = cascade(series(coupling), trace_abcd(f), shunt(s * PAD_CAPACITANCE))
        gain = voltage_gain(network, SOURCE_RESISTANCE, TERMINATION / 2)
    gain = np.where((f > 0) | (not coupled), gain, 0)
    return 2 * fibre_response(f, groups) * gain


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ----------------------------------------------------------------------------
# Channel two-port
# ----------------------------------------------------------------------------
def channel_network(f, groups=MODE_GROUPS, coupled=True):
    """Half circuit of the channel as a scikit-rf two-port.

    Port 1 is the photoreceiver with SOURCE_RESISTANCE as reference; port 2
    is one pad, its PAD_CAPACITANCE inside the two-port and TERMINATION / 2
    as reference, so S21 equals channel_s21. The fibre is a matched
    unilateral stage. coupled=False shorts the module coupling capacitors.
    """
    # Import scikit-rf here: the lane imports this module under the system
    # python3, which has numpy only.
    import skrf

    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    frequency = skrf.Frequency.from_f(f, unit="hz")
    zero, one = np.zeros_like(s), np.ones_like(s)

    gain = fibre_response(f, groups)
    fibre = skrf.Network(
        frequency=frequency, z0=SOURCE_RESISTANCE, name="fibre",
        s=np.moveaxis(np.array([[zero, zero], [gain, zero]]), -1, 0))

    # Give the coupling capacitors S-parameters rather than ABCD: they stay
    # finite at DC, where the capacitors are open.
    if coupled:
        y = 2 * SOURCE_RESISTANCE * s * COUPLING
        through, reflected = y / (1 + y), 1 / (1 + y)
    else:
        through, reflected = one, zero
    coupling = skrf.Network(
        frequency=frequency, z0=SOURCE_RESISTANCE, name="coupling",
        s=np.moveaxis(np.array([[reflected, through], [through, reflected]]), -1, 0))

    trace = skrf.Network(
        frequency=frequency, z0=[SOURCE_RESISTANCE, TERMINATION / 2], name="trace",
        a=np.moveaxis(cascade(trace_abcd(f), shunt(s * PAD_CAPACITANCE)), -1, 0))

    return fibre ** coupling ** trace


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def ramp_time(edge_20_80=EDGE_20_80):
    """Full 0-100 % time of a linear edge with the given 20-80 % time."""
    return edge_20_80 / 0.6


def pulse_response(symbol_time, amplitude=1.0, time_step=1e-12, span=40e-9,
                   groups=MODE_GROUPS):
    """Differential pad voltage for one symbol of the source.

    The source steps by amplitude (V, differential open circuit) at t = 0
    and back at symbol_time, both at the 50 % point with the
    photoreceiver's linear edges. The volts are scikit-rf's impulse
    response of the channel's S21 times the source's spectrum, on its
    time axis centred on t = 0. Returns (time, volts).
    """
    if not symbol_time > ramp_time():
        raise ValueError(f"symbol time {symbol_time!r} must exceed the "
                         f"{ramp_time() * 1e12:.0f} ps source ramp")
    if not (time_step > 0 and span > 20 * symbol_time):
        raise ValueError("time step must be positive and span at least 20 symbols")

    import skrf

    # scikit-rf transforms m points from DC into 2m - 1 samples; an odd count
    # keeps its time step equal to time_step.
    points = int(round(span / time_step)) // 2 + 1
    f = np.arange(points) / ((2 * points - 1) * time_step)

    # Short the coupling capacitors: their 10 us tail lies far beyond the span
    # and would only shift the FFT's baseline.
    network = channel_network(f, groups, coupled=False)

    spectrum = (amplitude * symbol_time * np.sinc(f * symbol_time)
                * np.sinc(f * ramp_time()) * np.exp(-1j * np.pi * f * symbol_time))
    source = skrf.Network(frequency=network.frequency, s=spectrum / time_step,
                          name="photoreceiver")
    pads = network.s21 * source / 2

    # Use no window: the model's S21 is exact, and the source's edges roll its
    # spectrum off long before the grid's top frequency.
    return pads.impulse_response(window=None)


def cursors(symbol_time, count_before=2, count_after=3, **options):
    """Pulse samples at whole symbols around its peak.

    Returns (peak time, samples), the peak at index count_before.
    """
    time, volts = pulse_response(symbol_time, **options)
    peak = int(np.argmax(np.abs(volts)))
    step = int(round(symbol_time / (time[1] - time[0])))
    index = peak + step * np.arange(-count_before, count_after + 1)
    return time[peak], volts[index]


# ----------------------------------------------------------------------------
# Photoreceiver source
# ----------------------------------------------------------------------------
def source_levels(symbols):
    symbols = list(symbols)
    if not symbols:
        raise ValueError("symbol list is empty")
    for k, symbol in enumerate(symbols):
        if isinstance(symbol, bool) or symbol not in LEVELS:
            raise ValueError(f"symbol {k} is {symbol!r}, not one of {LEVELS}")
    return [OUTER_LEVEL * symbol / 3 for symbol in symbols]


def photoreceiver_pwl(symbols, symbol_time, start=0.0, common_mode=COMMON_MODE):
    """PWL values of the positive and negative Thevenin sources.

    Symbol k spans start + k*symbol_time to start + (k+1)*symbol_time
    between 50 % points; the first level is held from t = 0.
    """
    levels = source_levels(symbols)
    if not (math.isfinite(symbol_time) and symbol_time > ramp_time()):
        raise ValueError(f"symbol time {symbol_time!r} must exceed the "
                         f"{ramp_time() * 1e12:.0f} ps source ramp")
    if not (math.isfinite(start) and start >= 0):
        raise ValueError(f"start time {start!r} must be zero or positive")

    half = ramp_time() / 2
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        edge = start + k * symbol_time
        points += [(edge - half, levels[k - 1]), (edge + half, levels[k])]

    values = []
    for sign in (1, -1):
        pairs = [f"{t * 1e12:.3f}p {common_mode + sign * v / 2:.6f}" for t, v in points]
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        values.append("PWL(\n" + "".join(f"+ {row}\n" for row in rows) + "+ )")
    return tuple(values)


def source_pwl(symbols, symbol_time, start=0.0, nodes=("srcp", "srcn"),
               common_mode=COMMON_MODE):
    """Netlist lines of the two photoreceiver sources."""
    positive, negative = photoreceiver_pwl(symbols, symbol_time, start, common_mode)
    p, n = nodes
    return f"V{p} {p} 0 {positive}\nV{n} {n} 0 {negative}\n"


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------
def spice_value(x):
    if x == 0:
        return "0"
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"),
                          (1e-3, "m"), (1.0, ""), (1e3, "k")):
        if abs(x) < scale * 1000:
            return f"{x / scale:.6g}{suffix}"
    return f"{x:.6g}"


def card(name, *fields):
    """One netlist line with its name and nodes in aligned columns."""
    *nodes, value = fields
    return f"{name:<16}" + "".join(f"{node:<14}" for node in nodes) + value


def ruled(title):
    rule = "* " + "-" * 76
    return [rule, f"* {title}", rule]


def subckt_text():
    e = section_elements()
    r_dielectric, c_dielectric = e["dielectric"]
    modal_capacitance = 1 / (2 * math.pi * MODAL_BANDWIDTH * SUM_RESISTANCE)
    z0 = spice_value(GROUP_IMPEDANCE)

    lines = [
        "* Generated by `python3 model/channel.py`; edit the model, not this file.",
        "* " + "=" * 76,
        "* channel.sp    Bench photoreceiver, fibre mode groups, module trace",
        "* " + "=" * 76,
        "",
        ".subckt channel srcp srcn padp padn",
        "",
        *ruled("Photoreceiver output and fibre input"),
        card("Rsourcep", "srcp", "inp", spice_value(SOURCE_RESISTANCE)),
        card("Rsourcen", "srcn", "inn", spice_value(SOURCE_RESISTANCE)),
        card("Rinput", "inp", "inn", spice_value(2 * SOURCE_RESISTANCE)),
        "",
        *ruled("Mode groups"),
        "* Each group is a matched lossless line driven by a buffer; its far-end",
        "* voltage is weighted into the summing node as a current.",
    ]
    for name, (weight, delay) in zip(MODE_GROUP_NAMES, MODE_GROUPS):
        lines += [
            f"* {name}",
            card(f"E{name}", f"{name}in", "0", "inp", "inn", "1"),
            card(f"T{name}", f"{name}in", "0", f"{name}out", "0",
                 f"z0={z0} td={spice_value(delay)} rel=10"),
            card(f"R{name}", f"{name}out", "0", z0),
            card(f"G{name}", "0", "fibre", f"{name}out", "0",
                 spice_value(weight / SUM_RESISTANCE)),
        ]
    lines += [
        "",
        "* summing node and modal bandwidth",
        card("Rfibre", "fibre", "0", spice_value(SUM_RESISTANCE)),
        card("Cfibre", "fibre", "0", spice_value(modal_capacitance)),
        "",
        "* relaunch behind the photoreceiver's 50 ohm",
        card("Elaunchp", "drivep", "0", "fibre", "0", "1"),
        card("Elaunchn", "driven", "0", "fibre", "0", "-1"),
        card("Rlaunchp", "drivep", "outp", spice_value(SOURCE_RESISTANCE)),
        card("Rlaunchn", "driven", "outn", spice_value(SOURCE_RESISTANCE)),
        "",
        "* module coupling",
        card("Ccouplep", "outp", "tp0", spice_value(COUPLING)),
        card("Ccouplen", "outn", "tn0", spice_value(COUPLING)),
        "",
        *ruled(f"Module trace, {TRACE_SECTIONS} sections per side"),
    ]
    for side, pad in (("p", "padp"), ("n", "padn")):
        for k in range(1, TRACE_SECTIONS + 1):
            a = f"t{side}{k - 1}"
            b = pad if k == TRACE_SECTIONS else f"t{side}{k}"
            lines += [
                card(f"R{side}{k}", a, f"{a}r", spice_value(e["resistance"])),
                card(f"L{side}{k}", f"{a}r", f"{a}l", spice_value(e["inductance"])),
            ]
            node = f"{a}l"
            for j, (r, l) in enumerate(e["skin"], start=1):
                following = b if j == len(e["skin"]) else f"{a}s{j}"
                lines += [
                    card(f"Rskin{side}{k}{j}", node, following, spice_value(r)),
                    card(f"Lskin{side}{k}{j}", node, following, spice_value(l)),
                ]
                node = following
            lines += [
                card(f"C{side}{k}", b, "0", spice_value(e["capacitance"])),
                card(f"Rdielectric{side}{k}", b, f"{a}d", spice_value(r_dielectric)),
                card(f"Cdielectric{side}{k}", f"{a}d", "0", spice_value(c_dielectric)),
            ]
    lines += ["", ".ends channel", ""]
    return "\n".join(lines)


def write_subckt(path=ROOT / "benches" / "channel.sp"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subckt_text())
    return path


# ----------------------------------------------------------------------------
# Loss plot
# ----------------------------------------------------------------------------
def plot_loss(path=ROOT / "doc" / "channel_loss.png"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 4e9, 400)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(f / 1e9, loss_db(channel_s21(f)), label="channel")
    axes.plot(f / 1e9, loss_db(trace_s21(f)), label="module trace")
    marked = loss_db(channel_s21(1e9))[0]
    axes.plot([1.0], [marked], "o", color="black")
    axes.annotate(f"{marked:.1f} dB at 1 GHz", (1.0, marked), (1.12, marked + 0.4),
                  fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.set_xlim(0, 4)
    axes.invert_yaxis()
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def main():
    write_subckt()
    plot_loss()
    _, samples = cursors(500e-12)
    print(f"channel_loss = {loss_db(channel_s21(1e9))[0]:.2f}")
    print(f"trace_loss = {loss_db(trace_s21(1e9))[0]:.2f}")
    print(f"fibre_loss = {loss_db(fibre_response(1e9))[0]:.2f}")
    print(f"precursor_ratio = {samples[1] / samples[2]:.3f}")
    print(f"postcursor_ratio = {samples[3] / samples[2]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
