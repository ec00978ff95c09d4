# Design failures and their fixes

Each note gives what failed, why, and what was changed. They are kept so the same trap is not walked into twice.

## Power stage

**No model for a 1,200 um switch.** A single nfet_g5v0d10v5 or pfet_g5v0d10v5 wider than about 1,000 um stops
ngspice with "could not find a valid modelname", because the kit's model bins end at W = 1,000 um. Every large
device is drawn as repeated 600 um instances (two per switch and two per PMOS), which is also how the switch's
two half-width segments are formed.

**A ring dip turned a switch on.** After each pulse the floating AC nodes ring with the coil at about 90 MHz,
and the first dip took the idle drain 0.5 V below ground for about 3 ns (tran_full, tt, 4 V peak). The comparator
fired, the switch latched on about 5 ns later while the node had rung back up, and for the next 15 ns the output
drove the coil backwards through the other side's PMOS (3 mA out of vrect). A switch now turns on only after below
has stayed high for the qualification time of an RC filter with a fast clear (7.3 ns at tt, 7.9 ns at ss_cold and
6.8 ns at ff_hot in a block run of the switch alone, which rejects a 6.5 ns dip at each), and the `ls_turnon` bench holds a 5.5 ns dip off the gate at
every corner. The cost is a later turn-on: from the start of conduction to the gate about 10.5 ns at tt, 4 V peak,
and 13 ns in the light range at ss_cold, 3 V peak, against the 12 ns planned, while the body diode carries the
rising current.

**Reset did not reach the switches.** The switch had no reset, and its level shifter took both inputs from the
1.8 V side, so with vdd18 absent or during reset nothing defined the gate. In the first 30 ns of the whole-circuit
runs both gates rose to 0.8 to 1.7 V and the vrect pin sank 26 to 209 mA. Each switch now has a hold node in
the vctl domain, pulled up weakly and coupled to vctl by a 72 fF MIM capacitor, which turns on a pull-down on
both level-shifter outputs. Only rst_n and vdd18 together release it. With the pull-up alone, a switch gate
still reached 0.76 V while vctl ramped up (power_seq, tt, 5 V peak), because the cross pair of the level
shifter pulled its output up faster than the 0.42/10 um pull-up could raise hold. The capacitor makes hold
follow the ramp.

**The PMOS pair saw more than 5.5 V in a far-late period at the top of the range (open).** device_stress
charges the output to 4.8 V and runs at 5 V peak in the light range with 0.1 mA, and saves every node over the
last 8 of 40 periods. At ff_hot the largest gate-source and gate-drain voltages were 5.42 and 5.45 V, both on
the high-side pair. At ss_cold they were 6.17 and 6.60 V: the saved periods held the ramp's far-late codes, in
which a switch stayed on for up to 100 ns and the coil current reached 110 mA, so the AC node fell to -1.38 V
under the other side's PMOS gate. In the settled periods after it the pair conducts little at 4.8 V, and the AC
nodes stay above about -0.7 V. With the successive-approximation search in its place the saved periods come
after the search, and the full sign-off run gave 5.32 to 5.40 V at ss_cold and ff_hot. The search's own
far-late trials lie before the saved periods and are not covered, so a mend (a search that never tries a
far-late code at a high output, or a clamp on the pair's gates) may still be needed. With the latch capacitors
of the delay line the search takes other codes, and in the make test run of that change the saved periods at
ff_hot held a trial at code 80: at 4.76 us ac1 reached 5.19 V while ac2 was at -1.05 V, so the pair saw 5.85 V
gate-source and 6.24 V gate-drain (ss_cold 5.40 V). The mend is still to come, and the three device rows stand
in the pending list.

## Comparator and bias

**Clamp leakage gave offset.** A single PMOS diode clamping the first-stage output leaked at ff_hot and gave
4.9 mV of systematic offset (cmp_offset bench, ff_hot). A PMOS plus NMOS diode stack that clamps near 1.9 V replaced it, and the
systematic offset fell to 0.16 mV.

**The 40-sample offset figure moves with the draw order.** Changing only the strobe's first delay stage from
L = 3 to 1 um, a device that carries no offset, moved the offset sigma at tt from 2.33 and 2.43 mV (full and
light range) to 1.52 and 1.61 mV (cmp_offset, 40 samples, extracted, one run each on the commit before and with
the layout edited alone). The samples moved as a set (-5.3 to 4.7 mV before, -1.8 to 5.4 mV after), which
points to a different set of mismatch draws rather than a circuit effect, for example because the draws follow
the devices and their model bins in netlist order. That cause was not checked. The figure is well under the
limit either way, but the 40-sample sigma of one draw order should not be read closer than about a third.

**Strobe switch disturbed the reference.** With the go switch on the source side of the replica pull-down, the
switched node swung 0.6 V and pulled the shared reference node down by 90 mV as go rose, which moved the real
comparator's threshold just when it was sampled. The switch now sits on the drain side, and the dip is about
10 mV.

**Two devices on one spot.** Two devices placed at the same schematic coordinates had their pins merged by
xschem, which silently shorted a replica mirror device into a clamp. Every device now has its own position, and
the drawing script checks for overlaps.

**A glitching strobe overwrote good samples.** With the strobe's replica at rest (go low) it sits at its trip
point, and the ring of the drain kicks the shared gate reference through the input device. Right after a window
opened the strobe fell, rose for a nanosecond and fell again, which took a second, meaningless sample (tran_full,
tt, 4 V peak). The sample that the next decision needed was overwritten, and the loop settled with every
turn-off 30 ns early. The strobe is now the replica's answer gated by go in a kit and2b cell, so it can only rise
once a window has closed and its gate has fallen.

**The strobe read the drain at gate-off, not after it.** The replica flips faster when go pulls it down than the
comparator releases below when the drain rises, so the stage meant to add about 1 ns only made up the
difference: below was sampled as it stood about 0.1 ns before gate-off, and the loop locked 0.4 to 1.3 ns early
with single turn-offs up to 1.3 ns late (tran_full, tt, 4 and 5 V peak, ss_cold, 3 and 5 V peak, and tran_light,
ss_cold, 3 V peak). Lengthening that stage from 3 to 7 um was tried first. In a block run of the comparator it
added 1.4 ns at ss_cold, but in the whole circuit it added 6 ns there and the loop locked 6 to 7.7 ns early
(tran_full, ss_cold, 5 V peak), because the long stage is slow to follow the replica's edge. It went back to
3 um and one more inverter of 1 um length follows it, which adds 0.89 ns at tt, 1.16 ns at ss_cold and 0.71 ns at
ff_hot in the block run (go to strobe against a 0.5 V drain step). A kit delay cell (dlygate4sd3_1) was tried
too, but its 0.42/0.5 high-threshold PMOS stops ngspice at the ss corner with negative model parameters.

## Layout

**Every net ran to the far side.** The first drawing of the comparator brought every net to a row of metal4
trunks at the right edge, which gave 776 fF of wiring and a 14.1 ns delay at tt against 3.95 ns on the
schematic (cmp_offset, one nominal run). Trunks now sit beside each net's own terminals, tracks are packed in
the channels between rows, the NMOS row is turned upside down so that each stage's drains reach the same
channel, and the stages line up in x. That gave 5.68 ns.

**The slow nodes carry the layout's delay.** nout and n2 are fed by about 10 uA, so each femtofarad on them
costs about 0.05 ns. Removing one net's wiring at a time from the extraction saved 0.71 ns on nout, 0.33 ns on
n2, 0.23 ns on nref and 0.16 ns on xa, while the devices alone gave back the schematic's 3.93 ns. Their tracks
now keep an empty line on either side, and wide source and drain strips carry metal1 only over their via end,
which brought the delay to 5.35 ns at tt (full range) and 8.05 ns (light range), still 35 and 40% over the
schematic. Most of what is left on nout is inside the devices (the clamp's n-well and the drain-gate overlap).
The strobe's replica path slowed with it, so the loop's lock point moved earlier (see Whole-circuit benches).

**Magic drops a cell placed on another.** Drawing every row at y = 0 before moving it put two identical
generator cells on the same spot, and Magic silently kept one, so LVS lost a device. Rows are now drawn at
well-separated heights first.

**Straps that ended at their vias.** About a thousand metal2 and via2 enclosure errors (KLayout m2.5 and
via2.5, Magic met2.5) came from straps cut flush with their vias, and 1,600 via2.4a errors from 0.26 um straps
under a 0.28 um via2. Straps now run 0.2 um past both vias and are 0.28 um wide. Nets with a single terminal
got minimum-area errors on metal3 and metal4, so tracks are at least 0.8 um long and trunks 1.0 um.

**A generator width is per finger.** Magic's sky130 generator takes `w` as the width of one finger, so the
schematic's W=14 nf=2 is drawn as `w 7 nf 2`, and its parameter list keeps the last of a repeated key, so the
defaults go first. The bias's four-finger device was nearly drawn with one finger that way.

**Two straps met in the bias channel.** A pull-up's drain strap came down onto its track right where a
pull-down's source strap rose to the gnd track above it, which shorted su to gnd in the first extraction. The
su track now lies above gnd.

## Delay line

**T latch race at ff_hot.** The arm latches were first cleared from the internal T node, so the set pulse ended
before the T latch had regenerated. T rose to 0.6 V and fell back. The arms are now cleared from the buffered t
and its inverse, so T has latched before its set is withdrawn.

**Switched varactors had too much off capacitance.** MOS capacitors switched by their source and drain bias kept
too much capacitance when off, which gave a base delay of 34 ns and a span of only 45 ns. The loads are now MOS
capacitors behind transmission gates whose width scales with each bit.

**Rise and fall skew.** With 10 stages and long time constants, nodes had not settled before the next edge and
code 127 showed 1.7 ns of skew between rising and falling edges. Twelve shorter stages brought the worst skew to
0.57 ns (dline bench, ss_cold).

**The first line was not current starved.** Each stage of the first line was limited by its own 70 kOhm
res_high_po resistor, its fine step was 0.57 ns at tt, and its base delay moved by -24% to +40% over the corners,
because a delay set by R times C keeps the spread of both. It was replaced by the line below.

**Current-starved line biased from the carrier.** The line has eight current-starved stages. Each stage is a
starved inverter that ramps its node with a mirrored current (16 uA at tt), followed by a restoring inverter. The
second half starts inverted, so the thresholds of the restoring inverters cancel between the rising and the
falling edge. The loads are NMOS gates behind transmission gates, built from whole unit cells: one cell per fine
step on stages 1 and 5, and coarse cells of 5.47 units on stages 2 to 4 and 6 to 8. A load that is switched off is
still parked at the level its node holds while t is high.

The stage current comes from a switched-capacitor reference clocked by t. Two reference capacitors of 17 load
units are charged to the rail on alternate half periods and then hung on a node that a copy of the stage current
drains. A comparator with a low-threshold PMOS pair compares that node with a quarter of the rail and integrates
its output, which sets the master current through an NMOS. The loop settles when the node crosses a quarter of
the rail exactly a quarter period after each dump, so the stage delay follows C_load/C_ref times the carrier
period and the threshold shift of a corner cancels. The stage gates and the reference sink share one RC-filtered
gate (30 kOhm and about 3 pF), and a weak PMOS start current keeps the line running before t toggles. In the dline
bench the base delay moves by -8.5% and +13.4% and the fine step by -6% and +2% over the corners, and the line
comes within a quarter fine step of its final delay 12 to 15 periods after t starts. The reference loop has its
own bench (dline_loop), which steps the carrier period by 5%.

Things that did not work on the way: an NMOS-input amplifier comparing the node with half the rail, whose output
could not sink while the node was high; a reference of NMOS and PMOS gate pairs, whose charge ratio moved with the
corner because the two thresholds differ by about 0.5 V; a PMOS control device, which the comparator could not
turn off at ff_hot, so the line ran 15% fast; four stages, whose rise-fall skew reached 11 ns, and twelve, whose
base delay ran 16% slow at ss_cold; stage gates driven straight from the master diode, whose current moved with
the code; and cascodes on the starving devices, which changed neither the coarse steps nor the skew.

**Still open in the line.** Across the coarse boundaries the step shrinks once the delay passes half a period,
when two edges are in the line at once. At tt the steps into 96 and 112 are -0.02 and -0.09 ns, and at ss_cold the
steps into 32 and 48 are 0.55 and 0.65 ns against a 0.49 ns fine step. The rise-fall skew grows the same way, to
1.17 ns at ss_cold above code 95, while up to code 80 it stays within 0.4 ns at every corner. The cause of the
interaction between the two edges is not found yet.

**Attempts on the coarse steps.** The steps still fail with the line as it stands. A block run with the stage
gates forced from ideal sources (tt) made the 15-code segments even (7.39 to 7.47 ns), so the shrinking at long
delays comes from the ripple and kicks on the shared gate node, while the boundary steps still fell from 0.38 to
0.03 ns, so a stage's delay is also sublinear in its load. Four stages on ideal bias showed why: with the
restoring inverters at L = 1 one coarse unit adds 1.30 ns to an empty stage and 1.24 ns to a stage that already
carries seven, because the inverter lags a fast ramp by more than a slow one. At L = 0.25 the two are 1.21 and
1.19 ns. Five variants were then run on the dline bench:

1. Restoring inverters at L = 0.2: boundary steps 0.23 to 0.46 ns at tt, but the delay at code 119 fell to
   72.0 ns (at least 74 needed).
2. The same with the stage gates on their own 100 kOhm and 6.8 pF filter outside the reference loop (no DC
   current, so the stages still get the regulated current): the most even steps (0.19 to 0.32 ns at tt), but
   the line was still settling during the sweep and code 119 gave 72.6 ns.
3. L = 0.2, an 18 kOhm filter and a reference of 15 units instead of 17: every step positive at tt and ff_hot
   (0.21 to 0.37 ns), but 0.67 to 0.87 ns at ss_cold against a 0.44 ns fine step.
4. The same with a 10 kOhm filter: about the same at tt.
5. L = 0.3 with the filter of 3: every boundary step positive at every corner (0.21 to 0.63 ns) and the skew
   down to 0.27 to 0.39 ns, but three boundary steps at ss_cold above one fine step, a fine step of 0.54 ns at
   tt, and fine steps that drift from 0.75 to 0.37 ns across the sweep because the bias was still settling 16
   periods after T started.

None was taken into the IP. The old line comes within a quarter fine step of its final delay 12 to 15 periods
after T starts, while variant 5 drifted by several fine steps during the bench's sweep after period 16 and would
move the lock point while the ramp runs. The old line's steps across the boundaries the loop uses (codes 64 to
96) are positive at every corner. Rows dline_step_min and dline_step_max stay open with these five attempts.

**The line's bench needs a tight truncation error.** At ngspice's default truncation error the delay scattered by
0.2 ns from period to period and read 0.7 ns short. The dline benches run trap integration with trtol=1, which
agrees with reltol=1e-4 within 0.05 ns.

**A T edge was lost now and then.** The T latch's set or clear pulse lasts until its arm is cleared, and the arms
were cleared straight from the buffered t. Now and then T fell back before its latch had regenerated, and both
switches skipped a period (tran_full, tt, 4 V peak: two such losses in the measured window). The arms now clear
from t delayed by three buffers.

**A T edge came back a few ns after it fell.** T fell at the end of side 2 and rose again 3.6 to 8 ns later,
so both switches skipped about two periods and the output dropped by up to 100 mV (clean-clone CI run, tran_full
at tt, 3 V peak, 12.61 us, and ff_hot, 3 and 5 V peak). Gating each qualify filter so that it counts only while T
is in its own half was tried first and did not remove it. A rerun of the tt case with the latch's inputs saved
showed the set and clear inputs and both arms at ground before and after the event, while the two latch nodes,
t and the three buffers behind it all changed state between two time points 0.5 ns apart, less than the delay of
those buffers. This is the solver and not the circuit. The decks' charge tolerance is far above the charge of a
node of a few femtofarads, so the truncation error never shortens the step there, and at the maximum step of
0.5 ns the Newton solve now and then settled on the other state of a latch that nothing drove. With the step
capped at 0.2 ns the same deck (old logic) and tran_full at ff_hot, 4 V peak (new logic, where T had come back at
8.63 us) kept every T edge, and the ff_hot run locked in 52 periods with one step of dither instead of 85 and
two. The cap roughly doubles the run time (1340 and 1420 s of analysis against about 700 s, eight runs at once).
A charge tolerance of 1e-15 instead of 1e-13 was slower still and was stopped.

Until the change below the cap stayed, and its cause was not found. The events belong to one moment of the period: about 6 ns
after every T edge the other comparator's above output rises on the ring of its AC node while that side is not
armed (tran_full, ff_hot, 5 V peak, every half period after lock). At a 0.5 ns maximum step one of these moments in
about two hundred ends with a latch of the line in its other state, with every input of that latch at ground at
the time points on both sides:

| Run (tran_full, 0.5 ns maximum step) | What flipped |
|---|---|
| ff_hot, 5 V, Sparse | the T latch, 6.2 ns after T rose (8.70 us) |
| ff_hot, 4 V, Sparse | T rose and fell back within 0.28 ns, then a half period went by without an edge (6.19 us) |
| ff_hot, 4 V, Sparse, chgtol 1e-14 | the clear arm armed itself (6.05 us), and the next above2 edge cleared T |
| ff_hot, 5 V, KLU, merged loads | T fell 6.3 ns after it rose (7.67 us) |
| tt, 4 V and 3 V, KLU, merged loads | T rose and fell within 0.13 ns (5.90 us), and a T pulse of 13 ns (4.06 us) |
| ff_hot, 3 V, KLU, merged loads | a T pulse of 10 ns (3.91 us) |
| tt, 4 V, KLU, merged loads, 1 ns step | T fell 6.8 ns after it rose (9.51 us) |

A charge tolerance ten times tighter shortened the median step to 0.33 ns and did not stop it, so the truncation
error is not the whole story. KLU kept every edge at ff_hot, 4 and 5 V, with the loads as they were, which first
pointed at Sparse reusing the pivot order of the first time point, but with the merged loads KLU flipped as well.
The kit's cell netlists give their transistors no junction areas, so the inner nodes of the series stacks (in
the and2 that gates each arm and in the nor3 of each latch) carry only overlap capacitance and float whenever both
of their transistors are off. A profiling-only copy of the ff_hot, 5 V run (KLU, merged loads) with junction areas
on every kit transistor still flipped, 6.5 ns after an edge. With the step capped at 0.3 ns the same ff_hot, 5 V run
kept every edge (one run, 50,666 time points against 32,857 at 0.5 ns and about 73,000 at 0.2 ns), which is too
little to rely on, so the 0.2 ns cap stays. The larger step also moves the lock point where nothing flips: tt,
4 V peak tracked at codes 74 to 76 at 0.5 ns against 71 to 72 at 0.2 ns (90.78 against 90.72% efficiency).

