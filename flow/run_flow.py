#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "cal_sar.mk"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "cal_sar" / "base"
CORNERS = ("slow", "fast")
DERATES = (0.95, 1.05)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORTS

def corner_slack(text):
    """Worst setup or hold slack of each corner, in ns, from the report of flow/corner_slack.tcl."""
    tables = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        header = re.fullmatch(r"corner (\S+) (max|min)", line)
        if header:
            current = header.groups()
            if current in tables:
                raise FlowError(f"corner {' '.join(current)} reported twice")
            tables[current] = []
            continue
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if current is None or row is None:
            raise FlowError(f"unexpected line in the slack report: {line!r}")
        tables[current].append(float(row.group(2)))

    worst = {}
    for corner in CORNERS:
        slacks = []
        for path in ("max", "min"):
            if not tables.get((corner, path)):
                raise FlowError(f"no {path} slack for corner {corner}")
            slacks += tables[(corner, path)]
        worst[corner] = min(slacks)
    return worst


def route_violations(log):
    """Routing DRC markers after the last detailed-routing iteration plus nets failing the final antenna check."""
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("detailed routing did not complete")
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not drc:
        raise FlowError("no DRC count in the routing log")
    if not nets or not pins:
        raise FlowError("no antenna check in the routing log")
    return int(drc[-1]) + int(nets[-1])


def derates(sdc):
    """Early and late derates of the final constraints."""
    found = {}
    for line in sdc.splitlines():
        match = re.fullmatch(rf"set_timing_derate -(early|late) ({NUMBER})", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"early", "late"}:
        raise FlowError("the final constraints lack an early or late derate")
    return found["early"], found["late"]


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


# FLOW

def run(cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / kind / STAGE, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {WORK / 'flow.log'}")


def figures():
    slack = corner_slack(read(WORK / "reports" / STAGE / "6_corner_slack.rpt"))
    violations = route_violations(read(WORK / "logs" / STAGE / "5_2_route.log"))
    applied = derates(read(WORK / "results" / STAGE / "6_1_fill.sdc"))
    if applied != DERATES:
        raise FlowError(f"derates {applied}, expected {DERATES}")
    return slack, violations


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cores", type=int, default=3)
    args = parser.parse_args()
    try:
        run(args.cores)
        slack, violations = figures()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
