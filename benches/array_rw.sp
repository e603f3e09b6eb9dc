array_rw: write and read back the 16x16 array with its periphery (schematic)
* What it measures: a checkerboard is written into rows 0 and 1 and its inverse into rows 2 and 3,
* then the four rows are read back, each once, at CLK = 10 MHz with an idealised timing: at a rising
* edge pre_n goes high, the row's wlin goes high and, for a write, wen goes high with d valid (d
* changes at the falling edge before); at the falling edge sae rises for a read; at the next rising
* edge sae, wlin and wen fall and pre_n goes low. Every access is followed by one precharge cycle
* (pre_n low). This is not rtl/memctl.sv's timing, which closes the word line and returns the
* precharge at the falling edge that fires sae, through the top level's kit buffers and delay cell:
* benches/array_reread.sp runs that, with rows read again and again (design notes, Array).
* dout is sampled 5 ns after the edge that ends a read and again 90 ns later (held by the SA's output
* latch).
* Cells of rows 0..3 start (.ic) in the inverse of what is written, so each write must flip its
* cell; rows 4..15 start in a checkerboard and must keep it (no disturb).
* Sources: logic inputs are PWL with 1 ns edges through 1 kOhm; VDDR = VDD through 10 Ohm.
* Prints: rw_errors (read-back errors of the 64 bits), write_errors (cells of rows 0..3 not flipped
* by the end of their write), disturb_errors (cells of rows 4..15 changed), split_mv (smallest
* bitline split, signed with the stored data, as sae starts to rise), read_delay_ns (worst sae 50% to
* dout 50% over the reads that change dout), write_delay_ns (worst wlin 50% rise to q = qb),
* split100_ns (worst wlin 50% rise to a 100 mV bitline split), kick_mv (largest drop of the high
* bitline while the SA evaluates: its kickback) and the CPU time of the run.

.include netlist/column.sp
.include netlist/array.sp

* KLU solves this 2000-transistor matrix about twice as fast as the default sparse solver (same
* results); the 5 ns step limit lets the quiet parts of each cycle go fast (delays within ~0.2 ns).
.option klu

* supplies: VDD ideal, VDDR = VDD through 10 Ohm (active mode)
vvdd vdd 0 {vdd}
vvss vss 0 0
vvddr vddr_src 0 {vdd}
rvddr vddr_src vddr 10

* control inputs, each a PWL source with 1 ns edges through 1 kOhm
vpre pre_n_s 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 800n {vdd} 801n 0 900n 0 901n {vdd} 1000n {vdd} 1001n 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0)
rpre pre_n_s pre_n 1k
vsae sae_s 0 pwl(0 0 950n 0 951n {vdd} 1000n {vdd} 1001n 0 1150n 0 1151n {vdd} 1200n {vdd} 1201n 0 1350n 0 1351n {vdd} 1400n {vdd} 1401n 0 1550n 0 1551n {vdd} 1600n {vdd} 1601n 0)
rsae sae_s sae 1k
vwen wen_s 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
rwen wen_s wen 1k
vwl0 wlin0_s 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 900n 0 901n {vdd} 1000n {vdd} 1001n 0)
rwl0 wlin0_s wlin0 1k
vwl1 wlin1_s 0 pwl(0 0 300n 0 301n {vdd} 400n {vdd} 401n 0 1100n 0 1101n {vdd} 1200n {vdd} 1201n 0)
rwl1 wlin1_s wlin1 1k
vwl2 wlin2_s 0 pwl(0 0 500n 0 501n {vdd} 600n {vdd} 601n 0 1300n 0 1301n {vdd} 1400n {vdd} 1401n 0)
rwl2 wlin2_s wlin2 1k
vwl3 wlin3_s 0 pwl(0 0 700n 0 701n {vdd} 800n {vdd} 801n 0 1500n 0 1501n {vdd} 1600n {vdd} 1601n 0)
rwl3 wlin3_s wlin3 1k
rwl4 wlin4 vss 1k
rwl5 wlin5 vss 1k
rwl6 wlin6 vss 1k
rwl7 wlin7 vss 1k
rwl8 wlin8 vss 1k
rwl9 wlin9 vss 1k
rwl10 wlin10 vss 1k
rwl11 wlin11 vss 1k
rwl12 wlin12 vss 1k
rwl13 wlin13 vss 1k
rwl14 wlin14 vss 1k
rwl15 wlin15 vss 1k
* data: d<c> changes at the falling edge before each write and holds through it
vd0 d0_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd0 d0_s d0 1k
vd1 d1_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd1 d1_s d1 1k
vd2 d2_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd2 d2_s d2 1k
vd3 d3_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd3 d3_s d3 1k
vd4 d4_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd4 d4_s d4 1k
vd5 d5_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd5 d5_s d5 1k
vd6 d6_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd6 d6_s d6 1k
vd7 d7_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd7 d7_s d7 1k
vd8 d8_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd8 d8_s d8 1k
vd9 d9_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd9 d9_s d9 1k
vd10 d10_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd10 d10_s d10 1k
vd11 d11_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd11 d11_s d11 1k
vd12 d12_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd12 d12_s d12 1k
vd13 d13_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd13 d13_s d13 1k
vd14 d14_s 0 pwl(0 0 250n 0 251n {vdd} 650n {vdd} 651n 0)
rd14 d14_s d14 1k
vd15 d15_s 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0 650n 0 651n {vdd})
rd15 d15_s d15 1k

* the array: wlin0..15 pre_n sae wen d0..15 dout0..15 vddr vdd vss
xa wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15
+ pre_n sae wen
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd vss array
* each dout drives a logic input (about 2 fF) in the real macro
cdout0 dout0 vss 2f
cdout1 dout1 vss 2f
cdout2 dout2 vss 2f
cdout3 dout3 vss 2f
cdout4 dout4 vss 2f
cdout5 dout5 vss 2f
cdout6 dout6 vss 2f
cdout7 dout7 vss 2f
cdout8 dout8 vss 2f
cdout9 dout9 vss 2f
cdout10 dout10 vss 2f
cdout11 dout11 vss 2f
cdout12 dout12 vss 2f
cdout13 dout13 vss 2f
cdout14 dout14 vss 2f
cdout15 dout15 vss 2f

