* tran_light: whole rectifier, 1 mA, light range
.param full=0
.param iload=1m
.param vest={0.9*vpk-0.16}
.param aid=100
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
