* power: standby power of the retention domain from VDD and VREF, the logic as synthesised kit cells
*
* What it measures: after a calibration started two codes above category c's static failure rail, the
* average currents from VDD and VREF over two whole 100 us strobe periods of standby (the window holds
* exactly two detector strobes), with everything as transistors: the string, bias, OTA, pass stage and
* switch, the array with its periphery, the canaries and detectors, and ctrl and memctl as the
* Yosys-synthesised sky130_fd_sc_hd cells (netlist/logic_cells.sp over build/synth/gladrv_logic.spice),
* so the logic's power is simulated, not estimated. CLK is stopped (memctl idle); CLK_AO runs at 1 MHz.
* Prints standby_uw, standby_ua (VDD and VREF together), i_vdd_ua, i_vref_ua, hold_code, rail_mv.
*
* The calibration (category 3, guard 1, as in retain) starts from CODE0 = 12 (0.44 V), two codes above
* the static failure rail that retain finds for category 3 at typical (0.419 V, schematic, seed 1); at
* another corner it steps down or up from there. The window's start allows four
* codes; a calibration still running at SLEEP, or ended in CAL_ERR, fails the run.

.include netlist/regulator.sp
.include netlist/canary_bank.sp
.include netlist/column.sp
.include netlist/array.sp
.include netlist/gladrv_core.sp
.include netlist/logic_cells.sp
.include $ROOT/build/synth/gladrv_logic.spice

.param cat=3 guard=1 cstart=12
.param tcal=1.2u ncodes=4
.param ts={tcal + 4u + ncodes*20u + 10u}
.param tm0={ts + 15u}
.param tm1={tm0 + 200u}
.param tend={tm1 + 1u}
.csparam tm0={tm0} tm1={tm1} ts={ts} tend={tend} vddc={vdd} vrefc={vref}

* ---- supplies: bench sources with their impedance; the domain's currents are read at the sources ----
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vvref vref_s 0 {vref}
rvref vref_s vref 1k
cvref vref 0 10p

* ---- configuration pins ----
vc0_4 c0_4 0 {vdd*floor(cstart/16)}
vc0_3 c0_3 0 {vdd*(floor(cstart/8) - 2*floor(cstart/16))}
vc0_2 c0_2 0 {vdd*(floor(cstart/4) - 2*floor(cstart/8))}
vc0_1 c0_1 0 {vdd*(floor(cstart/2) - 2*floor(cstart/4))}
vc0_0 c0_0 0 {vdd*(cstart - 2*floor(cstart/2))}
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

* ---- reset, CAL, SLEEP, always-on clock; the host's CLK, EN, WE, A and D stay low ----
vrst rst_s 0 pwl(0 0 0.3u 0 0.301u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 {tcal} 0 {tcal+1n} {vdd} {tcal+2u} {vdd} {tcal+2u+1n} 0)
rcal cal_s cal 1k
vclkao clkao_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkao clkao_s clk_ao 1k
vsleep sleep_s 0 pwl(0 0 {ts} 0 {ts+1n} {vdd})
rsleep sleep_s sleep 1k
vhost host0 0 0
rclk host0 clk 1k
ren host0 en 1k
rwe host0 we 1k
ra0 host0 a0 1k
ra1 host0 a1 1k
ra2 host0 a2 1k
ra3 host0 a3 1k
rd0 host0 d0 1k
rd1 host0 d1 1k
rd2 host0 d2 1k
rd3 host0 d3 1k
rd4 host0 d4 1k
rd5 host0 d5 1k
rd6 host0 d6 1k
rd7 host0 d7 1k
rd8 host0 d8 1k
rd9 host0 d9 1k
rd10 host0 d10 1k
rd11 host0 d11 1k
rd12 host0 d12 1k
rd13 host0 d13 1k
rd14 host0 d14 1k
rd15 host0 d15 1k

.options klu xtrtol=7
.tran 10n {tend} 0 100n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvdd) i(vvref) v(vddr) v(strobe) v(cal_done) v(cal_err) v(sleep)
save v(code0) v(code1) v(code2) v(code3) v(code4)
tran 10n $&tend 0 100n
rusage totaltime
* the window must hold two strobes and no third, and the calibration must have finished before SLEEP
meas tran tdone when v(cal_done)=0.9 rise=1
meas tran ts1 when v(strobe)=0.9 rise=1 from=$&tm0 to=$&tm1
meas tran ts2 when v(strobe)=0.9 rise=2 from=$&tm0 to=$&tm1
meas tran ivdd avg i(vvdd) from=$&tm0 to=$&tm1
meas tran ivref avg i(vvref) from=$&tm0 to=$&tm1
meas tran vrail avg v(vddr) from=$&tm0 to=$&tm1
meas tran err find v(cal_err) at=$&ts
if (tdone > ts) | (err > 0.9)
  echo "power: calibration did not finish before SLEEP, or ended with CAL_ERR"
  quit 1
end
let hold = 0
foreach b 0 1 2 3 4
  meas tran cb find v(code$b) at=$&tm1
  if cb > 0.9
    let hold = hold + 2^$b
  end
end
let uw = -1e6*(ivdd*vddc + ivref*vrefc)
let ua = -1e6*(ivdd + ivref)
let iv = -1e6*ivdd
let ir = -1e6*ivref
let rmv = 1e3*vrail
echo "standby_uw = $&uw"
echo "standby_ua = $&ua"
echo "i_vdd_ua = $&iv"
echo "i_vref_ua = $&ir"
echo "rail_mv = $&rmv"
echo "hold_code = $&hold"
.endc
.end
