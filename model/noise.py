# ============================================================================
# noise.py   Summing-node and slicer noise of the lane
# ============================================================================
import pathlib
import re

import numpy as np

from model import channel, spice
from model.deck import (BIAS_PINS, LIFT, SLICERS, TAPS, clock_lines, code_pins, netlist,
                        supply_lines)

# ----------------------------------------------------------------------------
# Band and groups
# ----------------------------------------------------------------------------
NOISE_START    = 10e6     # band of the summing node, Hz
NOISE_STOP     = 20e9
NOISE_POINTS   = 40       # per decade
NOISE_TAIL     = 10e9     # the density's slope above the band is taken from here
NOISE_BALANCE  = 0.01     # groups against the total, in power
SLICER_NAME    = "even_mid"
SLICER_EDGE    = 600e-12  # bench clock edge of the integration transient
SLICER_AFTER   = 400e-12  # transient after it
SLICER_STEP    = 0.5e-12
LATCH_NFETS    = ["xlnp", "xlnn"]
NFET_MODEL     = "msky130_fd_pr__nfet_01v8"

# First instance of a device's path, and the block it belongs to
NOISE_BLOCKS = {
    "xchannel": "channel",
    "xpadp":    "pads",
    "xpadn":    "pads",
    "xterm":    "termination",
    "xctle":    "ctle",
    "xsummer":  "summing_load",
    "xclock":   "clocks",
    "xbias":    "bias",
    **{f"xtap{k}": f"tap{k}" for k in range(TAPS)},
    **{f"xslicer{k}": "slicers" for k in range(len(SLICERS))},
    "xlift":    "slicers",
}
# Top-level devices by name: the bias block's spare loads and the bench clocks' 50 ohm
TOP_DEVICES = {"rspare": "bias", "rck": "clocks"}
LINE_SECTIONS = {"xcell1": "cell1", "xcell2": "cell2", "xcell3": "cell3", "xcell4": "cell4",
                 "xcommon": "line_common"}
NOISE_GROUPS = (["channel", "pads", "termination", "ctle"] + list(LINE_SECTIONS.values())
                + [f"tap{k}" for k in range(TAPS)]
                + ["summing_load", "slicers", "clocks", "bias"])


def device_shares(totals):
    """Integrated output noise of each device from noise2's vectors.

    noise2 holds onoise_total, each device's share and each of its
    generators' shares, named after the device's with a dot or underscore.
    A device's share is the name that extends no other. Only the shares are
    used, and each must be finite, while a generator's may be NaN."""
    names = {name for name in totals if name.startswith("onoise_total") and name != "onoise_total"}
    shares = {}
    for name in names:
        parent = any(name[:k] in names for k in range(len("onoise_total") + 1, len(name))
                     if name[k] in "._")
        if not parent:
            if not np.isfinite(totals[name]):
                raise ValueError(f"the noise share of {name} is {totals[name]}")
            shares[name[len("onoise_total") + 1:]] = totals[name]
    return shares


def noise_group(device, line_devices=None):
    """Block of one device of the lane's noise deck, or None.

    device is the name in noise2 less its onoise_total prefix, for example
    m.xtap1.xinap.msky130_fd_pr__nfet_01v8_lvt or rspare0 at the top level.
    line_devices maps each device of an extracted delay line to its section."""
    parts = device.lower().split(".")
    if len(parts) == 1:
        return next((group for start, group in TOP_DEVICES.items()
                     if re.fullmatch(rf"{start}\w*", parts[0])), None)
    if len(parts) < 3:
        return None
    block = parts[1]
    if block != "xline":
        return NOISE_BLOCKS.get(block)
    if parts[2] in LINE_SECTIONS:
        return LINE_SECTIONS[parts[2]]
    return (line_devices or {}).get(parts[2])


def noise_groups(shares, line_devices=None):
    """Noise power of each block; a device in no block raises ValueError."""
    power = {group: 0.0 for group in NOISE_GROUPS}
    lost = []
    for device, volts in shares.items():
        group = noise_group(device, line_devices)
        if group is None:
            lost.append(device)
        else:
            power[group] += volts ** 2
    if lost:
        raise ValueError(f"{len(lost)} devices fall in no noise group, "
                         f"for example {sorted(lost)[:5]}")
    return power


