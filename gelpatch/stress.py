"""Largest terminal voltages of the thick-oxide devices in a whole-circuit run (the post of device_stress)."""

import os
import re
import sys

import numpy as np

THICK = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")


class StressError(Exception):
    """The run cannot give a trustworthy figure."""


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and relative includes read in place.

    Includes by absolute path are the kit's models, which hold no instance of ours, so they are skipped.
    """
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    with open(path, errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    out = []
    for line in lines:
        match = re.match(r"\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match:
            name = match.group(1)
            if not os.path.isabs(name):
                out.extend(logical_lines(os.path.join(os.path.dirname(path), name), seen))
            continue
        out.append(line)
    return out


def subcircuits(lines):
    """Subcircuit name (lower case) to (ports, body lines)."""
    found = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif head == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    return found


def instance(line):
    """(name, nodes, subcircuit) of an X line, nodes and names in lower case."""
    plain = []
    for word in line.lower().split():
        if "=" in word:
            break
        plain.append(word)
    if len(plain) < 2:
        raise StressError(f"unreadable instance: {line}")
    return plain[0], plain[1:-1], plain[-1]


def thick_devices(lines, top):
    """(device path, drain, gate, source) of every thick-oxide device under the top-level instance named top.

    Node names follow ngspice's: a node inside instance xa.xb is xa.xb.node, and ports take the caller's node.
    """
    cells = subcircuits(lines)
    calls = [line for line in lines if line[0] in "xX" and instance(line)[0] == top.lower()]
    if len(calls) != 1:
        raise StressError(f"no single top-level instance {top}")
    devices = []

    def walk(line, prefix, outer):
        name, nodes, cell = instance(line)
        path = f"{prefix}.{name}" if prefix else name
        if cell in THICK:
            drain, gate, source = (outer(node) for node in nodes[:3])
            devices.append((path, drain, gate, source))
            return
        if cell not in cells:
            return
        ports, body = cells[cell]
        if len(ports) != len(nodes):
            raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        mapping = {port: outer(node) for port, node in zip(ports, nodes)}

        def inner(node):
            if node in mapping:
                return mapping[node]
            return "0" if node == "0" else f"{path}.{node}"

        for child in body:
            if child[0] in "xX":
                walk(child, path, inner)

    walk(calls[0], "", lambda node: node)
    return devices


def read_raw(path):
    """Variables of an ngspice binary raw file, as name (lower case) to array."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    counts = {}
    names = []
    listing = False
    for line in header:
        if line.startswith("No. Variables:"):
            counts["variables"] = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            counts["points"] = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            names.append(line.split()[1].lower())
    if "variables" not in counts or "points" not in counts or len(names) != counts["variables"]:
        raise StressError(f"{path}: unreadable header")
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    if data.size != counts["variables"] * counts["points"] or counts["points"] < 2:
        raise StressError(f"{path}: {data.size} values for {counts['variables']} variables and {counts['points']} points")
    data = data.reshape(counts["points"], counts["variables"])
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def node(waves, name):
    if name == "0":
        return 0.0
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise StressError(f"no voltage saved for node {name}")


def worst_voltages(waves, devices):
    """Largest |vgs|, |vgd| and |vds| over the devices, each with the device that sets it."""
    if not devices:
        raise StressError("no thick-oxide device found")
    worst = {"vgs": (0.0, ""), "vgd": (0.0, ""), "vds": (0.0, "")}
    for path, drain, gate, source in devices:
        d, g, s = node(waves, drain), node(waves, gate), node(waves, source)
        for label, value in (("vgs", g - s), ("vgd", g - d), ("vds", d - s)):
            peak = float(np.max(np.abs(value)))
            if peak > worst[label][0]:
                worst[label] = (peak, path)
    return worst


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        devices = thick_devices(logical_lines(os.path.join(folder, "run.sp")), "xdut")
        worst = worst_voltages(read_raw(os.path.join(folder, "stress.raw")), devices)
    except (OSError, StressError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"devices = {len(devices)}")
    for label, (value, path) in worst.items():
        print(f"{label}_max_v = {value:.4g}")
        print(f"{label}: {path}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
