* retain_host: the host side of retain's transient (benches/retain.tcl includes it in tran.sp).
* Every pin is driven from a bench source through 1 kOhm with 1 ns edges; the supplies ramp from zero
* through their source impedance (the run starts from zero state, with no operating point). CLK runs
* only in the write window and the wake and read window (design review R8); CLK_AO runs at 1 MHz.
* Parameters set by tran.sp: pattern, code0_b4..code0_b0 (CODE0's bits), cat_b1, cat_b0, guard_b1,
* guard_b0, vdd, vref.
*
* Timeline (CLK_AO rises at 0.5 us + k us):
*   0 to 0.5 us   VDD and VREF ramp up
*   0.6 to 2.3 us RST_N low (reset: switch on, rail at VDD)
*   2.3 us        RST_N high
*   tcal          CAL high for 2 us: calibration from CODE0 (ncodes codes of about 20 us allowed: the
*                 start is two codes over category c's static failure code, and the 10 us dwell can
*                 pass two codes or more under it, tt seed 2; about 4 time points a microsecond
*                 at the hold, so the slack is cheap)
*   tw            CLK runs 32 cycles: writes of rows 0..15 at its edges 15..30 (READY rises at edge 14:
*                 two edges release memctl's busy synchroniser, twelve more its wake count)
*   ts - 1 us     the idle window at full rail: the array's current with the pattern written
*   ts            SLEEP high: entry, then at least 10 us at the held rail
*   tk            SLEEP low: wake; CLK runs 41 cycles with a read requested at every edge: row 0 at
*                 edges 0..23 (the first correct word gives wake_us; READY has come 15 to 22 edges after
*                 SLEEP low in the runs made), rows 0..15 at edges 24..39 (read-back)

.param tc=100n tcal=3.2u ncodes=6
.param tw={tcal + 2u + ncodes*20u + 9u}
.param ts={tw + 32*tc + 0.5u}
.param tk={ts + 17u}
.param tend={tk + 41*tc + 0.2u}
.param twake=32n

* ---- supplies: bench sources with their impedance, ramped from zero ----
vvdd vdd_s 0 pwl(0 0 0.5u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvref vref_s 0 pwl(0 0 0.5u {vref})
rvref vref_s vref 1k
cvref vref 0 10p
* forced time points over the supply ramp: a marker source (it drives only its own node) with a
* corner every 10 ns from 0 to 0.6 us. With steps of up to 300 ns over the ramp one instance (tt,
* seed 1, with the precharge hold-off) left the string's taps at about -0.5 V and megavolts by 2 us,
* VTGT at -0.18 V and VDDR at -0.55 V: the string's voltage-dependent resistors (res_xhigh_po) let
* their nodes float once a step had thrown them far; with these points the same instance starts
* cleanly (design notes)
vmark0 mark0 0 pulse(0 1m 0 10n 10n 10n 40n 15)
rmark0 mark0 0 1meg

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

* ---- reset, CAL, always-on clock ----
* CLK_AO: 1 MHz with about 100 ns edges (10 to 90 %, an always-on oscillator's), crossing half swing
* rising at 0.5 us + k us, from a source with no corners: a pulse source's four corners a period are
* breakpoints, and each restarted the solver's step (878 time points for the first 24 us of a run at tt
* against 521 with this source, 25 % less CPU; design notes). A 1 ns edge cost twice the points again.
* RST_N: a power-on reset pulse: high once the supply is up, low from 0.6 us (the falling edge resets
* both domains; a level held low from time zero is no event to the logic's asynchronous resets), high at 2.3 us
vrst rst_s 0 pwl(0 0 0.3u 0 0.305u {vdd} 0.6u {vdd} 0.605u 0 2.3u 0 2.305u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 {tcal} 0 {tcal+1n} {vdd} {tcal+2u} {vdd} {tcal+2u+1n} 0)
rcal cal_s cal 1k
bclkao clkao_s 0 v = time < 0.25u ? 0 : {vdd}/2*(1 + tanh(3.5*sin(6.283185307e6*(time - 0.5u))))
rclkao clkao_s clk_ao 1k

* ---- host clock: 32 cycles for the write, 41 from SLEEP low for the wake reads and read-back; 5 ns
* edges, as A, D, EN and WE (which change at CLK's falling edges) ----
vclk1 clk_a 0 pulse(0 {vdd} {tw} 5n 5n {tc/2-5n} {tc} 32)
vclk2 clk_s clk_a pulse(0 {vdd} {tk} 5n 5n {tc/2-5n} {tc} 41)
rclk clk_s clk 1k

* ---- EN, WE, SLEEP ----
ven en_s 0 pwl(0 0 {tw+14.5*tc} 0 {tw+14.5*tc+5n} {vdd} {tw+30.5*tc} {vdd} {tw+30.5*tc+5n} 0
+ {tk-0.5*tc} 0 {tk-0.5*tc+5n} {vdd})
ren en_s en 1k
vwe we_s 0 pwl(0 0 {tw} 0 {tw+5n} {vdd} {tw+31*tc} {vdd} {tw+31*tc+5n} 0)
rwe we_s we 1k
vsleep sleep_s 0 pwl(0 0 {ts} 0 {ts+5n} {vdd} {tk} {vdd} {tk+5n} 0)
rsleep sleep_s sleep 1k

* ---- A: rows 0..15 at edges 15..30 of the write window and 24..39 of the wake window, else row 0 ----
* bit b of the row count: first high half a cycle before edge off+2^b, high 2^b cycles in every 2^(b+1)
va0w a0_w 0 pulse(0 {vdd} {tw+15.5*tc} 5n 5n {1*tc-5n} {2*tc} 8)
va0r a0_s a0_w pulse(0 {vdd} {tk+24.5*tc} 5n 5n {1*tc-5n} {2*tc} 8)
va1w a1_w 0 pulse(0 {vdd} {tw+16.5*tc} 5n 5n {2*tc-5n} {4*tc} 4)
va1r a1_s a1_w pulse(0 {vdd} {tk+25.5*tc} 5n 5n {2*tc-5n} {4*tc} 4)
va2w a2_w 0 pulse(0 {vdd} {tw+18.5*tc} 5n 5n {4*tc-5n} {8*tc} 2)
va2r a2_s a2_w pulse(0 {vdd} {tk+27.5*tc} 5n 5n {4*tc-5n} {8*tc} 2)
va3w a3_w 0 pulse(0 {vdd} {tw+22.5*tc} 5n 5n {8*tc-5n} {16*tc} 1)
va3r a3_s a3_w pulse(0 {vdd} {tk+31.5*tc} 5n 5n {8*tc-5n} {16*tc} 1)
ra0 a0_s a0 1k
ra1 a1_s a1 1k
ra2 a2_s a2 1k
ra3 a3_s a3 1k

* ---- D: checkerboard, bit (r, c) = (r + c + pattern) mod 2: even columns follow deven, odd ones dodd ----
vdeven deven 0 pulse({vdd*pattern} {vdd*(1-pattern)} {tw+15.5*tc} 5n 5n {tc-5n} {2*tc} 8)
vdodd dodd 0 pulse({vdd*(1-pattern)} {vdd*pattern} {tw+15.5*tc} 5n 5n {tc-5n} {2*tc} 8)
rd0 deven d0 1k
rd1 dodd d1 1k
rd2 deven d2 1k
rd3 dodd d3 1k
rd4 deven d4 1k
rd5 dodd d5 1k
rd6 deven d6 1k
rd7 dodd d7 1k
rd8 deven d8 1k
rd9 dodd d9 1k
rd10 deven d10 1k
rd11 dodd d11 1k
rd12 deven d12 1k
rd13 dodd d13 1k
rd14 deven d14 1k
rd15 dodd d15 1k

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

* ---- forced time points over the wake ramp: SLEEP low turns the power switch on within a few ns and
* VDDR climbs from the held rail to VDD in about 7 ns (tt); the solver took steps of up to 1.9 ns across
* it, and its integration flipped a cell that a run with fine steps kept (design notes). This marker
* drives only its own node; its corners, 1 ns apart from tk to tk + twake, are time points (after each the
* solver restarts its step at a tenth of the interval and doubles it, so steps stay under 0.5 ns).
* retain.tcl fails the run if the ramp has not reached 0.8 VDD by tk + twake. ----
vmark mark 0 pulse(0 1m {tk} 1n 1n 1n 4n {twake/4n})
rmark mark 0 1meg

* the timeline as vectors for the control block (times.txt)
.csparam tc={tc} tw={tw} ts={ts} tk={tk} tend={tend} twake={twake}