* starting states: rows 0..3 the inverse of what is written, rows 4..15 a checkerboard
.ic v(xa.xc0.xb0.q)={vdd} v(xa.xc0.xb0.qb)=0 v(xa.xc1.xb0.q)=0 v(xa.xc1.xb0.qb)={vdd}
+ v(xa.xc2.xb0.q)={vdd} v(xa.xc2.xb0.qb)=0 v(xa.xc3.xb0.q)=0 v(xa.xc3.xb0.qb)={vdd}
+ v(xa.xc4.xb0.q)={vdd} v(xa.xc4.xb0.qb)=0 v(xa.xc5.xb0.q)=0 v(xa.xc5.xb0.qb)={vdd}
+ v(xa.xc6.xb0.q)={vdd} v(xa.xc6.xb0.qb)=0 v(xa.xc7.xb0.q)=0 v(xa.xc7.xb0.qb)={vdd}
+ v(xa.xc8.xb0.q)={vdd} v(xa.xc8.xb0.qb)=0 v(xa.xc9.xb0.q)=0 v(xa.xc9.xb0.qb)={vdd}
+ v(xa.xc10.xb0.q)={vdd} v(xa.xc10.xb0.qb)=0 v(xa.xc11.xb0.q)=0 v(xa.xc11.xb0.qb)={vdd}
+ v(xa.xc12.xb0.q)={vdd} v(xa.xc12.xb0.qb)=0 v(xa.xc13.xb0.q)=0 v(xa.xc13.xb0.qb)={vdd}
+ v(xa.xc14.xb0.q)={vdd} v(xa.xc14.xb0.qb)=0 v(xa.xc15.xb0.q)=0 v(xa.xc15.xb0.qb)={vdd}
.ic v(xa.xc0.xb1.q)=0 v(xa.xc0.xb1.qb)={vdd} v(xa.xc1.xb1.q)={vdd} v(xa.xc1.xb1.qb)=0
+ v(xa.xc2.xb1.q)=0 v(xa.xc2.xb1.qb)={vdd} v(xa.xc3.xb1.q)={vdd} v(xa.xc3.xb1.qb)=0
+ v(xa.xc4.xb1.q)=0 v(xa.xc4.xb1.qb)={vdd} v(xa.xc5.xb1.q)={vdd} v(xa.xc5.xb1.qb)=0
+ v(xa.xc6.xb1.q)=0 v(xa.xc6.xb1.qb)={vdd} v(xa.xc7.xb1.q)={vdd} v(xa.xc7.xb1.qb)=0
+ v(xa.xc8.xb1.q)=0 v(xa.xc8.xb1.qb)={vdd} v(xa.xc9.xb1.q)={vdd} v(xa.xc9.xb1.qb)=0
+ v(xa.xc10.xb1.q)=0 v(xa.xc10.xb1.qb)={vdd} v(xa.xc11.xb1.q)={vdd} v(xa.xc11.xb1.qb)=0
+ v(xa.xc12.xb1.q)=0 v(xa.xc12.xb1.qb)={vdd} v(xa.xc13.xb1.q)={vdd} v(xa.xc13.xb1.qb)=0
+ v(xa.xc14.xb1.q)=0 v(xa.xc14.xb1.qb)={vdd} v(xa.xc15.xb1.q)={vdd} v(xa.xc15.xb1.qb)=0
.ic v(xa.xc0.xb2.q)=0 v(xa.xc0.xb2.qb)={vdd} v(xa.xc1.xb2.q)={vdd} v(xa.xc1.xb2.qb)=0
+ v(xa.xc2.xb2.q)=0 v(xa.xc2.xb2.qb)={vdd} v(xa.xc3.xb2.q)={vdd} v(xa.xc3.xb2.qb)=0
+ v(xa.xc4.xb2.q)=0 v(xa.xc4.xb2.qb)={vdd} v(xa.xc5.xb2.q)={vdd} v(xa.xc5.xb2.qb)=0
+ v(xa.xc6.xb2.q)=0 v(xa.xc6.xb2.qb)={vdd} v(xa.xc7.xb2.q)={vdd} v(xa.xc7.xb2.qb)=0
+ v(xa.xc8.xb2.q)=0 v(xa.xc8.xb2.qb)={vdd} v(xa.xc9.xb2.q)={vdd} v(xa.xc9.xb2.qb)=0
+ v(xa.xc10.xb2.q)=0 v(xa.xc10.xb2.qb)={vdd} v(xa.xc11.xb2.q)={vdd} v(xa.xc11.xb2.qb)=0
+ v(xa.xc12.xb2.q)=0 v(xa.xc12.xb2.qb)={vdd} v(xa.xc13.xb2.q)={vdd} v(xa.xc13.xb2.qb)=0
+ v(xa.xc14.xb2.q)=0 v(xa.xc14.xb2.qb)={vdd} v(xa.xc15.xb2.q)={vdd} v(xa.xc15.xb2.qb)=0
.ic v(xa.xc0.xb3.q)={vdd} v(xa.xc0.xb3.qb)=0 v(xa.xc1.xb3.q)=0 v(xa.xc1.xb3.qb)={vdd}
+ v(xa.xc2.xb3.q)={vdd} v(xa.xc2.xb3.qb)=0 v(xa.xc3.xb3.q)=0 v(xa.xc3.xb3.qb)={vdd}
+ v(xa.xc4.xb3.q)={vdd} v(xa.xc4.xb3.qb)=0 v(xa.xc5.xb3.q)=0 v(xa.xc5.xb3.qb)={vdd}
+ v(xa.xc6.xb3.q)={vdd} v(xa.xc6.xb3.qb)=0 v(xa.xc7.xb3.q)=0 v(xa.xc7.xb3.qb)={vdd}
+ v(xa.xc8.xb3.q)={vdd} v(xa.xc8.xb3.qb)=0 v(xa.xc9.xb3.q)=0 v(xa.xc9.xb3.qb)={vdd}
+ v(xa.xc10.xb3.q)={vdd} v(xa.xc10.xb3.qb)=0 v(xa.xc11.xb3.q)=0 v(xa.xc11.xb3.qb)={vdd}
+ v(xa.xc12.xb3.q)={vdd} v(xa.xc12.xb3.qb)=0 v(xa.xc13.xb3.q)=0 v(xa.xc13.xb3.qb)={vdd}
+ v(xa.xc14.xb3.q)={vdd} v(xa.xc14.xb3.qb)=0 v(xa.xc15.xb3.q)=0 v(xa.xc15.xb3.qb)={vdd}
.ic v(xa.xc0.xb4.q)=0 v(xa.xc0.xb4.qb)={vdd} v(xa.xc1.xb4.q)={vdd} v(xa.xc1.xb4.qb)=0
+ v(xa.xc2.xb4.q)=0 v(xa.xc2.xb4.qb)={vdd} v(xa.xc3.xb4.q)={vdd} v(xa.xc3.xb4.qb)=0
+ v(xa.xc4.xb4.q)=0 v(xa.xc4.xb4.qb)={vdd} v(xa.xc5.xb4.q)={vdd} v(xa.xc5.xb4.qb)=0
+ v(xa.xc6.xb4.q)=0 v(xa.xc6.xb4.qb)={vdd} v(xa.xc7.xb4.q)={vdd} v(xa.xc7.xb4.qb)=0
+ v(xa.xc8.xb4.q)=0 v(xa.xc8.xb4.qb)={vdd} v(xa.xc9.xb4.q)={vdd} v(xa.xc9.xb4.qb)=0
+ v(xa.xc10.xb4.q)=0 v(xa.xc10.xb4.qb)={vdd} v(xa.xc11.xb4.q)={vdd} v(xa.xc11.xb4.qb)=0
+ v(xa.xc12.xb4.q)=0 v(xa.xc12.xb4.qb)={vdd} v(xa.xc13.xb4.q)={vdd} v(xa.xc13.xb4.qb)=0
+ v(xa.xc14.xb4.q)=0 v(xa.xc14.xb4.qb)={vdd} v(xa.xc15.xb4.q)={vdd} v(xa.xc15.xb4.qb)=0
.ic v(xa.xc0.xb5.q)={vdd} v(xa.xc0.xb5.qb)=0 v(xa.xc1.xb5.q)=0 v(xa.xc1.xb5.qb)={vdd}
+ v(xa.xc2.xb5.q)={vdd} v(xa.xc2.xb5.qb)=0 v(xa.xc3.xb5.q)=0 v(xa.xc3.xb5.qb)={vdd}
+ v(xa.xc4.xb5.q)={vdd} v(xa.xc4.xb5.qb)=0 v(xa.xc5.xb5.q)=0 v(xa.xc5.xb5.qb)={vdd}
+ v(xa.xc6.xb5.q)={vdd} v(xa.xc6.xb5.qb)=0 v(xa.xc7.xb5.q)=0 v(xa.xc7.xb5.qb)={vdd}
+ v(xa.xc8.xb5.q)={vdd} v(xa.xc8.xb5.qb)=0 v(xa.xc9.xb5.q)=0 v(xa.xc9.xb5.qb)={vdd}
+ v(xa.xc10.xb5.q)={vdd} v(xa.xc10.xb5.qb)=0 v(xa.xc11.xb5.q)=0 v(xa.xc11.xb5.qb)={vdd}
+ v(xa.xc12.xb5.q)={vdd} v(xa.xc12.xb5.qb)=0 v(xa.xc13.xb5.q)=0 v(xa.xc13.xb5.qb)={vdd}
+ v(xa.xc14.xb5.q)={vdd} v(xa.xc14.xb5.qb)=0 v(xa.xc15.xb5.q)=0 v(xa.xc15.xb5.qb)={vdd}
.ic v(xa.xc0.xb6.q)=0 v(xa.xc0.xb6.qb)={vdd} v(xa.xc1.xb6.q)={vdd} v(xa.xc1.xb6.qb)=0
+ v(xa.xc2.xb6.q)=0 v(xa.xc2.xb6.qb)={vdd} v(xa.xc3.xb6.q)={vdd} v(xa.xc3.xb6.qb)=0
+ v(xa.xc4.xb6.q)=0 v(xa.xc4.xb6.qb)={vdd} v(xa.xc5.xb6.q)={vdd} v(xa.xc5.xb6.qb)=0
+ v(xa.xc6.xb6.q)=0 v(xa.xc6.xb6.qb)={vdd} v(xa.xc7.xb6.q)={vdd} v(xa.xc7.xb6.qb)=0
+ v(xa.xc8.xb6.q)=0 v(xa.xc8.xb6.qb)={vdd} v(xa.xc9.xb6.q)={vdd} v(xa.xc9.xb6.qb)=0
+ v(xa.xc10.xb6.q)=0 v(xa.xc10.xb6.qb)={vdd} v(xa.xc11.xb6.q)={vdd} v(xa.xc11.xb6.qb)=0
+ v(xa.xc12.xb6.q)=0 v(xa.xc12.xb6.qb)={vdd} v(xa.xc13.xb6.q)={vdd} v(xa.xc13.xb6.qb)=0
+ v(xa.xc14.xb6.q)=0 v(xa.xc14.xb6.qb)={vdd} v(xa.xc15.xb6.q)={vdd} v(xa.xc15.xb6.qb)=0
.ic v(xa.xc0.xb7.q)={vdd} v(xa.xc0.xb7.qb)=0 v(xa.xc1.xb7.q)=0 v(xa.xc1.xb7.qb)={vdd}
+ v(xa.xc2.xb7.q)={vdd} v(xa.xc2.xb7.qb)=0 v(xa.xc3.xb7.q)=0 v(xa.xc3.xb7.qb)={vdd}
+ v(xa.xc4.xb7.q)={vdd} v(xa.xc4.xb7.qb)=0 v(xa.xc5.xb7.q)=0 v(xa.xc5.xb7.qb)={vdd}
+ v(xa.xc6.xb7.q)={vdd} v(xa.xc6.xb7.qb)=0 v(xa.xc7.xb7.q)=0 v(xa.xc7.xb7.qb)={vdd}
+ v(xa.xc8.xb7.q)={vdd} v(xa.xc8.xb7.qb)=0 v(xa.xc9.xb7.q)=0 v(xa.xc9.xb7.qb)={vdd}
+ v(xa.xc10.xb7.q)={vdd} v(xa.xc10.xb7.qb)=0 v(xa.xc11.xb7.q)=0 v(xa.xc11.xb7.qb)={vdd}
+ v(xa.xc12.xb7.q)={vdd} v(xa.xc12.xb7.qb)=0 v(xa.xc13.xb7.q)=0 v(xa.xc13.xb7.qb)={vdd}
+ v(xa.xc14.xb7.q)={vdd} v(xa.xc14.xb7.qb)=0 v(xa.xc15.xb7.q)=0 v(xa.xc15.xb7.qb)={vdd}
.ic v(xa.xc0.xb8.q)=0 v(xa.xc0.xb8.qb)={vdd} v(xa.xc1.xb8.q)={vdd} v(xa.xc1.xb8.qb)=0
+ v(xa.xc2.xb8.q)=0 v(xa.xc2.xb8.qb)={vdd} v(xa.xc3.xb8.q)={vdd} v(xa.xc3.xb8.qb)=0
+ v(xa.xc4.xb8.q)=0 v(xa.xc4.xb8.qb)={vdd} v(xa.xc5.xb8.q)={vdd} v(xa.xc5.xb8.qb)=0
+ v(xa.xc6.xb8.q)=0 v(xa.xc6.xb8.qb)={vdd} v(xa.xc7.xb8.q)={vdd} v(xa.xc7.xb8.qb)=0
+ v(xa.xc8.xb8.q)=0 v(xa.xc8.xb8.qb)={vdd} v(xa.xc9.xb8.q)={vdd} v(xa.xc9.xb8.qb)=0
+ v(xa.xc10.xb8.q)=0 v(xa.xc10.xb8.qb)={vdd} v(xa.xc11.xb8.q)={vdd} v(xa.xc11.xb8.qb)=0
+ v(xa.xc12.xb8.q)=0 v(xa.xc12.xb8.qb)={vdd} v(xa.xc13.xb8.q)={vdd} v(xa.xc13.xb8.qb)=0
+ v(xa.xc14.xb8.q)=0 v(xa.xc14.xb8.qb)={vdd} v(xa.xc15.xb8.q)={vdd} v(xa.xc15.xb8.qb)=0
.ic v(xa.xc0.xb9.q)={vdd} v(xa.xc0.xb9.qb)=0 v(xa.xc1.xb9.q)=0 v(xa.xc1.xb9.qb)={vdd}
+ v(xa.xc2.xb9.q)={vdd} v(xa.xc2.xb9.qb)=0 v(xa.xc3.xb9.q)=0 v(xa.xc3.xb9.qb)={vdd}
+ v(xa.xc4.xb9.q)={vdd} v(xa.xc4.xb9.qb)=0 v(xa.xc5.xb9.q)=0 v(xa.xc5.xb9.qb)={vdd}
+ v(xa.xc6.xb9.q)={vdd} v(xa.xc6.xb9.qb)=0 v(xa.xc7.xb9.q)=0 v(xa.xc7.xb9.qb)={vdd}
+ v(xa.xc8.xb9.q)={vdd} v(xa.xc8.xb9.qb)=0 v(xa.xc9.xb9.q)=0 v(xa.xc9.xb9.qb)={vdd}
+ v(xa.xc10.xb9.q)={vdd} v(xa.xc10.xb9.qb)=0 v(xa.xc11.xb9.q)=0 v(xa.xc11.xb9.qb)={vdd}
+ v(xa.xc12.xb9.q)={vdd} v(xa.xc12.xb9.qb)=0 v(xa.xc13.xb9.q)=0 v(xa.xc13.xb9.qb)={vdd}
+ v(xa.xc14.xb9.q)={vdd} v(xa.xc14.xb9.qb)=0 v(xa.xc15.xb9.q)=0 v(xa.xc15.xb9.qb)={vdd}
.ic v(xa.xc0.xb10.q)=0 v(xa.xc0.xb10.qb)={vdd} v(xa.xc1.xb10.q)={vdd} v(xa.xc1.xb10.qb)=0
+ v(xa.xc2.xb10.q)=0 v(xa.xc2.xb10.qb)={vdd} v(xa.xc3.xb10.q)={vdd} v(xa.xc3.xb10.qb)=0
+ v(xa.xc4.xb10.q)=0 v(xa.xc4.xb10.qb)={vdd} v(xa.xc5.xb10.q)={vdd} v(xa.xc5.xb10.qb)=0
+ v(xa.xc6.xb10.q)=0 v(xa.xc6.xb10.qb)={vdd} v(xa.xc7.xb10.q)={vdd} v(xa.xc7.xb10.qb)=0
+ v(xa.xc8.xb10.q)=0 v(xa.xc8.xb10.qb)={vdd} v(xa.xc9.xb10.q)={vdd} v(xa.xc9.xb10.qb)=0
+ v(xa.xc10.xb10.q)=0 v(xa.xc10.xb10.qb)={vdd} v(xa.xc11.xb10.q)={vdd} v(xa.xc11.xb10.qb)=0
+ v(xa.xc12.xb10.q)=0 v(xa.xc12.xb10.qb)={vdd} v(xa.xc13.xb10.q)={vdd} v(xa.xc13.xb10.qb)=0
+ v(xa.xc14.xb10.q)=0 v(xa.xc14.xb10.qb)={vdd} v(xa.xc15.xb10.q)={vdd} v(xa.xc15.xb10.qb)=0
.ic v(xa.xc0.xb11.q)={vdd} v(xa.xc0.xb11.qb)=0 v(xa.xc1.xb11.q)=0 v(xa.xc1.xb11.qb)={vdd}
+ v(xa.xc2.xb11.q)={vdd} v(xa.xc2.xb11.qb)=0 v(xa.xc3.xb11.q)=0 v(xa.xc3.xb11.qb)={vdd}
+ v(xa.xc4.xb11.q)={vdd} v(xa.xc4.xb11.qb)=0 v(xa.xc5.xb11.q)=0 v(xa.xc5.xb11.qb)={vdd}
+ v(xa.xc6.xb11.q)={vdd} v(xa.xc6.xb11.qb)=0 v(xa.xc7.xb11.q)=0 v(xa.xc7.xb11.qb)={vdd}
+ v(xa.xc8.xb11.q)={vdd} v(xa.xc8.xb11.qb)=0 v(xa.xc9.xb11.q)=0 v(xa.xc9.xb11.qb)={vdd}
+ v(xa.xc10.xb11.q)={vdd} v(xa.xc10.xb11.qb)=0 v(xa.xc11.xb11.q)=0 v(xa.xc11.xb11.qb)={vdd}
+ v(xa.xc12.xb11.q)={vdd} v(xa.xc12.xb11.qb)=0 v(xa.xc13.xb11.q)=0 v(xa.xc13.xb11.qb)={vdd}
+ v(xa.xc14.xb11.q)={vdd} v(xa.xc14.xb11.qb)=0 v(xa.xc15.xb11.q)=0 v(xa.xc15.xb11.qb)={vdd}
.ic v(xa.xc0.xb12.q)=0 v(xa.xc0.xb12.qb)={vdd} v(xa.xc1.xb12.q)={vdd} v(xa.xc1.xb12.qb)=0
+ v(xa.xc2.xb12.q)=0 v(xa.xc2.xb12.qb)={vdd} v(xa.xc3.xb12.q)={vdd} v(xa.xc3.xb12.qb)=0
+ v(xa.xc4.xb12.q)=0 v(xa.xc4.xb12.qb)={vdd} v(xa.xc5.xb12.q)={vdd} v(xa.xc5.xb12.qb)=0
+ v(xa.xc6.xb12.q)=0 v(xa.xc6.xb12.qb)={vdd} v(xa.xc7.xb12.q)={vdd} v(xa.xc7.xb12.qb)=0
+ v(xa.xc8.xb12.q)=0 v(xa.xc8.xb12.qb)={vdd} v(xa.xc9.xb12.q)={vdd} v(xa.xc9.xb12.qb)=0
+ v(xa.xc10.xb12.q)=0 v(xa.xc10.xb12.qb)={vdd} v(xa.xc11.xb12.q)={vdd} v(xa.xc11.xb12.qb)=0
+ v(xa.xc12.xb12.q)=0 v(xa.xc12.xb12.qb)={vdd} v(xa.xc13.xb12.q)={vdd} v(xa.xc13.xb12.qb)=0
+ v(xa.xc14.xb12.q)=0 v(xa.xc14.xb12.qb)={vdd} v(xa.xc15.xb12.q)={vdd} v(xa.xc15.xb12.qb)=0
.ic v(xa.xc0.xb13.q)={vdd} v(xa.xc0.xb13.qb)=0 v(xa.xc1.xb13.q)=0 v(xa.xc1.xb13.qb)={vdd}
+ v(xa.xc2.xb13.q)={vdd} v(xa.xc2.xb13.qb)=0 v(xa.xc3.xb13.q)=0 v(xa.xc3.xb13.qb)={vdd}
+ v(xa.xc4.xb13.q)={vdd} v(xa.xc4.xb13.qb)=0 v(xa.xc5.xb13.q)=0 v(xa.xc5.xb13.qb)={vdd}
+ v(xa.xc6.xb13.q)={vdd} v(xa.xc6.xb13.qb)=0 v(xa.xc7.xb13.q)=0 v(xa.xc7.xb13.qb)={vdd}
+ v(xa.xc8.xb13.q)={vdd} v(xa.xc8.xb13.qb)=0 v(xa.xc9.xb13.q)=0 v(xa.xc9.xb13.qb)={vdd}
+ v(xa.xc10.xb13.q)={vdd} v(xa.xc10.xb13.qb)=0 v(xa.xc11.xb13.q)=0 v(xa.xc11.xb13.qb)={vdd}
+ v(xa.xc12.xb13.q)={vdd} v(xa.xc12.xb13.qb)=0 v(xa.xc13.xb13.q)=0 v(xa.xc13.xb13.qb)={vdd}
+ v(xa.xc14.xb13.q)={vdd} v(xa.xc14.xb13.qb)=0 v(xa.xc15.xb13.q)=0 v(xa.xc15.xb13.qb)={vdd}
.ic v(xa.xc0.xb14.q)=0 v(xa.xc0.xb14.qb)={vdd} v(xa.xc1.xb14.q)={vdd} v(xa.xc1.xb14.qb)=0
+ v(xa.xc2.xb14.q)=0 v(xa.xc2.xb14.qb)={vdd} v(xa.xc3.xb14.q)={vdd} v(xa.xc3.xb14.qb)=0
+ v(xa.xc4.xb14.q)=0 v(xa.xc4.xb14.qb)={vdd} v(xa.xc5.xb14.q)={vdd} v(xa.xc5.xb14.qb)=0
+ v(xa.xc6.xb14.q)=0 v(xa.xc6.xb14.qb)={vdd} v(xa.xc7.xb14.q)={vdd} v(xa.xc7.xb14.qb)=0
+ v(xa.xc8.xb14.q)=0 v(xa.xc8.xb14.qb)={vdd} v(xa.xc9.xb14.q)={vdd} v(xa.xc9.xb14.qb)=0
+ v(xa.xc10.xb14.q)=0 v(xa.xc10.xb14.qb)={vdd} v(xa.xc11.xb14.q)={vdd} v(xa.xc11.xb14.qb)=0
+ v(xa.xc12.xb14.q)=0 v(xa.xc12.xb14.qb)={vdd} v(xa.xc13.xb14.q)={vdd} v(xa.xc13.xb14.qb)=0
+ v(xa.xc14.xb14.q)=0 v(xa.xc14.xb14.qb)={vdd} v(xa.xc15.xb14.q)={vdd} v(xa.xc15.xb14.qb)=0
.ic v(xa.xc0.xb15.q)={vdd} v(xa.xc0.xb15.qb)=0 v(xa.xc1.xb15.q)=0 v(xa.xc1.xb15.qb)={vdd}
+ v(xa.xc2.xb15.q)={vdd} v(xa.xc2.xb15.qb)=0 v(xa.xc3.xb15.q)=0 v(xa.xc3.xb15.qb)={vdd}
+ v(xa.xc4.xb15.q)={vdd} v(xa.xc4.xb15.qb)=0 v(xa.xc5.xb15.q)=0 v(xa.xc5.xb15.qb)={vdd}
+ v(xa.xc6.xb15.q)={vdd} v(xa.xc6.xb15.qb)=0 v(xa.xc7.xb15.q)=0 v(xa.xc7.xb15.qb)={vdd}
+ v(xa.xc8.xb15.q)={vdd} v(xa.xc8.xb15.qb)=0 v(xa.xc9.xb15.q)=0 v(xa.xc9.xb15.qb)={vdd}
+ v(xa.xc10.xb15.q)={vdd} v(xa.xc10.xb15.qb)=0 v(xa.xc11.xb15.q)=0 v(xa.xc11.xb15.qb)={vdd}
+ v(xa.xc12.xb15.q)={vdd} v(xa.xc12.xb15.qb)=0 v(xa.xc13.xb15.q)=0 v(xa.xc13.xb15.qb)={vdd}
+ v(xa.xc14.xb15.q)={vdd} v(xa.xc14.xb15.qb)=0 v(xa.xc15.xb15.q)=0 v(xa.xc15.xb15.qb)={vdd}

