* entry: standby entry, a one-code step down and wake of the retention regulator (own bench)
* 0-8 us   active: supplies ramp from zero in 1 us, switch on (VDDR = VDD), code 8, BOOST and BLEED low.
* 8 us     entry: switch off, BOOST on, BLEED on at the same edge; both stay on for 8 us, then drop
*          (the controller drops them once its count says the rail is at VTGT).
* 16-30 us hold (code 8, VTGT = 0.36 V); standby currents from VDD and VREF averaged over 26-30 us.
* 30 us    one code down (8 -> 7) with BLEED and BOOST on for 3 us, as the controller steps a code.
* 40 us    wake: switch on and BLEED low at once.
* Figures: entry_us (entry edge until VDDR stays within 2 mV of the hold, the rail at 29.5-30 us: while
* BOOST and BLEED are on if the rail is already there, else including their release at 16 us),
* entry_undershoot_mv (hold minus the lowest rail from entry to 30 us, 0 if never below), step_us
* (code edge until VDDR stays within 2 mV of the new hold at 39.5-40 us), release_step_mv (hold minus
* the rail just before BOOST and BLEED drop), release_droop_mv (hold minus the lowest rail after they
* drop), release_us (their drop until VDDR stays within 2 mV of the hold; 0 if it never leaves),
* wake_rail_us (switch edge until VDDR >= 0.95 VDD), switch_on_ns (buffer input edge to SW_N at half
* swing), i_vdd_na and i_vref_na (regulator standby currents), hold_err_mv (hold - VTGT),
* vctrl1_mv..vctrl3_mv (the canary gate taps, checked against 40, 80 and 120 mV), abv_trip_mv (rail
* when ABV falls, less VSTOP: the bleed comparator's trip, delay included).
* Logic inputs come from kit buffers on their own supply, so VDD's current is the regulator's alone.

.include netlist/regulator.sp

Vdd  vdd_s 0 pwl(0 0 1u {vdd})
Rdd  vdd_s vdd 1
Vdl  vdl 0 pwl(0 0 1u {vdd})
Vref vref_s 0 pwl(0 0 1u {vref})
Rref vref_s vref 100

* buffer inputs: 2 ns edges; skew moves BLEED's entry and wake edges against SW_N's (design review L3:
* the entry must stay clean with them 1 ns apart either way: --at skew=1n and skew=-1n)
.param tr=2n skew=0
Vsw  sw_i  0 pwl(0 0 8u 0 {8u+tr} {vdd} 40u {vdd} {40u+tr} 0)
Vbst bst_i 0 pwl(0 0 8u 0 {8u+tr} {vdd} 16u {vdd} {16u+tr} 0 30u 0 {30u+tr} {vdd} 33u {vdd} {33u+tr} 0)
Vbld bld_i 0 pwl(0 0 {8u+skew} 0 {8u+skew+tr} {vdd} 16u {vdd} {16u+tr} 0 30u 0 {30u+tr} {vdd} 33u {vdd} {33u+tr} 0 40u 0)
Vlo  lo_i  0 pwl(0 0 30u 0 {30u+tr} {vdd})
Vhi  hi_i  0 pwl(0 0 1u {vdd} 30u {vdd} {30u+tr} 0)
Xb0 lo_i  0 0 vdl vdl code0 sky130_fd_sc_hd__buf_2
Xb1 lo_i  0 0 vdl vdl code1 sky130_fd_sc_hd__buf_2
Xb2 lo_i  0 0 vdl vdl code2 sky130_fd_sc_hd__buf_2
Xb3 hi_i  0 0 vdl vdl code3 sky130_fd_sc_hd__buf_2
Xb4 0     0 0 vdl vdl code4 sky130_fd_sc_hd__buf_2
Xbb bst_i 0 0 vdl vdl boost sky130_fd_sc_hd__buf_2
Xbl bld_i 0 0 vdl vdl bleed sky130_fd_sc_hd__buf_2
Xbs sw_i  0 0 vdl vdl sw_n  sky130_fd_sc_hd__buf_2

Xreg vdd 0 vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv regulator

* load of the array and canaries: an estimate, to be replaced by the real array when it is wired in
Cload_est vddr 0 3p
Rleak_est vddr 0 18Meg

.save v(vddr) v(xreg.xcore.vtgt) v(xreg.xcore.vstop) v(xreg.xcore.vg) v(abv) i(vdd) i(vref) v(sw_n) v(vdd)
+ v(vctrl1) v(vctrl2) v(vctrl3)
.control
set num_threads=1
tran 5n 42u uic
* waveforms for the datasheet plot, in this run's folder (not committed)
write entry.raw
let vdd_end = v(vdd)[length(v(vdd))-1]
let v_wk = 0.95 * vdd_end
let v_half = 0.5 * vdd_end
meas tran hold1 avg v(vddr) from=29.5u to=30u
meas tran vtgt1 avg v(xreg.xcore.vtgt) from=29.5u to=30u
meas tran hold2 avg v(vddr) from=39.5u to=40u
meas tran vtgt2 avg v(xreg.xcore.vtgt) from=39.5u to=40u
* a failed meas keeps an old value: the crossings start from -1 and are checked below
let t_in = -1
let t_st = -1
let t_wk = -1
let sw_on = -1
let t_abv = -1
let e1 = abs(v(vddr) - hold1)
let e2 = abs(v(vddr) - hold2)
meas tran t_in when e1=0.002 cross=LAST from=8u to=30u
meas tran e1_end find e1 at=30u
meas tran e1_rel find e1 at=16u
meas tran e1_relmax max e1 from=16u to=30u
meas tran vmin1 min v(vddr) from=8u to=30u
meas tran vmin_rel min v(vddr) from=16u to=30u
meas tran t_st when e2=0.002 cross=LAST from=30u to=40u
meas tran e2_end find e2 at=40u
meas tran ivdd avg i(vdd) from=26u to=30u
meas tran ivref avg i(vref) from=26u to=30u
meas tran t_wk when v(vddr)=$&v_wk rise=1 from=40u to=42u
meas tran sw_on when v(sw_n)=$&v_half fall=1 from=40u to=42u
meas tran vddr_act find v(vddr) at=7.9u
meas tran t_abv when v(abv)=$&v_half fall=1 from=8u to=16u
meas tran vddr_abv find v(vddr) at=$&t_abv
meas tran vstop1 avg v(xreg.xcore.vstop) from=29.5u to=30u
meas tran vc1 avg v(vctrl1) from=29.5u to=30u
meas tran vc2 avg v(vctrl2) from=29.5u to=30u
meas tran vc3 avg v(vctrl3) from=29.5u to=30u
if (e1_end > 0.002) | (e2_end > 0.002)
  echo "error: the rail is not settled at the end of a window"
  quit 1
end
if (t_in < 8u) | (t_st < 30u) | (t_wk < 40u) | (t_abv < 8u) | (sw_on < 40u)
  echo "error: a crossing was not found"
  quit 1
end
if (abs(vtgt1 - 0.36) > 0.005) | (abs(vtgt2 - 0.34) > 0.005) | (vddr_act < v_wk) | (abs(vc1 - 0.04) > 0.002) | (abs(vc2 - 0.08) > 0.002) | (abs(vc3 - 0.12) > 0.002)
  echo "error: the taps or the active rail are wrong"
  quit 1
end
let entry_us = (t_in - 8u) * 1e6
let entry_undershoot_mv = (hold1 - vmin1) * 1000
if entry_undershoot_mv < 0
  let entry_undershoot_mv = 0
end
let step_us = (t_st - 30u) * 1e6
let wake_rail_us = (t_wk - 40u) * 1e6
let switch_on_ns = (sw_on - 40u) * 1e9
let release_droop_mv = (hold1 - vmin_rel) * 1000
if release_droop_mv < 0
  let release_droop_mv = 0
end
let i_vdd_na = -ivdd * 1e9
let i_vref_na = -ivref * 1e9
let hold_err_mv = (hold1 - vtgt1) * 1000
let step_hold_err_mv = (hold2 - vtgt2) * 1000
echo "entry_us = $&entry_us"
echo "entry_undershoot_mv = $&entry_undershoot_mv"
echo "step_us = $&step_us"
echo "wake_rail_us = $&wake_rail_us"
echo "switch_on_ns = $&switch_on_ns"
echo "i_vdd_na = $&i_vdd_na"
echo "i_vref_na = $&i_vref_na"
echo "hold_err_mv = $&hold_err_mv"
echo "step_hold_err_mv = $&step_hold_err_mv"
echo "release_droop_mv = $&release_droop_mv"
meas tran v_rel find v(vddr) at=15.9u
let release_step_mv = (hold1 - v_rel) * 1000
echo "release_step_mv = $&release_step_mv"
let release_us = 0
if e1_relmax > 0.002
  meas tran t_rel when e1=0.002 cross=LAST from=16u to=30u
  let release_us = (t_rel - 16u) * 1e6
end
echo "release_us = $&release_us"
let abv_trip_mv = (vddr_abv - vstop1) * 1000
echo "abv_trip_mv = $&abv_trip_mv"
let vctrl1_mv = vc1 * 1000
let vctrl2_mv = vc2 * 1000
let vctrl3_mv = vc3 * 1000
echo "vctrl1_mv = $&vctrl1_mv"
echo "vctrl2_mv = $&vctrl2_mv"
echo "vctrl3_mv = $&vctrl3_mv"
.endc
.end
