* tran_full: whole rectifier, 10 mA, full range
.param full=1
.param iload=10m
.param vest={0.84*vpk-0.28}
.param aid=20
.param gdamp=0
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
