* Bias start-up on a rising supply
* Supply ramp from zero
vctl vctl 0 pwl(0 0 10u {vrect} 14u {vrect})

xdut vctl 0 ib1 ib2 bias

* Comparator mirror diodes as loads
vsense1 load1 ib1 0
xload1 load1 load1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cwire1 ib1 0 50f
xload2 ib2 ib2 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cwire2 ib2 0 50f

.tran 5n 14u

.control
run
meas tran i_final avg i(vsense1) from=13.5u to=14u
let level = 0.9*i_final
let t_pass = 10u*2.0/v(vctl)[length(time)-1]

* The last upward crossing of 90% counts, so a current that is already up when vctl passes 2.0 V gives zero.
meas tran t_90 when i(vsense1)=$&level rise=last
let t_start_us = 1e6*max(0, t_90 - t_pass)
print t_start_us
.endc
.end
