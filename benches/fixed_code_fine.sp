* fixed_code_fine: fixed_code at reltol 1e-4 and a 0.2 ns step, the reference for the benches' setting
.param icoil=16.5m
.param icoil0=0
.csparam tstop=7.0796u
.csparam maxstep=0.2n
.include fixed_code.inc
.include ../spice/rectifier.spice
.option klu method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 chgtol=1e-14
.end
