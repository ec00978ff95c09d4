* stress: the whole rectifier through a carrier gap, an amplitude step, both start phases and comparator offsets
* scenario comes from the run: 1 gap, 2 step to 3 V, 3 and 4 offset at plus and minus three sigma, 5 start at 180 degrees

.param vpk=5
.param full=1
.param iload=10m
.param vest={0.84*vpk-0.28}
.param phase={scenario == 2 ? 180 : scenario == 5 ? 180 : 0}
.param nevent={scenario == 1 ? 50 : scenario == 2 ? 49 : 1000}
.param nstop={scenario == 1 ? 145 : scenario == 2 ? 70 : 80}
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

* reset at power-up
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 100n 0 102n {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 locked rectifier

* 1 uF off-chip with 20 mOhm ESR, precharged
cbig out esr 1u
resr esr 0 20m

.ic v(out)={vest} v(vr)={vest} v(vctl)={vest} v(vdrv)={vest} v(load)={vest} v(esr)=0

.csparam offset={offset}
.tran 0.5n {nstop*period} 0 uic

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

save v(vdd18) v(rst_n) v(amplitude) i(vcoilm) v(out) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw1.gb) v(xdut.xcore.xsw2.ga) v(xdut.xcore.xsw2.gb) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
run
let coil = i(vcoilm)
let gate1 = v(xdut.xcore.xsw1.ga)
let gate1b = v(xdut.xcore.xsw1.gb)
let gate2 = v(xdut.xcore.xsw2.ga)
let gate2b = v(xdut.xcore.xsw2.gb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt vdd18 rst_n amplitude coil out gate1 gate1b gate2 gate2b c6 c5 c4 c3 c2 c1 c0
rusage totcputime
.endc
.end
