* tran_light: whole rectifier, 1 mA, light range
.param full=0
.param iload=1m
.param vest={0.957*vpk-0.41}
.param icoil=1.9m
.param aid=400
.param aiddamp=2
.param tdamp=0.3u
.include rectifier_bench.inc
.include ../spice/rectifier.spice
.end