**The latch nodes now carry MIM capacitors (kept).** The arm latches and the T latch are kit cells whose nodes
hold a few femtofarads. A flip of such a node moves about 5 fC, which is far below the charge tolerance that
the truncation error works to (chgtol of 1e-13 C), so nothing shortened the step when a Newton solve landed on
the latch's other state. Each of the six latch nodes (arm1, armb1, arm2, armb2, tq and tqb) now carries a 5 by
5 um MIM capacitor of about 55 fF. A flip now moves about 100 fC, which the truncation error does see, and at a
large step the capacitor's companion conductance holds the node near its last value through the iterations.
The test was a 1 ns step cap, where flips come often (tran_full, hand runs of signoff sim decks, four at once):

| Run at a 1 ns step cap | T edges less than 60 ns apart | Bench's verdict |
|---|---|---|
| tt, 4 V peak, without the capacitors | three, of 7.4 to 8.8 ns (5.68, 10.47 and 13.94 us) | 2.03 T edges a period, missed turn-ons, turn-offs 9.6 ns late |
| tt, 4 V peak, with them | none (190 edges) | 2.00 T edges a period, one turn-off 0.58 ns late |
| ff_hot, 5 V peak, without them | eleven gaps of 12 to 47 ns, all before 6.6 us | turn-offs 1.7 ns late, refused |
| ff_hot, 5 V peak, with them | none (191 edges) | judged, 92.07% |

At a 0.5 ns step cap, tran_full at tt (3 and 4 V peak) and ff_hot (3, 4 and 5 V peak) kept every T edge with
the capacitors, one run each, and so did one run without them at ff_hot, 5 V peak, which shows again how rarely
the flip comes at 0.5 ns. tran_full now caps the step at 0.5 ns, and tran_light keeps 0.2 ns (below). The capacitors left the dline bench
within its own scatter at tt (reach 30.56 and 81.68 ns against 30.52 and 81.73 ns, fine step 0.489 against
0.490 ns), and at ss_cold and ff_hot every row kept the status it had in the last full sign-off run. dline_loop gave 57.26 and 54.86 ns against 57.29
and 54.85 ns.

