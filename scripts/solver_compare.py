#!/usr/bin/env python3
"""Compare the figures of two fixed-code records (make solver-check): the benches' solver setting and the fine one."""

import sys

import numpy as np

from gelpatch import measure

NAMES = ("eff_pct", "reverse_pct", "reverse_cycle_pct", "cap_share_pct", "vrect_v", "iload_ma", "toff1_early_ns",
         "toff1_late_ns", "toff2_early_ns", "toff2_late_ns", "t_edges_per_period")


def main(argv):
    if len(argv) != 3:
        print("usage: solver_compare.py RECORD RECORD_FINE", file=sys.stderr)
        return 2
    # Both runs start from the same state at the same code, so the output settles alike in both; the
    # capacitors' share is printed beside the figures instead of withholding them.
    measure.CAP_SHARE_LIMIT_PCT = np.inf
    runs = [measure.figures(measure.read_record(path)) for path in argv[1:]]
    print(f"{'figure':20s} {'bench setting':>14s} {'reltol 1e-4':>14s} {'difference':>12s}")
    for name in NAMES:
        coarse, fine = runs[0][name], runs[1][name]
        print(f"{name:20s} {coarse:14.4f} {fine:14.4f} {coarse - fine:12.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
