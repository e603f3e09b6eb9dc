* model_host: the host side of the model bench's calibration transient (benches/model.tcl includes it in
* cal.sp): retain's host (benches/retain_host.sp) cut to a calibration. Every pin is driven from a bench
* source through 1 kOhm; the supplies ramp from zero through their source impedance (no operating point).
* CLK never runs and SLEEP, EN and WE stay low: the memory sits in its reset state and the array is the
* rail's load, as in standby. Parameters set by cal.sp: code0_b4..code0_b0 (CODE0's bits), cat_b1,
* cat_b0, guard_b1, guard_b0, tend; vdd and vref come with the corner.
*
* Timeline (CLK_AO rises at 0.5 us + k us):
*   0 to 0.5 us   VDD and VREF ramp up
*   0.6 to 2.3 us RST_N low (reset: switch on, rail at VDD)
*   2.3 us        RST_N high
*   tcal          CAL high for 2 us: calibration from CODE0; the run ends at tend, or where CAL_DONE or
*                 CAL_ERR rises (the control block stops there)

.param tcal=3.2u

* ---- supplies: bench sources with their impedance, ramped from zero ----
vvdd vdd_s 0 pwl(0 0 0.5u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvref vref_s 0 pwl(0 0 0.5u {vref})
rvref vref_s vref 1k
cvref vref 0 10p

* ---- forced time points over the calibration's first code step: a marker that drives only its own
* node, a corner every 20 ns from 5.3 to 6.5 us (the switch opens and the bleed pulls the rail from VDD
* towards the first code). With the solver's own steps (up to 300 ns) one instance (ff, seed 1) went
* to a 2.6 to 3.03 V rail with VTGT at -0.56 to 0.15 V at that step (review L3's false state); with
* these points the same instance calibrated to 0.304 V (design notes, the model). ----
vmark1 mark1 0 pulse(0 1m 5.3u 20n 20n 20n 80n 15)
rmark1 mark1 0 1meg

* ---- configuration pins: start code, category, guard ----
vc0_4 c0_4 0 {vdd*code0_b4}
vc0_3 c0_3 0 {vdd*code0_b3}
vc0_2 c0_2 0 {vdd*code0_b2}
vc0_1 c0_1 0 {vdd*code0_b1}
vc0_0 c0_0 0 {vdd*code0_b0}
rc0_4 c0_4 code0_4 1k
rc0_3 c0_3 code0_3 1k
rc0_2 c0_2 code0_2 1k
rc0_1 c0_1 code0_1 1k
rc0_0 c0_0 code0_0 1k
vcat1 cat1_s 0 {vdd*cat_b1}
vcat0 cat0_s 0 {vdd*cat_b0}
vg1 g1_s 0 {vdd*guard_b1}
vg0 g0_s 0 {vdd*guard_b0}
rcat1 cat1_s cat1 1k
rcat0 cat0_s cat0 1k
rg1 g1_s guard1 1k
rg0 g0_s guard0 1k

* ---- reset, CAL, always-on clock (as retain's host) ----
* CLK_AO: 1 MHz with about 100 ns edges (10 to 90 %), crossing half swing rising at 0.5 us + k us, from a
* source with no corners (retain's: a pulse source's corners are breakpoints, each restarting the step)
* RST_N: high once the supply is up, low from 0.6 us (an edge for the logic's asynchronous resets), high at 2.3 us
vrst rst_s 0 pwl(0 0 0.3u 0 0.305u {vdd} 0.6u {vdd} 0.605u 0 2.3u 0 2.305u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 {tcal} 0 {tcal+1n} {vdd} {tcal+2u} {vdd} {tcal+2u+1n} 0)
rcal cal_s cal 1k
bclkao clkao_s 0 v = time < 0.25u ? 0 : {vdd}/2*(1 + tanh(3.5*sin(6.283185307e6*(time - 0.5u))))
rclkao clkao_s clk_ao 1k

* ---- host pins that stay low: CLK, EN, WE, SLEEP, A, D ----
rclk clk 0 1k
ren en 0 1k
rwe we 0 1k
rsleep sleep 0 1k
ra0 a0 0 1k
ra1 a1 0 1k
ra2 a2 0 1k
ra3 a3 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k
rd7 d7 0 1k
rd8 d8 0 1k
rd9 d9 0 1k
rd10 d10 0 1k
rd11 d11 0 1k
rd12 d12 0 1k
rd13 d13 0 1k
rd14 d14 0 1k
rd15 d15 0 1k

* ---- outputs: the host's input load ----
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
cready ready 0 5f
ccd cal_done 0 5f
cce cal_err 0 5f
calarm alarm 0 5f
