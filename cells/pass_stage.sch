v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass_stage: native follower, rail capacitor, IMIN, replica, two-stage bleed} 0 -260 0 0 0.5 0.5 {}
T {Native NMOS follower from VDD to VDDR, gate VG; IMIN = 20 I0 = 0.5 uA sets its gm at the lightest load.} 0 -200 0 0 0.25 0.25 {}
T {Bleed: while BLEED is high the comparator (PMOS lvt pair, 1.6 uA tail) compares VDDR with VSTOP = VTGT + 60 mV} 0 -178 0 0 0.25 0.25 {}
T {and enables the 6 uA sink only while VDDR > VSTOP; then IMIN finishes the descent. ABV is its state} 0 -156 0 0 0.25 0.25 {}
T {(1.8 V logic, high while VDDR > VSTOP); with BLEED low the comparator is off and ABV reads low.} 0 -134 0 0 0.25 0.25 {}
T {Replica: a copy of the four pass fingers on the same gate, sunk by IMIN (20 units, the pass density), gives VR} 0 -112 0 0 0.25 0.25 {}
T {for the OTA clamp pair; it runs only while BLEED is high or the power switch is on.} 0 -90 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 72 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 112 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 152 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -200 192 0 0 {name=p4 lab=vstop}
C {devices/ipin.sym} -200 232 0 0 {name=p5 lab=bleed}
C {devices/ipin.sym} -200 272 0 0 {name=p6 lab=sw_n}
C {devices/ipin.sym} -200 312 0 0 {name=p7 lab=vbnm}
C {devices/ipin.sym} -200 352 0 0 {name=p8 lab=vbns}
C {devices/iopin.sym} -200 392 0 0 {name=p9 lab=vddr}
C {devices/opin.sym} -200 432 0 0 {name=p10 lab=vr}
C {devices/opin.sym} -200 472 0 0 {name=p11 lab=abv}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 120 72 0 0 {name=MPASS L=0.9 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 140 42 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 72 0 0 {name=l2 lab=vg}
C {devices/lab_pin.sym} 140 102 0 1 {name=l3 lab=vddr}
C {devices/lab_pin.sym} 140 72 0 1 {name=l4 lab=vss}
T {pass follower: native, 4 x W=0.5 L=0.9; Vgs about 0 V at 0.4 uA} 250 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 72 0 0 {name=CR model=cap_mim_m3_1 W=39 L=39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 580 42 0 1 {name=l5 lab=vddr}
C {devices/lab_pin.sym} 580 102 0 1 {name=l6 lab=vss}
T {rail capacitor CR = 3.07 pF MIM: with the array, about 6 pF on the rail} 710 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 72 0 0 {name=MIMIN L=2 W=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 42 0 1 {name=l7 lab=vddr}
C {devices/lab_pin.sym} 1020 72 0 0 {name=l8 lab=vbnm}
C {devices/lab_pin.sym} 1060 102 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1060 72 0 1 {name=l10 lab=vss}
T {IMIN: 20 units = 0.5 uA at tt; saturated above 0.1 V} 1170 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 72 0 0 {name=MREP L=0.9 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 42 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1480 72 0 0 {name=l12 lab=vg}
C {devices/lab_pin.sym} 1520 102 0 1 {name=l13 lab=vr}
C {devices/lab_pin.sym} 1520 72 0 1 {name=l14 lab=vss}
T {replica follower: a copy of the four pass fingers (matching)} 1630 42 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 252 0 0 {name=MRS L=2 W=0.5 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 222 0 1 {name=l15 lab=rs}
C {devices/lab_pin.sym} 100 252 0 0 {name=l16 lab=vbns}
C {devices/lab_pin.sym} 140 282 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 140 252 0 1 {name=l18 lab=vss}
T {replica sink: 20 units = IMIN, the pass density at IMIN} 250 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 252 0 0 {name=MRE1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 222 0 1 {name=l19 lab=vr}
C {devices/lab_pin.sym} 560 252 0 0 {name=l20 lab=bleed}
C {devices/lab_pin.sym} 600 282 0 1 {name=l21 lab=rs}
C {devices/lab_pin.sym} 600 252 0 1 {name=l22 lab=vss}
T {replica on while BLEED} 710 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 252 0 0 {name=MRE2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 222 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 1020 252 0 0 {name=l24 lab=sw_nb}
C {devices/lab_pin.sym} 1060 282 0 1 {name=l25 lab=rs}
C {devices/lab_pin.sym} 1060 252 0 1 {name=l26 lab=vss}
T {replica on while the switch is on} 1170 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 252 0 0 {name=MSI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 282 0 1 {name=l27 lab=sw_nb}
C {devices/lab_pin.sym} 1480 252 0 0 {name=l28 lab=sw_n}
C {devices/lab_pin.sym} 1520 222 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1520 252 0 1 {name=l30 lab=vdd}
T {sw_n complement (inverter)} 1630 222 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 432 0 0 {name=MSI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 402 0 1 {name=l31 lab=sw_nb}
C {devices/lab_pin.sym} 100 432 0 0 {name=l32 lab=sw_n}
C {devices/lab_pin.sym} 140 462 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 140 432 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 432 0 0 {name=MBI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 462 0 1 {name=l35 lab=bleed_b}
C {devices/lab_pin.sym} 560 432 0 0 {name=l36 lab=bleed}
C {devices/lab_pin.sym} 600 402 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 600 432 0 1 {name=l38 lab=vdd}
T {bleed complement (inverter)} 710 402 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 432 0 0 {name=MBI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 402 0 1 {name=l39 lab=bleed_b}
C {devices/lab_pin.sym} 1020 432 0 0 {name=l40 lab=bleed}
C {devices/lab_pin.sym} 1060 462 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1060 432 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 432 0 0 {name=MBN L=2 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 402 0 1 {name=l43 lab=nbn}
C {devices/lab_pin.sym} 1480 432 0 0 {name=l44 lab=vbns}
C {devices/lab_pin.sym} 1520 462 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1520 432 0 1 {name=l46 lab=vss}
T {bleed reference: 8 units = 200 nA while BLEED} 1630 402 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 612 0 0 {name=MBE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 582 0 1 {name=l47 lab=vbl_p}
C {devices/lab_pin.sym} 100 612 0 0 {name=l48 lab=bleed}
C {devices/lab_pin.sym} 140 642 0 1 {name=l49 lab=nbn}
C {devices/lab_pin.sym} 140 612 0 1 {name=l50 lab=vss}
T {bleed enable} 250 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 612 0 0 {name=MBPD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 642 0 1 {name=l51 lab=vbl_p}
C {devices/lab_pin.sym} 560 612 0 0 {name=l52 lab=vbl_p}
C {devices/lab_pin.sym} 600 582 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 600 612 0 1 {name=l54 lab=vdd}
T {bleed local PMOS diode; off (at vdd) with BLEED low} 710 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 612 0 0 {name=MCT L=1 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 642 0 1 {name=l55 lab=ccs}
C {devices/lab_pin.sym} 1020 612 0 0 {name=l56 lab=vbl_p}
C {devices/lab_pin.sym} 1060 582 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1060 612 0 1 {name=l58 lab=vdd}
T {comparator tail: 8x the diode = 1.6 uA (speed: the rail falls 1 mV/ns)} 1170 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 612 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 642 0 1 {name=l59 lab=cd1}
C {devices/lab_pin.sym} 1480 612 0 0 {name=l60 lab=vddr}
C {devices/lab_pin.sym} 1520 582 0 1 {name=l61 lab=ccs}
C {devices/lab_pin.sym} 1520 612 0 1 {name=l62 lab=vdd}
T {comparator input, rail: lvt for headroom at VSTOP = 0.88 V, ss 1.62 V; W=4 for offset} 1630 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 792 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 822 0 1 {name=l63 lab=co}
C {devices/lab_pin.sym} 100 792 0 0 {name=l64 lab=vstop}
C {devices/lab_pin.sym} 140 762 0 1 {name=l65 lab=ccs}
C {devices/lab_pin.sym} 140 792 0 1 {name=l66 lab=vdd}
T {comparator input, VSTOP} 250 762 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 792 0 0 {name=MC3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 762 0 1 {name=l67 lab=cd1}
C {devices/lab_pin.sym} 560 792 0 0 {name=l68 lab=cd1}
C {devices/lab_pin.sym} 600 822 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 600 792 0 1 {name=l70 lab=vss}
T {comparator load diode} 710 762 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 792 0 0 {name=MC4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 762 0 1 {name=l71 lab=co}
C {devices/lab_pin.sym} 1020 792 0 0 {name=l72 lab=cd1}
C {devices/lab_pin.sym} 1060 822 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1060 792 0 1 {name=l74 lab=vss}
T {comparator load mirror: co rises while VDDR > VSTOP} 1170 762 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 792 0 0 {name=MC5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 762 0 1 {name=l75 lab=co}
C {devices/lab_pin.sym} 1480 792 0 0 {name=l76 lab=bleed_b}
C {devices/lab_pin.sym} 1520 822 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1520 792 0 1 {name=l78 lab=vss}
T {holds co low while BLEED is low: sink off, ABV low} 1630 762 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 972 0 0 {name=MCS2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 942 0 1 {name=l79 lab=cob}
C {devices/lab_pin.sym} 100 972 0 0 {name=l80 lab=co}
C {devices/lab_pin.sym} 140 1002 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 140 972 0 1 {name=l82 lab=vss}
T {second stage, common source: co tops out at the pair tail (VSTOP + 0.2..0.5 V),} 250 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 972 0 0 {name=MCL L=1 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1002 0 1 {name=l83 lab=cob}
C {devices/lab_pin.sym} 560 972 0 0 {name=l84 lab=vbl_p}
C {devices/lab_pin.sym} 600 942 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 600 972 0 1 {name=l86 lab=vdd}
T {below an inverter threshold at 1.98 V: an lvt NMOS against 400 nA trips near 0.3 V} 710 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 972 0 0 {name=MCU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1002 0 1 {name=l87 lab=cob}
C {devices/lab_pin.sym} 1020 972 0 0 {name=l88 lab=bleed}
C {devices/lab_pin.sym} 1060 942 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1060 972 0 1 {name=l90 lab=vdd}
T {holds cob high while BLEED is low (stage off): ABV low} 1170 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 972 0 0 {name=MCI3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1002 0 1 {name=l91 lab=abvi}
C {devices/lab_pin.sym} 1480 972 0 0 {name=l92 lab=cob}
C {devices/lab_pin.sym} 1520 942 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1520 972 0 1 {name=l94 lab=vdd}
T {inner ABV: gates the strong sink} 1630 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1152 0 0 {name=MCI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1122 0 1 {name=l95 lab=abvi}
C {devices/lab_pin.sym} 100 1152 0 0 {name=l96 lab=cob}
C {devices/lab_pin.sym} 140 1182 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 140 1152 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 1152 0 0 {name=MCI5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1182 0 1 {name=l99 lab=abv}
C {devices/lab_pin.sym} 560 1152 0 0 {name=l100 lab=cob}
C {devices/lab_pin.sym} 600 1122 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 600 1152 0 1 {name=l102 lab=vdd}
T {ABV output driver (to the controller)} 710 1122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1152 0 0 {name=MCI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1122 0 1 {name=l103 lab=abv}
C {devices/lab_pin.sym} 1020 1152 0 0 {name=l104 lab=cob}
C {devices/lab_pin.sym} 1060 1182 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1060 1152 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1152 0 0 {name=MBP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1182 0 1 {name=l107 lab=vbl}
C {devices/lab_pin.sym} 1480 1152 0 0 {name=l108 lab=vbl_p}
C {devices/lab_pin.sym} 1520 1122 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1520 1152 0 1 {name=l110 lab=vdd}
T {strong-sink bias: 200 nA} 1630 1122 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 1332 0 0 {name=MBD L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 1302 0 1 {name=l111 lab=vbl}
C {devices/lab_pin.sym} 100 1332 0 0 {name=l112 lab=vbl}
C {devices/lab_pin.sym} 140 1362 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 140 1332 0 1 {name=l114 lab=vss}
T {strong-sink bias diode} 250 1302 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 1332 0 0 {name=MBS L=1 W=1 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1302 0 1 {name=l115 lab=bsd}
C {devices/lab_pin.sym} 560 1332 0 0 {name=l116 lab=vbl}
C {devices/lab_pin.sym} 600 1362 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 600 1332 0 1 {name=l118 lab=vss}
T {strong sink: 30x the diode = about 6 uA} 710 1302 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1332 0 0 {name=MBW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1302 0 1 {name=l119 lab=vddr}
C {devices/lab_pin.sym} 1020 1332 0 0 {name=l120 lab=abvi}
C {devices/lab_pin.sym} 1060 1362 0 1 {name=l121 lab=bsd}
C {devices/lab_pin.sym} 1060 1332 0 1 {name=l122 lab=vss}
T {strong-sink switch: on while VDDR > VSTOP} 1170 1302 0 0 0.2 0.2 {}
