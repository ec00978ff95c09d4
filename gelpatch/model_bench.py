"""The model bench: block figures at the corner, the model at 10 mA and 4 V peak, and the transistors beside it."""

import json
import os
import sys

from gelpatch import measure, model, model_power, model_timing, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VPK = 4.0
ILOAD = 10e-3


def estimate(vpk, full):
    """The benches' estimate of the output at their nominal load, which sets their load resistor."""
    return 0.887 * vpk - 0.545 if full else 0.957 * vpk - 0.41


# the load resistor of tran_full
RLOAD = estimate(VPK, True) / ILOAD

# The transistors start on the model's balance, coil included, at the model's lock code. The line's reference
# settles within about 10 periods of the start (a 28-period run at tt), so the window is the last 8 of 20.
HELD_PERIODS = 20
HELD_WINDOW = 8


def block_figures(where, folder):
    """Every figure that the model takes from the block benches at this corner."""
    power = model_power.measure(where, os.path.join(folder, "model_power"))
    timing = model_timing.measure(where, os.path.join(folder, "model_timing"))
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump({"power": power, "timing": timing}, handle)
    return power, timing


def model_point(power, timing, vdd, vpk=VPK, rload=RLOAD, full=True):
    """Lock the model's loop, then balance the output at the code where it locked."""
    start = estimate(vpk, full)
    first = model.lock(power, timing, vpk, rload, full, start, vdd)
    point = model.balance(power, timing, vpk, rload, full, first["code"], vdd, vout=start)

    # the loop again on the output it balances, in case the code moves with it
    again = model.lock(power, timing, vpk, rload, full, point.vout, vdd)
    if again["code"] != first["code"]:
        point = model.balance(power, timing, vpk, rload, full, again["code"], vdd, vout=point.vout)
    return again, point


def held_deck(where, code, point):
    current, charge = point.coil
    # the deck sets the series capacitor's start through icoil, as -icoil / (w C) volts
    icoil = -charge * model.OMEGA
    return (
        "* model comparison: whole rectifier at the model's lock code, started on the model's balance\n"
        f".include {where['header']}\n"
        f".include {where['netlist']}\n"
        f".param vpk={VPK} code={code} vbal={point.vout:.6f} icoil={icoil:.6e} icoil0={current:.6e}\n"
        f".csparam tstop={HELD_PERIODS * model.PERIOD:.6e}\n"
        ".csparam maxstep=0.5n\n"
        f".include {ROOT}/benches/fixed_code.inc\n"
        f".include {ROOT}/spice/rectifier.spice\n"
        ".option klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13\n"
        ".end\n"
    )


def transistor_point(where, folder, code, point):
    spice.run(held_deck(where, code, point), folder, "held", minutes=30)
    record = measure.read_record(os.path.join(folder, "record.txt"))
    return measure.power_figures(measure.window(record, HELD_WINDOW))


def main():
    try:
        where = spice.corner()
        folder = where["folder"]
        power, timing = block_figures(where, folder)
        loop, point = model_point(power, timing, where["vdd"])
        transistors = transistor_point(where, os.path.join(folder, "held"), loop["code"], point)
    except (spice.SpiceError, model.ModelError, measure.RecordError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "eta_error_pts": abs(point.eff_pct - transistors["eff_pct"]),
        "eta_model_pct": point.eff_pct,
        "eta_transistors_pct": transistors["eff_pct"],
        "model_code": loop["code"],
        "model_lock_cycles": loop["lock_cycles"],
        "model_dither_steps": loop["dither_steps"],
        "model_vrect_v": point.vout,
        "model_levels": point.levels,
        "model_reverse_pct": point.reverse_pct,
        "model_toff_early_ns": point.toff_early_ns,
        "model_toff_late_ns": point.toff_late_ns,
        "transistors_vrect_v": transistors["vrect_v"],
        "transistors_iload_ma": transistors["iload_ma"],
        "transistors_cap_share_pct": transistors["cap_share_pct"],
        "cpu_s": spice.cpu_seconds(),
    }
    print("model: the Python model fed by this corner's block benches; transistors: the whole rectifier at the "
          "model's code and balance", file=sys.stderr)
    return measure.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
