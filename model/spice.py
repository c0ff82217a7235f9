# ============================================================================
# spice.py    ngspice runs for the lane and its model
# ============================================================================
import pathlib
import subprocess

import numpy as np

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


def run(folder, name, deck, vectors, saves=None, uniform=True, timeout=3600):
    """Run one batch deck in its own folder and return the saved vectors.

    The deck holds the netlist and its analysis card. A transient is put on
    the uniform grid of its own print step before `vectors` (ngspice
    expressions) are written. `saves` lists the node and branch vectors to
    keep; without it ngspice keeps every node, which costs gigabytes on the
    whole lane.
    """
    # ngspice reads "a -b" in a vector list as one difference.
    signed = [vector for vector in vectors if vector.lstrip()[:1] in "+-"]
    if signed:
        raise ValueError(f"vector expressions may not start with a sign: {signed}")

    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    table = folder / "vectors.txt"
    if table.exists():
        table.unlink()

    control = ["* control",
               ".control",
               "set num_threads=1",
               "set wr_singlescale",
               "set wr_vecnames",
               f"save {' '.join(saves)}" if saves else "",
               "run",
               "linearize" if uniform else "",
               f"wrdata {table.name} {' '.join(vectors)}",
               "quit",
               ".endc",
               ".end"]
    text = deck.rstrip() + "\n\n" + "\n".join(line for line in control if line) + "\n"
    (folder / "deck.sp").write_text(text)

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed or not table.exists():
        tail = "\n".join(log_text.splitlines()[-30:])
        raise SimulationError(f"ngspice run {name} failed in {folder}:\n{tail}")

    return read_table(table, len(vectors))


def read_table(path, count):
    """Read wrdata output written with wr_singlescale and wr_vecnames."""
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {count + 1}, or non-finite values")
    return data[:, 0], [data[:, 1 + k] for k in range(count)]
