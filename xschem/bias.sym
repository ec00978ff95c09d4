v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 100 -80 100 -80 -20 {}
T {bias} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {drawn by xschem/draw/draw_bias.py} -60 110 0 0 0.1 0.1 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vctl dir=inout}
L 4 -100 0 -80 0 {}
T {vctl} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gnd dir=inout}
L 4 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ib1 dir=inout}
L 4 -100 40 -80 40 {}
T {ib1} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ib2 dir=inout}
L 4 -100 60 -80 60 {}
T {ib2} -75 54 0 0 0.15 0.15 {}
