* tran_full: whole rectifier, 10 mA, full range
.param full=1
.param iload=10m
.param vest={0.887*vpk-0.545}
.param icoil=16.5m
.param aid=80
.param aiddamp=4
.param tdamp=0.5u
* A 0.5 ns step cap, which the delay line's latches hold since their nodes carry MIM capacitors. Against
* reltol 1e-4 at a held code it reads turn-offs about 1.4 ns early, but efficiency within 0.2 points (design notes).
.csparam maxstep=0.5n
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
