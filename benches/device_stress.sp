* device_stress: terminal voltages of the thick-oxide devices at the top of the output range
* 5 V peak, light range and a light load, with the 1 uF charged to 4.8 V. The last 8 of 40 periods are saved
* whole, for the post to find the largest gate-source, gate-drain and drain-source voltage of every device.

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

.control
set num_threads=1
save all
tran 0.5n 5.8997u 4.7198u 0.2n uic
set filetype=binary
write stress.raw
meas tran vrect_v avg v(out)
meas tran ac_min_v min v(ac1)
meas tran ac_max_v max v(ac1)
rusage time
.endc
.end
