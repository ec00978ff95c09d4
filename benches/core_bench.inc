* coil, supplies, ammeters and load shared by code_sweep and stress
* expects iload and vest as parameters, an EMF source from node emf to ac2 and a range source driving node full

.param rl={vest/iload}
.param period={1/6.78meg}

* receive coil, series tuned, Q of 30
vcoilm emf coil0 0
rcoil coil0 coil1 2
lcoil coil1 coil2 1.408u
ccoil coil2 ac1 391p

* supplies and ammeters
vsup vdd18 0 {vdd}
vpin vr out 0
vctlm out vctl 0
vdrvm out vdrv 0

* 200 pF on-chip MIM and the load resistor
xmim1 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim2 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim3 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim4 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim5 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim6 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim7 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
xmim8 out 0 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
vloadm out load 0
rload load 0 {rl}

* looser than the defaults, which halves the number of Newton iterations (the decks cap the step at 0.2 ns)
.option method=gear reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
