#!/usr/bin/env python3
"""The datasheet's generated parts: the table of rows from a sign-off run, and the plots of the model sweep."""

import argparse
import csv
import io
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

BEGIN = "<!-- rows: begin -->"
END = "<!-- rows: end -->"
HEAD = ["row", "where", "value", "unit", "netlist"]
SOURCES = {"schematic": "schematic", "layout": "extracted", "configured": "extracted",
           "run": "schematic, read from the run's log"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE_INCHES = (7.0, 4.5)
DPI = 100


class SheetError(Exception):
    pass


# configuration and run

def read_config(path):
    """The [[spec]] rows and [[bench]] entries of a configuration and the files it includes, rows in their order."""
    rows, benches = {}, {}

    def visit(file):
        try:
            data = tomllib.loads(Path(file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise SheetError(f"{file}: {error}") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            # signoff takes included paths from the project's root
            visit(ROOT / name)
        for entry in data.get("spec", []):
            if not entry.get("name") or entry["name"] in rows:
                raise SheetError(f"{file}: a [[spec]] row with no name, or with the name of another")
            rows[entry["name"]] = entry
        for entry in data.get("bench", []):
            benches[entry.get("name", "")] = entry

    visit(path)
    if not rows:
        raise SheetError(f"{path}: no [[spec]] rows")
    return rows, benches


def corner_names(path):
    """The corners of a configuration and the files it includes."""
    names = []

    def visit(file):
        data = tomllib.loads(Path(file).read_text())
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(ROOT / name)
        names.extend(corner["name"] for corner in data.get("corner", []))

    visit(path)
    return names


def read_values(path, rows):
    """{row: {where: [(value, netlist)]}} from a values.csv, every line of which must be whole and known."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, csv.Error) as error:
        raise SheetError(f"{path}: {error}") from None
    if not lines or lines[0] != HEAD:
        raise SheetError(f"{path}: the first line is not {','.join(HEAD)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        place = f"{path}, line {number}"
        if len(fields) != len(HEAD):
            raise SheetError(f"{place}: {len(fields)} fields, not {len(HEAD)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise SheetError(f"{place}: the configuration has no row {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{place}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SheetError(f"{place}: the value {text!r} is not finite")
        if unit != rows[name].get("unit", ""):
            raise SheetError(f"{place}: unit {unit!r}, where row {name} has {rows[name].get('unit', '')!r}")
        if netlist not in SOURCES:
            raise SheetError(f"{place}: netlist {netlist!r} is none of {', '.join(SOURCES)}")
        if not where.strip():
            raise SheetError(f"{place}: no corner")
        values.setdefault(name, {}).setdefault(where, []).append((value, netlist))
    if not values:
        raise SheetError(f"{path}: no row has a value")
    return values


def margin(row, value):
    """How far value lies inside the row's limit, the nearer one where it has two; None for a row with no limit."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) if sides else None


def worst(row, found):
    """Of the values printed at one place, the one nearest its limit."""
    return min(found, key=lambda pair: margin(row, pair[0]) if "min" in row or "max" in row else 0)


def where_parts(where):
    """The corner, the conditions and the sample of a where such as 'ss_cold vpk=5.0 sample 2'."""
    words = where.split(",")[0].split()
    conditions, sample = {}, None
    for index, word in enumerate(words[1:], 1):
        name, equals, text = word.partition("=")
        if equals:
            try:
                conditions[name] = float(text)
            except ValueError:
                conditions[name] = text
        elif word == "sample" and index + 1 < len(words):
            sample = words[index + 1]
    return words[0], conditions, sample


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def folder_where(name, corners):
    """'tt vpk=4' (and ' sample N') from a run folder named tt_vpk_4 (and _sample_N); None for another corner."""
    corner = next((corner for corner in sorted(corners, key=len, reverse=True)
                   if name == corner or name.startswith(corner + "_")), None)
    if corner is None:
        return None
    words = name[len(corner):].strip("_").split("_") if name != corner else []
    parts, sample = [corner], None
    for key, value in zip(words[::2], words[1::2]):
        if key == "sample":
            sample = value
        else:
            parts.append(f"{key}={value}")
    return " ".join(parts) + (f" sample {sample}" if sample is not None else "")


def run_values(spec, rows, corners, values):
    """Each run's figure of the rows that values.csv leaves out, read from the run folders under spec.

    The sign-off writes no line of a row when any of its runs gave no value, so the runs that did are read from
    their logs. Returns {row: {where: [(value, "run")]}} and {row: [where of a run with no value]}.
    """
    found, missing = {}, {}
    for name, row in rows.items():
        if name in values:
            continue
        bench, _, figure = row.get("figure", "").rpartition(".")
        wanted = row.get("corners", corners)
        at = {key: value if isinstance(value, list) else [value] for key, value in row.get("at", {}).items()}
        for folder in sorted(Path(spec, bench).glob("*")):
            where = folder_where(folder.name, corners)
            if where is None or not folder.is_dir():
                continue
            corner, conditions, sample = where_parts(where)
            if corner not in wanted or (sample is not None) != ("samples" in row):
                continue
            if any(key in conditions and conditions[key] not in [float(v) for v in options]
                   for key, options in at.items()):
                continue
            printed = {}
            for log in ("run.log", "post.log", "command.log"):
                if (folder / log).exists():
                    printed.update({key.lower(): value for key, value in FIGURE.findall((folder / log).read_text(errors="replace"))})
            if figure in printed and math.isfinite(float(printed[figure])):
                found.setdefault(name, {}).setdefault(where, []).append((float(printed[figure]), "run"))
            else:
                missing.setdefault(name, []).append(where)
    return found, missing


# table of rows

def amount(number, unit):
    text = f"{number:.4g}"
    return text + unit if unit == "%" else f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"exactly {amount(low, unit)}" if low == high else f"{low:.4g} to {amount(high, unit)}"
    if low is not None:
        return f"at least {amount(low, unit)}"
    if high is not None:
        return f"at most {amount(high, unit)}"
    return "none"


def source(row, benches, netlist):
    bench_name = row.get("figure", "").rpartition(".")[0]
    if bench_name == "model":
        return "model against transistors"
    bench = benches.get(bench_name, {})
    if "command" in bench and "cell" not in bench:
        return "no netlist"
    return SOURCES[netlist] if netlist else ""


def table(rows, benches, values, label, missing=None):
    lines = [f"This table is written by `scripts/datasheet.py` from {label}, and is not edited by hand.", "",
             "| Row | Limit | Where | Value | Margin | Met | Source |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        about = (row.get("about") or name).replace("|", r"\|")
        unit = row.get("unit", "")
        if name not in values and name not in (missing or {}):
            met = "stretch" if row.get("stretch") else "no"
            lines.append(f"| {about} | {limit_text(row)} | | no value | | {met} | {source(row, benches, None)} |")
            continue
        for where, found in values[name].items():
            value, netlist = worst(row, found)
            room = margin(row, value)
            met = "stretch" if row.get("stretch") else "yes" if room is not None and room >= 0 else "no"
            lines.append(f"| {about} | {limit_text(row)} | {where} | {amount(value, unit)} | "
                         f"{'' if room is None else amount(room, unit)} | {met} | {source(row, benches, netlist)} |")
        for where in (missing or {}).get(name, []):
            met = "stretch" if row.get("stretch") else "no"
            lines.append(f"| {about} | {limit_text(row)} | {where} | no value | | {met} | |")
    return "\n".join(lines) + "\n"


def rewrite(doc, block):
    """Put block between the two markers of doc, which must each stand exactly once on a line of its own."""
    try:
        lines = Path(doc).read_text().splitlines(keepends=True)
    except OSError as error:
        raise SheetError(f"{doc}: {error.strerror}") from None
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        raise SheetError(f"{doc}: {len(begins)} lines '{BEGIN}' and {len(ends)} lines '{END}', not one of each")
    if ends[0] < begins[0]:
        raise SheetError(f"{doc}: '{END}' comes before '{BEGIN}'")
    text = "".join(lines[:begins[0] + 1] + ["\n", block, "\n"] + lines[ends[0]:])
    # write beside the page and rename, so that a failure leaves the old page whole
    spare = f"{doc}.new"
    Path(spare).write_text(text)
    os.replace(spare, doc)


def rows_command(arguments):
    rows, benches = read_config(arguments.config)
    values = read_values(arguments.values, rows)
    found, missing = run_values(Path(arguments.values).parent, rows, corner_names(arguments.config), values)
    values = {**values, **found}
    rewrite(arguments.doc, table(rows, benches, values, arguments.run, missing))
    unmeasured = [name for name in rows if name not in values]
    print(f"{arguments.doc}: {len(rows)} rows, {len(unmeasured)} with no value"
          + f" ({', '.join(unmeasured)})" * bool(unmeasured))


# plots

def transistor(values, rows, name, corner, vpk):
    """The value of a row at one corner and EMF peak, or None (printed on stderr) where the run gave none."""
    for where, found in values.get(name, {}).items():
        place, conditions, sample = where_parts(where)
        if place == corner and conditions.get("vpk") == vpk and sample is None:
            return worst(rows[name], found)[0]
    print(f"no {name} at {corner}, {vpk:g} V peak in the run: left off", file=sys.stderr)
    return None


def curve(sweep, kind, full, x_key, y_key):
    """The sorted (x, y) of one sweep and range, leaving off (and printing) points with no finite figure."""
    chosen = [point for point in sweep["points"] if point.get("sweep") == kind and point.get("full") == full]
    if not chosen:
        raise SheetError(f"the {sweep['corner']} sweep has no {kind} points in the {'full' if full else 'light'} range")
    pairs = []
    for point in chosen:
        if "failed" in point:
            print(f"{sweep['corner']} sweep: {point['failed']} at {x_key} {point.get(x_key)}: left off", file=sys.stderr)
            continue
        try:
            x, y = float(point[x_key]), float(point[y_key])
        except (KeyError, TypeError, ValueError):
            raise SheetError(f"the {sweep['corner']} sweep has a {kind} point without {x_key} or {y_key}") from None
        if math.isfinite(x) and math.isfinite(y):
            pairs.append((x, y))
        else:
            print(f"{sweep['corner']} sweep: {y_key} at {x_key} {x:g} is not finite: left off", file=sys.stderr)
    return sorted(pairs)


def colour(corner, order):
    return COLOURS.get(corner, f"C{order % 10}")


def draw(axes, pairs, **style):
    if pairs:
        axes.plot([x for x, _ in pairs], [y for _, y in pairs], **style)


def legend(axes, corners, extra):
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=colour(corner, order), label=corner) for order, corner in enumerate(corners)]
    handles += [Line2D([], [], color="0.3", label=label, **style) for label, style in extra]
    axes.legend(handles=handles, fontsize=7, loc="best")


def figure(title, panels, note):
    import matplotlib.pyplot as pyplot
    canvas, axes = pyplot.subplots(1, panels, figsize=SIZE_INCHES, dpi=DPI, squeeze=False)
    canvas.suptitle(title, fontsize=10)
    canvas.text(0.5, 0.015, note, ha="center", fontsize=7, color="0.25")
    return canvas, axes[0]


def finish(canvas, path):
    import matplotlib.pyplot as pyplot
    from PIL import Image
    for axes in canvas.axes:
        axes.grid(True, color="0.9")
        axes.tick_params(labelsize=8)
    canvas.tight_layout(rect=(0, 0.04, 1, 0.95))
    # an antialiased RGBA plot runs to about 90 kB, so store it with a palette of 128 colours
    buffer = io.BytesIO()
    canvas.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(canvas)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)


def load_axis(axes):
    from matplotlib import ticker
    axes.set_xscale("log")
    axes.xaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Load current (mA)", fontsize=8)


def range_title(full, nominal):
    return f"{'Full' if full else 'Light'} range ({nominal[full]:g} mA nominal)"


def plot_load(sweeps, values, rows, nominal, note, path):
    canvas, panels = figure("Efficiency over load current, 4 V EMF peak", 2, note)
    corners = [sweep["corner"] for sweep in sweeps]
    for axes, full, name in ((panels[0], True, "eff_full"), (panels[1], False, "eff_light")):
        for order, sweep in enumerate(sweeps):
            tint = colour(sweep["corner"], order)
            draw(axes, curve(sweep, "load", full, "iload_ma", "eff_pct"), color=tint)
            draw(axes, curve(sweep, "load", full, "iload_ma", "fixed_eff_pct"), color=tint, linestyle="--")
            value = transistor(values, rows, name, sweep["corner"], 4.0)
            if value is not None:
                axes.plot([nominal[full]], [value], "o", color=tint, markeredgecolor="black")
        load_axis(axes)
        axes.set_title(range_title(full, nominal), fontsize=9)
        axes.set_ylabel("Efficiency (%)", fontsize=8)
    legend(panels[0], corners, [("model, loop", {}), ("model, fixed delay", {"linestyle": "--"}),
                                ("transistors", {"marker": "o", "linestyle": "", "markeredgecolor": "black"})])
    finish(canvas, path)


def plot_amplitude(sweeps, values, rows, passive, nominal, note, path):
    canvas, panels = figure("Efficiency over EMF peak, nominal load", 2, note)
    corners = [sweep["corner"] for sweep in sweeps]
    for axes, full, name in ((panels[0], True, "eff_full"), (panels[1], False, "eff_light")):
        for order, sweep in enumerate(sweeps):
            tint = colour(sweep["corner"], order)
            draw(axes, curve(sweep, "amplitude", full, "vpk", "eff_pct"), color=tint)
            for vpk in (3.0, 4.0, 5.0):
                value = transistor(values, rows, name, sweep["corner"], vpk)
                if value is not None:
                    axes.plot([vpk], [value], "o", color=tint, markeredgecolor="black")
        axes.set_title(range_title(full, nominal), fontsize=9)
        axes.set_xlabel("EMF peak (V)", fontsize=8)
        axes.set_ylabel("Efficiency (%)", fontsize=8)
    for corner, vpk, figures in passive:
        order = corners.index(corner) if corner in corners else len(corners)
        panels[0].plot([vpk], [figures["eff_pct"]], "s", color=colour(corner, order), markeredgecolor="black")
    extra = [("model, loop", {}), ("transistors", {"marker": "o", "linestyle": "", "markeredgecolor": "black"})]
    legend(panels[1], corners, extra)
    if passive:
        legend(panels[0], corners, extra + [("passive bridge", {"marker": "s", "linestyle": "",
                                                                "markeredgecolor": "black"})])
    finish(canvas, path)


def plot_reverse(sweeps, nominal, note, path):
    canvas, panels = figure("Reverse charge over load current, 4 V EMF peak", 1, note)
    axes = panels[0]
    for order, sweep in enumerate(sweeps):
        tint = colour(sweep["corner"], order)
        draw(axes, curve(sweep, "load", True, "iload_ma", "reverse_pct"), color=tint)
        draw(axes, curve(sweep, "load", True, "iload_ma", "fixed_reverse_pct"), color=tint, linestyle="--")
    load_axis(axes)
    axes.set_title(range_title(True, nominal), fontsize=9)
    axes.set_ylabel("Reverse charge (% of forward charge)", fontsize=8)
    corners = [sweep["corner"] for sweep in sweeps]
    legend(axes, corners, [("model, loop", {}), ("model, fixed delay", {"linestyle": "--"})])
    finish(canvas, path)


def read_passive(folders):
    """(corner, vpk, figures) of each passive run, from folders named CORNER_vpk_X as signoff sim names them."""
    from gelpatch import passive, spice
    runs = []
    for folder in folders:
        corner, marker, vpk = os.path.basename(folder.rstrip("/")).partition("_vpk_")
        try:
            peak = float(vpk)
        except ValueError:
            raise SheetError(f"{folder}: the folder's name is not CORNER_vpk_PEAK") from None
        try:
            runs.append((corner, peak, passive.read_run(folder)))
        except spice.SpiceError as error:
            raise SheetError(str(error)) from None
    return runs


def plots_command(arguments):
    import matplotlib
    matplotlib.use("Agg")
    from gelpatch import model, model_sweep

    rows, _ = read_config(arguments.config)
    for name in ("eff_full", "eff_light"):
        if name not in rows:
            raise SheetError(f"{arguments.config}: no row {name}")
    values = read_values(arguments.values, rows)
    values = {**values, **run_values(Path(arguments.values).parent, rows, corner_names(arguments.config), values)[0]}
    try:
        sweeps = [model_sweep.read_sweep(path) for path in arguments.sweep]
    except model.ModelError as error:
        raise SheetError(str(error)) from None
    passive = read_passive(arguments.passive)
    nominal = model_sweep.NOMINAL_MA
    model_note = "Lines: the Python model (model sweep)."
    note = f"{model_note} Points: transistor runs ({arguments.run or arguments.values})."
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_load(sweeps, values, rows, nominal, note, out / "datasheet_eff_load.png")
    squares = " Squares: the passive bridge's runs." * bool(passive)
    plot_amplitude(sweeps, values, rows, passive, nominal, note + squares, out / "datasheet_eff_amplitude.png")
    plot_reverse(sweeps, nominal, model_note, out / "datasheet_reverse.png")
    print(f"{out}: datasheet_eff_load.png, datasheet_eff_amplitude.png, datasheet_reverse.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--config", default=str(ROOT / "signoff/rectifier.toml"), help="the rows' configuration")
    commands = parser.add_subparsers(dest="command", required=True)
    rows = commands.add_parser("rows", parents=[common], help="rewrite the table between the datasheet's markers")
    rows.add_argument("values", help="spec/values.csv of a sign-off run")
    rows.add_argument("--run", required=True, help="the run's name, as the table should give it")
    rows.add_argument("--doc", required=True, help="the datasheet")
    plots = commands.add_parser("plots", parents=[common], help="draw the model sweep with the transistor points")
    plots.add_argument("--sweep", nargs="+", required=True, help="sweep.json of each corner")
    plots.add_argument("--values", required=True, help="spec/values.csv of a sign-off run")
    plots.add_argument("--run", help="the run's name for the plots' notes (default: the csv's path)")
    plots.add_argument("--passive", nargs="+", required=True, help="run folders of the passive bridge")
    plots.add_argument("--out", required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        (rows_command if arguments.command == "rows" else plots_command)(arguments)
    except SheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
