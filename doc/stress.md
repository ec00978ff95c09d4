# Stress bench

The testbench `stress` runs the whole `rectifier` with its own logic and disturbs it in ways that the steady benches never do. The EMF is a sine whose amplitude follows a piecewise-linear source, and the range pin follows another. The output starts on the 1 uF precharged to its estimated value and the coil starts at rest, so every run begins with the real start-up, in which the tank rings up over about ten periods. There is no operating-point phase, because none of these figures needs a settled output. Every block is simulated from its schematic here (records/records.toml), not from the extracted comparator and bias that the sign-off benches use.

Scenarios 1 to 5 run the full range with a 10 mA load and a 5 V peak EMF, and are chosen for the failure in which switch 1 is left on with nobody to turn it off. Each event starts at an upward zero of the EMF, which ends a half period of side 1, and the table shows which side really conducted last. From the 180 degree start side 1 skips the half period before period 49, so the step is placed half a period earlier, after its last pulse.

Scenario 6 runs the light range at 1 mA and a 3 V peak, where the AC nodes ring at about 80 MHz after every pulse. Scenario 7 restarts the light range at 3 V peak with the output precharged to the 5 V estimate (4.55 V), so that every window closes before conduction until the output has fallen to the 3 V balance. That takes milliseconds on 1 uF, so this case has 4.7 nF instead, and conduction resumes after about 35 periods. Scenarios 8 and 9 change the range pin while the carrier runs at 4 V peak, with the load switched between 10 mA and 1 mA at the same moment.

| Scenario | Start phase | Range and load | Event | Periods |
|---|---|---|---|---|
| 1 | 0 degrees | full, 10 mA | EMF off for 20 periods from period 50 | 145 |
| 2 | 180 degrees | full, 10 mA | EMF steps from 5 V to 3 V peak at period 48.5 | 70 |
| 3 | 0 degrees | full, 10 mA | none, comparator offset +6.6 mV | 80 |
| 4 | 0 degrees | full, 10 mA | none, comparator offset -6.6 mV | 80 |
| 5 | 180 degrees | full, 10 mA | none | 80 |
| 6 | 0 degrees | light, 1 mA, 3 V peak | none | 80 |
| 7 | 0 degrees | light, 1 mA, 3 V peak, output at 4.55 V on 4.7 nF | restart above the balance | 110 |
| 8 | 0 degrees | full, 10 mA, 4 V peak | light range and 1 mA from period 64.3 | 136 |
| 9 | 0 degrees | light, 1 mA, 4 V peak | full range and 10 mA from period 64.3 | 136 |

A gate is high while it is above half of vdrv, and the limit is half a carrier period (73.7 ns). Both gate segments of both switches are watched for the whole run. The lock cycle is counted as in the whole-circuit benches, as the first period from which the code never again spans more than two adjacent values. It is counted from the release of reset, from the first turn-on after the carrier returns, from the first turn-on of a restart and from a range change, and only where at least eight recorded periods follow it. The limit on lock is 64 periods.

A turn-on counts as a ring-dip turn-on when the switch's own drain is above +0.2 V at any time in the 5 ns after its gate has risen through half of vdrv. A turn-on that follows a real conduction finds the drain at the body diode's drop below ground. Reverse charge is the negative vrect-pin charge over the last eight periods before the event or the end as a share of the positive, in all and while a gate is high.

The comparator offsets are made in the testbench alone. Before the run, the threshold of the input transistor (XM2) of both comparators is raised or lowered by 6.6 mV, which the design review takes as three sigma, with `alter` of its delvto instance parameter on top of the value that the PDK gives it. A higher threshold on this common-gate input means the drain must go further below ground before below_k is asserted. Nothing in the netlist changes.

## Results

