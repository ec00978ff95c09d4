# gelpatch-rectifier

An active full-wave rectifier on SKY130 for the power receiver of a wirelessly charged wearable patch. It takes a
6.78 MHz series-tuned receive coil at 3 to 5 V peak and delivers 10 mA (full range) or 1 mA (light range, selected
by the `full` pin) at a rectified output of about 2 to 4.8 V.

The high side is a cross-coupled PMOS pair that commutates by itself. The low side has two NMOS switches, each
turned on by its own common-gate comparator when its drain falls below ground. Turn-off is predicted rather than
detected: the two halves conduct the same pulse half a period apart, so the end of one side's conduction, delayed
by half a period minus the loop's own delay, marks the current zero of the other side. A sign sampler looks at each
drain just after turn-off, and a small digital loop trims a 7-bit delay code until every turn-off lands just ahead
of the current zero.

A switch turns on only after its comparator has reported the drain below ground for about 7.3 ns, which is
longer than the ring of the floating AC nodes after each pulse can hold it there. The strobe that samples the
drain comes after the switch's gate has really fallen, delayed by a replica of the comparator's output path and
one more slow stage, so the sample shows whether the body diode still conducts about a nanosecond after
turn-off. A sample counts as late only if the gate turned on in that window, so a window that closed before
conduction reads as early. Eight periods after reset the code jumps to 48, which is early at every corner, so
the coil rings up on conducting switches. From the 18th rising edge of td a successive-approximation search tries
one bit of the code at a time, from the top. Each trial holds its code for two periods after one period at a rest
code 16 under the best early code so far, so that a late trial cannot carry into the next one, and it counts as
late if any of its three turn-offs read late on either side. The search ends at the 38th edge. Tracking then
steps one code a decision until a decision goes against it, which catches up with a search decision that the
grey zone near the lock point got wrong, and after that steps once four decisions in a row agree, or eight for a
second step the same way. Every change of `full` starts over from code 48.

## Block diagram

