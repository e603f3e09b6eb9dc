* gladrv core: the body of the top level (hand-written). netlist/gladrv.sp wraps it, with the logic, as
* the subcircuit gladrv; a bench may include it at its own top level to reach the blocks' supply pins
* with .probe. Node names are the top's port names (see netlist/gladrv.sp).
*
* Analog: the retention regulator (string, tap mux, bias, OTA, native follower, bleed, power switch),
* the 16x16 array with its periphery, and four canary tiles with their detectors.
* Logic boundary: the logic (netlist/logic_cosim.sp for simulation, netlist/logic_cells.sp as
* transistors) reads the host pins directly (with an estimated gate load) and the analog blocks' outputs
* through kit buffers (n_i), and drives n_o, each into a kit buffer, so every block is driven by
* transistors with real edges. Every logic output is inactive at 0: switch off (sw_n comes from a kit inverter), no
* bleed, precharge on, word lines low, no canary write (cwr_n from a kit inverter).
* The precharge line passes a kit delay cell (about 0.6 ns); sae (one buf_2 into 16 SAs) rises in about
* 1.5 ns, so the delay cell alone let the precharge return before the sense amplifiers, fired at the same
* falling CLK edge, had latched, and with mismatch whole columns read wrong. The precharge leaf now holds
* its own turn-on off by an RC (2 to 7 ns; design notes, "reads came back wrong column by column").

* ---- logic inputs ----
* Host pins: the logic reads the pin itself; its first gate's input capacitance is an estimate, 2 fF (a kit buf_1's A pin is
* 1.7 fF in the typical Liberty), as a plain C. Inputs from the analog blocks (detectors, bleed
* comparator, sense amplifiers) enter through a kit buffer, their real next stage.
cin_clk clk vss 2f
cin_clk_ao clk_ao vss 2f
cin_rst_n rst_n vss 2f
cin_sleep sleep vss 2f
cin_cal cal vss 2f
cin_code0_4 code0_4 vss 2f
cin_code0_3 code0_3 vss 2f
cin_code0_2 code0_2 vss 2f
cin_code0_1 code0_1 vss 2f
cin_code0_0 code0_0 vss 2f
cin_cat1 cat1 vss 2f
cin_cat0 cat0 vss 2f
cin_guard1 guard1 vss 2f
cin_guard0 guard0 vss 2f
cin_en en vss 2f
cin_we we vss 2f
cin_a3 a3 vss 2f
cin_a2 a2 vss 2f
cin_a1 a1 vss 2f
cin_a0 a0 vss 2f
cin_d15 d15 vss 2f
cin_d14 d14 vss 2f
cin_d13 d13 vss 2f
cin_d12 d12 vss 2f
cin_d11 d11 vss 2f
cin_d10 d10 vss 2f
cin_d9 d9 vss 2f
cin_d8 d8 vss 2f
cin_d7 d7 vss 2f
cin_d6 d6 vss 2f
cin_d5 d5 vss 2f
cin_d4 d4 vss 2f
cin_d3 d3 vss 2f
cin_d2 d2 vss 2f
cin_d1 d1 vss 2f
cin_d0 d0 vss 2f
xib_fail3 fail3 vss vss vdd vdd fail3_i sky130_fd_sc_hd__buf_1
xib_fail2 fail2 vss vss vdd vdd fail2_i sky130_fd_sc_hd__buf_1
xib_fail1 fail1 vss vss vdd vdd fail1_i sky130_fd_sc_hd__buf_1
xib_fail0 fail0 vss vss vdd vdd fail0_i sky130_fd_sc_hd__buf_1
xib_abv abv vss vss vdd vdd abv_i sky130_fd_sc_hd__buf_1
xib_dout15 dout15 vss vss vdd vdd dout15_i sky130_fd_sc_hd__buf_1
xib_dout14 dout14 vss vss vdd vdd dout14_i sky130_fd_sc_hd__buf_1
xib_dout13 dout13 vss vss vdd vdd dout13_i sky130_fd_sc_hd__buf_1
xib_dout12 dout12 vss vss vdd vdd dout12_i sky130_fd_sc_hd__buf_1
xib_dout11 dout11 vss vss vdd vdd dout11_i sky130_fd_sc_hd__buf_1
xib_dout10 dout10 vss vss vdd vdd dout10_i sky130_fd_sc_hd__buf_1
xib_dout9 dout9 vss vss vdd vdd dout9_i sky130_fd_sc_hd__buf_1
xib_dout8 dout8 vss vss vdd vdd dout8_i sky130_fd_sc_hd__buf_1
xib_dout7 dout7 vss vss vdd vdd dout7_i sky130_fd_sc_hd__buf_1
xib_dout6 dout6 vss vss vdd vdd dout6_i sky130_fd_sc_hd__buf_1
xib_dout5 dout5 vss vss vdd vdd dout5_i sky130_fd_sc_hd__buf_1
xib_dout4 dout4 vss vss vdd vdd dout4_i sky130_fd_sc_hd__buf_1
xib_dout3 dout3 vss vss vdd vdd dout3_i sky130_fd_sc_hd__buf_1
xib_dout2 dout2 vss vss vdd vdd dout2_i sky130_fd_sc_hd__buf_1
xib_dout1 dout1 vss vss vdd vdd dout1_i sky130_fd_sc_hd__buf_1
xib_dout0 dout0 vss vss vdd vdd dout0_i sky130_fd_sc_hd__buf_1
* (the logic itself: netlist/logic_cosim.sp or netlist/logic_cells.sp, included after this body)

