array_reread: repeated reads of the 16x16 array with the memory controller's timing (schematic)
* What it measures: whether a read is right, and leaves its row as it found it, when rows are read
* again and again under mismatch, with the access timing of rtl/memctl.sv as the whole circuit gives
* it. memctl's outputs enter the analog through the kit cells of netlist/gladrv_core.sp (buf_2 on each
* word-line request, sae, wen and write data; buf_2 and the dlygate4sd3_1 delay cell on pre_n), and
* VDDR comes from the power switch (sw_n low, active mode) with the rail capacitor, as in the top level.
* CLK = 10 MHz, edges k at k x 100 ns. At a rising edge pre_n, the row's word-line request and, for a
* write, wen rise (write data change there); at the falling edge they fall and, for a read, sae rises;
* sae falls at the next rising edge, where memctl registers dout. Each logic output is a 0.2 ns edge
* (the co-simulation's dac_bridge) through 100 Ohm into its kit buffer.
*   edges 1..4   write rows 0..3: a checkerboard in rows 0 and 1, its inverse in rows 2 and 3
*   edges 5..20  read rows 0 1 2 3 0 0 0 0 1 2 3 0 1 2 3 0: every column's data alternates between
*                most consecutive reads, and row 0 is read seven times, four of them back to back
* Cells of rows 0..3 start (.ic) in the inverse of what is written, so each write must flip its cell;
* rows 4..15 start in a checkerboard and must keep it.
* Prints: rw_errors (dout wrong just before the edge that registers it, over the 16 reads of 16 bits),
* read_flips (cells of the row just read that no longer hold their bit at the end of the read, summed
* over the reads), final_errors (cells of rows 0..3 wrong at the end), write_errors (cells of rows 0..3
* not written by edge 5), disturb_errors (cells of rows 4..15 changed at the end), read_margin_mv (the
* least signed q - qb of a read row's cells from the word line's rise to 1 ns after the falling edge:
* how close a read came to flipping one; the rail's droop when the precharge returns comes later),
* wl_sae_ns (largest time from sae's 10% rise to the word line's 10% fall: how long the row is still
* open as the SA starts), sa_undecided (evaluations in which neither SA output fell through vdd/2
* before sae fell), sa_decide_ns (worst sae 50% rise to the first SA output's 50% fall), bl_hold_ns (least time from
* sae's 50% rise until the low bitline, restored by the precharge, rises through 20 % of vdd: how long
* the SA sees the full split), sa_slack_ns (least time from the SA's decision to that rise: negative
* where the precharge reached the SA's input before it had decided), split_mv (least bitline split,
* signed with the data, at sae's 10% rise), kick_mv (largest drop of the high bitline from sae's 10%
* rise to the low bitline's rise) and vddr_droop_mv (lowest VDDR in the read window below vdd).
* Run with --samples 2 at tt, ss, ff, sf, fs.

.include netlist/column.sp
.include netlist/array.sp

* KLU and a 1 ns step limit (the edges themselves are breakpoints)
.option klu

* ---- supplies: VDD through 0.5 Ohm with 2 nF (as retain's host); VDDR through the power switch ----
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vswn swn_s 0 0
rswn swn_s sw_n 1k
xsw vdd sw_n vddr power_switch
* the rail capacitor of the pass stage (cap_mim_m3_1 39 x 39 um, about 3 pF)
xcr vddr vss sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1 m=1

* ---- memctl's outputs: 0.2 ns edges through 100 Ohm into the kit buffers of gladrv_core ----
vpre pre_s 0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n 20)
rpre pre_s pre_n_o 100
vwen wen_s 0 pulse(0 {vdd} 100n 0.2n 0.2n 49.8n 100n 4)
rwen wen_s wen_o 100
vsae sae_s 0 pulse(0 {vdd} 550n 0.2n 0.2n 49.8n 100n 16)
rsae sae_s sae_o 100
* write data (memctl's d_q, taken at each write's rising edge): even columns 0 1 1 0 for rows 0..3
vdeven deven_s 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0)
rdeven deven_s deven_o 100
vdodd dodd_s 0 pwl(0 0 100n 0 100.2n {vdd} 200n {vdd} 200.2n 0 400n 0 400.2n {vdd})
rdodd dodd_s dodd_o 100
* word-line requests of rows 0..3 at their access edges; rows 4..15 held low
vwl0 wl0_s 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 900n 0 900.2n {vdd} 950n {vdd} 950.2n 0 1000n 0 1000.2n {vdd} 1050n {vdd} 1050.2n 0 1100n 0 1100.2n {vdd} 1150n {vdd} 1150.2n 0 1200n 0 1200.2n {vdd} 1250n {vdd} 1250.2n 0 1600n 0 1600.2n {vdd} 1650n {vdd} 1650.2n 0 2000n 0 2000.2n {vdd} 2050n {vdd} 2050.2n 0)
vwl1 wl1_s 0 pwl(0 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0 600n 0 600.2n {vdd} 650n {vdd} 650.2n 0 1300n 0 1300.2n {vdd} 1350n {vdd} 1350.2n 0 1700n 0 1700.2n {vdd} 1750n {vdd} 1750.2n 0)
vwl2 wl2_s 0 pwl(0 0 300n 0 300.2n {vdd} 350n {vdd} 350.2n 0 700n 0 700.2n {vdd} 750n {vdd} 750.2n 0 1400n 0 1400.2n {vdd} 1450n {vdd} 1450.2n 0 1800n 0 1800.2n {vdd} 1850n {vdd} 1850.2n 0)
vwl3 wl3_s 0 pwl(0 0 400n 0 400.2n {vdd} 450n {vdd} 450.2n 0 800n 0 800.2n {vdd} 850n {vdd} 850.2n 0 1500n 0 1500.2n {vdd} 1550n {vdd} 1550.2n 0 1900n 0 1900.2n {vdd} 1950n {vdd} 1950.2n 0)
rwl0 wl0_s wl0_o 100
rwl1 wl1_s wl1_o 100
rwl2 wl2_s wl2_o 100
rwl3 wl3_s wl3_o 100
vlo lo_s 0 0
rwl4 lo_s wl4_o 100
rwl5 lo_s wl5_o 100
rwl6 lo_s wl6_o 100
rwl7 lo_s wl7_o 100
rwl8 lo_s wl8_o 100
rwl9 lo_s wl9_o 100
rwl10 lo_s wl10_o 100
rwl11 lo_s wl11_o 100
rwl12 lo_s wl12_o 100
rwl13 lo_s wl13_o 100
rwl14 lo_s wl14_o 100
rwl15 lo_s wl15_o 100

* the kit buffers of gladrv_core between memctl and the array
xob_wl0 wl0_o vss vss vdd vdd wlin0 sky130_fd_sc_hd__buf_2
xob_wl1 wl1_o vss vss vdd vdd wlin1 sky130_fd_sc_hd__buf_2
xob_wl2 wl2_o vss vss vdd vdd wlin2 sky130_fd_sc_hd__buf_2
xob_wl3 wl3_o vss vss vdd vdd wlin3 sky130_fd_sc_hd__buf_2
xob_wl4 wl4_o vss vss vdd vdd wlin4 sky130_fd_sc_hd__buf_2
xob_wl5 wl5_o vss vss vdd vdd wlin5 sky130_fd_sc_hd__buf_2
xob_wl6 wl6_o vss vss vdd vdd wlin6 sky130_fd_sc_hd__buf_2
xob_wl7 wl7_o vss vss vdd vdd wlin7 sky130_fd_sc_hd__buf_2
xob_wl8 wl8_o vss vss vdd vdd wlin8 sky130_fd_sc_hd__buf_2
xob_wl9 wl9_o vss vss vdd vdd wlin9 sky130_fd_sc_hd__buf_2
xob_wl10 wl10_o vss vss vdd vdd wlin10 sky130_fd_sc_hd__buf_2
xob_wl11 wl11_o vss vss vdd vdd wlin11 sky130_fd_sc_hd__buf_2
xob_wl12 wl12_o vss vss vdd vdd wlin12 sky130_fd_sc_hd__buf_2
xob_wl13 wl13_o vss vss vdd vdd wlin13 sky130_fd_sc_hd__buf_2
xob_wl14 wl14_o vss vss vdd vdd wlin14 sky130_fd_sc_hd__buf_2
xob_wl15 wl15_o vss vss vdd vdd wlin15 sky130_fd_sc_hd__buf_2
xob_pre_n pre_n_o vss vss vdd vdd pre_n_d sky130_fd_sc_hd__buf_2
* the delay cell of gladrv_core on pre_n
xdly_pre_n pre_n_d vss vss vdd vdd pre_n sky130_fd_sc_hd__dlygate4sd3_1
xob_sae sae_o vss vss vdd vdd sae sky130_fd_sc_hd__buf_2
xob_wen wen_o vss vss vdd vdd wen sky130_fd_sc_hd__buf_2
xob_wd0 deven_o vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xob_wd1 dodd_o vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xob_wd2 deven_o vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xob_wd3 dodd_o vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xob_wd4 deven_o vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xob_wd5 dodd_o vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xob_wd6 deven_o vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xob_wd7 dodd_o vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xob_wd8 deven_o vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
xob_wd9 dodd_o vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
xob_wd10 deven_o vss vss vdd vdd d10 sky130_fd_sc_hd__buf_2
xob_wd11 dodd_o vss vss vdd vdd d11 sky130_fd_sc_hd__buf_2
xob_wd12 deven_o vss vss vdd vdd d12 sky130_fd_sc_hd__buf_2
xob_wd13 dodd_o vss vss vdd vdd d13 sky130_fd_sc_hd__buf_2
xob_wd14 deven_o vss vss vdd vdd d14 sky130_fd_sc_hd__buf_2
xob_wd15 dodd_o vss vss vdd vdd d15 sky130_fd_sc_hd__buf_2

* the array: wlin0..15 pre_n sae wen d0..15 dout0..15 vddr vdd vss
xa wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15
+ pre_n sae wen
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd vss array
* each dout enters the logic through a kit buf_1 (gladrv_core), its real next stage
xib_dout0 dout0 vss vss vdd vdd dout0_i sky130_fd_sc_hd__buf_1
xib_dout1 dout1 vss vss vdd vdd dout1_i sky130_fd_sc_hd__buf_1
xib_dout2 dout2 vss vss vdd vdd dout2_i sky130_fd_sc_hd__buf_1
xib_dout3 dout3 vss vss vdd vdd dout3_i sky130_fd_sc_hd__buf_1
xib_dout4 dout4 vss vss vdd vdd dout4_i sky130_fd_sc_hd__buf_1
xib_dout5 dout5 vss vss vdd vdd dout5_i sky130_fd_sc_hd__buf_1
xib_dout6 dout6 vss vss vdd vdd dout6_i sky130_fd_sc_hd__buf_1
xib_dout7 dout7 vss vss vdd vdd dout7_i sky130_fd_sc_hd__buf_1
xib_dout8 dout8 vss vss vdd vdd dout8_i sky130_fd_sc_hd__buf_1
xib_dout9 dout9 vss vss vdd vdd dout9_i sky130_fd_sc_hd__buf_1
xib_dout10 dout10 vss vss vdd vdd dout10_i sky130_fd_sc_hd__buf_1
xib_dout11 dout11 vss vss vdd vdd dout11_i sky130_fd_sc_hd__buf_1
xib_dout12 dout12 vss vss vdd vdd dout12_i sky130_fd_sc_hd__buf_1
xib_dout13 dout13 vss vss vdd vdd dout13_i sky130_fd_sc_hd__buf_1
xib_dout14 dout14 vss vss vdd vdd dout14_i sky130_fd_sc_hd__buf_1
xib_dout15 dout15 vss vss vdd vdd dout15_i sky130_fd_sc_hd__buf_1

* starting states: rows 0..3 the inverse of what is written, rows 4..15 a checkerboard
.ic v(xa.xc0.xb0.q)={vdd} v(xa.xc0.xb0.qb)=0 v(xa.xc1.xb0.q)=0 v(xa.xc1.xb0.qb)={vdd} v(xa.xc2.xb0.q)={vdd} v(xa.xc2.xb0.qb)=0 v(xa.xc3.xb0.q)=0 v(xa.xc3.xb0.qb)={vdd}
+ v(xa.xc4.xb0.q)={vdd} v(xa.xc4.xb0.qb)=0 v(xa.xc5.xb0.q)=0 v(xa.xc5.xb0.qb)={vdd} v(xa.xc6.xb0.q)={vdd} v(xa.xc6.xb0.qb)=0 v(xa.xc7.xb0.q)=0 v(xa.xc7.xb0.qb)={vdd}
+ v(xa.xc8.xb0.q)={vdd} v(xa.xc8.xb0.qb)=0 v(xa.xc9.xb0.q)=0 v(xa.xc9.xb0.qb)={vdd} v(xa.xc10.xb0.q)={vdd} v(xa.xc10.xb0.qb)=0 v(xa.xc11.xb0.q)=0 v(xa.xc11.xb0.qb)={vdd}
+ v(xa.xc12.xb0.q)={vdd} v(xa.xc12.xb0.qb)=0 v(xa.xc13.xb0.q)=0 v(xa.xc13.xb0.qb)={vdd} v(xa.xc14.xb0.q)={vdd} v(xa.xc14.xb0.qb)=0 v(xa.xc15.xb0.q)=0 v(xa.xc15.xb0.qb)={vdd}
.ic v(xa.xc0.xb1.q)=0 v(xa.xc0.xb1.qb)={vdd} v(xa.xc1.xb1.q)={vdd} v(xa.xc1.xb1.qb)=0 v(xa.xc2.xb1.q)=0 v(xa.xc2.xb1.qb)={vdd} v(xa.xc3.xb1.q)={vdd} v(xa.xc3.xb1.qb)=0
+ v(xa.xc4.xb1.q)=0 v(xa.xc4.xb1.qb)={vdd} v(xa.xc5.xb1.q)={vdd} v(xa.xc5.xb1.qb)=0 v(xa.xc6.xb1.q)=0 v(xa.xc6.xb1.qb)={vdd} v(xa.xc7.xb1.q)={vdd} v(xa.xc7.xb1.qb)=0
+ v(xa.xc8.xb1.q)=0 v(xa.xc8.xb1.qb)={vdd} v(xa.xc9.xb1.q)={vdd} v(xa.xc9.xb1.qb)=0 v(xa.xc10.xb1.q)=0 v(xa.xc10.xb1.qb)={vdd} v(xa.xc11.xb1.q)={vdd} v(xa.xc11.xb1.qb)=0
+ v(xa.xc12.xb1.q)=0 v(xa.xc12.xb1.qb)={vdd} v(xa.xc13.xb1.q)={vdd} v(xa.xc13.xb1.qb)=0 v(xa.xc14.xb1.q)=0 v(xa.xc14.xb1.qb)={vdd} v(xa.xc15.xb1.q)={vdd} v(xa.xc15.xb1.qb)=0
.ic v(xa.xc0.xb2.q)=0 v(xa.xc0.xb2.qb)={vdd} v(xa.xc1.xb2.q)={vdd} v(xa.xc1.xb2.qb)=0 v(xa.xc2.xb2.q)=0 v(xa.xc2.xb2.qb)={vdd} v(xa.xc3.xb2.q)={vdd} v(xa.xc3.xb2.qb)=0
+ v(xa.xc4.xb2.q)=0 v(xa.xc4.xb2.qb)={vdd} v(xa.xc5.xb2.q)={vdd} v(xa.xc5.xb2.qb)=0 v(xa.xc6.xb2.q)=0 v(xa.xc6.xb2.qb)={vdd} v(xa.xc7.xb2.q)={vdd} v(xa.xc7.xb2.qb)=0
+ v(xa.xc8.xb2.q)=0 v(xa.xc8.xb2.qb)={vdd} v(xa.xc9.xb2.q)={vdd} v(xa.xc9.xb2.qb)=0 v(xa.xc10.xb2.q)=0 v(xa.xc10.xb2.qb)={vdd} v(xa.xc11.xb2.q)={vdd} v(xa.xc11.xb2.qb)=0
+ v(xa.xc12.xb2.q)=0 v(xa.xc12.xb2.qb)={vdd} v(xa.xc13.xb2.q)={vdd} v(xa.xc13.xb2.qb)=0 v(xa.xc14.xb2.q)=0 v(xa.xc14.xb2.qb)={vdd} v(xa.xc15.xb2.q)={vdd} v(xa.xc15.xb2.qb)=0
.ic v(xa.xc0.xb3.q)={vdd} v(xa.xc0.xb3.qb)=0 v(xa.xc1.xb3.q)=0 v(xa.xc1.xb3.qb)={vdd} v(xa.xc2.xb3.q)={vdd} v(xa.xc2.xb3.qb)=0 v(xa.xc3.xb3.q)=0 v(xa.xc3.xb3.qb)={vdd}
+ v(xa.xc4.xb3.q)={vdd} v(xa.xc4.xb3.qb)=0 v(xa.xc5.xb3.q)=0 v(xa.xc5.xb3.qb)={vdd} v(xa.xc6.xb3.q)={vdd} v(xa.xc6.xb3.qb)=0 v(xa.xc7.xb3.q)=0 v(xa.xc7.xb3.qb)={vdd}
+ v(xa.xc8.xb3.q)={vdd} v(xa.xc8.xb3.qb)=0 v(xa.xc9.xb3.q)=0 v(xa.xc9.xb3.qb)={vdd} v(xa.xc10.xb3.q)={vdd} v(xa.xc10.xb3.qb)=0 v(xa.xc11.xb3.q)=0 v(xa.xc11.xb3.qb)={vdd}
+ v(xa.xc12.xb3.q)={vdd} v(xa.xc12.xb3.qb)=0 v(xa.xc13.xb3.q)=0 v(xa.xc13.xb3.qb)={vdd} v(xa.xc14.xb3.q)={vdd} v(xa.xc14.xb3.qb)=0 v(xa.xc15.xb3.q)=0 v(xa.xc15.xb3.qb)={vdd}
.ic v(xa.xc0.xb4.q)=0 v(xa.xc0.xb4.qb)={vdd} v(xa.xc1.xb4.q)={vdd} v(xa.xc1.xb4.qb)=0 v(xa.xc2.xb4.q)=0 v(xa.xc2.xb4.qb)={vdd} v(xa.xc3.xb4.q)={vdd} v(xa.xc3.xb4.qb)=0
+ v(xa.xc4.xb4.q)=0 v(xa.xc4.xb4.qb)={vdd} v(xa.xc5.xb4.q)={vdd} v(xa.xc5.xb4.qb)=0 v(xa.xc6.xb4.q)=0 v(xa.xc6.xb4.qb)={vdd} v(xa.xc7.xb4.q)={vdd} v(xa.xc7.xb4.qb)=0
+ v(xa.xc8.xb4.q)=0 v(xa.xc8.xb4.qb)={vdd} v(xa.xc9.xb4.q)={vdd} v(xa.xc9.xb4.qb)=0 v(xa.xc10.xb4.q)=0 v(xa.xc10.xb4.qb)={vdd} v(xa.xc11.xb4.q)={vdd} v(xa.xc11.xb4.qb)=0
+ v(xa.xc12.xb4.q)=0 v(xa.xc12.xb4.qb)={vdd} v(xa.xc13.xb4.q)={vdd} v(xa.xc13.xb4.qb)=0 v(xa.xc14.xb4.q)=0 v(xa.xc14.xb4.qb)={vdd} v(xa.xc15.xb4.q)={vdd} v(xa.xc15.xb4.qb)=0
.ic v(xa.xc0.xb5.q)={vdd} v(xa.xc0.xb5.qb)=0 v(xa.xc1.xb5.q)=0 v(xa.xc1.xb5.qb)={vdd} v(xa.xc2.xb5.q)={vdd} v(xa.xc2.xb5.qb)=0 v(xa.xc3.xb5.q)=0 v(xa.xc3.xb5.qb)={vdd}
+ v(xa.xc4.xb5.q)={vdd} v(xa.xc4.xb5.qb)=0 v(xa.xc5.xb5.q)=0 v(xa.xc5.xb5.qb)={vdd} v(xa.xc6.xb5.q)={vdd} v(xa.xc6.xb5.qb)=0 v(xa.xc7.xb5.q)=0 v(xa.xc7.xb5.qb)={vdd}
+ v(xa.xc8.xb5.q)={vdd} v(xa.xc8.xb5.qb)=0 v(xa.xc9.xb5.q)=0 v(xa.xc9.xb5.qb)={vdd} v(xa.xc10.xb5.q)={vdd} v(xa.xc10.xb5.qb)=0 v(xa.xc11.xb5.q)=0 v(xa.xc11.xb5.qb)={vdd}
+ v(xa.xc12.xb5.q)={vdd} v(xa.xc12.xb5.qb)=0 v(xa.xc13.xb5.q)=0 v(xa.xc13.xb5.qb)={vdd} v(xa.xc14.xb5.q)={vdd} v(xa.xc14.xb5.qb)=0 v(xa.xc15.xb5.q)=0 v(xa.xc15.xb5.qb)={vdd}
.ic v(xa.xc0.xb6.q)=0 v(xa.xc0.xb6.qb)={vdd} v(xa.xc1.xb6.q)={vdd} v(xa.xc1.xb6.qb)=0 v(xa.xc2.xb6.q)=0 v(xa.xc2.xb6.qb)={vdd} v(xa.xc3.xb6.q)={vdd} v(xa.xc3.xb6.qb)=0
+ v(xa.xc4.xb6.q)=0 v(xa.xc4.xb6.qb)={vdd} v(xa.xc5.xb6.q)={vdd} v(xa.xc5.xb6.qb)=0 v(xa.xc6.xb6.q)=0 v(xa.xc6.xb6.qb)={vdd} v(xa.xc7.xb6.q)={vdd} v(xa.xc7.xb6.qb)=0
+ v(xa.xc8.xb6.q)=0 v(xa.xc8.xb6.qb)={vdd} v(xa.xc9.xb6.q)={vdd} v(xa.xc9.xb6.qb)=0 v(xa.xc10.xb6.q)=0 v(xa.xc10.xb6.qb)={vdd} v(xa.xc11.xb6.q)={vdd} v(xa.xc11.xb6.qb)=0
+ v(xa.xc12.xb6.q)=0 v(xa.xc12.xb6.qb)={vdd} v(xa.xc13.xb6.q)={vdd} v(xa.xc13.xb6.qb)=0 v(xa.xc14.xb6.q)=0 v(xa.xc14.xb6.qb)={vdd} v(xa.xc15.xb6.q)={vdd} v(xa.xc15.xb6.qb)=0
.ic v(xa.xc0.xb7.q)={vdd} v(xa.xc0.xb7.qb)=0 v(xa.xc1.xb7.q)=0 v(xa.xc1.xb7.qb)={vdd} v(xa.xc2.xb7.q)={vdd} v(xa.xc2.xb7.qb)=0 v(xa.xc3.xb7.q)=0 v(xa.xc3.xb7.qb)={vdd}
+ v(xa.xc4.xb7.q)={vdd} v(xa.xc4.xb7.qb)=0 v(xa.xc5.xb7.q)=0 v(xa.xc5.xb7.qb)={vdd} v(xa.xc6.xb7.q)={vdd} v(xa.xc6.xb7.qb)=0 v(xa.xc7.xb7.q)=0 v(xa.xc7.xb7.qb)={vdd}
+ v(xa.xc8.xb7.q)={vdd} v(xa.xc8.xb7.qb)=0 v(xa.xc9.xb7.q)=0 v(xa.xc9.xb7.qb)={vdd} v(xa.xc10.xb7.q)={vdd} v(xa.xc10.xb7.qb)=0 v(xa.xc11.xb7.q)=0 v(xa.xc11.xb7.qb)={vdd}
+ v(xa.xc12.xb7.q)={vdd} v(xa.xc12.xb7.qb)=0 v(xa.xc13.xb7.q)=0 v(xa.xc13.xb7.qb)={vdd} v(xa.xc14.xb7.q)={vdd} v(xa.xc14.xb7.qb)=0 v(xa.xc15.xb7.q)=0 v(xa.xc15.xb7.qb)={vdd}
.ic v(xa.xc0.xb8.q)=0 v(xa.xc0.xb8.qb)={vdd} v(xa.xc1.xb8.q)={vdd} v(xa.xc1.xb8.qb)=0 v(xa.xc2.xb8.q)=0 v(xa.xc2.xb8.qb)={vdd} v(xa.xc3.xb8.q)={vdd} v(xa.xc3.xb8.qb)=0
+ v(xa.xc4.xb8.q)=0 v(xa.xc4.xb8.qb)={vdd} v(xa.xc5.xb8.q)={vdd} v(xa.xc5.xb8.qb)=0 v(xa.xc6.xb8.q)=0 v(xa.xc6.xb8.qb)={vdd} v(xa.xc7.xb8.q)={vdd} v(xa.xc7.xb8.qb)=0
+ v(xa.xc8.xb8.q)=0 v(xa.xc8.xb8.qb)={vdd} v(xa.xc9.xb8.q)={vdd} v(xa.xc9.xb8.qb)=0 v(xa.xc10.xb8.q)=0 v(xa.xc10.xb8.qb)={vdd} v(xa.xc11.xb8.q)={vdd} v(xa.xc11.xb8.qb)=0
+ v(xa.xc12.xb8.q)=0 v(xa.xc12.xb8.qb)={vdd} v(xa.xc13.xb8.q)={vdd} v(xa.xc13.xb8.qb)=0 v(xa.xc14.xb8.q)=0 v(xa.xc14.xb8.qb)={vdd} v(xa.xc15.xb8.q)={vdd} v(xa.xc15.xb8.qb)=0
.ic v(xa.xc0.xb9.q)={vdd} v(xa.xc0.xb9.qb)=0 v(xa.xc1.xb9.q)=0 v(xa.xc1.xb9.qb)={vdd} v(xa.xc2.xb9.q)={vdd} v(xa.xc2.xb9.qb)=0 v(xa.xc3.xb9.q)=0 v(xa.xc3.xb9.qb)={vdd}
+ v(xa.xc4.xb9.q)={vdd} v(xa.xc4.xb9.qb)=0 v(xa.xc5.xb9.q)=0 v(xa.xc5.xb9.qb)={vdd} v(xa.xc6.xb9.q)={vdd} v(xa.xc6.xb9.qb)=0 v(xa.xc7.xb9.q)=0 v(xa.xc7.xb9.qb)={vdd}
+ v(xa.xc8.xb9.q)={vdd} v(xa.xc8.xb9.qb)=0 v(xa.xc9.xb9.q)=0 v(xa.xc9.xb9.qb)={vdd} v(xa.xc10.xb9.q)={vdd} v(xa.xc10.xb9.qb)=0 v(xa.xc11.xb9.q)=0 v(xa.xc11.xb9.qb)={vdd}
+ v(xa.xc12.xb9.q)={vdd} v(xa.xc12.xb9.qb)=0 v(xa.xc13.xb9.q)=0 v(xa.xc13.xb9.qb)={vdd} v(xa.xc14.xb9.q)={vdd} v(xa.xc14.xb9.qb)=0 v(xa.xc15.xb9.q)=0 v(xa.xc15.xb9.qb)={vdd}
.ic v(xa.xc0.xb10.q)=0 v(xa.xc0.xb10.qb)={vdd} v(xa.xc1.xb10.q)={vdd} v(xa.xc1.xb10.qb)=0 v(xa.xc2.xb10.q)=0 v(xa.xc2.xb10.qb)={vdd} v(xa.xc3.xb10.q)={vdd} v(xa.xc3.xb10.qb)=0
+ v(xa.xc4.xb10.q)=0 v(xa.xc4.xb10.qb)={vdd} v(xa.xc5.xb10.q)={vdd} v(xa.xc5.xb10.qb)=0 v(xa.xc6.xb10.q)=0 v(xa.xc6.xb10.qb)={vdd} v(xa.xc7.xb10.q)={vdd} v(xa.xc7.xb10.qb)=0
+ v(xa.xc8.xb10.q)=0 v(xa.xc8.xb10.qb)={vdd} v(xa.xc9.xb10.q)={vdd} v(xa.xc9.xb10.qb)=0 v(xa.xc10.xb10.q)=0 v(xa.xc10.xb10.qb)={vdd} v(xa.xc11.xb10.q)={vdd} v(xa.xc11.xb10.qb)=0
+ v(xa.xc12.xb10.q)=0 v(xa.xc12.xb10.qb)={vdd} v(xa.xc13.xb10.q)={vdd} v(xa.xc13.xb10.qb)=0 v(xa.xc14.xb10.q)=0 v(xa.xc14.xb10.qb)={vdd} v(xa.xc15.xb10.q)={vdd} v(xa.xc15.xb10.qb)=0
.ic v(xa.xc0.xb11.q)={vdd} v(xa.xc0.xb11.qb)=0 v(xa.xc1.xb11.q)=0 v(xa.xc1.xb11.qb)={vdd} v(xa.xc2.xb11.q)={vdd} v(xa.xc2.xb11.qb)=0 v(xa.xc3.xb11.q)=0 v(xa.xc3.xb11.qb)={vdd}
+ v(xa.xc4.xb11.q)={vdd} v(xa.xc4.xb11.qb)=0 v(xa.xc5.xb11.q)=0 v(xa.xc5.xb11.qb)={vdd} v(xa.xc6.xb11.q)={vdd} v(xa.xc6.xb11.qb)=0 v(xa.xc7.xb11.q)=0 v(xa.xc7.xb11.qb)={vdd}
+ v(xa.xc8.xb11.q)={vdd} v(xa.xc8.xb11.qb)=0 v(xa.xc9.xb11.q)=0 v(xa.xc9.xb11.qb)={vdd} v(xa.xc10.xb11.q)={vdd} v(xa.xc10.xb11.qb)=0 v(xa.xc11.xb11.q)=0 v(xa.xc11.xb11.qb)={vdd}
+ v(xa.xc12.xb11.q)={vdd} v(xa.xc12.xb11.qb)=0 v(xa.xc13.xb11.q)=0 v(xa.xc13.xb11.qb)={vdd} v(xa.xc14.xb11.q)={vdd} v(xa.xc14.xb11.qb)=0 v(xa.xc15.xb11.q)=0 v(xa.xc15.xb11.qb)={vdd}
.ic v(xa.xc0.xb12.q)=0 v(xa.xc0.xb12.qb)={vdd} v(xa.xc1.xb12.q)={vdd} v(xa.xc1.xb12.qb)=0 v(xa.xc2.xb12.q)=0 v(xa.xc2.xb12.qb)={vdd} v(xa.xc3.xb12.q)={vdd} v(xa.xc3.xb12.qb)=0
+ v(xa.xc4.xb12.q)=0 v(xa.xc4.xb12.qb)={vdd} v(xa.xc5.xb12.q)={vdd} v(xa.xc5.xb12.qb)=0 v(xa.xc6.xb12.q)=0 v(xa.xc6.xb12.qb)={vdd} v(xa.xc7.xb12.q)={vdd} v(xa.xc7.xb12.qb)=0
+ v(xa.xc8.xb12.q)=0 v(xa.xc8.xb12.qb)={vdd} v(xa.xc9.xb12.q)={vdd} v(xa.xc9.xb12.qb)=0 v(xa.xc10.xb12.q)=0 v(xa.xc10.xb12.qb)={vdd} v(xa.xc11.xb12.q)={vdd} v(xa.xc11.xb12.qb)=0
+ v(xa.xc12.xb12.q)=0 v(xa.xc12.xb12.qb)={vdd} v(xa.xc13.xb12.q)={vdd} v(xa.xc13.xb12.qb)=0 v(xa.xc14.xb12.q)=0 v(xa.xc14.xb12.qb)={vdd} v(xa.xc15.xb12.q)={vdd} v(xa.xc15.xb12.qb)=0
.ic v(xa.xc0.xb13.q)={vdd} v(xa.xc0.xb13.qb)=0 v(xa.xc1.xb13.q)=0 v(xa.xc1.xb13.qb)={vdd} v(xa.xc2.xb13.q)={vdd} v(xa.xc2.xb13.qb)=0 v(xa.xc3.xb13.q)=0 v(xa.xc3.xb13.qb)={vdd}
+ v(xa.xc4.xb13.q)={vdd} v(xa.xc4.xb13.qb)=0 v(xa.xc5.xb13.q)=0 v(xa.xc5.xb13.qb)={vdd} v(xa.xc6.xb13.q)={vdd} v(xa.xc6.xb13.qb)=0 v(xa.xc7.xb13.q)=0 v(xa.xc7.xb13.qb)={vdd}
+ v(xa.xc8.xb13.q)={vdd} v(xa.xc8.xb13.qb)=0 v(xa.xc9.xb13.q)=0 v(xa.xc9.xb13.qb)={vdd} v(xa.xc10.xb13.q)={vdd} v(xa.xc10.xb13.qb)=0 v(xa.xc11.xb13.q)=0 v(xa.xc11.xb13.qb)={vdd}
+ v(xa.xc12.xb13.q)={vdd} v(xa.xc12.xb13.qb)=0 v(xa.xc13.xb13.q)=0 v(xa.xc13.xb13.qb)={vdd} v(xa.xc14.xb13.q)={vdd} v(xa.xc14.xb13.qb)=0 v(xa.xc15.xb13.q)=0 v(xa.xc15.xb13.qb)={vdd}
.ic v(xa.xc0.xb14.q)=0 v(xa.xc0.xb14.qb)={vdd} v(xa.xc1.xb14.q)={vdd} v(xa.xc1.xb14.qb)=0 v(xa.xc2.xb14.q)=0 v(xa.xc2.xb14.qb)={vdd} v(xa.xc3.xb14.q)={vdd} v(xa.xc3.xb14.qb)=0
+ v(xa.xc4.xb14.q)=0 v(xa.xc4.xb14.qb)={vdd} v(xa.xc5.xb14.q)={vdd} v(xa.xc5.xb14.qb)=0 v(xa.xc6.xb14.q)=0 v(xa.xc6.xb14.qb)={vdd} v(xa.xc7.xb14.q)={vdd} v(xa.xc7.xb14.qb)=0
+ v(xa.xc8.xb14.q)=0 v(xa.xc8.xb14.qb)={vdd} v(xa.xc9.xb14.q)={vdd} v(xa.xc9.xb14.qb)=0 v(xa.xc10.xb14.q)=0 v(xa.xc10.xb14.qb)={vdd} v(xa.xc11.xb14.q)={vdd} v(xa.xc11.xb14.qb)=0
+ v(xa.xc12.xb14.q)=0 v(xa.xc12.xb14.qb)={vdd} v(xa.xc13.xb14.q)={vdd} v(xa.xc13.xb14.qb)=0 v(xa.xc14.xb14.q)=0 v(xa.xc14.xb14.qb)={vdd} v(xa.xc15.xb14.q)={vdd} v(xa.xc15.xb14.qb)=0
.ic v(xa.xc0.xb15.q)={vdd} v(xa.xc0.xb15.qb)=0 v(xa.xc1.xb15.q)=0 v(xa.xc1.xb15.qb)={vdd} v(xa.xc2.xb15.q)={vdd} v(xa.xc2.xb15.qb)=0 v(xa.xc3.xb15.q)=0 v(xa.xc3.xb15.qb)={vdd}
+ v(xa.xc4.xb15.q)={vdd} v(xa.xc4.xb15.qb)=0 v(xa.xc5.xb15.q)=0 v(xa.xc5.xb15.qb)={vdd} v(xa.xc6.xb15.q)={vdd} v(xa.xc6.xb15.qb)=0 v(xa.xc7.xb15.q)=0 v(xa.xc7.xb15.qb)={vdd}
+ v(xa.xc8.xb15.q)={vdd} v(xa.xc8.xb15.qb)=0 v(xa.xc9.xb15.q)=0 v(xa.xc9.xb15.qb)={vdd} v(xa.xc10.xb15.q)={vdd} v(xa.xc10.xb15.qb)=0 v(xa.xc11.xb15.q)=0 v(xa.xc11.xb15.qb)={vdd}
+ v(xa.xc12.xb15.q)={vdd} v(xa.xc12.xb15.qb)=0 v(xa.xc13.xb15.q)=0 v(xa.xc13.xb15.qb)={vdd} v(xa.xc14.xb15.q)={vdd} v(xa.xc14.xb15.qb)=0 v(xa.xc15.xb15.q)=0 v(xa.xc15.xb15.qb)={vdd}

.control
set num_threads=1
save v(sae) v(pre_n) v(vddr) v(vdd) v(wlin0) v(wlin1) v(wlin2) v(wlin3) v(xa.wl0) v(xa.wl1) v(xa.wl2) v(xa.wl3)
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
save v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xa.xc0.bl) v(xa.xc0.blb) v(xa.xc1.bl) v(xa.xc1.blb) v(xa.xc2.bl) v(xa.xc2.blb) v(xa.xc3.bl) v(xa.xc3.blb)
save v(xa.xc4.bl) v(xa.xc4.blb) v(xa.xc5.bl) v(xa.xc5.blb) v(xa.xc6.bl) v(xa.xc6.blb) v(xa.xc7.bl) v(xa.xc7.blb)
save v(xa.xc8.bl) v(xa.xc8.blb) v(xa.xc9.bl) v(xa.xc9.blb) v(xa.xc10.bl) v(xa.xc10.blb) v(xa.xc11.bl) v(xa.xc11.blb)
save v(xa.xc12.bl) v(xa.xc12.blb) v(xa.xc13.bl) v(xa.xc13.blb) v(xa.xc14.bl) v(xa.xc14.blb) v(xa.xc15.bl) v(xa.xc15.blb)
save v(xa.xc0.xsa.out) v(xa.xc0.xsa.outb) v(xa.xc1.xsa.out) v(xa.xc1.xsa.outb) v(xa.xc2.xsa.out) v(xa.xc2.xsa.outb)
save v(xa.xc3.xsa.out) v(xa.xc3.xsa.outb) v(xa.xc4.xsa.out) v(xa.xc4.xsa.outb) v(xa.xc5.xsa.out) v(xa.xc5.xsa.outb)
save v(xa.xc6.xsa.out) v(xa.xc6.xsa.outb) v(xa.xc7.xsa.out) v(xa.xc7.xsa.outb) v(xa.xc8.xsa.out) v(xa.xc8.xsa.outb)
save v(xa.xc9.xsa.out) v(xa.xc9.xsa.outb) v(xa.xc10.xsa.out) v(xa.xc10.xsa.outb) v(xa.xc11.xsa.out) v(xa.xc11.xsa.outb)
save v(xa.xc12.xsa.out) v(xa.xc12.xsa.outb) v(xa.xc13.xsa.out) v(xa.xc13.xsa.outb) v(xa.xc14.xsa.out) v(xa.xc14.xsa.outb)
save v(xa.xc15.xsa.out) v(xa.xc15.xsa.outb)
save v(xa.xc0.xb0.q) v(xa.xc0.xb0.qb) v(xa.xc1.xb0.q) v(xa.xc1.xb0.qb) v(xa.xc2.xb0.q) v(xa.xc2.xb0.qb)
save v(xa.xc3.xb0.q) v(xa.xc3.xb0.qb) v(xa.xc4.xb0.q) v(xa.xc4.xb0.qb) v(xa.xc5.xb0.q) v(xa.xc5.xb0.qb)
save v(xa.xc6.xb0.q) v(xa.xc6.xb0.qb) v(xa.xc7.xb0.q) v(xa.xc7.xb0.qb) v(xa.xc8.xb0.q) v(xa.xc8.xb0.qb)
save v(xa.xc9.xb0.q) v(xa.xc9.xb0.qb) v(xa.xc10.xb0.q) v(xa.xc10.xb0.qb) v(xa.xc11.xb0.q) v(xa.xc11.xb0.qb)
save v(xa.xc12.xb0.q) v(xa.xc12.xb0.qb) v(xa.xc13.xb0.q) v(xa.xc13.xb0.qb) v(xa.xc14.xb0.q) v(xa.xc14.xb0.qb)
save v(xa.xc15.xb0.q) v(xa.xc15.xb0.qb) v(xa.xc0.xb1.q) v(xa.xc0.xb1.qb) v(xa.xc1.xb1.q) v(xa.xc1.xb1.qb)
save v(xa.xc2.xb1.q) v(xa.xc2.xb1.qb) v(xa.xc3.xb1.q) v(xa.xc3.xb1.qb) v(xa.xc4.xb1.q) v(xa.xc4.xb1.qb)
save v(xa.xc5.xb1.q) v(xa.xc5.xb1.qb) v(xa.xc6.xb1.q) v(xa.xc6.xb1.qb) v(xa.xc7.xb1.q) v(xa.xc7.xb1.qb)
save v(xa.xc8.xb1.q) v(xa.xc8.xb1.qb) v(xa.xc9.xb1.q) v(xa.xc9.xb1.qb) v(xa.xc10.xb1.q) v(xa.xc10.xb1.qb)
save v(xa.xc11.xb1.q) v(xa.xc11.xb1.qb) v(xa.xc12.xb1.q) v(xa.xc12.xb1.qb) v(xa.xc13.xb1.q) v(xa.xc13.xb1.qb)
save v(xa.xc14.xb1.q) v(xa.xc14.xb1.qb) v(xa.xc15.xb1.q) v(xa.xc15.xb1.qb) v(xa.xc0.xb2.q) v(xa.xc0.xb2.qb)
save v(xa.xc1.xb2.q) v(xa.xc1.xb2.qb) v(xa.xc2.xb2.q) v(xa.xc2.xb2.qb) v(xa.xc3.xb2.q) v(xa.xc3.xb2.qb)
save v(xa.xc4.xb2.q) v(xa.xc4.xb2.qb) v(xa.xc5.xb2.q) v(xa.xc5.xb2.qb) v(xa.xc6.xb2.q) v(xa.xc6.xb2.qb)
save v(xa.xc7.xb2.q) v(xa.xc7.xb2.qb) v(xa.xc8.xb2.q) v(xa.xc8.xb2.qb) v(xa.xc9.xb2.q) v(xa.xc9.xb2.qb)
save v(xa.xc10.xb2.q) v(xa.xc10.xb2.qb) v(xa.xc11.xb2.q) v(xa.xc11.xb2.qb) v(xa.xc12.xb2.q) v(xa.xc12.xb2.qb)
save v(xa.xc13.xb2.q) v(xa.xc13.xb2.qb) v(xa.xc14.xb2.q) v(xa.xc14.xb2.qb) v(xa.xc15.xb2.q) v(xa.xc15.xb2.qb)
save v(xa.xc0.xb3.q) v(xa.xc0.xb3.qb) v(xa.xc1.xb3.q) v(xa.xc1.xb3.qb) v(xa.xc2.xb3.q) v(xa.xc2.xb3.qb)
save v(xa.xc3.xb3.q) v(xa.xc3.xb3.qb) v(xa.xc4.xb3.q) v(xa.xc4.xb3.qb) v(xa.xc5.xb3.q) v(xa.xc5.xb3.qb)
save v(xa.xc6.xb3.q) v(xa.xc6.xb3.qb) v(xa.xc7.xb3.q) v(xa.xc7.xb3.qb) v(xa.xc8.xb3.q) v(xa.xc8.xb3.qb)
save v(xa.xc9.xb3.q) v(xa.xc9.xb3.qb) v(xa.xc10.xb3.q) v(xa.xc10.xb3.qb) v(xa.xc11.xb3.q) v(xa.xc11.xb3.qb)
save v(xa.xc12.xb3.q) v(xa.xc12.xb3.qb) v(xa.xc13.xb3.q) v(xa.xc13.xb3.qb) v(xa.xc14.xb3.q) v(xa.xc14.xb3.qb)
save v(xa.xc15.xb3.q) v(xa.xc15.xb3.qb) v(xa.xc0.xb4.q) v(xa.xc0.xb4.qb) v(xa.xc1.xb4.q) v(xa.xc1.xb4.qb)
save v(xa.xc2.xb4.q) v(xa.xc2.xb4.qb) v(xa.xc3.xb4.q) v(xa.xc3.xb4.qb) v(xa.xc4.xb4.q) v(xa.xc4.xb4.qb)
save v(xa.xc5.xb4.q) v(xa.xc5.xb4.qb) v(xa.xc6.xb4.q) v(xa.xc6.xb4.qb) v(xa.xc7.xb4.q) v(xa.xc7.xb4.qb)
save v(xa.xc8.xb4.q) v(xa.xc8.xb4.qb) v(xa.xc9.xb4.q) v(xa.xc9.xb4.qb) v(xa.xc10.xb4.q) v(xa.xc10.xb4.qb)
save v(xa.xc11.xb4.q) v(xa.xc11.xb4.qb) v(xa.xc12.xb4.q) v(xa.xc12.xb4.qb) v(xa.xc13.xb4.q) v(xa.xc13.xb4.qb)
save v(xa.xc14.xb4.q) v(xa.xc14.xb4.qb) v(xa.xc15.xb4.q) v(xa.xc15.xb4.qb) v(xa.xc0.xb5.q) v(xa.xc0.xb5.qb)
save v(xa.xc1.xb5.q) v(xa.xc1.xb5.qb) v(xa.xc2.xb5.q) v(xa.xc2.xb5.qb) v(xa.xc3.xb5.q) v(xa.xc3.xb5.qb)
save v(xa.xc4.xb5.q) v(xa.xc4.xb5.qb) v(xa.xc5.xb5.q) v(xa.xc5.xb5.qb) v(xa.xc6.xb5.q) v(xa.xc6.xb5.qb)
save v(xa.xc7.xb5.q) v(xa.xc7.xb5.qb) v(xa.xc8.xb5.q) v(xa.xc8.xb5.qb) v(xa.xc9.xb5.q) v(xa.xc9.xb5.qb)
save v(xa.xc10.xb5.q) v(xa.xc10.xb5.qb) v(xa.xc11.xb5.q) v(xa.xc11.xb5.qb) v(xa.xc12.xb5.q) v(xa.xc12.xb5.qb)
save v(xa.xc13.xb5.q) v(xa.xc13.xb5.qb) v(xa.xc14.xb5.q) v(xa.xc14.xb5.qb) v(xa.xc15.xb5.q) v(xa.xc15.xb5.qb)
save v(xa.xc0.xb6.q) v(xa.xc0.xb6.qb) v(xa.xc1.xb6.q) v(xa.xc1.xb6.qb) v(xa.xc2.xb6.q) v(xa.xc2.xb6.qb)
save v(xa.xc3.xb6.q) v(xa.xc3.xb6.qb) v(xa.xc4.xb6.q) v(xa.xc4.xb6.qb) v(xa.xc5.xb6.q) v(xa.xc5.xb6.qb)
save v(xa.xc6.xb6.q) v(xa.xc6.xb6.qb) v(xa.xc7.xb6.q) v(xa.xc7.xb6.qb) v(xa.xc8.xb6.q) v(xa.xc8.xb6.qb)
save v(xa.xc9.xb6.q) v(xa.xc9.xb6.qb) v(xa.xc10.xb6.q) v(xa.xc10.xb6.qb) v(xa.xc11.xb6.q) v(xa.xc11.xb6.qb)
save v(xa.xc12.xb6.q) v(xa.xc12.xb6.qb) v(xa.xc13.xb6.q) v(xa.xc13.xb6.qb) v(xa.xc14.xb6.q) v(xa.xc14.xb6.qb)
save v(xa.xc15.xb6.q) v(xa.xc15.xb6.qb) v(xa.xc0.xb7.q) v(xa.xc0.xb7.qb) v(xa.xc1.xb7.q) v(xa.xc1.xb7.qb)
save v(xa.xc2.xb7.q) v(xa.xc2.xb7.qb) v(xa.xc3.xb7.q) v(xa.xc3.xb7.qb) v(xa.xc4.xb7.q) v(xa.xc4.xb7.qb)
save v(xa.xc5.xb7.q) v(xa.xc5.xb7.qb) v(xa.xc6.xb7.q) v(xa.xc6.xb7.qb) v(xa.xc7.xb7.q) v(xa.xc7.xb7.qb)
save v(xa.xc8.xb7.q) v(xa.xc8.xb7.qb) v(xa.xc9.xb7.q) v(xa.xc9.xb7.qb) v(xa.xc10.xb7.q) v(xa.xc10.xb7.qb)
save v(xa.xc11.xb7.q) v(xa.xc11.xb7.qb) v(xa.xc12.xb7.q) v(xa.xc12.xb7.qb) v(xa.xc13.xb7.q) v(xa.xc13.xb7.qb)
save v(xa.xc14.xb7.q) v(xa.xc14.xb7.qb) v(xa.xc15.xb7.q) v(xa.xc15.xb7.qb) v(xa.xc0.xb8.q) v(xa.xc0.xb8.qb)
save v(xa.xc1.xb8.q) v(xa.xc1.xb8.qb) v(xa.xc2.xb8.q) v(xa.xc2.xb8.qb) v(xa.xc3.xb8.q) v(xa.xc3.xb8.qb)
save v(xa.xc4.xb8.q) v(xa.xc4.xb8.qb) v(xa.xc5.xb8.q) v(xa.xc5.xb8.qb) v(xa.xc6.xb8.q) v(xa.xc6.xb8.qb)
save v(xa.xc7.xb8.q) v(xa.xc7.xb8.qb) v(xa.xc8.xb8.q) v(xa.xc8.xb8.qb) v(xa.xc9.xb8.q) v(xa.xc9.xb8.qb)
save v(xa.xc10.xb8.q) v(xa.xc10.xb8.qb) v(xa.xc11.xb8.q) v(xa.xc11.xb8.qb) v(xa.xc12.xb8.q) v(xa.xc12.xb8.qb)
save v(xa.xc13.xb8.q) v(xa.xc13.xb8.qb) v(xa.xc14.xb8.q) v(xa.xc14.xb8.qb) v(xa.xc15.xb8.q) v(xa.xc15.xb8.qb)
save v(xa.xc0.xb9.q) v(xa.xc0.xb9.qb) v(xa.xc1.xb9.q) v(xa.xc1.xb9.qb) v(xa.xc2.xb9.q) v(xa.xc2.xb9.qb)
save v(xa.xc3.xb9.q) v(xa.xc3.xb9.qb) v(xa.xc4.xb9.q) v(xa.xc4.xb9.qb) v(xa.xc5.xb9.q) v(xa.xc5.xb9.qb)
save v(xa.xc6.xb9.q) v(xa.xc6.xb9.qb) v(xa.xc7.xb9.q) v(xa.xc7.xb9.qb) v(xa.xc8.xb9.q) v(xa.xc8.xb9.qb)
save v(xa.xc9.xb9.q) v(xa.xc9.xb9.qb) v(xa.xc10.xb9.q) v(xa.xc10.xb9.qb) v(xa.xc11.xb9.q) v(xa.xc11.xb9.qb)
save v(xa.xc12.xb9.q) v(xa.xc12.xb9.qb) v(xa.xc13.xb9.q) v(xa.xc13.xb9.qb) v(xa.xc14.xb9.q) v(xa.xc14.xb9.qb)
save v(xa.xc15.xb9.q) v(xa.xc15.xb9.qb) v(xa.xc0.xb10.q) v(xa.xc0.xb10.qb) v(xa.xc1.xb10.q) v(xa.xc1.xb10.qb)
save v(xa.xc2.xb10.q) v(xa.xc2.xb10.qb) v(xa.xc3.xb10.q) v(xa.xc3.xb10.qb) v(xa.xc4.xb10.q) v(xa.xc4.xb10.qb)
save v(xa.xc5.xb10.q) v(xa.xc5.xb10.qb) v(xa.xc6.xb10.q) v(xa.xc6.xb10.qb) v(xa.xc7.xb10.q) v(xa.xc7.xb10.qb)
save v(xa.xc8.xb10.q) v(xa.xc8.xb10.qb) v(xa.xc9.xb10.q) v(xa.xc9.xb10.qb) v(xa.xc10.xb10.q) v(xa.xc10.xb10.qb)
save v(xa.xc11.xb10.q) v(xa.xc11.xb10.qb) v(xa.xc12.xb10.q) v(xa.xc12.xb10.qb) v(xa.xc13.xb10.q) v(xa.xc13.xb10.qb)
save v(xa.xc14.xb10.q) v(xa.xc14.xb10.qb) v(xa.xc15.xb10.q) v(xa.xc15.xb10.qb) v(xa.xc0.xb11.q) v(xa.xc0.xb11.qb)
save v(xa.xc1.xb11.q) v(xa.xc1.xb11.qb) v(xa.xc2.xb11.q) v(xa.xc2.xb11.qb) v(xa.xc3.xb11.q) v(xa.xc3.xb11.qb)
save v(xa.xc4.xb11.q) v(xa.xc4.xb11.qb) v(xa.xc5.xb11.q) v(xa.xc5.xb11.qb) v(xa.xc6.xb11.q) v(xa.xc6.xb11.qb)
save v(xa.xc7.xb11.q) v(xa.xc7.xb11.qb) v(xa.xc8.xb11.q) v(xa.xc8.xb11.qb) v(xa.xc9.xb11.q) v(xa.xc9.xb11.qb)
save v(xa.xc10.xb11.q) v(xa.xc10.xb11.qb) v(xa.xc11.xb11.q) v(xa.xc11.xb11.qb) v(xa.xc12.xb11.q) v(xa.xc12.xb11.qb)
save v(xa.xc13.xb11.q) v(xa.xc13.xb11.qb) v(xa.xc14.xb11.q) v(xa.xc14.xb11.qb) v(xa.xc15.xb11.q) v(xa.xc15.xb11.qb)
save v(xa.xc0.xb12.q) v(xa.xc0.xb12.qb) v(xa.xc1.xb12.q) v(xa.xc1.xb12.qb) v(xa.xc2.xb12.q) v(xa.xc2.xb12.qb)
save v(xa.xc3.xb12.q) v(xa.xc3.xb12.qb) v(xa.xc4.xb12.q) v(xa.xc4.xb12.qb) v(xa.xc5.xb12.q) v(xa.xc5.xb12.qb)
save v(xa.xc6.xb12.q) v(xa.xc6.xb12.qb) v(xa.xc7.xb12.q) v(xa.xc7.xb12.qb) v(xa.xc8.xb12.q) v(xa.xc8.xb12.qb)
save v(xa.xc9.xb12.q) v(xa.xc9.xb12.qb) v(xa.xc10.xb12.q) v(xa.xc10.xb12.qb) v(xa.xc11.xb12.q) v(xa.xc11.xb12.qb)
save v(xa.xc12.xb12.q) v(xa.xc12.xb12.qb) v(xa.xc13.xb12.q) v(xa.xc13.xb12.qb) v(xa.xc14.xb12.q) v(xa.xc14.xb12.qb)
save v(xa.xc15.xb12.q) v(xa.xc15.xb12.qb) v(xa.xc0.xb13.q) v(xa.xc0.xb13.qb) v(xa.xc1.xb13.q) v(xa.xc1.xb13.qb)
save v(xa.xc2.xb13.q) v(xa.xc2.xb13.qb) v(xa.xc3.xb13.q) v(xa.xc3.xb13.qb) v(xa.xc4.xb13.q) v(xa.xc4.xb13.qb)
save v(xa.xc5.xb13.q) v(xa.xc5.xb13.qb) v(xa.xc6.xb13.q) v(xa.xc6.xb13.qb) v(xa.xc7.xb13.q) v(xa.xc7.xb13.qb)
save v(xa.xc8.xb13.q) v(xa.xc8.xb13.qb) v(xa.xc9.xb13.q) v(xa.xc9.xb13.qb) v(xa.xc10.xb13.q) v(xa.xc10.xb13.qb)
save v(xa.xc11.xb13.q) v(xa.xc11.xb13.qb) v(xa.xc12.xb13.q) v(xa.xc12.xb13.qb) v(xa.xc13.xb13.q) v(xa.xc13.xb13.qb)
save v(xa.xc14.xb13.q) v(xa.xc14.xb13.qb) v(xa.xc15.xb13.q) v(xa.xc15.xb13.qb) v(xa.xc0.xb14.q) v(xa.xc0.xb14.qb)
save v(xa.xc1.xb14.q) v(xa.xc1.xb14.qb) v(xa.xc2.xb14.q) v(xa.xc2.xb14.qb) v(xa.xc3.xb14.q) v(xa.xc3.xb14.qb)
save v(xa.xc4.xb14.q) v(xa.xc4.xb14.qb) v(xa.xc5.xb14.q) v(xa.xc5.xb14.qb) v(xa.xc6.xb14.q) v(xa.xc6.xb14.qb)
save v(xa.xc7.xb14.q) v(xa.xc7.xb14.qb) v(xa.xc8.xb14.q) v(xa.xc8.xb14.qb) v(xa.xc9.xb14.q) v(xa.xc9.xb14.qb)
save v(xa.xc10.xb14.q) v(xa.xc10.xb14.qb) v(xa.xc11.xb14.q) v(xa.xc11.xb14.qb) v(xa.xc12.xb14.q) v(xa.xc12.xb14.qb)
save v(xa.xc13.xb14.q) v(xa.xc13.xb14.qb) v(xa.xc14.xb14.q) v(xa.xc14.xb14.qb) v(xa.xc15.xb14.q) v(xa.xc15.xb14.qb)
save v(xa.xc0.xb15.q) v(xa.xc0.xb15.qb) v(xa.xc1.xb15.q) v(xa.xc1.xb15.qb) v(xa.xc2.xb15.q) v(xa.xc2.xb15.qb)
save v(xa.xc3.xb15.q) v(xa.xc3.xb15.qb) v(xa.xc4.xb15.q) v(xa.xc4.xb15.qb) v(xa.xc5.xb15.q) v(xa.xc5.xb15.qb)
save v(xa.xc6.xb15.q) v(xa.xc6.xb15.qb) v(xa.xc7.xb15.q) v(xa.xc7.xb15.qb) v(xa.xc8.xb15.q) v(xa.xc8.xb15.qb)
save v(xa.xc9.xb15.q) v(xa.xc9.xb15.qb) v(xa.xc10.xb15.q) v(xa.xc10.xb15.qb) v(xa.xc11.xb15.q) v(xa.xc11.xb15.qb)
save v(xa.xc12.xb15.q) v(xa.xc12.xb15.qb) v(xa.xc13.xb15.q) v(xa.xc13.xb15.qb) v(xa.xc14.xb15.q) v(xa.xc14.xb15.qb)
save v(xa.xc15.xb15.q) v(xa.xc15.xb15.qb)
tran 0.05n 2110n 0 1n

