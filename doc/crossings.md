# Crossings of the block benches

Each of our three corners ties a device corner to one temperature, one pair of rails and one passive corner. The ss corner runs cold with the low rails and high resistors and capacitors, and ff runs hot with the high rails and low ones. The specification's ranges also allow the other pairings, and a block can fail in one of them while every corner passes. We call such a pairing a crossing. Before the corners count as closed, the shortest bench of each block is run once at every crossing below, outside CI.

| Crossing | Devices | Temperature | vdd | vrect | Resistors and capacitors | Made from the deck of |
|---|---|---|---|---|---|---|
| ss_cold_high_rails | ss | 0 C | 1.98 V | 4.8 V | high | ss_cold |
| ff_hot_low_rails | ff | 85 C | 1.62 V | 2.0 V | low | ff_hot |
| ff_passives_high | ff | 85 C | 1.8 V | 3.0 V | high | ff_hot |
| ss_passives_low | ss | 0 C | 1.8 V | 3.0 V | low | ss_cold |
| tt_vrect_1v9 | tt | 27 C | 1.8 V | 1.9 V | typical | tt |
| ss_cold_vrect_1v9 | ss | 0 C | 1.62 V | 1.9 V | high | ss_cold |

The last two hold the rectified output at 1.9 V, below the slow corner's 2.0 V, because the whole circuit at ss_cold can pull vrect down to about 1.96 V while the body diodes conduct (DR-10 in the design review table).

## How the runs are made

`make crossings` runs everything. It first has signoff write the decks at the three corners:

    signoff sim signoff/rectifier.toml bias_startup bias_step ls_turnon --corner tt,ss_cold,ff_hot -j 2 --out build/crossings/signoff
    signoff sim signoff/rectifier.toml cmp_offset --corner tt,ss_cold,ff_hot --at full=1,0 --samples 2 -j 2 --out build/crossings/signoff_mismatch

The second call asks for two samples only so that signoff writes mismatch decks (the `_mm` model sections, with `MC_MM_SWITCH=1`). Then the script runs the crossings and writes its table to `build/crossings/table.md`, with each run's deck and log under `build/crossings/runs`:

    python3 scripts/crossings.py --decks build/crossings/signoff/spec --mismatch-decks build/crossings/signoff_mismatch/spec --out build/crossings/runs --jobs 2

It takes each crossing's deck from the corner in the table above and changes its header alone: the include lines of the device corner and of the resistor and capacitor corner, `.temp`, and every `.param vdd` and `.param vrect` line (signoff repeats both at the end of the deck). Each line must be found exactly where expected, or the script stops before anything runs. For the comparator, sample N gets `.option seed=N` for N from 1 to 40, which is how signoff numbers its mismatch samples, and the offset sigma is the sample standard deviation, as in the `cmp_offset_sigma` row. Every deck runs in ngspice batch mode with the start-up file that signoff wrote (one thread a run, two runs at a time). A run fails on a non-zero exit, on any error or failed measure in its log, on a start-up file that was not read, or on a missing figure, and a failed case stays in the table as failed.

The rebuild was checked once against signoff itself. The script was run with its crossings replaced by the three corners, each made from another corner's deck (tt from ss_cold, ss_cold from ff_hot, ff_hot from tt). Every figure matched what signoff sim printed for that corner. For example, the tt offset sigma over 40 samples came out as 2.153 mV (full) and 2.270 mV (light), the same as `signoff sim signoff/rectifier.toml cmp_offset --corner tt --at full=1,0` with its 40 samples, and ss_cold gave t_on_ns 11.50 and t_settle_ns 186.5 as signoff's own run. Decks with a broken measure, a missing printed figure and an unknown subcircuit were also run once, and each was reported as failed.

## Results

All figures below come from one `make crossings`: 498 ngspice runs in 15 minutes, none failed. It was run again on the comparator with its present strobe path and with its two wire estimates moved to the benches (498 runs in 12.5 minutes, none failed), and every figure in the tables came out the same. Every figure that has a row meets its limit. At the corners themselves the same benches give 0, 0 and 0.58 us of start-up, 150.5, 186.5 and 110.5 ns of settling, and a t_on_ns of 9.03, 11.50 and 7.99 ns (tt, ss_cold and ff_hot, from the first `signoff sim` call above).

Comparator (`cmp_offset`, 40 mismatch samples a case). Only the offset sigma has a row, at most 5 mV.

| Crossing | Range | Offset sigma (mV) | Offset mean (mV) | tcmp_ns, worst sample | icmp_ua, mean | icmp_ua, worst sample | Status |
|---|---|---|---|---|---|---|---|
| ss_cold_high_rails | full | 2.164 | 0.920 | 4.06 | 71.2 | 77.3 | met |
| ss_cold_high_rails | light | 2.275 | 0.891 | 6.10 | 41.9 | 45.7 | met |
| ff_hot_low_rails | full | 2.152 | 0.502 | 3.57 | 79.0 | 83.7 | met |
| ff_hot_low_rails | light | 2.263 | 0.448 | 5.04 | 50.0 | 53.4 | met |
| ff_passives_high | full | 2.201 | 0.521 | 4.22 | 65.2 | 70.4 | met |
| ff_passives_high | light | 2.348 | 0.510 | 6.26 | 38.5 | 41.8 | met |
| ss_passives_low | full | 2.112 | 0.767 | 3.90 | 81.6 | 88.3 | met |
| ss_passives_low | light | 2.204 | 0.674 | 5.56 | 48.4 | 52.7 | met |
| tt_vrect_1v9 | full | 2.157 | 0.466 | 4.32 | 52.0 | 56.0 | met |
| tt_vrect_1v9 | light | 2.284 | 0.385 | 6.59 | 32.6 | 35.1 | met |
| ss_cold_vrect_1v9 | full | 2.167 | 0.570 | 5.24 | 40.9 | 44.5 | met |
| ss_cold_vrect_1v9 | light | 2.305 | 0.463 | 8.42 | 25.2 | 27.5 | met |

