"""Running ngspice decks from Python, for the command benches that simulate several small decks."""

import json
import os
import re
import resource
import subprocess
import sys

import numpy as np

# The kit's models stop at parameter checking without hsa behaviour (Dsub negative on a short nfet_01v8).
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.MULTILINE)


class SpiceError(Exception):
    """A deck did not run, or did not print what was asked of it."""


def corner():
    """Header, netlist and corner parameters that signoff gives a command bench."""
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vrect": float(os.environ["SIGNOFF_VRECT"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as error:
        raise SpiceError(f"not run by signoff: {error.args[0]} is not set") from error


def deck(title, body, where):
    """A whole deck: the title line, the corner's header and cells, then the body."""
    return f"{title}\n.include {where['header']}\n.include {where['netlist']}\n{body}\n.end\n"


def run(text, folder, name, figures=(), minutes=10):
    """Run one deck in folder and return every "name = value" that it printed.

    Each name in figures must be among them and finite, or the run fails: a measure that found no event
    prints nothing or an error, and is never taken as zero.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(folder))
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran out of its {minutes} minutes") from error
    with open(log, "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {done.returncode} (log {log})")
    output = done.stdout + done.stderr
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SpiceError(f"{name}: {line.strip()} (log {log})")
    found = {key.lower(): float(value) for key, value in FIGURE.findall(output)}
    for key in figures:
        if key not in found or not np.isfinite(found[key]):
            raise SpiceError(f"{name}: no figure {key} (log {log})")
    return found


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name (lower case)."""
    try:
        with open(path) as handle:
            header = [word.lower() for word in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: {error}") from error
    missing = [name for name in columns if name not in header]
    if missing or data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: no whole table of {', '.join(columns)}")
    return {name: data[:, header.index(name)] for name in columns}


def cpu_seconds():
    """CPU time of this process and the simulations it ran."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def bench_main(measure, name, summary):
    """Run a block bench as a command bench: its figures as JSON in the run folder, a summary printed."""
    try:
        where = corner()
        values = measure(where, os.path.join(where["folder"], name))
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(os.path.join(where["folder"], f"{name}.json"), "w") as handle:
        json.dump(values, handle, indent=1)
    for key, value in {**summary(values), "cpu_s": cpu_seconds()}.items():
        print(f"{key} = {value:.6g}")
    return 0
