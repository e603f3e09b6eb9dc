v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell: 6T SRAM cell (nfet_01v8 / pfet_01v8, logic rules)} -40 -220 0 0 0.4 0.4 {}
T {q is the bl-side storage node (q high = stored 1), qb the blb side.} -40 -180 0 0 0.25 0.25 {}
T {NMOS bodies vss, PMOS bodies vddr: the whole cell sits on the retention rail vddr.} -40 -155 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -300 280 0 0 {name=p4 lab=vddr}
C {devices/iopin.sym} -300 340 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPUL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=q}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=qb}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vddr}
T {* pull-up W=0.42 L=0.15: minimum, weaker than the access device so a write wins (sf 1.62 V)} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPUR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=vddr}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=qb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=q}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vddr}
T {* pull-up W=0.42 L=0.15: mirror of MPUL} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MPDL L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 120 390 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 80 360 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 120 360 0 1 {name=l12 lab=vss}
T {* pull-down W=0.64 L=0.15: 1.5x the access W, read beta ~1.5 keeps q low on a read} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MPDR L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 720 390 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 680 360 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 720 360 0 1 {name=l16 lab=vss}
T {* pull-down W=0.64 L=0.15: mirror of MPDL} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MAL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l17 lab=bl}
C {devices/lab_pin.sym} 120 650 0 1 {name=l18 lab=q}
C {devices/lab_pin.sym} 80 620 0 0 {name=l19 lab=wl}
C {devices/lab_pin.sym} 120 620 0 1 {name=l20 lab=vss}
T {* access W=0.42 L=0.15: minimum; stronger than the pull-up (write), 1/1.5 of the pull-down (read)} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MAR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 590 0 1 {name=l21 lab=blb}
C {devices/lab_pin.sym} 720 650 0 1 {name=l22 lab=qb}
C {devices/lab_pin.sym} 680 620 0 0 {name=l23 lab=wl}
C {devices/lab_pin.sym} 720 620 0 1 {name=l24 lab=vss}
T {* access W=0.42 L=0.15: mirror of MAL} 640 670 0 0 0.2 0.2 {}