**T rose later than it fell, so switch 2 turned off later than switch 1.** In every run of the latch-capacitor
change switch 2 turned off 1 to 2.5 ns later against its current zero than switch 1 (clean-clone CI run: tt,
4 V peak -1.1 and 0.0 ns, ss_cold, 4 V peak -4.4 and -1.8 ns, for the latest turn-off of each side), and the
fixed-code run at reltol 1e-4 showed the same (-1.0 and +0.5 ns), so it is not the solver's. The two sides share
the code, so the loop settles where the later side is at the sampler's flip point and the other stays early.
The cause is in the T latch: T rises through two latch stages (tset pulls tqb down, then tq rises through the
NOR3's three series PMOS) and falls through one (tclr pulls tq down), each stage into its 55 fF capacitor, and
switch 2 is timed from T's rise. In the dline bench's records T rose 2.21 ns after above1 and fell 0.67 ns
after above2 at tt, and 4.61 and 1.11 ns at ss_cold. Without the capacitors the same paths took 0.59 and 0.39 ns
at tt, which is why the difference grew with them. The line's own rise and fall differ by under 0.2 ns at the
codes the loop locks at (0.05 ns at code 82 at tt), so the line was not the cause. The T latch's two cells are
now x4 (nor3_4 and nor2_4), which gave 1.08 and 0.53 ns at tt and 2.05 and 0.86 ns at ss_cold (dline bench
deck, first 1.5 us, one run each). In tran_full with this change and the strobe wait (Whole-circuit benches),
the two sides' latest turn-offs came within 0.02 ns of each other at tt, 4 V peak, 0.2 ns at ff_hot, 5 V peak and
0.75 ns at ss_cold, 4 V peak (hand runs of signoff sim).

## Logic

**Transistor-level logic too slow.** The synthesized logic (958 transistors in 97 kit cells) costs about 47 CPU
seconds per simulated microsecond on its own, several times the whole-circuit budget. The whole-circuit runs
therefore simulate the logic as event-driven gates, and its own supply current is left out of the efficiency and
control-current figures; it has not been measured in a run that the project keeps. This stands as an open item.

**The code jumped during tracking.** In the first whole-circuit runs the tracking code jumped by 3, 8 and then
32 in single decisions and stayed at 127, first with the RTL in Icarus through ngspice's d_cosim and again with
the logic as XSPICE gates. Both used input bridges with a band between 0.85 V and 0.95 V in which the input is
unknown. Whenever the solver put a time point inside that band on a td edge, the flops saw 0 to unknown and then
unknown to 1, which is two rising edges, so the step counter took two steps. The bridges now have a single
threshold at 0.9 V, and the runaway is gone. We also moved the logic from d_cosim to XSPICE gates synthesized by
Yosys (scripts/gates_to_xspice.py), because d_cosim with Icarus also needed rst_n to start high before it would
leave its unknown state.

**A code change made an edge in the line.** At the first search step the code went from 0 to 64 just after a
rising edge of td, and td fell again 3 ns later and rose a second time 47 ns after that. The newly connected load
capacitors had floated at an old voltage, and sharing their charge pulled the last stage back across its
threshold. The extra td edges put the search out of step, so it cleared bits 6 and 5 at 4 V peak and crawled up
from 31. A load that is switched off is now parked at the level its node has while t is high (odd stages at
ground, even stages at vdd18), which is when the code changes, so reconnecting it shares no charge.

**Reset check in Icarus.** Icarus 13 returns 1 from `$isunknown` on a concatenation even when every bit is known,
so every reset check failed at first. The testbench tests `^{code, locked} === 1'bx` instead.

**A lone late sample widened the dither.** With the first tracking rule of this loop (down at once on any late
sample, up after two decisions in a row with both sides early) the code spanned three and four values over the
last 32 periods (tran_full, tt, 5 V peak, codes 83 to 86, and ss_cold, 5 V peak, 54 to 56). Near the lock point
the drain carries little current at the strobe, and a code change stays in the pulses for several periods
through the coil's envelope, so single samples there are partly noise. Two decisions in a row for a step down
as well still left 81 to 83 (tran_full, tt, 4 V peak). Three agreeing decisions in a row for every step gave one
step of dither at tt, 4 and 5 V peak, and at ss_cold, 3 V peak in the light range.

**The search ended several codes early.** The binary search set one bit every two periods from period 16. Its
trials at codes 96 and 80 were late, while the coil was still ringing up from the periods at code 0, and a late
turn-off is followed by a late T edge (the own comparator fires only once the reversed current has built up a
voltage on the switch), so the next trial starts late as well. At tt, 4 V peak code 80 read +2.5 to +7 ns during
the search against -4.6 ns once settled, the search ended at 79 in five of the seven tt runs, and tracking then crept for 20
to 30 periods to 86 (clean-clone CI run, lock 66 to 92 cycles). The code now jumps to 48, early at every corner
and range (the lowest lock code in that CI run was 66), eight periods after reset, and ramps by four codes a decision. The
coil rings up while the switches already conduct, and the ramp reaches the lock point from the early side, where
a turn-off never starts a late run. At the first decision against the ramp the code steps back two and tracking
takes over, and every tracking step now needs a new run of three agreeing decisions. The first runs: tran_full at
tt, 4 V peak locked in 30 cycles with one step of dither, ss_cold, 4 V peak in 47 and one, tran_light at tt,
4 V peak in 38 and one (these three at the old 0.5 ns time step). The logic testbench's reference model follows the ramp, and its
slowest lock over 399 cases is 57 periods (a target at code 127).

**A grey zone still makes dither.** With the ramp and a new run of three agreeing decisions for every tracking
step (the fourth tracking rule tried, after the three above), the code holds one step in 8 of the 12 judged runs
of this change. At tt and ff_hot, 5 V peak (tran_full) and at tt, 3 V peak and ff_hot, 5 V peak (tran_light) it
wanders over three codes, and the lock rule then counts 70 to 82 cycles. There every turn-off lies 0.6 to 1.5 ns
early, and the sampler reads a turn-off about 1 ns early either way from period to period (tran_full at tt,
5 V peak: late at 0.6 to 0.8 ns early, early at 1.3 to 1.5 ns), so runs of three agreeing decisions still come
now and then on both sides of the lock point.

**The ramp overshot the lock point and then tracked slowly.** At the review every ramp stopped 3 to 9 codes past
its final code, because its decisions were read while the coil still rang up (periods 9 to 28), and tracking then
moved one code per 6 periods (tran_light, ss_cold, 3 V peak: 48 to 60, then down to 50 to 52 by period 96, lock
missed). The specification names a successive-approximation search, and the logic now runs one. The code holds
48 from period 8 while the coil rings up (at tran_full, tt, 4 V peak the turn-offs at 48 settle from -22 ns at
period 10 to -16.1 ns at period 14), and from the 18th rising edge of td each bit is tried for two periods after
one period at a rest code 16 under the best early code so far. A trial is late if any of its three turn-offs
read late. The search ends at the 38th edge, and tracking then steps one code a decision (a decision at every
edge but the first after a code change) until a decision goes against it, so that a search decision taken while
the lock point still moved is caught up within a few periods. After that a step needs four agreeing decisions in
a row, and a second step the same way eight. The runs of this change (every block's schematic but the extracted
comparator and bias, the logic as XSPICE gates, 96 periods each, lock and dither read from the record where the
output was still settling):

| Run | Search path | Search result | Lock (cycles) | Last 32 periods | Turn-off, last 32 periods (ns) |
|---|---|---|---|---|---|
| tran_full, tt, 4 V | 64, 96, 80, 72, 76, 74, 73 | 72 | 42 | 71 to 72 | -6.5 to -5.7 |
| tran_full, tt, 5 V | 64, 96, 80, 72, 76, 74, 73 | 72 | 36 | 72 to 73 | -6.2 to -5.5 |
| tran_full, tt, 3 V | 64, 96, 80, 72, 68, 70, 69 | 69 | 70 | 70 to 72 | -6.3 to -5.0 |
| tran_full, ss_cold, 3 V | 64, 32, 48, 56, 52, 54, 53 | 52 | 49 | 51 to 52 | -9.1 to -8.1 |
| tran_full, ss_cold, 5 V | 64, 32, 48, 56, 60, 58, 57 | 56 | 38 | 55 to 56 | -8.6 to -7.7 |
| tran_full, ff_hot, 3 V | 64, 96, 80, 88, 84, 86, 85 | 84 | 36 | 84 to 85 | -4.8 to -3.7 |
| tran_full, ff_hot, 5 V | 64, 96, 80, 88, 84, 86, 85 | 85 | 36 | 85 to 86 | -5.0 to -3.9 |
| tran_light, tt, 3 V | 64, 96, 80, 72, 68, 70, 69 | 68 | 47 | 68 to 69 | -4.0 to -3.3 |
| tran_light, tt, 4 V | 64, 96, 80, 72, 68, 66, 67 | 67 | 49 | 69 to 70 | -4.1 to -3.5 |
| tran_light, tt, 5 V | 64, 96, 80, 72, 68, 66, 65 | 64 | not locked | 63 to 64 | turn-ons missed |
| tran_light, ss_cold, 3 V | 64, 32, 48, 56, 60, 58, 57 | 56 | 48 | 51 | -4.9 to -4.5 |
| tran_light, ss_cold, 5 V | 64, 32, 48, 56, 60, 58, 57 | 56 | 40 | 54 to 55 | -5.7 to -4.8 |
| tran_light, ff_hot, 3 V | 64, 96, 80, 72, 76, 78, 77 | 77 | 36 | 77 to 78 | -5.5 to -4.6 |
| tran_light, ff_hot, 5 V | 64, 96, 80, 72, 76, 78, 79 | 78 | 36 | 78 to 79 | -5.7 to -4.7 |

The first runs at tt, 4 V peak, with three agreeing decisions for a step and six for a second one the same way,
took the same search path and locked in the same number of cycles. The bench judged seven of these runs in full:
tran_full at tt, 4 and 5 V peak (90.7% and 92.0% efficiency), at ss_cold, 5 V peak (91.5%) and at ff_hot, 5 V peak
(91.6%), and tran_light at tt, 3 and 4 V peak (80.5% and 80.3%) and at ff_hot, 5 V peak (75.4%, every turn-on made
and no turn-off late, where the ramp had lost lock). The tt runs at 5 V (tran_full) and 3 V (tran_light) are two of
those where the ramp's tracking had wandered over three codes on the schematics. The bench refused the other seven,
whose output was still settling (2.5 to 34.0% of the load charge in the capacitors). At tran_light, ss_cold, 3 V
peak trial 56 read early at period 28 (-5.5 ns, output 2.458 V), and the lock point then moved down five codes as
the bench's start-up aid lifted the output to 2.59 V, so tracking stepped from 56 to 50 in 12 periods and settled
on 51. At tran_full, ss_cold, 3 V peak the output swung 2.045 to 2.161 V while the aid acted, and tracking went
from 52 to 50 and back to 51 and 52.

**A late trial carries into the next period.** A turn-off after the current zero delays the next T edge, so
the turn-offs of a far-late trial get later one after the other (tran_full, tt, 4 V peak, trial 96: +2.5, +5.6,
+8.7 and +10.5 ns; ss_cold, 3 V peak, trial 64: -4.2, -3.0 and -1.6 ns, which the sampler reads as late there).
A trial straight after such a one would start late whatever its code, which is how the first search of this
loop ended several codes early. The rest period ends such a run (-9.1 and -21.5 ns at the rest code 48 after
trial 96, -30 ns at 0 after trial 64). The rest disturbs the next trial the other way, its first turn-off coming
0.6 ns (tt, 4 V peak, trial 73 after 56) to 3.5 ns (ss_cold, 3 V peak, trial 48 after 16) earlier than the
trial's later ones. Because a trial is late when any of its samples is, an early-biased sample can only drop a
vote and never makes an early code read late. The testbench's plant model makes the other side's next turn-off
late after a turn-off 4 or more codes late, unless its code is more than 8 under the target, and the search
still finds every target.

**A far-late trial stops T in the light range.** At tran_light, tt, 4 V peak the switches do not conduct at
code 48, and the far-late trials 96 and 80 drove reverse current (coil current peaks up to 50 mA and up to
93 mA back through the vrect pin, against 4.8 mA and 1.4 mA once locked). T then missed an edge four times
between periods 22 and 33 (1.4 to 1.6 periods between two T edges), and because the logic is clocked by td the trials simply took longer: the
search ended at period 43 instead of 38, and the run locked in 49 cycles. Both far-late trials still read
late. The reverse current flows only during the search, and no limit of the specification covers it.

**The bench's start-up aid acts during the search (open, bench).** The aid starts at period 30, written for the
ramp, while the search runs to the 38th edge of td. At tran_light, tt, 4 V peak the aid's current swung from
-198 to +524 mA during trials 72 and 68, and the output moved between 3.35 and 3.43 V. The search and tracking
still locked, but the aid should start after the search (period 40 or later). The bench is outside the logic's
change.

**tran_light at tt, 5 V peak loses turn-ons (open).** From trial 96 at period 22 on, T missed an edge about once
every 2.5 periods (1.5 periods between two T edges) and never recovered, so in the last 32 periods switch 1
missed 14 and switch 2 missed 12 of their turn-ons, the strobes came in bursts, and the code sat at 63 and 64
(search result 64). At 4 V peak the same gaps stopped after period 36. Whether the far-late trials start this
mode, or the light range at 5 V peak holds it at codes near 64 whatever the search, is not known yet. It is
like the lost turn-ons of the light range at ff_hot, 5 V peak (design review), which that corner no longer shows
in this change's run. The next step is a run with the code forced to 64 and 70 from reset (the forced-code
sweep), to tell the two apart.

