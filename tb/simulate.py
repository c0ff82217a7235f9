# ============================================================================
# simulate.py    Icarus builds and cocotb runs of the logic
# ============================================================================
import os
import pathlib
import shutil
import subprocess

ROOT    = pathlib.Path(__file__).resolve().parents[1]
MODULES = ("rx_word", "prbs", "offset_trim", "lms", "sequencer", "regs", "rx_logic")
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in MODULES]
TOOLS   = ("iverilog", "vvp")


class SimulationError(RuntimeError):
    pass


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)} on the path")


def run_cocotb(folder, test_module, testcases=None, environment=None):
    """Builds bench_top and runs the cocotb tests of test_module in folder.

    Returns the count of tests and of tests that failed; the simulator's own
    output goes to folder/sim.log."""
    from cocotb_tools.runner import get_results, get_runner

    check_tools()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = folder / "sim.log"
    runner.build(sources=SOURCES + [ROOT / "tb" / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=folder, always=True, timescale=("1ns", "1ps"),
                 build_args=["-g2012"], log_file=folder / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    results = runner.test(test_module=test_module, hdl_toplevel="bench_top", testcase=testcases,
                          build_dir=folder, test_dir=folder, seed=1, log_file=log,
                          extra_env={"PYTHONPATH": python_path, **(environment or {})})
    try:
        return get_results(pathlib.Path(results))
    except RuntimeError as error:
        raise SimulationError(f"{error}; see {log}") from error


def run_reset_test(folder):
    """Icarus reset test; returns the count of unknown output bits and of bits checked."""
    check_tools()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                            str(ROOT / "tb" / "reset_test.sv"), str(ROOT / "tb" / "bench_top.sv"),
                            *map(str, SOURCES)],
                           capture_output=True, text=True)
    if build.returncode:
        raise SimulationError(f"reset test did not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name.strip()] = int(value)
    if run.returncode or "reset_unknown_outputs" not in figures:
        raise SimulationError(f"reset test did not finish:\n{run.stdout}{run.stderr}")
    return figures["reset_unknown_outputs"], figures["reset_output_bits"]
