"""The model swept over load, amplitude and both ranges at one corner, with the loop and with a fixed delay."""

import json
import math
import multiprocessing
import os
import sys

import numpy as np

from gelpatch import model, model_bench, spice
from gelpatch.measure import lock_cycle

LOADS_MA = [0.5, 1, 2, 5, 10, 12]
AMPLITUDES = [3.0, 3.5, 4.0, 4.5, 5.0]
NOMINAL_MA = {True: 10.0, False: 1.0}
STEPS = [(5.0, 3.0), (3.0, 5.0)]
STEP_AT = 64


def point(power, timing, vdd, vpk, load_ma, full, fixed_delay):
    rload = model_bench.estimate(vpk, full) / (load_ma * 1e-3)
    try:
        loop, locked = model_bench.model_point(power, timing, vdd, vpk=vpk, rload=rload, full=full)
        fixed = model.balance(power, timing, vpk, rload, full, loop["code"], vdd, vout=locked.vout,
                              delay=fixed_delay)
    except model.ModelError as error:
        return {"vpk": vpk, "full": full, "rload": rload, "iload_ma": load_ma, "failed": str(error)}
    return {
        "vpk": vpk, "full": full, "rload": rload, "code": loop["code"], "lock_cycles": loop["lock_cycles"],
        "dither_steps": loop["dither_steps"], "vout": locked.vout, "iload_ma": 1e3 * locked.vout / rload,
        "eff_pct": locked.eff_pct, "reverse_pct": locked.reverse_pct, "levels": locked.levels,
        "toff_early_ns": locked.toff_early_ns, "toff_late_ns": locked.toff_late_ns,
        "fixed_vout": fixed.vout, "fixed_eff_pct": fixed.eff_pct, "fixed_reverse_pct": fixed.reverse_pct,
        "fixed_toff_early_ns": fixed.toff_early_ns, "fixed_toff_late_ns": fixed.toff_late_ns,
    }


def amplitude_step(power, timing, vdd, before, after, full):
    """Periods from an amplitude step until the code stays within one step for good, on the 1 uF output."""
    rload = model_bench.estimate(before, full) / (NOMINAL_MA[full] * 1e-3)
    vout = model_bench.estimate(before, full)
    blocks = model.Blocks(power, timing, full, vout, vdd)
    circuit = model.Rectifier(blocks, before, rload, vout, model.Logic(full), coil=model.steady_coil(before, vout),
                              free_output=True)
    first = circuit.advance(STEP_AT, record=True)
    circuit.vpk = after
    second = circuit.advance(64, record=True)
    return {
        "before": before, "after": after, "full": full, "code_before": first.codes[-1],
        "codes_after": second.codes, "cycles": lock_cycle(np.asarray(second.codes)),
        "lock_cycles_before": lock_cycle(np.asarray(first.codes)),
    }


def fixed_delays(power, timing, vdd):
    """The fixed baseline delay of each range: the line's delay at the code that the loop holds at the nominal
    point (4 V peak, nominal load) of this corner, which a fixed-delay rectifier would be trimmed to once."""
    delays = {}
    for full in (True, False):
        rload = model_bench.estimate(4.0, full) / (NOMINAL_MA[full] * 1e-3)
        loop, locked = model_bench.model_point(power, timing, vdd, vpk=4.0, rload=rload, full=full)
        blocks = model.Blocks(power, timing, full, locked.vout, vdd)
        delays[full] = (blocks.line_delay(loop["code"], True) + blocks.line_delay(loop["code"], False)) / 2
    return delays


def sweep(power, timing, vdd, delays, jobs=1):
    """Every point and step of the sweep, in jobs worker processes (one model run each)."""
    tasks = []
    for full in (True, False):
        tasks += [(point, ("load", power, timing, vdd, 4.0, load, full, delays[full])) for load in LOADS_MA]
        tasks += [(point, ("amplitude", power, timing, vdd, vpk, NOMINAL_MA[full], full, delays[full]))
                  for vpk in AMPLITUDES]
        tasks += [(amplitude_step, ("step", power, timing, vdd, before, after, full)) for before, after in STEPS]
    with multiprocessing.Pool(jobs) as pool:
        done = pool.map(call, tasks)
    results = {"points": [], "steps": [], "fixed_delay_s": {"full": delays[True], "light": delays[False]}}
    for (_, arguments), entry in zip(tasks, done):
        if arguments[0] == "step":
            results["steps"].append(entry)
        else:
            results["points"].append({"sweep": arguments[0], **entry})
    return results


def call(task):
    function, arguments = task
    return function(*arguments[1:])


