* power_seq: vrect first, then vdd18, then rst_n, at 10 mA
* Both switches must stay off and the output must not discharge into the IP until rst_n is released.

.param vest={0.887*vpk-0.545}
.param iload=10m
.param tsup=1u
.param trelease=2u
.include core_bench.inc
.include ../spice/rectifier.spice

* KLU, as in the whole-circuit runs, where its factor and solve take half the time of Sparse's
.option klu

vemf emf ac2 sin(0 {vpk} 6.78meg)
vfull fullsrc 0 {vdd}
rfull fullsrc full 1k

* vdd18 of the IP is held at 0 V until tsup by a source in series with the bench rail, then ramps up in 200 ns
vseq vdd18 vddip pwl(0 {vdd} {tsup} {vdd} {tsup+200n} 0)
vrst rstsrc 0 pwl(0 0 {trelease} 0 {trelease+2n} {vdd})
rrst rstsrc rst_n 1k

xdut ac1 ac2 vr vctl vdrv vddip 0 full rst_n c6 c5 c4 c3 c2 c1 c0 locked rectifier

* The output comes up first, over 500 ns from a bench source through 1 ohm, in place of the 1 uF that the coil
* would charge far more slowly. Every node of the IP starts at 0 V.
vramp rampsrc 0 pwl(0 0 500n {vest})
rramp rampsrc out 1

.control
set num_threads=1
* keep the analog time-step control that XSPICE devices would otherwise tighten (as in the whole-circuit runs)
set xtrtol=7
save v(vddip) v(rst_n) v(out) i(vpin) i(vsup) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw1.gb) v(xdut.xcore.xsw2.ga) v(xdut.xcore.xsw2.gb)
* the whole-circuit runs' 0.5 ns step cap: at tt the same figures within 0.06 mA as with 0.2 ns and trtol 1
tran 0.5n 4u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata record.txt v(vddip) v(rst_n) v(out) i(vpin) i(vsup) v(xdut.xcore.xsw1.ga) v(xdut.xcore.xsw1.gb) v(xdut.xcore.xsw2.ga) v(xdut.xcore.xsw2.gb)
meas tran ga1 max v(xdut.xcore.xsw1.ga) from=0 to=2u
meas tran gb1 max v(xdut.xcore.xsw1.gb) from=0 to=2u
meas tran ga2 max v(xdut.xcore.xsw2.ga) from=0 to=2u
meas tran gb2 max v(xdut.xcore.xsw2.gb) from=0 to=2u

* highest of the four gates (the kit defines its own two-argument max)
let gate_top = ga1
if gb1 gt gate_top
  let gate_top = gb1
end
if ga2 gt gate_top
  let gate_top = ga2
end
if gb2 gt gate_top
  let gate_top = gb2
end
meas tran on1 max v(xdut.xcore.xsw1.ga) from=2.1u to=4u
meas tran on2 max v(xdut.xcore.xsw2.ga) from=2.1u to=4u
let back = -i(vpin)
meas tran back_max max back from=0 to=2u
meas tran vdd_min min i(vsup) from=0 to=2u

* the figures are printed only if both switches work after the release
if on1 gt 1
  if on2 gt 1
    let seq_gate_v = gate_top
    let seq_back_ma = 1e3 * back_max
    let seq_vdd18_ma = -1e3 * vdd_min
    print seq_gate_v seq_back_ma seq_vdd18_ma on1 on2
  end
end
rusage time
.endc
.end