```
            coil (ac1, ac2)
                 |
   +-------------+--------------------------------------------+
   |  hs_pair: cross-coupled PMOS  ---------------------------+---> vrect
   |                                                            |
   |  ls_switch 1  <-- window (T, td) --  ls_switch 2           |
   |   latch, level shifter, driver,       same, mirrored       |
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

| Block | Source | Supply | Contents |
|---|---|---|---|
| hs_pair | `xschem/hs_pair.sch` | vrect | cross-coupled pfet_g5v0d10v5 pair, 2 x 600 um a side |
| ls_switch (x2) | `xschem/ls_switch.sch` | vdrv, vctl, vdd18 | turn-on qualification (below must last about 7.3 ns), window gate latch and interlock (kit cells), level shifter, tapered driver, nfet_g5v0d10v5 switch in two 600 um halves, gate sense, strobe request after an RC wait of about 3.5 ns in the light range and 2 ns in the full range |
| comparator (x2) | `xschem/comparator.sch` | vctl, vdd18 | common-gate input pair, bias halved in the light range, 1.8 V outputs, replica path for the strobe, gated by the strobe request |
| bias | `xschem/bias.sch` | vctl | beta multiplier with start-up, 10 uA to each comparator |
| dline | `xschem/dline.sch` | vdd18 | qualified T latch (x4 cells, 55 fF on each latch node), 8 current-starved stages with switched MOS loads (3 coarse and 4 fine bits), biased from a switched-capacitor reference clocked by T |
| dll_ctrl | `rtl/dll_ctrl.sv` | vdd18 | sign samplers, successive-approximation search, up/down tracking |
| rectifier | `spice/rectifier.spice` | | top level: the blocks above |

The schematics are drawn by the scripts in `xschem/draw/` (`make schematics`), and netlisted by xschem into
`build/netlist/`. The comparator and the bias are also laid out, each by a Magic script in `layout/` (`make
layout`), and every bench simulates their extracted netlists. The wires between the blocks keep estimated loads
in the top level. The drawn cells, their checks and their figures against the schematics are described in
`doc/layout.md`.

| Top port | Direction | Level | Function |
|---|---|---|---|
| ac1, ac2 | inout | -0.8 to 5.3 V | coil terminals |
| vrect | out | 2.0 to 4.8 V | power output, fed only by hs_pair |
| vctl | in | tied to vrect outside | comparators, bias and level shifters |
| vdrv | in | tied to vrect outside | switch drivers only |
| vdd18 | in | 1.8 V +-10% | delay line, gate latches and logic |
| gnd | | 0 V | ground and substrate |
| full | in | 1.8 V logic | 1 selects full switch width and comparator bias, 0 half of each |
| rst_n | in | 1.8 V logic | reset, active low: holds both switches off from the vctl side (as does a missing vdd18), and clears T and the logic's code and search; the gate latches are not cleared but cannot reach the gates |
| code6..code0, locked | out | 1.8 V logic | delay code and search-done flag, for observation |

## Results

The figures below are from the clean-clone CI run of commit 697e6c3 (`.ci/run`, which runs `make test`: SIGNOFF
PASS on the core configuration; on the rectifier every failed row was in `signoff/pending`, but the faults check
failed, because the logic testbench stopped with an error status on the planted logic fault and so voided its
run). Commit 228493b lets the sign-off's bench report failing cases by their count; its clean-clone CI run ended
with exit 0, SIGNOFF PASS on the core and SIGNOFF OPEN on the rectifier with every fault caught, and the same
rows and figures, and so did the run of commit ff10ee3 (the last change to code), with nothing else running. Every bench
simulates the extracted comparators and bias, and the other blocks (switches, high side, delay line) as
schematics with estimated wire loads. The logic runs as XSPICE gates. A run whose output capacitors still took
more than 2% of the load charge over the measurement window gives no efficiency, reverse charge or control
current, but its lock and dither are judged. tran_full caps its time step at 0.5 ns and tran_light at 0.2 ns.

| Figure | Limit | Run | Value |
|---|---|---|---|
| Efficiency, 10 mA, full range | at least 75% | tran_full, tt, 4 and 5 V peak | 91.6% and 92.6% |
| | | tran_full, ss_cold, 4 and 5 V peak | 91.6% and 92.6% |
| | | tran_full, ff_hot, 4 and 5 V peak | 90.7% and 91.8% |
| | | tran_full, tt, ss_cold and ff_hot, 3 V peak | refused (22.5, 34.1 and 3.8% of the load charge in the capacitors) |
| Efficiency with mismatch, tt, 4 V peak | at least 75% | tran_full, four samples | 91.5 to 91.7% (met) |
| Efficiency, 1 mA, light range | at least 60% | tran_light, tt, 3 and 4 V peak | 80.6% and 80.2% |
| | | tran_light, ss_cold, 4 V peak | 80.8% |
| | | tran_light, ff_hot, 4 and 5 V peak | 77.2% and 75.6% |
| | | tran_light, ff_hot and ss_cold, 3 V peak, tt and ss_cold, 5 V peak | refused (3.1, 44.5, 110.9 and 30.4%) |
| Reverse charge, full range | at most 2% | tran_full, where judged | 0.50 to 0.71%, worst single cycle 0.73% |
| Lock, full range | at most 64 cycles | tran_full | 36 to 50 cycles in all nine runs, 36 to 46 in the mismatch samples (met) |
| Dither, full range | at most 1 step | tran_full | 0 or 1 step in every run and sample (met) |
| Lock and dither, light range | 64 cycles, 1 step | tran_light | 38 to 48 cycles with 1 step in seven runs; not locked at tt, 5 V peak (the switches miss turn-ons) and ss_cold, 5 V peak (the code spans 59 to 61) |
| Turn-off against the current zero | 0.5 to 2.5 ns before, planned | tran_full, tran_light | full range 0.92 to 2.51 ns before at tt, 4 and 5 V, 0.68 to 2.47 ns at ff_hot, 2.11 to 4.13 ns at ss_cold, 0.77 to 3.01 ns in the mismatch samples, and up to 0.07 ns after at tt, 3 V peak (refused run); light range 0.81 to 2.40 ns before where locked |
| Strobes and T edges | one strobe a side and two T edges a period | every tran_full run | 1.00 and 2.00 |
| Control current, full range, tt | at most 300 uA | tran_full, tt, 4 and 5 V peak | 189 and 209 uA (logic current not included) |
| Comparator offset sigma, both ranges | at most 5 mV | cmp_offset, 40 samples, worst corner | 1.62 mV (ss_cold, light range, extracted); the same bench gave 2.33 to 2.45 mV on another draw order (Drawn core, Schematic against extracted), so the 40-sample figure holds only to about a third |
| Bias start-up after vctl passes 2.0 V | at most 2 us | bias_startup, worst corner | 0.41 us (ff_hot, extracted) |
| Bias settling after a 0.3 V step | at most 1000 ns | bias_step, worst corner | 224.5 ns (ss_cold, extracted) |
| Logic testbench failures and unknown outputs | 0 | logic_tb | 0 and 0 (449 cases) |
| Model efficiency against transistors, 10 mA, 4 V peak, full range | at most 2 points | model, tt, ss_cold, ff_hot | 0.35, 0.55 and 0.34 points (model 91.73, 91.88, 90.86% against 91.38, 91.33, 90.52% on transistors at the model's codes 80, 63 and 90) |
| Worst setup and hold slack, slow and fast corners | at least 0 ns | logic_flow | 1.527 ns (slow) and 0.212 ns (fast) |
| Routing violations of the logic | 0 | logic_flow | 0 |
| Planted faults | each caught | both configurations | the dip turn-on and the short qualify resistor by ls_dip_reject, the layout fault by lvs, the logic fault by logic_bench (failures = 437); in the clean-clone CI run of commit 228493b |
| Switch gate during a 5.5 ns ring dip (own row) | at most 0.5 V | ls_turnon, worst corner | 7.3 nV |
| Switch gate before release, power-up in order (own row) | at most 0.5 V | power_seq, 5 V peak, worst corner | 0.49 V (ff_hot) |
| Current drawn back from vrect before release (own row) | at most 5 mA | power_seq, 5 V peak, worst corner | 1.67 mA (ff_hot) |
| Largest gate-source, gate-drain, drain-source voltage (own rows) | at most 5.5 V | device_stress, 5 V peak, vrect 4.8 V, periods 8 to 40 | 5.64, 5.72 and 5.64 V (ss_cold, PMOS pair), 5.43, 5.47 and 5.43 V (ff_hot) (not met) |
| Delay at code 8 and code 119 (own rows) | at most 36 ns, at least 74 ns | dline, worst corners | 33.96 ns (ss_cold), 78.90 ns (ff_hot) |
| Delay line fine step | 0.5 ns | dline, tt, ss_cold, ff_hot | 0.492, 0.485 and 0.478 ns |
| Smallest and largest code step (own rows) | above 0, at most 0.5 ns | dline, worst corners | -0.06 ns (tt), 0.67 ns (ss_cold) |
| Overshoot of the line's reference loop (own row) | at most 20% | dline_loop, worst corner | 9.4% (ff_hot) |
| DRC errors, LVS, planted layout fault | 0, match, caught | core configuration | 0 in both decks, match, caught by lvs |

Every judged run is locked by the bench's rule (locked flag, code off the end stops and within one step, a
turn-on in every half period, no turn-off more than 0.5 ns late). The strobe request waits about 3.5 ns in the
light range and 2.7 ns in the full range (at tt), so at tt and ff_hot every full-range turn-off of a judged run
now lies 0.68 to 2.51 ns before its current zero. At ss_cold the strobe path is slower and the full range still
turns off up to 4.1 ns early. Every 3 V peak full-range run is refused. At tt and ss_cold the output falls or
rises by millivolts through the window between the two operating levels that the rectifier has at 3 V peak, and
at ff_hot it still rose by about 2 mV after the start-up source let go (3.8%, judged at 88.1% in the previous CI
run). In the light range ff_hot, 3 V peak was refused at 3.1% (judged at 77.8% before). In the light range at tt,
5 V peak the switches miss turn-ons and the loop does not lock, and at ss_cold, 5 V peak the code walks over two
steps. A search trial still drives the AC nodes past both rails, and the PMOS pair sees up to
5.72 V. These rows, the delay line's coarse steps and their causes stand in `signoff/pending`.

The whole of CI took 179.3 CPU minutes (user and system, printed by `.ci/run`) and 24.6 minutes on eight cores,
in the clean-clone CI run of commit ff10ee3 with nothing else running on the machine. The whole-circuit runs took
134 of them (tran_full 294 to 351 s and tran_light 372 to 461 s of CPU each, eight runs at once), the model bench
12.9 (249 to 278 s a corner), the delay line's two benches 10.7, the offset bench 8.7, the sequencing and stress
benches 6.8 and the logic's flow 1.8 (`make test` prints each run's CPU time and the total). The same CI at
commit 697e6c3 took 187.7 CPU minutes. That is over the 160 CPU minutes that a 2-core machine can finish within a
CI run's 120 minutes, and it stands in `signoff/pending`.

## Running it

The project needs the sign-off command `signoff` on the PATH, together with ngspice, xschem, Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME` and the SKY130 PDK under
`$PDK_ROOT`, and Python with NumPy, pytest and matplotlib. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Build the netlists and run the main job, the full-range transient at typical and 4 V peak:

    make all && signoff sim signoff/rectifier.toml tran_full --corner tt --at vpk=4 --samples 0

