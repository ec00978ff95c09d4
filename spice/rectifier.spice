* rectifier top level
.include ../build/logic/dll_ctrl_xspice.spice

* everything but the code logic, so that benches can force the code
.subckt rectifier_core ac1 ac2 vrect vctl vdrv vdd18 gnd full rst_n code6 code5 code4 code3 code2 code1 code0
+ td strobe1 strobe2 below1 below2 off1 off2

* power stage
xhs ac1 ac2 vrect gnd hs_pair
xsw1 ac1 vdrv vctl vdd18 gnd full td t below1 off2 rst_n off1 done1 ls_switch
xsw2 ac2 vdrv vctl vdd18 gnd full t td below2 off1 rst_n off2 done2 ls_switch

* sensing
xcmp1 ac1 vctl vdd18 gnd ib1 full done1 below1 above1 strobe1 comparator
xcmp2 ac2 vctl vdd18 gnd ib2 full done2 below2 above2 strobe2 comparator
xbias vctl gnd ib1 ib2 bias

* est. wires between the drawn cells
cw_ib1 ib1 gnd 50f
cw_ib2 ib2 gnd 50f
cw_drain1 ac1 gnd 20f
cw_drain2 ac2 gnd 20f

* delay-locked turn-off
xline vdd18 gnd rst_n below1 above1 below2 above2 code6 code5 code4 code3 code2 code1 code0 t td dline

.ends rectifier_core

.subckt rectifier ac1 ac2 vrect vctl vdrv vdd18 gnd full rst_n code6 code5 code4 code3 code2 code1 code0 locked
xcore ac1 ac2 vrect vctl vdrv vdd18 gnd full rst_n code6 code5 code4 code3 code2 code1 code0
+ td strobe1 strobe2 below1 below2 off1 off2 rectifier_core
xlogic vdd18 gnd rst_n full td strobe1 strobe2 below1 below2 off1 off2 code6 code5 code4 code3 code2 code1 code0 locked
+ dll_ctrl
.ends rectifier
