* whole rectifier with the delay code held, shared by fixed_code, fixed_code_fine and the model's comparison
* expects vpk, code, the output's balance at that code (vbal), the coil current amplitude (icoil) and its
* current at the start (icoil0), and the time step cap maxstep and run length tstop as .csparams

.param iload=10m
.param full=1
.param rl={vbal/iload}
.param period={1/6.78meg}

* coil, started on its steady state as in tran_full
vemf emf ac2 sin(0 {vpk} 6.78meg)
rcoil emf coil1 2
lcoil coil1 coil2 1.408u ic={icoil0}
ccoil coil2 ac1 391p ic={-icoil/(2*3.14159265*6.78meg*391p)}

vsup vdd18 0 {vdd}
vpin vr out 0
vctlm out vctl 0
vdrvm out vdrv 0
vfull fullsrc 0 {full*vdd}
rfull fullsrc full 1k
vrst rstsrc 0 pwl(0 0 100n 0 102n {vdd})
rrst rstsrc rst_n 1k

* the core under the instance names of the whole rectifier, so the record reads as tran_full's
.subckt held_rectifier ac1 ac2 vrect vctl vdrv vdd18 gnd full rst_n c6 c5 c4 c3 c2 c1 c0
xcore ac1 ac2 vrect vctl vdrv vdd18 gnd full rst_n c6 c5 c4 c3 c2 c1 c0 td strobe1 strobe2 below1 below2 off1 off2
+ rectifier_core
.ends
xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 held_rectifier

* held code, through the logic's output impedance
vbit6 bit6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vbit5 bit5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vbit4 bit4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit3 bit3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 0 {vdd*(code-2*floor(code/2))}
rbit6 bit6 c6 1k
rbit5 bit5 c5 1k
rbit4 bit4 c4 1k
rbit3 bit3 c3 1k
rbit2 bit2 c2 1k
rbit1 bit1 c1 1k
rbit0 bit0 c0 1k

* the record's columns for the start-up source and the locked flag, which this bench has not
vaidm aidopen out 0
raid aidopen 0 1e12
vlocked locked 0 {vdd}

* output: on-chip MIM, 1 uF with its ESR, and the load, precharged to the balance
xmim1 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim2 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim3 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim4 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim5 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim6 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim7 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim8 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
vloadm out load 0
rload load 0 {rl}
cbig out esr 1u
resr esr 0 20m

.ic v(out)={vbal} v(vr)={vbal} v(vctl)={vbal} v(vdrv)={vbal} v(load)={vbal} v(esr)=0

.control
set num_threads=1
set xtrtol=7
save v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
tran 0.5n $&tstop 0 $&maxstep uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
rusage all
echo CPU time (seconds) = `ps -o times= -p $$`
.endc

