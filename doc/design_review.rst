Design review findings
======================

The plan was reviewed once before any circuit existed, by reviewers who had no part in it and who worked
concrete cases through it. Each finding below changed the plan. The table keeps, for each finding, the case
that breaks the unfixed plan, how serious it is, what was changed, and the test or run that now covers it.
"Done" means that test or run exists in the project and ran. "Open" means it is not built yet, or that it
ran and the case still fails.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - At 10 mA and 5 V peak the loaded Q of the coil is about 0.25, so the bridge conducts in pulses of 30 to
       60 ns with about 2.6 mA/ns at the current zero. A lateness of 3.4 ns, not 6.6 ns, then uses up the
       specification's 2% of reverse charge.
     - serious
     - The operating point assumes pulsed conduction. The loop aims every turn-off 0.5 to 2.5 ns early, and
       the model is to integrate the tank and bridge in time.
     - ``tran_full`` prints ``reverse_pct`` and the turn-off time relative to the current zero
       (``toff_early_ns``, ``toff_late_ns``) at 3, 4 and 5 V peak on every corner.
     - open (corners)
   * - DR-2
     - In the light range the floating AC nodes ring at 60 to 110 MHz after each pulse. A comparator edge from a
       ring dip would move the latch T and shift every later prediction.
     - serious
     - An edge of T counts only after its below signal has been high for about 12 ns.
     - ``tran_full`` and ``tran_light`` print ``t_edges_per_period``, which must be exactly 2. The ``dline``
       bench puts a 5 ns ring dip on each side and prints ``tedges``.
     - done at tt
   * - DR-3
     - At 1 mA and 5 V peak the output settles with 200 ohm against 1 uF. A bench precharged from a formula
       still delivers several mA after 110 periods and judges the row at the wrong load.
     - serious
     - Every whole-circuit deck finds its own operating point in its run (a short run on 22 nF, then the real
       1 uF precharged to the voltage found) and refuses to report when the capacitors take more than 2% of
       the load charge over the window.
     - Both decks print ``iload_ma`` and ``cap_share_pct``. The pytest case
       ``test_settling_record_is_refused`` feeds a settling record that must be refused.
     - done
   * - DR-4
     - After a 20-period carrier gap, or a 5 to 3 V step with side 1 conducting last, a latch reset only by a td
       edge keeps switch 1 on and the coil current grows towards 0.3 A.
     - serious
     - Window gating: switch 2 may conduct only while T is high and td low, switch 1 only while T is low and td
       high. The window also closes at the switch's own T edge, and rst_n clears T and both latches.
     - ``make stress`` (carrier gap, amplitude step, both start phases, comparator offsets at plus and minus
       three sigma), with its result recorded in ``doc/stress.md``. It ran at tt only, on the design before the
       last two loop fixes, and two of its cases held a gate high for 75 ns against 73.7 ns.
     - open
   * - DR-5
     - At ss_cold, 3 V peak, low bias and +3 sigma offset, a fixed strobe comes before the comparator answers a
       late turn-off and locks 12 ns late. With half bias in the light range it locks 8 to 15 ns late.
     - serious
     - The strobe is delayed by a replica of the comparator's own output path on the same bias, supply and
       range, plus about 1 ns.
     - ``make code-sweep`` forces the code over the turn-off range and records where the sampled sign flips,
       in ``doc/code_sweep.md``. It ran at tt only, on the design before the last two loop fixes, and a few
       turn-offs up to 2 ns after the zero still read early on small pulses.
     - open
   * - DR-6
     - In the start-up search the logic decided on a sample taken under the code two clocks old, always kept
       bit 6 and locked after 65 to 72 periods.
     - serious
     - The code loads at the rising edge of td, when the line is empty. The next two turn-offs decide, one
       decision every two periods, with 14 periods of search after 4 periods of T, and the code saturates at
       both ends.
     - ``make test-logic``: the self-checking bench with a plant that applies a code only to edges launched
       after it, every target from 0 to 128 in both clock phases. ``tran_full`` and ``tran_light`` print
       ``lock_cycles``.
     - done at tt
   * - DR-7
     - In the light range at 5 V peak on ss_cold the conduction pulse is about 30 ns and the turn-on path was
       23 ns, so the switch barely conducts and some half periods give no strobe.
     - serious
     - The turn-on path is budgeted at 12 ns at ss_cold in both ranges, with the specification's half
       comparator bias kept. A strobe is taken every half period when the window closes, whether or not the
       switch turned on.
     - ``tran_light`` prints each switch's on-time (``ton1_ns``, ``ton2_ns``) and strobes per period. The
       ``ls_turnon`` bench prints the switch's own part of the turn-on path (11.5 ns at ss_cold), which grew by
       the ring-dip qualification of RV-1, so the 12 ns budget is exceeded once the comparator's delay is added.
     - open (budget)
   * - DR-8
     - At 10 mA, 5 V peak, ff_hot, 1,600 um of PMOS puts 3.8 pF on each AC node, which returns 1.6% of the
       charge to the coil at each commutation. With 3 ns of lateness the total is 2.04%.
     - serious
     - Reverse charge is budgeted as swing plus lateness, with C_AC at most 3 pF. Width moved from the PMOS
       pair to the NMOS switches.
     - ``tran_full`` at 5 V peak on every corner, and the forced-code sweep 6 steps either side of lock. Each
       AC node carries 1,200 um of PMOS drain, the other side's 1,200 um PMOS gate and 1,200 um of NMOS drain,
       and its capacitance has not been extracted yet.
     - open
   * - DR-9
     - In the light range at ss_cold, D must reach down to about 36 ns, but the first line's code 0 was already
       39.8 ns (48.6 ns at ss with a 1.98 V rail). At ff_hot a strong-inversion bias tops out near 68 ns
       against 70 ns needed.
     - serious
     - Base delay about 20 ns, with the line starved from a current proportional to vdd18 over a resistor, so
       its delay moves by at most 12%.
     - ``dline`` bench at codes 0, 8, 119 and 127 on every corner.
     - open (corners)
   * - DR-10
     - At ss_cold, 3 V peak, 10 mA with a slow turn-on, the body diode carries the current for 23 ns of each
       half period and vrect falls to about 1.96 V, under the 2.1 V that block benches used.
     - serious
     - The slow corner's vrect parameter is 2.0 V, and each block's shortest bench also runs once at 1.9 V as
       a crossing.
     - ``tran_full`` prints ``vrect_v`` at ss_cold. ``make crossings`` ran the block benches at vrect 1.9 V at
       tt and ss_cold devices, and every row held (``doc/crossings.md``).
     - done (blocks)
   * - DR-11
     - CI needs 31 to 37 whole-circuit runs. At 5 CPU minutes each it needs 31 to 35 minutes on 8 cores, and a
       run that saves every node can take 2.4 GB.
     - minor
     - Runs of 96 periods, 6 CPU minutes and 1 GB a whole-circuit run including its operating-point search,
       one thread a run, and only the needed nodes saved.
     - CI prints the simulation time of every bench run. A whole-circuit run holds about 400 MB. In the CI run
       they took 280 to 424 s of ngspice analysis time, so 11 of 22 went over the 6-minute budget, and the whole
       CI took about 18 minutes on 8 cores.
     - open