.control
set num_threads=1
save v(sae) v(pre_n) v(wlin0) v(wlin1) v(wlin2) v(wlin3) v(xa.wl0) v(xa.wl1) v(xa.wl2) v(xa.wl3) v(dout0) v(dout1) v(dout2) v(dout3)
save v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
save v(dout14) v(dout15) v(xa.xc0.bl) v(xa.xc0.blb) v(xa.xc1.bl) v(xa.xc1.blb)
save v(xa.xc2.bl) v(xa.xc2.blb) v(xa.xc3.bl) v(xa.xc3.blb) v(xa.xc4.bl) v(xa.xc4.blb)
save v(xa.xc5.bl) v(xa.xc5.blb) v(xa.xc6.bl) v(xa.xc6.blb) v(xa.xc7.bl) v(xa.xc7.blb)
save v(xa.xc8.bl) v(xa.xc8.blb) v(xa.xc9.bl) v(xa.xc9.blb) v(xa.xc10.bl) v(xa.xc10.blb)
save v(xa.xc11.bl) v(xa.xc11.blb) v(xa.xc12.bl) v(xa.xc12.blb) v(xa.xc13.bl) v(xa.xc13.blb)
save v(xa.xc14.bl) v(xa.xc14.blb) v(xa.xc15.bl) v(xa.xc15.blb) v(xa.xc0.xb0.q) v(xa.xc0.xb0.qb)
save v(xa.xc1.xb0.q) v(xa.xc1.xb0.qb) v(xa.xc2.xb0.q) v(xa.xc2.xb0.qb)
save v(xa.xc3.xb0.q) v(xa.xc3.xb0.qb) v(xa.xc4.xb0.q) v(xa.xc4.xb0.qb)
save v(xa.xc5.xb0.q) v(xa.xc5.xb0.qb) v(xa.xc6.xb0.q) v(xa.xc6.xb0.qb)
save v(xa.xc7.xb0.q) v(xa.xc7.xb0.qb) v(xa.xc8.xb0.q) v(xa.xc8.xb0.qb)
save v(xa.xc9.xb0.q) v(xa.xc9.xb0.qb) v(xa.xc10.xb0.q) v(xa.xc10.xb0.qb)
save v(xa.xc11.xb0.q) v(xa.xc11.xb0.qb) v(xa.xc12.xb0.q) v(xa.xc12.xb0.qb)
save v(xa.xc13.xb0.q) v(xa.xc13.xb0.qb) v(xa.xc14.xb0.q) v(xa.xc14.xb0.qb)
save v(xa.xc15.xb0.q) v(xa.xc15.xb0.qb) v(xa.xc0.xb1.q) v(xa.xc0.xb1.qb)
save v(xa.xc1.xb1.q) v(xa.xc1.xb1.qb) v(xa.xc2.xb1.q) v(xa.xc2.xb1.qb)
save v(xa.xc3.xb1.q) v(xa.xc3.xb1.qb) v(xa.xc4.xb1.q) v(xa.xc4.xb1.qb)
save v(xa.xc5.xb1.q) v(xa.xc5.xb1.qb) v(xa.xc6.xb1.q) v(xa.xc6.xb1.qb)
save v(xa.xc7.xb1.q) v(xa.xc7.xb1.qb) v(xa.xc8.xb1.q) v(xa.xc8.xb1.qb)
save v(xa.xc9.xb1.q) v(xa.xc9.xb1.qb) v(xa.xc10.xb1.q) v(xa.xc10.xb1.qb)
save v(xa.xc11.xb1.q) v(xa.xc11.xb1.qb) v(xa.xc12.xb1.q) v(xa.xc12.xb1.qb)
save v(xa.xc13.xb1.q) v(xa.xc13.xb1.qb) v(xa.xc14.xb1.q) v(xa.xc14.xb1.qb)
save v(xa.xc15.xb1.q) v(xa.xc15.xb1.qb) v(xa.xc0.xb2.q) v(xa.xc0.xb2.qb)
save v(xa.xc1.xb2.q) v(xa.xc1.xb2.qb) v(xa.xc2.xb2.q) v(xa.xc2.xb2.qb)
save v(xa.xc3.xb2.q) v(xa.xc3.xb2.qb) v(xa.xc4.xb2.q) v(xa.xc4.xb2.qb)
save v(xa.xc5.xb2.q) v(xa.xc5.xb2.qb) v(xa.xc6.xb2.q) v(xa.xc6.xb2.qb)
save v(xa.xc7.xb2.q) v(xa.xc7.xb2.qb) v(xa.xc8.xb2.q) v(xa.xc8.xb2.qb)
save v(xa.xc9.xb2.q) v(xa.xc9.xb2.qb) v(xa.xc10.xb2.q) v(xa.xc10.xb2.qb)
save v(xa.xc11.xb2.q) v(xa.xc11.xb2.qb) v(xa.xc12.xb2.q) v(xa.xc12.xb2.qb)
save v(xa.xc13.xb2.q) v(xa.xc13.xb2.qb) v(xa.xc14.xb2.q) v(xa.xc14.xb2.qb)
save v(xa.xc15.xb2.q) v(xa.xc15.xb2.qb) v(xa.xc0.xb3.q) v(xa.xc0.xb3.qb)
save v(xa.xc1.xb3.q) v(xa.xc1.xb3.qb) v(xa.xc2.xb3.q) v(xa.xc2.xb3.qb)
save v(xa.xc3.xb3.q) v(xa.xc3.xb3.qb) v(xa.xc4.xb3.q) v(xa.xc4.xb3.qb)
save v(xa.xc5.xb3.q) v(xa.xc5.xb3.qb) v(xa.xc6.xb3.q) v(xa.xc6.xb3.qb)
save v(xa.xc7.xb3.q) v(xa.xc7.xb3.qb) v(xa.xc8.xb3.q) v(xa.xc8.xb3.qb)
save v(xa.xc9.xb3.q) v(xa.xc9.xb3.qb) v(xa.xc10.xb3.q) v(xa.xc10.xb3.qb)
save v(xa.xc11.xb3.q) v(xa.xc11.xb3.qb) v(xa.xc12.xb3.q) v(xa.xc12.xb3.qb)
save v(xa.xc13.xb3.q) v(xa.xc13.xb3.qb) v(xa.xc14.xb3.q) v(xa.xc14.xb3.qb)
save v(xa.xc15.xb3.q) v(xa.xc15.xb3.qb) v(xa.xc0.xb4.q) v(xa.xc1.xb4.q) v(xa.xc2.xb4.q)
save v(xa.xc3.xb4.q) v(xa.xc4.xb4.q) v(xa.xc5.xb4.q) v(xa.xc6.xb4.q) v(xa.xc7.xb4.q) v(xa.xc8.xb4.q)
save v(xa.xc9.xb4.q) v(xa.xc10.xb4.q) v(xa.xc11.xb4.q) v(xa.xc12.xb4.q) v(xa.xc13.xb4.q)
save v(xa.xc14.xb4.q) v(xa.xc15.xb4.q) v(xa.xc0.xb5.q) v(xa.xc1.xb5.q) v(xa.xc2.xb5.q)
save v(xa.xc3.xb5.q) v(xa.xc4.xb5.q) v(xa.xc5.xb5.q) v(xa.xc6.xb5.q) v(xa.xc7.xb5.q) v(xa.xc8.xb5.q)
save v(xa.xc9.xb5.q) v(xa.xc10.xb5.q) v(xa.xc11.xb5.q) v(xa.xc12.xb5.q) v(xa.xc13.xb5.q)
save v(xa.xc14.xb5.q) v(xa.xc15.xb5.q) v(xa.xc0.xb6.q) v(xa.xc1.xb6.q) v(xa.xc2.xb6.q)
save v(xa.xc3.xb6.q) v(xa.xc4.xb6.q) v(xa.xc5.xb6.q) v(xa.xc6.xb6.q) v(xa.xc7.xb6.q) v(xa.xc8.xb6.q)
save v(xa.xc9.xb6.q) v(xa.xc10.xb6.q) v(xa.xc11.xb6.q) v(xa.xc12.xb6.q) v(xa.xc13.xb6.q)
save v(xa.xc14.xb6.q) v(xa.xc15.xb6.q) v(xa.xc0.xb7.q) v(xa.xc1.xb7.q) v(xa.xc2.xb7.q)
save v(xa.xc3.xb7.q) v(xa.xc4.xb7.q) v(xa.xc5.xb7.q) v(xa.xc6.xb7.q) v(xa.xc7.xb7.q) v(xa.xc8.xb7.q)
save v(xa.xc9.xb7.q) v(xa.xc10.xb7.q) v(xa.xc11.xb7.q) v(xa.xc12.xb7.q) v(xa.xc13.xb7.q)
save v(xa.xc14.xb7.q) v(xa.xc15.xb7.q) v(xa.xc0.xb8.q) v(xa.xc1.xb8.q) v(xa.xc2.xb8.q)
save v(xa.xc3.xb8.q) v(xa.xc4.xb8.q) v(xa.xc5.xb8.q) v(xa.xc6.xb8.q) v(xa.xc7.xb8.q) v(xa.xc8.xb8.q)
save v(xa.xc9.xb8.q) v(xa.xc10.xb8.q) v(xa.xc11.xb8.q) v(xa.xc12.xb8.q) v(xa.xc13.xb8.q)
save v(xa.xc14.xb8.q) v(xa.xc15.xb8.q) v(xa.xc0.xb9.q) v(xa.xc1.xb9.q) v(xa.xc2.xb9.q)
save v(xa.xc3.xb9.q) v(xa.xc4.xb9.q) v(xa.xc5.xb9.q) v(xa.xc6.xb9.q) v(xa.xc7.xb9.q) v(xa.xc8.xb9.q)
save v(xa.xc9.xb9.q) v(xa.xc10.xb9.q) v(xa.xc11.xb9.q) v(xa.xc12.xb9.q) v(xa.xc13.xb9.q)
save v(xa.xc14.xb9.q) v(xa.xc15.xb9.q) v(xa.xc0.xb10.q) v(xa.xc1.xb10.q) v(xa.xc2.xb10.q)
save v(xa.xc3.xb10.q) v(xa.xc4.xb10.q) v(xa.xc5.xb10.q) v(xa.xc6.xb10.q) v(xa.xc7.xb10.q)
save v(xa.xc8.xb10.q) v(xa.xc9.xb10.q) v(xa.xc10.xb10.q) v(xa.xc11.xb10.q) v(xa.xc12.xb10.q)
save v(xa.xc13.xb10.q) v(xa.xc14.xb10.q) v(xa.xc15.xb10.q) v(xa.xc0.xb11.q) v(xa.xc1.xb11.q)
save v(xa.xc2.xb11.q) v(xa.xc3.xb11.q) v(xa.xc4.xb11.q) v(xa.xc5.xb11.q) v(xa.xc6.xb11.q)
save v(xa.xc7.xb11.q) v(xa.xc8.xb11.q) v(xa.xc9.xb11.q) v(xa.xc10.xb11.q) v(xa.xc11.xb11.q)
save v(xa.xc12.xb11.q) v(xa.xc13.xb11.q) v(xa.xc14.xb11.q) v(xa.xc15.xb11.q) v(xa.xc0.xb12.q)
save v(xa.xc1.xb12.q) v(xa.xc2.xb12.q) v(xa.xc3.xb12.q) v(xa.xc4.xb12.q) v(xa.xc5.xb12.q)
save v(xa.xc6.xb12.q) v(xa.xc7.xb12.q) v(xa.xc8.xb12.q) v(xa.xc9.xb12.q) v(xa.xc10.xb12.q)
save v(xa.xc11.xb12.q) v(xa.xc12.xb12.q) v(xa.xc13.xb12.q) v(xa.xc14.xb12.q) v(xa.xc15.xb12.q)
save v(xa.xc0.xb13.q) v(xa.xc1.xb13.q) v(xa.xc2.xb13.q) v(xa.xc3.xb13.q) v(xa.xc4.xb13.q)
save v(xa.xc5.xb13.q) v(xa.xc6.xb13.q) v(xa.xc7.xb13.q) v(xa.xc8.xb13.q) v(xa.xc9.xb13.q)
save v(xa.xc10.xb13.q) v(xa.xc11.xb13.q) v(xa.xc12.xb13.q) v(xa.xc13.xb13.q) v(xa.xc14.xb13.q)
save v(xa.xc15.xb13.q) v(xa.xc0.xb14.q) v(xa.xc1.xb14.q) v(xa.xc2.xb14.q) v(xa.xc3.xb14.q)
save v(xa.xc4.xb14.q) v(xa.xc5.xb14.q) v(xa.xc6.xb14.q) v(xa.xc7.xb14.q) v(xa.xc8.xb14.q)
save v(xa.xc9.xb14.q) v(xa.xc10.xb14.q) v(xa.xc11.xb14.q) v(xa.xc12.xb14.q) v(xa.xc13.xb14.q)
save v(xa.xc14.xb14.q) v(xa.xc15.xb14.q) v(xa.xc0.xb15.q) v(xa.xc1.xb15.q) v(xa.xc2.xb15.q)
save v(xa.xc3.xb15.q) v(xa.xc4.xb15.q) v(xa.xc5.xb15.q) v(xa.xc6.xb15.q) v(xa.xc7.xb15.q)
save v(xa.xc8.xb15.q) v(xa.xc9.xb15.q) v(xa.xc10.xb15.q) v(xa.xc11.xb15.q) v(xa.xc12.xb15.q)
save v(xa.xc13.xb15.q) v(xa.xc14.xb15.q) v(xa.xc15.xb15.q)
tran 0.05n 1700n 0 5n

