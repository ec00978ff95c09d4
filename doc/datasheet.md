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

This table is written by `scripts/datasheet.py` from the clean-clone CI run of commit 697e6c3 (2026-12-24, eight cores, nothing else running), and is not edited by hand.

| Row | Limit | Where | Value | Margin | Met | Source |
|---|---|---|---|---|---|---|
| Efficiency, 10 mA, full range, typical | at least 75% | tt vpk=4 | 91.6% | 16.6% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range, typical | at least 75% | tt vpk=5 | 92.64% | 17.64% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range, typical | at least 75% | tt vpk=3 | no value | | no | |
| Efficiency, 10 mA, full range | at least 75% | ff_hot vpk=4 | 90.69% | 15.69% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | ff_hot vpk=5 | 91.82% | 16.82% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | ss_cold vpk=4 | 91.59% | 16.59% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | ss_cold vpk=5 | 92.63% | 17.63% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | tt vpk=4 | 91.6% | 16.6% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | tt vpk=5 | 92.64% | 17.64% | yes | schematic, read from the run's log |
| Efficiency, 10 mA, full range | at least 75% | ff_hot vpk=3 | no value | | no | |
| Efficiency, 10 mA, full range | at least 75% | ss_cold vpk=3 | no value | | no | |
| Efficiency, 10 mA, full range | at least 75% | tt vpk=3 | no value | | no | |
| Efficiency, 1 mA, light range | at least 60% | ff_hot vpk=4 | 77.2% | 17.2% | yes | schematic, read from the run's log |
| Efficiency, 1 mA, light range | at least 60% | ff_hot vpk=5 | 75.55% | 15.55% | yes | schematic, read from the run's log |
| Efficiency, 1 mA, light range | at least 60% | ss_cold vpk=4 | 80.82% | 20.82% | yes | schematic, read from the run's log |
| Efficiency, 1 mA, light range | at least 60% | tt vpk=3 | 80.55% | 20.55% | yes | schematic, read from the run's log |
| Efficiency, 1 mA, light range | at least 60% | tt vpk=4 | 80.22% | 20.22% | yes | schematic, read from the run's log |
| Efficiency, 1 mA, light range | at least 60% | ff_hot vpk=3 | no value | | no | |
| Efficiency, 1 mA, light range | at least 60% | ss_cold vpk=3 | no value | | no | |
| Efficiency, 1 mA, light range | at least 60% | ss_cold vpk=5 | no value | | no | |
| Efficiency, 1 mA, light range | at least 60% | tt vpk=5 | no value | | no | |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ff_hot vpk=4 | 0.5008% | 1.499% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ff_hot vpk=5 | 0.6848% | 1.315% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ss_cold vpk=4 | 0.5125% | 1.487% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ss_cold vpk=5 | 0.7121% | 1.288% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | tt vpk=4 | 0.5277% | 1.472% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | tt vpk=5 | 0.6991% | 1.301% | yes | schematic, read from the run's log |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ff_hot vpk=3 | no value | | no | |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | ss_cold vpk=3 | no value | | no | |
| Reverse charge after lock, share of forward charge, 10 mA, full range | at most 2% | tt vpk=3 | no value | | no | |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | tt vpk=3 | 40 cycles | 24 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | tt vpk=4 | 36 cycles | 28 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | tt vpk=5 | 38 cycles | 26 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ss_cold vpk=3 | 48 cycles | 16 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ss_cold vpk=4 | 50 cycles | 14 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ss_cold vpk=5 | 40 cycles | 24 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ff_hot vpk=3 | 46 cycles | 18 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ff_hot vpk=4 | 36 cycles | 28 cycles | yes | schematic |
| Carrier cycles from start-up to lock, full range | at most 64 cycles | ff_hot vpk=5 | 40 cycles | 24 cycles | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | tt vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | tt vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | tt vpk=5 | 0 steps | 1 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ss_cold vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ss_cold vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ss_cold vpk=5 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ff_hot vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ff_hot vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, full range | at most 1 steps | ff_hot vpk=5 | 1 steps | 0 steps | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | tt vpk=3 | 41 cycles | 23 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | tt vpk=4 | 46 cycles | 18 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | tt vpk=5 | 96 cycles | -32 cycles | no | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ss_cold vpk=3 | 42 cycles | 22 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ss_cold vpk=4 | 46 cycles | 18 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ss_cold vpk=5 | 96 cycles | -32 cycles | no | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ff_hot vpk=3 | 38 cycles | 26 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ff_hot vpk=4 | 48 cycles | 16 cycles | yes | schematic |
| Carrier cycles from start-up to lock, light range | at most 64 cycles | ff_hot vpk=5 | 38 cycles | 26 cycles | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | tt vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | tt vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | tt vpk=5 | 0 steps | 1 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ss_cold vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ss_cold vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ss_cold vpk=5 | 2 steps | -1 steps | no | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ff_hot vpk=3 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ff_hot vpk=4 | 1 steps | 0 steps | yes | schematic |
| Code dither after lock, fine steps peak to peak, light range | at most 1 steps | ff_hot vpk=5 | 1 steps | 0 steps | yes | schematic |
| Efficiency with mismatch, 10 mA, full range, every sample | at least 75% | tt vpk=4 sample 1 | 91.63% | 16.63% | yes | schematic |
| Efficiency with mismatch, 10 mA, full range, every sample | at least 75% | tt vpk=4 sample 2 | 91.49% | 16.49% | yes | schematic |
| Efficiency with mismatch, 10 mA, full range, every sample | at least 75% | tt vpk=4 sample 3 | 91.52% | 16.52% | yes | schematic |
| Efficiency with mismatch, 10 mA, full range, every sample | at least 75% | tt vpk=4 sample 4 | 91.67% | 16.67% | yes | schematic |
| Efficiency, 10 mA, full range, typical (stretch) | at least 85% | tt vpk=4 | 91.6% | 6.603% | stretch | schematic, read from the run's log |
| Efficiency, 10 mA, full range, typical (stretch) | at least 85% | tt vpk=5 | 92.64% | 7.636% | stretch | schematic, read from the run's log |
| Efficiency, 10 mA, full range, typical (stretch) | at least 85% | tt vpk=3 | no value | | stretch | |
| Control current, full range, typical | at most 300 uA | tt vpk=4 | 188.7 uA | 111.3 uA | yes | schematic, read from the run's log |
| Control current, full range, typical | at most 300 uA | tt vpk=5 | 208.5 uA | 91.54 uA | yes | schematic, read from the run's log |
| Control current, full range, typical | at most 300 uA | tt vpk=3 | no value | | no | |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | tt full=1, sigma of 40 samples | 1.522 mV | 3.478 mV | yes | extracted |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | tt full=0, sigma of 40 samples | 1.605 mV | 3.395 mV | yes | extracted |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | ss_cold full=1, sigma of 40 samples | 1.522 mV | 3.478 mV | yes | extracted |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | ss_cold full=0, sigma of 40 samples | 1.62 mV | 3.38 mV | yes | extracted |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | ff_hot full=1, sigma of 40 samples | 1.524 mV | 3.476 mV | yes | extracted |
| Comparator input offset sigma, untrimmed, both bias ranges | at most 5 mV | ff_hot full=0, sigma of 40 samples | 1.59 mV | 3.41 mV | yes | extracted |
| Bias start-up time after the supply passes 2.0 V on a 10 us ramp | at most 2 us | tt | 0 us | 2 us | yes | extracted |
| Bias start-up time after the supply passes 2.0 V on a 10 us ramp | at most 2 us | ss_cold | 0 us | 2 us | yes | extracted |
| Bias start-up time after the supply passes 2.0 V on a 10 us ramp | at most 2 us | ff_hot | 0.4058 us | 1.594 us | yes | extracted |
| Bias settling to 2% after a 0.3 V supply step up and back | at most 1000 ns | tt | 186.5 ns | 813.5 ns | yes | extracted |
| Bias settling to 2% after a 0.3 V supply step up and back | at most 1000 ns | ss_cold | 224.5 ns | 775.5 ns | yes | extracted |
| Bias settling to 2% after a 0.3 V supply step up and back | at most 1000 ns | ff_hot | 143.5 ns | 856.5 ns | yes | extracted |
| Model efficiency against transistors, 10 mA, 4 V peak, full range | at most 2 points | tt | 0.3458 points | 1.654 points | yes | model against transistors |
| Model efficiency against transistors, 10 mA, 4 V peak, full range | at most 2 points | ss_cold | 0.5528 points | 1.447 points | yes | model against transistors |
| Model efficiency against transistors, 10 mA, 4 V peak, full range | at most 2 points | ff_hot | 0.3444 points | 1.656 points | yes | model against transistors |
| Logic bench failures | at most 0 | tt | 0 | 0 | yes | no netlist |
| Outputs unknown after reset | at most 0 | tt | 0 | 0 | yes | no netlist |
| Worst setup slack, slow and fast corners | at least 0 ns | tt | 1.527 ns | 1.527 ns | yes | no netlist |
| Worst hold slack, slow and fast corners | at least 0 ns | tt | 0.212 ns | 0.212 ns | yes | no netlist |
| Routing violations | at most 0 | tt | 0 | 0 | yes | no netlist |
| Switch gate during a 5.5 ns ring dip of its comparator, which must not turn it on | -0.1 to 0.5 V | tt | 1.754e-10 V | 0.1 V | yes | schematic |
| Switch gate during a 5.5 ns ring dip of its comparator, which must not turn it on | -0.1 to 0.5 V | ss_cold | 1.578e-10 V | 0.1 V | yes | schematic |
| Switch gate during a 5.5 ns ring dip of its comparator, which must not turn it on | -0.1 to 0.5 V | ff_hot | 7.284e-09 V | 0.1 V | yes | schematic |
| Delay line at code 8, which must reach down to the shortest delay the loop needs with 8 codes to spare | at most 36 ns | tt | 30.52 ns | 5.484 ns | yes | schematic |
| Delay line at code 8, which must reach down to the shortest delay the loop needs with 8 codes to spare | at most 36 ns | ss_cold | 33.96 ns | 2.039 ns | yes | schematic |
| Delay line at code 8, which must reach down to the shortest delay the loop needs with 8 codes to spare | at most 36 ns | ff_hot | 28.13 ns | 7.869 ns | yes | schematic |
| Delay line at code 119, which must reach up to the longest delay the loop needs with 8 codes to spare | at least 74 ns | tt | 81.71 ns | 7.714 ns | yes | schematic |
| Delay line at code 119, which must reach up to the longest delay the loop needs with 8 codes to spare | at least 74 ns | ss_cold | 86.45 ns | 12.45 ns | yes | schematic |
| Delay line at code 119, which must reach up to the longest delay the loop needs with 8 codes to spare | at least 74 ns | ff_hot | 78.9 ns | 4.899 ns | yes | schematic |
| Smallest delay step between adjacent codes, coarse boundaries included, which must be positive | at least 0 ns | tt | -0.05913 ns | -0.05913 ns | no | schematic |
| Smallest delay step between adjacent codes, coarse boundaries included, which must be positive | at least 0 ns | ss_cold | 0.1558 ns | 0.1558 ns | yes | schematic |
| Smallest delay step between adjacent codes, coarse boundaries included, which must be positive | at least 0 ns | ff_hot | 0.07259 ns | 0.07259 ns | yes | schematic |
| Largest delay step between adjacent codes, coarse boundaries included, at most one fine step | at most 0.5 ns | tt | 0.5425 ns | -0.04247 ns | no | schematic |
| Largest delay step between adjacent codes, coarse boundaries included, at most one fine step | at most 0.5 ns | ss_cold | 0.6734 ns | -0.1734 ns | no | schematic |
| Largest delay step between adjacent codes, coarse boundaries included, at most one fine step | at most 0.5 ns | ff_hot | 0.5314 ns | -0.03137 ns | no | schematic |
| T edges per period with ring dips on the comparator outputs | exactly 2 edges | tt | 2 edges | 0 edges | yes | schematic |
| T edges per period with ring dips on the comparator outputs | exactly 2 edges | ss_cold | 2 edges | 0 edges | yes | schematic |
| T edges per period with ring dips on the comparator outputs | exactly 2 edges | ff_hot | 2 edges | 0 edges | yes | schematic |
| Extra td edges made by code changes | at most 0 runts | tt | 0 runts | 0 runts | yes | schematic |
| Extra td edges made by code changes | at most 0 runts | ss_cold | 0 runts | 0 runts | yes | schematic |
| Extra td edges made by code changes | at most 0 runts | ff_hot | 0 runts | 0 runts | yes | schematic |
| Overshoot of the line's reference loop after a 5% step of the carrier period | at most 20% | tt | 8.572% | 11.43% | yes | schematic |
| Overshoot of the line's reference loop after a 5% step of the carrier period | at most 20% | ss_cold | 1.091% | 18.91% | yes | schematic |
| Overshoot of the line's reference loop after a 5% step of the carrier period | at most 20% | ff_hot | 9.394% | 10.61% | yes | schematic |
| Highest switch gate before rst_n is released, with vrect up first and vdd18 later | at most 0.5 V | tt vpk=5 | 0.4832 V | 0.01683 V | yes | schematic |
| Highest switch gate before rst_n is released, with vrect up first and vdd18 later | at most 0.5 V | ss_cold vpk=5 | 0.4501 V | 0.04992 V | yes | schematic |
| Highest switch gate before rst_n is released, with vrect up first and vdd18 later | at most 0.5 V | ff_hot vpk=5 | 0.485 V | 0.01498 V | yes | schematic |
| Largest current drawn back from vrect before rst_n is released | at most 5 mA | tt vpk=5 | 1.661 mA | 3.339 mA | yes | schematic |
| Largest current drawn back from vrect before rst_n is released | at most 5 mA | ss_cold vpk=5 | 1.641 mA | 3.359 mA | yes | schematic |
| Largest current drawn back from vrect before rst_n is released | at most 5 mA | ff_hot vpk=5 | 1.667 mA | 3.333 mA | yes | schematic |
| Largest gate-source voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ss_cold vpk=5 | 5.636 V | -0.136 V | no | schematic |
| Largest gate-source voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ff_hot vpk=5 | 5.431 V | 0.069 V | yes | schematic |
| Largest gate-drain voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ss_cold vpk=5 | 5.715 V | -0.215 V | no | schematic |
| Largest gate-drain voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ff_hot vpk=5 | 5.467 V | 0.033 V | yes | schematic |
| Largest drain-source voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ss_cold vpk=5 | 5.636 V | -0.136 V | no | schematic |
| Largest drain-source voltage of any thick-oxide device, vrect at 4.8 V | at most 5.5 V | ff_hot vpk=5 | 5.431 V | 0.069 V | yes | schematic |

