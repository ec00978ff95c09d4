v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
T {comparator} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {drawn by xschem/draw/draw_comparator.py} -60 170 0 0 0.1 0.1 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=drain dir=inout}
L 4 -100 0 -80 0 {}
T {drain} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vctl dir=inout}
L 4 -100 20 -80 20 {}
T {vctl} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd18 dir=inout}
L 4 -100 40 -80 40 {}
T {vdd18} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=gnd dir=inout}
L 4 -100 60 -80 60 {}
T {gnd} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ib dir=inout}
L 4 -100 80 -80 80 {}
T {ib} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=full dir=in}
L 4 -100 100 -80 100 {}
T {full} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=go dir=in}
L 4 -100 120 -80 120 {}
T {go} -75 114 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=below dir=out}
L 4 80 0 100 0 {}
T {below} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=above dir=out}
L 4 80 20 100 20 {}
T {above} 75 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=strobe dir=out}
L 4 80 40 100 40 {}
T {strobe} 75 34 0 1 0.15 0.15 {}
