* passive cross-coupled bridge that the IP replaces, for comparison only: the IP's PMOS pair and NMOS of the
* switches' width with their gates on the opposite AC node
.subckt passive_bridge ac1 ac2 vrect gnd
xhs ac1 ac2 vrect gnd hs_pair
* two 600 um halves a side with the junction areas of ls_switch's devices
xn1a ac1 ac2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87.0 as=89.9 pd=617.4 ps=637.98
+ nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0
xn1b ac1 ac2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87.0 as=89.9 pd=617.4 ps=637.98
+ nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0
xn2a ac2 ac1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87.0 as=89.9 pd=617.4 ps=637.98
+ nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0
xn2b ac2 ac1 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=600 nf=60 ad=87.0 as=89.9 pd=617.4 ps=637.98
+ nrd=0.00048 nrs=0.00048 sa=0 sb=0 sd=0
* the switches' drain wires
cw1 ac1 gnd 20f
cw2 ac2 gnd 20f
.ends