| Case | Run | Longest gate high (ns) | Peak coil current (mA) | Lock from reset (cycles) | Codes before event or end | Half periods with a turn-on (%) |
|---|---|---|---|---|---|---|
| 20-period carrier gap from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 1 | 63.5 | 27 | 42 of 49 | 86 to 87 | 100 |
| step from 5 V to 3 V peak from a 180 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 2 | 47.9 | 25 | 31 of 47 | 86 to 87 | 100 |
| comparator offset of +6.6 mV from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 3 | 47.9 | 25 | 70 of 79 | 85 to 86 | 100 |
| comparator offset of -6.6 mV from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 4 | 47.9 | 25 | 68 of 79 | 85 to 86 | 100 |
| plain start at 180 degrees | stress, tt, 5 V peak, full range, 10 mA, scenario 5 | 47.9 | 25 | 51 of 79 | 86 | 100 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse | stress, tt, 3 V peak, light range, 1 mA, scenario 6 | 12.1 | 2 | 66 of 79 | 79 to 80 | 100 |
| light-range restart at 3 V peak with the output precharged for 5 V | stress, tt, 3 V peak, light range, 1 mA, scenario 7 | 25.4 | 7 | 70 of 109 | 80 to 81 | 100 |
| range changed from full to light while running | stress, tt, 4 V peak, full range, 10 mA, scenario 8 | 48.2 | 22 | 36 of 63 | 85 | 100 |
| range changed from light to full while running | stress, tt, 4 V peak, light range, 1 mA, scenario 9 | 12.8 | 2 | 28 of 63 | 82 to 83 | 100 |
| 20-period carrier gap from a 0 degree start | stress, ss_cold, 5 V peak, full range, 10 mA, scenario 1 | 61.5 | 26 | 22 of 49 | 71 | 100 |
| step from 5 V to 3 V peak from a 180 degree start | stress, ss_cold, 5 V peak, full range, 10 mA, scenario 2 | 33.1 | 20 | 23 of 47 | 70 to 71 | 100 |
| comparator offset of +6.6 mV from a 0 degree start | stress, ss_cold, 5 V peak, full range, 10 mA, scenario 3 | 44.9 | 26 | 22 of 79 | 70 to 71 | 100 |
| comparator offset of -6.6 mV from a 0 degree start | stress, ss_cold, 5 V peak, full range, 10 mA, scenario 4 | 44.9 | 26 | 22 of 79 | 70 | 100 |
| plain start at 180 degrees | stress, ss_cold, 5 V peak, full range, 10 mA, scenario 5 | 45.0 | 26 | 23 of 79 | 70 to 71 | 100 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse | stress, ss_cold, 3 V peak, light range, 1 mA, scenario 6 | 11.4 | 2 | 56 of 79 | 62 to 63 | 100 |
| light-range restart at 3 V peak with the output precharged for 5 V | stress, ss_cold, 3 V peak, light range, 1 mA, scenario 7 | 64.9 | 21 | 99 of 109 | 54 to 55 | 100 |
| range changed from full to light while running | stress, ss_cold, 4 V peak, full range, 10 mA, scenario 8 | 46.1 | 22 | 22 of 63 | 69 to 70 | 100 |
| range changed from light to full while running | stress, ss_cold, 4 V peak, light range, 1 mA, scenario 9 | 11.0 | 3 | 46 of 63 | 66 to 67 | 100 |
| 20-period carrier gap from a 0 degree start | stress, ff_hot, 5 V peak, full range, 10 mA, scenario 1 | 63.0 | 27 | 34 of 49 | 94 to 95 | 100 |
| step from 5 V to 3 V peak from a 180 degree start | stress, ff_hot, 5 V peak, full range, 10 mA, scenario 2 | 48.2 | 25 | 35 of 47 | 93 to 94 | 100 |
| comparator offset of +6.6 mV from a 0 degree start | stress, ff_hot, 5 V peak, full range, 10 mA, scenario 3 | 48.2 | 25 | 34 of 79 | 94 | 100 |
| comparator offset of -6.6 mV from a 0 degree start | stress, ff_hot, 5 V peak, full range, 10 mA, scenario 4 | 48.4 | 25 | 34 of 79 | 93 to 94 | 100 |
| plain start at 180 degrees | stress, ff_hot, 5 V peak, full range, 10 mA, scenario 5 | 48.2 | 25 | 35 of 79 | 93 to 94 | 100 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse | stress, ff_hot, 3 V peak, light range, 1 mA, scenario 6 | 13.3 | 2 | 44 of 79 | 88 | 100 |
| light-range restart at 3 V peak with the output precharged for 5 V | stress, ff_hot, 3 V peak, light range, 1 mA, scenario 7 | 25.2 | 6 | 73 of 109 | 88 to 89 | 100 |
| range changed from full to light while running | stress, ff_hot, 4 V peak, full range, 10 mA, scenario 8 | 48.4 | 22 | 34 of 63 | 93 to 94 | 100 |
| range changed from light to full while running | stress, ff_hot, 4 V peak, light range, 1 mA, scenario 9 | 25.0 | 5 | 32 of 63 | 90 | 100 |