Run the tests (pytest, the logic testbench and the whole sign-off of both configurations, then the pending
list):

    make test

Recorded sweeps outside CI: `make model-sweep`, `make passive`, `make code-sweep`, `make stress`,
`make solver-check` and `make crossings`; `make logic-flow` runs the logic's flow alone.

`.ci/run` installs what the tests use and runs `make test`.

## Verification

Every row of the specification is in `signoff/rectifier.limits.toml`, an unchanged copy of the locked limits,
which `signoff/rectifier.toml` includes. The drawn cells have a configuration of their own, `signoff/core.toml`
(DRC, LVS, extraction, the offset and start-up rows on the extracted cells, and a planted layout fault), which
includes `signoff/core.limits.toml`, an unchanged copy of the core's limits. The benches are plain ngspice decks
in `benches/`.

| Bench | What it runs | Figures |
|---|---|---|
| tran_full | whole rectifier, 10 mA, full range, 3, 4 and 5 V peak | eff_pct, reverse_pct, reverse_gate_pct, reverse_swing_pct, lock_cycles, lock_ok, dither_steps, ictrl_ua, iload_ma, cap_share_pct, turn-off offsets of each side, t_edges_per_period, strobes per period, on-times |
| tran_light | the same at 1 mA, light range | the same |
| cmp_offset | one comparator with its bias, 40 mismatch samples a corner and range | offset_mv, tcmp_ns, icmp_ua |
| bias_startup | supply ramp from 0 to vrect in 10 us | t_start_us |
| bias_step | 0.3 V supply step up and back | t_settle_ns |
| ls_turnon | one switch with its window open: a 5.5 ns ring dip of below, then a real pulse | dip_gate_v, t_on_ns |
| power_seq | whole rectifier at 5 V peak: vrect ramped up first, vdd18 at 1 us, rst_n released at 2 us | seq_gate_v, seq_back_ma, seq_vdd18_ma |
| device_stress | whole rectifier at 5 V peak, light range, 0.1 mA, output charged to 4.8 V, every node saved over periods 33 to 40 | vgs_max_v, vgd_max_v, vds_max_v of the thick-oxide devices |
| dline | the delay line stepped through every code that a fine or coarse step needs, with ring dips on the inputs | d0_ns, d127_ns, fine_step_ns, step_min_ns, step_max_ns, step_faults, dskew_ns, tedges, td_runts, idd_ua, reach_lo_ns, reach_hi_ns, settle_periods |
| dline_loop | the line's switched-capacitor reference after a 5% step of the carrier period | loop_track_pct, loop_overshoot_pct, loop_settle_periods |
| logic_tb | self-checking RTL testbench with a plant model, every target code | failures, unknown_outputs |
| logic_flow | `rtl/dll_ctrl.sv` through the kit's stock OpenROAD flow on sky130hd, timed at slow and fast Liberty corners with a 5% derate | setup_slack_ns, hold_slack_ns, route_violations |
| model | the model's block benches at the corner, the model at 10 mA, 4 V peak, full range, and the whole rectifier at the model's code and balance | eta_error_pts, eta_model_pct, eta_transistors_pct, the model's code, lock, output and turn-offs, the transistors' output and capacitor share |

