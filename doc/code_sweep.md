# Forced-code sweep

The delay-locked loop relies on one property of the sign sampler. A turn-off after the current zero must never be sampled as early, because the code would then move the wrong way and the lock point would drift late. This sweep checks that property at transistor level. The testbench `code_sweep` drives `rectifier_core`, which is the rectifier without its code logic, and forces the delay code through a staircase from 1 kOhm sources with edges of about 2 ns. It first finds its operating point for 30 periods on 22 nF at the middle code, then restarts from reset with the 1 uF precharged. Each code is held for six periods, and we judge the last four, because a code that changes while an edge is in the line spoils the turn-off after it.

For every turn-off we take the time at which the switch gate falls through half of vdrv, minus the zero of the coil current that ends that conduction pulse. The sign is what the sampler reads, which is below_k at the rising edge of strobe_k (early means the drain is still below the threshold). D is the measured delay from an edge of T to the same edge of td. Pulse peak is the largest coil current while the gate is high, which tells full conduction pulses from the short ones that follow a disturbed half period. Reverse charge is the negative charge through the vrect pin over the positive charge. Efficiency is the net energy into the output over the energy into the AC terminals and the 1.8 V rail. Both are taken over the four judged periods with an output that has not settled to each code, so they compare codes with each other and do not stand in for the specification's rows. Where the switches hardly conduct, the control and drive currents outweigh the output and the efficiency goes negative. Every block is simulated from its schematic here (records/records.toml), not from the extracted comparator and bias that the sign-off benches use.

The rule is that the sampled sign flips from early to late between 3 ns and 0 ns before the current zero. A turn-off after the zero must read late, and one more than 3 ns before it must read early. Every turn-off is judged on its own, and the table gives the range over the four periods of each code.

## Results

### code_sweep, tt, 3 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 58.5 | -9.2 to +8.5 | 2/4 early | -7.1 to +8.7 | 1/4 early | 15 to 23 | 3.48 | 87.2 |
| 64 | 57.0 | -12.1 to -9.7 | early | -13.0 to -9.9 | early | 15 to 20 | 0.70 | 84.5 |
| 68 | 59.0 | -8.4 to -8.1 | early | -8.5 to -7.8 | early | 20 | 0.42 | 86.8 |
| 72 | 61.3 | -6.4 to -6.3 | early | -6.4 | early | 20 | 0.40 | 87.7 |
| 76 | 63.2 | -4.6 to -4.4 | early | -4.6 | early | 20 to 21 | 0.40 | 88.3 |
| 80 | 64.6 | -3.1 to -3.0 | early | -3.1 to -3.0 | early | 20 | 0.39 | 88.7 |
| 84 | 66.6 | -1.3 to -1.2 | late | -1.2 to -1.1 | late | 20 | 0.40 | 88.9 |
| 88 | 68.5 | +0.3 | late | +0.3 | late | 21 | 0.42 | 88.9 |
| 92 | 70.4 | +3.8 to +5.6 | late | +4.0 to +5.6 | late | 20 to 21 | 3.48 | 88.0 |
| 96 | 71.6 | +4.4 to +8.5 | late | +3.2 to +8.4 | late | 18 to 23 | 5.64 | 86.6 |
| 100 | 73.5 | +7.2 to +8.6 | late | +7.2 to +8.4 | late | 18 to 20 | 7.85 | 85.8 |
| 104 | 75.3 | +7.8 to +8.6 | late | +8.3 to +8.4 | late | 18 to 19 | 8.82 | 85.3 |
| 108 | 77.2 | +8.5 to +8.6 | late | +8.4 | late | 18 | 8.99 | 85.3 |

For switch 1, the latest turn-off that reads early is at -3.0 ns and the earliest that reads late is at -1.3 ns.
For switch 2, the latest turn-off that reads early is at -3.0 ns and the earliest that reads late is at -1.9 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
1 sample was taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 60).

