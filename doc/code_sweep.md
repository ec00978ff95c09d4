# Forced-code sweep

The delay-locked loop relies on one property of the sign sampler. A turn-off after the current zero must never be sampled as early, because the code would then move the wrong way and the lock point would drift late. This sweep checks that property at transistor level. The testbench `code_sweep` drives `rectifier_core`, which is the rectifier without its code logic, and forces the delay code through a staircase from 1 kOhm sources with edges of about 2 ns. It first finds its operating point for 30 periods on 22 nF at the middle code, then restarts from reset with the 1 uF precharged. Each code is held for six periods, and we judge the last four, because a code that changes while an edge is in the line spoils the turn-off after it.

For every turn-off we take the time at which the switch gate falls through half of vdrv, minus the zero of the coil current that ends that conduction pulse. The sign is what the sampler reads, which is below_k at the rising edge of strobe_k (early means the drain is still below the threshold). D is the measured delay from an edge of T to the same edge of td. Pulse peak is the largest coil current while the gate is high, which tells full conduction pulses from the short ones that follow a disturbed half period. Reverse charge is the negative charge through the vrect pin over the positive charge. Efficiency is the net energy into the output over the energy into the AC terminals and the 1.8 V rail. Both are taken over the four judged periods with an output that has not settled to each code, so they compare codes with each other and do not stand in for the specification's rows. Where the switches hardly conduct, the control and drive currents outweigh the output and the efficiency goes negative.

The rule is that the sampled sign flips from early to late between 3 ns and 0 ns before the current zero. A turn-off after the zero must read late, and one more than 3 ns before it must read early. Every turn-off is judged on its own, and the table gives the range over the four periods of each code.

## Results

### code_sweep, tt, 3 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 54.9 | -14.1 to -13.4 | early | -16.6 to -13.6 | early | 15 to 20 | 20.87 | 77.9 |
| 64 | 56.4 | -12.6 to -12.3 | early | -12.4 to -12.1 | early | 19 | 17.33 | 81.1 |
| 68 | 58.4 | -12.3 to -2.7 | 3/4 early | -14.4 to -12.5 | early | 4 to 22 | 6.73 | 80.6 |
| 72 | 60.4 | -13.3 to -2.7 | 2/3 early | -13.0 to -2.6 | 3/4 early | 4 to 20 | 14.64 | 77.4 |
| 76 | 63.9 | -11.5 to +0.5 | early | -11.2 to +1.2 | early | 3 to 21 | 10.60 | 77.7 |
| 80 | 65.0 | -8.2 to -3.0 | 3/4 early | -10.2 to +2.0 | early | 2 to 22 | 5.96 | 85.5 |
| 84 | 67.8 | -1.4 to -1.0 | 1/4 early | -0.9 to -0.6 | 1/4 early | 24 | 0.36 | 89.2 |
| 88 | 70.2 | -3.7 to -3.4 | early | -5.4 to -2.4 | 2/4 early | 4 to 18 | 5.58 | 80.5 |
| 92 | 72.9 | +5.1 to +7.6 | late | +5.0 to +7.6 | late | 18 to 22 | 5.15 | 88.7 |
| 96 | 74.4 | +7.2 to +7.4 | late | +7.1 to +7.4 | late | 20 to 21 | 5.87 | 88.5 |
| 100 | 77.1 | +7.2 to +7.3 | late | +7.2 to +7.5 | late | 20 to 21 | 5.92 | 88.4 |
| 104 | 79.4 | +7.2 to +7.6 | late | +7.2 to +7.5 | late | 20 | 6.37 | 87.8 |
| 108 | 81.7 | +7.4 to +7.6 | late | +7.4 to +7.6 | late | 19 to 20 | 6.83 | 87.2 |

For switch 1, the latest turn-off that reads early is at +0.5 ns and the earliest that reads late is at -3.3 ns.
For switch 2, the latest turn-off that reads early is at +2.0 ns and the earliest that reads late is at -2.6 ns.

The rule fails, because 3 late turn-offs read early (code 76 switch 1 at +0.5 ns on a 3 mA pulse, code 76 switch 2 at +1.2 ns on a 3 mA pulse, code 80 switch 2 at +2.0 ns on a 3 mA pulse).
On the early side, 1 turn-off more than 3 ns before the zero read late (code 80 switch 1 at -3.3 ns on a 2 mA pulse).
7 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 84).