let meas_fail = 0
let write_errors = 0
let disturb_errors = 0
let rw_errors = 0
let split_min = 10
let read_delay = 0
let write_delay = 0
let split100 = 0
let kick = 0

* ---- writes: row r at the rising edge tw; every cell of the row must flip (q = qb) ----
foreach r 0 1 2 3
  let tw = (1 + 2 * $r) * 100e-9
  let twe = tw + 100e-9
  let twl = -1
  meas tran twl when v(wlin$r)=0.9 rise=1 from=$&tw to=$&twe
  if twl lt 0
    let meas_fail = meas_fail + 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tf = -1
    meas tran tf when v(xa.xc{$c}.xb{$r}.q)=v(xa.xc{$c}.xb{$r}.qb) from=$&tw to=$&twe
    if tf lt 0
      let write_errors = write_errors + 1
    else
      if tf - twl gt write_delay
        let write_delay = tf - twl
      end
    end
  end
end

* ---- after the writes (at 880 ns): rows 0..3 hold what was written, rows 4..15 their start ----
* written bit: (r + c) mod 2 in rows 0, 1 and 4..15, its inverse in rows 2, 3
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = ($r + $c) - 2 * floor(($r + $c) / 2)
    if ($r eq 2) or ($r eq 3)
      let bit = 1 - bit
    end
    let qv = -1
    meas tran qv find v(xa.xc{$c}.xb{$r}.q) at=880n
    if qv lt -0.5
      let meas_fail = meas_fail + 1
    end
    if (qv gt 0.9) ne (bit gt 0.5)
      if $r lt 4
        let write_errors = write_errors + 1
      else
        let disturb_errors = disturb_errors + 1
      end
    end
  end
