* whole-rectifier testbench body, shared by tran_full and tran_light
* expects vpk, full, iload, the estimates vest (volts) and icoil (coil current amplitude), and the start-up
* source's aid, aiddamp and tdamp as parameters, and the time step cap maxstep as a .csparam

.param rl={vest/iload}
.param period={1/6.78meg}

* receive coil, series tuned, Q of 30
* The coil starts with the current amplitude that the load needs (current zero, series capacitor at its peak)
* instead of ringing up from rest over about ten periods.
vemf emf ac2 sin(0 {vpk} 6.78meg)
rcoil emf coil1 2
lcoil coil1 coil2 1.408u ic=0
ccoil coil2 ac1 391p ic={-icoil/(2*3.14159265*6.78meg*391p)}

* supplies and ammeters
vsup vdd18 0 {vdd}
vpin vr out 0
vctlm out vctl 0
vdrvm out vdrv 0
vfull fullsrc 0 {full*vdd}
rfull fullsrc full 1k

* reset at power-up
vrst rstsrc 0 pwl(0 0 100n 0 102n {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 locked rectifier

* output: 200 pF on-chip MIM and the load resistor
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

* Operating point
* The 1 uF off-chip capacitor (20 mOhm ESR) is on the output from the start, precharged to the estimate. Once the
* loop reports lock, a bench-only current source outside the IP adds aid times the net output current, so the
* output settles as on 1 uF/(1+aid) but keeps the ripple of the 1 uF. The net current is filtered by series
* traps at the carrier and its first three harmonics, which remove the ripple as a one-period average would,
* with about 0.6 periods of lag. Against the coil's envelope, which lags the output by about a microsecond,
* the source also damps the output's deviation from its own low-pass (aiddamp siemens over tdamp). The source is
* off until lock, because during the search it would pull the output towards the balance of a wrong code, and
* it ramps to zero over the four periods before the measured window.
.param taid1={56*period}
.param taid2={60*period}
.param wcarrier={2*3.14159265*6.78meg}
vaidtime aidtime 0 pwl(0 1 {taid1} 1 {taid2} 0)
bgate gate 0 v=max(0, min(1, v(locked)/{vdd}))
rgate gate gateslow 1k
cgate gateslow 0 {4*period/1k}
baidgain aidgain 0 v=v(gateslow)*v(aidtime)

* net output current, 1 V per A, and its traps (Q of 1 against 1 kOhm)
bnet net 0 v=i(vpin)-i(vctlm)-i(vdrvm)-i(vloadm)
rnet net netfast 1k
cnet netfast 0 {period/4/1k}
bnetbuf netbuf 0 v=v(netfast)
rtrap netbuf netavg 1k
ltrap1 netavg trap1 {1k/wcarrier}
ctrap1 trap1 0 {1/(wcarrier*1k)}
ltrap2 netavg trap2 {1k/(2*wcarrier)}
ctrap2 trap2 0 {1/(2*wcarrier*1k)}
ltrap3 netavg trap3 {1k/(3*wcarrier)}
ctrap3 trap3 0 {1/(3*wcarrier*1k)}
ltrap4 netavg trap4 {1k/(4*wcarrier)}
ctrap4 trap4 0 {1/(4*wcarrier*1k)}

bout outcopy 0 v=v(out)
rdamp outcopy outslow 1k
cdamp outslow 0 {tdamp/1k}

baid 0 aid i=v(aidgain)*({aid}*v(netavg)-{aiddamp}*(v(out)-v(outslow)))
vaidm aid out 0
cbig out esr 1u
resr esr 0 20m

.ic v(out)={vest} v(vr)={vest} v(vctl)={vest} v(vdrv)={vest} v(load)={vest} v(esr)=0 v(outslow)={vest} v(outcopy)={vest}

* Looser than the defaults, which halves the number of Newton iterations. KLU, because its factor and solve take
* half the time of Sparse's here. The step cap is the deck's maxstep.
.option klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
* keep the analog time-step control that XSPICE devices would otherwise tighten
set xtrtol=7
save v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
tran 0.5n 14.1593u 0 $&maxstep uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
rusage all
echo CPU time (seconds) = `ps -o times= -p $$`
.endc
