* fixed_code: whole rectifier at a held code, with the solver setting of tran_full
.param icoil=16.5m
.param icoil0=0
.csparam tstop=7.0796u
.csparam maxstep=0.5n
.include fixed_code.inc
.include ../spice/rectifier.spice
.option klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
.end
