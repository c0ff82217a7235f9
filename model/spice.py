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


# Files a run leaves, removed before the next run in the same folder
RESULTS = ["vectors.txt", "levels.txt", "spectrum.txt", "totals.raw"]


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, name, deck, vectors, saves=None, uniform=True):
    """Run one batch deck in its own folder and return the saved vectors.

    The deck holds the netlist and its analysis card. A transient is put on
    the uniform grid of its own print step before `vectors` (ngspice
    expressions) are written. `saves` lists the node and branch vectors to
    keep; without it ngspice keeps every node, which costs gigabytes on the
    whole lane.
    """
    vectors = check_vectors(vectors)
    transient = transient_card(deck)

    folder = prepare(folder, name)
    table = folder / "vectors.txt"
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
    execute(folder, name, deck, control, [table])

    if transient is None:
        return read_table(table, len(vectors), names=vectors)
    step, stop = transient
    tolerance = (UNIFORM_END if uniform else RAW_END) * step
    return read_table(table, len(vectors), names=vectors, scale="time", stop=stop,
                      tolerance=tolerance)


class Noise:
    """Densities of a .noise run, its integrated totals and operating levels."""

    def __init__(self, frequency, output, input, totals, levels):
        self.frequency = frequency    # Hz
        self.output    = output       # V/sqrt(Hz) at the output
        self.input     = input        # referred to the input source
        self.totals    = totals       # noise2 vector name to volts rms
        self.levels    = levels       # operating-point expression to value


def noise(folder, name, deck, output, source, start, stop, points=40, levels=()):
    """Run .noise from start to stop with one summary point.

    A summary point count of 1 makes ngspice keep each device's integrated
    share in the noise2 plot, written whole into totals.raw. levels are
    operating-point expressions read before the sweep. The default solver
    must stay, because KLU breaks .noise."""
    levels = check_vectors(list(levels)) if levels else []
    folder = prepare(folder, name)
    spectrum, totals, table = (folder / "spectrum.txt", folder / "totals.raw",
                               folder / "levels.txt")
    control = ["* control",
               ".control",
               "set num_threads=1",
               "set wr_singlescale",
               "set wr_vecnames",
               "set filetype=ascii",
               "op" if levels else "",
               f"wrdata {table.name} {' '.join(levels)}" if levels else "",
               f"noise {output} {source} dec {points} {start:.6e} {stop:.6e} 1",
               "setplot noise1",
               f"wrdata {spectrum.name} onoise_spectrum inoise_spectrum",
               "setplot noise2",
               f"write {totals.name}",
               "quit",
               ".endc",
               ".end"]
    execute(folder, name, deck, control, [spectrum, totals] + ([table] if levels else []))

    frequency, (onoise, inoise) = read_table(spectrum, 2,
                                             names=["onoise_spectrum", "inoise_spectrum"],
                                             scale="frequency")
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * 10 ** (-1.01 / points):
        raise SimulationError(f"{spectrum} spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                              f"not the sweep of {start:.4g} to {stop:.4g} Hz asked for")
    values = read_raw(totals)
    # A generator's share can be NaN where the kit's model divides by a zero
    # current, as in the stopped clock buffer's nfets at ff.
    for vector in ("onoise_total", "inoise_total"):
        if vector not in values:
            raise SimulationError(f"{totals} holds no {vector}")
        if not np.isfinite(values[vector]):
            raise SimulationError(f"{totals} holds a non-finite {vector}")
    found = {}
    if levels:
        _, columns = read_table(table, len(levels), names=levels)
        found = {level: float(column[0]) for level, column in zip(levels, columns)}
    return Noise(frequency, onoise, inoise, values, found)


def prepare(folder, name):
    """The run's own folder, with the project's .spiceinit and no earlier results."""
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for product in RESULTS:
        if (folder / product).exists():
            (folder / product).unlink()
    return folder


def execute(folder, name, deck, control, products):
    """Run deck.sp with its control block; any error or missing product fails.

    No time limit is set here: signoff's own time-out of the bench stops a
    stalled run, where a limit of the bench's own stopped a sound transient
    on a busy machine."""
    text = deck.rstrip() + "\n\n" + "\n".join(line for line in control if line) + "\n"
    (folder / "deck.sp").write_text(text)

    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    failed = [line for line in log_text.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "timestep too small" in line.lower()
              or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or failed or not all(path.exists() for path in products):
        tail = "\n".join(log_text.splitlines()[-30:])
        raise SimulationError(f"ngspice run {name} failed in {folder}:\n{tail}")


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


def read_raw(path):
    """Vectors of one point from an ASCII raw file, by name.

    ngspice writes names as v(NAME); the wrapper is dropped. A value may be
    NaN, so the caller checks each vector that it uses."""
    lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path} is not an ASCII raw file") from None
    if points != 1:
        raise SimulationError(f"{path} holds {points} points, expected 1")
    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) < 2:
            raise SimulationError(f"{path} has a malformed variable line {line!r}")
        name = fields[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != count + 1:
        raise SimulationError(f"{path} holds {len(numbers) - 1} values for {count} variables")
    try:
        data = [float(number) for number in numbers[1:]]
    except ValueError as error:
        raise SimulationError(f"{path} holds a value that is not a number: {error}") from None
    return dict(zip(names, data))
