v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: PMOS-input 5T error amplifier, VG the dominant pole, replica clamp input} 0 -260 0 0 0.5 0.5 {}
T {VTGT drives the diode side: VG falls when VFB (the rail) is above VTGT, so the follower is off in active mode.} 0 -200 0 0 0.25 0.25 {}
T {Tail from the bias block: 100 nA, 1 uA under BOOST. Cc = 1.5 pF MIM from VG to ground through RZ: the zero} 0 -178 0 0 0.25 0.25 {}
T {at 1/(2 pi RZ Cc) sits near the rail pole at the lightest load and keeps the BOOST state stable.} 0 -156 0 0 0.25 0.25 {}
T {Clamp pair (M1B, M2B, enabled by MCA or MCB while BLEED is high or the power switch is on): M2B sees VR,} 0 -134 0 0 0.25 0.25 {}
T {the source of a replica follower (a copy of the pass fingers at the pass density at IMIN). While the rail is high} 0 -112 0 0 0.25 0.25 {}
T {M2 is off and the OTA holds VR near VTGT, so VG stays close to its regulating level instead of winding} 0 -90 0 0 0.25 0.25 {}
T {down to ground (entry undershoot); near regulation VR equals VDDR and the matched pair M1B/M2B adds no} 0 -68 0 0 0.25 0.25 {}
T {offset. With BLEED low and the switch off (the hold) the pair is off and the OTA is a plain 5T.} 0 -46 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 116 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 156 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 196 0 0 {name=p3 lab=itail}
C {devices/ipin.sym} -200 236 0 0 {name=p4 lab=vtgt}
C {devices/ipin.sym} -200 276 0 0 {name=p5 lab=vfb}
C {devices/ipin.sym} -200 316 0 0 {name=p6 lab=vr}
C {devices/ipin.sym} -200 356 0 0 {name=p7 lab=bleed}
C {devices/ipin.sym} -200 396 0 0 {name=p8 lab=sw_n}
C {devices/ipin.sym} -200 436 0 0 {name=p9 lab=xstart}
C {devices/opin.sym} -200 476 0 0 {name=p10 lab=vg}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 116 0 0 {name=M1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 146 0 1 {name=l1 lab=dn}
C {devices/lab_pin.sym} 100 116 0 0 {name=l2 lab=vtgt}
C {devices/lab_pin.sym} 140 86 0 1 {name=l3 lab=itail}
C {devices/lab_pin.sym} 140 116 0 1 {name=l4 lab=vdd}
T {input, VTGT: lvt (Vsg 0.2..0.5 V) so VTGT reaches 0.82 V at ss 1.62 V; L=4 for gain} 250 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 116 0 0 {name=M2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 146 0 1 {name=l5 lab=vg}
C {devices/lab_pin.sym} 560 116 0 0 {name=l6 lab=vfb}
C {devices/lab_pin.sym} 600 86 0 1 {name=l7 lab=itail}
C {devices/lab_pin.sym} 600 116 0 1 {name=l8 lab=vdd}
T {input, rail feedback: matched to M1} 710 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 116 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 86 0 1 {name=l9 lab=dn}
C {devices/lab_pin.sym} 1020 116 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 1060 146 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1060 116 0 1 {name=l12 lab=vss}
T {mirror diode, lvt: low Vgs leaves M1 headroom at VTGT = 0.2 V, ff} 1170 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 116 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 86 0 1 {name=l13 lab=vg}
C {devices/lab_pin.sym} 1480 116 0 0 {name=l14 lab=dn}
C {devices/lab_pin.sym} 1520 146 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1520 116 0 1 {name=l16 lab=vss}
T {mirror output: matched to M3; VG reaches 0.1 V} 1630 86 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 296 0 0 {name=M1B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 326 0 1 {name=l17 lab=dn}
C {devices/lab_pin.sym} 100 296 0 0 {name=l18 lab=vtgt}
C {devices/lab_pin.sym} 140 266 0 1 {name=l19 lab=cs2}
C {devices/lab_pin.sym} 140 296 0 1 {name=l20 lab=vdd}
T {clamp pair, VTGT side: keeps the two sides equal, so the clamp adds no offset} 250 266 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 296 0 0 {name=M2B L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 600 326 0 1 {name=l21 lab=vg}
C {devices/lab_pin.sym} 560 296 0 0 {name=l22 lab=vr}
C {devices/lab_pin.sym} 600 266 0 1 {name=l23 lab=cs2}
C {devices/lab_pin.sym} 600 296 0 1 {name=l24 lab=vdd}
T {clamp pair, replica side: VR is the rail a matched replica would give} 710 266 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 296 0 0 {name=MCA L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 326 0 1 {name=l25 lab=cs2}
C {devices/lab_pin.sym} 1020 296 0 0 {name=l26 lab=bleed_b}
C {devices/lab_pin.sym} 1060 266 0 1 {name=l27 lab=itail}
C {devices/lab_pin.sym} 1060 296 0 1 {name=l28 lab=vdd}
T {clamp enable while BLEED is high: lvt/NMOS transmission gate,} 1170 266 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 296 0 0 {name=MCAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 266 0 1 {name=l29 lab=cs2}
C {devices/lab_pin.sym} 1480 296 0 0 {name=l30 lab=bleed}
C {devices/lab_pin.sym} 1520 326 0 1 {name=l31 lab=itail}
C {devices/lab_pin.sym} 1520 296 0 1 {name=l32 lab=vss}
T {as the tail node spans 0.4 to 1.4 V over codes and corners} 1630 266 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 476 0 0 {name=MCB L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 140 506 0 1 {name=l33 lab=cs2}
C {devices/lab_pin.sym} 100 476 0 0 {name=l34 lab=sw_n}
C {devices/lab_pin.sym} 140 446 0 1 {name=l35 lab=itail}
C {devices/lab_pin.sym} 140 476 0 1 {name=l36 lab=vdd}
T {clamp enable while the power switch is on (active mode)} 250 446 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 476 0 0 {name=MCBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 446 0 1 {name=l37 lab=cs2}
C {devices/lab_pin.sym} 560 476 0 0 {name=l38 lab=sw_nb}
C {devices/lab_pin.sym} 600 506 0 1 {name=l39 lab=itail}
C {devices/lab_pin.sym} 600 476 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 476 0 0 {name=MSI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 506 0 1 {name=l41 lab=sw_nb}
C {devices/lab_pin.sym} 1020 476 0 0 {name=l42 lab=sw_n}
C {devices/lab_pin.sym} 1060 446 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 476 0 1 {name=l44 lab=vdd}
T {sw_n complement (inverter)} 1170 446 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 476 0 0 {name=MSI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 446 0 1 {name=l45 lab=sw_nb}
C {devices/lab_pin.sym} 1480 476 0 0 {name=l46 lab=sw_n}
C {devices/lab_pin.sym} 1520 506 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 476 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 656 0 0 {name=MCP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 626 0 1 {name=l49 lab=cs2}
C {devices/lab_pin.sym} 100 656 0 0 {name=l50 lab=bleed_b}
C {devices/lab_pin.sym} 140 686 0 1 {name=l51 lab=cp}
C {devices/lab_pin.sym} 140 656 0 1 {name=l52 lab=vss}
T {clamp off (BLEED low and switch off): cs2 is pulled to ground,} 250 626 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 656 0 0 {name=MCP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 626 0 1 {name=l53 lab=cp}
C {devices/lab_pin.sym} 560 656 0 0 {name=l54 lab=sw_n}
C {devices/lab_pin.sym} 600 686 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 600 656 0 1 {name=l56 lab=vss}
T {so M1B and M2B are surely off in the hold} 710 626 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 656 0 0 {name=MBI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 686 0 1 {name=l57 lab=bleed_b}
C {devices/lab_pin.sym} 1020 656 0 0 {name=l58 lab=bleed}
C {devices/lab_pin.sym} 1060 626 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1060 656 0 1 {name=l60 lab=vdd}
T {bleed complement (inverter)} 1170 626 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 656 0 0 {name=MBI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 626 0 1 {name=l61 lab=bleed_b}
C {devices/lab_pin.sym} 1480 656 0 0 {name=l62 lab=bleed}
C {devices/lab_pin.sym} 1520 686 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 656 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 836 0 0 {name=MSU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 806 0 1 {name=l65 lab=vg}
C {devices/lab_pin.sym} 100 836 0 0 {name=l66 lab=xstart}
C {devices/lab_pin.sym} 140 866 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 140 836 0 1 {name=l68 lab=vss}
T {holds VG at ground while the bias starts (xstart high): no overshoot} 250 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 580 836 0 0 {name=RZ W=0.35 L=47 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 580 806 0 1 {name=l69 lab=vg}
C {devices/lab_pin.sym} 580 866 0 1 {name=l70 lab=vz}
C {devices/lab_pin.sym} 560 836 0 0 {name=l71 lab=vss}
T {zero resistor: about 350 kOhm at tt} 710 806 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 836 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 806 0 1 {name=l72 lab=vz}
C {devices/lab_pin.sym} 1040 866 0 1 {name=l73 lab=vss}
T {Cc = 1.48 pF: the dominant pole at VG} 1170 806 0 0 0.2 0.2 {}