### code_sweep, tt, 5 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 53.9 | -11.4 to -4.5 | early | -9.9 to -4.9 | early | 21 to 26 | 0.86 | 91.4 |
| 64 | 57.3 | -11.9 to -10.5 | early | -12.7 to -10.7 | early | 21 | 1.18 | 88.3 |
| 68 | 59.3 | -8.9 to -8.8 | early | -9.0 to -8.6 | early | 21 | 1.14 | 89.4 |
| 72 | 61.3 | -7.1 to -7.0 | early | -7.4 to -7.0 | early | 25 to 26 | 0.74 | 91.7 |
| 76 | 63.4 | -5.4 to -5.1 | early | -5.4 to -5.3 | early | 26 | 0.69 | 92.3 |
| 80 | 64.7 | -3.8 | early | -3.9 | early | 26 | 0.66 | 92.7 |
| 84 | 66.4 | -2.0 to -1.9 | early | -2.0 to -1.8 | early | 26 | 0.64 | 93.0 |
| 88 | 68.6 | -0.4 to -0.3 | late | -0.3 to -0.1 | late | 26 to 27 | 0.60 | 93.1 |
| 92 | 70.5 | +2.7 to +3.7 | late | +3.5 to +5.1 | late | 23 to 26 | 6.60 | 91.7 |
| 96 | 71.8 | +4.2 to +7.9 | late | +5.8 to +8.3 | late | 18 to 24 | 14.96 | 89.5 |
| 100 | 74.9 | -2.8 to +8.6 | 1/4 early | +2.4 to +8.2 | late | 14 to 23 | 12.59 | 88.8 |
| 104 | 77.8 | -1.5 to +8.4 | 1/4 early | -27.6 to +8.5 | 1/4 early | 1 to 24 | 14.20 | 86.7 |
| 108 | 79.0 | +1.9 to +8.6 | late | +8.0 to +8.2 | late | 14 to 22 | 18.66 | 86.7 |

For switch 1, the latest turn-off that reads early is at -1.5 ns and the earliest that reads late is at -0.4 ns.
For switch 2, the latest turn-off that reads early is at -1.8 ns and the earliest that reads late is at -0.3 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
6 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 84).

### code_sweep, tt, 5 V peak, light range, 1 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 44 | 49.6 | none | none | none | none | none | 59.37 | -184.6 |
| 49 | 50.3 | none | none | none | none | none | 59.29 | -182.5 |
| 54 | 52.8 | none | none | none | none | none | 59.09 | -179.7 |
| 59 | 51.0 | none | none | none | none | none | 58.87 | -176.7 |
| 64 | 57.4 | -7.3 to -7.2 | early | -7.3 to -7.2 | early | 1 | 23.85 | -24.8 |
| 69 | 60.0 | -5.4 to -5.3 | early | -5.5 to -5.3 | early | 2 | 15.22 | 38.8 |
| 74 | 62.4 | -3.4 to -3.2 | early | -3.4 to -3.2 | early | 2 | 15.08 | 47.5 |
| 79 | 64.8 | -1.4 to -1.3 | early | -1.5 to -1.4 | early | 2 | 15.63 | 42.6 |
| 84 | 66.7 | +0.1 | late | +0.0 to +0.3 | late | 2 | 15.14 | 39.7 |
| 89 | 69.7 | +4.0 to +6.3 | late | +2.7 to +6.1 | late | 5 to 9 | 18.76 | 83.7 |
| 94 | 70.6 | +6.1 to +9.5 | late | +6.9 to +9.7 | late | 9 to 14 | 41.90 | 72.5 |
| 99 | 73.2 | -4.9 to +9.2 | late | -4.6 to +9.8 | late | 12 to 16 | 71.55 | 37.6 |
| 104 | 75.4 | -4.8 | late | -4.7 | late | 15 | 83.71 | 2.8 |

For switch 1, the latest turn-off that reads early is at -1.3 ns and the earliest that reads late is at -4.9 ns.
For switch 2, the latest turn-off that reads early is at -1.4 ns and the earliest that reads late is at -4.7 ns.

No switch turned on at codes 44, 49, 54, 59.
On the early side, 11 turn-offs more than 3 ns before the zero read late (code 99 switch 1 at -4.8 ns on a 15 mA pulse, code 99 switch 1 at -4.9 ns on a 16 mA pulse, code 99 switch 2 at -4.6 ns on a 15 mA pulse, code 99 switch 2 at -4.6 ns on a 15 mA pulse, code 104 switch 1 at -4.8 ns on a 15 mA pulse, code 104 switch 1 at -4.8 ns on a 15 mA pulse, code 104 switch 1 at -4.8 ns on a 15 mA pulse, code 104 switch 2 at -4.7 ns on a 15 mA pulse, code 104 switch 2 at -4.7 ns on a 15 mA pulse, code 104 switch 2 at -4.7 ns on a 15 mA pulse, code 104 switch 2 at -4.7 ns on a 15 mA pulse).
2 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 84).