**tran_full at tt, 3 V peak drifts over three codes (open).** The code held 71 and 72 from period 42 to 79, but the
output was still sinking (2.121 to 2.117 V over the last 32 periods, 11.1% of the load charge in the capacitors,
refused), and the lock point moved down with it: 72 at periods 65 to 69, then 71 and 70, so the last 32 periods
span three codes and the lock rule counts 70 cycles. Every step was a tracking step that followed the lock
point. The settling belongs to the bench's aid (the same run refused for that reason with the ramp), but the
dither rule will stay missed here until the output is settled by period 64.

**Three agreeing decisions still made a third code in the testbench.** The testbench's noisy cases have one
code that reads late on about half or three quarters of its decisions. With a step after three agreeing
decisions and a second step the same way after six, 5 cases at the fixed seed spanned three codes over the last
32 periods. Eight for the second step brought that to none at the fixed seed but 9 over six other seeds, and
four for a step inside the band (eight for the second) to 2 over eight seeds, none at the fixed one. A Monte
Carlo of the tracking rule alone, outside the project, agreed: with a code that reads late on half its
decisions, 2.8% of runs spanned three codes with three and eight, and 1.0% with four and eight.

**The sampler's reset value is not observable in the logic bench.** A sampler that reset to late passed every
case, because each window is strobed before the first decision reads it. The reset value (early) rests on the
RTL alone.

**Text in a conditional is padded in Icarus.** A conditional between two string literals of different length,
passed to `$sformatf`, came out padded with spaces, because Icarus treats the literals as bit vectors of the
longer width. The testbench picks its format text with an if statement.

## Simulation

**XSPICE tightens the time step.** Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole circuit,
which multiplies the time points. The decks restore it with `set xtrtol=7`.

**KLU is faster here.** An older note found KLU 17 times slower in Newton iterations. With the present decks it
is not: tran_full at ff_hot, 4 V peak, 0.5 ns maximum step, took 205,049 iterations with KLU against 205,457 with
Sparse, and 81 s of matrix factor and solve against 139 s. With the step capped at 0.2 ns (tt, 4 V peak) KLU took
296,496 iterations against 296,399 and gave the same figures to the last digit printed, within 0.004 points of
efficiency. The whole-circuit decks use KLU. The block benches keep Sparse.

**Run cost of a whole-circuit run.** Profile of tran_full at tt, 4 V peak, full range, with the deck as it was
before the changes below (Sparse, step capped at 0.2 ns), rerun by hand from its signoff run folder while three
runs of ours and about ten of other users shared the 8 cores:

| Figure | Value |
|---|---|
| Accepted time points (rejected) | 73,069 (2,211) |
| Newton iterations | 296,399, 4.06 a time point |
| Analysis time (wall) and CPU time | 1139 s and 911 s |
| Matrix load (device evaluation) | 771.5 s, 68% |
| Matrix factor and solve | 176.4 s and 69.9 s, 21% together |
| Truncation error and the rest (XSPICE events) | 24.5 s and 97 s |

The share of each block was found by substitution. Profiling-only copies of the same deck, run from 0 to 2 us,
added an idle copy of one block whose analog pins were copies of the real ones (voltage-controlled sources, so
the circuit and its time points stayed the same). Matrix load time over the 2 us, against 91 s for the deck
itself (two runs, 90.7 and 91.7 s):

| Copy added | BSIM4 devices | Matrix load | Added |
|---|---|---|---|
| dline | 489 | 183.4 s | 92 s |
| both ls_switch | 170 | 147.4 s | 56 s |
| both comparators (extracted) | 118 | 135.2 s | 44 s |
| the logic (XSPICE gates) | 0 | 90.9 s | none |
| bias and hs_pair | 20 | 92.7 s | 1.5 s |

The added times sum to twice the deck's own, because a larger matrix runs slower per device on a shared machine,
so only the proportions hold: the delay line is about half of the device evaluation, the switches about 30% and
the comparators about 20%. Of the line's devices, 288 were its switched loads, four devices per unit cell.
Each load bit is now one instance with the kit's mult (2^k copies), which the kit copies exactly and whose
mismatch it scales by the same area. The same 2 us then took the same 38,732 iterations and 10,162 time points,
3568 instead of 4534 equations, and 59.5 s of matrix load instead of 91 s. The dline bench at tt gave the same
figures within its own numerical scatter (reach 30.52 against 30.53 ns and 81.72 against 81.73 ns, fine step
0.490 against 0.491 ns, coarse boundary steps within 0.05 ns), dline_loop the same delays (57.29 and 54.85 ns)
with 8.8 against 7.1% overshoot, and the dline bench at ss_cold and ff_hot met the same rows as before.

With the merged loads and KLU, tran_full at tt, 4 V peak, full range, step still capped at 0.2 ns (signoff run,
three of ours and about six other runs on the 8 cores) took 73,071 time points, 296,496 iterations, 599.6 s of
analysis and 597 s of CPU, against 911 s of CPU for the same run before, with the same figures (90.72%
efficiency, 0.507% reverse charge, lock in 36 cycles, code 71, 2.00 T edges and 1.00 strobes a side per period).
Device evaluation is still 72% of it. No CI run of this has been made. From the CPU ratio, tran_full at tt, 4 V
peak should take about 550 to 600 s of analysis with eight runs at once, against a budget of 300 s, and the whole
of CI about 250 CPU minutes, against 160. The budget is not met while the cap stays (Delay line, "A T edge came
back a few ns after it fell"). With the latch capacitors tran_full now runs at a 0.5 ns cap, and in the clean-clone CI run
of that change it took 785 to 1042 s of CPU (about 32,900 time points) and tran_light, still at 0.2 ns, 1223 to
1385 s (about 72,600), eight runs at once. The whole of CI took 492 CPU minutes, so the budget is still not met. That
machine was slower than the one of the profile above, so only figures from one run compare with each other.

The deck with the merged loads and KLU (0.2 ns cap) was also run at ff_hot, 5 V peak (91.59%, 0.693% reverse
charge, lock in 30 cycles, one step of dither, 2.00 T edges and 1.00 strobes a side), ff_hot, 4 V peak (90.39%,
0.494%, lock in 36 cycles, one step, 2.00 and 1.00), ff_hot, 3 V and tt, 3 V
(both refused by the settling rule, 6.9% and 27.7% of the load charge in the capacitors) and tran_light at tt,
3 V peak (80.64%, lock in 22 cycles, one step). Every T edge was kept except one at tt, 3 V: T fell at 3.616 us
and rose again 13.5 ns later, one switch turned on for a few ns and the next two periods were disturbed. The deck
as it was before (Sparse, unit-cell loads) gives the same pulse at the same time, so it is not from these changes,
and it stays open with the other T events (Delay line, "A T edge came back a few ns after it fell").

**Bypass moved the lock point.** ngspice-45 has bypass off by default, and BSIM4 honours `.option bypass=1`: it
skips the model evaluation of a device whose terminal voltages moved less than the tolerances since the last
iteration. Over the same 2 us it cut matrix load from 91 to 53 s with 1% more iterations, but a whole run (tran_full,
tt, 4 V peak, KLU, merged loads, 0.5 ns step) ramped to code 96 and tracked at 91 to 93, against 74 to 76 for the
same deck without bypass, so the reference loop of the line, which integrates small currents, does not tolerate
it. Bypass is not used.

**What the 0.5 ns step costs in accuracy.** make solver-check holds the code at 82 (where tran_full at tt,
4 V peak locks at 0.5 ns) and runs 48 periods twice from the same state: once with the benches' setting (reltol
2e-3, 0.5 ns cap) and once at reltol 1e-4 with a charge tolerance of 1e-14 and a 0.2 ns cap. Efficiency came to
91.58 against 91.74% and reverse charge to 0.517 against 0.521%, within the 0.3 points planned, and both kept
every T edge and strobe. The turn-offs did not agree: the benches' setting put them 0.8 to 1.6 ns earlier
against the current zero (side 2 from 1.33 to 0.89 ns early, where the fine run has it 0.31 to 0.50 ns late).
The 0.5 ns step therefore moves the lock point that the loop settles on, which is why the loop locks a few codes
higher than at 0.2 ns, while the power figures hold. The fine run took 546,106 iterations and 2357 s of CPU
against 170,511 and 760 s. A trial copy of the bench at the 0.2 ns cap and the benches' tolerances (not kept)
agreed with the fine run within 0.003 points of efficiency, 0.023 points of reverse charge and 0.1 to 0.3 ns on
the turn-offs, in 171,519 iterations and 692 s: with the code held, the 0.5 ns cap saved no iterations, since each
of its time points took twice as many. Over a whole run with the search it does save: tran_light at tt and ss_cold,
3 V peak took 172,020 and 176,067 iterations at 0.5 ns against 283,652 and 291,907 at 0.2 ns (707 and 722 against
1223 and 1250 s of CPU, one hand run each, up to nine runs sharing the eight cores).

