# ============================================================================
# crossed.py    Block benches at crossed corners, tabled
# ============================================================================
"""Block benches at crossed corners, tabled in doc/crossed_corners.rst."""

import argparse
import concurrent.futures
import fnmatch
import math
import pathlib
import re
import subprocess
import time
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossed.toml"
OUTPUT = "doc/crossed_corners.rst"
BUILD  = "build/crossed"
JOBS   = 2

# The lane runs at the four temperature and supply corners alone: a run
# costs about as much as every block bench at one corner, and the passives
# move the blocks' own figures, which their benches judge at all six.
BENCH_CORNERS = {"lane": ("ss_cold", "ff_hot", "tt_hot", "tt_cold")}

# ----------------------------------------------------------------------------
# Budgets of the plan
# ----------------------------------------------------------------------------
# One entry a judged figure: name pattern, least, greatest, where the number
# comes from. A pattern covers the bench's cold and hot copies of the figure.
# A compression is judged by its size, because an expansion of the same size
# is as far from linear.
OUTPUT_CM = (1.185, 1.315, "plan 2")

BUDGETS = {
    "pad_esd": [
        ("capacitance_ff",             None,   200,   "plan 2"),
    ],
    "term": [
        ("zdiff_*_ohm*",               90,     110,   "plan 2"),
    ],
    "ctle": [
        ("dc_gain_db*",                -4,     -2,    "plan 2"),
        ("boost_db*",                  5,      7,     "plan 2"),
        ("compression_pct*",           None,   2,     "plan 2"),
        ("output_cm_v*",               *OUTPUT_CM),
    ],
    "delay_cell": [
        ("gain_*db",                   -1,     1,     "plan 3"),
        ("group_delay_ratio*",         0.75,   None,  "plan 3"),
        ("filtered_level_error*_mv",   -20,    20,    "plan 3"),
        ("compression*_pct",           None,   2,     "plan 3"),
        ("tail_headroom*_mv",          50,     None,  "plan 2"),
        ("current_ma",                 None,   3.5,   "plan 3"),
        ("output_cm_v",                *OUTPUT_CM),
    ],
    "delay": [
        ("tap_delay_min_ps",           355,    None,  "plan 3"),
        ("tap_delay_max_ps",           None,   395,   "plan 3"),
        ("tap?_delay_ps",              355,    395,   "plan 3"),
        ("tap_spread_ps",              None,   25,    "specification"),
    ],
    "tap_gm": [
        ("*dnl_max_lsb",               None,   0.5,   "plan 2"),
        ("*monotonic",                 1,      1,     "plan 2"),
        ("*dc_current_spread_pct",     None,   5,     "plan 2"),
        ("*compression_pct",           None,   2,     "plan 2"),
        ("measure_failures",           None,   0,     "bench"),
    ],
    "summer": [
        ("pole*_ghz",                  1.3,    None,  "plan 2"),
        ("measure_failures",           None,   0,     "bench"),
    ],
    "slicer": [
        ("dac_step_mv",                1.6,    2.4,   "plan 4"),
        ("dac_range_pos_mv",           200,    None,  "plan 4"),
        ("dac_range_neg_mv",           None,   -200,  "plan 4"),
        ("offset_trimmed_mv",          -5,     5,     "plan 4"),
        ("decision_time_ps",           None,   350,   "plan 4"),
        ("kickback_mv",                None,   5,     "plan 4"),
    ],
    "clock_buffer": [
        ("skew_ps",                    None,   10,    "plan 2"),
        ("edge_ps",                    None,   60,    "plan 2"),
    ],
    "demux": [
        ("setup_margin_ps",            100,    None,  "plan 4"),
        ("hold_margin_ps",             100,    None,  "plan 4"),
        ("errors",                     None,   0,     "bench"),
    ],
    "bias": [],
    "lane": [
        ("prbs_errors",                None,   0,     "specification"),
        ("symbols_checked",            127,    None,  "specification"),
        ("subeye_height_mv",           36,     None,  "specification"),
        ("subeye_width_ui",            0.30,   None,  "specification"),
        ("level_ratio",                0.90,   None,  "specification"),
        ("eye_height_1e6_mv",          1,      None,  "specification"),
        ("eye_width_1e6_ui",           0.01,   None,  "specification"),
        ("model_error_pct",            None,   20,    "specification"),
        ("pulse_linearity",            0.97,   None,  "plan 6"),
        ("tap_delay_mean_ps",          355,    395,   "plan 3"),
        ("transient_cpu_s",            None,   420,   "plan 7"),
    ],
}

