* pm: retention regulator loop gain and phase margin (row: phase_margin; figures pm_deg, ugf_khz, gain_db)
* The loop is probed, not opened: a Tian probe (series voltage source and shunt current source, two AC
* runs) sits between the rail VDDR and the OTA feedback input VFB of regulator_core, the regulator with
* that one wire brought out. Hold state: code 8 (VTGT = 0.36 V), switch off, BLEED low; BOOST low and
* then high. Load: {iload} from VDDR (10n, 100n, 1u) on top of IMIN inside, and the array and the
* canary bank as netlists. pm_deg is the lower of the two states' margins; ugf_khz and gain_db belong to that state.

.include netlist/regulator.sp
.include netlist/column.sp
.include netlist/array.sp
.include netlist/canary_bank.sp

.param sw=0 bst=0
Vdd  vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 100
Vbst bsrc 0 {bst*vdd}

* logic levels through kit buffers: code 8 = 01000, BLEED 0, SW_N 1, BOOST from bsrc
Xb0 0    0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 0    0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 0    0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vdd  0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 0    0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbb bsrc 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
Xbl 0    0 0 vdd vdd bleed sky130_fd_sc_hd__buf_2
Xbs vdd  0 0 vdd vdd sw_n  sky130_fd_sc_hd__buf_2

Xreg vdd 0 vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vfb vctrl1 vctrl2 vctrl3 vbn abv
+ regulator_core

* Tian probe: + side on the OTA input (load side of the cut), - side on the rail (driving side)
Vprobe vfb vddr dc 0 ac {1-sw}
Iprobe 0 vfb dc 0 ac {sw}

* external load {iload}, and the array and the canaries themselves on VDDR, held in standby: word
* lines, sense and write enables low, precharge on (pre_n low), no canary write or strobe. Their cells
* take whatever state the operating point gives them; at the hold rail their load on the loop is their
* capacitance and a leakage of nA, small beside IMIN.
Iload vddr 0 {iload}
Xarr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd 0 array
Xcan vddr vdd 0 vctrl1 vctrl2 vctrl3 vbn 0 vdd 0 fail0 fail1 fail2 fail3 canary_bank

* the bias loop and the res_xhigh_po string can settle in a false operating point: every tap, the bias
* and the loop get a hint, and the operating point is checked below (rail and VTGT at the code)
.nodeset v(xreg.xbias.vbp)=0.89 v(xreg.vbnm)=0.53 v(xreg.xstart)=0 v(vddr)=0.36 v(xreg.vg)=0.39
.nodeset v(xreg.vtgt)=0.36 v(xreg.vstop)=0.42 v(xreg.t1)=0.02 v(xreg.vctrl1)=0.04 v(xreg.t3)=0.06
.nodeset v(xreg.vctrl2)=0.08 v(xreg.t5)=0.1 v(xreg.vctrl3)=0.12
.nodeset v(xreg.t7)=0.14 v(xreg.t8)=0.16 v(xreg.t9)=0.18 v(xreg.t10)=0.2 v(xreg.t11)=0.22
.nodeset v(xreg.t12)=0.24 v(xreg.t13)=0.26 v(xreg.t14)=0.28 v(xreg.t15)=0.3 v(xreg.t16)=0.32
.nodeset v(xreg.t17)=0.34 v(xreg.t18)=0.36 v(xreg.t19)=0.38 v(xreg.t20)=0.4 v(xreg.t21)=0.42
.nodeset v(xreg.t22)=0.44 v(xreg.t23)=0.46 v(xreg.t24)=0.48 v(xreg.t25)=0.5 v(xreg.t26)=0.52
.nodeset v(xreg.t27)=0.54 v(xreg.t28)=0.56 v(xreg.t29)=0.58 v(xreg.t30)=0.6 v(xreg.t31)=0.62
.nodeset v(xreg.t32)=0.64 v(xreg.t33)=0.66 v(xreg.t34)=0.68 v(xreg.t35)=0.7 v(xreg.t36)=0.72
.nodeset v(xreg.t37)=0.74 v(xreg.t38)=0.76 v(xreg.t39)=0.78 v(xreg.t40)=0.8 v(xreg.t41)=0.82
.nodeset v(xreg.t42)=0.84 v(xreg.t43)=0.86 v(xreg.t44)=0.88

