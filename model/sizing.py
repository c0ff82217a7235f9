# ============================================================================
# sizing.py    gm/ID and all-pass delay tables for first-cut sizes
# ============================================================================
# python3 model/sizing.py --corner ss --temp 105 --vds 0.5

import argparse
import math
import os
import subprocess
import tempfile

import numpy as np

PDK_ROOT = os.environ["PDK_ROOT"]
LIBRARY  = os.path.join(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

DEVICES  = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
LENGTHS  = (0.15, 0.25, 0.5)
WIDTH    = 2.0


# ----------------------------------------------------------------------------
# Device sweep
# ----------------------------------------------------------------------------
def sweep(device, length, corner="tt", temp=25.0, vds=0.6, width=WIDTH):
    """Return vgs, id, gm, gds and cgg of one device against |vgs|."""
    model  = f"sky130_fd_pr__{device}"
    probe  = f"@m.xm.m{model}"
    sign   = -1.0 if device.startswith("p") else 1.0
    area   = 0.29 * width
    deck = f"""sizing sweep
.lib {LIBRARY} {corner}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
xm d g 0 0 {model} w={width} l={length} ad={area} as={area} pd={2 * width + 0.58} ps={2 * width + 0.58}
.control
set num_threads=1
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
dc vg {sign * 0.2} {sign * 1.4} {sign * 0.02}
wrdata table.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                             capture_output=True, text=True, timeout=300)
        path = os.path.join(folder, "table.txt")
        if run.returncode != 0 or not os.path.exists(path):
            raise RuntimeError(f"ngspice sweep of {model} failed:\n{run.stdout[-2000:]}")
        data = np.loadtxt(path)

    vgs = np.abs(data[:, 0])
    drain = np.abs(data[:, 1])
    return {"vgs": vgs, "id": drain, "gm": np.abs(data[:, 3]),
            "gds": np.abs(data[:, 5]), "cgg": np.abs(data[:, 7]),
            "width": width, "length": length, "device": device}


def table(device, length, **conditions):
    """gm/ID, current density, fT and intrinsic gain against vgs."""
    raw = sweep(device, length, **conditions)
    gm_id   = raw["gm"] / raw["id"]
    density = raw["id"] / raw["width"] * 1e6
    ft_ghz  = raw["gm"] / (2 * math.pi * raw["cgg"]) / 1e9
    gain    = raw["gm"] / raw["gds"]
    return {"vgs": raw["vgs"], "gm_id": gm_id, "ua_per_um": density,
            "ft_ghz": ft_ghz, "gm_gds": gain}


def at_gm_id(rows, target):
    """Interpolate a table at one gm/ID in moderate and strong inversion."""
    # Leakage makes gm/ID of short pfets rise again at low vgs, so read only
    # points above 0.5 uA/um, where gm/ID falls as vgs rises.
    usable = rows["ua_per_um"] > 0.5
    gm_id = rows["gm_id"][usable][::-1]
    if not (gm_id.min() <= target <= gm_id.max()):
        raise ValueError(f"gm/ID {target} is outside {gm_id.min():.1f} to {gm_id.max():.1f}")
    return {key: float(np.interp(target, gm_id, rows[key][usable][::-1]))
            for key in ("vgs", "ua_per_um", "ft_ghz", "gm_gds")}


# ----------------------------------------------------------------------------
# All-pass delay
# ----------------------------------------------------------------------------
def first_order_delay(tau, frequency):
    """Group delay of (1 - s tau)/(1 + s tau)."""
    w = 2 * math.pi * np.asarray(frequency)
    return 2 * tau / (1 + (w * tau) ** 2)


def second_order_delay(delay_dc, q, frequency):
    """Group delay of the second-order all-pass with the given low-frequency delay and Q."""
    w0 = 2 / (q * delay_dc)
    w = 2 * math.pi * np.asarray(frequency)
    x = w / w0
    return (2 / (q * w0)) * (1 + x ** 2) / ((1 - x ** 2) ** 2 + (x / q) ** 2)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25.0)
    parser.add_argument("--vds", type=float, default=0.6)
    options = parser.parse_args()

    for device in DEVICES:
        for length in LENGTHS:
            rows = table(device, length, corner=options.corner,
                         temp=options.temp, vds=options.vds)
            print(f"\n{device}  L = {length} um  {options.corner} {options.temp:g} C  |vds| = {options.vds} V")
            print(f"{'gm/ID':>6} {'|vgs| V':>8} {'uA/um':>8} {'fT GHz':>8} {'gm/gds':>8}")
            for target in (6, 8, 10, 12, 14, 16, 18):
                try:
                    point = at_gm_id(rows, target)
                except ValueError:
                    continue
                print(f"{target:6.0f} {point['vgs']:8.3f} {point['ua_per_um']:8.2f} "
                      f"{point['ft_ghz']:8.1f} {point['gm_gds']:8.1f}")

    print("\nall-pass group delay at 1 GHz as a share of the low-frequency delay")
    print(f"{'form':>22} {'delay ps':>9} {'share':>6}")
    for delay in (188e-12, 375e-12):
        share = first_order_delay(delay / 2, 1e9) / delay
        print(f"{'first order':>22} {delay * 1e12:9.0f} {share:6.2f}")
    for q in (0.5, 0.58, 0.7):
        share = second_order_delay(375e-12, q, 1e9) / 375e-12
        print(f"{f'second order, Q {q}':>22} {375:9.0f} {share:6.2f}")


if __name__ == "__main__":
    main()
