#!/usr/bin/env python3
# ============================================================================
# logic_bench.py    Self-checking bench and reset test of the logic
# ============================================================================
import argparse
import importlib.util
import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import simulate  # noqa: E402

CASES = {
    "a": "9 dB channel trains, PRBS7 and PRBS15",
    "b": "slicer offset beyond the DAC's range sets cal_fail",
    "c": "channel beyond reach sets lms_timeout",
    "d": "constant input never locks the checker",
    "e": "path offset and slicer offsets still train",
    "f": "main tap range over the last window",
    "g": "known symbols give the expected words",
    "h": "main tap on tap 2 trains with its own cursor map",
    "i": "ss pulses that once lost the link come up or flag",
    "j": "a main-weight target moves the level reference",
    "k": "adaptation ends with the main weight at its target",
}


def default_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"]) / "logic"
    return ROOT / "build" / "logic"


def read_results(path):
    records = []
    if path.exists():
        for line in path.read_text().splitlines():
            records.append(json.loads(line))
    return records


def project_python():
    """Runs again under the project's environment when cocotb is not importable here."""
    if importlib.util.find_spec("cocotb_tools") is not None:
        return
    environment = ROOT / ".venv"
    python = environment / "bin" / "python"
    if python.exists() and pathlib.Path(sys.prefix).resolve() != environment.resolve():
        os.execv(str(python), [str(python), *sys.argv])
    raise SystemExit("logic_bench.py: cocotb is not installed; run `make venv` first")


def main():
    project_python()
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=pathlib.Path, default=default_folder(),
                        help="build and run folder")
    options = parser.parse_args()
    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)

    try:
        tests, crashed = simulate.run_cocotb(folder / "cases", "tb.cases",
                                             environment={"LOGIC_RESULTS": str(results)})
        unknown, checked = simulate.run_reset_test(folder / "reset")
    except simulate.SimulationError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1

    records  = read_results(results)
    started  = {r["case"] for r in records if r["event"] == "start"}
    finished = {r["case"] for r in records if r["event"] == "finish"}
    failed   = [r for r in records if r["event"] == "check" and not r["passed"]]
    checks   = [r for r in records if r["event"] == "check"]

    for case, title in CASES.items():
        count  = sum(1 for r in checks if r["case"] == case)
        misses = sum(1 for r in failed if r["case"] == case)
        status = "not run" if case not in finished else ("pass" if not misses else "FAIL")
        print(f"case {case}: {title}: {status}, {count - misses} of {count} checks pass")
    for record in records:
        if record["event"] == "note":
            print(f"case {record['case']}: {record['text']}")
    for record in failed:
        print(f"case {record['case']}: failed {record['name']} {record['detail']}")
    print(f"reset test: {unknown} of {checked} output bits unknown in reset")
    print(f"failures = {len(failed)}")
    print(f"cases_run = {len(finished & set(CASES))}")
    print(f"reset_unknown_outputs = {unknown}")
    sys.stdout.flush()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)

    missing = sorted(set(CASES) - finished)
    if crashed or missing or started - finished:
        print(f"logic_bench.py: {crashed} of {tests} cocotb tests stopped with an error; "
              f"cases not finished: {' '.join(missing) or 'none'}; see {folder / 'cases' / 'sim.log'}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