* ---- logic outputs n_o: each into a kit buffer (or inverter) ----
xob_code4 code4_o vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xob_code3 code3_o vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xob_code2 code2_o vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xob_code1 code1_o vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xob_code0 code0_o vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xob_sw_on sw_on_o vss vss vdd vdd sw_n sky130_fd_sc_hd__inv_2
xob_bleed bleed_o vss vss vdd vdd bleed sky130_fd_sc_hd__buf_2
xob_boost boost_o vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
xob_cwr cwr_o vss vss vdd vdd cwr sky130_fd_sc_hd__buf_2
xob_cwr_n cwr_o vss vss vdd vdd cwr_n sky130_fd_sc_hd__inv_2
xob_strobe strobe_o vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xob_cal_done cal_done_o vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xob_cal_err cal_err_o vss vss vdd vdd cal_err sky130_fd_sc_hd__buf_2
xob_alarm alarm_o vss vss vdd vdd alarm sky130_fd_sc_hd__buf_2
xob_ready ready_o vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xob_wl15 wl15_o vss vss vdd vdd wl15 sky130_fd_sc_hd__buf_2
xob_wl14 wl14_o vss vss vdd vdd wl14 sky130_fd_sc_hd__buf_2
xob_wl13 wl13_o vss vss vdd vdd wl13 sky130_fd_sc_hd__buf_2
xob_wl12 wl12_o vss vss vdd vdd wl12 sky130_fd_sc_hd__buf_2
xob_wl11 wl11_o vss vss vdd vdd wl11 sky130_fd_sc_hd__buf_2
xob_wl10 wl10_o vss vss vdd vdd wl10 sky130_fd_sc_hd__buf_2
xob_wl9 wl9_o vss vss vdd vdd wl9 sky130_fd_sc_hd__buf_2
xob_wl8 wl8_o vss vss vdd vdd wl8 sky130_fd_sc_hd__buf_2
xob_wl7 wl7_o vss vss vdd vdd wl7 sky130_fd_sc_hd__buf_2
xob_wl6 wl6_o vss vss vdd vdd wl6 sky130_fd_sc_hd__buf_2
xob_wl5 wl5_o vss vss vdd vdd wl5 sky130_fd_sc_hd__buf_2
xob_wl4 wl4_o vss vss vdd vdd wl4 sky130_fd_sc_hd__buf_2
xob_wl3 wl3_o vss vss vdd vdd wl3 sky130_fd_sc_hd__buf_2
xob_wl2 wl2_o vss vss vdd vdd wl2 sky130_fd_sc_hd__buf_2
xob_wl1 wl1_o vss vss vdd vdd wl1 sky130_fd_sc_hd__buf_2
xob_wl0 wl0_o vss vss vdd vdd wl0 sky130_fd_sc_hd__buf_2
xob_pre_n pre_n_o vss vss vdd vdd pre_n_d sky130_fd_sc_hd__buf_2
* delay cell, meant to make the precharge return after the sense amplifiers have latched (too short; see
* the header)
xdly_pre_n pre_n_d vss vss vdd vdd pre_n sky130_fd_sc_hd__dlygate4sd3_1
xob_sae sae_o vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xob_wen wen_o vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xob_wd15 wd15_o vss vss vdd vdd wd15 sky130_fd_sc_hd__buf_2
xob_wd14 wd14_o vss vss vdd vdd wd14 sky130_fd_sc_hd__buf_2
xob_wd13 wd13_o vss vss vdd vdd wd13 sky130_fd_sc_hd__buf_2
xob_wd12 wd12_o vss vss vdd vdd wd12 sky130_fd_sc_hd__buf_2
xob_wd11 wd11_o vss vss vdd vdd wd11 sky130_fd_sc_hd__buf_2
xob_wd10 wd10_o vss vss vdd vdd wd10 sky130_fd_sc_hd__buf_2
xob_wd9 wd9_o vss vss vdd vdd wd9 sky130_fd_sc_hd__buf_2
xob_wd8 wd8_o vss vss vdd vdd wd8 sky130_fd_sc_hd__buf_2
xob_wd7 wd7_o vss vss vdd vdd wd7 sky130_fd_sc_hd__buf_2
xob_wd6 wd6_o vss vss vdd vdd wd6 sky130_fd_sc_hd__buf_2
xob_wd5 wd5_o vss vss vdd vdd wd5 sky130_fd_sc_hd__buf_2
xob_wd4 wd4_o vss vss vdd vdd wd4 sky130_fd_sc_hd__buf_2
xob_wd3 wd3_o vss vss vdd vdd wd3 sky130_fd_sc_hd__buf_2
xob_wd2 wd2_o vss vss vdd vdd wd2 sky130_fd_sc_hd__buf_2
xob_wd1 wd1_o vss vss vdd vdd wd1 sky130_fd_sc_hd__buf_2
xob_wd0 wd0_o vss vss vdd vdd wd0 sky130_fd_sc_hd__buf_2
xob_q15 q15_o vss vss vdd vdd q15 sky130_fd_sc_hd__buf_2
xob_q14 q14_o vss vss vdd vdd q14 sky130_fd_sc_hd__buf_2
xob_q13 q13_o vss vss vdd vdd q13 sky130_fd_sc_hd__buf_2
xob_q12 q12_o vss vss vdd vdd q12 sky130_fd_sc_hd__buf_2
xob_q11 q11_o vss vss vdd vdd q11 sky130_fd_sc_hd__buf_2
xob_q10 q10_o vss vss vdd vdd q10 sky130_fd_sc_hd__buf_2
xob_q9 q9_o vss vss vdd vdd q9 sky130_fd_sc_hd__buf_2
xob_q8 q8_o vss vss vdd vdd q8 sky130_fd_sc_hd__buf_2
xob_q7 q7_o vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
xob_q6 q6_o vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xob_q5 q5_o vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xob_q4 q4_o vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xob_q3 q3_o vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xob_q2 q2_o vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xob_q1 q1_o vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xob_q0 q0_o vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2

* ---- retention regulator: string, tap mux, bias, OTA, pass stage, switch ----
xreg vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv
+ regulator

* ---- canary bank: four 3x3 tiles at vctrl = 0, 40, 80, 120 mV, four detectors ----
xcan vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

* ---- the 16x16 array with precharge, write drivers, sense amplifiers and word-line drivers ----
xarr
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd vss array
