#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on horvan_ctrl and prints its routing and slack figures."""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
STAGE_DIR = "ihp-sg13g2/horvan_ctrl/base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def clock_arrival_tcl():
    signoff = shutil.which("signoff")
    if signoff is None:
        fail("signoff is not on PATH, so its clock-arrival procedures cannot be found")
    path = Path(signoff).resolve().parent.parent / "sdc.tcl"
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # ORFS rebuilds only what its own dependencies name, and a setting in
    # config.mk is not one of them, so every run starts from an empty tree.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ)
    env["CLOCK_ARRIVAL_TCL"] = str(clock_arrival_tcl())
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=2",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"the flow stopped with status {result.returncode}, see {work / 'flow.log'}")


def metric(metrics, name):
    if name not in metrics:
        fail(f"metric {name} is missing")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"metric {name} does not read as a number: {value!r}")
    return value


def read_metrics(work, stage):
    path = work / "logs" / STAGE_DIR / f"{stage}.json"
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} does not parse: {error}")


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else FLOW_DIR.parent / "build" / "flow").resolve()
    run_flow(work)

    route = read_metrics(work, "5_2_route")
    final = read_metrics(work, "6_report")

    # Router DRC markers and antenna violations
    violations = metric(route, "detailedroute__route__drc_errors")
    violations += metric(route, "detailedroute__antenna__violating__nets")

    # Worst slack of both corners, final parasitics
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")

    print(f"route_violations = {int(violations)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
