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

## Lock after amplitude steps

## Control current

## Layout

The comparators and the bias are drawn in Magic and extracted; their figures against the schematics are in
`doc/layout.md`.

![Comparator layout](layout_comparator.png)

![Bias layout](layout_bias.png)

## What was not run