Cases with an event:

| Case | Side last on | Longest gate high after event (ns) | Peak coil current after event (mA) | Turn-ons after event | Lock after resume (cycles) | Codes at end |
|---|---|---|---|---|---|---|
| 20-period carrier gap from a 0 degree start, tt | 1 | 63.5 | 27 | 148 | 4 of 73 | 85 to 86 |
| step from 5 V to 3 V peak from a 180 degree start, tt | 1 | 33.9 | 16 | 1 | n/a | n/a |
| 20-period carrier gap from a 0 degree start, ss_cold | 1 | 61.5 | 26 | 136 | 24 of 74 | 70 to 71 |
| step from 5 V to 3 V peak from a 180 degree start, ss_cold | 1 | 0.0 | 5 | 0 | n/a | n/a |
| 20-period carrier gap from a 0 degree start, ff_hot | 1 | 63.0 | 27 | 147 | 58 of 73 | 94 to 95 |
| step from 5 V to 3 V peak from a 180 degree start, ff_hot | 1 | 32.8 | 13 | 1 | n/a | n/a |

Ring, restart and range change:

| Case | Ring-dip turn-ons | Reverse charge (%) | With a gate high (%) | First turn-on (period) | Code then | Lock from first turn-on (cycles) | Lock after range change (cycles) | Codes at end |
|---|---|---|---|---|---|---|---|---|
| 20-period carrier gap from a 0 degree start, tt | 0 | 0.75 | 0.01 | 9 | 48 | 66 of 135 | n/a | 85 to 86 |
| step from 5 V to 3 V peak from a 180 degree start, tt | 0 | 0.74 | 0.01 | 9 | 48 | 22 of 60 | n/a | 87 |
| comparator offset of +6.6 mV from a 0 degree start, tt | 0 | 0.75 | 0.01 | 9 | 48 | 61 of 70 | n/a | 85 to 86 |
| comparator offset of -6.6 mV from a 0 degree start, tt | 0 | 0.75 | 0.01 | 9 | 48 | 59 of 70 | n/a | 85 to 86 |
| plain start at 180 degrees, tt | 0 | 0.75 | 0.01 | 9 | 48 | 42 of 70 | n/a | 86 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, tt | 0 | 27.22 | 0.90 | 19 | 68 | 47 of 60 | n/a | 79 to 80 |
| light-range restart at 3 V peak with the output precharged for 5 V, tt | 0 | 4.88 | 0.00 | 50 | 60 | 20 of 59 | n/a | 80 to 81 |
| range changed from full to light while running, tt | 0 | 0.60 | 0.00 | 9 | 48 | 89 of 126 | 34 of 71 | 84 to 85 |
| range changed from light to full while running, tt | 0 | 30.47 | 1.84 | 21 | 72 | 77 of 114 | 34 of 71 | 84 to 85 |
| 20-period carrier gap from a 0 degree start, ss_cold | 0 | 1.33 | 0.00 | 3 | 0 | 91 of 141 | n/a | 70 to 71 |
| step from 5 V to 3 V peak from a 180 degree start, ss_cold | 0 | 1.32 | 0.00 | 3 | 0 | 20 of 66 | n/a | 71 |
| comparator offset of +6.6 mV from a 0 degree start, ss_cold | 0 | 0.88 | 0.01 | 3 | 0 | 19 of 76 | n/a | 70 to 71 |
| comparator offset of -6.6 mV from a 0 degree start, ss_cold | 0 | 0.77 | 0.00 | 3 | 0 | 19 of 76 | n/a | 70 |
| plain start at 180 degrees, ss_cold | 0 | 0.77 | 0.00 | 3 | 0 | 20 of 76 | n/a | 70 to 71 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ss_cold | 0 | 27.38 | 0.16 | 4 | 0 | 52 of 75 | n/a | 62 to 63 |
| light-range restart at 3 V peak with the output precharged for 5 V, ss_cold | 0 | 5.58 | 0.00 | 38 | 0 | 61 of 71 | n/a | 54 to 55 |
| range changed from full to light while running, ss_cold | 0 | 0.67 | 0.00 | 3 | 0 | 119 of 132 | 58 of 71 | 68 to 69 |
| range changed from light to full while running, ss_cold | 0 | 33.74 | 0.91 | 5 | 0 | 91 of 130 | 32 of 71 | 69 to 70 |
| 20-period carrier gap from a 0 degree start, ff_hot | 3 | 0.72 | 0.01 | 9 | 48 | 120 of 135 | n/a | 94 to 95 |
| step from 5 V to 3 V peak from a 180 degree start, ff_hot | 0 | 0.72 | 0.02 | 9 | 48 | 26 of 60 | n/a | 93 |
| comparator offset of +6.6 mV from a 0 degree start, ff_hot | 0 | 0.72 | 0.02 | 9 | 48 | 25 of 70 | n/a | 94 |
| comparator offset of -6.6 mV from a 0 degree start, ff_hot | 0 | 0.72 | 0.02 | 9 | 48 | 25 of 70 | n/a | 93 to 94 |
| plain start at 180 degrees, ff_hot | 0 | 0.72 | 0.02 | 9 | 48 | 26 of 70 | n/a | 93 to 94 |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ff_hot | 0 | 22.88 | 0.83 | 23 | 76 | 21 of 56 | n/a | 88 |
| light-range restart at 3 V peak with the output precharged for 5 V, ff_hot | 0 | 5.28 | 0.00 | 50 | 60 | 23 of 59 | n/a | 88 to 89 |
| range changed from full to light while running, ff_hot | 0 | 0.57 | 0.00 | 9 | 48 | 101 of 126 | 46 of 71 | 91 to 92 |
| range changed from light to full while running, ff_hot | 0 | 19.40 | 0.50 | 23 | 76 | 69 of 112 | 28 of 71 | 93 to 94 |

