* bias: the regulator's bias block alone, from a supply ramp (own bench)
* VDD ramps from zero in 1 us (every node starts at 0 V); BOOST is low until 20 us, then high.
* The outputs drive what they drive in the regulator, copied here as meters: a unit NMOS (W=0.5 L=2) on
* vbnm and on vbns, a canary sink (nfet_01v8 W=0.5 L=4, as in the canary tiles) on vbn, and the OTA's
* common source held at 1.0 V on itail. Figures: i0_na (unit current on vbnm), i0s_na (on vbns),
* vbn_sink_na (one canary sink at 0.5 V drain), itail_na and itail_boost_na (OTA tail without and
* with BOOST), start_bias_us (ramp start until the unit current is within 5% of its final value),
* i_bias_na (the block's own current from VDD, tail excluded, BOOST low).

Vdd  vdd_s 0 pwl(0 0 1u {vdd})
Rdd  vdd_s vdd 1
Vbst bst_i 0 pwl(0 0 20u 0 20.002u {vdd})
Xbb bst_i 0 0 vdd vdd boost sky130_fd_sc_hd__buf_2
Vmeas vdd vdd_b 0
Xbias vdd_b 0 boost vbnm vbns itail vbn xstart bias

* meters: mirror copies of the loads the regulator and the canaries put on these gates
Vd1 d1 0 0.5
Xm1 d1 vbnm 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Vd2 d2 0 0.5
Xm2 d2 vbns 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Vd3 d3 0 0.5
Xm3 d3 vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Vcs itail 0 1.0

.save i(vd1) i(vd2) i(vd3) i(vcs) i(vmeas)
.control
set num_threads=1
tran 5n 30u uic
write bias.raw
meas tran i0 avg i(vd1) from=18u to=19.5u
meas tran i0s avg i(vd2) from=18u to=19.5u
meas tran isink avg i(vd3) from=18u to=19.5u
meas tran itl avg i(vcs) from=18u to=19.5u
meas tran itb avg i(vcs) from=28u to=29.5u
meas tran ibias avg i(vmeas) from=18u to=19.5u
let i0_na = -i0 * 1e9
let tol = abs(0.05 * i0)
let e = abs(i(vd1) - i0)
* a failed meas keeps an old value: start from -1 and check
let t_st = -1
meas tran t_st when e=$&tol cross=LAST from=0 to=19u
if (i0_na < 5) | (t_st < 0)
  echo "error: the bias did not start"
  quit 1
end
let i0s_na = -i0s * 1e9
let vbn_sink_na = -isink * 1e9
let itail_na = itl * 1e9
let itail_boost_na = itb * 1e9
let i_bias_na = ibias * 1e9 - itail_na
let start_bias_us = t_st * 1e6
echo "i0_na = $&i0_na"
echo "i0s_na = $&i0s_na"
echo "vbn_sink_na = $&vbn_sink_na"
echo "itail_na = $&itail_na"
echo "itail_boost_na = $&itail_boost_na"
echo "i_bias_na = $&i_bias_na"
echo "start_bias_us = $&start_bias_us"
.endc
.end