### code_sweep, ss_cold, 3 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 66.4 | -6.4 to +10.6 | 2/4 early | -5.8 to +10.3 | 2/4 early | 18 to 27 | 4.85 | 85.2 |
| 64 | 61.8 | -5.1 to -4.0 | early | -6.6 to -3.7 | early | 20 | 0.41 | 88.3 |
| 68 | 63.5 | -2.6 to -2.4 | 1/4 early | -2.3 to -2.2 | late | 20 | 0.41 | 88.8 |
| 72 | 65.5 | -1.1 to -1.0 | late | -0.6 to -0.4 | late | 20 | 0.37 | 88.9 |
| 76 | 67.5 | +1.0 | late | +1.3 to +1.5 | late | 19 to 20 | 0.71 | 88.8 |
| 80 | 69.2 | +4.7 to +6.2 | late | +4.7 to +6.5 | late | 20 to 21 | 4.39 | 87.1 |
| 84 | 70.9 | +4.6 to +8.7 | late | +5.5 to +10.0 | late | 17 to 22 | 6.84 | 85.7 |
| 88 | 72.7 | +7.7 to +10.3 | late | +7.3 to +10.4 | late | 18 to 21 | 9.80 | 83.8 |
| 92 | 74.5 | +10.2 to +10.8 | late | +10.3 to +10.4 | late | 19 to 21 | 12.75 | 82.1 |
| 96 | 76.2 | +10.6 to +10.7 | late | +10.3 to +10.4 | late | 19 to 21 | 13.08 | 81.9 |
| 100 | 78.0 | +10.6 to +10.7 | late | +10.3 to +10.4 | late | 19 to 21 | 13.10 | 81.9 |
| 104 | 79.7 | +10.7 to +10.7 | late | +10.3 to +10.4 | late | 19 to 21 | 13.11 | 81.9 |
| 108 | 81.5 | +10.6 to +10.7 | late | +10.3 to +10.4 | late | 19 to 21 | 13.01 | 82.0 |

For switch 1, the latest turn-off that reads early is at -2.4 ns and the earliest that reads late is at -2.6 ns.
For switch 2, the latest turn-off that reads early is at -3.7 ns and the earliest that reads late is at -2.3 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
5 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 68).

### code_sweep, ss_cold, 5 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 61.7 | -7.5 to +9.4 | 2/5 early | -6.4 to +9.5 | 2/4 early | 20 to 29 | 6.54 | 90.6 |
| 64 | 61.8 | -6.1 to -5.4 | early | -7.1 to -5.1 | early | 29 to 30 | 0.53 | 92.3 |
| 68 | 63.6 | -3.9 to -3.7 | early | -3.6 to -3.4 | early | 30 | 0.51 | 92.8 |
| 72 | 65.6 | -1.9 to -1.7 | late | -1.5 to -1.4 | late | 30 | 0.52 | 93.0 |
| 76 | 67.4 | -0.5 | late | -0.1 to +0.0 | late | 30 | 0.49 | 93.1 |
| 80 | 69.3 | +3.1 to +3.5 | late | +3.4 to +4.1 | late | 28 to 30 | 3.66 | 92.7 |
| 84 | 70.9 | +4.1 to +8.4 | late | +3.5 to +9.0 | late | 22 to 28 | 7.15 | 91.3 |
| 88 | 72.7 | +3.1 to +9.3 | late | +5.7 to +9.5 | late | 22 to 28 | 10.20 | 90.1 |
| 92 | 74.6 | +4.1 to +9.9 | late | +6.0 to +9.6 | late | 22 to 28 | 13.84 | 89.2 |
| 96 | 76.3 | +9.6 to +9.8 | late | +8.3 to +9.5 | late | 24 to 28 | 15.41 | 88.4 |
| 100 | 77.6 | +9.2 to +9.6 | late | +9.5 to +9.5 | late | 23 to 27 | 17.45 | 87.5 |
| 104 | 79.5 | +8.9 to +9.5 | late | +9.5 to +9.6 | late | 23 to 28 | 16.75 | 87.8 |
| 108 | 81.2 | +9.1 to +9.4 | late | +9.5 to +9.6 | late | 23 to 29 | 16.20 | 87.9 |

