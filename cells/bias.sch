v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: self-biased nA reference, OTA tail with BOOST, canary sink gate VBN} 0 -260 0 0 0.5 0.5 {}
T {Beta multiplier in weak inversion: I0 = n Ut ln(8) / R with R = 4 x 737 kOhm res_xhigh_po; I0 about 25 nA at tt.} 0 -200 0 0 0.25 0.25 {}
T {Units: PMOS and NMOS W=0.5 L=2 carry I0 (vbp, vbnm); other blocks mirror the NMOS unit at vbnm.} 0 -178 0 0 0.25 0.25 {}
T {Gate area on vbp and vbnm is kept small (about 70 fF and 0.25 pF) so the core settles within about 1 us.} 0 -156 0 0 0.25 0.25 {}
T {Start-up: node xstart is kicked up by CK at the supply ramp and pulled up by MS1 leakage at zero current, so} 0 -134 0 0 0.25 0.25 {}
T {zero current is never a resting state; MS2 then pulls vbp down until MS3 (a unit mirror) holds xstart at ground.} 0 -112 0 0 0.25 0.25 {}
T {xstart also goes out: the OTA holds VG at ground while the bias is starting (no rail overshoot).} 0 -90 0 0 0.25 0.25 {}
T {BOOST: an 8-unit NMOS mirror (200 nA) feeds a local 2-finger PMOS diode (vbb) that MPTB copies 4.5x: 1 uA tail in all.} 0 -68 0 0 0.25 0.25 {}
T {Turn-on is direct (MBFS); at release an RC of about 1 us lets the tail fall slowly so the rail does not droop.} 0 -46 0 0 0.25 0.25 {}
T {Mirrors that a mode turns on and off hang on vbns, a second unit diode, so their drain swings do not kick vbnm (IMIN).} 0 -24 0 0 0.25 0.25 {}
T {Currents (bench bias, schematic, no mismatch): I0 = 26.0 nA tt, 19.7 ss 0 C, 36.1 ff 70 C, 29.6 sf 70 C, 24.0 fs 0 C;} 0 -2 0 0 0.25 0.25 {}
T {one canary sink on vbn (nfet W=0.5 L=4, drain 0.5 V): 4.96 nA tt, 4.35 ss, 6.79 ff, 5.98 sf, 4.25 fs.} 0 20 0 0 0.25 0.25 {}
T {Static current: 3 I0 (core and vbns) + I0/5 vbn branch + 4 I0 tail + about 10 nA parked BOOST tail; BOOST adds 44 I0.} 0 42 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 204 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 244 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 284 0 0 {name=p3 lab=boost}
C {devices/opin.sym} -200 324 0 0 {name=p4 lab=vbnm}
C {devices/opin.sym} -200 364 0 0 {name=p5 lab=vbns}
C {devices/opin.sym} -200 404 0 0 {name=p6 lab=itail}
C {devices/opin.sym} -200 444 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -200 484 0 0 {name=p8 lab=xstart}
C {sky130_fd_pr/pfet_01v8.sym} 120 204 0 0 {name=MPA L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 234 0 1 {name=l1 lab=vbnm}
C {devices/lab_pin.sym} 100 204 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 140 174 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 204 0 1 {name=l4 lab=vdd}
T {core PMOS unit, feeds the NMOS diode} 250 174 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 204 0 0 {name=MPB L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 234 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 560 204 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 600 174 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 600 204 0 1 {name=l8 lab=vdd}
T {core PMOS diode, unit} 710 174 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 204 0 0 {name=MN1 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 174 0 1 {name=l9 lab=vbnm}
C {devices/lab_pin.sym} 1020 204 0 0 {name=l10 lab=vbnm}
C {devices/lab_pin.sym} 1060 234 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 204 0 1 {name=l12 lab=vss}
T {core NMOS diode, unit: vbnm for every NMOS mirror} 1170 174 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 204 0 0 {name=MN2 L=2 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 174 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 1480 204 0 0 {name=l14 lab=vbnm}
C {devices/lab_pin.sym} 1520 234 0 1 {name=l15 lab=nr}
C {devices/lab_pin.sym} 1520 204 0 1 {name=l16 lab=vss}
T {8 units: Vgs lower by n Ut ln 8 = I0 R (about 70 mV)} 1630 174 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 384 0 0 {name=RB1 W=0.35 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 354 0 1 {name=l17 lab=nr}
C {devices/lab_pin.sym} 120 414 0 1 {name=l18 lab=r1}
C {devices/lab_pin.sym} 100 384 0 0 {name=l19 lab=vss}
T {R: 4 x 737 kOhm = 2.95 MOhm at tt; narrow poly for area} 250 354 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 580 384 0 0 {name=RB2 W=0.35 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 354 0 1 {name=l20 lab=r1}
C {devices/lab_pin.sym} 580 414 0 1 {name=l21 lab=r2}
C {devices/lab_pin.sym} 560 384 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 384 0 0 {name=RB3 W=0.35 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 354 0 1 {name=l23 lab=r2}
C {devices/lab_pin.sym} 1040 414 0 1 {name=l24 lab=r3}
C {devices/lab_pin.sym} 1020 384 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 384 0 0 {name=RB4 W=0.35 L=100 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 354 0 1 {name=l26 lab=r3}
C {devices/lab_pin.sym} 1500 414 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1480 384 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 564 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 594 0 1 {name=l29 lab=xstart}
C {devices/lab_pin.sym} 100 564 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 140 534 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 140 564 0 1 {name=l32 lab=vdd}
T {start-up pull-up by leakage only (gate at vdd): no static current} 250 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 564 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 534 0 1 {name=l33 lab=xstart}
C {devices/lab_pin.sym} 580 594 0 1 {name=l34 lab=vdd}
T {start-up kick: x follows the supply ramp (57 fF against about 10 fF on x)} 710 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 564 0 0 {name=MS2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 534 0 1 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 1020 564 0 0 {name=l36 lab=xstart}
C {devices/lab_pin.sym} 1060 594 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1060 564 0 1 {name=l38 lab=vss}
T {start-up injector: pulls vbp down while x is high} 1170 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 564 0 0 {name=MS3 L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 534 0 1 {name=l39 lab=xstart}
C {devices/lab_pin.sym} 1480 564 0 0 {name=l40 lab=vbnm}
C {devices/lab_pin.sym} 1520 594 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1520 564 0 1 {name=l42 lab=vss}
T {start-up release: unit mirror sinks x once the core runs} 1630 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 744 0 0 {name=MPS L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 774 0 1 {name=l43 lab=vbns}
C {devices/lab_pin.sym} 100 744 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 140 714 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 140 744 0 1 {name=l46 lab=vdd}
T {switched-mirror line: unit copy of I0} 250 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 744 0 0 {name=MNS L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 714 0 1 {name=l47 lab=vbns}
C {devices/lab_pin.sym} 560 744 0 0 {name=l48 lab=vbns}
C {devices/lab_pin.sym} 600 774 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 600 744 0 1 {name=l50 lab=vss}
T {vbns diode, unit: gate of every mirror that a mode switches} 710 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 744 0 0 {name=MPV L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 774 0 1 {name=l51 lab=vbn}
C {devices/lab_pin.sym} 1020 744 0 0 {name=l52 lab=vbp}
C {devices/lab_pin.sym} 1060 714 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1060 744 0 1 {name=l54 lab=vdd}
T {vbn branch: I0/5 = 5 nA at tt} 1170 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 744 0 0 {name=MNV L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 714 0 1 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1480 744 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1520 774 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1520 744 0 1 {name=l58 lab=vss}
T {vbn diode, W=0.5 L=4 as the canary sinks: 5 nA tt, 4.3 ss/fs, 6.8 ff, 6.0 sf} 1630 714 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 924 0 0 {name=MPT L=2 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 954 0 1 {name=l59 lab=itail}
C {devices/lab_pin.sym} 100 924 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 140 894 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 140 924 0 1 {name=l62 lab=vdd}
T {OTA tail: 4 units = 100 nA} 250 894 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 924 0 0 {name=MNBB L=2 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 894 0 1 {name=l63 lab=nbb}
C {devices/lab_pin.sym} 560 924 0 0 {name=l64 lab=vbns}
C {devices/lab_pin.sym} 600 954 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 600 924 0 1 {name=l66 lab=vss}
T {BOOST reference: 8 units = 200 nA while BOOST (turn-on slew)} 710 894 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 924 0 0 {name=MNBS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 894 0 1 {name=l67 lab=vbb}
C {devices/lab_pin.sym} 1020 924 0 0 {name=l68 lab=boost}
C {devices/lab_pin.sym} 1060 954 0 1 {name=l69 lab=nbb}
C {devices/lab_pin.sym} 1060 924 0 1 {name=l70 lab=vss}
T {BOOST switch} 1170 894 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 924 0 0 {name=MPBD L=1 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 954 0 1 {name=l71 lab=vbb}
C {devices/lab_pin.sym} 1480 924 0 0 {name=l72 lab=vbb}
C {devices/lab_pin.sym} 1520 894 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1520 924 0 1 {name=l74 lab=vdd}
T {BOOST local diode, 2 fingers} 1630 894 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1104 0 0 {name=MNBL L=16 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1074 0 1 {name=l75 lab=vbb}
C {devices/lab_pin.sym} 100 1104 0 0 {name=l76 lab=vbn}
C {devices/lab_pin.sym} 140 1134 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 140 1104 0 1 {name=l78 lab=vss}
T {BOOST park: about 1 nA (from vbn) keeps vbb just below turn-on} 250 1074 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 580 1104 0 0 {name=RBF1 W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 1074 0 1 {name=l79 lab=vbb}
C {devices/lab_pin.sym} 580 1134 0 1 {name=l80 lab=rbf1}
C {devices/lab_pin.sym} 560 1104 0 0 {name=l81 lab=vss}
T {BOOST release ramp: 5 x 1 MOhm with CBF, tau about 1.5 us, so the} 710 1074 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1104 0 0 {name=RBF2 W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1074 0 1 {name=l82 lab=rbf1}
C {devices/lab_pin.sym} 1040 1134 0 1 {name=l83 lab=rbf2}
C {devices/lab_pin.sym} 1020 1104 0 0 {name=l84 lab=vss}
T {tail falls slowly enough for the loop to follow: the charge} 1170 1074 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 1104 0 0 {name=RBF3 W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1074 0 1 {name=l85 lab=rbf2}
C {devices/lab_pin.sym} 1500 1134 0 1 {name=l86 lab=rbf3}
C {devices/lab_pin.sym} 1480 1104 0 0 {name=l87 lab=vss}
T {of the mirror node then leaves VG as a trickle, not a droop} 1630 1074 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 120 1284 0 0 {name=RBF4 W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 1254 0 1 {name=l88 lab=rbf3}
C {devices/lab_pin.sym} 120 1314 0 1 {name=l89 lab=rbf4}
C {devices/lab_pin.sym} 100 1284 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 580 1284 0 0 {name=RBF5 W=0.35 L=135 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 1254 0 1 {name=l91 lab=rbf4}
C {devices/lab_pin.sym} 580 1314 0 1 {name=l92 lab=vbbf}
C {devices/lab_pin.sym} 560 1284 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1284 0 0 {name=MBFS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1254 0 1 {name=l94 lab=vbb}
C {devices/lab_pin.sym} 1020 1284 0 0 {name=l95 lab=boost}
C {devices/lab_pin.sym} 1060 1314 0 1 {name=l96 lab=vbbf}
C {devices/lab_pin.sym} 1060 1284 0 1 {name=l97 lab=vss}
T {shorts the ramp while BOOST is high: fast turn-on} 1170 1254 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1284 0 0 {name=CBF model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1254 0 1 {name=l98 lab=vbbf}
C {devices/lab_pin.sym} 1500 1314 0 1 {name=l99 lab=vss}
T {0.3 pF release-ramp capacitor} 1630 1254 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 1464 0 0 {name=MPTB L=1 W=0.5 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1494 0 1 {name=l100 lab=itail}
C {devices/lab_pin.sym} 100 1464 0 0 {name=l101 lab=vbbf}
C {devices/lab_pin.sym} 140 1434 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 140 1464 0 1 {name=l103 lab=vdd}
T {BOOST tail: 9/2 x 200 nA = 0.9 uA more (about 10 nA parked)} 250 1434 0 0 0.2 0.2 {}
