# gelpatch-rectifier datasheet

gelpatch-rectifier is an active full-wave rectifier on SKY130 for the power receiver of a wirelessly charged
wearable patch. It takes a series-tuned receive coil at 6.78 MHz and 3 to 5 V peak, and delivers 10 mA in the
full range or 1 mA in the light range at a rectified output of 2.0 to 4.8 V. A cross-coupled PMOS pair forms the
high side. Each low-side NMOS switch is turned on by its own common-gate comparator and turned off by a delay-
locked prediction: the end of one side's conduction, delayed by half a period less the loop's own delay, marks
the current zero of the other side. A small digital loop trims the 7-bit delay code until every turn-off lands
just ahead of its current zero.

Every figure below names its run and says whether it comes from the model, from the schematic or from an
extracted layout. The whole-circuit benches simulate the comparators and the bias from their extracted layouts
and the other blocks (switches, high side, delay line) as schematics with estimated wire loads, with the logic as
XSPICE gates.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| ac1, ac2 | inout | -0.8 to 5.3 V | coil terminals |
| vrect | out | 2.0 to 4.8 V | rectified output |
| vctl | in | tied to vrect outside | comparators, bias and level shifters |
| vdrv | in | tied to vrect outside | switch drivers |
| vdd18 | in | 1.8 V, +-10% | delay line, gate latches and logic |
| gnd | | 0 V | ground and substrate |
| full | in | 1.8 V logic | 1 selects the full range (both switch halves, full comparator bias), 0 the light range |
| rst_n | in | 1.8 V logic | reset, active low: both switches held off, T, the code and the search cleared |
| code6..code0, locked | out | 1.8 V logic | delay code and search-done flag, for observation |

## Block diagram

```
            coil (ac1, ac2)
                 |
   +-------------+--------------------------------------------+
   |  hs_pair: cross-coupled PMOS  ---------------------------+---> vrect
   |                                                            |
   |  ls_switch 1  <-- window (T, td) --  ls_switch 2           |
   |   qualify filter, latch, level shifter, tapered driver,    |
   |   NMOS switch (2 x 600 um)                                 |
   |      ^ below1        done1 |             ^ below2          |
   |  comparator 1 <------------+         comparator 2          |
   |   common gate, strobe replica         same                 |
   |      | ib1                                | ib2            |
   |  bias: beta multiplier with start-up -----+                |
   |                                                            |
   |  dline: qualified T latch, 7-bit delay line  --> T, td     |
   |  dll_ctrl (logic): sign samplers, search, tracking --> code|
   +------------------------------------------------------------+
```

## Operating conditions

| Parameter | Value |
|---|---|
| Carrier | 6.78 MHz |
| Receive coil | 2 ohm, 1.408 uH, series-tuned by 391 pF (Q of 30) |
| EMF | 3 to 5 V peak |
| Load, full range | 10 mA |
| Load, light range | 1 mA |
| Output capacitors | 200 pF on-chip MIM, 1 uF off-chip with 20 mOhm ESR |
| vdd18 | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Corners | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, low) |

## Rows at every corner

<!-- rows: begin -->
<!-- rows: end -->

## Efficiency over load and amplitude

## The loop against a fixed delay

## The passive bridge that the IP replaces

The passive cross-coupled bridge has the IP's PMOS pair and two NMOS of the switches' width whose gates sit on
the opposite AC node, and no comparator, delay line or logic. With the same coil and load resistor (`make
passive`, `doc/passive.md`, schematic, outside CI) its efficiency falls as the EMF rises, because its NMOS stay
on while the coil current reverses, and the charge that flows back out of the output grows with the swing.

| EMF peak | Corner | Passive bridge: efficiency | Passive bridge: reverse charge | IP: efficiency (tran_full) |
|---|---|---|---|---|
| 3 V | tt, ss_cold, ff_hot | 75.7, 78.5, 72.8% | 35.2, 32.1, 36.9% | refused at every corner (two operating levels) |
| 4 V | tt, ss_cold, ff_hot | 51.7, 53.2, 51.4% | 65.1, 64.6, 64.0% | 91.6, 91.6, 90.7% |
| 5 V | tt, ss_cold, ff_hot | 35.7, 36.3, 36.4% | 78.1, 78.2, 76.6% | 92.6, 92.6, 91.8% |

The IP's figures are from the clean-clone CI run named in the table of rows.

## Lock after amplitude steps

## Control current

The control current is what the comparators, the bias and the level shifters draw from vctl plus the delay
line's and latches' current from vdd18, with the switches' gate charge left out. In the clean-clone CI run it is
189 uA at 4 V peak and 209 uA at 5 V peak in the full range at tt (limit 300 uA); the 3 V peak run is refused, so
its figure is withheld. The logic runs as XSPICE gates in these runs, so its own current (2 uA at tt, from one
transistor-level run outside CI) is not included. The model bench's control-supply bench gives 142 uA from vctl
at 3.0 V at tt for both comparators, the bias and both switches, and the delay line draws 35 uA from vdd18.

## Layout

The comparators and the bias are drawn in Magic and extracted; their figures against the schematics are in
`doc/layout.md`.

![Comparator layout](layout_comparator.png)

![Bias layout](layout_bias.png)

## What was not run

- No whole-circuit run at 3 V peak in the full range gives an efficiency, because the output moves between two
  operating levels through the window. The model finds such a jump too (at ss_cold, 4 V peak) and weights the
  two levels.
- The light range's efficiency, lock and dither are not judged in every run (see `signoff/pending`).
- The model's curves away from 10 mA and 1 mA are the model's alone; no transistor run covers them.
- The model's comparator delays are taken at vctl 3.0 V at every corner, because at ff_hot with vctl at 4.8 V
  the light range's replica never raises its strobe.
- No whole-circuit run was made at the crossings of the corners, and none with the logic at transistor level.
