v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector: sampled PMOS-input StrongARM and NAND SR latch at 1.8 V} 0 -900 0 0 0.5 0.5 {}
T {ports, in order: inp inn strobe fail vdd vss} 0 -840 0 0 0.3 0.3 {}
T {fail = 1 when inn > inp - 55 mV (tt; 45 to 75 mV over the corners, sigma 10 mV) at the strobe's rising edge,} 0 -800 0 0 0.25 0.25 {}
T {held until the next strobe. inp = q, inn = qb of a canary: a held '1' (q - qb about vvc) reads pass; a flipped} 0 -770 0 0 0.25 0.25 {}
T {cell (qb > q) or a collapsed one (q = qb = 0) reads fail. Between strobes the switches MSWP/MSWN track q, qb} 0 -740 0 0 0.25 0.25 {}
T {onto the gates gp/gn; the strobe's rising edge opens them (NOR) before the StrongARM fires (NAND, after the} 0 -710 0 0 0.25 0.25 {}
T {two-inverter delay sdl), so its kickback stays on gp/gn and off the canary's 2 fF storage nodes (R5). At the} 0 -680 0 0 0.25 0.25 {}
T {falling edge the StrongARM resets first and the switches close one delay later. Strobe low: tail off, t, xp,} 0 -650 0 0 0.25 0.25 {}
T {xn, op, on at vss, no static current.} 0 -620 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -300 -280 0 0 {name=p4 lab=fail}
C {devices/iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
T {timing: sdl = strobe delayed ~2 ns (L 2 inverters); fire_n = NAND(strobe, sdl); track = NOR(strobe, sdl)} 60 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MD1P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l2 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l4 sig_type=std_logic lab=strobe}
T {delay inverter 0.42/2: ~1 ns each, so the switches are open before the tail turns on} 170 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=MD1N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l5 sig_type=std_logic lab=sd1}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l8 sig_type=std_logic lab=strobe}
C {sky130_fd_pr/pfet_01v8.sym} 430 -450 0 0 {name=MD2P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -480 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -420 0 1 {name=l10 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 450 -450 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 -450 0 0 {name=l12 sig_type=std_logic lab=sd1}
C {sky130_fd_pr/nfet_01v8.sym} 430 -320 0 0 {name=MD2N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -350 0 1 {name=l13 sig_type=std_logic lab=sdl}
C {devices/lab_pin.sym} 450 -290 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 -320 0 0 {name=l16 sig_type=std_logic lab=sd1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MFPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l18 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l20 sig_type=std_logic lab=strobe}
T {NAND: fire_n low (evaluate) once strobe and sdl are high; minimum} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -100 0 0 {name=MFPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -130 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -70 0 1 {name=l22 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 450 -100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 410 -100 0 0 {name=l24 sig_type=std_logic lab=sdl}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=MFNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 1 {name=l25 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 120 60 0 1 {name=l26 sig_type=std_logic lab=fx}
C {devices/lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 30 0 0 {name=l28 sig_type=std_logic lab=strobe}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=MFNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l29 sig_type=std_logic lab=fx}
C {devices/lab_pin.sym} 120 190 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 160 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 160 0 0 {name=l32 sig_type=std_logic lab=sdl}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MTPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 320 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 380 0 1 {name=l34 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 120 350 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 350 0 0 {name=l36 sig_type=std_logic lab=strobe}
T {NOR: track high (switches closed) only while strobe and sdl are both low; minimum} 170 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 480 0 0 {name=MTPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 450 0 1 {name=l37 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 120 510 0 1 {name=l38 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 120 480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 480 0 0 {name=l40 sig_type=std_logic lab=sdl}
C {sky130_fd_pr/nfet_01v8.sym} 100 610 0 0 {name=MTNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 580 0 1 {name=l41 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 120 640 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 610 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 610 0 0 {name=l44 sig_type=std_logic lab=strobe}
C {sky130_fd_pr/nfet_01v8.sym} 430 610 0 0 {name=MTNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 580 0 1 {name=l45 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 450 640 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 610 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 610 0 0 {name=l48 sig_type=std_logic lab=sdl}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MSWP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l49 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l50 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l52 sig_type=std_logic lab=track}
T {sampling switch, minimum: its channel charge (~0.3 fC, alike on both sides) is the canary's only kick} 1070 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1330 -450 0 0 {name=MSWN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -480 0 1 {name=l53 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1350 -420 0 1 {name=l54 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1350 -450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 -450 0 0 {name=l56 sig_type=std_logic lab=track}
C {sky130_fd_pr/pfet_01v8.sym} 1150 -250 0 0 {name=MTAIL L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1170 -280 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 -220 0 1 {name=l58 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1170 -250 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 -250 0 0 {name=l60 sig_type=std_logic lab=fire_n}
T {tail 0.42/4: current-limited, so the pair integrates before the latch trips} 1220 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -80 0 0 {name=MINP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=l61 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l62 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l64 sig_type=std_logic lab=gp}
T {input pair 2/1: gate area for sigma(offset) ~10 mV (0.42/0.15 gave 38 mV); off between strobes (t at vss)} 1070 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -80 0 0 {name=MINN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -110 0 1 {name=l65 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 1350 -50 0 1 {name=l66 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1350 -80 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 -80 0 0 {name=l68 sig_type=std_logic lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 1000 90 0 0 {name=MCPP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l69 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l70 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 90 0 0 {name=l72 sig_type=std_logic lab=on}
T {latch 0.84/0.5: its offset, divided by the pair's gain, stays below the pair's} 1070 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1330 90 0 0 {name=MCPN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 60 0 1 {name=l73 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1350 120 0 1 {name=l74 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1350 90 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1310 90 0 0 {name=l76 sig_type=std_logic lab=op}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MCNP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l77 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 260 0 0 {name=l80 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1330 260 0 0 {name=MCNN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1350 230 0 1 {name=l81 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1350 290 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1350 260 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1310 260 0 0 {name=l84 sig_type=std_logic lab=op}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -80 0 0 {name=MCXN L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l85 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -80 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -80 0 0 {name=l88 sig_type=std_logic lab=vss}
T {built-in threshold: drain junction of an off nfet 1.26/0.15 loads xn only, so the pass side integrates slower and q = qb reads fail (+55 mV at tt)} 1730 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 470 0 0 {name=MRST L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 440 0 1 {name=l89 sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 720 500 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 470 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 470 0 0 {name=l92 sig_type=std_logic lab=fire_n}
T {reset to vss while fire_n is high (t too: the pair starts each strobe alike); minimum} 770 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 470 0 0 {name=MRSXP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l93 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 470 0 0 {name=l96 sig_type=std_logic lab=fire_n}
C {sky130_fd_pr/nfet_01v8.sym} 1300 470 0 0 {name=MRSXN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 440 0 1 {name=l97 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l100 sig_type=std_logic lab=fire_n}
C {sky130_fd_pr/nfet_01v8.sym} 1600 470 0 0 {name=MRSOP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 440 0 1 {name=l101 sig_type=std_logic lab=op}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 470 0 0 {name=l104 sig_type=std_logic lab=fire_n}
C {sky130_fd_pr/nfet_01v8.sym} 1900 470 0 0 {name=MRSON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 440 0 1 {name=l105 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 470 0 0 {name=l108 sig_type=std_logic lab=fire_n}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -450 0 0 {name=MO1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -480 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l110 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 2920 -450 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -450 0 0 {name=l112 sig_type=std_logic lab=op}
T {output inverters: equal loads on op and on; minimum} 2970 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -320 0 0 {name=MO1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -350 0 1 {name=l113 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 2920 -290 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -320 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -320 0 0 {name=l116 sig_type=std_logic lab=op}
C {sky130_fd_pr/pfet_01v8.sym} 3250 -450 0 0 {name=MO2P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -480 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3270 -420 0 1 {name=l118 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 3270 -450 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3230 -450 0 0 {name=l120 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -320 0 0 {name=MO2N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -350 0 1 {name=l121 sig_type=std_logic lab=r_n}
C {devices/lab_pin.sym} 3270 -290 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3270 -320 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3230 -320 0 0 {name=l124 sig_type=std_logic lab=on}
T {NAND SR latch: fail = NAND(s_n, failb), failb = NAND(r_n, fail); minimum devices} 2860 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -50 0 0 {name=MLSPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -80 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -20 0 1 {name=l126 sig_type=std_logic lab=fail}
C {devices/lab_pin.sym} 2920 -50 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -50 0 0 {name=l128 sig_type=std_logic lab=s_n}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -50 0 0 {name=MLSPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -80 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -20 0 1 {name=l130 sig_type=std_logic lab=fail}
C {devices/lab_pin.sym} 3120 -50 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -50 0 0 {name=l132 sig_type=std_logic lab=failb}
C {sky130_fd_pr/nfet_01v8.sym} 2900 80 0 0 {name=MLSNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 50 0 1 {name=l133 sig_type=std_logic lab=fail}
C {devices/lab_pin.sym} 2920 110 0 1 {name=l134 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 2920 80 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 80 0 0 {name=l136 sig_type=std_logic lab=s_n}
C {sky130_fd_pr/nfet_01v8.sym} 2900 210 0 0 {name=MLSNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l137 sig_type=std_logic lab=ls}
C {devices/lab_pin.sym} 2920 240 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 210 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 210 0 0 {name=l140 sig_type=std_logic lab=failb}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -50 0 0 {name=MLRPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 -80 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3370 -20 0 1 {name=l142 sig_type=std_logic lab=failb}
C {devices/lab_pin.sym} 3370 -50 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3330 -50 0 0 {name=l144 sig_type=std_logic lab=r_n}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -50 0 0 {name=MLRPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3570 -80 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3570 -20 0 1 {name=l146 sig_type=std_logic lab=failb}
C {devices/lab_pin.sym} 3570 -50 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3530 -50 0 0 {name=l148 sig_type=std_logic lab=fail}
C {sky130_fd_pr/nfet_01v8.sym} 3350 80 0 0 {name=MLRNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 50 0 1 {name=l149 sig_type=std_logic lab=failb}
C {devices/lab_pin.sym} 3370 110 0 1 {name=l150 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 3370 80 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3330 80 0 0 {name=l152 sig_type=std_logic lab=r_n}
C {sky130_fd_pr/nfet_01v8.sym} 3350 210 0 0 {name=MLRNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 180 0 1 {name=l153 sig_type=std_logic lab=lr}
C {devices/lab_pin.sym} 3370 240 0 1 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3370 210 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3330 210 0 0 {name=l156 sig_type=std_logic lab=fail}
