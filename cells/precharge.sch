v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: bitline precharge and equaliser from VDDR} -40 -220 0 0 0.4 0.4 {}
T {On while pre_n is low (standby and between accesses): the bitlines sit at vddr,} -40 -180 0 0 0.25 0.25 {}
T {the hold condition of the DRV bench. Bodies on vddr.} -40 -155 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -300 280 0 0 {name=p4 lab=vddr}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPCL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 120 130 0 1 {name=l2 lab=bl}
C {devices/lab_pin.sym} 80 100 0 0 {name=l3 lab=pre_n}
C {devices/lab_pin.sym} 120 100 0 1 {name=l4 lab=vddr}
T {* precharge W=0.84: restores ~25 fF from 0 V in well under the 100 ns precharge cycle} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPCR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l5 lab=vddr}
C {devices/lab_pin.sym} 720 130 0 1 {name=l6 lab=blb}
C {devices/lab_pin.sym} 680 100 0 0 {name=l7 lab=pre_n}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=vddr}
T {* precharge W=0.84: mirror of MPCL} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l9 lab=bl}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l10 lab=blb}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l11 lab=pre_n}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l12 lab=vddr}
T {* equaliser W=0.42: evens bl and blb so the SA starts from zero split} 1240 150 0 0 0.2 0.2 {}