# Judged by size, not sign
MAGNITUDE = ("compression*",)

# ----------------------------------------------------------------------------
# Reading signoff's output
# ----------------------------------------------------------------------------
NUMBER = re.compile(r"^[-+]?((\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|nan|inf)$", re.I)


def parse_figures(text, bench, corner):
    """Figures of the summary line `BENCH CORNER: a=1, b=2`, or None."""
    head = f"{bench} {corner}:"
    for line in text.splitlines():
        if not line.startswith(head):
            continue
        figures = {}
        for item in line[len(head):].split(","):
            name, sep, value = item.strip().partition("=")
            if not sep:
                continue
            value = value.strip()
            figures[name.strip()] = float(value) if NUMBER.match(value) else value
        return figures
    return None


# ngspice's print puts the plot before a name (const.errors, tran2.words_checked)
LOG_LINE = re.compile(r"^(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S+)(\s|$)")


def parse_log(text):
    """Every `name = number` line of an ngspice log, as lists a name."""
    figures = {}
    for line in text.splitlines():
        match = LOG_LINE.match(line.strip())
        if match and NUMBER.match(match.group(2)):
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


# Whole words, so that a figure such as output_cm_error_mv is not taken for one
ERROR = re.compile(r"\b(error|fail|failed|not found|cannot|can't|abort|aborted|timestep|"
                   r"singular|time-out|timed out)\b", re.I)


def failure_reason(text, returncode):
    """The lines of a failed run that say why, shortened for a table cell."""
    keep = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off"):
            continue
        if ERROR.search(line):
            keep.append(line)
    if not keep:
        keep = [line.strip() for line in text.splitlines() if line.strip()][-2:]
    reason = " ".join(keep) or "no output"
    reason = f"exit {returncode}: {reason}" if returncode else reason
    return reason if len(reason) <= 240 else reason[:237] + "..."


def derive(bench, figures):
    """Figures the plan judges as a ratio of two printed ones."""
    if bench != "delay_cell":
        return
    for suffix in ("", "_cold", "_hot"):
        low  = figures.get(f"group_delay{suffix}_dc_ps", [])
        high = figures.get(f"group_delay{suffix}_1g_ps", [])
        if len(low) == 1 and len(high) == 1 and low[0] != 0:
            figures[f"group_delay_ratio{suffix}"] = [high[0]/low[0]]


def budget_of(bench, figure):
    for pattern, least, greatest, source in BUDGETS.get(bench, []):
        if fnmatch.fnmatchcase(figure, pattern):
            return least, greatest, source
    return None


def meets(figure, values, least, greatest):
    """True when every value printed under the figure is within the budget."""
    if not values:
        return False
    return all(meets_one(figure, value, least, greatest) for value in values)


def meets_one(figure, value, least, greatest):
    if not isinstance(value, float) or math.isnan(value):
        return False
    if any(fnmatch.fnmatchcase(figure, pattern) for pattern in MAGNITUDE):
        value = abs(value)
    if least is not None and value < least:
        return False
    if greatest is not None and value > greatest:
        return False
    return True


def budget_text(least, greatest):
    if least is not None and greatest is not None:
        return f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"
    if least is not None:
        return f"at least {least:g}"
    return f"at most {greatest:g}"