make solver-check was rerun on the circuit with the x4 T latch and strobe wait, with the code held at 83 and the
balance at 3.0087 V (from a hand run of tran_full at tt, 4 V peak). Efficiency came to 91.63 against 91.77% and
reverse charge to 0.532 against 0.483%, within the 0.3 points, with every T edge and strobe kept. The benches'
setting put the turn-offs 0.25 to 1.24 ns earlier (0.88 to 1.56 ns before the zero, against 0.18 to 0.85 ns).
The fine run took 550,747 iterations and 2394 s of CPU against 177,009 and 820 s.

**The light range keeps the 0.2 ns cap.** In the first full run with every whole-circuit deck at 0.5 ns
(make test on the change, before it was split), no light-range run at tt or ss_cold locked: the turn-offs read
up to 2.4 ns late, the code walked by two steps, and at tt, 4 V and ss_cold, 5 V peak the search ended on a code
at which both switches stopped turning on. tran_light at 3 V peak was then run at tt and ss_cold in three
configurations. At 0.5 ns without the latch capacitors neither run locked either (0.54 and 0.55 ns late), so the step
and not the capacitors does it, while at 0.2 ns both locked without them (59 and 40 cycles) and neither with them
(0.57 and 1.47 ns late, codes 73 and 57 against 78 and 62). The light range sits at the edge of the lateness
rule at its lock point (pending item lock_point), so a shift of a few tenths of a nanosecond decides it there.

**Coarser steps do not pay.** Both caps were tried again on the circuit with the x4 T latch and strobe wait (hand
runs of the CI decks, six to eight at once on the eight cores):

| Run | Iterations | CPU | Result |
|---|---|---|---|
| tran_light at 0.5 ns, tt, 3 V peak | 206,541 | 932 s | locked in 41 cycles, refused (25.5%) |
| tran_light at 0.2 ns, tt, 3 V peak (CI deck) | 294,088 | 1307 s | locked in 41 cycles, 80.55% |
| tran_light at 0.5 ns, tt, 5 V peak | 212,282 | 977 s | code walks 62 to 65, turn-offs 6.4 to 8.0 ns early |
| tran_light at 0.5 ns, ss_cold, 3 V peak | 189,998 | 896 s | locked in 48 cycles, refused (45.1%) |
| tran_light at 0.5 ns, ff_hot, 5 V peak | 233,546 | 1068 s | not locked, code 86 to 88 |
| tran_full at 1 ns, tt, 4 V peak | 201,780 | 830 s | 91.64%, turn-offs 1.65 to 3.53 ns early |
| fixed_code at 1 ns (code 83) | 239,911 | 1079 s | refused (3.32%), turn-offs 1.45 to 3.68 ns early |
| fixed_code at 0.5 ns (code 83) | 177,009 | 820 s | 91.63%, turn-offs 0.88 to 1.56 ns early |

The light range saves about 30% at 0.5 ns and loses its lock at ff_hot, 5 V peak and the judged figure at tt,
3 V peak. At 1 ns the full range takes more Newton iterations a time point, so with the code held it costs more
than at 0.5 ns, and its turn-offs move a further 0.6 to 2.1 ns early. Neither cap was taken.

**Block benches that cost more than they needed.** cmp_offset ran its 40 samples in each range at a 0.2 ns step
cap, 701 CPU seconds a corner at tt. At a 0.5 ns cap the same 80 runs took 323 s, with every sample's offset
within 0.003 mV and its delay within 0.14 ns of the 0.2 ns run. A 1 ns cap took 199 s, but the delays moved by
up to 0.63 ns, so the bench now runs at 0.5 ns. power_seq ran to 4 us with Sparse, 500 s at tt. At tt both switches
turn on by 2.25 us, after the 2 us release, but at ff_hot not before 3.21 us, so a trial that ended the run at 3 us
gave no figure there. The run keeps its 4 us and now solves with KLU, as the whole-circuit runs do, with the same
figures (0.484 V and 1.70 mA at tt, 0.486 V and 1.70 mA at ff_hot).

The dline and dline_loop benches now solve with KLU too. At tt (hand runs, up to eight at once) dline took 360 s
of analysis against 421 s with Sparse, and dline_loop 223 s against 259 s. The figures moved within the line
bench's own scatter (pending item dline_bench_tolerance): fine step 0.491 against 0.489 ns, reach 30.52 and
81.71 against 30.55 and 81.69 ns, largest step 0.542 against 0.557 ns, smallest -0.059 against -0.071 ns, the
same T edges, runts and supply current, and the loop's overshoot 8.6 against 9.0% with the same delays within
0.02 ns.

**Where the iterations go.** tran_full at tt, 4 V peak, run from 0 to 2 us (13.6 periods with the code held
before the search; by mistake on a build whose delay line still lacked its latch capacitors), one hand run each,
six at once:

| Setting | Newton iterations | Accepted (rejected) points | Analysis time |
|---|---|---|---|
| benches' setting, 0.5 ns cap | 23,265 | 4,310 (376) | 89 s |
| 0.2 ns cap | 39,168 | 10,162 (148) | 143 s |
| 1 ns cap | 17,789 | 2,415 (473) | 73 s |
| no cap (20 ns) | 16,258 | 1,315 (601) | 62 s |
| trapezoidal instead of gear | 23,032 | 4,118 (55) | 96 s |
| reltol 1e-3 instead of 2e-3 | 30,117 | 5,040 (985) | 112 s |
| logic gates at 1 ps instead of 30 to 250 ps | 23,124 | 4,313 (378) | 105 s |

Even with no cap at all the run takes 12 iterations a point and 70% of the iterations of the 0.5 ns cap: the
switching events of each period, not the cap, set most of the work, and removing the cap would save at most
about 30%. The logic's gate delays change no iteration count (the 105 s against 89 s is the shared machine). So the budget can only be reached by fewer devices or fewer
events, not by the solver's settings.

**power_seq and device_stress ran at the XSPICE trtol.** Neither deck restored trtol after its XSPICE logic
(the whole-circuit decks set xtrtol to 7), and both capped the step at 0.2 ns. With xtrtol 7 and the 0.5 ns cap
power_seq at tt took 233 s of analysis against 508 s, with the same figures (gate before release 0.483 against
0.484 V, 1.65 against 1.70 mA back through vrect, 0.49 against 0.53 mA from vdd18). device_stress at ff_hot,
also moved to KLU, took 390 s against 821 s, but its largest gate-source voltage fell from 5.85 to 5.43 V:
the deck saved only its last 8 of 40 periods, and the old run's held a search trial at code 80 while the new
run's held none. What the bench saw depended on the loop's path, so it now saves periods 8 to 40, the search
included. At that setting it gave 5.42 V gate-source and 5.45 V gate-drain at ff_hot and 5.65 and 5.74 V at
ss_cold (signoff sim, with the changes of this stop), so the device rows are still missed, now at ss_cold.

**Control-language comparisons.** In ngspice's control language `>` redirects output, so expressions such as
`v(c6) > 0.9` fail. The decks use `gt` and `lt`.

**Measures that use other measures.** A netlist `.meas` cannot take another measure's result in `at=` or `val=`.
The decks use `find ... when` or the control language instead.

## Whole-circuit benches

**The output would not hold still at 4 and 5 V peak.** The measurement refuses a window in which the output
capacitors take more than 2% of the load charge, which on 1 uF at 10 mA is under 1 mV of drift over 32 periods.
Three ways of finding the operating point were tried at tt, 4 V peak, full range:

1. A pre-run of 30 periods on 22 nF, a 1 uF that followed the RC-filtered output, and a restart from reset. The
   1 uF took 20 to 36% of the load charge, because the search after the restart pulled the output down and 1 uF
   against the rectifier's 35 ohm needs about 240 periods to recover.
2. No restart, with the mean output over periods 28 to 44 integrated and the 1 uF charged to it at period 48
   (the bench as it stands). It took 12.2%, because the output on 22 nF swings by about 40 mV at a few hundred
   kHz and sits lower than it does on 1 uF with its smaller ripple.
3. The 1 uF on the output from the start, with a bench source adding 20 times the filtered net capacitor current
   for the first 48 periods. The output then came to within a few millivolts of its balance, but the capacitors
   still took 12.2%, because the code went on wandering between 82 and 86 and moved the output by 4 to 7 mV.

The third attempt shows that the bench is no longer the limit at 10 mA. The loop's wander after lock is, and it is
also what fails the dither row. This attempt was not kept, because the bench change came after the full run on
which the open items are based.

**Filtering the tracking did not stop the creep.** Tracking that steps only on the second agreeing decision in a
row was tried (the logic testbench passed with its reference model changed to match). At tt, 3 V peak it locked in
26 cycles with no dither, and the light range at 5 V peak became measurable (79.7%). At 4 V peak, though, the code
crept from 83 to 89 over the last 60 periods while the turn-off moved to 7 ns after the current zero, and the
capacitors took 37% of the load charge. The sampler reads some late turn-offs as early there, as the forced-code
sweep also found on small pulses, so the fix belongs in the sign sampling and not in the tracking filter. The
change was not kept.

