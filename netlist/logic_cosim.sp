* gladrv logic for simulation: ctrl and memctl as one d_cosim instance (Icarus), between the kit
* buffers of netlist/gladrv_core.sp: adc_bridges read the input buffers' outputs (n_i), dac_bridges drive
* the output buffers' inputs (n_o). The model gladrv_cosim is defined by the bench (it names the compiled
* logic, build/rtl/gladrv_logic.vvp). Bit order as in rtl/gladrv_logic.sv, most significant first.
* Thresholds and drive follow the corner's vdd. In a DC analysis the logic is not evaluated and the
* dac_bridges hold all zeros: every output's inactive level, the standby hold.

* one threshold at half the supply, no UNKNOWN band: with a band (0.45 to 0.55 VDD) a time point that
* the solver kept inside it on a clock edge made the clock 0 -> X -> 1, two rising edges to Verilog,
* and the kit clock gate passed the X: ctrl was clocked twice at a wake and memctl's READY count
* restarted (READY 2.1 us after SLEEP low against 1.5 us; design notes). The buffers' outputs cross
* the threshold in well under a nanosecond, so a single threshold reads them as the logic would.
.model gl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model gl_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

aib [
+ clk clk_ao rst_n sleep cal code0_4 code0_3 code0_2
+ code0_1 code0_0 cat1 cat0 guard1 guard0 en we
+ a3 a2 a1 a0 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4
+ d3 d2 d1 d0 fail3_i fail2_i fail1_i fail0_i
+ abv_i dout15_i dout14_i dout13_i dout12_i dout11_i dout10_i dout9_i
+ dout8_i dout7_i dout6_i dout5_i dout4_i dout3_i dout2_i dout1_i
+ dout0_i
+ ] [
+ l_clk l_clk_ao l_rst_n l_sleep l_cal l_code0_4 l_code0_3 l_code0_2
+ l_code0_1 l_code0_0 l_cat1 l_cat0 l_guard1 l_guard0 l_en l_we
+ l_a3 l_a2 l_a1 l_a0 l_d15 l_d14 l_d13 l_d12
+ l_d11 l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4
+ l_d3 l_d2 l_d1 l_d0 l_fail3 l_fail2 l_fail1 l_fail0
+ l_abv l_dout15 l_dout14 l_dout13 l_dout12 l_dout11 l_dout10 l_dout9
+ l_dout8 l_dout7 l_dout6 l_dout5 l_dout4 l_dout3 l_dout2 l_dout1
+ l_dout0
+ ] gl_adc

acosim [
+ l_clk l_clk_ao l_rst_n l_sleep l_cal l_code0_4 l_code0_3 l_code0_2
+ l_code0_1 l_code0_0 l_cat1 l_cat0 l_guard1 l_guard0 l_en l_we
+ l_a3 l_a2 l_a1 l_a0 l_d15 l_d14 l_d13 l_d12
+ l_d11 l_d10 l_d9 l_d8 l_d7 l_d6 l_d5 l_d4
+ l_d3 l_d2 l_d1 l_d0 l_fail3 l_fail2 l_fail1 l_fail0
+ l_abv l_dout15 l_dout14 l_dout13 l_dout12 l_dout11 l_dout10 l_dout9
+ l_dout8 l_dout7 l_dout6 l_dout5 l_dout4 l_dout3 l_dout2 l_dout1
+ l_dout0
+ ] [
+ m_code4 m_code3 m_code2 m_code1 m_code0 m_sw_on m_bleed m_boost
+ m_cwr m_strobe m_cal_done m_cal_err m_alarm m_ready m_wl15 m_wl14
+ m_wl13 m_wl12 m_wl11 m_wl10 m_wl9 m_wl8 m_wl7 m_wl6
+ m_wl5 m_wl4 m_wl3 m_wl2 m_wl1 m_wl0 m_pre_n m_sae
+ m_wen m_wd15 m_wd14 m_wd13 m_wd12 m_wd11 m_wd10 m_wd9
+ m_wd8 m_wd7 m_wd6 m_wd5 m_wd4 m_wd3 m_wd2 m_wd1
+ m_wd0 m_q15 m_q14 m_q13 m_q12 m_q11 m_q10 m_q9
+ m_q8 m_q7 m_q6 m_q5 m_q4 m_q3 m_q2 m_q1
+ m_q0
+ ] gladrv_cosim


aob [
+ m_code4 m_code3 m_code2 m_code1 m_code0 m_sw_on m_bleed m_boost
+ m_cwr m_strobe m_cal_done m_cal_err m_alarm m_ready m_wl15 m_wl14
+ m_wl13 m_wl12 m_wl11 m_wl10 m_wl9 m_wl8 m_wl7 m_wl6
+ m_wl5 m_wl4 m_wl3 m_wl2 m_wl1 m_wl0 m_pre_n m_sae
+ m_wen m_wd15 m_wd14 m_wd13 m_wd12 m_wd11 m_wd10 m_wd9
+ m_wd8 m_wd7 m_wd6 m_wd5 m_wd4 m_wd3 m_wd2 m_wd1
+ m_wd0 m_q15 m_q14 m_q13 m_q12 m_q11 m_q10 m_q9
+ m_q8 m_q7 m_q6 m_q5 m_q4 m_q3 m_q2 m_q1
+ m_q0
+ ] [
+ code4_o code3_o code2_o code1_o code0_o sw_on_o bleed_o boost_o
+ cwr_o strobe_o cal_done_o cal_err_o alarm_o ready_o wl15_o wl14_o
+ wl13_o wl12_o wl11_o wl10_o wl9_o wl8_o wl7_o wl6_o
+ wl5_o wl4_o wl3_o wl2_o wl1_o wl0_o pre_n_o sae_o
+ wen_o wd15_o wd14_o wd13_o wd12_o wd11_o wd10_o wd9_o
+ wd8_o wd7_o wd6_o wd5_o wd4_o wd3_o wd2_o wd1_o
+ wd0_o q15_o q14_o q13_o q12_o q11_o q10_o q9_o
+ q8_o q7_o q6_o q5_o q4_o q3_o q2_o q1_o
+ q0_o
+ ] gl_dac