def value_text(values):
    if not values:
        return "not printed"
    if any(math.isnan(value) for value in values):
        return "nan"
    low, high = min(values), max(values)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_one(bench, corner):
    out = ROOT / BUILD / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out)]
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    text = done.stdout + "\n" + done.stderr
    (out / "signoff.log").write_text(text)
    summary = parse_figures(done.stdout, bench, corner)
    log = out / "spec" / bench / corner / "run.log"
    if not log.exists():
        log = log.with_name("command.log")
    figures = parse_log(log.read_text(errors="replace")) if log.exists() else {}
    result = {"bench": bench, "corner": corner, "seconds": seconds,
              "figures": figures, "reason": None}
    if done.returncode != 0 or summary is None:
        if log.exists() and not ERROR.search(text):
            text += "\n" + log.read_text(errors="replace")
        result["reason"] = failure_reason(text, done.returncode)
    else:
        derive(bench, figures)
    return result


def bench_corners(bench, corners):
    return [corner for corner in corners if corner in BENCH_CORNERS.get(bench, corners)]


def run_all(benches, corners, jobs=JOBS):
    pairs = [(bench, corner) for bench in benches for corner in bench_corners(bench, corners)]
    # The lane runs first, as the longest, so that it does not end the run alone
    pairs.sort(key=lambda pair: pair[0] != "lane")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, bench, corner) for bench, corner in pairs]
        results = []
        for future in futures:
            result = future.result()
            state = "failed" if result["reason"] else "ran"
            print(f"{result['bench']} {result['corner']}: {state} in {result['seconds']:.0f} s",
                  flush=True)
            results.append(result)
    return results

# ----------------------------------------------------------------------------
# Table a block
# ----------------------------------------------------------------------------
def block_rows(bench, corners, results):
    """Rows of one block: figure, a value a corner, budget, verdict."""
    by_corner = {r["corner"]: r for r in results if r["bench"] == bench}
    rows = []
    for corner in corners:
        result = by_corner.get(corner)
        if result is None or result["reason"]:
            cells = ["" for _ in corners]
            cells[corners.index(corner)] = "failed: " + (result["reason"] if result else "not run")
            rows.append([f"run at {corner}", *cells, "runs", "no"])
    names = []
    for corner in corners:
        result = by_corner.get(corner)
        for name in (result["figures"] if result else {}):
            if name not in names:
                names.append(name)
    for name in names:
        values = [by_corner[c]["figures"].get(name, []) if c in by_corner else []
                  for c in corners]
        budget = budget_of(bench, name)
        if budget is None:
            rows.append([name, *map(value_text, values), "none", "not judged"])
            continue
        least, greatest, source = budget
        missed = [c for c, v in zip(corners, values) if not meets(name, v, least, greatest)]
        verdict = "yes" if not missed else "no at " + ", ".join(missed)
        rows.append([name, *map(value_text, values),
                     f"{budget_text(least, greatest)} ({source})", verdict])
    return rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            mark = "*" if index == 0 else " "
            lines.append(f"   {mark} - {cell}" if cell != "" else f"   {mark} -")
    return lines


def block_summary(bench, rows, failed):
    judged = [row for row in rows if row[-1] != "not judged" and not row[0].startswith("run at")]
    misses = [row for row in judged if row[-1] != "yes"]
    words = []
    if failed:
        words.append(f"The bench failed to run at {', '.join(failed)}.")
    if not judged:
        words.append("The plan sets no number on any figure of this bench.")
    elif misses:
        words.append(f"Of its {len(judged)} judged figures, {len(misses)} miss their budget "
                     "at one corner or more.")
    else:
        words.append(f"Each of its {len(judged)} judged figures is within its budget.")
    return " ".join(words)