end

* ---- reads: row r at the rising edge tr, sae at tr + 50 ns, dout sampled at tr + 105 ns and tr + 190 ns ----
foreach r 0 1 2 3
  let tr = (9 + 2 * $r) * 100e-9
  let tre = tr + 100e-9
  let t1 = tr + 105e-9
  let t2 = tr + 190e-9
  let twl = -1
  let tsae = -1
  meas tran twl when v(wlin$r)=0.9 rise=1 from=$&tr to=$&tre
  let tsae10 = -1
  meas tran tsae when v(sae)=0.9 rise=1 from=$&tr to=$&tre
  meas tran tsae10 when v(sae)=0.18 rise=1 from=$&tr to=$&tre
  if (twl lt 0) or (tsae lt 0) or (tsae10 lt 0)
    let meas_fail = meas_fail + 1
  end
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit = ($r + $c) - 2 * floor(($r + $c) / 2)
    if ($r eq 2) or ($r eq 3)
      let bit = 1 - bit
    end
    let sgn = 2 * bit - 1
    * the bitline split as sae starts to rise (10%), signed so that it is positive when the SA
    * should read the stored bit
    let vbl = 0
    let vblb = 0
    meas tran vbl find v(xa.xc{$c}.bl) at=$&tsae10
    meas tran vblb find v(xa.xc{$c}.blb) at=$&tsae10
    let split = sgn * (vbl - vblb)
    if split lt split_min
      let split_min = split
    end
    * kickback: how far the high bitline is pulled down while the SA evaluates
    let vhi = vbl * (sgn gt 0) + vblb * (sgn lt 0)
    let vmin = 0
    if bit gt 0.5
      meas tran vmin min v(xa.xc{$c}.bl) from=$&tsae10 to=$&tre
    else
      meas tran vmin min v(xa.xc{$c}.blb) from=$&tsae10 to=$&tre
    end
    if vhi - vmin gt kick
      let kick = vhi - vmin
    end
    * the word line to a 100 mV split
    let t100 = -1
    let spv = sgn * (v(xa.xc{$c}.bl) - v(xa.xc{$c}.blb))
    meas tran t100 when spv=0.1 rise=1 from=$&tr to=$&tre
    if t100 lt 0
      let meas_fail = meas_fail + 1
    else
      if t100 - twl gt split100
        let split100 = t100 - twl
      end
    end
    * dout right after the edge and late in the next cycle (held by the output latch)
    let d1 = -1
    let d2 = -1
    meas tran d1 find v(dout$c) at=$&t1
    meas tran d2 find v(dout$c) at=$&t2
    if ((d1 gt 0.9) ne (bit gt 0.5)) or ((d2 gt 0.9) ne (bit gt 0.5))
      let rw_errors = rw_errors + 1
    end
    * read delay, over the reads where dout changes (rows 1 and 3 change every column)
    if ($r eq 1) or ($r eq 3)
      let td = -1
      meas tran td when v(dout$c)=0.9 cross=1 from=$&tsae to=$&tre
      if td lt 0
        let rw_errors = rw_errors + 1
      else
        if td - tsae gt read_delay
          let read_delay = td - tsae
        end
      end
    end
  end
end

let split_mv = 1000 * split_min
let read_delay_ns = 1e9 * read_delay
let write_delay_ns = 1e9 * write_delay
let split100_ns = 1e9 * split100
let kick_mv = 1000 * kick
print rw_errors write_errors disturb_errors split_mv read_delay_ns write_delay_ns split100_ns kick_mv meas_fail
rusage cputime
if meas_fail gt 0
  echo "error: a timing measure found no event"
  quit 1
end
quit 0
.endc
.end
