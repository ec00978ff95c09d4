#!/usr/bin/env python3
"""Print the simulation time of every bench run under signoff output folders, and the total CPU time."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^(?:Total|Transient) analysis time(?: \(seconds\))? = ([0-9.eE+-]+)", re.M)
CPU = re.compile(r"^(?:CPU time \(seconds\)|cpu_s) = ([0-9.eE+-]+)", re.M)
POINTS = re.compile(r"^Accepted timepoints = ([0-9]+)", re.M)


def read_log(text):
    """Analysis time, CPU time and accepted time points of one ngspice log, None where it has none."""
    analysis = [float(value) for value in ANALYSIS.findall(text)]
    cpu = [float(value) for value in CPU.findall(text)]
    points = [int(value) for value in POINTS.findall(text)]
    return (max(analysis) if analysis else None, cpu[-1] if cpu else None, sum(points) if points else None)


def times(folder):
    rows = []
    # a command bench writes command.log, with its own and its children's CPU time as cpu_s
    logs = sorted(Path(folder).glob("spec/*/*/run.log")) + sorted(Path(folder).glob("spec/*/*/command.log"))
    for log in logs:
        analysis, cpu, points = read_log(log.read_text(errors="replace"))
        start = log.with_name(log.name + ".cmd")
        wall = log.stat().st_mtime - start.stat().st_mtime if start.exists() else float("nan")
        rows.append((log.parent.parent.name, log.parent.name, analysis, cpu, points, wall))
    return rows


def total_cpu(rows):
    """CPU seconds of all runs; a run without a CPU time counts its analysis time. Also the runs so counted,
    and the runs with neither."""
    seconds, estimated, missing = 0.0, 0, 0
    for _, _, analysis, cpu, _, _ in rows:
        if cpu is not None:
            seconds += cpu
        elif analysis is not None:
            seconds += analysis
            estimated += 1
        else:
            missing += 1
    return seconds, estimated, missing


def line(bench, point, analysis, cpu, points, wall):
    shown = f"{analysis:8.1f} s analysis" if analysis is not None else "  no analysis time"
    shown += f", {cpu:8.1f} s CPU" if cpu is not None else ",       no CPU time"
    shown += f", {points:7d} time points" if points is not None else ",      no time points"
    return f"{bench:12s} {point:36s} {shown}, {wall:8.1f} s wall"


def main(argv):
    folders = argv[1:] or ["build/signoff/rectifier"]
    rows = []
    for folder in folders:
        found = times(folder)
        if not found:
            print(f"run_times: no run logs under {folder}", file=sys.stderr)
        rows += found
    if not rows:
        return 1
    for row in rows:
        print(line(*row))
    seconds, estimated, missing = total_cpu(rows)
    print(f"total CPU time of {len(rows)} runs: {seconds / 60:.1f} min")
    if estimated:
        print(f"  {estimated} runs print no CPU time, their analysis time is counted instead")
    if missing:
        print(f"  incomplete: {missing} runs print neither, so the total is short")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