**Settling on the 1 uF itself (kept).** The 1 uF (20 mOhm ESR) is now on the output for the whole run,
precharged to an estimate, and a bench source outside the IP adds k times the net output current, low-passed
with a time constant of half a period. It is off for the first 8 periods while the coil rings up, on until
period 56 and ramped to zero by period 60, and the window is periods 64 to 96. We use k = 10 at 10 mA and
k = 100 at 1 mA. Read from the recovery after a disturbance, the output resistance is about 7 ohm at 10 mA and
about 20 ohm at 1 mA, so the output settles with a time constant of about 4 periods (full) and 1.5 periods
(light) while the source acts, and of about 47 and 140 periods on the bare 1 uF. The window allows 0.94 mV of
drift at 10 mA and 94 uV at 1 mA, so the output must be within about 2 mV and 0.4 mV of its balance at release.
With the code forced at tt and reltol 1e-4, the capacitors took 0.08% of the load charge at 4 V peak (code 83)
and 0.05% at 3 V peak (code 81). At 1 mA and 4 V peak (code 81, reltol 2e-3) they took 1.43%. There the
output rings by about 0.6 mV with a period of about 10 carrier periods while the source acts at a gain of 100,
and the release catches it at some phase. A gain of 30 does not ring but tracks too slowly (4.0% in the same
case), so 100 is kept.

With the loop's own fixes in place, the output at tt, 3 V peak still took about 3 us to settle at a gain of 10
(tran_full), which fits the 35 ohm output resistance of the architecture rather than the 7 ohm read above, and
the source pulled the output down to the balance of the body diodes while the code was still 0. The gain at
10 mA is now 40, and the source starts at period 30, after the search, so the output settles with a time
constant of about 6 periods on the loop's own balance.

**A gain of 20 turned missed turn-ons into a relaxation oscillation.** At tt, 4 V peak (tran_full and the
forced-code bench, codes 82 to 84), on the circuit as it was before its switches waited out ring dips, the IP misses a turn-on as soon as the output reaches about 3.0 V: a
switch turns on at a ring dip, T glitches, and both switches skip a period. The source multiplied each miss
21-fold, so the output fell by 60 to 100 mV every 17 to 21 periods and was released wherever it happened to
be (20 to 43% of the load charge in the capacitors). A gain of 10 halves the swing. The cause is the ring-dip
turn-on in the IP, and the bench only shows it.

**A damping term did not help.** A conductance of 0.05 S on the output's deviation from its 4-period mean was
tried against the coil envelope. With forced code 82 at tt, 4 V peak it made no difference that could be told
apart from the missed turn-ons, and it adds low-frequency capacitance of its own, so it was dropped. No
oscillation at the envelope frequency was seen with the filtered source at a gain of 10 or 20.

**The coil current crosses zero three times at commutation.** While the AC nodes swing, the coil current rings by
about a fifth of its peak, so a zero finder at a tenth of the peak split every half period in three (95 half
periods in 32 periods at tt, 4 V peak). Half periods now end at the first zero after the last sample beyond 40%
of the peak, and turn-ons are counted against the carrier, because in a skipped period the current stays below
that level.

**Solver tolerance (forced code, tt, full range).** Two pairs were run with the code held fixed, at reltol
2e-3 (vntol 1e-5, abstol 1e-10, chgtol 1e-13) and at reltol 1e-4 (vntol 1e-6, abstol 1e-12, chgtol 1e-14).
Where both runs had settled and neither missed a turn-on, they agree to within 0.3 points:

| Case | Periods | eff_pct at 1e-4 | eff_pct at 2e-3 | reverse_pct at 1e-4 | reverse_pct at 2e-3 |
|---|---|---|---|---|---|
| 4 V peak, code 83 | 40 to 54 | 91.72 | 91.67 | 5.73 | 5.44 |
| 3 V peak, code 81 | 40 to 54 | 89.51 | 89.29 | 1.41 | 1.19 |
| 3 V peak, code 81 | 60 to 78 | 89.52 | 89.32 | 1.42 | 1.47 |

Over the measured window, though, both runs at 2e-3 missed turn-ons (six from period 54 on at 4 V, one in
period 79 at 3 V), and neither run at 1e-4 missed any in 96 periods. The window figures then differ by 1.2 and
1.4 points of efficiency and 1.9 and 0.7 points of reverse charge (4 V: 90.47 and 3.86 against 91.71 and 5.79;
3 V: 88.08 and 2.07 against 89.52 and 1.41), and the capacitors took 2.60% and 18.7% against 0.08% and 0.05%.
So the missed turn-ons seen in the forced-code runs may come from the loose tolerance rather than from the
circuit. The runs at 1e-4 took 1297 s and 1021 s of analysis against 290 s and 287 s.

**The light-range balance is not the old estimate.** The light-range estimate 0.945 vpk - 0.175 was 110 to
180 mV above the balances found at tt (2.54, 3.43 and 4.34 V at 3, 4 and 5 V peak), so the load was about
0.95 mA. The estimate is now 0.9 vpk - 0.16. The full-range estimate is now 0.8 vpk - 0.22 (2.18, 2.98 and
3.78 V seen).

**A turn-on missing at the end of the window went unnoticed.** Turn-ons were first counted from the gaps
between them, and a gap to the window's end of 1.38 periods at tran_light tt, 3 V peak was read as no miss,
while the plot shows switch 1 skipping its last half period. A turn-on more than a quarter period overdue at
either end of the window now counts as missed.

**Settling at 3 V peak and in the light range (open).** With the ramp and the 0.2 ns step, the runs that are
still refused are at 3 V peak and in the light range, where the output is 25 to 130 mV from its balance at the
start and the coil's envelope (about 1.4 us) lags the output. Four ways of driving the start-up source were tried
against the committed one (k = 40 at 10 mA, 100 at 1 mA, low-pass of half a period, on from period 30 to 56), on
tran_full at tt and ss_cold, 3 V peak, and tran_light at ss_cold, 3 V peak:

1. k = 15 at 10 mA from period 20 (low-pass unchanged). The output crept towards its balance and was released
   still moving: 17.7% (tt) and 17.0% (ss_cold) of the load charge in the capacitors, and 21.4% in the light
   range.
2. The source fed from a one-period moving average of the net current (a lossless line as a bench delay)
   instead of the low-pass, k = 40 and 100 from period 24. The low-pass had passed enough of the pulsed current
   that the source itself moved the operating point (60 mA peaks, 5 mV of output ripple against 0.7 mV, 3 mA
   more rectifier current at the same mean output), and the average removes that. The output still rang once
   at about 3 us and was released 1 mA from its balance: 8.0% (tt) and 27.6% (light). A line delay of exactly one
   period put its breakpoints on the logic's events and stopped the run (time step too small), so the average
   runs over 1.02 periods.
