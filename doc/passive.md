# Passive cross-coupled bridge

This page is written by `make passive` (gelpatch/passive.py) from its runs, and is not edited by hand.

The bridge that the IP replaces has the IP's PMOS pair and two NMOS of the switches' width (two 600 um
halves a side) whose gates sit on the opposite AC node, with no comparator, delay line or logic
(`benches/passive_bridge.spice`). It is driven by the same coil and loaded by the same resistor as
tran_full at each EMF peak. Each run holds the output at a trial voltage and finds by a secant search the
voltage at which the bridge delivers exactly what the resistor draws. Efficiency is output power over the
power into the coil terminals over the last 8 of 24 periods, and reverse charge is the charge that flows
back out of the output as a share of the forward charge, over the same periods.

| Corner | EMF peak (V) | Output (V) | Load (mA) | Efficiency (%) | Reverse charge (%) |
|---|---|---|---|---|---|
| ff_hot | 3 | 2.159 | 10.21 | 72.8 | 36.9 |
| ff_hot | 4 | 2.953 | 9.83 | 51.4 | 64.0 |
| ff_hot | 5 | 3.714 | 9.55 | 36.4 | 76.6 |
| ss_cold | 3 | 2.176 | 10.29 | 78.5 | 32.1 |
| ss_cold | 4 | 2.973 | 9.90 | 53.2 | 64.6 |
| ss_cold | 5 | 3.735 | 9.60 | 36.3 | 78.2 |
| tt | 3 | 2.173 | 10.27 | 75.7 | 35.2 |
| tt | 4 | 2.966 | 9.88 | 51.7 | 65.1 |
| tt | 5 | 3.728 | 9.58 | 35.7 | 78.1 |
