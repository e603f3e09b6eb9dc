* switch: the power switch alone (own bench)
* SW_N from a kit buffer. Off: VDDR held at 0.2 V (the lowest code, largest drain-source voltage);
* sw_off_na is the current from VDD into VDDR, to compare with IMIN/4 = 125 nA. On: sw_on_ohm is the
* resistance with VDDR held 50 mV under VDD.
Vdd  vdd 0 {vdd}
Vsw  sw_i 0 {vdd}
Xbs  sw_i 0 0 vdd vdd sw_n sky130_fd_sc_hd__buf_2
Vr   vddr 0 0.2
Xsw  vdd sw_n vddr power_switch
.control
set num_threads=1
op
let sw_off_na = i(vr) * 1e9
echo "sw_off_na = $&sw_off_na"
alter vsw dc = 0
let vdd_now = v(vdd)
let vr_on = vdd_now - 0.05
alter vr dc = $&vr_on
op
let sw_on_ohm = 0.05 / i(vr)
echo "sw_on_ohm = $&sw_on_ohm"
.endc
.end