let vh = 0.5 * mean(v(vdd))
let v10 = 0.1 * mean(v(vdd))
let meas_fail = 0
let rw_errors = 0
let read_flips = 0
let final_errors = 0
let write_errors = 0
let disturb_errors = 0
let sa_undecided = 0
let margin_min = 10
let decide_max = 0
let hold_min = 1
let overlap_max = -1
let slack_min = 1
let v20 = 0.2 * mean(v(vdd))
let split_min = 10
let kick = 0
* the read list: edge k (5..20) reads row rows[k - 5]
compose rows values 0 1 2 3 0 0 0 0 1 2 3 0 1 2 3 0

* ---- writes: rows 0..3 hold their bit by edge 5 (499 ns) ----
* bit (r, c) = (r + c) mod 2 in rows 0, 1 and 4..15, its inverse in rows 2, 3
foreach r 0 1 2 3
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = ($r + $c) - 2 * floor(($r + $c) / 2)
    if $r gt 1
      let bit = 1 - bit
    end
    let qd = -10
    let qdv = v(xa.xc{$c}.xb{$r}.q) - v(xa.xc{$c}.xb{$r}.qb)
    meas tran qd find qdv at=499n
    if qd lt -5
      let meas_fail = meas_fail + 1
    end
    if (qd gt 0) ne (bit gt 0.5)
      let write_errors = write_errors + 1
    end
  end
