#!/usr/bin/env python3
"""Kreslo sequencer through the stock OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM = "ihp-sg13g2"
DESIGN = "kreslo_seq"
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"
TIMING_LINE = re.compile(rf"^timing (\w+) (setup|hold) ({NUMBER})$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

# A slack this large means that no path was constrained
SLACK_CEILING_NS = 1000.0


class FlowError(Exception):
    pass


def parse_timing(text):
    """Return the worst setup and hold slack over both corners of the timing script's output."""
    slacks = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("timing "):
            continue
        match = TIMING_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed timing line: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FlowError(f"unknown corner in timing line: {line!r}")
        if abs(value) >= SLACK_CEILING_NS:
            raise FlowError(f"no constrained path behind {line!r}")
        if (corner, check) in slacks:
            raise FlowError(f"timing line repeated: {line!r}")
        slacks[corner, check] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)
    return setup, hold


def parse_route(log_text, drc_text):
    """Return the violations left after detailed routing, from its log and its DRC report."""
    counts = []
    done = False
    for line in log_text.splitlines():
        if "Number of violations" in line:
            match = VIOLATIONS_LINE.search(line)
            if not match:
                raise FlowError(f"unparsed violation line: {line.strip()!r}")
            counts.append(int(match.group(1)))
            done = False
        elif ROUTE_DONE in line:
            done = True
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    if not done:
        raise FlowError("the detailed routing log does not end its routing")
    violations = counts[-1]

    # An empty DRC report must go with a count of zero and a filled one with more
    if drc_text is None:
        raise FlowError("the detailed routing DRC report is missing")
    if (violations == 0) != (drc_text.strip() == ""):
        raise FlowError(f"the DRC report disagrees with the log's {violations} violations")
    return violations


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise FlowError(f"missing report {path}")


def run(command, log, environment=None):
    """Run a command with its output in a log, and fail with the log's tail."""
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def main():
    # Find the flow, and keep the work folder out of the sources
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point to the OpenROAD flow")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    base = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"))
    build = os.path.join(ROOT, "build")
    if os.path.commonpath([base, ROOT]) == ROOT and os.path.commonpath([base, build]) != build:
        raise FlowError(f"run folder {base} lies among the sources")
    work = os.path.join(base, "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    start = time.monotonic()

    # Synthesise, place and route
    print(f"flow: running the stock flow to detailed routing in {work}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"KRESLO_ROOT={ROOT}",
         f"WORK_HOME={work}", "NUM_CORES=2", "route"], os.path.join(work, "make.log"))
    print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)

    # Time the routed layout at both corners
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    timing_work = os.path.join(work, "timing")
    os.makedirs(timing_work)
    environment = dict(os.environ, PLATFORM_DIR=os.path.join(flow_home, "platforms", PLATFORM),
                       TIMING_WORK=timing_work, ROUTED_ODB=os.path.join(results, "5_route.odb"),
                       KRESLO_SDC=os.path.join(ROOT, "flow", "kreslo_seq.sdc"))
    timing_log = os.path.join(timing_work, "timing.log")
    print("flow: timing the routed layout at the slow and fast corners", flush=True)
    run(["openroad", "-no_init", "-exit", os.path.join(ROOT, "flow", "timing.tcl")], timing_log, environment)
    setup, hold = parse_timing(read(timing_log))

    # Count what detailed routing left
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    drc_text = read(drc_path) if os.path.exists(drc_path) else None
    violations = parse_route(read(os.path.join(logs, "5_2_route.log")), drc_text)

    print(f"flow: finished in {time.monotonic() - start:.0f} s", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
