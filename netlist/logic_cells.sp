* gladrv logic at transistor level: ctrl and memctl as the synthesised sky130_fd_sc_hd cells
* (build/synth/gladrv_logic.spice, made by `make synth`, which the bench includes), between the kit
* buffers of netlist/gladrv_core.sp. Used by the power bench, so the logic's power is simulated.
* Port order: the ports of rtl/gladrv_logic.sv as declared, each most significant bit first.

xlogic
+ clk clk_ao rst_n sleep cal code0_4 code0_3 code0_2
+ code0_1 code0_0 cat1 cat0 guard1 guard0 en we
+ a3 a2 a1 a0 d15 d14 d13 d12
+ d11 d10 d9 d8 d7 d6 d5 d4
+ d3 d2 d1 d0 fail3_i fail2_i fail1_i fail0_i
+ abv_i dout15_i dout14_i dout13_i dout12_i dout11_i dout10_i dout9_i
+ dout8_i dout7_i dout6_i dout5_i dout4_i dout3_i dout2_i dout1_i
+ dout0_i
+ code4_o code3_o code2_o code1_o code0_o sw_on_o bleed_o boost_o
+ cwr_o strobe_o cal_done_o cal_err_o alarm_o ready_o wl15_o wl14_o
+ wl13_o wl12_o wl11_o wl10_o wl9_o wl8_o wl7_o wl6_o
+ wl5_o wl4_o wl3_o wl2_o wl1_o wl0_o pre_n_o sae_o
+ wen_o wd15_o wd14_o wd13_o wd12_o wd11_o wd10_o wd9_o
+ wd8_o wd7_o wd6_o wd5_o wd4_o wd3_o wd2_o wd1_o
+ wd0_o q15_o q14_o q13_o q12_o q11_o q10_o q9_o
+ q8_o q7_o q6_o q5_o q4_o q3_o q2_o q1_o
+ q0_o
+ vdd vss gladrv_logic_cells