def read_sweep(path):
    try:
        with open(path) as handle:
            results = json.load(handle)
        points, steps, corner = results["points"], results["steps"], results["corner"]
        delays = results["fixed_delay_s"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise model.ModelError(f"{path}: {error}") from error
    if not points or not all("failed" in point or math.isfinite(point["eff_pct"]) for point in points):
        raise model.ModelError(f"{path}: an efficiency is not finite")
    return {"corner": corner, "points": points, "steps": steps, "delays": delays}


def delays_of(path):
    """The fixed baseline delays that a corner's sweep used, as shell assignments for the other corners."""
    delays = read_sweep(path)["delays"]
    return f"MODEL_FIXED_FULL={delays['full']:.6e} MODEL_FIXED_LIGHT={delays['light']:.6e}"


def table(rows, head):
    return "\n".join(["| " + " | ".join(head) + " |", "|" + "---|" * len(head), *rows]) + "\n"


def page(sweeps):
    corners = [sweep["corner"] for sweep in sweeps]
    delays = sweeps[0]["delays"]
    lines = [
        "# Model sweep",
        "",
        "This page is written by `make model-sweep` (gelpatch/model_sweep.py) from its runs, and is not edited by",
        "hand. Every figure on it comes from the model, fed by the block benches of the model bench at each corner",
        f"({', '.join(corners)}). No figure here is from a whole-circuit transistor run.",
        "",
        "At each point the model's loop runs 96 periods from reset, and the output is then balanced at the code",
        "where it locked. The fixed-delay columns hold the line at the baseline delay instead, the delay at the",
        "code that the loop holds at tt, 4 V peak and the range's nominal load, which a rectifier without the loop",
        f"would be trimmed to once: {1e9 * delays['full']:.2f} ns in the full range and {1e9 * delays['light']:.2f} ns",
        "in the light range. The load is a resistor, set from the benches' estimate of the output at the nominal load,",
        "so the current printed is what it draws at the balance.",
        "",
    ]
    for sweep_name, title in (("load", "Efficiency over load, 4 V peak"), ("amplitude", "Efficiency over EMF peak, nominal load")):
        for full in (True, False):
            lines += [f"## {title}, {'full' if full else 'light'} range", ""]
            rows = []
            for sweep in sweeps:
                for entry in sweep["points"]:
                    if entry["sweep"] != sweep_name or entry["full"] != full:
                        continue
                    if "failed" in entry:
                        rows.append(f"| {sweep['corner']} | {entry['vpk']:.1f} | {entry['iload_ma']:.2f} (set) | "
                                    f"{entry['failed']} | | | | | | |")
                        continue
                    rows.append(f"| {sweep['corner']} | {entry['vpk']:.1f} | {entry['iload_ma']:.2f} | {entry['vout']:.3f} | "
                                f"{entry['code']} | {entry['lock_cycles']} | {entry['eff_pct']:.1f} | "
                                f"{entry['reverse_pct']:.2f} | {entry['fixed_eff_pct']:.1f} | {entry['fixed_reverse_pct']:.2f} |")
            lines.append(table(rows, ["Corner", "EMF peak (V)", "Load (mA)", "Output (V)", "Code", "Lock (cycles)",
                                      "Efficiency (%)", "Reverse charge (%)", "Fixed delay: efficiency (%)",
                                      "Fixed delay: reverse charge (%)"]))
    lines += ["## Lock after amplitude steps", "",
              "The loop locks at the first EMF peak, which then steps to the second at period 64; the output is the",
              "1 uF with its load. The cycles count from the step until the code stays within one step for good.", ""]
    rows = []
    for sweep in sweeps:
        for step in sweep["steps"]:
            rows.append(f"| {sweep['corner']} | {'full' if step['full'] else 'light'} | {step['before']:.0f} to "
                        f"{step['after']:.0f} V | {step['lock_cycles_before']} | {step['code_before']} | "
                        f"{step['codes_after'][-1]} | {step['cycles']} |")
    lines.append(table(rows, ["Corner", "Range", "Step", "Lock before (cycles)", "Code before", "Code after",
                              "Lock after the step (cycles)"]))
    return "\n".join(lines)


def main():
    if len(sys.argv) > 2 and sys.argv[1] in ("page", "delays"):
        try:
            if sys.argv[1] == "delays":
                print(delays_of(sys.argv[2]))
            else:
                sys.stdout.write(page([read_sweep(path) for path in sys.argv[2:]]))
        except model.ModelError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        where = spice.corner()
        power, timing = model_bench.block_figures(where, where["folder"])
        # the baseline is trimmed at the typical corner, so each corner's run takes tt's figures for it
        delays = fixed_delays(power, timing, where["vdd"]) if where["name"] == "tt" else None
        if delays is None:
            delays = {True: float(os.environ["MODEL_FIXED_FULL"]), False: float(os.environ["MODEL_FIXED_LIGHT"])}
        results = sweep(power, timing, where["vdd"], delays, int(os.environ.get("MODEL_SWEEP_JOBS", "1")))
    except (spice.SpiceError, model.ModelError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results["corner"] = where["name"]
    with open(os.path.join(where["folder"], "sweep.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    nominal = [p for p in results["points"] if p["sweep"] == "amplitude" and p["vpk"] == 4.0 and "failed" not in p]
    for entry in nominal:
        grade = "full" if entry["full"] else "light"
        print(f"eff_{grade}_pct = {entry['eff_pct']:.4g}")
        print(f"fixed_eff_{grade}_pct = {entry['fixed_eff_pct']:.4g}")
    print(f"points = {len(results['points'])}")
    failed = [p for p in results["points"] if "failed" in p]
    print(f"failed_points = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
