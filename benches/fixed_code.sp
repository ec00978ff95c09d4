* fixed_code: whole rectifier at a held code, with the solver setting of the whole-circuit benches
.param icoil=16.5m
.include fixed_code.inc
.include ../spice/rectifier.spice
.option klu method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

.control
set num_threads=1
set xtrtol=7
save v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
tran 0.5n 7.0796u 0 0.5n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata record.txt v(vdd18) v(rst_n) v(ac1) v(ac2) i(vemf) v(out) i(vpin) i(vctlm) i(vdrvm) i(vloadm) i(vsup) i(vaidm) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw2.ga) v(xdut.xcore.t) v(xdut.td) v(xdut.strobe1) v(xdut.strobe2) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(locked)
rusage all
echo CPU time (seconds) = `ps -o times= -p $$`
.endc
.end