At ff_hot, with a 20-period carrier gap from a 0 degree start, the ring-dip turn-ons come in periods 78, 79, 80 after the release of reset.

What each case must show:

| Case | Rule | Result |
|---|---|---|
| 20-period carrier gap from a 0 degree start, tt | no gate stays high for half a period | met |
| 20-period carrier gap from a 0 degree start, tt | the loop locks within 64 periods of reset | met |
| 20-period carrier gap from a 0 degree start, tt | the loop locks within 64 periods of the carrier's return | met |
| step from 5 V to 3 V peak from a 180 degree start, tt | no gate stays high for half a period | met |
| step from 5 V to 3 V peak from a 180 degree start, tt | the loop locks within 64 periods of reset | met |
| comparator offset of +6.6 mV from a 0 degree start, tt | no gate stays high for half a period | met |
| comparator offset of +6.6 mV from a 0 degree start, tt | the loop locks within 64 periods of reset | not met |
| comparator offset of -6.6 mV from a 0 degree start, tt | no gate stays high for half a period | met |
| comparator offset of -6.6 mV from a 0 degree start, tt | the loop locks within 64 periods of reset | not met |
| plain start at 180 degrees, tt | no gate stays high for half a period | met |
| plain start at 180 degrees, tt | the loop locks within 64 periods of reset | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, tt | no gate stays high for half a period | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, tt | no switch turns on while its drain has rung back above ground | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, tt | the loop locks within 64 periods of reset | not met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, tt | both switches turn on in every half period at the end | met |
| light-range restart at 3 V peak with the output precharged for 5 V, tt | no gate stays high for half a period | met |
| light-range restart at 3 V peak with the output precharged for 5 V, tt | the code is off its end stops when conduction resumes | met |
| light-range restart at 3 V peak with the output precharged for 5 V, tt | the loop locks within 64 periods of the first turn-on | met |
| light-range restart at 3 V peak with the output precharged for 5 V, tt | both switches turn on in every half period at the end | met |
| range changed from full to light while running, tt | no gate stays high for half a period | met |
| range changed from full to light while running, tt | the loop locks within 64 periods of reset | met |
| range changed from full to light while running, tt | the loop locks within 64 periods of the range change | met |
| range changed from full to light while running, tt | both switches turn on in every half period at the end | met |
| range changed from light to full while running, tt | no gate stays high for half a period | met |
| range changed from light to full while running, tt | the loop locks within 64 periods of reset | met |
| range changed from light to full while running, tt | the loop locks within 64 periods of the range change | met |
| range changed from light to full while running, tt | both switches turn on in every half period at the end | met |
| 20-period carrier gap from a 0 degree start, ss_cold | no gate stays high for half a period | met |
| 20-period carrier gap from a 0 degree start, ss_cold | the loop locks within 64 periods of reset | met |
| 20-period carrier gap from a 0 degree start, ss_cold | the loop locks within 64 periods of the carrier's return | met |
| step from 5 V to 3 V peak from a 180 degree start, ss_cold | no gate stays high for half a period | met |
| step from 5 V to 3 V peak from a 180 degree start, ss_cold | the loop locks within 64 periods of reset | met |
| comparator offset of +6.6 mV from a 0 degree start, ss_cold | no gate stays high for half a period | met |
| comparator offset of +6.6 mV from a 0 degree start, ss_cold | the loop locks within 64 periods of reset | met |
| comparator offset of -6.6 mV from a 0 degree start, ss_cold | no gate stays high for half a period | met |
| comparator offset of -6.6 mV from a 0 degree start, ss_cold | the loop locks within 64 periods of reset | met |
| plain start at 180 degrees, ss_cold | no gate stays high for half a period | met |
| plain start at 180 degrees, ss_cold | the loop locks within 64 periods of reset | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ss_cold | no gate stays high for half a period | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ss_cold | no switch turns on while its drain has rung back above ground | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ss_cold | the loop locks within 64 periods of reset | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ss_cold | both switches turn on in every half period at the end | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ss_cold | no gate stays high for half a period | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ss_cold | the code is off its end stops when conduction resumes | not met |
| light-range restart at 3 V peak with the output precharged for 5 V, ss_cold | the loop locks within 64 periods of the first turn-on | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ss_cold | both switches turn on in every half period at the end | met |
| range changed from full to light while running, ss_cold | no gate stays high for half a period | met |
| range changed from full to light while running, ss_cold | the loop locks within 64 periods of reset | met |
| range changed from full to light while running, ss_cold | the loop locks within 64 periods of the range change | met |
| range changed from full to light while running, ss_cold | both switches turn on in every half period at the end | met |
| range changed from light to full while running, ss_cold | no gate stays high for half a period | met |
| range changed from light to full while running, ss_cold | the loop locks within 64 periods of reset | met |
| range changed from light to full while running, ss_cold | the loop locks within 64 periods of the range change | met |
| range changed from light to full while running, ss_cold | both switches turn on in every half period at the end | met |
| 20-period carrier gap from a 0 degree start, ff_hot | no gate stays high for half a period | met |
| 20-period carrier gap from a 0 degree start, ff_hot | the loop locks within 64 periods of reset | met |
| 20-period carrier gap from a 0 degree start, ff_hot | the loop locks within 64 periods of the carrier's return | met |
| step from 5 V to 3 V peak from a 180 degree start, ff_hot | no gate stays high for half a period | met |
| step from 5 V to 3 V peak from a 180 degree start, ff_hot | the loop locks within 64 periods of reset | met |
| comparator offset of +6.6 mV from a 0 degree start, ff_hot | no gate stays high for half a period | met |
| comparator offset of +6.6 mV from a 0 degree start, ff_hot | the loop locks within 64 periods of reset | met |
| comparator offset of -6.6 mV from a 0 degree start, ff_hot | no gate stays high for half a period | met |
| comparator offset of -6.6 mV from a 0 degree start, ff_hot | the loop locks within 64 periods of reset | met |
| plain start at 180 degrees, ff_hot | no gate stays high for half a period | met |
| plain start at 180 degrees, ff_hot | the loop locks within 64 periods of reset | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ff_hot | no gate stays high for half a period | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ff_hot | no switch turns on while its drain has rung back above ground | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ff_hot | the loop locks within 64 periods of reset | met |
| light-range start at 3 V peak, where the AC nodes ring after every pulse, ff_hot | both switches turn on in every half period at the end | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ff_hot | no gate stays high for half a period | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ff_hot | the code is off its end stops when conduction resumes | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ff_hot | the loop locks within 64 periods of the first turn-on | met |
| light-range restart at 3 V peak with the output precharged for 5 V, ff_hot | both switches turn on in every half period at the end | met |
| range changed from full to light while running, ff_hot | no gate stays high for half a period | met |
| range changed from full to light while running, ff_hot | the loop locks within 64 periods of reset | met |
| range changed from full to light while running, ff_hot | the loop locks within 64 periods of the range change | met |
| range changed from full to light while running, ff_hot | both switches turn on in every half period at the end | met |
| range changed from light to full while running, ff_hot | no gate stays high for half a period | met |
| range changed from light to full while running, ff_hot | the loop locks within 64 periods of reset | met |
| range changed from light to full while running, ff_hot | the loop locks within 64 periods of the range change | met |
| range changed from light to full while running, ff_hot | both switches turn on in every half period at the end | met |

