* regulator: the gladrv retention regulator, schematic level above the xschem leaves
*
* A 45-unit res_xhigh_po string from VREF (0.9 V) gives 20 mV taps; two 5-bit transmission-gate trees
* pick VTGT = tap 10+code (0.20..0.82 V) and VSTOP = tap 13+code (three codes above). A PMOS-input 5T
* OTA compares VTGT with the rail and drives VG, the gate of a native NMOS follower from VDD to VDDR
* (VG is the dominant pole: Cc with a zero resistor). pass_stage holds the follower, the rail capacitor
* CR, the fixed load IMIN, the replica follower that feeds the OTA's entry clamp, and the two-stage
* bleed (a strong sink that its own comparator stops at VSTOP, ABV its state). A high-Vt PMOS switch
* ties VDDR to VDD in active mode. VCTRL1..3 are taps 2, 4 and 6 (40, 80, 120 mV) for the canary
* headers; VCTRL0 is VSS. VBN is the gate of a 5 nA canary sink (nfet_01v8 W=0.5 L=4).
*
* Modes (inputs are 1.8 V logic from kit buffers):
*   active   SW_N low: switch on, VDDR = VDD; the OTA parks VG near its regulating level (clamp).
*   entry    SW_N high, BOOST and BLEED high: strong sink to VSTOP, IMIN finishes, the clamp holds VG.
*   hold     BOOST and BLEED low: the plain 5T loop at a 100 nA tail.
*   step     a code change with BOOST (and BLEED for a step down).
* Inner nets a bench may probe: xreg.xcore.vtgt, .vstop, .vg, .vr, .itail, .vbnm, .vbns, .xstart.
* The leaves come from the sign-off tool (build/cells/*.spice); nothing is included here.

* regulator_core: the circuit with the OTA's feedback input VFB brought out, so that a loop-gain probe
* can sit in series with that one wire (benches/pm.sp). Everything else uses the wrapper below.
.subckt regulator_core vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vfb
+ vctrl1 vctrl2 vctrl3 vbn abv
Xstr vref vss t1 vctrl1 t3 vctrl2 t5 vctrl3 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 dac_string
Xmux vdd vss code0 code1 code2 code3 code4 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 vtgt vstop dac_mux
Xbias vdd vss boost vbnm vbns itail vbn xstart bias
Xota vdd vss itail vtgt vfb vr bleed sw_n xstart vg ota
Xpass vdd vss vg vstop bleed sw_n vbnm vbns vddr vr abv pass_stage
Xsw vdd sw_n vddr power_switch
.ends regulator_core

* regulator: the block as the top level sees it; the OTA senses the rail directly.
.subckt regulator vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3
+ vbn abv
Xcore vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vddr vctrl1 vctrl2 vctrl3 vbn abv
+ regulator_core
.ends regulator
