v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -130 -20 130 -20 130 160 -130 160 -130 -20 {}
T {@symname} -60 165 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
L 4 130 0 150 0 {}
T {vdd} 125 -6 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
L 4 130 20 150 20 {}
T {vss} 125 14 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 4 -150 0 -130 0 {}
T {itail} -125 -6 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=itail dir=in}
L 4 -150 20 -130 20 {}
T {vtgt} -125 14 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vtgt dir=in}
L 4 -150 40 -130 40 {}
T {vfb} -125 34 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vfb dir=in}
L 4 -150 60 -130 60 {}
T {vr} -125 54 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vr dir=in}
L 4 -150 80 -130 80 {}
T {bleed} -125 74 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=bleed dir=in}
L 4 -150 100 -130 100 {}
T {sw_n} -125 94 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=sw_n dir=in}
L 4 -150 120 -130 120 {}
T {xstart} -125 114 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=xstart dir=in}
L 4 130 40 150 40 {}
T {vg} 125 34 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vg dir=out}
