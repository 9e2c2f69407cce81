#!/usr/bin/env python3
"""topal_seq through the stock OpenROAD flow: worst slack and violations of the routed design."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RUN_FOLDER = Path("sky130hd") / "topal_seq" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"can't read {path}: {error}") from error


# corner slack, as flow/corner_slack.tcl writes it
def read_slack(path):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        # OpenSTA gives an infinite slack where no path is timed
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{path}:{number}: slack {fields[2]} means no path was timed")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack):
    return {check: min(slack[corner, check] for corner in CORNERS) for check in CHECKS}


# detailed routing DRC report: a header line for each violation, then indented details
def count_drc(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise ReportError(f"{path}:{number}: unexpected line {line!r}")
    return count


# the last antenna check in the routing log is the one on the finished route
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.")


def count_antenna(path):
    found = ANTENNA.findall(read_text(path))
    if not found:
        raise ReportError(f"{path}: no antenna check found")
    if not found[-1].isdigit():
        raise ReportError(f"{path}: antenna count {found[-1]!r} is not a whole number")
    return int(found[-1])


def figures(work):
    reports = Path(work) / "reports" / RUN_FOLDER
    logs = Path(work) / "logs" / RUN_FOLDER
    worst = worst_slack(read_slack(reports / "6_corner_slack.rpt"))
    violations = count_drc(reports / "5_route_drc.rpt") + count_antenna(logs / "5_2_route.log")
    return {"setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"], "violations": violations}


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not name an OpenROAD flow with a Makefile")

    # Start from an empty folder, so that no report of an earlier run is read.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    command = [
        "make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish",
    ]
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    print(f"flow: {time.monotonic() - start:.0f} s, log in {log}", file=sys.stderr)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise ReportError("the flow failed:\n" + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--read", metavar="WORK", type=Path, help="read the reports of an earlier run, without running")
    arguments = parser.parse_args()

    try:
        if arguments.read is None:
            run_flow(WORK)
        result = figures(arguments.read or WORK)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
