v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {canary_tile: 3x3 of the array's 6T cell; the centre cell is the canary} 0 -700 0 0 0.5 0.5 {}
T {ports, in order: vddr vctrl vbn cwr cwr_n q qb vss} 0 -640 0 0 0.3 0.3 {}
T {centre cell: supply vvc from vddr through the header (gate vctrl), a 10 nA sink on vvc (two mirrors of vbn),} 0 -600 0 0 0.25 0.25 {}
T {write while cwr is high: the q-side access device (gate cwr) writes q = vvc from bl = vvc, write PMOS M7} 0 -570 0 0 0.25 0.25 {}
T {(gate cwr_n) beside it, a write NMOS pulls qb to vss. Between writes: word lines low, bl = blb = vvc,} 0 -540 0 0 0.25 0.25 {}
T {as the array's cells see their precharged bitlines in standby. A collapsed vvc leaves q = qb = 0: the detector} 0 -510 0 0 0.25 0.25 {}
T {reads that as fail (its built-in threshold, +55 mV at tt). Dummies: array cells strapped q = vddr, qb = vss, wl = vss.} 0 -480 0 0 0.25 0.25 {}
T {Array cell sizes (do not change here; they follow the array): pull-up pfet 0.42/0.15, pull-down nfet 0.64/0.15,} 0 -450 0 0 0.25 0.25 {}
T {access nfet 0.42/0.15.} 0 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p1 lab=vddr}
C {devices/ipin.sym} -300 -260 0 0 {name=p2 lab=vctrl}
C {devices/ipin.sym} -300 -220 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=cwr}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=cwr_n}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=q}
C {devices/opin.sym} -300 -60 0 0 {name=p7 lab=qb}
C {devices/iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MPU00q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l1 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l2 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l3 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 430 -300 0 0 {name=MPU00b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l5 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -300 0 1 {name=l7 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 410 -300 0 0 {name=l8 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 -170 0 0 {name=MPD00q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l9 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 -140 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 -170 0 0 {name=MPD00b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -200 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 -170 0 0 {name=l16 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 -40 0 0 {name=MPG00q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l17 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l18 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 -40 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 -40 0 0 {name=MPG00b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l21 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 -10 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 -40 0 0 {name=l24 sig_type=std_logic lab=vss}
T {dummy 00: array cell, strapped q = vddr, qb = vss, wl = vss} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPU01q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l25 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l26 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l27 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -300 0 0 {name=MPU01b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -330 0 1 {name=l29 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -300 0 1 {name=l31 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1110 -300 0 0 {name=l32 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 800 -170 0 0 {name=MPD01q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l33 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 -140 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -170 0 0 {name=MPD01b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -140 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 -170 0 0 {name=l40 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MPG01q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l41 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l42 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 -40 0 0 {name=MPG01b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -70 0 1 {name=l45 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 1150 -10 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 -40 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 -40 0 0 {name=l48 sig_type=std_logic lab=vss}
T {dummy 01: array cell, strapped q = vddr, qb = vss, wl = vss} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MPU02q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l49 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l50 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l51 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -300 0 0 {name=MPU02b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -330 0 1 {name=l53 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 -270 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -300 0 1 {name=l55 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1810 -300 0 0 {name=l56 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -170 0 0 {name=MPD02q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l57 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -170 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -170 0 0 {name=MPD02b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -200 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -140 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 -170 0 0 {name=l64 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -40 0 0 {name=MPG02q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l65 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l66 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -40 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -40 0 0 {name=MPG02b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -70 0 1 {name=l69 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 -10 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 -40 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 -40 0 0 {name=l72 sig_type=std_logic lab=vss}
T {dummy 02: array cell, strapped q = vddr, qb = vss, wl = vss} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 120 0 0 {name=MPU10q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l73 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 150 0 1 {name=l74 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 120 0 1 {name=l75 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 80 120 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 430 120 0 0 {name=MPU10b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 90 0 1 {name=l77 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 150 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 120 0 1 {name=l79 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 410 120 0 0 {name=l80 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MPD10q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 1 {name=l81 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 280 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 250 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 250 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 250 0 0 {name=MPD10b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 220 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 280 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 250 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 250 0 0 {name=l88 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MPG10q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 350 0 1 {name=l89 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 410 0 1 {name=l90 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 380 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 380 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 380 0 0 {name=MPG10b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 350 0 1 {name=l93 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 410 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 380 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 380 0 0 {name=l96 sig_type=std_logic lab=vss}
T {dummy 10: array cell, strapped q = vddr, qb = vss, wl = vss} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=MPUcq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 1 {name=l97 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 820 150 0 1 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 120 0 1 {name=l99 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 780 120 0 0 {name=l100 sig_type=std_logic lab=qb}
T {pull-up 0.42/0.15: array size, weaker than access} 870 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1130 120 0 0 {name=MPUcb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 90 0 1 {name=l101 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 1150 150 0 1 {name=l102 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1150 120 0 1 {name=l103 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1110 120 0 0 {name=l104 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MPDcq L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l105 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 280 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 250 0 0 {name=l108 sig_type=std_logic lab=qb}
T {pull-down 0.64/0.15: array size, 1.5x access} 870 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 250 0 0 {name=MPDcb L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 220 0 1 {name=l109 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1150 280 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 250 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 250 0 0 {name=l112 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=MPGcq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 1 {name=l113 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 820 410 0 1 {name=l114 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 380 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 380 0 0 {name=l116 sig_type=std_logic lab=cwr}
T {access 0.42/0.15: array size, gate cwr: writes q = vvc from bl = vvc} 870 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1130 380 0 0 {name=MPGcb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 350 0 1 {name=l117 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 1150 410 0 1 {name=l118 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1150 380 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 380 0 0 {name=l120 sig_type=std_logic lab=vss}
T {access 0.42/0.15: array size, gate at vss: standby as in the array} 1200 370 0 0 0.2 0.2 {}
T {CENTRE CELL (canary): supply vvc} 760 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 120 0 0 {name=MPU12q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l121 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l122 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l123 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1830 120 0 0 {name=MPU12b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 90 0 1 {name=l125 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 150 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 120 0 1 {name=l127 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1810 120 0 0 {name=l128 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 250 0 0 {name=MPD12q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l129 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 250 0 0 {name=MPD12b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 220 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 280 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 250 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 250 0 0 {name=l136 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=MPG12q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l137 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l138 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 380 0 0 {name=MPG12b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 350 0 1 {name=l141 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 410 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 380 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 380 0 0 {name=l144 sig_type=std_logic lab=vss}
T {dummy 12: array cell, strapped q = vddr, qb = vss, wl = vss} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MPU20q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 1 {name=l145 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 570 0 1 {name=l146 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 540 0 1 {name=l147 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 80 540 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 430 540 0 0 {name=MPU20b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 510 0 1 {name=l149 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 570 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 540 0 1 {name=l151 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 410 540 0 0 {name=l152 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 670 0 0 {name=MPD20q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 640 0 1 {name=l153 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 700 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 670 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 670 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 670 0 0 {name=MPD20b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 640 0 1 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 700 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 670 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 670 0 0 {name=l160 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MPG20q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 770 0 1 {name=l161 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 830 0 1 {name=l162 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 120 800 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 800 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 430 800 0 0 {name=MPG20b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 770 0 1 {name=l165 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 450 830 0 1 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 800 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 800 0 0 {name=l168 sig_type=std_logic lab=vss}
T {dummy 20: array cell, strapped q = vddr, qb = vss, wl = vss} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 540 0 0 {name=MPU21q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 1 {name=l169 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 570 0 1 {name=l170 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 540 0 1 {name=l171 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 780 540 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1130 540 0 0 {name=MPU21b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 510 0 1 {name=l173 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1150 570 0 1 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 540 0 1 {name=l175 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1110 540 0 0 {name=l176 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 800 670 0 0 {name=MPD21q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 640 0 1 {name=l177 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 700 0 1 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 670 0 1 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 670 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 670 0 0 {name=MPD21b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 640 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 700 0 1 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 670 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 670 0 0 {name=l184 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MPG21q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l185 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 820 830 0 1 {name=l186 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 820 800 0 1 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 800 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1130 800 0 0 {name=MPG21b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1150 770 0 1 {name=l189 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 1150 830 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1150 800 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1110 800 0 0 {name=l192 sig_type=std_logic lab=vss}
T {dummy 21: array cell, strapped q = vddr, qb = vss, wl = vss} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 540 0 0 {name=MPU22q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l193 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l194 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 540 0 1 {name=l195 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1830 540 0 0 {name=MPU22b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 510 0 1 {name=l197 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 570 0 1 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 540 0 1 {name=l199 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1810 540 0 0 {name=l200 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 670 0 0 {name=MPD22q L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l201 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 670 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 670 0 0 {name=MPD22b L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 640 0 1 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 700 0 1 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 670 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 670 0 0 {name=l208 sig_type=std_logic lab=vddr}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MPG22q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l209 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l210 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1830 800 0 0 {name=MPG22b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 770 0 1 {name=l213 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 1850 830 0 1 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1850 800 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1810 800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {dummy 22: array cell, strapped q = vddr, qb = vss, wl = vss} 1460 480 0 0 0.2 0.2 {}
T {centre-cell supply, sink and write path} 2310 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 -250 0 0 {name=MHDR L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -280 0 1 {name=l217 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 2370 -220 0 1 {name=l218 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 2370 -250 0 1 {name=l219 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 2330 -250 0 0 {name=l220 sig_type=std_logic lab=vctrl}
T {header M8 4/0.15, 2 fingers: carries the 10 nA sink down to Vsg ~0.33 V at tt, where category 0 fails; L 0.15 as the cell's pull-up (a longer pfet_01v8 L raises |Vth| out of reach at 0.2-0.6 V); W 4 halves sigma(rail) against W 1} 2420 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -80 0 0 {name=MSNK0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 -110 0 1 {name=l221 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 2370 -50 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 -80 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2330 -80 0 0 {name=l224 sig_type=std_logic lab=vbn}
T {sink 0.5/4, two in parallel: 2:1 mirror of the vbn diode, 10 nA at tt: vvc follows a code step in ~0.5 us away from the knee (tens of us on cell leakage alone); at the knee 3 to 4.6 us to 2 mV} 2420 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 90 0 0 {name=MSNK1 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 60 0 1 {name=l225 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 2370 120 0 1 {name=l226 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 90 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2330 90 0 0 {name=l228 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 2350 260 0 0 {name=MWR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 230 0 1 {name=l229 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 2370 290 0 1 {name=l230 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2370 260 0 1 {name=l231 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 2330 260 0 0 {name=l232 sig_type=std_logic lab=cwr_n}
T {write PMOS M7 0.42/0.15 (gate cwr_n): pulls q to vvc beside the access device, which does the write at the lowest rails (gate at 1.8 V); minimum} 2420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2350 430 0 0 {name=MWN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 400 0 1 {name=l233 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2370 460 0 1 {name=l234 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 430 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2330 430 0 0 {name=l236 sig_type=std_logic lab=cwr}
T {write NMOS 0.42/0.15 (gate cwr): qb = 0 during the write; sized as the q-side access so a write's release kicks q and qb alike} 2420 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2350 600 0 0 {name=MWRD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2370 570 0 1 {name=l237 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2370 630 0 1 {name=l238 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2370 600 0 1 {name=l239 sig_type=std_logic lab=vddr}
C {devices/lab_pin.sym} 2330 600 0 0 {name=l240 sig_type=std_logic lab=cwr_n}
T {dummy of M7 on qb (source and drain on qb, never conducts): matches M7's kick from cwr_n and its n-well junction, so q and qb move alike at a write's release} 2420 590 0 0 0.2 0.2 {}
T {wire loads of the drawn tile on vvc, q and qb: Magic's capacitance extraction of layout/canary_tile.tcl (tile bench, signoff/canary_tile.toml), each coupling of 0.1 fF or more, rounded to 0.1 fF (about 12.4 fF on vvc, 3.1 on q, 3.7 on qb);} 0 900 0 0 0.25 0.25 {}
T {they are wires, not devices: lvs_ignore=open leaves them out of the LVS netlist (make netlist writes it with lvs_ignore set). Redraw the tile, take them again.} 0 930 0 0 0.25 0.25 {}
C {devices/capa.sym} 40 1050 0 0 {name=CWVVC0 m=1 value=5.1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l300 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 40 1080 0 0 {name=l301 sig_type=std_logic lab=vddr}
T {vvc to vddr: the centre cell's supply strap beside the vddr rails} 55 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 190 1050 0 0 {name=CWVVC1 m=1 value=4.5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 190 1020 0 0 {name=l302 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 190 1080 0 0 {name=l303 sig_type=std_logic lab=vss}
T {vvc to vss} 205 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 340 1050 0 0 {name=CWVVC2 m=1 value=0.8f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 340 1020 0 0 {name=l304 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 340 1080 0 0 {name=l305 sig_type=std_logic lab=vbn}
T {vvc to vbn: the sinks' gate line} 355 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 490 1050 0 0 {name=CWVVC3 m=1 value=0.7f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 490 1020 0 0 {name=l306 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 490 1080 0 0 {name=l307 sig_type=std_logic lab=cwr}
T {vvc to cwr: the write word line} 505 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1050 0 0 {name=CWVVC4 m=1 value=0.4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 640 1020 0 0 {name=l308 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 640 1080 0 0 {name=l309 sig_type=std_logic lab=cwr_n}
T {vvc to cwr_n} 655 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 790 1050 0 0 {name=CWVVC5 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 790 1020 0 0 {name=l310 sig_type=std_logic lab=vvc}
C {devices/lab_pin.sym} 790 1080 0 0 {name=l311 sig_type=std_logic lab=vctrl}
T {vvc to vctrl: the header's gate} 805 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 940 1050 0 0 {name=CWQ0 m=1 value=1.1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 940 1020 0 0 {name=l312 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 1080 0 0 {name=l313 sig_type=std_logic lab=qb}
T {q to qb: the cross-coupled pair's straps} 955 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1090 1050 0 0 {name=CWQ1 m=1 value=1.0f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1090 1020 0 0 {name=l314 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1090 1080 0 0 {name=l315 sig_type=std_logic lab=vss}
T {q to vss} 1105 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1240 1050 0 0 {name=CWQ2 m=1 value=0.5f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1240 1020 0 0 {name=l316 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l317 sig_type=std_logic lab=vddr}
T {q to vddr} 1255 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1390 1050 0 0 {name=CWQ3 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1390 1020 0 0 {name=l318 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1390 1080 0 0 {name=l319 sig_type=std_logic lab=vvc}
T {q to vvc} 1405 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1540 1050 0 0 {name=CWQ4 m=1 value=0.2f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=l320 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1540 1080 0 0 {name=l321 sig_type=std_logic lab=cwr}
T {q to cwr} 1555 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1690 1050 0 0 {name=CWQB0 m=1 value=1.4f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1690 1020 0 0 {name=l322 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1690 1080 0 0 {name=l323 sig_type=std_logic lab=vss}
T {qb to vss} 1705 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1840 1050 0 0 {name=CWQB1 m=1 value=0.7f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1840 1020 0 0 {name=l324 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1840 1080 0 0 {name=l325 sig_type=std_logic lab=vddr}
T {qb to vddr} 1855 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 1990 1050 0 0 {name=CWQB2 m=1 value=0.3f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 1990 1020 0 0 {name=l326 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1990 1080 0 0 {name=l327 sig_type=std_logic lab=vvc}
T {qb to vvc} 2005 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 2140 1050 0 0 {name=CWQB3 m=1 value=0.1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2140 1020 0 0 {name=l328 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2140 1080 0 0 {name=l329 sig_type=std_logic lab=cwr}
T {qb to cwr} 2155 1095 0 0 0.15 0.15 {}
C {devices/capa.sym} 2290 1050 0 0 {name=CWQB4 m=1 value=0.1f footprint=1206 device="wire load" lvs_ignore=open}
C {devices/lab_pin.sym} 2290 1020 0 0 {name=l330 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2290 1080 0 0 {name=l331 sig_type=std_logic lab=cwr_n}
T {qb to cwr_n} 2305 1095 0 0 0.15 0.15 {}
