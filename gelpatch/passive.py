"""The passive cross-coupled bridge that the IP replaces, at the same coil and load, balanced on its output."""

import math
import os
import sys

from gelpatch import spice
from gelpatch.measure import CARRIER_HZ, PERIOD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ILOAD = 10e-3
PERIODS = 24
MEASURED = 8
FIGURES = ("eff_pct", "vrect_v", "iload_ma", "reverse_pct")


def trial_deck(where, vpk, vout):
    # coil started near its steady state: the bridge as a square wave of vout in phase with the current
    icoil = max(vpk - 4 * vout / math.pi, 0.0) / 2
    start = (PERIODS - MEASURED) * PERIOD
    stop = PERIODS * PERIOD
    body = f"""
.include {ROOT}/benches/passive_bridge.spice
vemf emf ac2 sin(0 {vpk} {CARRIER_HZ})
rcoil emf coil1 2
lcoil coil1 coil2 1.408u ic=0
ccoil coil2 ac1 391p ic={-icoil / (2 * math.pi * CARRIER_HZ * 391e-12):.6g}
xbridge ac1 ac2 vr 0 passive_bridge
vpin vr out 0
vout out 0 {vout}
.option klu method=gear reltol=1e-3
.control
set num_threads=1
tran 0.1n {stop:.6e} 0 0.2n uic
let pac = (v(ac1) - v(ac2)) * (-i(vemf))
let fwd = (abs(i(vpin)) + i(vpin)) / 2
let back = (abs(i(vpin)) - i(vpin)) / 2
meas tran p_ac avg pac from={start:.6e} to={stop:.6e}
meas tran i_pin avg i(vpin) from={start:.6e} to={stop:.6e}
meas tran q_fwd integ fwd from={start:.6e} to={stop:.6e}
meas tran q_back integ back from={start:.6e} to={stop:.6e}
.endc
"""
    return spice.deck("* passive bridge at a held output", body, where)


def balance(where, vpk, rload, folder):
    """Secant search for the output voltage at which the bridge delivers exactly v / rload."""
    runs = {}

    def surplus(vout):
        figures = spice.run(trial_deck(where, vpk, vout), folder, f"passive_{len(runs)}",
                            ["p_ac", "i_pin", "q_fwd", "q_back"])
        runs[vout] = figures
        return figures["i_pin"] - vout / rload

    low, high = 0.7 * vpk - 1.0, 0.7 * vpk - 0.6
    f_low, f_high = surplus(low), surplus(high)
    for _ in range(12):
        guess = high - f_high * (high - low) / (f_high - f_low)
        f_guess = surplus(guess)
        # the surplus scatters by about 10 uA from run to run, so 1 mV of output is as close as it gets
        if abs(f_guess) * rload < 2e-3 or abs(guess - high) < 1e-3:
            break
        low, f_low, high, f_high = high, f_high, guess, f_guess
    else:
        raise spice.SpiceError("the passive bridge's output does not balance")
    return guess, runs[guess]


def read_run(folder):
    """The figures that one run printed in its command log, which must hold every one of FIGURES."""
    path = os.path.join(folder, "command.log")
    try:
        with open(path) as handle:
            found = {key.lower(): float(value) for key, value in spice.FIGURE.findall(handle.read())}
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"{path}: {error}") from error
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise spice.SpiceError(f"{path}: no figure {', '.join(missing)}")
    return found


def page(folders):
    """A table of runs named corner_vpk_X, as signoff sim names its run folders."""
    rows = []
    for folder in sorted(folders):
        corner, _, vpk = os.path.basename(folder.rstrip("/")).partition("_vpk_")
        figures = read_run(folder)
        rows.append(f"| {corner} | {float(vpk):.0f} | {figures['vrect_v']:.3f} | {figures['iload_ma']:.2f} | "
                    f"{figures['eff_pct']:.1f} | {figures['reverse_pct']:.1f} |")
    if not rows:
        raise spice.SpiceError("no runs to tabulate")
    return "\n".join([
        "# Passive cross-coupled bridge",
        "",
        "This page is written by `make passive` (gelpatch/passive.py) from its runs, and is not edited by hand.",
        "",
        "The bridge that the IP replaces has the IP's PMOS pair and two NMOS of the switches' width (two 600 um",
        "halves a side) whose gates sit on the opposite AC node, with no comparator, delay line or logic",
        "(`benches/passive_bridge.spice`). It is driven by the same coil and loaded by the same resistor as",
        "tran_full at each EMF peak. Each run holds the output at a trial voltage and finds by a secant search the",
        "voltage at which the bridge delivers exactly what the resistor draws. Efficiency is output power over the",
        "power into the coil terminals over the last 8 of 24 periods, and reverse charge is the charge that flows",
        "back out of the output as a share of the forward charge, over the same periods.",
        "",
        "| Corner | EMF peak (V) | Output (V) | Load (mA) | Efficiency (%) | Reverse charge (%) |",
        "|---|---|---|---|---|---|", *rows]) + "\n"


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "page":
        try:
            sys.stdout.write(page(sys.argv[2:]))
        except spice.SpiceError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        where = spice.corner()
        vpk = float(os.environ["SIGNOFF_VPK"])
        # the load resistor of tran_full at this peak
        rload = (0.887 * vpk - 0.545) / ILOAD
        vout, figures = balance(where, vpk, rload, where["folder"])
    except (spice.SpiceError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"eff_pct = {100 * vout * figures['i_pin'] / figures['p_ac']:.6g}")
    print(f"vrect_v = {vout:.6g}")
    print(f"iload_ma = {1e3 * vout / rload:.6g}")
    print(f"reverse_pct = {100 * figures['q_back'] / figures['q_fwd']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