<!-- rows: end -->

The comparator offset sigma above is over one set of 40 mismatch draws. The same bench gave 2.33 to 2.45 mV on
another draw order (Drawn core, Schematic against extracted), so the 40-sample figure holds only to about a
third.

## Efficiency over load and amplitude

The curves come from the model (`make model-sweep`, `doc/model_sweep.md`), which takes every device figure from
block benches at each corner. The points are the whole-circuit transistor runs of the clean-clone CI run of
commit 697e6c3 at each range's nominal load, where that run gave an efficiency; the model bench of the same run
put the model within 0.35, 0.55 and 0.34 points of the transistors at tt, ss_cold and ff_hot (10 mA, 4 V peak).
The passive bridge's runs are the squares.

![Efficiency over load](datasheet_eff_load.png)

![Efficiency over EMF peak](datasheet_eff_amplitude.png)

In the model the full range's efficiency is 88.5 to 93% at 10 mA over 3 to 5 V peak at every corner, and falls
below 75% at about 1 mA, where the control supply's 120 to 190 uA (at 3 V) and the commutation swing of the AC
nodes are no longer small beside the output. The light range halves the switch width and the comparators' bias,
and in the model gives 75.5 to 81.9% at 1 mA; it also runs at higher loads there, up to 92% at about 9 mA. On
transistors the light range does not lock at tt and ss_cold, 5 V peak (clean-clone CI run of commit 697e6c3): at
tt the switches miss turn-ons, and at ss_cold the code walks over two steps. The model's lock from
reset takes 37 to 43 cycles at every point of the sweep.