A whole-circuit run settles on its own 1 uF capacitor (20 mOhm ESR), which is on the output from the start and
is precharged to an estimate of the balance, and the coil starts on its estimated steady state. Once the loop
raises its locked flag, a bench-only source outside the IP adds a multiple of the net output current (80 times
at 10 mA, 400 times at 1 mA), filtered by traps at the carrier and its first three harmonics, so the output
settles as on a capacitor that many times smaller. A damping term on the output's deviation from its own
low-pass keeps it from ringing against the coil's envelope. The source ramps to zero from period 56 to 60. The
run is 96 periods long, and the last 32 are measured with the 1 uF alone. The measurement
(`gelpatch/measure.py`) refuses a window in which the source still acts or the output capacitors take more
than 2% of the load charge.

Efficiency is output energy (load plus the change in the output capacitors) over the energy into the coil
terminals and the 1.8 V rail. Reverse charge is the negative part of the current out of the vrect pin as a share
of the positive part, over the window (`reverse_pct`) and in the worst single carrier period (`reverse_cycle_pct`,
each period running from the middle of one of switch 1's half periods to the next). It is also split into the
part that flows while a switch's gate is above its threshold (`reverse_gate_pct`) and the part while both are
below (`reverse_swing_pct`). The lock cycle is the first period after reset from which the code never again spans
more than two adjacent values. A run counts as locked only if, over the last 32 periods, the locked flag stays
high, the code stays strictly between 0 and 127 and spans at most one step, each switch turns on in every period,
and no turn-off comes later than 0.5 ns after its current zero. Otherwise `lock_cycles` is printed as the number
of recorded periods plus one, `lock_ok` as 0, and the reason on stderr. Dither is the code's span over the last
32 periods. Turn-off offsets (gate fall minus the zero of the coil current that ends the conduction) are printed
for each side. A turn-off is taken where the gate falls through 0.65 V, the threshold of one 600 um switch half
at ff_hot (0.1 uA per square, the lowest of the three corners), so that it is never read before the channel
stops. T edges and strobes are found on the whole record and counted inside the window.

When the output is still settling, the measurement withholds only the figures that this spoils (efficiency,
reverse charge and control current) and says why on stderr. Lock, dither, turn-offs, edges and the capacitors'
share are still printed, so the lock and dither rows are judged in every run, and a withheld figure fails its
row as a run that gave no value.

The logic runs in the whole-circuit benches as the Yosys synthesis of `rtl/dll_ctrl.sv` to generic gates, written
as XSPICE digital gates, because the same logic at transistor level costs several times the CPU budget of a run.
Its own supply current is therefore not in the efficiency and control-current figures. The synthesis to
sky130_fd_sc_hd cells (`make logic`) and the conversion of that netlist to kit-cell SPICE are kept and built.

Each block's shortest bench was also run once, outside CI, at the crossings of the corners that the
specification's ranges allow (`make crossings`, recorded in `doc/crossings.md`).

The whole-circuit benches' solver setting is compared once, outside CI, with reltol 1e-4 on the same circuit at a
held code (`make solver-check`, tt, 4 V peak, code 82). At tran_full's 0.5 ns step the efficiency was 91.58
against 91.74% and the reverse charge 0.517 against 0.521%, but the turn-offs read 0.8 to 1.6 ns earlier than at
reltol 1e-4 (run once on this change; design notes, Simulation).

## The model

`gelpatch/model.py` integrates the series-tuned coil and the bridge in time, because the bridge conducts in
pulses and the current is far from sinusoidal. The coil and the two AC nodes are solved by second-order backward
differences with a 0.05 ns step. Each AC node carries its own capacitance and its coupling to the other node, the
high side is a table of one PMOS side's current over its source-gate and source-drain voltages, and each switch
is a table of its current over its drain voltage, on at its gate drive or off with its body diode. The
comparators are inertial delays at their threshold (a lift past ground shorter than the comparator's delay is
never seen), a switch turns on once `below` has held for the qualify time inside its window with the other gate
off, and turns off after the window closes. T, td, the strobes and the sign samplers follow the circuit's
timing, and the search and tracking are the logic's registers, step by step (a pytest case drives the RTL in
Icarus and the model's logic with the same random turn-ons and samples and compares the codes). Control power
comes from the control supply (vctl), the drivers' charge (vdrv, both taken from the output) and the 1.8 V rail.

Every figure of the model comes from block benches that the model bench simulates at the corner
(`gelpatch/model_power.py` and `gelpatch/model_timing.py`): the switch tables through the switch's own driver at
gate drives of 2 to 5 V, the high side from a DC sweep of the PMOS pair, the AC-node capacitances with every
cell on the node, the control supply's currents and charges with both switches and comparators running at the
carrier, the comparator's threshold, its delays as the drain falls at 1 V/ns and rises at 0.5 V/ns and its
replica's delay as at a turn-off (at vctl 3.0 V, see `signoff/pending`, replica_ff_hot), the switch's qualify,
turn-on, turn-off and strobe-request delays, the line's arm filter, T latch delays, and its delays at codes 32,
64, 96 and 112. No factor is fitted.

The model bench locks the model's loop from reset, balances the output at the code where it locked, and then
runs the whole rectifier on transistors for 20 periods with the code held at that code, starting from the
model's balance and coil state, measuring the last 8 (the line's reference settles within 10). Where the
output's current jumps between two levels at one voltage at the held code (as the transistors do at 3 V peak),
the model takes the output as hopping between them, weights each level's figures by the share of time that
makes the mean current the load's, and prints `model_levels` as 2. `eta_error_pts` is
the difference of the two efficiencies. Holding the code keeps the comparison to the efficiency model, and
keeps the run to about a fifth of a tran_full run.