def line_devices(netlist_text):
    """Section of each device of an extracted delay line, by the nets it touches.

    Empty for the schematic, whose device names carry the section. Magic
    names a section's inner nets after it (xcell2_xp), and the line's own
    nets say the section too (filter2p, t2p, the output of cell 2). A
    transistor with drain and source on vss is the common part's dummy load
    on tap 4. Resistor pieces joined only by unnamed nets take the section
    of their neighbours."""
    body = re.search(r"^\.subckt\s+delay_line\b(.*?)^\.ends", netlist_text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise ValueError("the cell netlist holds no delay_line")
    cards = []
    for line in body.group(1).splitlines()[1:]:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    if any(re.search(r"\bdelay_cell\b", card, re.IGNORECASE) for card in cards):
        return {}

    devices = {}
    for card in cards:
        fields = card.lower().split()
        if fields[0].startswith("c"):
            continue
        words = [field for field in fields[1:] if "=" not in field]
        devices[fields[0]] = (words[:-1], words[-1])

    sections, floating = {}, {}
    for name, (nets, model) in devices.items():
        found = set()
        for net in nets:
            if net.startswith("xcommon_"):
                found.add("line_common")
            elif match := re.fullmatch(r"xcell(\d)_.*", net):
                found.add(f"cell{match.group(1)}")
        if not found:
            for net in nets:
                if match := re.fullmatch(r"filter(\d)[pn]", net):
                    found.add(f"cell{match.group(1)}")
        if not found and "fet" in model and nets[0] == nets[2] == "vss":
            found.add("line_common")
        if not found:
            for net in nets:
                if match := re.fullmatch(r"t(\d)[pn]", net):
                    found.add(f"cell{match.group(1)}")
        unnamed = {net for net in nets if net.startswith("net_")}
        if len(found) > 1:
            raise ValueError(f"line device {name} touches {sorted(found)}")
        if found:
            sections[name] = found.pop()
        elif unnamed:
            floating[name] = unnamed
        else:
            sections[name] = "line_common"

    while floating:
        placed = False
        for name, unnamed in list(floating.items()):
            near = {sections[other] for other, (nets, _) in devices.items()
                    if other in sections and unnamed & set(nets)}
            if len(near) == 1:
                sections[name] = near.pop()
                del floating[name]
                placed = True
        if not placed:
            raise ValueError(f"line devices {sorted(floating)} have no section")
    return sections


def density_at(frequency, density, target):
    """Density at target from the nearest two points, straight on log-log axes."""
    index = int(np.clip(np.searchsorted(frequency, target), 1, len(frequency) - 1))
    low, high = frequency[index - 1], frequency[index]
    slope = np.log(density[index] / density[index - 1]) / np.log(high / low)
    return float(density[index - 1] * np.exp(slope * np.log(target / low)))


def noise_above_band(frequency, density, stop, start):
    """Noise above stop, volts rms, on the power slope of the density from start to stop.

    A first-order pole falls only 20 dB a decade, so the band's end does not
    reach far below the peak and the rest is estimated rather than dropped."""
    within = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(within) < 2:
        raise RuntimeError(f"fewer than two noise points from {start / 1e9:.0f} to "
                           f"{stop / 1e9:.0f} GHz")
    slope = np.polyfit(np.log(frequency[within]), 2 * np.log(density[within]), 1)[0]
    if slope >= -1:
        raise RuntimeError(f"the noise power falls as f^{slope:.2f} above {start / 1e9:.0f} GHz, "
                           "too slowly for its integral to end")
    power = density_at(frequency, density, stop) ** 2
    return float(np.sqrt(power * stop / (-slope - 1)))


def summing_node_noise(corner, training, delay_code):
    """.noise of the lane's own deck at the trained codes, clocks stopped.

    The channel reads only the difference of its inputs, so one floating
    source carries the noise input with the other side at the common mode."""
    stimulus = [f"vsrcn srcn 0 {channel.COMMON_MODE}",
                "vsrcd srcp srcn dc 0 ac 1"]
    deck = netlist(corner, training.weights, training.thresholds, stimulus,
                   clock_lines(corner, 0, stop=True), delay_code, demux=False)
    return spice.noise(corner.folder, "noise", "\n".join(deck), "v(sump,sumn)", "vsrcd",
                       NOISE_START, NOISE_STOP, NOISE_POINTS,
                       levels=["(v(sump)+v(sumn))/2", "v(cke_slc)", "v(cko_slc)"])


def slicer_lines(corner, clock, code):
    """The slicer of SLICER_NAME with its lift, inputs sump and sumn."""
    return [f"* slicer {SLICER_NAME}, {corner.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            *supply_lines(corner, BIAS_PINS["lift"]),
            f"xslicer sump sumn {clock} " + " ".join(code_pins(code))
            + " q qb lift vdd vss slicer",
            LIFT,
            "cq q 0 5f",
            "cqb qb 0 5f"]


def slicer_integration(corner, code, common_mode):
    """Clock mid-rise at the slicer's pin to the end of its integration phase, seconds."""
    nodes = ["v(cke_slc)", "v(xslicer.dp)", "v(xslicer.dn)"]
    thresholds = [f"@m.xslicer.{fet}.{NFET_MODEL}[vth]" for fet in LATCH_NFETS]
    deck = slicer_lines(corner, "cke_slc", code) + [
        f"vinp sump 0 {common_mode:.6f}",
        f"vinn sumn 0 {common_mode:.6f}",
        *clock_lines(corner, SLICER_EDGE),
        "xclock cke cko cke_slc cko_slc cke_dmx vdd vss clock_buffer",
        "cdmx cke_dmx 0 30f",
        f".tran {SLICER_STEP} {SLICER_EDGE + SLICER_AFTER:.5e} 0 {SLICER_STEP}"]
    time, (clock, positive, negative, *vth) = spice.run(
        corner.folder, "slicer_integration", "\n".join(deck), nodes + thresholds,
        saves=nodes + thresholds)
    start = first_crossing(time, clock - corner.vdd / 2, 0.0)
    # The phase ends where dp and dn have fallen by the latch nfets' own vth at that step
    fall = corner.vdd - 0.5 * (positive + negative) - 0.5 * (vth[0] + vth[1])
    return first_crossing(time, fall, start) - start


def first_crossing(time, values, after):
    """First time after `after` at which values rise through zero, interpolated."""
    rising = np.nonzero((values[:-1] < 0) & (values[1:] >= 0) & (time[1:] > after))[0]
    if rising.size == 0:
        raise RuntimeError(f"no rising crossing after {after * 1e12:.1f} ps "
                           "in the slicer's transient")
    k = rising[0]
    return float(time[k] - values[k] * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def slicer_noise(corner, code, common_mode, bandwidth):
    """Input-referred noise of one slicer in its integration phase, volts rms.

    The clock pin is held at vdd and the integration nodes at vdd, where the
    phase starts, by zero-volt sources on the instance's inner nodes; a
    noiseless H source turns the difference of their currents into the
    output."""
    deck = slicer_lines(corner, "vdd", code) + [
        f"vinn sumn 0 {common_mode:.6f}",
        "vind sump sumn dc 0 ac 1",
        "vdp vdd xslicer.dp 0",
        "vdn vdd xslicer.dn 0",
        "hdiff diff 0 poly(2) vdp vdn 0 1 -1"]
    result = spice.noise(corner.folder, "slicer_noise", "\n".join(deck), "v(diff)", "vind",
                         NOISE_START, bandwidth, NOISE_POINTS)
    return result.totals["inoise_total"]


def noise_figures(corner, training, delay_code):
    node = summing_node_noise(corner, training, delay_code)
    common_mode = node.levels["(v(sump)+v(sumn))/2"]
    stopped = max(node.levels["v(cke_slc)"], node.levels["v(cko_slc)"])
    if stopped > 0.1 * corner.vdd:
        raise RuntimeError(f"the slicers' clocks stand at {stopped:.3f} V, not in reset")

    total = node.totals["onoise_total"]
    density = node.output * 1e9
    peak = float(np.max(density))
    end = density_at(node.frequency, density, NOISE_STOP)
    rolloff = 20 * np.log10(peak / end)
    print(f"summing_node_noise_mvrms = {total * 1e3:.4f}")
    print(f"noise_density_peak_nv = {peak:.3f}")
    print(f"noise_density_peak_mhz = {node.frequency[np.argmax(density)] / 1e6:.1f}")
    print(f"noise_density_20ghz_nv = {end:.4f}")
    print(f"noise_rolloff_db = {rolloff:.2f}")
    tail = noise_above_band(node.frequency, node.output, NOISE_STOP, NOISE_TAIL)
    print(f"noise_above_band_mvrms = {tail * 1e3:.4f}")
    print(f"noise_above_band_pct = {100 * tail ** 2 / total ** 2:.2f}")

    shares = device_shares(node.totals)
    sections = line_devices(pathlib.Path(corner.netlist).read_text(errors="replace"))
    power = noise_groups(shares, sections)
    for group in NOISE_GROUPS:
        print(f"noise_{group}_mvrms = {np.sqrt(power[group]) * 1e3:.4f}")
    balance = sum(power.values()) / total ** 2 - 1

    code = training.thresholds[SLICER_NAME]
    integration = slicer_integration(corner, code, common_mode)
    slicer = slicer_noise(corner, code, common_mode, 1 / (2 * integration))
    print(f"slicer_integration_ps = {integration * 1e12:.2f}")
    print(f"slicer_bandwidth_ghz = {1 / (2 * integration) / 1e9:.2f}")
    print(f"slicer_noise_mvrms = {slicer * 1e3:.4f}")
    # The band's end leaves the summing node's noise above 20 GHz out, and a
    # single pole lets it fall only 20 dB a decade, so the decision's noise
    # takes the slope's estimate of it as well.
    print(f"summing_noise_in_band_mvrms = {np.hypot(total, slicer) * 1e3:.4f}")
    print(f"summing_noise_mvrms = {np.sqrt(total ** 2 + tail ** 2 + slicer ** 2) * 1e3:.4f}")

    if abs(balance) > NOISE_BALANCE:
        raise RuntimeError(f"the noise groups add up to {balance * 100:+.2f} % of the total "
                           f"{total * 1e3:.4f} mVrms in power, against {NOISE_BALANCE * 100:.0f} %")


