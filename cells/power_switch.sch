v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_switch: high-Vt PMOS from VDD to VDDR, on while SW_N is low} 0 -260 0 0 0.5 0.5 {}
T {Off-leakage at ff 70 C must stay below IMIN/4 = 100 nA so the rail cannot drift up in standby.} 0 -200 0 0 0.25 0.25 {}
T {On: charges the rail (about 7 pF) from the hold to 0.95 VDD well inside 1 us at ss 0 C.} 0 -178 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -16 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -200 24 0 0 {name=p2 lab=sw_n}
C {devices/iopin.sym} -200 64 0 0 {name=p3 lab=vddr}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 120 -16 0 0 {name=MSW L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 140 14 0 1 {name=l1 lab=vddr}
C {devices/lab_pin.sym} 100 -16 0 0 {name=l2 lab=sw_n}
C {devices/lab_pin.sym} 140 -46 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 -16 0 1 {name=l4 lab=vdd}
T {high-Vt for low off-leakage; W=8 L=0.15, two fingers} 250 -46 0 0 0.2 0.2 {}