Bias (`bias_startup`, at most 2 us, and `bias_step`, at most 1000 ns) and switch (`ls_turnon`, dip_gate_v from -0.1 to 0.5 V, t_on_ns without a row):

| Crossing | t_start_us | t_settle_ns | dip_gate_v | t_on_ns | Status |
|---|---|---|---|---|---|
| ss_cold_high_rails | 0.600 | 244.5 | 1.7e-9 | 9.41 | met |
| ff_hot_low_rails | 0 | 138.5 | 3.0e-9 | 9.40 | met |
| ff_passives_high | 0 | 164.5 | 3.1e-9 | 10.69 | met |
| ss_passives_low | 0 | 131.5 | 1.5e-10 | 8.02 | met |
| tt_vrect_1v9 | 0 | 172.5 | 1.7e-10 | 10.49 | met |
| ss_cold_vrect_1v9 | 0 | 194.5 | 1.6e-10 | 11.88 | met |

Every block kept working. The bias current at the end of the start-up bench stays between 8.0 uA (ss_cold_vrect_1v9) and 14.2 uA (ff_hot_low_rails), and the switch gate settles at vrect in each crossing.

A few readings need care:

- The start-up figure counts from the moment the 10 us ramp passes 2.0 V. At vrect 1.9 V the ramp never gets there, so the bench compares against the 10.5 us where it would have, and the 0 it prints only says that the current reached 90% of its final value first (at 8.16 us on tt_vrect_1v9 and 8.25 us on ss_cold_vrect_1v9). Start-up below 2.0 V has no row.
- The slowest turn-on is 11.88 ns at ss_cold_vrect_1v9, against 11.50 ns at ss_cold. The design review budgets the turn-on path at 12 ns at ss_cold (DR-7), so only 0.12 ns is left there. Note that t_on_ns starts at the comparator output, so the comparator's own delay (up to 5.24 ns in the full range at this crossing) comes on top of it, and `ls_turnon` runs in the full range alone.
- The comparator's worst delay, 8.42 ns, is also at ss_cold_vrect_1v9, in the light range.

Delay line (`dline`). Reach needs code 8 at most 36 ns and code 119 at least 74 ns, and every code step must be
positive and at most one fine step (the project's own rows). The line runs from vdd18 alone, so the two vrect
crossings repeat the tt and ss_cold corners. These came from the same two steps run for `dline` alone (`signoff
sim signoff/rectifier.toml dline --corner tt,ss_cold,ff_hot` into `build/crossings/signoff_dline`, then
`scripts/crossings.py --benches dline`), 6 runs in 19 minutes, none failed.

| Crossing | fine_step_ns | step_min_ns | step_max_ns | reach_lo_ns | reach_hi_ns | dskew_ns | T edges, td runts | Status |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high_rails | 0.440 | 0.035 | 0.504 | 28.03 | 75.57 | 0.54 | 2, 0 | step_max missed |
| ff_hot_low_rails | 0.522 | -0.062 | 0.572 | 32.46 | 86.84 | 0.49 | 2, 0 | both steps missed |
| ff_passives_high | 0.504 | 0.062 | 0.563 | 30.16 | 83.03 | 0.34 | 2, 0 | step_max missed |
| ss_passives_low | 0.473 | -0.053 | 0.528 | 30.44 | 80.03 | 0.86 | 2, 0 | both steps missed |
| tt_vrect_1v9 | 0.491 | -0.111 | 0.530 | 30.53 | 81.73 | 0.57 | 2, 0 | both steps missed |
| ss_cold_vrect_1v9 | 0.486 | 0.176 | 0.632 | 33.91 | 86.52 | 1.15 | 2, 0 | step_max missed |

Reach, T edges and runts hold at every crossing. The coarse-boundary steps miss here as they do at the corners,
where they stand in the pending list, and the worst figures are those of the corners themselves (-0.11 ns at tt,
0.63 ns at ss_cold). The fine step spans 0.44 ns (ss_cold_high_rails, where vdd18 is high) to 0.52 ns
(ff_hot_low_rails).

## What was not run

- The comparator and the bias ran as schematics with estimated wire loads. Since then the whole-circuit and block
  benches simulate their extracted layouts, and the crossings were not repeated on those.
- The whole-circuit benches `tran_full` and `tran_light` are left out, because a single run takes several CPU minutes and a crossing set at three amplitudes in both benches would take 36 of them. So the efficiency, reverse charge and lock rows have not been seen at any crossing, and the whole circuit at vrect near 1.9 V still rests on `tran_full` at ss_cold (DR-10).
- Other pairings, such as ss devices hot or ff devices cold, were not run.
