v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
T {@symname} -50 -40 0 0 0.3 0.3 {}
T {@name} -50 125 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bl dir=inout}
L 7 -80 0 -60 0 {}
T {bl} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=blb dir=inout}
L 7 -80 20 -60 20 {}
T {blb} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pre_n dir=in}
L 7 -80 40 -60 40 {}
T {pre_n} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vddr dir=inout}
L 7 -80 60 -60 60 {}
T {vddr} -55 56 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vdd dir=inout}
L 7 -80 80 -60 80 {}
T {vdd} -55 76 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 7 -80 100 -60 100 {}
T {vss} -55 96 0 0 0.2 0.2 {}
