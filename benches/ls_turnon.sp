* ls_turnon: switch turn-on after a ring dip and after a real conduction pulse
* A below pulse shorter than the longest ring dip must leave the gate low. A long one turns the switch on, and
* t_on_ns is the time from below rising to the gate passing 1 V (latch, qualification, level shifter and driver).

.param tdip=5.5n
vs vdd18 0 {vdd}
vr vr 0 {vrect}

* window opens at 10 ns, other switch off, full range
vwa wasrc 0 pwl(0 0 10n 0 10.5n {vdd})
rwa wasrc wa 1k
vwb wbsrc 0 0
rwb wbsrc wb 1k
voo oosrc 0 {vdd}
roo oosrc other_off 1k
vf fullsrc 0 {vdd}
rf fullsrc full 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_n 1k

* comparator output: a ring dip at 30 ns, then a conduction pulse at 100 ns
vb bsrc 0 pwl(0 0 30n 0 30.3n {vdd} {30.3n+tdip} {vdd} {30.6n+tdip} 0 100n 0 100.3n {vdd} 160n {vdd} 160.3n 0)
rb bsrc below 1k
cb below 0 10f

* switch drain held near its conduction level, loads of off and done
vd dsrc 0 0.5
rd dsrc drain 100
cof off 0 10f
cdn done 0 10f

xdut drain vr vr vdd18 0 full wa wb below other_off rst_n off done ls_switch

.control
set num_threads=1
save v(vdd18) v(below) v(xdut.ga) v(xdut.gb)
tran 0.05n 180n
meas tran dip_gate_v max v(xdut.ga) from=25n to=95n
let half = v(vdd18)[0] / 2
let t_on = 0
meas tran t_on trig v(below) val=$&half rise=1 td=95n targ v(xdut.ga) val=1 rise=1 td=95n
meas tran gate_on_v avg v(xdut.ga) from=140n to=155n
print dip_gate_v gate_on_v
* A gate that a dip turned on stays latched, so the real pulse makes no rise to time.
if t_on gt 0
  let t_on_ns = t_on * 1e9
  print t_on_ns
end
rusage time
.endc
.end