### code_sweep, tt, 5 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 54.9 | -14.8 to -2.9 | 2/3 early | -18.3 to -12.4 | early | 8 to 35 | 7.97 | 83.0 |
| 64 | 56.1 | -12.7 to -12.5 | early | -13.3 to -12.2 | early | 28 to 29 | 24.80 | 84.7 |
| 68 | 58.5 | -10.4 to -10.1 | early | -10.3 to -10.0 | early | 29 to 30 | 17.53 | 87.8 |
| 72 | 61.4 | -12.0 to -8.9 | early | -11.4 to -2.9 | 2/3 early | 6 to 34 | 6.56 | 85.8 |
| 76 | 63.4 | -9.3 to -2.3 | 2/3 early | -8.8 to -2.5 | 3/4 early | 5 to 34 | 9.18 | 86.1 |
| 80 | 64.7 | -8.0 to +0.1 | early | -7.9 to -0.3 | early | 4 to 34 | 6.87 | 85.2 |
| 84 | 67.1 | -4.8 to -1.5 | early | -4.9 to -0.3 | 1/2 early | 5 to 34 | 4.92 | 88.4 |
| 88 | 70.3 | +0.9 to +2.2 | late | +1.4 to +2.8 | late | 31 to 34 | 1.72 | 92.9 |
| 92 | 73.1 | +5.7 to +6.5 | late | +6.0 to +6.6 | late | 27 to 30 | 5.57 | 93.0 |
| 96 | 74.4 | +6.7 to +7.1 | late | +6.8 to +7.1 | late | 26 to 28 | 6.91 | 92.8 |
| 100 | 77.1 | +6.7 to +7.1 | late | +6.8 to +7.1 | late | 26 to 27 | 6.91 | 92.7 |
| 104 | 79.5 | +6.7 to +7.1 | late | +6.8 to +6.9 | late | 25 to 27 | 7.14 | 92.2 |
| 108 | 81.8 | +6.8 to +7.1 | late | +6.9 to +7.2 | late | 24 to 25 | 7.94 | 91.5 |

For switch 1, the latest turn-off that reads early is at +0.1 ns and the earliest that reads late is at -2.9 ns.
For switch 2, the latest turn-off that reads early is at -0.3 ns and the earliest that reads late is at -2.9 ns.

The rule fails, because 1 late turn-off read early (code 80 switch 1 at +0.1 ns on a 4 mA pulse).

### code_sweep, tt, 5 V peak, light range, 1 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 44 | 45.8 | none | none | none | none | none | 69.54 | -360.5 |
| 49 | 47.7 | none | none | none | none | none | 74.69 | -454.8 |
| 54 | 50.7 | none | none | none | none | none | 77.02 | -504.0 |
| 59 | 55.0 | -9.9 to -9.1 | early | -11.4 to -10.9 | early | 1 | 25.48 | -62.2 |
| 64 | 56.1 | -10.2 to -9.9 | early | -9.8 to -9.4 | early | 3 | 10.82 | 48.1 |
| 69 | 59.2 | -7.5 to -7.0 | early | -7.1 to -6.6 | early | 4 | 27.82 | 45.0 |
| 74 | 62.3 | -4.8 to -4.3 | early | -4.7 to -4.3 | early | 5 | 6.46 | 79.0 |
| 79 | 66.2 | -2.6 to +16.6 | early | -4.5 to -1.7 | 3/4 early | 3 to 7 | 24.66 | 79.0 |
| 84 | 67.7 | -9.3 to -1.2 | 2/3 early | -4.0 to +1.3 | late | 4 to 14 | 38.81 | 69.3 |
| 89 | 70.8 | -2.6 to +3.8 | late | -7.4 to +3.5 | 2/4 early | 4 to 7 | 27.80 | 67.8 |
| 94 | 74.2 | -3.1 to +25.6 | 1/3 early | -12.7 to -3.3 | late | 1 to 45 | 92.75 | 4.5 |
| 99 | 76.3 | -8.7 to -5.5 | 1/2 early | -16.1 to -3.4 | late | 6 to 58 | 67.50 | 54.2 |
| 104 | 79.3 | -8.6 to +23.1 | 1/2 early | -16.8 to -3.3 | late | 5 to 63 | 60.48 | 58.9 |

For switch 1, the latest turn-off that reads early is at +23.1 ns and the earliest that reads late is at -8.7 ns.
For switch 2, the latest turn-off that reads early is at -1.7 ns and the earliest that reads late is at -16.8 ns.

No switch turned on at codes 44, 49, 54.
The rule fails, because 2 late turn-offs read early (code 79 switch 1 at +16.6 ns on a 7 mA pulse, code 104 switch 1 at +23.1 ns on a 10 mA pulse).
On the early side, 15 turn-offs more than 3 ns before the zero read late (code 79 switch 2 at -4.5 ns on a 3 mA pulse, code 84 switch 1 at -4.2 ns on a 14 mA pulse, code 84 switch 2 at -4.0 ns on a 4 mA pulse, code 94 switch 1 at -3.1 ns on a 5 mA pulse, code 94 switch 2 at -12.7 ns on a 45 mA pulse, code 94 switch 2 at -3.3 ns on a 1 mA pulse, code 94 switch 2 at -4.0 ns on a 8 mA pulse, code 99 switch 1 at -8.7 ns on a 22 mA pulse, code 99 switch 2 at -16.1 ns on a 58 mA pulse, code 99 switch 2 at -3.4 ns on a 13 mA pulse, code 99 switch 2 at -3.7 ns on a 6 mA pulse, code 104 switch 1 at -8.6 ns on a 22 mA pulse, code 104 switch 2 at -16.8 ns on a 63 mA pulse, code 104 switch 2 at -3.3 ns on a 13 mA pulse, code 104 switch 2 at -3.8 ns on a 5 mA pulse).
3 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (codes 79, 84).

## Not run

Only the typical corner was run. The ss_cold and ff_hot corners, the 3 V light-range case and comparator offsets at plus and minus three sigma were not run in this sweep.

This page is written by `make code-sweep` (gelpatch/records.py) from the runs named in its tables.