3. The moving average with k = 20 from period 20: 11.6% (tt) and 29.5% (ss_cold).
4. The moving average with a lead of 1.4 us (the envelope's time constant) and k = 40: the output oscillated
   by 100 mV with the source swinging by 900 mA, and 9.9% and 10.0%.

The committed source stays, since none of these was better in every case. Before release the output must be
within about 7 mV of its balance at 10 mA and 4 mV at 1 mA, and with a lag of 1.4 us in the rectifier's answer a
source of this kind settles with a time constant of at least 2.8 us, about the length of the window it has. The
estimates that precharge the output now follow the balances seen at tt in the clean-clone CI run (0.887 vpk -
0.545 at 10 mA and 0.957 vpk - 0.41 at 1 mA, within about 20 mV there), but the corners move the balance by
about 50 mV either way.

**A delay line in the start-up source stopped the run.** A one-period average built from two lossless lines
(0.98 and 1.02 periods, so that their leftover ripples cancel) stopped every run with "time step too small" at
the first turn-ons after the search began (tran_full at tt and ss_cold, 3 V peak, at 1.38 and 1.40 us;
tran_light at ss_cold, 5 V peak, at 1.18 us). The same tt deck without the coil's initial state stopped at the
same place, and with the lines replaced by traps it ran on. A line sets a breakpoint a delay after every corner
of its input, and the pulsed output current has a corner at every switch edge. The source now filters the net
current with series traps at the carrier and its first three harmonics (Q of 1 against 1 kOhm) behind a
low-pass of a quarter period, which removes the periodic ripple as a one-period average would, with about 0.6
periods of lag.

**The start-up source after lock.** The source now starts once the loop raises its locked flag (filtered over
four periods), so it never acts while the search moves the code, whenever the search ends. It adds aid times
the filtered net current, and a damping term of aiddamp siemens on the output's deviation from its own
low-pass, against the coil's envelope. A linear model of the output (the rectifier as an output resistance in
series with the envelope's inductance, about 3.5 uH from 2L over 8/pi^2, on 1 uF) chose the gains: at 10 mA,
aid 80 with 4 S over 0.5 us settled every case from 3 to 14 ohm and 2.5 to 5 uH to within the 2% rule, where
the committed source (40, half-period low-pass, no damping) rang at 3 to 5 ohm. At 1 mA the output resistance is
much higher (about 370 ohm at ss_cold, 5 V peak, read from the run below), so the damping only slows it and is
kept small (aid 400, 2 S over 0.3 us). The coil also starts with the current amplitude that the load needs (current zero,
series capacitor at -icoil/(omega C)). This matters less than expected: the switches stay off until the search
starts at period 8, and with the output precharged above the body diodes' balance the coil current falls to 1
to 5 mA within a few periods in every run above (tran_full, tt, 4 V peak: 15 mA in period 0, 4.8 mA in period 4).

Trial runs on copies of the deck with 0.5 ns steps, one each (the light-range gains 400 in every row):

| Run | Source | Capacitors' share | What the record shows |
|---|---|---|---|
| tran_light, ss_cold, 5 V peak | 4 S over 0.5 us | 3.76% | output 4.372 V at lock (period 18), 4.259 V at release, still 18 mV above its balance: the damping added 2 uF and slowed it |
| tran_light, tt, 4 V peak | 2 S over 0.3 us | 3.30% | output settled at 4.3298 V by period 48; in the window the code walks 58 to 60 and each step moves the net current by about 0.09 mA |
| tran_light, tt, 4 V peak | no damping, 4-period low-pass in the source's path | 11.5% | the source rings with a cycle of about 20 periods but releases the output within 0.1 mV of its balance; from period 86 both switches miss turn-ons and the coil current jumps to 31 mA |
| tran_full, tt, 3 V peak | 80, 6 S over 0.7 us | 5.55% | the rectifier current jumps between two levels, see below |
| tran_full, tt, 3 V peak | 80, 1 S over 0.3 us | 26.4% | the same, faster: the source drives a relaxation between the two levels |
| tran_full, ss_cold, 3 V peak | 80, 6 S over 0.7 us | 8.45% | as at tt |
| tran_full, ss_cold, 3 V peak | 80, 1 S over 0.3 us | 29.1% | as at tt |

The committed deck (0.2 ns steps, aid 80 with 4 S over 0.5 us at 10 mA, aid 400 with 2 S over 0.3 us at 1 mA)
gave, one run each, with up to eight whole-circuit runs of all kinds sharing the machine:

| Run | Capacitors' share | Judged figures | Lock and dither | Analysis time |
|---|---|---|---|---|
| tran_full, tt, 4 V peak | 0.18% | 90.74%, reverse charge 0.51% (worst cycle 0.51%) | 36 cycles, 1 step | 1058 s |
| tran_full, ss_cold, 5 V peak | 0.23% | 91.46%, reverse charge 0.77% (worst cycle 0.78%) | 20 cycles, 1 step | 1059 s |
| tran_full, ff_hot, 4 V peak | 0.11% | 90.38%, reverse charge 0.49% (worst cycle 0.50%) | 36 cycles, 1 step | 1137 s |
| tran_full, ff_hot, 5 V peak | 0.30% | 91.60%, reverse charge 0.69% (worst cycle 0.70%) | 30 cycles, 1 step | 1129 s |
| tran_full, ff_hot, 3 V peak | 16.7% (7.6% in the clean-clone CI run) | withheld | 54 cycles, 1 step | 1008 s |
| tran_light, tt, 3 V peak | 0.52% | 80.72%, reverse charge 5.32% (worst cycle 5.40%) | 54 cycles, 1 step | 1052 s |
| tran_light, tt, 4 V peak | 2.48% (4.1% in CI) | withheld | 42 cycles, 1 step | 1048 s |
| tran_light, tt, 5 V peak | 1.44% (3.1% in CI) | 78.90%, reverse charge 6.76% (worst cycle 6.97%) | not locked: the code spans 69 to 71 | 1055 s |
| tran_light, ss_cold, 4 V peak | 5.28% (7.3% in CI) | withheld | not locked: the code spans 55 to 57 | 975 s |
| tran_light, ss_cold, 5 V peak | 2.73% (13.0% in CI) | withheld | 28 cycles, 1 step | 1001 s |
| tran_light, ss_cold, 3 V peak | 87.9% (26.2% in CI) | withheld | 52 cycles, 1 step | 1143 s |
| tran_light, ff_hot, 4 V peak | 1.82% (4.3% in CI) | 76.82%, reverse charge 5.59% (worst cycle 5.67%) | 62 cycles, 1 step | 1033 s |

At 4 and 5 V peak the source now brings the output to its balance within about 0.1 mV by release, and the
full-range runs there stay judged with the figures of the clean-clone CI run. What is left in the light range is
the loop's dither and walk after release: each code step moves the net current by 0.045 to 0.09 mA, 4.5 to 9% of
the load (at ss_cold, 5 V peak the net current is about 0 at code 55 and +0.06 mA at 56), so the window's share
depends on how long each code holds, and the source can only settle the output to the balance of the code that
holds when it is released. At 3 V peak the rectifier has two operating levels (below), and the faster source
drives a relaxation between them that the slower source of the CI run did not. Not run on the committed deck: tran_full at tt and
ss_cold, 3 V peak (only the trial runs above, with other damping), tran_full at tt, 5 V peak and ss_cold, 4 V
peak, and tran_light at ff_hot, 3 and 5 V peak.

**Two operating levels at 3 V peak (open).** At 3 V peak and 10 mA the rectifier has two operating
levels at the same output voltage and code. In the high one the coil current peaks at 25 to 28 mA and the
rectifier gives 12 to 13.4 mA; in the low one it peaks at 18 to 21 mA and gives 7 to 9.5 mA (tran_full, tt and
ss_cold, 3 V peak, 0.5 ns steps). In the low level the commutation ring lifts the AC node to about 1.9 V after
it first falls below ground, and the switch turns on about 23 ns after that fall; in the high level the ring
reaches about 1 V and the switch turns on about 12 ns after it. The later turn-on leaves the body diode
conducting longer, the coil current falls, and the ring grows, so each level holds itself. Nearly every change
of level comes with a code step, high at the upper code and low at the lower (74 and 73 at tt, 56 and 55 at
ss_cold), and the loop dithers between exactly these two codes. The step between levels is 4 to 6 mA, about half
the load, so the output on the bare 1 uF moves by 0.3 to 0.5 mV a period in either level (the low level's
balance is near 2.08 V at tt, the high level's above 2.17 V) and is never still for 32 periods. A start-up
source can only speed this relaxation up, and a faster one makes it worse (26 and 29% against 5.5 and 8.5%
above). The light range shows the same at 3 V peak (tran_light, ss_cold, committed deck): 7.4 mA coil peak and 2.2 mA
from the rectifier in the high level, 3.3 to 4.3 mA and 0.5 to 0.8 mA in the low one, against a 1 mA load. The
cause is in the IP's turn-on after the commutation ring, and it needs a fix there before the 3 V peak runs can be
judged.

**The start-up source overshot in the light range at ss_cold, 5 V peak (open).** In the clean-clone CI run of the
T latch and strobe wait, tran_light at ss_cold, 5 V peak sat near its 4.38 V precharge until the loop locked at
about 7.6 us; the output then dipped to about 4.25 V and the source, at its gain of 400, drove it to about 5.05 V
within some 0.3 us. It settled at 4.8 V, above what a 5 V peak drives at ss_cold with 1 mA, so no switch turned on
in the window and the AC nodes only rang (109% of the load charge in the capacitors, lock refused). The source is
not limited in current, and 400 times a net current of a few mA is over an ampere on the 1 uF. A trial that clamped the source at 20 times the load current
(hand runs of the CI decks, tran_light at ss_cold and tt, 5 V peak) made both runs worse: neither locked, with
8 to 14 missed turn-ons a side and the code over 2 and 5 steps. It was not taken.

**The start-up source kicks a steady output when it engages (open).** In the full sign-off run of the merged
change (search, strobe stage at L = 1 um, source after lock), tran_full at ff_hot, 5 V peak sat at 3.862 V with
the code settled at 93 before the locked flag rose, and when the source engaged the output first rose a few
millivolts and then fell by about 110 mV before it recovered to 3.85 V, still creeping by 8 mV through the
window (12.1% of the load charge, refused). The earlier source, with the ramp logic and the old strobe, judged
this run at 91.6%. In the light range at tt, 4 V peak the same source acted during the catch-up after the
search, whose far-late turn-offs drove up to 85 mA back through the vrect pin, and swung by -500 to +600 mA.
Starting the source some periods after the locked flag, and only once the code has stopped moving, is the next
thing to try. It was not tried in this change.

**Refusal hid lock and dither.** The measurement used to refuse a run before printing any figure, so runs that
failed lock or dither on their codes alone gave no figure at all. It now prints lock, dither, turn-offs, edges
and the capacitors' share whatever the settling, and withholds only efficiency, reverse charge and control
current, each of which then fails its row as a run that gave no value (tried on a trial configuration: a post
that exits 0 and leaves a figure out fails that row with "no line was printed"; a post that exits non-zero
voids every figure of the run). A code span over one step in the last 32 periods is now a lock fault, so a run
whose code walks no longer passes on its locked flag.

**The extracted comparator moved the lock point.** With the extracted comparator and bias, every judged
full-range turn-off came 3.9 to 9.4 ns before the current zero in the clean-clone CI run, against 0.6 to 2.8 ns
on the schematics, and the efficiency fell by about one point. At tt, 4 V peak the strobe comes 11.1 to 11.7 ns
after the gate falls through half of vdrv on the extracted cell and 5.4 to 6.0 ns on the schematic (one run
each, the schematic one with `signoff sim ... --schematic --samples 0`: 91.9% against 90.7%, turn-offs 1.3 to
2.0 ns against 5.7 to 6.5 ns early). The comparator's own release slowed by only about 1.5 ns, so the sampler
now reads early until the turn-off is about 4 ns earlier than before. The strobe path runs through the replica's
slow nodes and a starved 0.42/3 um inverter, whose wiring the schematic did not carry. Lock and dither are met in
every judged run, but more light-range runs are refused.

**The strobe's first delay stage is now 0.42/1 um.** In a block run of the extracted comparator alone (go
stepped through 2 kOhm, tt, full range) the two delay stages added only 1.7 ns, but in the whole circuit at tt,
4 V peak they added 8.2 ns: the strobe came 11.7 ns after done rose with the stages and 3.5 ns without them.
The starved stage is slow on the slow edge of the replica buffer that it follows in the circuit. Without the
stages the loop locked with every turn-off 0.4 to 1.6 ns after the current zero (91.7%). With the first stage
at L = 1 um instead of 3 um the turn-offs came 1.0 to 1.7 ns before the zero at tt, 1.0 to 1.6 ns at ss_cold
and 0.8 to 1.5 ns at ff_hot (4 V peak, full range, 91.8, 91.9 and 91.0%, lock in 28, 40 and 58 cycles with one
step of dither, judged at the gate's half swing). These five runs were the CI deck of that time rerun by hand with the comparator's extracted netlist edited to each
variant (0.2 ns step cap, the ramp logic); the drawn cell was then changed to match and passes DRC and LVS in
the core configuration.

**The strobe request now waits about 3.5 ns (kept).** In the clean-clone CI run of the latch-capacitor change the
light range did not lock at tt and ss_cold: switch 2 turned off up to 0.57 and 1.47 ns after its current zero at
3 V peak (1.59 ns at ss_cold, 4 V). With T's two edges evened out (Delay line, "T rose later than it fell") the
later side is no longer 1.5 to 2.5 ns behind the other, but the sampler's flip point itself still lay near or
after the zero in the light range. Four ways to move it earlier were run by hand, each with the x4 T latch, on
signoff sim decks whose cells were edited (one run each, up to ten at once on the eight cores; latest and
earliest turn-off of both sides against the current zero, negative before it):

| Change | tran_full tt 4 V | tran_full ss_cold 4 V | tran_light tt 3 V | tran_light ss_cold 3 V |
|---|---|---|---|---|
| request through 3 delay gates (dlygate4sd3_1, about 1.4 ns) | -0.42 to -1.34, 91.68% | -1.0 to -3.15, 91.73% | -0.18 to -1.35, refused | not locked, +1.54 |
| request through 6 delay gates | not run | not run | -0.68 to -1.48, 80.67% | +0.06 to -1.73, refused |
| the strobe itself through 3 delay gates, after the comparator | -3.68 to -4.77, 91.15% | -1.80 to -3.63, 91.63% | -3.69 to -4.57, 79.77% | not locked, +1.33 |
| request through an RC wait of 3.5 ns (kept) | -1.98 to -2.58, 91.53% | -2.70 to -4.29, 91.50% | -1.05 to -1.73, 80.56% | -1.18 to -2.43, refused |

A delay on the request moves the flip point by less than itself, because the replica then answers a request that
comes after the drain's kick on its reference. A delay after the comparator moves it by about 2.6 times itself:
the replica is slower the longer the drain has sat on the body diode, so an earlier turn-off also strobes later.
The RC wait (inverter, 0.42 um PMOS, res_high_po of L 70, the qualify filter's MOS load, two inverters) does on
nine devices what six delay gates do on 48, and, like the qualify filter, holds its time over the corners: 3.45,
3.64 and 3.59 ns at tt, ss_cold and ff_hot into 30 fF (a run of the wait alone), falling at once when the window
opens. With it, tran_full at ff_hot, 5 V peak locked in 36 cycles with turn-offs 1.54 to 3.06 ns early (91.74%)
and tran_light at ss_cold, 4 V peak in 46 cycles, 0.72 to 2.15 ns early (80.84%), both hand runs of signoff sim.
In the full range at ss_cold the turn-offs now lie up to 4.3 ns early, beyond the 2.5 ns the plan aims at; a
shorter wait in the full range was not tried.

The light range was also tried at a 0.5 ns step cap with the six-gate request: at tt, 3 V peak it locked, at tt,
5 V peak the code walked over four steps, and at ss_cold, 3 V peak switch 2 turned off 0.69 ns late. tran_light
keeps its 0.2 ns cap.

**The full range now waits about 2.7 ns (kept).** With the 3.5 ns wait the full range turned off 1.1 to 4.3 ns
before the current zero in the clean-clone CI run of the x4 T latch, past the 0.5 to 2.5 ns planned. The wait's
resistor is now split (L 40 and 30 um) and an NMOS driven by the full pin shorts the second part. An NMOS, because
the node ramps from 0 V to the inverter's threshold, where a PMOS across it would still be off. A run of the
wait alone (done0 to done into 30 fF) gives 2.7, 3.4 and 2.3 ns in the full range at tt, ss_cold and ff_hot,
against 3.5, 4.0 and 3.2 ns in the light range. The wait shrinks less than the resistor because the two
inverters and the NMOS add their own delay. Hand runs of signoff sim with the split wait (one run each, up to eight
at once; latest to earliest turn-off of both sides against the current zero):

| tran_full | turn-offs (ns) | efficiency | lock, dither |
|---|---|---|---|
| tt, 4 V peak | -0.92 to -2.05 | 91.60% | 36 cycles, 1 step |
| tt, 5 V peak | -1.77 to -2.51 | 92.64% | 38 cycles, 0 |
| ff_hot, 3 V peak | -1.30 to -2.47 | refused (3.80%) | 46 cycles, 1 step |
| ff_hot, 4 V peak | -1.23 to -2.24 | 90.69% | 36 cycles, 1 step |
| ff_hot, 5 V peak | -0.68 to -1.85 | 91.82% | 40 cycles, 1 step |
| ss_cold, 3 V peak | -1.88 to -3.47 | refused (34.1%) | 48 cycles, 1 step |
| ss_cold, 4 V peak | -2.11 to -3.86 | 91.59% | 50 cycles, 1 step |
| ss_cold, 5 V peak | -2.23 to -4.13 | 92.63% | 40 cycles, 1 step |

tt and ff_hot now lie inside the planned span but for 0.01 ns at tt, 5 V peak. ss_cold is still up to 1.6 ns too
early: its strobe path is the slowest, and a wait short enough for it would put tt's latest turn-offs after the
zero. tran_light at tt, 3 V and ss_cold, 4 V peak gave the same figures as before (80.55 and 80.82%, turn-offs
1.03 to 1.72 and 0.81 to 2.19 ns early), since the NMOS is off in the light range. At ff_hot, 3 V peak the output
still rose by about 2 mV through the window after the start-up source let go (coil current peaking at 23 mA, the
node ringing to about 1 V before each turn-on), so the run was refused where the CI run before it had judged it
(88.1%). This is the slow relaxation of the 3 V peak runs (Whole-circuit benches, "Two operating levels at 3 V
peak").

The clean-clone CI run of this change gave the same full-range figures as the hand runs, and 0.77 to 3.01 ns in
the four mismatch samples (91.5 to 91.7%). In the light range, ff_hot, 3 V peak was refused (3.1%) where the run
before had judged it, and the two 5 V peak runs changed places: at tt the switches missed turn-ons and the loop
did not lock, and at ss_cold the switches turned on but the code walked over 59 to 61. The light
range's wait is not quite the same as before, because the split resistor has one more pair of ends and the NMOS
adds its junctions: 3.52, 4.01 and 3.22 ns against 3.45, 3.93 and 3.16 ns at tt, ss_cold and ff_hot (the run of
the wait alone, with the single 70 um resistor for the old figures). At ss_cold, 5 V peak the start-up source overshot in an
earlier run ("The start-up source overshot in the light range"); whether it decides the code's walk there has not
been separated. At tt, 5 V peak the switches miss turn-ons whether or not the bench's start-up source acts, so
that failure is the IP's, not the bench's.

## Records

**A far-late turn-off hid its own current zero.** The forced-code sweep stopped at tt with "no current zero or
no strobe" at its latest codes. There the switch stays on 8 ns past the zero, and the reverse current grows
beyond the forward peak (16 against 15 mA at 3 V peak), so taking the pulse's direction from its largest
current looked for a zero that never came. The direction now comes from the pulse's net charge. The same run
also ended 0.3 ns after a turn-off, before its strobe, and such a turn-off is no longer judged.

**Record pages that hid what was not run.** With three corners in the records, the page generator at first
read corner names with underscores as parameters and stopped, and it called the sampler's rule held in a sweep
where no switch had turned on (ss_cold, 5 V peak, light range). Corner names are now read from the end of the run
folder's name, every table names its corner, and a sweep with no judged turn-off says that it does not test the
rule.

**The start-up search is sensitive to small differences.** Two runs of stress scenario 3 (tt, 5 V peak, full
range, 10 mA, comparator offset +6.6 mV) that differed only in length, 60 against 80 periods, put their first
turn-off 0.5 ns apart, and their searches parted at the third decision. The 60-period run locked at codes 83 and
84 with a turn-on in every half period and no gate high for more than 71.7 ns, while the 80-period run ended at
code 112 with gates high for up to 75.3 ns. A search that runs while the coil is still ringing up from rest
(about ten periods) can settle far from the lock point, so the figures of a single start-up are single outcomes,
not margins.

**The forced-code sweep on the extracted comparator and bias (open).** records/records.toml now takes the
comparator and bias from their extracted layouts, as the sign-off benches do. The sweep was run on it with the
shorter full-range wait, all nine runs at once on the eight cores instead of the make
target's three. At 3 V peak in the full range the sampler's rule holds at every corner: the latest turn-off that
reads early lies 2.3 to 2.8 ns before the zero and the earliest that reads late 1.1 to 2.1 ns before it. The three
5 V peak full-range runs did not finish within the bench's 40 minutes. In the light range at 5 V peak, ff_hot read
four turn-offs more than 3 ns early as late (the earliest 4.97 ns before the zero), as tt did in the schematic
sweep, and at tt and ss_cold the page generator stopped on a turn-off with no current zero or strobe and on a
stretch with no power into the output. These runs were not read further, and doc/code_sweep.md still shows the
schematic sweep.

## Model

**A pure-delay comparator put the model on a second operating level.** The first model of the comparator passed
every crossing of its threshold on after its delay. When a switch turns on, its drain lifts from the body
diode's -0.7 V past ground for a fraction of a nanosecond (the transistor record of the held-code run at tt shows
0.18 ns), and the model read that as the end of conduction: T fell, the window closed 6 ns after the turn-on, and
the coil settled at 7 mA peak instead of 24 mA, with switch 1 never turning on. The comparator is now an
inertial delay, so a pass that is undone before the comparator answers is never seen. With it, a start from the
transistor run's own coil state holds 9.9 mA into the load at tt, code 80.

**The replica measured on a still drain was 3.5 ns slow.** With the strobe request raised while the comparator's
drain sat still, the replica took 7.2 ns at tt and the model locked nine codes early, 5 ns before the current
zero. In the circuit the request comes about 1.4 ns after the drain has risen through ground, and there the
replica takes 3.8 ns, because it shares the input's bias. The model's comparator bench now raises the request at
that moment, and the model locks at code 80, where tran_full at tt, 4 V peak held 82 in the clean-clone CI
run of commit 697e6c3.

**The light range's replica stops at ff_hot with vctl at 4.8 V (open).** With vctl at the corner's 4.8 V the
replica's internal node settles at 0.83 V and the strobe never rises, even with the request held for 280 ns. It
takes 9.4 ns at 4.0 V and 12.5 ns at 4.4 V. The model's comparator bench therefore runs at vctl 3.0 V, the output
at the comparison point at every corner. No whole-circuit bench reaches a light-range output above 4.4 V at
ff_hot, so no sign-off row has seen it. It is listed in `signoff/pending`.

**KLU with ammeter sources.** A control-supply deck in which one supply feeds several 0 V ammeters took 338,485
Newton iterations with KLU and about 1,100 with the default solver, with the same charges. The model's block
decks use the default solver.

**The transistor comparison starts on the model's balance.** A held-code run at tt over 28 periods shows the delay
line's reference settling within 10 periods of reset (the T-to-td delay reads 26, 49, 72, 89, 100 ns and then
65 ns from period 10), and efficiency over the last 8, 12 and 16 periods agreeing within 0.003 points. The model
bench therefore runs 20 periods and measures the last 8, with the capacitors' share of the load charge printed
beside the efficiency rather than used to refuse it (2.7 to 5.2% in the runs of this change).

**The passive bridge's balance scattered.** The passive bridge's secant search never met its 0.1 mV tolerance,
because the surplus current of a 24-period run scatters by about 10 uA between trials 0.1 mV apart. It now stops
at 1 mV of output.

## Planted faults

**A fault that voided its bench instead of failing its row.** With a switch that a ring dip turns on, the gate
stays latched, ls_turnon found no later rise to time, its `t_on` measure failed and voided the run, so
`ls_dip_reject` failed as not measured. The bench now prints the dip figure whatever `t_on` does, and `t_on` is
listed as a measure that may fail, so the row fails on its value (2 V at ss_cold with the short qualify
resistor).

**The model's output has two levels at ss_cold.** In the clean-clone CI run of the model bench at ss_cold, the
balance search at code 63 closed on 2.985 V with the output's current still 4.6 mA above the load: within a
fraction of a millivolt the current jumps between two levels, as the transistors' does at 3 V peak. A balance
that ignored the jump reported the efficiency of one level, and a check that refused it voided the bench. The
model now takes the output as hopping between the two levels, with each level's share of the time set so that
the mean current is the load's (14 and 86% at ss_cold), and weights the figures the same way. A bracket that
closes with both ends within 2% of the load current is the trials' own scatter and counts as one level: at first
every such closure was printed as two levels (tt in the clean-clone CI run of commit 697e6c3, and most points of
the first model sweep).
