# ============================================================================
# spice.py    ngspice runs for the lane and its model
# ============================================================================
import pathlib
import re
import subprocess

import numpy as np

DIGITS = 10               # fraction digits of every number wrdata writes

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt={DIGITS}
set ngbehavior=hsa
"""

# wrdata writes each value as %.*e, so anything else is a cut or garbled value
NUMBER = re.compile(rf"[+-]?\d\.\d{{{DIGITS}}}e[+-]\d{{2,3}}")

# linearize ends on the grid point nearest the stop time, so a uniform table
# may end up to half a print step either side of it; a raw one ends on it
UNIFORM_END = 0.5         # print steps
RAW_END     = 1e-6        # print steps, rounding only

SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                          re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, name, deck, vectors, saves=None, uniform=True, timeout=3600):
    """Run one batch deck in its own folder and return the saved vectors.

    The deck holds the netlist and its analysis card. A transient is put on
    the uniform grid of its own print step before `vectors` (ngspice
    expressions) are written. `saves` lists the node and branch vectors to
    keep; without it ngspice keeps every node, which costs gigabytes on the
    whole lane.
    """
    vectors = check_vectors(vectors)
    transient = transient_card(deck)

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

    if transient is None:
        return read_table(table, len(vectors), names=vectors)
    step, stop = transient
    tolerance = (UNIFORM_END if uniform else RAW_END) * step
    return read_table(table, len(vectors), names=vectors, scale="time", stop=stop,
                      tolerance=tolerance)


def check_vectors(vectors):
    if isinstance(vectors, str):
        raise ValueError(f"vectors must be a list of expressions, got the string {vectors!r}")
    vectors = [vector.strip() if isinstance(vector, str) else vector for vector in vectors]
    if not vectors:
        raise ValueError("no vectors asked for")
    for position, vector in enumerate(vectors):
        if not isinstance(vector, str):
            raise ValueError(f"vector {position} is {vector!r}, not an expression")
        if not vector:
            raise ValueError(f"vector {position} has an empty name")
    # ngspice reads "a -b" in a vector list as one difference.
    signed = [vector for vector in vectors if vector.startswith(("+", "-"))]
    if signed:
        raise ValueError(f"vector expressions may not start with a sign: {signed}")
    # wrdata splits its list at spaces, so an inner space joins or splits columns.
    spaced = [vector for vector in vectors if len(vector.split()) > 1]
    if spaced:
        raise ValueError(f"vector expressions may not hold spaces: {spaced}")
    return vectors


# ----------------------------------------------------------------------------
# Deck cards
# ----------------------------------------------------------------------------
def spice_number(text):
    """Value of a SPICE number with its scale suffix, for example 20n or 1.6e-08."""
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    value, scale = match.groups()
    return float(value) * (SCALES[scale.lower()] if scale else 1.0)


def transient_card(deck):
    """(print step, stop time) of the deck's .tran card, or None without one."""
    cards = []
    for line in deck.splitlines():
        line = line.strip()
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            cards.append(line)
    transients = [card.split() for card in cards if card.lower().split()[0] == ".tran"]
    if not transients:
        return None
    if len(transients) > 1:
        raise ValueError(f"deck holds {len(transients)} .tran cards")
    fields = transients[0]
    if len(fields) < 3:
        raise ValueError(f"the .tran card {' '.join(fields)!r} lacks its step or stop time")
    step, stop = (spice_number(field) for field in fields[1:3])
    if not (step > 0 and stop > 0):
        raise ValueError(f"the .tran card {' '.join(fields)!r} needs a positive step and stop")
    return step, stop


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def read_table(path, count, names=None, scale=None, stop=None, tolerance=0.0):
    """Read wrdata output written with wr_singlescale and wr_vecnames.

    names, scale and stop, when given, are the vector names, scale name and
    last scale value the table must hold."""
    text = pathlib.Path(path).read_text()
    lines = text.splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")
    if not text.endswith("\n"):
        raise SimulationError(f"{path} ends within a row: {lines[-1].strip()[-40:]!r}")

    header = lines[0].split()
    if len(header) != count + 1:
        raise SimulationError(f"{path} header names {len(header)} columns, expected {count + 1}")
    if scale is not None and header[0] != scale:
        raise SimulationError(f"{path} has scale {header[0]!r}, expected {scale!r}")
    if names is not None:
        names = list(names)
        if len(names) != count:
            raise ValueError(f"{len(names)} names for {count} vectors")
        # ngspice writes V( and I( in lower case; names are case-blind
        wrong = [(asked, found) for asked, found in zip(names, header[1:])
                 if asked.casefold() != found.casefold()]
        if wrong:
            raise SimulationError(f"{path} header does not name the vectors asked for: "
                                  + ", ".join(f"{found!r} for {asked!r}" for asked, found in wrong))

    row = re.compile(rf"\s*{NUMBER.pattern}(?:\s+{NUMBER.pattern}){{{count}}}\s*")
    for number, line in enumerate(lines[1:], start=2):
        if row.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != count + 1:
            raise SimulationError(f"{path} line {number} has {len(fields)} values, "
                                  f"expected {count + 1}")
        bad = next(field for field in fields if not NUMBER.fullmatch(field))
        raise SimulationError(f"{path} line {number} holds {bad!r}, not a number as "
                              f"wrdata writes it")

    data = np.array(" ".join(lines[1:]).split(), dtype=float).reshape(-1, count + 1)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds non-finite values")
    time = data[:, 0]
    if time.size > 1 and np.any(np.diff(time) <= 0):
        first = int(np.argmax(np.diff(time) <= 0)) + 3
        raise SimulationError(f"{path} scale does not increase at line {first}")
    if stop is not None and abs(time[-1] - stop) > tolerance:
        raise SimulationError(f"{path} ends at {time[-1]:.6g} after {time.size} rows, not at "
                              f"the stop time {stop:.6g} asked for; the table is cut short")
    return time, [data[:, 1 + k] for k in range(count)]