def write_document(path, config, results, commit, changed, minutes, jobs):
    corners = [c["name"] for c in config["corner"]]
    benches = [b["name"] for b in config["bench"]]
    title = "Crossed corners of crest-delay"
    if changed:
        files = "file" if len(changed) == 1 else "files"
        tree = (f"The working tree held changes to the design {files} {', '.join(changed)} "
                "when the run started, and the run simulated them as they stood.")
    else:
        tree = "No design file in the working tree differed from that commit."
    lines = [
        ".. Generated by model/crossed.py (make crossed) from benches/crossed.toml.",
        ".. Do not edit by hand. Run make crossed again.",
        "",
        "=" * len(title), title, "=" * len(title), "",
        "1 Scope", "=======", "",
        f"These tables were made on commit {commit}, on the schematics of the blocks and "
        f"the extracted delay line. {tree} "
        "Each block bench ran once at each crossed corner, without mismatch samples, and "
        f"the transistor lane ran at {', '.join(BENCH_CORNERS['lane'][:-1])} and "
        f"{BENCH_CORNERS['lane'][-1]} alone. "
        "The lane trains around the "
        "model at its corner before it sends PRBS7, as in sign-off. "
        f"The whole run took {minutes:.0f} minutes of wall time with {jobs} "
        "benches at once. The crossed corners lie outside the specification's three "
        "and gate nothing. They show where a block leans when temperature, supply or the "
        "passive devices move apart from its transistors.",
        "",
        "2 Corners", "=========", "",
        "The six crossed corners are listed in the following table. The first two take "
        "the locked slow and fast transistors to the other temperature end at the low "
        "supply. The next two take the typical transistors to the hot end at the low "
        "supply and to the cold end at the high supply. The last two keep the locked "
        "transistors, supply and temperature and move the resistors and capacitors to "
        "the end opposite their transistors.",
        "",
    ]
    corner_rows = [[c["name"], c["process"], f"{c['vdd']:.2f}", f"{c['temp']:g}",
                    c.get("res", "typical"), c.get("cap", "typical")] for c in config["corner"]]
    lines += list_table(["corner", "process", "vdd (V)", "temp (C)", "res", "cap"],
                        corner_rows, [20, 12, 12, 12, 12, 12])
    lines += [
        "",
        "3 Results", "=========", "",
        "Each table gives every figure that the block's bench printed and its value at "
        "each crossed corner. Where the plan or the specification sets a number on the "
        "figure, the table gives it with its source (plan 2 is section 2 of the plan) "
        "and says at which corners the figure misses it. A figure with a cold or hot "
        "suffix is the bench's own run at -40 or 105 C with that corner's process, "
        "supply and passives. A compression is judged by its size, because an expansion "
        "of the same size is as far from linear. A run that failed stands as a row that "
        "gives the reason.",
        "",
    ]
    for number, bench in enumerate(benches, start=1):
        heading = f"3.{number} {bench}"
        lines += [heading, "-" * len(heading), ""]
        failed = [r["corner"] for r in results if r["bench"] == bench and r["reason"]]
        ran = bench_corners(bench, corners)
        rows = block_rows(bench, ran, results)
        lines += [f"The {bench} bench gave the figures in the following table. "
                  + block_summary(bench, rows, failed), ""]
        lines += list_table(["figure", *ran, "budget", "met"], rows,
                            [28, *[14] * len(ran), 18, 16])
        lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def changed_design_files():
    """Design files that differ from the commit, none in an exported tree."""
    if not (ROOT / ".git").exists():
        return []
    status = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches"],
                            cwd=ROOT, capture_output=True, text=True).stdout
    names = [line[3:].strip() for line in status.splitlines() if line.strip()]
    return [name for name in names if name.endswith(".sp")]

# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", help="these benches alone")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--commit", help="the commit of an exported tree that has no .git")
    parser.add_argument("--jobs", type=int, default=JOBS, help="benches at once")
    args = parser.parse_args()

    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = [c["name"] for c in config["corner"]]
    benches = [b["name"] for b in config["bench"]]
    if args.bench:
        benches = [b for b in benches if b in args.bench]
        config["bench"] = [b for b in config["bench"] if b["name"] in benches]
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                           capture_output=True, text=True).stdout.strip()
    changed = changed_design_files()

    start = time.monotonic()
    results = run_all(benches, corners, args.jobs)
    minutes = (time.monotonic() - start)/60
    write_document(ROOT / args.output, config, results, commit, changed, minutes, args.jobs)
    failed = sum(1 for r in results if r["reason"])
    print(f"{len(results)} runs, {failed} failed, {minutes:.1f} min; wrote {args.output}")


if __name__ == "__main__":
    main()
