#!/usr/bin/env python3
"""Block benches at the crossings of the corners, rebuilt from the decks that signoff sim writes."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path


@dataclasses.dataclass(frozen=True)
class Crossing:
    base: str
    process: str
    temp: float
    vdd: float
    vrect: float
    passives: str

    def __str__(self):
        passives = "typical" if self.passives == "typical" else f"res {self.passives}, cap {self.passives}"
        return f"{self.process}, {self.vdd} V, {self.temp:g} C, vrect {self.vrect} V, {passives}"


CROSSINGS = {
    "ss_cold_high_rails": Crossing("ss_cold", "ss", 0, 1.98, 4.8, "high"),
    "ff_hot_low_rails": Crossing("ff_hot", "ff", 85, 1.62, 2.0, "low"),
    "ff_passives_high": Crossing("ff_hot", "ff", 85, 1.8, 3.0, "high"),
    "ss_passives_low": Crossing("ss_cold", "ss", 0, 1.8, 3.0, "low"),
    "tt_vrect_1v9": Crossing("tt", "tt", 27, 1.8, 1.9, "typical"),
    "ss_cold_vrect_1v9": Crossing("ss_cold", "ss", 0, 1.62, 1.9, "high"),
}

# figures read from each bench, with the statistics taken over mismatch samples
FIGURES = {
    "cmp_offset": {"offset_mv": ["sigma", "mean"], "tcmp_ns": ["max"], "icmp_ua": ["mean", "max"]},
    "bias_startup": {"t_start_us": ["value"]},
    "bias_step": {"t_settle_ns": ["value"]},
    "ls_turnon": {"dip_gate_v": ["value"], "t_on_ns": ["value"]},
    "dline": {name: ["value"] for name in ("fine_step_ns", "step_min_ns", "step_max_ns", "reach_lo_ns", "reach_hi_ns",
                                           "dskew_ns", "tedges", "td_runts")},
}
RANGES = {"cmp_offset": ["1.0", "0.0"]}

# benches whose figures come from a script that reads the run's record, as signoff's post step does
POST = {"dline": [sys.executable, "-m", "gelpatch.dline"]}

ERROR = re.compile(r"^[ \t]*(error|fatal)\b|error:|failed|timestep too small|aborted|no such vector|undefined parameter|"
                   r"unable to open|warning from checkvalid|(upper|lower) limit|ic on non-existent node", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class RunFailed(Exception):
    pass


def passive_files(corner):
    if corner == "typical":
        return "nom", "res_typical__cap_typical"
    return corner, f"res_{corner}__cap_{corner}"


def retarget(deck, crossing, name, seed):
    """The deck with its models, temperature and rails moved to the crossing. Every line that names one must be found."""
    parameters, rescap = passive_files(crossing.passives)
    if not deck.startswith("* "):
        raise RunFailed(f"{name}: the deck has no title line")
    deck = f"* {name}: {crossing}\n" + deck.split("\n", 1)[1]
    rules = [
        (r"(continuous/parameters_fet_)\w+(\.spice)$", rf"\g<1>{crossing.process}\2", 1),
        (r"(continuous/parameters_res_)\w+(\.spice)$", rf"\g<1>{parameters}\2", 1),
        (r"(continuous/parameters_cap_)\w+(\.spice)$", rf"\g<1>{parameters}\2", 1),
        (r"(corners/)\w+(\.spice)$", rf"\g<1>{crossing.process}\2", 1),
        (r"(corners/)\w+(/specialized_cells\.spice)$", rf"\g<1>{crossing.process}\2", 1),
        (r"(rescap/)res_\w+?__cap_[a-z]+(\.spice)$", rf"\g<1>{rescap}\2", 1),
        (r"(rescap/)res_\w+?__cap_[a-z]+(__lin\.spice)$", rf"\g<1>{rescap}\2", 1),
        (r"^\.temp .*$", f".temp {crossing.temp}", 1),
        (r"^\.param vdd=.*$", f".param vdd={crossing.vdd}", None),
        (r"^\.param vrect=.*$", f".param vrect={crossing.vrect}", None),
        (r"^\.option seed=\d+", f".option seed={seed or 1}", 1),
    ]
    for pattern, replacement, expected in rules:
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        if count == 0 or expected and count != expected:
            raise RunFailed(f"{name}: the deck has {count} lines matching {pattern}")
    if seed and not re.search(r"^\.param MC_MM_SWITCH=1$", deck, re.M):
        raise RunFailed(f"{name}: a mismatch sample needs a deck that signoff wrote with mismatch")
    return deck


def base_deck(decks, bench, corner, full):
    folder = decks / bench / (f"{corner}_full_{full}_sample_1" if full else corner)
    deck, init = folder / "run.sp", decks.parent / "spice" / ".spiceinit"
    for path in (deck, folder / "cells.spice", init):
        if not path.is_file():
            raise RunFailed(f"missing {path}; run signoff sim for {bench} at {corner} first")
    if "set num_threads=1" not in init.read_text():
        raise RunFailed(f"{init} does not set num_threads=1")
    return folder


def simulate(folder, deck, cells, init, figures, post=None):
    """Run one deck with one thread and return its figures. A crash, an error line or a missing figure raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    shutil.copyfile(cells, folder / "cells.spice")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise RunFailed(f"{folder}: ngspice exit code {done.returncode}")
    if "No compatibility mode selected" in text:
        raise RunFailed(f"{folder}: ngspice did not read {init}/.spiceinit")
    if errors := [line.strip() for line in text.splitlines() if ERROR.search(line)]:
        raise RunFailed(f"{folder}: {errors[0]}")
    if post:
        done = subprocess.run(post, env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RunFailed(f"{folder}: {' '.join(post[1:])} exit code {done.returncode}")
        text = done.stdout
    values = {name.lower(): value for name, value in VALUE.findall(text)}
    result = {}
    for name in figures:
        try:
            result[name] = float(values[name])
        except (KeyError, ValueError):
            raise RunFailed(f"{folder}: no number for {name}") from None
        if not math.isfinite(result[name]):
            raise RunFailed(f"{folder}: {name} is {result[name]}")
    return result


def rows(config):
    """{figure: (min, max, statistic)} of the specification's rows and the project's own."""
    found, files = {}, [Path(config)]
    while files:
        table = tomllib.loads(files.pop().read_text())
        files += [Path(table["include"])] if "include" in table else []
        for row in table.get("spec", []):
            found[row["figure"]] = (row.get("min"), row.get("max"), row.get("statistic", "value"))
    return found


def judge(value, row, statistic):
    if row is None or row[2] != statistic:
        return "", "no row"
    low, high, _ = row
    if low is not None and high is not None:
        limit = f"{low:g} to {high:g}"
    else:
        limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
    if high is not None and value > high:
        return limit, f"missed by {value - high:.3g}"
    if low is not None and value < low:
        return limit, f"missed by {low - value:.3g}"
    return limit, "met"


def summarise(samples, statistic):
    if statistic == "sigma":
        return statistics.stdev(samples)
    return {"mean": statistics.fmean, "max": max, "value": lambda found: found[0]}[statistic](samples)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--decks", type=Path, required=True, help="spec folder of a signoff sim run of the single-run benches")
    parser.add_argument("--mismatch-decks", type=Path, required=True, help="spec folder of a signoff sim run of cmp_offset with samples")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--config", default="signoff/rectifier.toml")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--benches", nargs="*", default=list(FIGURES), choices=list(FIGURES))
    arguments = parser.parse_args()
    if arguments.samples < 2:
        parser.error("a sigma needs at least 2 samples")

    # one job a run, every deck checked before anything runs
    jobs = []
    for bench in arguments.benches:
        figures = FIGURES[bench]
        decks = arguments.mismatch_decks if bench in RANGES else arguments.decks
        for name in arguments.only:
            crossing = CROSSINGS[name]
            for full in RANGES.get(bench, [None]):
                base = base_deck(decks, bench, crossing.base, full)
                case = (bench, name, full)
                for seed in range(1, arguments.samples + 1) if full else [None]:
                    deck = retarget((base / "run.sp").read_text(), crossing, name, seed)
                    folder = arguments.out / bench / (f"{name}_full_{full}" if full else name) / (f"sample_{seed}" if seed else "")
                    jobs.append((case, folder, deck, base / "cells.spice", decks.parent / "spice", figures,
                                 POST.get(bench)))

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        running = {pool.submit(simulate, *job[1:]): job[0] for job in jobs}
        for future in concurrent.futures.as_completed(running):
            try:
                results.setdefault(running[future], []).append(future.result())
            except RunFailed as error:
                failures.append((running[future], str(error)))

    # the table, with every case that failed to run listed as such
    limits = rows(arguments.config)
    print("| Bench | Range | Crossing | Figure | Statistic | Value | Limit | Status |")
    print("|---|---|---|---|---|---|---|---|")
    broken = {case for case, _ in failures}
    misses = 0
    for case in dict.fromkeys(job[0] for job in jobs):
        bench, name, full = case
        where = f"| {bench} | {'' if full is None else ('full' if full == '1.0' else 'light')} | {name} |"
        if case in broken:
            print(f"{where} all | | run failed | | failed |")
            continue
        for figure, wanted in FIGURES[bench].items():
            samples = [result[figure] for result in results[case]]
            for statistic in wanted:
                value = summarise(samples, statistic)
                limit, status = judge(value, limits.get(f"{bench}.{figure}"), statistic)
                misses += status.startswith("missed")
                label = f"{statistic} of {len(samples)}" if full else statistic
                print(f"{where} {figure} | {label} | {value:.4g} | {limit} | {status} |")
    print(f"\n{len(jobs)} runs, {len(failures)} failed, {misses} figures missed their limit")
    for _, message in sorted(failures, key=lambda failure: failure[1]):
        print(f"failed: {message}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunFailed as error:
        sys.exit(f"crossings: {error}")