At tt, with a 20-period carrier gap from a 0 degree start, no gate stays high for half a period (longest 63.5 ns), and the loop locks 42 periods from reset. After the carrier returns it locks 4 periods from the first turn-on.

At tt, with a step from 5 V to 3 V peak from a 180 degree start, no gate stays high for half a period (longest 47.9 ns), and the loop locks 31 periods from reset. After the event the switches turn on once (longest 33.9 ns) and then stop, because the output stays above what the lower amplitude can charge until the load has drained the 1 uF.

At tt, with a comparator offset of +6.6 mV from a 0 degree start, no gate stays high for half a period (longest 47.9 ns), and the loop locks 70 periods from reset, which is more than 64.

At tt, with a comparator offset of -6.6 mV from a 0 degree start, no gate stays high for half a period (longest 47.9 ns), and the loop locks 68 periods from reset, which is more than 64.

At tt, with a plain start at 180 degrees, no gate stays high for half a period (longest 47.9 ns), and the loop locks 51 periods from reset.

At tt, with a light-range start at 3 V peak, where the AC nodes ring after every pulse, no gate stays high for half a period (longest 12.1 ns), and the loop locks 66 periods from reset, which is more than 64.

At tt, with a light-range restart at 3 V peak with the output precharged for 5 V, no gate stays high for half a period (longest 25.4 ns), conduction starts in period 50, and the loop locks 20 periods from the first turn-on.

