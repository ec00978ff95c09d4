* Bias settling after a supply step
.param t_up=3u t_down=6u t_end=9u

* Supply step of 0.3 V up and back
vctl vctl 0 pwl(0 {vrect} {t_up} {vrect} {t_up+10n} {vrect+0.3} {t_down} {vrect+0.3} {t_down+10n} {vrect} {t_end} {vrect})

xdut vctl 0 ib1 ib2 bias

* Comparator mirror diodes as loads
vsense1 load1 ib1 0
xload1 load1 load1 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cwire1 ib1 0 50f
xload2 ib2 ib2 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cwire2 ib2 0 50f

.tran 1n {t_end}

.control
run
meas tran i_high avg i(vsense1) from=5.5u to=6u
meas tran i_low avg i(vsense1) from=8.5u to=9u

* Last time outside the 2% band within each half
let out_high = (abs(i(vsense1) - i_high) gt 0.02*i_high) * (time gt 3u) * (time lt 6u)
let out_low = (abs(i(vsense1) - i_low) gt 0.02*i_low) * (time gt 6u)
let settle_up = vecmax(out_high*time) - 3u
let settle_down = vecmax(out_low*time) - 6u
let t_settle_ns = 1e9*max(0, max(settle_up, settle_down))
print t_settle_ns
.endc
.end