Outside CI, `make model-sweep` sweeps the model over load (0.5 to 12 mA at 4 V peak) and EMF peak (3 to 5 V at
the nominal load) in both ranges at each corner, with the loop and with the line held at a fixed baseline
delay, and runs amplitude steps of 5 to 3 V and 3 to 5 V after lock; it writes `doc/model_sweep.md`. The fixed
baseline delay is the line's delay at the code that the loop holds at tt, 4 V peak and each range's nominal
load: a rectifier without the loop would be trimmed to it once, at the typical corner, and the sweep shows what
the loop gains over that trim at the other corners and loads. `make passive` runs the passive cross-coupled
bridge that the IP replaces, with the same PMOS pair, NMOS of the switches' width, coil and load resistor, at
3, 4 and 5 V peak at each corner, into `doc/passive.md`.

## The logic flow

`make logic-flow` (`scripts/logic_flow.py`, `flow/`) takes `rtl/dll_ctrl.sv` through the stock
OpenROAD-flow-scripts on sky130hd to a routed block, and times the routed database with OpenSTA at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, one at a time, with a 5% derate on cells and
nets. The kit has no Liberty file at 1.98 V, so the fast corner is the nearest one, and both corners use the
kit's one extraction model. The clocks are td (both edges), the two strobes and the two off signals at the
carrier's period, placed where the circuit puts them (`flow/constraint.sdc`). The code and locked outputs carry
no output constraint (`signoff/pending`, logic_code_timing).

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| switch turned on by the raw below signal | `tests/faults/ls_unqualified_turn_on.patch` | ls_dip_reject |
| qualify resistor drawn at a tenth of its length, which also moves the model's qualify and turn-on delays | `tests/faults/ls_short_qualify_resistor.patch` | ls_dip_reject |
| tracking's run rule inverted in the logic | `tests/faults/dll_run_rule_inverted.patch` | logic_bench (logic_tb) |
| bias mirror device drawn at the wrong width | `tests/faults/bias_mirror_wrong_width.patch` | lvs, core configuration |

The datasheet is `doc/datasheet.md`; its table of rows and its plots are written by `scripts/datasheet.py` from
the runs that it names.

The design review's findings and the runs that cover them are in `doc/design_review.rst`, and the design failures
met so far, with their causes and fixes, are in `doc/design_notes.md`.
