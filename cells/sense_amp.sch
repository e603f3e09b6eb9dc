v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp: StrongARM latch, NMOS input, buffered into a NOR SR output latch} -40 -220 0 0 0.4 0.4 {}
T {sae low: out, outb, xl, xr reset high, setp = rstp = 0; the NOR latch holds dout.} -40 -180 0 0 0.25 0.25 {}
T {sae rising: bl > blb discharges outb first, setp rises and sets dout = 1 (a stored 1);} -40 -155 0 0 0.25 0.25 {}
T {blb > bl pulls out low, rstp rises and dout = 0. dout holds until the next evaluation.} -40 -130 0 0 0.25 0.25 {}
T {out and outb see only the two buffer gates, the same whatever the latch holds.} -40 -105 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/ipin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=sae}
C {devices/opin.sym} -300 280 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -300 340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MTAIL L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=sae}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {* tail W=1: a slower common-mode fall lets the input pair integrate longer before the latch takes over} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MINL L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=xl}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=bl}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vss}
T {* input W=2 L=1: Vgs sigma ~2.6 mV a device (tt); long L, speed is no issue (50 ns to decide)} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MINR L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=xr}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l11 lab=blb}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vss}
T {* input: mirror of MINL} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MNXL L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l13 lab=outb}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l14 lab=xl}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l16 lab=vss}
T {* latch NMOS W=2 L=1: short devices mismatch badly in this kit (W=1 L=0.3: ~8 mV)} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MNXR L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 120 390 0 1 {name=l18 lab=xr}
C {devices/lab_pin.sym} 80 360 0 0 {name=l19 lab=outb}
C {devices/lab_pin.sym} 120 360 0 1 {name=l20 lab=vss}
T {* latch NMOS: mirror of MNXL} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MPXL L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 720 390 0 1 {name=l22 lab=outb}
C {devices/lab_pin.sym} 680 360 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 720 360 0 1 {name=l24 lab=vdd}
T {* latch PMOS W=2 L=1: long and wide for matching (W=1 L=0.3: ~11 mV)} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MPXR L=1.0 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l27 lab=outb}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l28 lab=vdd}
T {* latch PMOS: mirror of MPXL} 1240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 360 0 0 {name=MRSOL L=1.0 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l30 lab=outb}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l31 lab=sae}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l32 lab=vdd}
T {* reset outb, W=0.5 L=1: still on early in the sae edge, so it must match (a minimum PMOS: ~20 mV)} 1840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MRSOR L=1.0 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 120 650 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 80 620 0 0 {name=l35 lab=sae}
C {devices/lab_pin.sym} 120 620 0 1 {name=l36 lab=vdd}
T {* reset out, W=0.5 L=1: as MRSOL; resets the node in a few ns} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 620 0 0 {name=MRSXL L=1.0 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 590 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 720 650 0 1 {name=l38 lab=xl}
C {devices/lab_pin.sym} 680 620 0 0 {name=l39 lab=sae}
C {devices/lab_pin.sym} 720 620 0 1 {name=l40 lab=vdd}
T {* reset xl, W=0.5 L=1: no memory of the last decision} 640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 620 0 0 {name=MRSXR L=1.0 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 590 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l42 lab=xr}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l43 lab=sae}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l44 lab=vdd}
T {* reset xr, W=0.5 L=1: as MRSXL} 1240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 620 0 0 {name=MIBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 590 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l46 lab=setp}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l47 lab=outb}
C {devices/lab_pin.sym} 1920 620 0 1 {name=l48 lab=vdd}
T {* buffer on outb, PMOS weaker than NMOS: trips low, so the common-mode dip does not set it} 1840 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 880 0 0 {name=MIBN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 850 0 1 {name=l49 lab=setp}
C {devices/lab_pin.sym} 120 910 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 80 880 0 0 {name=l51 lab=outb}
C {devices/lab_pin.sym} 120 880 0 1 {name=l52 lab=vss}
T {* buffer on outb: a fixed gate load, whatever the output latch holds (no state-dependent offset)} 40 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 880 0 0 {name=MIRP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 850 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 720 910 0 1 {name=l54 lab=rstp}
C {devices/lab_pin.sym} 680 880 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 720 880 0 1 {name=l56 lab=vdd}
T {* buffer on out: mirror of MIBP} 640 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MIRN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 850 0 1 {name=l57 lab=rstp}
C {devices/lab_pin.sym} 1320 910 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1320 880 0 1 {name=l60 lab=vss}
T {* buffer on out: mirror of MIBN} 1240 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 880 0 0 {name=MLP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1920 910 0 1 {name=l62 lab=n1}
C {devices/lab_pin.sym} 1880 880 0 0 {name=l63 lab=rstp}
C {devices/lab_pin.sym} 1920 880 0 1 {name=l64 lab=vdd}
T {* NOR1 (dout = nor(rstp, doutb)) series PMOS, 2x for the stack} 1840 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1140 0 0 {name=MLP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1110 0 1 {name=l65 lab=n1}
C {devices/lab_pin.sym} 120 1170 0 1 {name=l66 lab=dout}
C {devices/lab_pin.sym} 80 1140 0 0 {name=l67 lab=doutb}
C {devices/lab_pin.sym} 120 1140 0 1 {name=l68 lab=vdd}
T {* NOR1 series PMOS, feedback} 40 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1140 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1110 0 1 {name=l69 lab=dout}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 680 1140 0 0 {name=l71 lab=rstp}
C {devices/lab_pin.sym} 720 1140 0 1 {name=l72 lab=vss}
T {* NOR1: rstp high (blb won) clears dout} 640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1140 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1110 0 1 {name=l73 lab=dout}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1280 1140 0 0 {name=l75 lab=doutb}
C {devices/lab_pin.sym} 1320 1140 0 1 {name=l76 lab=vss}
T {* NOR1 feedback NMOS} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1140 0 0 {name=MLP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1110 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l78 lab=n2}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l79 lab=setp}
C {devices/lab_pin.sym} 1920 1140 0 1 {name=l80 lab=vdd}
T {* NOR2 (doutb = nor(setp, dout)) series PMOS, 2x for the stack} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=MLP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1370 0 1 {name=l81 lab=n2}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l82 lab=doutb}
C {devices/lab_pin.sym} 80 1400 0 0 {name=l83 lab=dout}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l84 lab=vdd}
T {* NOR2 series PMOS, feedback} 40 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1400 0 0 {name=MLN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1370 0 1 {name=l85 lab=doutb}
C {devices/lab_pin.sym} 720 1430 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 680 1400 0 0 {name=l87 lab=setp}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l88 lab=vss}
T {* NOR2: setp high (bl won) clears doutb, so dout = 1} 640 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MLN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l89 lab=doutb}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l91 lab=dout}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l92 lab=vss}
T {* NOR2 feedback NMOS} 1240 1450 0 0 0.2 0.2 {}