Review of the first landed circuit
==================================

The first whole rectifier was reviewed by rerunning its sign-off on a clean clone and reading its netlists, decks
and the waveforms of its judged and refused runs. A second review of the plan, made by reading alone, found five
cases (SP-1 to SP-5) that the waveforms then confirmed. Each finding is kept here with the run or test that now
covers it. Runs are named by bench, corner and EMF peak.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV-1, SP-4
     - After each pulse the idle AC node rings with the coil at 80 to 90 MHz. Its first dip took the drain 0.4
       to 0.5 V under ground for about 3 ns, the comparator fired, and the switch latched on before its own
       pulse, so the output drove current back into the coil through the other side's PMOS (tran_full, tt,
       4 V peak: 3 mA for about 15 ns).
     - serious
     - A switch turns on only after below has stayed high for the time of an RC filter with a fast clear, 6.8
       to 7.9 ns over the corners, which is longer than any dip seen. The turn-on path then takes longer than
       the 12 ns planned (about 10.5 ns from the start of conduction at tt and 13 ns in the light range at
       ss_cold), and the body diode carries the rising current meanwhile.
     - ``ls_turnon`` bench at every corner with the row ``ls_dip_reject`` (a 5.5 ns dip must leave the gate
       low) and the planted fault ``ls_unqualified_turn_on``. The whole-circuit benches print
       ``reverse_gate_pct``, the reverse charge while a gate is high, apart from the commutation swing.
     - done
   * - RV-2
     - A late side was a stable state. Tracking moved only when both samples agreed, so with one side late and
       the other early the code held (tran_full, ff_hot, 5 V peak: one side 5.8 ns late).
     - serious
     - A late sample on either side counts as a late decision, so the code can only settle where neither side
       is late. The benches print each side's turn-off offset.
     - ``logic_tb`` cases with the two sides' targets up to four codes apart. ``tran_full`` prints
       ``toff1_early_ns`` to ``toff2_late_ns``. The remaining difference, switch 2 turning off 1 to 2.5 ns
       after switch 1, was found in the T latch: T's rise passed two latch stages into their 55 fF capacitors
       and its fall one (2.21 against 0.67 ns at tt in the dline bench's records). With the latch in x4 cells
       the clean-clone CI run of this stop gives the two sides' latest turn-offs within 0.02 ns of each other
       at tt, 4 V peak, 0.2 ns at ff_hot, 5 V peak and 0.75 ns at ss_cold, 4 V peak (design notes).
     - done (0.75 ns left at ss_cold)
   * - RV-3, SP-2
     - The sampler's moment was not where the plan put it. In the first circuit the strobe was already timed
       from the gate sense, but the replica answers a strobe request about as fast as the comparator releases
       below, so the drain was read at gate-off and single turn-offs up to 1.3 ns late read early.
     - serious
     - One more slow inverter in the strobe path, so the sample reads the drain after gate-off. The strobe is
       gated by its own request, so it rises once per closed window. Lengthening the existing stage instead
       was tried and moved the lock point 6 to 7.7 ns early at ss_cold (design notes).
     - The whole-circuit benches print each side's turn-off offset at every corner. The strobe request now
       waits 3.5 ns (an RC in ls_switch, design notes), after the light range had locked with turn-offs up to
       1.5 ns late. With that wait every full-range turn-off lay 1.1 to 4.3 ns before its current zero, so
       the full range now waits about 2.7 ns (an NMOS on the full pin shorts part of the resistor). Clean-clone
       CI run of the shorter wait: 0.92 to 2.51 ns before the zero at tt, 4 and 5 V peak, 0.68 to 2.47 ns at
       ff_hot, 0.77 to 3.01 ns in the mismatch samples and 2.11 to 4.13 ns at ss_cold; the light range 0.81 to
       2.40 ns where locked. The forced-code sweep was not rerun on this circuit.
     - open (ss_cold past 2.5 ns; forced-code sweep)
   * - RV-4
     - The search ran while the coil rang up (envelope time constant about ten periods), and ended far from
       lock.
     - serious
     - Eight periods after reset the code jumps to 48, which is early at every corner, and the coil rings up
       while the switches conduct. The search starts only after that (since RV-19 a successive-approximation
       search, before it a ramp of four codes a decision).
     - ``lock_full`` and ``lock_light`` at every corner. ``logic_tb`` follows the search of RV-19 (slowest
       lock 39 periods over 449 cases; the ramp took 57 periods over 399 cases). With the ramp, on the
       schematics, 22 to 52 cycles in 8 of the 12 judged runs and 70 to 82
       where the code wandered across the sampler's grey zone. With the extracted comparator and bias, 20 to
       36 cycles and one step of dither in every judged run (22 to 62 in the mismatch samples), but the
       refused runs give no figure.
     - open (refused runs)
   * - RV-5
     - The bench's operating point missed the 1 uF balance, and 17 of 22 whole-circuit runs were refused.
     - serious
     - A bench-only start-up aid makes the 1 uF look small while the loop locks and is released before the
       measurement window. The 2% rule stays.
     - Every whole-circuit run prints ``cap_share_pct`` and is refused above 2%. With the code held fixed the
       capacitors took 0.05 to 0.08% at tt (10 mA, reltol 1e-4). On the schematics 16 of 22 whole-circuit
       runs were judged, and with the extracted comparator and bias 12 of 22 (the 3 V peak runs at every
       corner and seven light-range runs are refused). The refused runs are still settling when the start-up
       source is released; four other ways of driving it are in the design notes.
     - open (3 V peak and light range)
   * - RV-6, SP-3, SP-5
     - A code stuck at an end stop passed the lock and dither rows, and a large step at a coarse boundary counted
       as one fine step.
     - serious
     - A run counts as locked only with the locked flag high, the code off both end stops, a turn-on in every
       half period and no turn-off later than one fine step over the last 32 periods. The delay line bench
       checks every code step, the coarse boundaries included.
     - Pytest records of a stuck code, a missing turn-on and a late turn-off that must fail lock. The ``dline``
       bench's step rows at every corner.
     - done
   * - RV-7
     - The delay line was RC-limited, its fine step was 0.57 ns at tt, and its base delay moved by -24% to +40%
       over the corners.
     - serious
     - Eight current-starved stages, biased from a switched-capacitor reference clocked by T, so the delay
       follows the ratio of load to reference capacitance times the carrier period. The reference loop has its
       own bench.
     - ``dline`` bench at every corner with rows of the project's own on reach, on every code step (the seven
       coarse boundaries included), on T edges and on extra td edges, and ``dline_loop`` with a row on its
       overshoot.
     - open (coarse steps)
   * - RV-8
     - Strobes were not one per half period (1.25 per period on one side at ss_cold, 3 V peak).
     - moderate
     - The strobe is gated by the strobe request, which rises once per closed window, so a glitch of the
       resting replica cannot make an extra edge.
     - The whole-circuit benches print strobes per period on each side. Clean-clone CI run of this stop: 1.00
       on both sides in every full-range run but ff_hot, 3 V peak, side 1, at 1.03, where the window holds 33
       strobes one period apart, the first 0.34 ns after its start and the last 0.15 ns before its end.
     - done
   * - RV-9
     - Energy integrals ran at a loose tolerance, and a run at reltol 1e-4 locked one code later.
     - moderate
     - Compare the tolerances with the code held fixed.
     - Forced-code core bench at tt, 3 and 4 V peak, on the circuit before the loop fixes: where both runs had
       settled, efficiency agreed within 0.3 points and reverse charge within 0.3 points (design notes). Not
       rerun on this circuit.
     - done (first circuit)
   * - RV-10, SP-1
     - A window that closed before conduction read as late, so after a restart with the output charged high
       the search could clear every bit and stick at 0.
     - serious
     - A sample counts as late only if the switch's gate turned on in that window.
     - ``logic_tb`` empty-window cases and the stress bench's restart case.
     - done (logic), stress not rerun
   * - RV-11
     - The logic runs as XSPICE gates, so its own current is not in the control current or efficiency.
     - minor
     - None yet.
     - Listed in the pending items.
     - open
   * - RV-12
     - The leaf schematics are written by Python scripts through a small schematic writer.
     - minor
     - None. The scripts stay the source.
     - none
     - open
   * - RV-13
     - With the strobe timed from gate-off, an empty or gateless window would give no usable sample.
     - serious
     - The strobe still comes at window close when the gate never rose, and the logic counts it as early
       because the gate did not turn on in that window.
     - ``logic_tb`` empty and gateless windows at the hold code, on the search's first trials and below every
       target.
     - done
   * - RV-14
     - A change of ``full`` while running re-locked only by tracking.
     - serious
     - ``full`` is synchronised to td and every change starts over from code 48 and searches again.
     - ``logic_tb`` range changes in both directions. The stress bench's range-change case.
     - done (logic), stress not rerun
   * - RV-15
     - T was now and then set again 3.6 to 8 ns after it fell, so both switches skipped about two periods. Seen
       in tran_full at ff_hot, 5 V peak, and at tt, 3 V peak in the CI run.
     - serious
     - The solver, not the circuit: in a rerun with the latch's inputs saved, the set and clear inputs stayed at
       ground while the latch, t and the three buffers behind it changed state between two time points 0.5 ns
       apart. The whole-circuit decks cap the time step at 0.2 ns.
     - tran_full at tt, 3 V peak and ff_hot, 4 V peak rerun with the cap kept every T edge. Every judged run of this change has 1.00 strobes a side and 2.00 T edges per
       period (1.97 in one, where both ends of the window fall just beside an edge).
     - done

