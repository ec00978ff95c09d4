v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
T {ls_switch} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {drawn by xschem/draw/draw_ls_switch.py} -60 250 0 0 0.1 0.1 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=drain dir=inout}
L 4 -100 0 -80 0 {}
T {drain} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdrv dir=inout}
L 4 -100 20 -80 20 {}
T {vdrv} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vctl dir=inout}
L 4 -100 40 -80 40 {}
T {vctl} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd18 dir=inout}
L 4 -100 60 -80 60 {}
T {vdd18} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gnd dir=inout}
L 4 -100 80 -80 80 {}
T {gnd} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=full dir=in}
L 4 -100 100 -80 100 {}
T {full} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=wa dir=in}
L 4 -100 120 -80 120 {}
T {wa} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=wb dir=in}
L 4 -100 140 -80 140 {}
T {wb} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=below dir=in}
L 4 -100 160 -80 160 {}
T {below} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=other_off dir=in}
L 4 -100 180 -80 180 {}
T {other_off} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=rst_n dir=in}
L 4 -100 200 -80 200 {}
T {rst_n} -75 194 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=off dir=out}
L 4 80 0 100 0 {}
T {off} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=done dir=out}
L 4 80 20 100 20 {}
T {done} 75 14 0 1 0.15 0.15 {}
