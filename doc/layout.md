# Drawn core

The two comparators and their shared bias are the drawn part of the rectifier. The comparator is one cell,
placed twice, and the bias is a cell of its own. Each is drawn by a short Magic script in `layout/` from its
schematic's sizes with the kit's device generators, and `make layout` writes both GDS files to `build/layout/`.
Every whole-circuit and block bench simulates their extracted netlists (capacitance only), and the wires
between the cells keep their estimates in the top level (50 fF on each bias line, 20 fF on each comparator's
drain input).

| Cell | Script | Size | Devices | Wiring (pex) | Ports, labelled on |
|---|---|---|---|---|---|
| comparator | `layout/comparator.tcl` | 65.0 x 69.1 um (4507.8 um2) | 46 and the kit's and2_1 | 262.6 fF | metal4 |
| bias | `layout/bias.tcl` | 71.5 x 62.9 um (4498.3 um2) | 10 | 168.6 fF | metal3 |

![Comparator layout](layout_comparator.png)

![Bias layout](layout_bias.png)

The plots are made by `layout/plot_layout.py` (`make layout-plots`).

## Comparator

The devices stand in rows. The 5 V PMOS loads are at the bottom, and the 5 V NMOS input pair, gain stage,
replica and level-shifter pull-downs are above them, turned upside down so that each stage's drains reach the
same channel. The third row holds the range input inverter, the stage that takes n2 down to 1.8 V and the gain
stage's loads, and three short rows above it hold the below and replica buffers, the above output and the strobe
delay, and the kit's and2_1. Signals
run on metal3 tracks in the channels between rows, with metal2 straps down to the devices and metal4 trunks
between channels. Each slow node (nout, n2, xa) stays in one channel, on a track with an empty line on either
side.

The input pair M1/M2 and the mirror MP1/MP2 are each drawn as four half-width fingers in the order A B B A, with
a shorted dummy at each end, all in one orientation. The offset bench sees these fingers as separate devices in
its mismatch runs. Every device sits in its own generator guard ring, tapped to its rail, which also ties every
well and the substrate inside the cell. A continuous p+ substrate ring tied to gnd encloses the whole 1.8 V
group and separates it from the 5 V devices, and every wire crosses it on metal2 or above.

## Bias

The NMOS devices hang from a channel of eight metal3 tracks and the PMOS devices stand on it. The output mirror
MN3, MN1, MN4 sits side by side in one orientation between two dummies of the output width, then the
four-finger degenerated device MN2, the start-up pull-downs and the res_high_po_0p35 resistor in its own p+
ring. MP1 and MP2 sit between two dummies above the channel, with the long start-up pull-up MS1 beside them.
Each device has its own guard ring, so the end dummies do less for matching than they would in a shared ring.

## Checks

`signoff run signoff/core.toml` judges both cells: zero errors in the kit's KLayout deck and in Magic's full
rules, an LVS match (46 devices and 10 ports for the comparator, 10 devices and 4 ports for the bias), the
extracted netlists, the comparator's offset sigma over 40 samples at tt in both ranges and the bias start-up at
every corner, and one planted fault (the first output mirror device of the bias drawn at the diode's width,
which LVS catches). It ended with SIGNOFF PASS in the clean-clone run of `.ci/run` for this change.

## Schematic against extracted

Both columns of each figure come from `signoff sim signoff/core.toml cmp_offset bias_startup --corner
tt,ss_cold,ff_hot`, run once on the extracted cells and once with `--schematic`, on the layouts of this change.
The comparator figures are over 40 mismatch samples a corner and range: the offset sigma, the worst delay
(tcmp_ns, the longer of the turn-on and turn-off delays) and the spread of the supply current. The bias current is that of
ib1 at the end of the start-up ramp. The table was made before the strobe's first delay stage went from
L = 3 to 1 um. That change alone moved the extracted offset sigma at tt to 1.52 and 1.61 mV (full and light
range) with a different set of mismatch draws (design notes), and the rectifier configuration's last full run gave 1.52 to
1.62 mV over the three corners and both ranges. The table was not rerun.

| Corner | Range | Offset sigma (mV), schematic | extracted | Worst delay tcmp_ns, schematic | extracted | Supply current (uA), schematic | extracted |
|---|---|---|---|---|---|---|---|
| tt | full | 2.15 | 2.33 | 4.19 | 5.95 | 61.8 to 73.6 | 59.6 to 78.3 |
| tt | light | 2.27 | 2.43 | 6.33 | 8.97 | 36.9 to 43.7 | 35.9 to 46.8 |
| ss_cold | full | 2.17 | 2.34 | 5.19 | 7.68 | 38.4 to 45.9 | 36.2 to 49.5 |
| ss_cold | light | 2.30 | 2.45 | 8.35 | 12.11 | 23.8 to 28.5 | 22.9 to 31.1 |
| ff_hot | full | 2.15 | 2.34 | 3.43 | 4.65 | 101.0 to 114.8 | 97.9 to 121.5 |
| ff_hot | light | 2.24 | 2.41 | 4.72 | 6.41 | 60.8 to 68.6 | 59.3 to 73.0 |

| Corner | Bias current ib1 (uA), schematic | extracted | Start-up t_start_us, schematic | extracted |
|---|---|---|---|---|
| tt | 10.73 | 10.73 | 0.00 | 0.00 |
| ss_cold | 8.11 | 8.08 | 0.00 | 0.00 |
| ff_hot | 16.37 | 16.41 | 0.58 | 0.41 |

The extracted comparator is 35 to 45% slower, because of the wiring on its high-impedance nodes (design notes,
Layout). Its offset sigma is about 8% higher and its supply current spreads wider. In the extracted netlist the
matched devices are separate fingers that each draw their own mismatch, and we have not separated that from
the wiring's share. The bias current moves by under 0.5%.
