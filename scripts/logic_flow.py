#!/usr/bin/env python3
"""Take dll_ctrl through the stock OpenROAD flow and print its worst slacks and routing violations."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")

WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
UNCHECKED = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_ENTRY = re.compile(r"^violation type: ", re.M)


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slacks(text):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    warning = UNCHECKED.search(text)
    if warning:
        raise FlowError(f"the constraints leave paths out: {warning.group(0)}")
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack reads {value!r}") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"worst {kind} slack is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no worst {kind} slack")
    return found["max"], found["min"]


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its last count, which its report must agree with."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    count = int(counts[-1])
    listed = len(ROUTER_ENTRY.findall(report_text))
    if listed != count:
        raise FlowError(f"the router counted {count} violations and its report lists {listed}")
    return count


def figures(timing_reports, route_log, route_report):
    setup, hold = zip(*(worst_slacks(read(path)) for path in timing_reports))
    violations = route_violations(read(route_log), read(route_report))
    return {"setup_slack_ns": min(setup), "hold_slack_ns": min(hold), "route_violations": violations}


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    environment = dict(os.environ, TMPDIR="/tmp")
    steps = [("route", make + ["route"], {})]
    for corner in CORNERS:
        steps.append((f"timing at {corner}", make + ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'timing.tcl'}",
                                                    f"RUN_LOG_NAME_STEM=logic_timing_{corner}"],
                      {"LOGIC_CORNER": corner}))

    with open(log, "w") as out:
        for name, command, extra in steps:
            out.write("$ " + " ".join(command) + "\n")
            out.flush()
            done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT,
                                  env=dict(environment, **extra))
            if done.returncode != 0:
                raise FlowError(f"{name} failed (exit {done.returncode}), see {log}")


def main():
    work = ROOT / "build" / "flow"

    # A fresh run, so that no report outlives the design it came from
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    reports = work / "reports" / "sky130hd" / "dll_ctrl" / "base"
    logs = work / "logs" / "sky130hd" / "dll_ctrl" / "base"
    try:
        run_flow(work, work / "flow.log")
        values = figures([reports / f"logic_timing_{corner}.rpt" for corner in CORNERS],
                         logs / "5_2_route.log", reports / "5_route_drc.rpt")
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_violations = {values['route_violations']}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