.control
set num_threads=1
* ---- BOOST low ----
op
let vddr0 = v(vddr)
let vtgt0 = v(xreg.vtgt)
let vbnm0 = v(xreg.vbnm)
if (abs(vddr0 - vtgt0) > 0.01) | (vbnm0 < 0.3) | (abs(vtgt0 - 0.36) > 0.005)
  echo "error: operating point is not the hold (boost low)"
  quit 1
end
ac dec 20 10 1g
alterparam sw=1
reset
ac dec 20 10 1g
let t_nom = ((1 - ac1.v(vfb))/ac1.v(vfb) * (ac2.i(vprobe)/(1 - ac2.i(vprobe))) - 1) / ((1 - ac1.v(vfb))/ac1.v(vfb) + ac2.i(vprobe)/(1 - ac2.i(vprobe)) + 2)
let tdb_nom = db(t_nom)
* a failed meas keeps an old value: start from -1 and check below
let ugf_nom = -1
let ph_nom = 0
let tph_nom = cph(t_nom) * 180 / pi
meas ac ugf_nom when tdb_nom=0 fall=1
meas ac ph_nom find tph_nom when tdb_nom=0 fall=1
let gain_nom = tdb_nom[0]
* loop gain for the datasheet plot, in this run's folder (not committed)
write pm_nom.raw t_nom
* ---- BOOST high ----
alterparam sw=0
alterparam bst=1
reset
op
let vddr1 = v(vddr)
let vtgt1 = v(xreg.vtgt)
if (abs(vddr1 - vtgt1) > 0.01) | (abs(vtgt1 - 0.36) > 0.005)
  echo "error: operating point is not the hold (boost high)"
  quit 1
end
ac dec 20 10 1g
alterparam sw=1
reset
ac dec 20 10 1g
let t_bst = ((1 - ac3.v(vfb))/ac3.v(vfb) * (ac4.i(vprobe)/(1 - ac4.i(vprobe))) - 1) / ((1 - ac3.v(vfb))/ac3.v(vfb) + ac4.i(vprobe)/(1 - ac4.i(vprobe)) + 2)
let tdb_bst = db(t_bst)
let ugf_bst = -1
let ph_bst = 0
let tph_bst = cph(t_bst) * 180 / pi
meas ac ugf_bst when tdb_bst=0 fall=1
meas ac ph_bst find tph_bst when tdb_bst=0 fall=1
let gain_bst = tdb_bst[0]
write pm_boost.raw t_bst
* ---- figures ----
let ugf_nom = ac2.ugf_nom
let ph_nom = ac2.ph_nom
let gain_nom = ac2.gain_nom
if (ugf_nom <= 0) | (ugf_bst <= 0)
  echo "error: a loop-gain crossover was not found"
  quit 1
end
let pm_nom_deg = 180 + ph_nom
let pm_boost_deg = 180 + ph_bst
echo "pm_nom_deg = $&pm_nom_deg"
echo "pm_boost_deg = $&pm_boost_deg"
if pm_nom_deg < pm_boost_deg
  let pm_deg = pm_nom_deg
  let ugf_khz = ugf_nom / 1e3
  let gain_db = gain_nom
else
  let pm_deg = pm_boost_deg
  let ugf_khz = ugf_bst / 1e3
  let gain_db = gain_bst
end
let ugf_nom_khz = ugf_nom / 1e3
let ugf_boost_khz = ugf_bst / 1e3
echo "ugf_nom_khz = $&ugf_nom_khz"
echo "ugf_boost_khz = $&ugf_boost_khz"
echo "gain_nom_db = $&gain_nom"
echo "gain_boost_db = $&gain_bst"
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gain_db = $&gain_db"
.endc
.end
