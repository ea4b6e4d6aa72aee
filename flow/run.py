#!/usr/bin/env python3
"""Stock OpenROAD flow of the March C- sequencer: violations and worst setup and hold slack."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

FLOW = os.path.dirname(os.path.abspath(__file__))
CONFIG = os.path.join(FLOW, "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "march_bist"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUM_CORES = 2
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# Metal1 to Metal5 on the cells' grid, the top metals as the platform has them
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# detailed routing's final DRC count and the antenna check after it
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SECTION = re.compile(r"corner (\S+) (\S+)")
GROUP_SLACK = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?)")


class FlowError(Exception):
    pass


def parse_route_metrics(text):
    """Detailed-routing DRC violations plus antenna violations from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")

    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"route metrics hold no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is not a count: {value!r}")
        total += value
    return total


def parse_corner_slack(text):
    """Worst slack of each (corner, check) in the final report's slack_only sections."""
    slacks = {}
    key = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        section = SECTION.fullmatch(line)
        if section:
            key = (section.group(1), section.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise FlowError(f"line {number}: unknown section {line!r}")
            if key in slacks:
                raise FlowError(f"line {number}: {key[0]} {key[1]} appears twice")
            slacks[key] = None
            continue
        if key is None:
            raise FlowError(f"line {number}: {line!r} ahead of any corner")
        if line.split() == ["Group", "Slack"] or set(line) == {"-"}:
            continue
        group = GROUP_SLACK.fullmatch(line)
        if not group:
            raise FlowError(f"line {number}: garbled slack line {line!r}")
        slack = float(group.group(2))
        slacks[key] = slack if slacks[key] is None else min(slacks[key], slack)

    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error.strerror}") from None


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")

    for folder in FLOW_FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    with open(os.path.join(work, "make_tracks.tcl"), "w") as file:
        file.write(MAKE_TRACKS)
    with open(os.path.join(work, "fastroute.tcl"), "w") as file:
        file.write(FASTROUTE)

    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish"]
    log = os.path.join(work, "flow.log")
    sys.stderr.write(" ".join(command) + f"\nflow log: {log}\n")
    with open(log, "w") as file:
        try:
            result = subprocess.run(command, cwd=work, stdout=file, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError("make not found") from None
    if result.returncode != 0:
        with open(log) as file:
            sys.stderr.write("".join(file.readlines()[-40:]))
        raise FlowError(f"the flow failed with exit code {result.returncode}")


def figures(work):
    variant = os.path.join(PLATFORM, DESIGN, "base")
    route = os.path.join(work, "logs", variant, "5_2_route.json")
    corner_slack = os.path.join(work, "reports", variant, "6_corner_slack.rpt")
    violations = parse_route_metrics(read(route))
    slacks = parse_corner_slack(read(corner_slack))
    for (corner, check), slack in sorted(slacks.items()):
        sys.stderr.write(f"{check} slack at {corner}: {slack:.4f} ns\n")
    return violations, worst_slack(slacks, "setup"), worst_slack(slacks, "hold")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="work folder (default: $SIGNOFF_DIR or a new temporary one)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the figures of a finished run in the work folder")
    arguments = parser.parse_args()

    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        work = tempfile.mkdtemp(prefix="march_bist_flow_")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)

    try:
        if not arguments.reports_only:
            run_flow(work)
        violations, setup, hold = figures(work)
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
