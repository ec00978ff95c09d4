* Comparator offset, delay and current
.param full=1

* Supplies and bias
vctl vctl 0 {vrect}
vcmp vctl vctl_cmp 0
vdd vdd18 0 {vdd}
xbias vctl 0 ib ib_spare bias
cwire ib 0 50f
xspare ib_spare ib_spare vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0

* Logic inputs through their drivers' impedance
vfull full_src 0 {full*vdd}
rfull full_src full 2k
vgo go_src 0 0
rgo go_src go 2k

* Drain: slow triangle over +-40 mV, then 30 mV/ns ramps down and up
vdrain drain_src 0 pwl(0 -40m 0.2u -40m 1.2u 40m 2.2u -40m 2.3u 0.3 2.4u 0.3 2.42u -0.3 2.52u -0.3 2.54u 0.3 2.64u 0.3)
rdrain drain_src drain 10
cwire_drain drain 0 20f

xdut drain vctl_cmp vdd18 0 ib full go below above strobe comparator
cbelow below 0 30f
cabove above 0 30f
cstrobe strobe 0 30f

* A 0.5 ns step cap: against 0.2 ns the offsets of 40 samples at tt agree within 0.01 mV and the delays
* within 0.15 ns in both ranges, at half the time.
.tran 0.5n 2.64u

* The trip points of the two slopes straddle the threshold by the same delay, so their mean is the offset.
.meas tran v_up find v(drain) when v(below)={vdd/2} fall=1 td=0.2u
.meas tran v_down find v(drain) when v(below)={vdd/2} rise=1 td=1.2u
.meas tran offset_mv param='500*(v_up+v_down)'

.meas tran t_turn_on trig v(drain) val=0 fall=1 td=2.3u targ v(below) val={vdd/2} rise=1 td=2.3u
.meas tran t_turn_off trig v(drain) val=0 rise=1 td=2.5u targ v(below) val={vdd/2} fall=1 td=2.5u
.meas tran tcmp_ns param='1e9*max(t_turn_on,t_turn_off)'
.meas tran i_idle avg i(vcmp) from=2.32u to=2.4u
.meas tran icmp_ua param='1e6*i_idle'
.end
