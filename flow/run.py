#!/usr/bin/env python3
# ============================================================================
# run.py    Receive logic through the stock OpenROAD flow
# ============================================================================
# Run from the project's root. Works in $SIGNOFF_DIR when set, else in a
# new folder under build/flow, and prints the routed design's slack and
# violations as read from the flow's own reports.

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT     = Path.cwd()
DESIGN   = "rx_logic"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow scripts")
    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        fail("run from the project's root: rtl/ is not here")

    # Stale results would let make skip a step, so each run starts empty
    for folder in ("logs", "objects", "reports", "results"):
        subprocess.run(["rm", "-rf", str(work / folder)], check=True)

    log_path = work / "flow.log"
    command  = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"PROJECT_ROOT={ROOT}",
        "finish",
    ]
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with exit code {result.returncode}; see {log_path}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read_slack(reports):
    path = reports / "6_corner_slack.rpt"
    if not path.is_file():
        fail(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)] = match.group(2)
    slack = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            try:
                value = float(found[name])
            except (KeyError, ValueError):
                fail(f"{path} gives no number for {name}")
            # A path-less corner reports a huge slack, which is no figure
            if abs(value) > 1e3:
                fail(f"{name} reads {value}: no path was timed")
            slack[name] = value
    return slack


def read_route_metrics(logs, reports):
    path = logs / "5_2_route.json"
    if not path.is_file():
        fail(f"{path} is missing")
    metrics = json.loads(path.read_text())
    found   = {}
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        if not isinstance(metrics.get(key), int) or metrics[key] < 0:
            fail(f"{path} gives no {key}")
        found[key] = metrics[key]

    # The metrics must agree with the router's listing and the last check
    drc_report = reports / "5_route_drc.rpt"
    listed = drc_report.read_text().count("violation type") if drc_report.is_file() else 0
    if listed != found["detailedroute__route__drc_errors"]:
        fail(f"route violations read {found['detailedroute__route__drc_errors']} "
             f"but {drc_report} lists {listed}")
    checks = re.findall(r"ANT-0002\] Found (\d+) net violations",
                        (logs / "5_2_route.log").read_text(errors="replace"))
    if not checks:
        fail("the route log holds no antenna check")
    if int(checks[-1]) != found["detailedroute__antenna__violating__nets"]:
        fail(f"antenna violations read {found['detailedroute__antenna__violating__nets']} "
             f"but the last check found {checks[-1]}")
    return (found["detailedroute__route__drc_errors"],
            found["detailedroute__antenna__violating__nets"])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        # Each run takes a folder of its own, so that two runs never share one
        (ROOT / "build" / "flow").mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="run-", dir=ROOT / "build" / "flow")).resolve()
        print(f"flow: working in {work}", file=sys.stderr)
    run_flow(work)

    tail    = Path(PLATFORM) / DESIGN / "base"
    reports = work / "reports" / tail
    logs    = work / "logs" / tail

    slack    = read_slack(reports)
    route, antennas = read_route_metrics(logs, reports)

    for name, value in slack.items():
        print(f"{name} = {value:.3f}")
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antennas}")


if __name__ == "__main__":
    main()
