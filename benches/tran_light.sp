* tran_light: whole rectifier, 1 mA, light range
.param full=0
.param iload=1m
.param vest={0.957*vpk-0.41}
.param icoil=1.9m
.param aid=400
.param aiddamp=2
.param tdamp=0.3u
* A 0.2 ns step cap: at 0.5 ns the light range's turn-off timing errs enough that the loop no longer locks
* at tt and ss_cold (design notes).
.csparam maxstep=0.2n
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
