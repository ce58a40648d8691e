#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow: routing violations and worst slack at the slow and fast corners."""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
CORES = 2


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text()


def route_violations(logs, reports):
    counts = re.findall(r"Number of violations = (\d+)", read(logs / "5_2_route.log"))
    if not counts:
        fail("no violation count in 5_2_route.log")
    count = int(counts[-1])

    # The marker file is empty when nothing is left.
    markers = reports / "5_route_drc.rpt"
    listed = read(markers).count("violation type") if markers.is_file() else 0
    if listed != count:
        fail(f"the router's log gives {count} violations and 5_route_drc.rpt lists {listed}")
    return count


def derate_checked(sdc):
    text = read(sdc)
    for side, value in DERATE.items():
        found = re.search(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", text, re.M)
        if not found or abs(float(found.group(1)) - value) > 1e-6:
            fail(f"{sdc.name} has no {side} derate of {value}")


def worst_slack(reports):
    """Worst setup and hold slack over both corners, from the summary that flow/corners.tcl writes."""
    worst, gating = {}, set()
    pattern = re.compile(r"^(\w+) (max|min) (worst|gating) (-?[0-9.]+) from (\S+) (\S+) to (\S+) (\S+)$")
    for line in read(reports / "6_corners.rpt").splitlines():
        found = pattern.match(line)
        if not found:
            fail(f"can't read '{line}' in 6_corners.rpt")
        corner, delay, kind, slack, start, launch, end, capture = found.groups()
        if "none" in (launch, capture):
            fail(f"unclocked path from {start} to {end} at {corner}")
        if kind == "gating":
            gating.add((corner, delay))
        else:
            worst[corner, delay] = float(slack)
            print(f"flow: {corner} {delay} {slack} ns from {start} to {end}", file=sys.stderr)

    for corner in CORNERS:
        for delay in ("max", "min"):
            if (corner, delay) not in worst:
                fail(f"no {delay} path at {corner}")
            if (corner, delay) not in gating:
                fail(f"no clock gating check ({delay}) at {corner}")
    setup = min(worst[corner, "max"] for corner in CORNERS)
    hold = min(worst[corner, "min"] for corner in CORNERS)
    return setup, hold


def main():
    if "SIGNOFF_DIR" not in os.environ or "FLOW_HOME" not in os.environ:
        fail("SIGNOFF_DIR and FLOW_HOME must be set")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Make runs in the work folder, so nothing is written into the flow's own tree.
    started = time.monotonic()
    with open(work / "make.log", "w") as log:
        make = subprocess.run(
            ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
             f"NUM_CORES={CORES}"],
            cwd=work, stdout=log, stderr=subprocess.STDOUT)
    print(f"flow: make took {time.monotonic() - started:.0f} s", file=sys.stderr)
    if make.returncode:
        fail(f"make exited with {make.returncode}, see {work / 'make.log'}")

    logs = work / "logs" / "sky130hd" / "sequencer" / "base"
    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    results = work / "results" / "sky130hd" / "sequencer" / "base"
    violations = route_violations(logs, reports)
    derate_checked(results / "6_1_fill.sdc")
    setup, hold = worst_slack(reports)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
