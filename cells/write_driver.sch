v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver: NMOS stacks pull one bitline low while wen is high} -40 -220 0 0 0.4 0.4 {}
T {wen low: both stacks off, the bitlines are left to the precharge (high impedance).} -40 -180 0 0 0.25 0.25 {}
T {wen high: d=1 pulls blb low (writes q=1), d=0 pulls bl low (writes q=0).} -40 -155 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -300 280 0 0 {name=p4 lab=wen}
C {devices/iopin.sym} -300 340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MENL L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=bl}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=sl}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=wen}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {* enable W=1.0: with MDL, pulls ~25 fF of bl to 0 in ~1 ns, far below the pull-up's fight} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MDL L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=sl}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=d_n}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vss}
T {* data W=1.0: on for d=0, so d=0 pulls bl low} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MENR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=blb}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l10 lab=sr}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l11 lab=wen}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vss}
T {* enable W=1.0: mirror of MENL} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MDR L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l13 lab=sr}
C {devices/lab_pin.sym} 120 390 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 80 360 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 120 360 0 1 {name=l16 lab=vss}
T {* data W=1.0: on for d=1, so d=1 pulls blb low} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l17 lab=d_n}
C {devices/lab_pin.sym} 720 390 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 680 360 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 720 360 0 1 {name=l20 lab=vss}
T {* inverter for d_n, minimum: it only drives the MDL gate} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1320 390 0 1 {name=l22 lab=d_n}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 1320 360 0 1 {name=l24 lab=vdd}
T {* inverter PMOS 2x the NMOS for a balanced edge} 1240 410 0 0 0.2 0.2 {}
