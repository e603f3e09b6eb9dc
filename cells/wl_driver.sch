v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wl_driver: two inverters from a kit-cell buffer to one word line} -40 -220 0 0 0.4 0.4 {}
T {Fan-out ~2.4 first stage to second stage; the word line is ~30 fF.} -40 -180 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 160 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -300 220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=wl_n}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {* first inverter, minimum: a light load on the kit buffer} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=wl_n}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vdd}
T {* first inverter PMOS 2x for a balanced edge} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 360 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=l9 lab=wl}
C {devices/lab_pin.sym} 120 390 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 80 360 0 0 {name=l11 lab=wl_n}
C {devices/lab_pin.sym} 120 360 0 1 {name=l12 lab=vss}
T {* second inverter W=1: holds wl at 0 in standby and pulls ~30 fF down in ~0.1 ns} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 720 390 0 1 {name=l14 lab=wl}
C {devices/lab_pin.sym} 680 360 0 0 {name=l15 lab=wl_n}
C {devices/lab_pin.sym} 720 360 0 1 {name=l16 lab=vdd}
T {* second inverter PMOS W=2: 16 cells (32 access gates ~20 fF) + ~7 fF wire rise in ~0.2 ns} 640 410 0 0 0.2 0.2 {}
