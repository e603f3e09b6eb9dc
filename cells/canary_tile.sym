v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 180 -80 180 -80 -10 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vddr dir=in}
T {vddr} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vctrl dir=in}
T {vctrl} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbn dir=in}
T {vbn} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=cwr dir=in}
T {cwr} -75 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=cwr_n dir=in}
T {cwr_n} -75 84 0 0 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=q dir=out}
T {q} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=qb dir=out}
T {qb} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=vss dir=inout}
T {vss} 75 144 0 1 0.2 0.2 {}