At tt, with a range changed from full to light while running, no gate stays high for half a period (longest 48.2 ns), and the loop locks 36 periods from reset.

At tt, with a range changed from light to full while running, no gate stays high for half a period (longest 12.8 ns), and the loop locks 28 periods from reset.

At ss_cold, with a 20-period carrier gap from a 0 degree start, no gate stays high for half a period (longest 61.5 ns), and the loop locks 22 periods from reset. After the carrier returns it locks 24 periods from the first turn-on.

At ss_cold, with a step from 5 V to 3 V peak from a 180 degree start, no gate stays high for half a period (longest 33.1 ns), and the loop locks 23 periods from reset. After the event the switches turn on 0 times (longest 0.0 ns) and then stop, because the output stays above what the lower amplitude can charge until the load has drained the 1 uF.

At ss_cold, with a comparator offset of +6.6 mV from a 0 degree start, no gate stays high for half a period (longest 44.9 ns), and the loop locks 22 periods from reset.

At ss_cold, with a comparator offset of -6.6 mV from a 0 degree start, no gate stays high for half a period (longest 44.9 ns), and the loop locks 22 periods from reset.

At ss_cold, with a plain start at 180 degrees, no gate stays high for half a period (longest 45.0 ns), and the loop locks 23 periods from reset.

