v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 300 -80 300 -80 -20 {}
T {dline} -60 -40 0 0 0.3 0.3 {}
T {@name} -60 -60 0 0 0.2 0.2 {}
T {drawn by xschem/draw/draw_dline.py} -60 310 0 0 0.1 0.1 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd18 dir=inout}
L 4 -100 0 -80 0 {}
T {vdd18} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gnd dir=inout}
L 4 -100 20 -80 20 {}
T {gnd} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rst_n dir=in}
L 4 -100 40 -80 40 {}
T {rst_n} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=below1 dir=in}
L 4 -100 60 -80 60 {}
T {below1} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=above1 dir=in}
L 4 -100 80 -80 80 {}
T {above1} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=below2 dir=in}
L 4 -100 100 -80 100 {}
T {below2} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=above2 dir=in}
L 4 -100 120 -80 120 {}
T {above2} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=c6 dir=in}
L 4 -100 140 -80 140 {}
T {c6} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=c5 dir=in}
L 4 -100 160 -80 160 {}
T {c5} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=c4 dir=in}
L 4 -100 180 -80 180 {}
T {c4} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=c3 dir=in}
L 4 -100 200 -80 200 {}
T {c3} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=c2 dir=in}
L 4 -100 220 -80 220 {}
T {c2} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=c1 dir=in}
L 4 -100 240 -80 240 {}
T {c1} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=c0 dir=in}
L 4 -100 260 -80 260 {}
T {c0} -75 254 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=t dir=out}
L 4 80 0 100 0 {}
T {t} 75 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=td dir=out}
L 4 80 20 100 20 {}
T {td} 75 14 0 1 0.15 0.15 {}
