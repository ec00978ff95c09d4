* tran_light: whole rectifier, 1 mA, light range
.param full=0
.param iload=1m
.param vest={0.957*vpk-0.41}
.param aid=100
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
