* stress: the whole rectifier through carrier gaps and steps, start phases, comparator offsets, ring, restart and range changes
* scenario comes from the run: 1 gap, 2 step to 3 V, 3 and 4 offset at plus and minus three sigma, 5 start at 180 degrees,
* 6 light-range ring at 3 V, 7 light-range restart above the 3 V balance, 8 full to light, 9 light to full

.param vpk={scenario == 6 ? 3 : scenario == 7 ? 3 : scenario >= 8 ? 4 : 5}
.param fullstart={scenario == 6 ? 0 : scenario == 7 ? 0 : scenario == 9 ? 0 : 1}
.param fullend={scenario == 8 ? 0 : scenario == 9 ? 1 : fullstart}
.param iload={scenario >= 8 ? 1m : fullstart > 0.5 ? 10m : 1m}
.param vest_full={0.84*vpk-0.28}
.param vest_light={0.945*vpk-0.175}
.param vest={iload > 5m ? vest_full : vest_light}
.param vstart={scenario == 7 ? 0.945*5-0.175 : fullstart > 0.5 ? vest_full : vest_light}
.param cout={scenario == 7 ? 4.7n : 1u}
.param phase={scenario == 2 ? 180 : scenario == 5 ? 180 : 0}
.param nevent={scenario == 1 ? 50 : scenario == 2 ? 49 : 1000}
.param nflip={scenario >= 8 ? 64.3 : 1000}
.param nstop={scenario == 1 ? 145 : scenario == 2 ? 70 : scenario == 7 ? 110 : scenario >= 8 ? 136 : 80}
.param vafter={scenario == 1 ? 0 : 3}
.param ngap={scenario == 1 ? 20 : 1000}
.param offset={scenario == 3 ? 6.6m : scenario == 4 ? -6.6m : 0}
.include core_bench.inc
.include ../spice/rectifier.spice

* Carrier
* Every event starts at an upward zero of the EMF, which ends a half period of side 1. At 180 degrees the
* step comes half a period earlier than the gap, because from that start side 1 skips the half period before.
.param tevent={(nevent-phase/360)*period}
.param tback={tevent+ngap*period}
vamp amplitude 0 pwl(0 {vpk} {tevent} {vpk} {tevent+1p} {vafter} {tback} {vafter} {tback+1p} {vpk})
bemf emf ac2 v=v(amplitude)*sin(2*pi*6.78e6*time+{phase}*pi/180)

* Range
* The range pin changes at a third of a period past a whole one, so the change is not lined up with td. In
* scenarios 8 and 9 a bench switch adds the rest of the 10 mA load while the range is full.
.param tflip={nflip*period}
vfull fullsrc 0 pwl(0 {fullstart*vdd} {tflip} {fullstart*vdd} {tflip+2n} {fullend*vdd})
rfull fullsrc full 1k
.model range_switch sw vt={vdd/2} vh=0.1 ron=1e-3 roff=1e12
.param rextra={scenario >= 8 ? vest_full/(10m-vest_full/rl) : 1e12}
sextra load extra fullsrc 0 range_switch
rextra extra 0 {rextra}

* reset at power-up
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 100n 0 102n {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 locked rectifier

* Output
* 1 uF off-chip with 20 mOhm ESR, precharged. The restart case has 4.7 nF instead, so that its output falls
* from the 5 V estimate to the 3 V balance within about 35 periods rather than the milliseconds that 1 uF
* would take at 1 mA; until then every window closes before the drain has gone below ground.
cbig out esr {cout}
resr esr 0 20m

.ic v(out)={vstart} v(vr)={vstart} v(vctl)={vstart} v(vdrv)={vstart} v(load)={vstart} v(extra)=0 v(esr)=0

.csparam offset={offset}
.tran 0.5n {nstop*period} 0 0.2n uic

.control
set num_threads=1
* keep the analog time-step control that XSPICE devices would otherwise tighten
set xtrtol=7

* Comparator offsets
* Shift the threshold of each comparator's input transistor on top of the kit's own delvto. Nothing in
* the netlist changes, so the product stays as drawn.
let delvto1 = @m.xdut.xcore.xcmp1.xm2.msky130_fd_pr__nfet_g5v0d10v5[delvto] + offset
let delvto2 = @m.xdut.xcore.xcmp2.xm2.msky130_fd_pr__nfet_g5v0d10v5[delvto] + offset
alter @m.xdut.xcore.xcmp1.xm2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&delvto1
alter @m.xdut.xcore.xcmp2.xm2.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&delvto2

save v(vdd18) v(rst_n) v(amplitude) v(full) v(ac1) v(ac2) i(vcoilm) i(vpin) v(out) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw1.gb) v(xdut.xcore.xsw2.ga) v(xdut.xcore.xsw2.gb) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
run
let range = v(full)
let coil = i(vcoilm)
let pin = i(vpin)
let gate1 = v(xdut.xcore.xsw1.ga)
let gate1b = v(xdut.xcore.xsw1.gb)
let gate2 = v(xdut.xcore.xsw2.ga)
let gate2b = v(xdut.xcore.xsw2.gb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt vdd18 rst_n amplitude range ac1 ac2 coil pin out gate1 gate1b gate2 gate2b c6 c5 c4 c3 c2 c1 c0 locked
rusage totcputime
.endc
.end
