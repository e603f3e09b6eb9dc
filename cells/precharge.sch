v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge: bitline precharge and equaliser from VDDR, with a turn-on hold-off} -40 -260 0 0 0.4 0.4 {}
T {On while pre_n is low (standby and between accesses): the bitlines sit at vddr, the hold condition of} -40 -220 0 0 0.25 0.25 {}
T {the DRV bench. Each path is two PMOS in series: one on pre_n, so the precharge turns off as soon as} -40 -195 0 0 0.25 0.25 {}
T {pre_n rises at an access's start, and one on prg_n, which falls through an RC hold-off (MNR into MC)} -40 -170 0 0 0.25 0.25 {}
T {after pre_n falls: the precharge turns on 2 to 7 ns later, so the sense amplifiers, fired by the same} -40 -145 0 0 0.25 0.25 {}
T {edge, latch the full bitline split before it is restored. Precharge bodies on vddr; hold-off on vdd.} -40 -120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -300 280 0 0 {name=p4 lab=vddr}
C {devices/iopin.sym} -300 340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MPCLA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 1 {name=lMPCLAt lab=vddr}
C {devices/lab_pin.sym} 120 130 0 1 {name=lMPCLAu lab=nl}
C {devices/lab_pin.sym} 80 100 0 0 {name=lMPCLAg lab=pre_n}
C {devices/lab_pin.sym} 120 100 0 1 {name=lMPCLAb lab=vddr}
T {* precharge, off with pre_n W=0.84: with MPCLB restores ~30 fF from 0 V in ~3 ns, far inside the 50 ns low phase} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MPCLB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=lMPCLBt lab=nl}
C {devices/lab_pin.sym} 720 130 0 1 {name=lMPCLBu lab=bl}
C {devices/lab_pin.sym} 680 100 0 0 {name=lMPCLBg lab=prg_n}
C {devices/lab_pin.sym} 720 100 0 1 {name=lMPCLBb lab=vddr}
T {* precharge, on with prg_n W=0.84: on the bitline side, so nl shares no charge with bl during the hold-off} 640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPCRA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 70 0 1 {name=lMPCRAt lab=vddr}
C {devices/lab_pin.sym} 1320 130 0 1 {name=lMPCRAu lab=nr}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lMPCRAg lab=pre_n}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lMPCRAb lab=vddr}
T {* precharge, off with pre_n: mirror of MPCLA} 1240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MPCRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=lMPCRBt lab=nr}
C {devices/lab_pin.sym} 1920 130 0 1 {name=lMPCRBu lab=blb}
C {devices/lab_pin.sym} 1880 100 0 0 {name=lMPCRBg lab=prg_n}
C {devices/lab_pin.sym} 1920 100 0 1 {name=lMPCRBb lab=vddr}
T {* precharge, on with prg_n: mirror of MPCLB} 1840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 360 0 0 {name=MEQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 330 0 1 {name=lMEQBt lab=ne}
C {devices/lab_pin.sym} 120 390 0 1 {name=lMEQBu lab=bl}
C {devices/lab_pin.sym} 80 360 0 0 {name=lMEQBg lab=prg_n}
C {devices/lab_pin.sym} 120 360 0 1 {name=lMEQBb lab=vddr}
T {* equaliser W=0.42, on with prg_n: evens bl and blb with MEQA} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 360 0 0 {name=MEQA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=lMEQAt lab=blb}
C {devices/lab_pin.sym} 720 390 0 1 {name=lMEQAu lab=ne}
C {devices/lab_pin.sym} 680 360 0 0 {name=lMEQAg lab=pre_n}
C {devices/lab_pin.sym} 720 360 0 1 {name=lMEQAb lab=vddr}
T {* equaliser W=0.42, off with pre_n, so it never joins bl and blb in an access} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 360 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 330 0 1 {name=lMN1t lab=pre_x}
C {devices/lab_pin.sym} 1320 390 0 1 {name=lMN1u lab=vss}
C {devices/lab_pin.sym} 1280 360 0 0 {name=lMN1g lab=pre_n}
C {devices/lab_pin.sym} 1320 360 0 1 {name=lMN1b lab=vss}
T {* inverter NMOS, minimum: has the whole high phase to pull pre_x down} 1240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 360 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=lMP1t lab=vdd}
C {devices/lab_pin.sym} 1920 390 0 1 {name=lMP1u lab=pre_x}
C {devices/lab_pin.sym} 1880 360 0 0 {name=lMP1g lab=pre_n}
C {devices/lab_pin.sym} 1920 360 0 1 {name=lMP1b lab=vdd}
T {* inverter PMOS W=0.84: raises pre_x (two small gates) within ~0.1 ns of pre_n's fall, starting the hold-off} 1840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=lMN2t lab=prg_n}
C {devices/lab_pin.sym} 120 650 0 1 {name=lMN2u lab=nh}
C {devices/lab_pin.sym} 80 620 0 0 {name=lMN2g lab=pre_x}
C {devices/lab_pin.sym} 120 620 0 1 {name=lMN2b lab=vss}
T {* hold-off switch, minimum: its small channel charge hardly moves prg_n} 40 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=MNR L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 590 0 1 {name=lMNRt lab=nh}
C {devices/lab_pin.sym} 720 650 0 1 {name=lMNRu lab=vss}
C {devices/lab_pin.sym} 680 620 0 0 {name=lMNRg lab=vdd}
C {devices/lab_pin.sym} 720 620 0 1 {name=lMNRb lab=vss}
T {* hold-off resistor W=0.42 L=6, gate on vdd: with MC, the low bitline starts to rise 4.3 ns after sae at tt (ff 2.4, ss 7.1; array_reread), where the SA has decided 0.5 to 0.9 ns after sae; an NMOS, slow where the SA's NMOS tail and inputs are (sf)} 640 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=MC L=3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 590 0 1 {name=lMCt lab=vss}
C {devices/lab_pin.sym} 1320 650 0 1 {name=lMCu lab=vss}
C {devices/lab_pin.sym} 1280 620 0 0 {name=lMCg lab=prg_n}
C {devices/lab_pin.sym} 1320 620 0 1 {name=lMCb lab=vss}
T {* hold-off capacitor, gate W=2 L=3 (~50 fF while prg_n is above the threshold)} 1240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 620 0 0 {name=MP2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 590 0 1 {name=lMP2t lab=vdd}
C {devices/lab_pin.sym} 1920 650 0 1 {name=lMP2u lab=prg_n}
C {devices/lab_pin.sym} 1880 620 0 0 {name=lMP2g lab=pre_x}
C {devices/lab_pin.sym} 1920 620 0 1 {name=lMP2b lab=vdd}
T {* prg_n pull-up, hvt W=0.84 L=0.5: has the whole 50 ns high phase to raise prg_n and MC; hvt and L=0.5 for a standby leakage of about 1 pA at ff 70 C (the hvt W=0.42 L=0.5 bin leaks 70 nA at ss 0 C)} 1840 670 0 0 0.2 0.2 {}
