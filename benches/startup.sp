* startup: regulator start-up from zero state (row: startup, figure start_us)
* VDD and VREF ramp from zero in 1 us through real source resistances; every node starts at 0 V (uic).
* BOOST on, power switch off (SW_N high), BLEED off, code 8 (VTGT = tap 18 = 0.36 V). Logic inputs come
* from kit buffers on VDD, so they rise with the supply as a real controller's outputs would.
* start_us: time from the ramp start until VDDR is within 10 mV of VTGT and stays there to the end.

.include netlist/regulator.sp

* supplies: 1 us linear ramps, 1 Ohm and 100 Ohm source resistance
Vdd  vdd_s 0 pwl(0 0 1u {vdd})
Rdd  vdd_s vdd 1
Vref vref_s 0 pwl(0 0 1u {vref})
Rref vref_s vref 100

* logic levels through kit buffers (inputs tied to the rails): code 8 = 01000, BOOST 1, BLEED 0, SW_N 1
Xb0 0   0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 0   0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 0   0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 vdd 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 0   0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbb vdd 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
Xbl 0   0 0 vdd vdd bleed sky130_fd_sc_hd__buf_2
Xbs vdd 0 0 vdd vdd sw_n  sky130_fd_sc_hd__buf_2

Xreg vdd 0 vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv regulator

* load of the array and canaries: an estimate, to be replaced by the real array when it is wired in
Cload_est vddr 0 3p
Rleak_est vddr 0 18Meg

.save v(vddr) v(xreg.xcore.vtgt) v(xreg.xcore.vg)
.control
set num_threads=1
tran 2n 12u uic
* waveforms for the datasheet plot, in this run's folder (not committed)
write startup.raw
let err = abs(v(vddr) - v(xreg.xcore.vtgt))
* a failed meas keeps an old value: start from -1 and check
let t_settle = -1
meas tran t_settle when err=0.01 cross=LAST
meas tran err_end find err at=12u
meas tran vtgt_end find v(xreg.xcore.vtgt) at=12u
if (err_end > 0.01) | (t_settle < 0)
  echo "error: vddr is not within 10 mV of vtgt at 12 us, or never left that band"
  quit 1
end
if (vtgt_end < 0.35)
  echo "error: vtgt did not reach its tap"
  quit 1
end
let start_us = t_settle * 1e6
echo "start_us = $&start_us"
let vddr_mv = v(vddr)[length(v(vddr))-1] * 1000
echo "vddr_end_mv = $&vddr_mv"
.endc
.end