At ss_cold, with a light-range start at 3 V peak, where the AC nodes ring after every pulse, no gate stays high for half a period (longest 11.4 ns), and the loop locks 56 periods from reset.

At ss_cold, with a light-range restart at 3 V peak with the output precharged for 5 V, no gate stays high for half a period (longest 64.9 ns), conduction starts in period 38, and the loop locks 61 periods from the first turn-on.

At ss_cold, with a range changed from full to light while running, no gate stays high for half a period (longest 46.1 ns), and the loop locks 22 periods from reset.

At ss_cold, with a range changed from light to full while running, no gate stays high for half a period (longest 11.0 ns), and the loop locks 46 periods from reset.

At ff_hot, with a 20-period carrier gap from a 0 degree start, no gate stays high for half a period (longest 63.0 ns), and the loop locks 34 periods from reset. After the carrier returns it locks 58 periods from the first turn-on.

At ff_hot, with a step from 5 V to 3 V peak from a 180 degree start, no gate stays high for half a period (longest 48.2 ns), and the loop locks 35 periods from reset. After the event the switches turn on once (longest 32.8 ns) and then stop, because the output stays above what the lower amplitude can charge until the load has drained the 1 uF.

At ff_hot, with a comparator offset of +6.6 mV from a 0 degree start, no gate stays high for half a period (longest 48.2 ns), and the loop locks 34 periods from reset.

At ff_hot, with a comparator offset of -6.6 mV from a 0 degree start, no gate stays high for half a period (longest 48.4 ns), and the loop locks 34 periods from reset.

At ff_hot, with a plain start at 180 degrees, no gate stays high for half a period (longest 48.2 ns), and the loop locks 35 periods from reset.

At ff_hot, with a light-range start at 3 V peak, where the AC nodes ring after every pulse, no gate stays high for half a period (longest 13.3 ns), and the loop locks 44 periods from reset.

At ff_hot, with a light-range restart at 3 V peak with the output precharged for 5 V, no gate stays high for half a period (longest 25.2 ns), conduction starts in period 50, and the loop locks 23 periods from the first turn-on.

At ff_hot, with a range changed from full to light while running, no gate stays high for half a period (longest 48.4 ns), and the loop locks 34 periods from reset.

At ff_hot, with a range changed from light to full while running, no gate stays high for half a period (longest 25.0 ns), and the loop locks 32 periods from reset.

## Not run

The runs are at tt, ss_cold and ff_hot. The range changes were not run at 3 or 5 V peak.

This page is written by `make stress` (gelpatch/records.py) from the runs named in its tables.