## The loop against a fixed delay

The baseline is the delay line held at a fixed delay: the delay at the code that the loop holds at tt, 4 V peak
and the range's nominal load (64.69 ns in the full range, 61.53 ns in the light range), as a rectifier without the
loop would be trimmed to once. In the model sweep the loop's efficiency lies between 1.0 points below and 1.5
points above this baseline's at every corner, load and peak (the largest gaps at about 0.5 mA in the light
range), and at 10 mA and 4 V peak in the full range the two reverse charges agree within 0.02 points (1.09 to
1.14%). Where they differ, the loop's is up to 3.2 points higher (ss_cold, 0.58 mA in the full range, where
the loop's delay is about 3 ns shorter than the trimmed one) and up to 0.8 points lower. So in the model, at
these three corners, the loop saves no reverse charge against a delay trimmed at tt.

![Reverse charge over load, loop and fixed delay](datasheet_reverse.png)

Two things make the baseline this good, and both are assumptions in its favour. The baseline holds the same
nanoseconds at every corner, which the line itself only does because its reference is a switched capacitor
clocked by T; a plain RC or inverter delay moved by -24% to +40% over the corners on the project's first line
(design notes, Delay line), which at 65 ns is 16 ns early or 26 ns late. And the comparator and driver delays that
the loop takes out move by only about 3 ns between the corners here (the comparator's delay at
a turn-off is 3.2, 4.5 and 6.1 ns at ff_hot, tt and ss_cold in the model bench). The loop also tracks what the model does not
hold still: comparator offset in mismatch (the four mismatch samples in CI lock at codes 59 to 76 against 82
without mismatch, at 91.5 to 91.7%), and the carrier's period.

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

In the model, after lock at one EMF peak the peak steps to the other at period 64, with the 1 uF output and its
load. The code moves by at most two steps, and stays within one step from the first to the eighth cycle after the
step, at every corner and range (`doc/model_sweep.md`). Lock from reset takes 37 to 48 cycles in the same runs.
The transistor runs lock in 36 to 50 cycles in the full range (clean-clone CI run of commit 697e6c3); no
transistor run steps the amplitude in CI (the stress bench's 5 to 3 V step is a recorded run outside CI).

## Control current

The control current is what the comparators, the bias and the level shifters draw from vctl plus the delay
line's and latches' current from vdd18, with the switches' gate charge left out. In the clean-clone CI run it is
189 uA at 4 V peak and 209 uA at 5 V peak in the full range at tt (limit 300 uA); the 3 V peak run is refused, so
its figure is withheld. The logic runs as XSPICE gates in these runs, so its own current is left out of the
efficiency and control-current figures; it has not been measured in a run that the project keeps. In the model
bench of the same run, the control-supply bench draws 142 uA from vctl at 3.0 V at tt (120 uA at ss_cold, 194 uA
at ff_hot) for both comparators, the bias and both switches, and the delay line draws 35 uA from vdd18 at tt.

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
