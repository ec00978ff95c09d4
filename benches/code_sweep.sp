* code_sweep: rectifier_core with the delay code forced through a staircase
* vpk and full come from the run; full also picks the load and the codes

.param vest={full > 0.5 ? 0.84*vpk-0.28 : 0.945*vpk-0.175}
.param iload={full > 0.5 ? 10m : 1m}
.param code_first={full > 0.5 ? 60 : 44}
.param code_step={full > 0.5 ? 4 : 5}
.param code_count=13
.param code_mid={code_first+6*code_step}
.param hold={6*period}
.param trestart={30*period}
.param tstop={trestart+code_count*hold}
.include core_bench.inc
.include ../spice/rectifier.spice

vemf emf ac2 sin(0 {vpk} 6.78meg)
vfull fullsrc 0 {full*vdd}
rfull fullsrc full 1k

* reset at power-up and again at the restart
vrst rstsrc 0 pwl(0 {vdd} 10n {vdd} 11n 0 100n 0 102n {vdd} {trestart} {vdd} {trestart+1n} 0 {trestart+90n} 0 {trestart+92n} {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 td strobe1 strobe2 below1 below2 off1 off2
+ rectifier_core

* Staircase of codes
* The operating-point phase runs at the middle code. Each code is held for six periods from the restart on,
* and bits change at any phase of the line, so the first two periods of each step are not judged.
bcode code 0 v=(time < {trestart}) ? {code_mid} : {code_first}+{code_step}*floor((time-{trestart})/{hold})
bbit6 bit6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bbit5 bit5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bbit4 bit4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bbit3 bit3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bbit2 bit2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bbit1 bit1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bbit0 bit0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))

* 1 kOhm source and 1 pF of wire and input give edges of about 2 ns
rbit6 bit6 c6 1k
rbit5 bit5 c5 1k
rbit4 bit4 c4 1k
rbit3 bit3 c3 1k
rbit2 bit2 c2 1k
rbit1 bit1 c1 1k
rbit0 bit0 c0 1k
cbit6 c6 0 1p
cbit5 c5 0 1p
cbit4 c4 0 1p
cbit3 c3 0 1p
cbit2 c2 0 1p
cbit1 c1 0 1p
cbit0 c0 0 1p

* Operating point
* For the first 30 periods the output has 22 nF, which settles in a few periods, while the 1 uF (20 mOhm ESR)
* follows the filtered output voltage. At the restart the 22 nF goes and the 1 uF takes over the output.
vphase phase 0 pwl(0 0 {trestart} 0 {trestart+1n} 1)
bfirst first 0 v={1-v(phase)}
.model bench_switch sw vt=0.5 vh=0.1 ron=1e-4 roff=1e12
csmall small 0 22n
ssmall out small first 0 bench_switch
eavg avgin 0 out 0 1
ravg avgin avg 10k
cavg avg 0 100p
ehold hold 0 avg 0 1
rhold hold follow 0.1
sfollow follow big first 0 bench_switch
sbig out big phase 0 bench_switch
cbig big esr 1u
resr esr 0 20m

.ic v(out)={vest} v(vr)={vest} v(vctl)={vest} v(vdrv)={vest} v(load)={vest} v(small)={vest} v(big)={vest}
+ v(avgin)={vest} v(avg)={vest} v(hold)={vest} v(follow)={vest} v(esr)=0

.tran 0.5n {tstop} 0 0.2n uic

.control
set num_threads=1
* keep the analog time-step control that XSPICE devices would otherwise tighten
set xtrtol=7
save v(vdd18) v(rst_n) v(ac1) v(ac2) i(vcoilm) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) v(xdut.xsw1.ga) v(xdut.xsw2.ga) v(xdut.t) v(td) v(strobe1) v(strobe2) v(below1) v(below2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
run
let coil = i(vcoilm)
let pin = i(vpin)
let ctl = i(vctlm)
let drv = i(vdrvm)
let load = i(vloadm)
let sup = i(vsup)
let gate1 = v(xdut.xsw1.ga)
let gate2 = v(xdut.xsw2.ga)
let t = v(xdut.t)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt vdd18 rst_n ac1 ac2 coil out pin ctl drv load sup gate1 gate2 t td strobe1 strobe2 below1 below2 c6 c5 c4 c3 c2 c1 c0
rusage totcputime
.endc
.end
