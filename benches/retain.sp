* retain: the whole gladrv circuit, one mismatch instance: DRV and canary sweeps, calibration, pattern write, standby, wake, read-back
*
* What it measures (figures printed by benches/retain_post.py, the bench's post script):
*   drv_worst_mv, start_code   forced-rail DC down-sweeps of this circuit and seed, both stored values
*   stop_code, hold_code, rail_mv, margin_mv, entry_undershoot_mv, wake_us, bits_ok, errors
*                              the transient: reset, calibration started two codes above the category's
*                              static failure rail, checkerboard write ({pattern}: 0, or 1 for the
*                              inverse), SLEEP, standby at the held rail, wake with a read every CLK from
*                              SLEEP low, read-back of all 16 words
*   leak_ratio_pct             array supply current at the held rail over its value at 1.8 V, the cells in
*                              the written pattern (the array's VDDR pin is probed)
* How: benches/retain_run.sh runs this circuit in three ngspice processes one after the other (DC,
* transient, leakage), taking it out of the retain_circuit wrapper, which this deck's own process never
* instantiates: the co-simulated logic runs once per process and not in DC, and each process of the
* whole circuit holds about 2.5 GB. The script says more.
*
* The circuit: the body of the top level (netlist/gladrv_core.sp) at the runs' top, so the array's
* supply pin can be probed; its nets are the top's ports. The logic is the compiled RTL.
* Host side: every input pin is driven from a bench source through 1 kOhm with 1 ns edges; CLK runs only
* in the write window and the wake/read window (design-review finding R8); CLK_AO runs at 1 MHz.

.param pattern=0
.param cat=3 guard=1
* category 3 and guard 1 for this first cut: at typical (schematic, seed 1) the canaries' static rails
* were 0.38 V or less, 0.400, 0.411 and 0.419 V against a worst array DRV of 0.371 V; the model's c, G
* sweep (not built yet) will choose them for the datasheet
* host timing: CLK period, CAL, write window, SLEEP, wake
.param tc=100n tcal=1.2u ncodes=4
.param tw={tcal + 4u + ncodes*20u + 10u}
.param ts={tw + 36*tc + 0.3u}
.param tk={ts + 24u}
.param tend={tk + 46*tc + 0.2u}
* the timing as numbers for the post script (times.txt)
.csparam tw={tw} ts={ts} tk={tk} tk5={tk-5u}

* ---- the circuit, wrapped: this process never instantiates it (see the control block) ----
.subckt retain_circuit
.include netlist/regulator.sp
.include netlist/canary_bank.sp
.include netlist/column.sp
.include netlist/array.sp
.include netlist/gladrv_core.sp
.include netlist/logic_cosim.sp

.model gladrv_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gladrv_logic.vvp"]

* ---- supplies: bench sources with their impedance ----
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vvref vref_s 0 {vref}
rvref vref_s vref 1k
cvref vref 0 10p

* ---- the forced rail of the DC sweeps: a bench source behind a bench switch, open in the transient ----
vforce vforce_n 0 dc 1.8
sforce vforce_n vddr vfctl 0 sw_force
vfctl vfctl 0 dc 0
.model sw_force sw vt=0.9 vh=0.1 ron=0.1 roff=1e13


* ---- configuration pins: start code (set from the DC part), category, guard ----
vc0_4 c0_4 0 dc 0
vc0_3 c0_3 0 dc 0
vc0_2 c0_2 0 dc 0
vc0_1 c0_1 0 dc 0
vc0_0 c0_0 0 dc 0
rc0_4 c0_4 code0_4 1k
rc0_3 c0_3 code0_3 1k
rc0_2 c0_2 code0_2 1k
rc0_1 c0_1 code0_1 1k
rc0_0 c0_0 code0_0 1k
vcat1 cat1_s 0 {vdd*floor(cat/2)}
vcat0 cat0_s 0 {vdd*(cat - 2*floor(cat/2))}
vg1 g1_s 0 {vdd*floor(guard/2)}
vg0 g0_s 0 {vdd*(guard - 2*floor(guard/2))}
rcat1 cat1_s cat1 1k
rcat0 cat0_s cat0 1k
rg1 g1_s guard1 1k
rg0 g0_s guard0 1k

* ---- reset, CAL, always-on clock ----
vrst rst_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 {tcal} 0 {tcal+1n} {vdd} {tcal+2u} {vdd} {tcal+2u+1n} 0)
rcal cal_s cal 1k
vclkao clkao_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkao clkao_s clk_ao 1k

* ---- host clock: 36 cycles for the write, 46 from SLEEP low for the wake reads and read-back ----
vclk1 clk_a 0 pulse(0 {vdd} {tw} 1n 1n {tc/2-1n} {tc} 36)
vclk2 clk_s clk_a pulse(0 {vdd} {tk} 1n 1n {tc/2-1n} {tc} 46)
rclk clk_s clk 1k

* ---- EN, WE, SLEEP ----
* writes at edges 18..33 of the first window (READY is up by edge 15); reads at every edge of the second
ven en_s 0 pwl(0 0 {tw+17.5*tc} 0 {tw+17.5*tc+1n} {vdd} {tw+33.5*tc} {vdd} {tw+33.5*tc+1n} 0
+ {tk-0.5*tc} 0 {tk-0.5*tc+1n} {vdd})
ren en_s en 1k
vwe we_s 0 pwl(0 0 {tw} 0 {tw+1n} {vdd} {tw+34*tc} {vdd} {tw+34*tc+1n} 0)
rwe we_s we 1k
vsleep sleep_s 0 pwl(0 0 {ts} 0 {ts+1n} {vdd} {tk} {vdd} {tk+1n} 0)
rsleep sleep_s sleep 1k

* ---- A: rows 0..15 at edges 18..33 (write) and 24..39 of the wake window (read-back), else row 0 ----
* bit b of the row count: first high half a cycle before edge off+2^b, high 2^b cycles in every 2^(b+1)
va0w a0_w 0 pulse(0 {vdd} {tw+18.5*tc} 1n 1n {1*tc-1n} {2*tc} 8)
va0r a0_s a0_w pulse(0 {vdd} {tk+24.5*tc} 1n 1n {1*tc-1n} {2*tc} 8)
va1w a1_w 0 pulse(0 {vdd} {tw+19.5*tc} 1n 1n {2*tc-1n} {4*tc} 4)
va1r a1_s a1_w pulse(0 {vdd} {tk+25.5*tc} 1n 1n {2*tc-1n} {4*tc} 4)
va2w a2_w 0 pulse(0 {vdd} {tw+21.5*tc} 1n 1n {4*tc-1n} {8*tc} 2)
va2r a2_s a2_w pulse(0 {vdd} {tk+27.5*tc} 1n 1n {4*tc-1n} {8*tc} 2)
va3w a3_w 0 pulse(0 {vdd} {tw+25.5*tc} 1n 1n {8*tc-1n} {16*tc} 1)
va3r a3_s a3_w pulse(0 {vdd} {tk+31.5*tc} 1n 1n {8*tc-1n} {16*tc} 1)
ra0 a0_s a0 1k
ra1 a1_s a1 1k
ra2 a2_s a2 1k
ra3 a3_s a3 1k

* ---- D: checkerboard, bit (r, c) = (r + c + pattern) mod 2: even columns follow deven, odd ones dodd ----
vdeven deven 0 pulse({vdd*pattern} {vdd*(1-pattern)} {tw+18.5*tc} 1n 1n {tc-1n} {2*tc} 8)
vdodd dodd 0 pulse({vdd*(1-pattern)} {vdd*pattern} {tw+18.5*tc} 1n 1n {tc-1n} {2*tc} 8)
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

.ends retain_circuit

.options klu xtrtol=7
.tran 10n {tend} 0 100n

* this process's own circuit: one instance of each cell the runs use, every pin on one grounded net,
* so that the sign-off tool, which supplies the cells a deck instantiates, writes them all to this
* run's folder (cells.spice) for the runs; and an operating point of that, so the process has an analysis
vidle idle 0 0
ridle idle 0 1k
xuse_bitcell idle idle idle idle idle bitcell
xuse_precharge idle idle idle idle precharge
xuse_write_driver idle idle idle idle idle idle write_driver
xuse_sense_amp idle idle idle idle idle idle sense_amp
xuse_wl_driver idle idle idle idle wl_driver
xuse_canary_tile idle idle idle idle idle idle idle idle canary_tile
xuse_detector idle idle idle idle idle idle detector
xuse_dac_string idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle dac_string
xuse_dac_mux idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle dac_mux
xuse_bias idle idle idle idle idle idle idle idle bias
xuse_ota idle idle idle idle idle idle idle idle idle idle ota
xuse_pass_stage idle idle idle idle idle idle idle idle idle idle idle pass_stage
xuse_power_switch idle idle idle power_switch
xuse_buf_1 idle idle idle idle idle idle sky130_fd_sc_hd__buf_1
xuse_buf_2 idle idle idle idle idle idle sky130_fd_sc_hd__buf_2
xuse_inv_2 idle idle idle idle idle idle sky130_fd_sc_hd__inv_2
xuse_dlygate4sd3_1 idle idle idle idle idle idle sky130_fd_sc_hd__dlygate4sd3_1

.control
set num_threads=1
* the three runs of the circuit, one after the other, in this folder
op
shell sh $ROOT/benches/retain_run.sh $ROOT
.endc
.end
