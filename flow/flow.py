#!/usr/bin/env python3
"""Run pa_ctrl through the OpenROAD flow and time the routed block at its slow and fast corners."""
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CORNERS = ["slow", "fast"]
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
CORES = 2


class ReportError(Exception):
    pass


def read_report(path):
    """Figures from the timing report, or ReportError naming what is missing."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    ports = {"input": set(), "output": set()}
    slacks = {(corner, check): [] for corner in CORNERS for check in CHECKS}
    violations = {}
    ended = False

    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise ReportError(f"{path}:{number}: text after the end marker")
        try:
            if fields[0] == "port" and len(fields) == 3 and fields[1] in ports:
                ports[fields[1]].add(fields[2])
            elif fields[0] == "path" and len(fields) == 6 and (fields[1], fields[2]) in slacks:
                slack = float(fields[5])
                if not math.isfinite(slack):
                    raise ReportError(f"{path}:{number}: unconstrained path {fields[3]} to {fields[4]}")
                slacks[fields[1], fields[2]].append((fields[3], fields[4], slack))
            elif fields[0] == "violations" and len(fields) == 3:
                violations[fields[1]] = int(fields[2])
            elif fields == ["end"]:
                ended = True
            else:
                raise ReportError(f"{path}:{number}: cannot read {line!r}")
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot read {line!r}") from None

    if not ended:
        raise ReportError(f"{path}: no end marker, the timing run stopped early")
    if not ports["input"] or not ports["output"]:
        raise ReportError(f"{path}: no ports listed")
    for (corner, check), paths in slacks.items():
        starts = {start for start, _, _ in paths}
        ends = {end for _, end, _ in paths}
        missing = (ports["input"] - starts) | (ports["output"] - ends)
        if not paths or missing:
            raise ReportError(f"{path}: no constrained {check} path at {corner} through {', '.join(sorted(missing))}")
    if not any(name.startswith("drc") for name in violations):
        raise ReportError(f"{path}: no drc markers of the detailed router")
    for name in ("unrouted", "antenna"):
        if name not in violations:
            raise ReportError(f"{path}: no count of {name} violations")

    figures = {"route_violations": sum(violations.values())}
    for check, name in CHECKS.items():
        worst = {corner: min(slack for _, _, slack in slacks[corner, check]) for corner in CORNERS}
        figures[name] = min(worst.values())
        for corner in CORNERS:
            figures[f"{name}_{corner}"] = worst[corner]
    return figures


def run(command, folder, log, env=None):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed (exit {result.returncode}), see {folder / log}")


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow"

    # every run starts from the RTL, so no stale database is timed
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if "FLOW_HOME" not in os.environ:
        sys.exit("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])

    report = folder / "timing.rpt"
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={HERE / 'config.mk'}",
            "WORK_HOME=.", f"NUM_CORES={CORES}"]
    run(make + ["finish"], folder, "flow.log")

    # the flow's own variables give the timing run its libraries, constraints and results
    env = dict(os.environ, TIMING_REPORT=str(report))
    run(make + ["run", f"RUN_SCRIPT={HERE / 'timing.tcl'}", "RUN_LOG_NAME_STEM=timing"], folder, "timing.log", env)

    try:
        figures = read_report(report)
    except ReportError as error:
        sys.exit(str(error))
    for name, value in figures.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
