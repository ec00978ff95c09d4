#!/usr/bin/env python3
"""Print the simulation time of every bench run under a signoff output folder."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^(?:Total|Transient) analysis time(?: \(seconds\))? = ([0-9.eE+-]+)", re.M)


def times(folder):
    rows = []
    for log in sorted(Path(folder).glob("spec/*/*/run.log")):
        text = log.read_text(errors="replace")
        found = [float(value) for value in ANALYSIS.findall(text)]
        start = log.with_name("run.log.cmd")
        wall = log.stat().st_mtime - start.stat().st_mtime if start.exists() else float("nan")
        rows.append((log.parent.parent.name, log.parent.name, max(found) if found else None, wall))
    return rows


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/rectifier"
    rows = times(folder)
    if not rows:
        print(f"run_times: no run logs under {folder}", file=sys.stderr)
        return 1
    for bench, point, analysis, wall in rows:
        shown = f"{analysis:8.1f} s analysis" if analysis is not None else "   no analysis time in the log"
        print(f"{bench:12s} {point:36s} {shown}, {wall:8.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
