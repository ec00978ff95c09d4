* tran_full: whole rectifier, 10 mA, full range
.param full=1
.param iload=10m
.param vest={0.887*vpk-0.545}
.param icoil=16.5m
.param aid=80
.param aiddamp=4
.param tdamp=0.5u
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