Review of the drawn core and the locked loop
============================================

The circuit with its comparators and bias drawn and extracted was reviewed by rerunning its CI on a clean clone
and reading the records of all 22 whole-circuit runs period by period, while the netlists, decks, logic and
measurement were read against the specification. Figures named "signoff run" below come from ``signoff run
signoff/rectifier.toml`` on the change that closed these rows (extracted comparator and bias, schematics of the
other blocks, logic as XSPICE gates), with up to eight runs sharing eight cores.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - RV-16
     - CI cost 358 CPU minutes, 315 of them in the 22 whole-circuit runs, each with about 75,000 time points
       under a 0.2 ns step cap. A 2-core machine would need about 180 minutes against a 120-minute limit.
     - serious
     - The delay line's switched loads are one kit instance a bit (with the kit's mult), and the whole-circuit
       decks solve with KLU. The latch that flipped within a large step was found: the line's six latch nodes
       held a few femtofarads, whose flips the charge tolerance never saw. Each now carries a 55 fF MIM
       capacitor, which kept every T edge at a 1 ns step where the line without them lost edges, so tran_full
       caps the step at 0.5 ns. tran_light keeps 0.2 ns, because at 0.5 ns its turn-off timing errs enough
       that the loop no longer locks at tt and ss_cold. cmp_offset runs at a 0.5 ns cap and power_seq with KLU
       (design notes, Delay line and Simulation). Every whole-circuit run prints its CPU time and time points,
       and ``make test`` prints the total.
     - ``make test`` on the change: tran_full 831 to 1038 s of CPU at 0.5 ns (about 32,000 time points),
       eight or more runs sharing the cores, 2.00 T edges and 1.00 strobes a side per period in every run.
       ``make solver-check`` (held code, tt, 4 V peak): 0.16 points of efficiency and 0.004 points of reverse
       charge from reltol 1e-4, with the turn-offs 0.8 to 1.6 ns earlier at the held code. A 2 us slice of
       tran_full at seven solver settings showed that even with no step cap a run keeps 70% of its iterations,
       so the solver's settings cannot reach the budget (design notes). power_seq and device_stress now keep
       the whole-circuit runs' step control (xtrtol 7, 0.5 ns, KLU): 216 to 225 s and 235 to 302 s in the
       clean-clone CI run of the x4 T latch, against about 400 and 600 s. That run took 517 CPU minutes in
       all, 433 of them in the 22 whole-circuit runs (tran_full 951 to 1207 s, tran_light 1186 to 1489 s).
       Tried again on that circuit and not taken: tran_light at 0.5 ns (about 30% fewer iterations, but
       ff_hot, 5 V peak no longer locks) and tran_full at 1 ns (more iterations a time point). dline and
       dline_loop now solve with KLU. Clean-clone CI run of the shorter full-range wait: 515 CPU minutes, 437
       in the whole-circuit runs (tran_full 964 to 1167 s, tran_light 1340 to 1484 s).
     - open (300 s and 160 CPU minutes not met)
   * - RV-17
     - The start-up aid rang at 3 V peak and was too slow in the light range, so 10 of 22 runs were refused.
     - serious
     - The coil starts on its estimated steady state. The aid starts once the loop raises its locked flag,
       filters the net current with traps at the carrier and three harmonics, and damps the output's
       deviation from its own low-pass. The 2% rule stays.
     - Clean-clone CI run of the latch-capacitor change: every 4 and 5 V peak full-range run judged, and
       tran_light at ff_hot, 4 and 5 V peak and ss_cold, 4 V peak. Refused: tran_full at 3 V peak at every
       corner (19.2 to 33.1%), where the output falls through the window on the lower of the rectifier's two
       operating levels (design notes), and six light-range runs. Clean-clone CI run of this stop: 17 of 22
       judged (tran_full at ff_hot, 3 V peak and tran_light at tt, 3 and 4 V, ff_hot, 3 V peak newly); refused:
       tran_full at tt and ss_cold, 3 V peak and tran_light at ss_cold, 3 V peak (the two operating levels),
       tran_light at tt, 5 V peak (the code walks) and at ss_cold, 5 V peak, where the aid overshot to about
       5.05 V and left the output at 4.8 V, at which the switches no longer turn on. Clean-clone CI run of the
       shorter full-range wait: 15 of 22 judged. Refused: tran_full at every corner at 3 V peak (ff_hot at
       3.8%, newly), tran_light at ff_hot, 3 V peak (3.1%, newly) and ss_cold, 3 V peak, and both 5 V peak
       light-range runs, where the switches miss turn-ons and the loop does not lock (tt) or the code walks
       (ss_cold).
     - open (3 V peak, light range)
   * - RV-18
     - Refusal hid lock and dither, and a code span over one step was no lock fault.
     - serious
     - Lock, dither, turn-offs and edge counts are printed whatever the settling. Only efficiency, reverse
       charge and control current are withheld, and each then fails its row. A code span over one step in the
       last 32 periods is a lock fault.
     - Pytest records of a settled run whose code walks and of a withheld figure. signoff run: lock and
       dither judged in all 22 runs.
     - done
   * - RV-19
     - The ramp overshot and tracking was slow. Every ramp stopped 3 to 9 codes past its final code, because its
       decisions were read while the coil still rang up (periods 9 to 28), and tracking then moved one code per
       6 periods (tran_light, ss_cold, 3 V peak: 48 to 60, then down to 50 to 52 by period 96). The mismatch
       samples locked at up to 62 of 64 periods.
     - serious
     - The specification's successive-approximation search, from the 18th edge of td, once the coil has rung up
       at code 48. Each trial holds its code for two periods after one period at a rest code 16 under the best
       early code, so a late trial cannot carry into the next, and is late if any of its three turn-offs read
       late. Tracking then steps one code a decision until a decision goes against it, and after that needs
       four agreeing decisions for a step, eight for a second step the same way (design notes).
     - ``logic_tb``: every target, late chains in the plant, noise under and at the target, and a lock point that
       drifts three codes after the search (slowest lock 39 periods, dither 1 over 449 cases). Whole circuit,
       with the strobe as it was before RV-22 and the earlier start-up source, lock and dither read from the
       record: tran_full tt 4 V 42 cycles, tt 5 V 36, ss_cold 3 V 49, ss_cold 5 V 38, ff_hot 3 V 36, ff_hot
       5 V 36; tran_light tt 3 V 47, tt 4 V 49, ss_cold 3 V 48, ss_cold 5 V 40, ff_hot 3 V 36, ff_hot 5 V 36;
       one step of dither or none in each. Clean-clone CI run of the latch-capacitor change: tran_full 36 to 46
       cycles with one step or none in all nine runs, 36 to 57 in the four mismatch samples (lock_full and
       dither_full met); tran_light locked only at ff_hot (36 to 40 cycles). Clean-clone CI run of this stop,
       with the x4 T latch and the strobe wait: tran_full 36 to 50 cycles, samples 36 to 40, one step or none;
       tran_light 38 to 53 cycles with one step or none in seven runs, not locked at tt, 5 V peak (the code
       spans three steps) and ss_cold, 5 V peak (no turn-on in the window after the start-up source overshot).
       Clean-clone CI run of the shorter full-range wait: tran_full 36 to 50 cycles, samples 36 to 46, one step
       or none; tran_light 38 to 48 cycles with one step in seven runs, not locked at tt, 5 V peak (no turn-on
       in the window) and ss_cold, 5 V peak (the code spans 59 to 61).
     - open (two light-range runs)
   * - RV-20
     - The PMOS pair's gate-source voltage is vrect minus the other AC node, which falls to -0.86 V, so at the
       specification's 4.8 V it would reach 5.5 to 5.7 V, against 5.5 V for the g5v0d10v5 devices. No bench
       reached 4.8 V or printed device voltages.
     - serious
     - A bench of the project's own, ``device_stress``: 5 V peak, light range, 0.1 mA, the output charged to
       4.8 V, every node saved over periods 33 to 40, and a post that reads the netlist and prints the largest
       gate-source, gate-drain and drain-source voltage of every thick-oxide device. No mend was needed where
       it was measured.
     - ``make test`` on the latch-capacitor change: 5.40 V at ss_cold, but at ff_hot the saved periods held a
       search trial at code 80 in which ac1 reached 5.19 V while ac2 was at -1.05 V, and the PMOS pair saw
       5.85 V gate-source and 6.24 V gate-drain. With the ramp logic an ss_cold run saw 6.6 V in such a period.
       Whether the last 8 periods held a trial depended on the loop's path, so the bench now saves periods 8 to
       40, the search included: 5.65 V gate-source and 5.74 V gate-drain at ss_cold, 5.42 and 5.45 V at ff_hot
       (clean-clone CI run of the x4 T latch), and 5.64 and 5.72 V at ss_cold, 5.43 and 5.47 V at ff_hot in the
       run of the shorter full-range wait. Nothing in the design limits it yet (pending).
     - open (search trials over 5.5 V)
   * - RV-21
     - Reset did not reach the switches, and nothing defined a gate while vdd18 was absent. Both gates rose to
       0.8 to 1.7 V in the first 30 ns of a run while the vrect pin sank 26 to 209 mA.
     - serious
     - Each switch has a hold node in the vctl domain, pulled up weakly and coupled to vctl by a MIM capacitor,
       which pulls both level-shifter outputs low until rst_n and vdd18 are both high. The README says what
       reset clears.
     - ``power_seq`` at every corner (vrect ramped up first, vdd18 at 1 us, rst_n at 2 us), rows of the project's
       own: highest gate before release 0.45 to 0.49 V (at most 0.5), largest back current 1.70 to 1.71 mA (at
       most 5), both switches working after release.
     - done
   * - RV-22
     - The light range at ff_hot, 5 V peak missed turn-ons and turned off up to 7.3 ns late.
     - serious
     - With the strobe's first delay stage at L = 1 um (lock point, design notes) the run locks with every
       turn-on made. Its earlier cause was not isolated.
     - tran_light ff_hot 5 V, signoff run: locked in 36 cycles, no dither, turn-offs 1.3 to 1.6 ns early,
       75.7%. Clean-clone CI run of the latch-capacitor change: locked in 40 cycles, one step, turn-offs 1.2 to
       2.1 ns early, 75.3%.
     - done
   * - RV-23
     - Lateness was judged where the gate falls through vrect/2, above the switch's threshold, and reverse
       charge was one ratio over 32 periods.
     - moderate
     - Turn-offs are taken where the gate falls through 0.65 V, the lowest threshold of one switch half over
       the corners. The worst single cycle's reverse charge is printed beside the window's. The light range's
       loss while both gates are low is not yet stated in a datasheet (none is written).
     - tran_full and tran_light print ``reverse_cycle_pct``: 0.52 to 0.74% in the full range where judged, 6.0
       and 6.8% in the light range at ff_hot, 4 and 5 V peak, and 7.3% at ss_cold, 4 V peak (clean-clone CI run
       of the latch-capacitor change). Pytest tests of the threshold and the cycle
       split.
     - done (datasheet open)
   * - DOC-1
     - Offset sigma from one draw order; tt 5 V light failure blamed on start-up source; unkept 2 uA logic
       current.
     - moderate
     - Statements corrected.
     - Runs outside the project: 200 offset samples, no start-up source, transistor-level logic.
     - documents corrected
