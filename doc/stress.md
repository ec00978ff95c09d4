# Stress bench

The testbench `stress` runs the whole `rectifier` with its own logic at the typical corner, in the full range with a 10 mA load and a 5 V peak EMF, and disturbs the carrier in ways that the steady benches never do. The EMF is a sine whose amplitude follows a piecewise-linear source. The output starts on the 1 uF precharged to its estimated value and the coil starts at rest, so every run begins with the real start-up, in which the tank rings up over about ten periods. There is no operating-point phase, because none of these figures needs a settled output.

The cases are chosen for the failure in which switch 1 is left on with nobody to turn it off. Each event starts at an upward zero of the EMF, which ends a half period of side 1, and the table shows which side really conducted last. From the 180 degree start side 1 skips the half period before period 49, so the step is placed half a period earlier, after its last pulse.

| Scenario | Start phase | Event | Periods |
|---|---|---|---|
| 1 | 0 degrees | EMF off for 20 periods from period 50 | 145 |
| 2 | 180 degrees | EMF steps from 5 V to 3 V peak at period 48.5 | 70 |
| 3 | 0 degrees | none, comparator offset +6.6 mV | 80 |
| 4 | 0 degrees | none, comparator offset -6.6 mV | 80 |
| 5 | 180 degrees | none | 80 |

A gate is high while it is above half of vdrv, and the limit is half a carrier period (73.7 ns). Both gate segments of both switches are watched for the whole run. The lock cycle is counted as in the whole-circuit benches, as the first period from which the code never again spans more than two adjacent values. It is counted once from the release of reset and once from the first turn-on after the carrier returns, and only where at least eight recorded periods follow it. The limit on lock is 64 periods.

The comparator offsets are made in the testbench alone. Before the run, the threshold of the input transistor (XM2) of both comparators is raised or lowered by 6.6 mV, which the design review takes as three sigma, with `alter` of its delvto instance parameter on top of the value that the PDK gives it. A higher threshold on this common-gate input means the drain must go further below ground before below_k is asserted. Nothing in the netlist changes.

## Results

| Case | Run | Longest gate high (ns) | Peak coil current (mA) | Lock from reset (cycles) | Codes before event or end | Half periods with a turn-on (%) |
|---|---|---|---|---|---|---|
| 20-period carrier gap from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 1 | 72.4 | 32 | 21 of 49 | 108 | 69 |
| step from 5 V to 3 V peak from a 180 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 2 | 71.4 | 33 | none in 47 | 111 to 127 | 69 |
| plain start at 180 degrees | stress, tt, 5 V peak, full range, 10 mA, scenario 5 | 71.4 | 33 | 47 of 79 | 127 | 56 |
| comparator offset of +6.6 mV from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 3 | 75.3 | 28 | 51 of 79 | 112 | 69 |
| comparator offset of -6.6 mV from a 0 degree start | stress, tt, 5 V peak, full range, 10 mA, scenario 4 | 75.1 | 34 | 59 of 79 | 92 to 93 | 88 |

Cases with an event:

| Case | Side last on | Longest gate high after event (ns) | Peak coil current after event (mA) | Turn-ons after event | Lock after resume (cycles) | Codes at end |
|---|---|---|---|---|---|---|
| 20-period carrier gap from a 0 degree start | 1 | 72.4 | 32 | 139 | 66 of 73 | 90 to 91 |
| step from 5 V to 3 V peak from a 180 degree start | 1 | 12.5 | 14 | 1 | n/a | n/a |

With a 20-period carrier gap from a 0 degree start, no gate stays high for half a period (longest 72.4 ns), and the loop locks 21 periods from reset. Over the last 8 periods before the event or the end, the switches turn on in 69% of the half periods. After the carrier returns it locks 66 periods from the first turn-on, which is more than 64.

With a step from 5 V to 3 V peak from a 180 degree start, no gate stays high for half a period (longest 71.4 ns), and the loop does not lock within the 47 periods recorded from reset, which is too short to judge the 64-period limit. The code runs into the end of its range, so the loop is stuck rather than locked. Over the last 8 periods before the event or the end, the switches turn on in 69% of the half periods. After the event the switches turn on once (longest 12.5 ns) and then stop, because the output stays above what the lower amplitude can charge until the load has drained the 1 uF.

With a plain start at 180 degrees, no gate stays high for half a period (longest 71.4 ns), and the loop locks 47 periods from reset. The code runs into the end of its range, so the loop is stuck rather than locked. Over the last 8 periods before the event or the end, the switches turn on in 56% of the half periods.

With a comparator offset of +6.6 mV from a 0 degree start, a gate stays high for 75.3 ns, which fails the half-period limit, and the loop locks 51 periods from reset. Over the last 8 periods before the event or the end, the switches turn on in 69% of the half periods.

With a comparator offset of -6.6 mV from a 0 degree start, a gate stays high for 75.1 ns, which fails the half-period limit, and the loop locks 59 periods from reset. Over the last 8 periods before the event or the end, the switches turn on in 88% of the half periods.

## Not run

Only the typical corner, the full range and a 5 V peak start were run. The ss_cold and ff_hot corners and the light range were not run for any case.

This page is written by `make stress` (gelpatch/records.py) from the runs named in its tables.
