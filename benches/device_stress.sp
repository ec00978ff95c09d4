* device_stress: terminal voltages of the thick-oxide devices at the top of the output range
* 5 V peak, light range and a light load, with the 1 uF charged to 4.8 V. Periods 8 to 40 are saved whole, the
* search's trials included, for the post to find the largest gate-source, gate-drain and drain-source voltage of
* every device. Saving only the last 8 periods showed a trial or not depending on the loop's path (design notes).

.param vest=4.8
.param iload=0.1m
.include core_bench.inc
.include ../spice/rectifier.spice

vemf emf ac2 sin(0 {vpk} 6.78meg)
vfull fullsrc 0 0
rfull fullsrc full 1k
vrst rstsrc 0 pwl(0 0 100n 0 102n {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vdd18 0 full rst_n c6 c5 c4 c3 c2 c1 c0 locked rectifier

cbig out esr 1u
resr esr 0 20m
.ic v(out)={vest} v(vr)={vest} v(vctl)={vest} v(vdrv)={vest} v(load)={vest} v(esr)=0

* KLU and the whole-circuit runs' 0.5 ns step cap, which took the run at ff_hot from 821 to 390 s
.option klu

.control
set num_threads=1
* keep the analog time-step control that XSPICE devices would otherwise tighten (as in the whole-circuit runs)
set xtrtol=7
save all
tran 0.5n 5.8997u 1.1799u 0.5n uic
set filetype=binary
write stress.raw
meas tran vrect_v avg v(out)
meas tran ac_min_v min v(ac1)
meas tran ac_max_v max v(ac1)
rusage time
.endc
.end
