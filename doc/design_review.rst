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
     - ``tran_light`` prints each switch's on-time (``ton1_ns``, ``ton2_ns``) and strobes per period.
     - open (corners)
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
     - ``tran_full`` prints ``vrect_v`` at ss_cold. The crossings record is not made yet.
     - open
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