For switch 1, the latest turn-off that reads early is at -3.7 ns and the earliest that reads late is at -1.9 ns.
For switch 2, the latest turn-off that reads early is at -3.4 ns and the earliest that reads late is at -1.5 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
4 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (codes 60, 68, 72).

### code_sweep, ss_cold, 5 V peak, light range, 1 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 44 | nan | none | none | none | none | none | 71.09 | -489.6 |
| 49 | nan | none | none | none | none | none | 73.32 | -539.2 |
| 54 | nan | none | none | none | none | none | 75.01 | -579.4 |
| 59 | nan | none | none | none | none | none | 76.48 | -616.3 |
| 64 | nan | none | none | none | none | none | 77.93 | -659.8 |
| 69 | nan | none | none | none | none | none | 79.52 | -714.4 |
| 74 | nan | none | none | none | none | none | 81.37 | -793.5 |
| 79 | nan | none | none | none | none | none | 83.81 | -926.7 |
| 84 | nan | none | none | none | none | none | 87.73 | -1239.8 |
| 89 | nan | none | none | none | none | none | 91.26 | -1705.3 |
| 94 | nan | none | none | none | none | none | 92.67 | -1960.1 |
| 99 | nan | none | none | none | none | none | 93.52 | -2153.2 |
| 104 | nan | none | none | none | none | none | 94.21 | -2329.2 |

Switch 1 reads one sign at every code, so the sweep does not bracket its flip.
Switch 2 reads one sign at every code, so the sweep does not bracket its flip.

No switch turned on at codes 44, 49, 54, 59, 64, 69, 74, 79, 84, 89, 94, 99, 104.
No turn-off was judged, so this run does not test the rule.

### code_sweep, ff_hot, 3 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 53.6 | -12.6 to -5.9 | early | -10.9 to -5.2 | early | 18 to 21 | 0.39 | 85.9 |
| 64 | 53.9 | -16.6 to -14.2 | early | -16.3 to -14.6 | early | 17 to 19 | 0.54 | 82.0 |
| 68 | 56.2 | -12.5 to -12.3 | early | -12.6 to -12.4 | early | 20 | 0.41 | 83.8 |
| 72 | 58.2 | -10.6 to -10.5 | early | -10.7 to -10.6 | early | 21 | 0.38 | 84.8 |
| 76 | 60.2 | -8.7 to -8.6 | early | -8.8 to -8.7 | early | 21 | 0.37 | 85.6 |
| 80 | 61.7 | -6.9 | early | -7.2 | early | 21 to 22 | 0.36 | 86.3 |
| 84 | 63.3 | -5.2 to -5.1 | early | -5.4 to -5.3 | early | 22 | 0.36 | 86.9 |
| 88 | 65.4 | -3.5 to -3.1 | early | -3.5 to -3.4 | early | 22 | 0.35 | 87.4 |
| 92 | 67.4 | -1.7 to -1.4 | 1/4 early | -2.0 to -1.6 | 3/4 early | 25 | 0.29 | 87.6 |
| 96 | 68.9 | -0.3 to -0.2 | late | -0.4 to -0.3 | late | 25 | 0.27 | 87.6 |
| 100 | 70.8 | +2.9 to +3.7 | late | +3.0 to +3.8 | late | 22 to 23 | 1.62 | 87.6 |
| 104 | 72.6 | +4.5 to +6.7 | late | +4.7 to +6.3 | late | 20 to 22 | 3.74 | 86.9 |
| 108 | 74.3 | +6.7 | late | +6.7 to +6.9 | late | 20 | 5.67 | 86.2 |

For switch 1, the latest turn-off that reads early is at -1.5 ns and the earliest that reads late is at -1.7 ns.
For switch 2, the latest turn-off that reads early is at -1.7 ns and the earliest that reads late is at -1.6 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
7 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 92).