end

* ---- reads: row r at edge k (t0 = k x 100 ns); sae at t0 + 50 ns, registered at t0 + 100 ns ----
foreach r 0 1 2 3
  let k = 5
  while k le 20
    if rows[k - 5] eq $r
      let t0 = k * 100e-9
      let tf = t0 + 50e-9
      let tn = t0 + 100e-9
      let tchk = t0 + 99e-9
      let tmg = tf + 1e-9
      let tsae = -1
      let tsae10 = -1
      meas tran tsae when v(sae)=$&vh rise=1 from=$&tf to=$&tn
      meas tran tsae10 when v(sae)=$&v10 rise=1 from=$&tf to=$&tn
      let twlo = -1
      meas tran twlo when v(xa.wl$r)=$&v10 fall=1 from=$&tf to=$&tn
      if (tsae lt 0) or (tsae10 lt 0) or (twlo lt 0)
        let meas_fail = meas_fail + 1
      end
      if twlo - tsae10 gt overlap_max
        let overlap_max = twlo - tsae10
      end
      foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let bit = ($r + $c) - 2 * floor(($r + $c) / 2)
        if $r gt 1
          let bit = 1 - bit
        end
        let sgn = 2 * bit - 1
        * the cell during and after the read: signed q - qb, positive while it holds its bit
        let hold = sgn * (v(xa.xc{$c}.xb{$r}.q) - v(xa.xc{$c}.xb{$r}.qb))
        let hmin = 10
        let hend = -10
        meas tran hmin min hold from=$&t0 to=$&tmg
        meas tran hend find hold at=$&tchk
        if hmin lt margin_min
          let margin_min = hmin
        end
        if hend lt 0
          let read_flips = read_flips + 1
        end
        * dout just before the edge that registers it
        let dq = -1
        meas tran dq find v(dout$c) at=$&tchk
        if (dq gt $&vh) ne (bit gt 0.5)
          let rw_errors = rw_errors + 1
          echo "wrong read: edge $&k row $r column $c"
        end
        * the bitline split as sae starts to rise, signed with the data
        let vbl = 0
        let vblb = 0
        meas tran vbl find v(xa.xc{$c}.bl) at=$&tsae10
        meas tran vblb find v(xa.xc{$c}.blb) at=$&tsae10
        if sgn * (vbl - vblb) lt split_min
          let split_min = sgn * (vbl - vblb)
        end
        * the low bitline's return: the precharge reaching the SA's input
        let tlo = -1
        if bit gt 0.5
          meas tran tlo when v(xa.xc{$c}.blb)=$&v20 rise=1 from=$&tf to=$&tn
        else
          meas tran tlo when v(xa.xc{$c}.bl)=$&v20 rise=1 from=$&tf to=$&tn
        end
        if tlo lt 0
          let meas_fail = meas_fail + 1
        end
        if tlo - tsae lt hold_min
          let hold_min = tlo - tsae
        end
        * kickback: the high bitline's drop until then
        let vhi = vbl * (sgn gt 0) + vblb * (sgn lt 0)
        let vmin = 10
        if bit gt 0.5
          meas tran vmin min v(xa.xc{$c}.bl) from=$&tsae10 to=$&tlo
        else
          meas tran vmin min v(xa.xc{$c}.blb) from=$&tsae10 to=$&tlo
        end
        if vhi - vmin gt kick
          let kick = vhi - vmin
        end
        * the SA's decision: the lower of out and outb falling through vdd/2
        let lo = 0.5 * (v(xa.xc{$c}.xsa.out) + v(xa.xc{$c}.xsa.outb) - abs(v(xa.xc{$c}.xsa.out) - v(xa.xc{$c}.xsa.outb)))
        let lomin = 10
        meas tran lomin min lo from=$&tsae10 to=$&tn
        if lomin gt vh
          let sa_undecided = sa_undecided + 1
        else
          let tdec = -1
          meas tran tdec when lo=$&vh fall=1 from=$&tsae10 to=$&tn
          if tdec lt 0
            let meas_fail = meas_fail + 1
          else
            if tdec - tsae gt decide_max
              let decide_max = tdec - tsae
            end
            if tlo - tdec lt slack_min
              let slack_min = tlo - tdec
            end
          end
        end
      end
    end
    let k = k + 1
  end
end

* ---- at the end: rows 0..3 hold what was written, rows 4..15 their start ----
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = ($r + $c) - 2 * floor(($r + $c) / 2)
    if ($r eq 2) or ($r eq 3)
      let bit = 1 - bit
    end
    let qd = -10
    let qdv = v(xa.xc{$c}.xb{$r}.q) - v(xa.xc{$c}.xb{$r}.qb)
    meas tran qd find qdv at=2105n
    if qd lt -5
      let meas_fail = meas_fail + 1
    end
    if (qd gt 0) ne (bit gt 0.5)
      if $r lt 4
        let final_errors = final_errors + 1
      else
        let disturb_errors = disturb_errors + 1
      end
    end
  end
end

let vddr_min = 10
meas tran vddr_min min v(vddr) from=500n to=2100n
let vddr_droop_mv = 1000 * (mean(v(vdd)) - vddr_min)
let read_margin_mv = 1000 * margin_min
let wl_sae_ns = 1e9 * overlap_max
let sa_decide_ns = 1e9 * decide_max
let bl_hold_ns = 1e9 * hold_min
let sa_slack_ns = 1e9 * slack_min
let split_mv = 1000 * split_min
let kick_mv = 1000 * kick
print rw_errors read_flips final_errors write_errors disturb_errors read_margin_mv wl_sae_ns sa_undecided
print sa_decide_ns bl_hold_ns sa_slack_ns split_mv kick_mv vddr_droop_mv meas_fail
if meas_fail gt 0
  echo "error: a timing or state measure found no event"
  quit 1
end
quit 0
.endc
.end