### code_sweep, ff_hot, 5 V peak, full range, 10 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 60 | 50.5 | -14.9 to -11.2 | early | -14.3 to -11.5 | early | 21 to 22 | 1.12 | 87.1 |
| 64 | 54.1 | -15.8 to -14.8 | early | -16.3 to -15.3 | early | 21 | 1.16 | 85.7 |
| 68 | 56.4 | -13.0 to -12.8 | early | -13.2 to -12.9 | early | 21 | 1.10 | 86.9 |
| 72 | 58.2 | -11.1 to -11.0 | early | -11.3 | early | 21 to 22 | 1.07 | 87.8 |
| 76 | 60.4 | -9.1 to -9.0 | early | -9.6 to -9.3 | early | 25 | 0.76 | 90.0 |
| 80 | 61.8 | -7.5 | early | -8.0 | early | 26 | 0.70 | 90.7 |
| 84 | 63.6 | -5.7 to -5.6 | early | -6.2 to -5.9 | early | 26 | 0.64 | 91.4 |
| 88 | 65.4 | -3.9 to -3.8 | early | -4.4 to -4.0 | early | 27 | 0.61 | 91.8 |
| 92 | 66.5 | -2.3 to -2.1 | early | -2.4 to -2.3 | early | 27 | 0.58 | 92.1 |
| 96 | 68.9 | -0.8 to -0.5 | late | -1.0 | late | 27 | 0.59 | 92.2 |
| 100 | 70.5 | +1.9 to +2.2 | late | +1.8 to +2.2 | late | 26 to 27 | 1.38 | 92.0 |
| 104 | 73.2 | +1.6 to +6.5 | late | -2.9 to +6.6 | 1/4 early | 5 to 24 | 8.29 | 87.8 |
| 108 | 77.6 | -2.4 to +6.6 | late | -31.7 to +6.7 | 1/4 early | 1 to 21 | 12.00 | 86.5 |

For switch 1, the latest turn-off that reads early is at -2.1 ns and the earliest that reads late is at -2.4 ns.
For switch 2, the latest turn-off that reads early is at -2.3 ns and the earliest that reads late is at -2.9 ns.

The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
1 sample was taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 92).

### code_sweep, ff_hot, 5 V peak, light range, 1 mA

| Code | D (ns) | Turn-off 1 (ns) | Sign 1 | Turn-off 2 (ns) | Sign 2 | Pulse peak (mA) | Reverse (%) | Efficiency (%) |
|---|---|---|---|---|---|---|---|---|
| 44 | 46.5 | none | none | none | none | none | 34.22 | -70.1 |
| 49 | 47.4 | none | none | none | none | none | 34.14 | -69.3 |
| 54 | 49.9 | none | none | none | none | none | 33.91 | -67.7 |
| 59 | 48.4 | none | none | none | none | none | 33.66 | -65.8 |
| 64 | 54.4 | none | none | none | none | none | 33.41 | -64.4 |
| 69 | 57.0 | -9.4 to -9.3 | early | -9.9 to -9.8 | early | 1 to 2 | 14.84 | 2.7 |
| 74 | 59.4 | -7.7 to -7.5 | early | -8.0 to -7.8 | early | 3 | 11.51 | 39.0 |
| 79 | 61.5 | -5.6 to -5.5 | early | -5.9 to -5.7 | early | 3 | 11.45 | 46.9 |
| 84 | 64.1 | -4.0 to -3.6 | early | -4.0 to -3.4 | early | 5 | 6.17 | 76.8 |
| 89 | 66.2 | -1.9 to -1.7 | early | -2.1 to -1.8 | early | 6 | 5.95 | 79.9 |
| 94 | 66.1 | -0.0 to +0.2 | late | -0.3 to -0.1 | late | 5 | 5.59 | 79.0 |
| 99 | 70.8 | +3.2 to +5.5 | late | +2.4 to +5.1 | late | 5 to 8 | 16.76 | 78.9 |
| 104 | 72.6 | +7.0 to +8.6 | late | +6.8 to +9.1 | late | 9 to 13 | 44.35 | 64.0 |

For switch 1, the latest turn-off that reads early is at -1.7 ns and the earliest that reads late is at -0.0 ns.
For switch 2, the latest turn-off that reads early is at -1.8 ns and the earliest that reads late is at -0.3 ns.

No switch turned on at codes 44, 49, 54, 59, 64.
The rule holds. No late turn-off reads early, and every turn-off more than 3 ns early reads early.
3 samples were taken while below_k was within a quarter of the rail of the threshold, where the sampler's own threshold decides (code 89).

## Not run

The runs are at tt, ss_cold and ff_hot. The 3 V light-range case and comparator offsets at plus and minus three sigma were not run in this sweep.

This page is written by `make code-sweep` (gelpatch/records.py) from the runs named in its tables.
