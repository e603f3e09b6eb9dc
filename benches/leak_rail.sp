leak_rail: the array's standby current from VDDR against the rail, for the datasheet's closed-loop saving (schematic)
* What it measures: the current the whole array (16x16 cells, precharge, write drivers, sense
* amplifiers, word-line drivers) draws from VDDR in the standby condition, as benches/array_leak.sp
* does (a checkerboard set by .ic at the rail's own level, a 200 ns transient from it, the current
* averaged over its last 100 ns), at rails of 0.30 to 0.64 V in 20 mV codes and at 1.8 V. The
* datasheet sets the current at a corner's calibrated rail against that at one open-loop rail, set for
* the worst corner and seed. Prints i_na_at_<rail in mV> for each rail (i_na_at_1800 at 1.8 V). Outside CI
* (benches/blocks.toml).

.include netlist/column.sp
.include netlist/array.sp

* gmin: ngspice puts 1e-12 S across every junction by default; at these rails that is 0.35 to 1.8 pA
* a junction, as much as the cells' real leakage (it raised both currents by ~60% at tt). 1e-15 S
* keeps the figure the devices'. KLU for speed.
.option klu gmin=1e-15

* supplies: VDD ideal; VDDR from a source through 10 Ohm, at vrail (1.8 V, then 0.35 V)
vvdd vdd 0 {vdd}
vvss vss 0 0
.param vrail=1.8
vvddr vddr_src 0 {vrail}
rvddr vddr_src vddr 10

* standby inputs, each held low through 1 kOhm

rwl0 wlin0 vss 1k
rwl1 wlin1 vss 1k
rwl2 wlin2 vss 1k
rwl3 wlin3 vss 1k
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
rpre pre_n vss 1k
rsae sae vss 1k
rwen wen vss 1k
rd0 d0 vss 1k
rd1 d1 vss 1k
rd2 d2 vss 1k
rd3 d3 vss 1k
rd4 d4 vss 1k
rd5 d5 vss 1k
rd6 d6 vss 1k
rd7 d7 vss 1k
rd8 d8 vss 1k
rd9 d9 vss 1k
rd10 d10 vss 1k
rd11 d11 vss 1k
rd12 d12 vss 1k
rd13 d13 vss 1k
rd14 d14 vss 1k
rd15 d15 vss 1k

xa wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15
+ pre_n sae wen
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd vss array

* starting states: a checkerboard, bit (r + c) mod 2, at the rail's level
.ic v(xa.xc0.xb0.q)=0 v(xa.xc0.xb0.qb)={vrail} v(xa.xc1.xb0.q)={vrail} v(xa.xc1.xb0.qb)=0
+ v(xa.xc2.xb0.q)=0 v(xa.xc2.xb0.qb)={vrail} v(xa.xc3.xb0.q)={vrail} v(xa.xc3.xb0.qb)=0
+ v(xa.xc4.xb0.q)=0 v(xa.xc4.xb0.qb)={vrail} v(xa.xc5.xb0.q)={vrail} v(xa.xc5.xb0.qb)=0
+ v(xa.xc6.xb0.q)=0 v(xa.xc6.xb0.qb)={vrail} v(xa.xc7.xb0.q)={vrail} v(xa.xc7.xb0.qb)=0
+ v(xa.xc8.xb0.q)=0 v(xa.xc8.xb0.qb)={vrail} v(xa.xc9.xb0.q)={vrail} v(xa.xc9.xb0.qb)=0
+ v(xa.xc10.xb0.q)=0 v(xa.xc10.xb0.qb)={vrail} v(xa.xc11.xb0.q)={vrail} v(xa.xc11.xb0.qb)=0
+ v(xa.xc12.xb0.q)=0 v(xa.xc12.xb0.qb)={vrail} v(xa.xc13.xb0.q)={vrail} v(xa.xc13.xb0.qb)=0
+ v(xa.xc14.xb0.q)=0 v(xa.xc14.xb0.qb)={vrail} v(xa.xc15.xb0.q)={vrail} v(xa.xc15.xb0.qb)=0
.ic v(xa.xc0.xb1.q)={vrail} v(xa.xc0.xb1.qb)=0 v(xa.xc1.xb1.q)=0 v(xa.xc1.xb1.qb)={vrail}
+ v(xa.xc2.xb1.q)={vrail} v(xa.xc2.xb1.qb)=0 v(xa.xc3.xb1.q)=0 v(xa.xc3.xb1.qb)={vrail}
+ v(xa.xc4.xb1.q)={vrail} v(xa.xc4.xb1.qb)=0 v(xa.xc5.xb1.q)=0 v(xa.xc5.xb1.qb)={vrail}
+ v(xa.xc6.xb1.q)={vrail} v(xa.xc6.xb1.qb)=0 v(xa.xc7.xb1.q)=0 v(xa.xc7.xb1.qb)={vrail}
+ v(xa.xc8.xb1.q)={vrail} v(xa.xc8.xb1.qb)=0 v(xa.xc9.xb1.q)=0 v(xa.xc9.xb1.qb)={vrail}
+ v(xa.xc10.xb1.q)={vrail} v(xa.xc10.xb1.qb)=0 v(xa.xc11.xb1.q)=0 v(xa.xc11.xb1.qb)={vrail}
+ v(xa.xc12.xb1.q)={vrail} v(xa.xc12.xb1.qb)=0 v(xa.xc13.xb1.q)=0 v(xa.xc13.xb1.qb)={vrail}
+ v(xa.xc14.xb1.q)={vrail} v(xa.xc14.xb1.qb)=0 v(xa.xc15.xb1.q)=0 v(xa.xc15.xb1.qb)={vrail}
.ic v(xa.xc0.xb2.q)=0 v(xa.xc0.xb2.qb)={vrail} v(xa.xc1.xb2.q)={vrail} v(xa.xc1.xb2.qb)=0
+ v(xa.xc2.xb2.q)=0 v(xa.xc2.xb2.qb)={vrail} v(xa.xc3.xb2.q)={vrail} v(xa.xc3.xb2.qb)=0
+ v(xa.xc4.xb2.q)=0 v(xa.xc4.xb2.qb)={vrail} v(xa.xc5.xb2.q)={vrail} v(xa.xc5.xb2.qb)=0
+ v(xa.xc6.xb2.q)=0 v(xa.xc6.xb2.qb)={vrail} v(xa.xc7.xb2.q)={vrail} v(xa.xc7.xb2.qb)=0
+ v(xa.xc8.xb2.q)=0 v(xa.xc8.xb2.qb)={vrail} v(xa.xc9.xb2.q)={vrail} v(xa.xc9.xb2.qb)=0
+ v(xa.xc10.xb2.q)=0 v(xa.xc10.xb2.qb)={vrail} v(xa.xc11.xb2.q)={vrail} v(xa.xc11.xb2.qb)=0
+ v(xa.xc12.xb2.q)=0 v(xa.xc12.xb2.qb)={vrail} v(xa.xc13.xb2.q)={vrail} v(xa.xc13.xb2.qb)=0
+ v(xa.xc14.xb2.q)=0 v(xa.xc14.xb2.qb)={vrail} v(xa.xc15.xb2.q)={vrail} v(xa.xc15.xb2.qb)=0
.ic v(xa.xc0.xb3.q)={vrail} v(xa.xc0.xb3.qb)=0 v(xa.xc1.xb3.q)=0 v(xa.xc1.xb3.qb)={vrail}
+ v(xa.xc2.xb3.q)={vrail} v(xa.xc2.xb3.qb)=0 v(xa.xc3.xb3.q)=0 v(xa.xc3.xb3.qb)={vrail}
+ v(xa.xc4.xb3.q)={vrail} v(xa.xc4.xb3.qb)=0 v(xa.xc5.xb3.q)=0 v(xa.xc5.xb3.qb)={vrail}
+ v(xa.xc6.xb3.q)={vrail} v(xa.xc6.xb3.qb)=0 v(xa.xc7.xb3.q)=0 v(xa.xc7.xb3.qb)={vrail}
+ v(xa.xc8.xb3.q)={vrail} v(xa.xc8.xb3.qb)=0 v(xa.xc9.xb3.q)=0 v(xa.xc9.xb3.qb)={vrail}
+ v(xa.xc10.xb3.q)={vrail} v(xa.xc10.xb3.qb)=0 v(xa.xc11.xb3.q)=0 v(xa.xc11.xb3.qb)={vrail}
+ v(xa.xc12.xb3.q)={vrail} v(xa.xc12.xb3.qb)=0 v(xa.xc13.xb3.q)=0 v(xa.xc13.xb3.qb)={vrail}
+ v(xa.xc14.xb3.q)={vrail} v(xa.xc14.xb3.qb)=0 v(xa.xc15.xb3.q)=0 v(xa.xc15.xb3.qb)={vrail}
.ic v(xa.xc0.xb4.q)=0 v(xa.xc0.xb4.qb)={vrail} v(xa.xc1.xb4.q)={vrail} v(xa.xc1.xb4.qb)=0
+ v(xa.xc2.xb4.q)=0 v(xa.xc2.xb4.qb)={vrail} v(xa.xc3.xb4.q)={vrail} v(xa.xc3.xb4.qb)=0
+ v(xa.xc4.xb4.q)=0 v(xa.xc4.xb4.qb)={vrail} v(xa.xc5.xb4.q)={vrail} v(xa.xc5.xb4.qb)=0
+ v(xa.xc6.xb4.q)=0 v(xa.xc6.xb4.qb)={vrail} v(xa.xc7.xb4.q)={vrail} v(xa.xc7.xb4.qb)=0
+ v(xa.xc8.xb4.q)=0 v(xa.xc8.xb4.qb)={vrail} v(xa.xc9.xb4.q)={vrail} v(xa.xc9.xb4.qb)=0
+ v(xa.xc10.xb4.q)=0 v(xa.xc10.xb4.qb)={vrail} v(xa.xc11.xb4.q)={vrail} v(xa.xc11.xb4.qb)=0
+ v(xa.xc12.xb4.q)=0 v(xa.xc12.xb4.qb)={vrail} v(xa.xc13.xb4.q)={vrail} v(xa.xc13.xb4.qb)=0
+ v(xa.xc14.xb4.q)=0 v(xa.xc14.xb4.qb)={vrail} v(xa.xc15.xb4.q)={vrail} v(xa.xc15.xb4.qb)=0
.ic v(xa.xc0.xb5.q)={vrail} v(xa.xc0.xb5.qb)=0 v(xa.xc1.xb5.q)=0 v(xa.xc1.xb5.qb)={vrail}
+ v(xa.xc2.xb5.q)={vrail} v(xa.xc2.xb5.qb)=0 v(xa.xc3.xb5.q)=0 v(xa.xc3.xb5.qb)={vrail}
+ v(xa.xc4.xb5.q)={vrail} v(xa.xc4.xb5.qb)=0 v(xa.xc5.xb5.q)=0 v(xa.xc5.xb5.qb)={vrail}
+ v(xa.xc6.xb5.q)={vrail} v(xa.xc6.xb5.qb)=0 v(xa.xc7.xb5.q)=0 v(xa.xc7.xb5.qb)={vrail}
+ v(xa.xc8.xb5.q)={vrail} v(xa.xc8.xb5.qb)=0 v(xa.xc9.xb5.q)=0 v(xa.xc9.xb5.qb)={vrail}
+ v(xa.xc10.xb5.q)={vrail} v(xa.xc10.xb5.qb)=0 v(xa.xc11.xb5.q)=0 v(xa.xc11.xb5.qb)={vrail}
+ v(xa.xc12.xb5.q)={vrail} v(xa.xc12.xb5.qb)=0 v(xa.xc13.xb5.q)=0 v(xa.xc13.xb5.qb)={vrail}
+ v(xa.xc14.xb5.q)={vrail} v(xa.xc14.xb5.qb)=0 v(xa.xc15.xb5.q)=0 v(xa.xc15.xb5.qb)={vrail}
.ic v(xa.xc0.xb6.q)=0 v(xa.xc0.xb6.qb)={vrail} v(xa.xc1.xb6.q)={vrail} v(xa.xc1.xb6.qb)=0
+ v(xa.xc2.xb6.q)=0 v(xa.xc2.xb6.qb)={vrail} v(xa.xc3.xb6.q)={vrail} v(xa.xc3.xb6.qb)=0
+ v(xa.xc4.xb6.q)=0 v(xa.xc4.xb6.qb)={vrail} v(xa.xc5.xb6.q)={vrail} v(xa.xc5.xb6.qb)=0
+ v(xa.xc6.xb6.q)=0 v(xa.xc6.xb6.qb)={vrail} v(xa.xc7.xb6.q)={vrail} v(xa.xc7.xb6.qb)=0
+ v(xa.xc8.xb6.q)=0 v(xa.xc8.xb6.qb)={vrail} v(xa.xc9.xb6.q)={vrail} v(xa.xc9.xb6.qb)=0
+ v(xa.xc10.xb6.q)=0 v(xa.xc10.xb6.qb)={vrail} v(xa.xc11.xb6.q)={vrail} v(xa.xc11.xb6.qb)=0
+ v(xa.xc12.xb6.q)=0 v(xa.xc12.xb6.qb)={vrail} v(xa.xc13.xb6.q)={vrail} v(xa.xc13.xb6.qb)=0
+ v(xa.xc14.xb6.q)=0 v(xa.xc14.xb6.qb)={vrail} v(xa.xc15.xb6.q)={vrail} v(xa.xc15.xb6.qb)=0
.ic v(xa.xc0.xb7.q)={vrail} v(xa.xc0.xb7.qb)=0 v(xa.xc1.xb7.q)=0 v(xa.xc1.xb7.qb)={vrail}
+ v(xa.xc2.xb7.q)={vrail} v(xa.xc2.xb7.qb)=0 v(xa.xc3.xb7.q)=0 v(xa.xc3.xb7.qb)={vrail}
+ v(xa.xc4.xb7.q)={vrail} v(xa.xc4.xb7.qb)=0 v(xa.xc5.xb7.q)=0 v(xa.xc5.xb7.qb)={vrail}
+ v(xa.xc6.xb7.q)={vrail} v(xa.xc6.xb7.qb)=0 v(xa.xc7.xb7.q)=0 v(xa.xc7.xb7.qb)={vrail}
+ v(xa.xc8.xb7.q)={vrail} v(xa.xc8.xb7.qb)=0 v(xa.xc9.xb7.q)=0 v(xa.xc9.xb7.qb)={vrail}
+ v(xa.xc10.xb7.q)={vrail} v(xa.xc10.xb7.qb)=0 v(xa.xc11.xb7.q)=0 v(xa.xc11.xb7.qb)={vrail}
+ v(xa.xc12.xb7.q)={vrail} v(xa.xc12.xb7.qb)=0 v(xa.xc13.xb7.q)=0 v(xa.xc13.xb7.qb)={vrail}
+ v(xa.xc14.xb7.q)={vrail} v(xa.xc14.xb7.qb)=0 v(xa.xc15.xb7.q)=0 v(xa.xc15.xb7.qb)={vrail}
.ic v(xa.xc0.xb8.q)=0 v(xa.xc0.xb8.qb)={vrail} v(xa.xc1.xb8.q)={vrail} v(xa.xc1.xb8.qb)=0
+ v(xa.xc2.xb8.q)=0 v(xa.xc2.xb8.qb)={vrail} v(xa.xc3.xb8.q)={vrail} v(xa.xc3.xb8.qb)=0
+ v(xa.xc4.xb8.q)=0 v(xa.xc4.xb8.qb)={vrail} v(xa.xc5.xb8.q)={vrail} v(xa.xc5.xb8.qb)=0
+ v(xa.xc6.xb8.q)=0 v(xa.xc6.xb8.qb)={vrail} v(xa.xc7.xb8.q)={vrail} v(xa.xc7.xb8.qb)=0
+ v(xa.xc8.xb8.q)=0 v(xa.xc8.xb8.qb)={vrail} v(xa.xc9.xb8.q)={vrail} v(xa.xc9.xb8.qb)=0
+ v(xa.xc10.xb8.q)=0 v(xa.xc10.xb8.qb)={vrail} v(xa.xc11.xb8.q)={vrail} v(xa.xc11.xb8.qb)=0
+ v(xa.xc12.xb8.q)=0 v(xa.xc12.xb8.qb)={vrail} v(xa.xc13.xb8.q)={vrail} v(xa.xc13.xb8.qb)=0
+ v(xa.xc14.xb8.q)=0 v(xa.xc14.xb8.qb)={vrail} v(xa.xc15.xb8.q)={vrail} v(xa.xc15.xb8.qb)=0
.ic v(xa.xc0.xb9.q)={vrail} v(xa.xc0.xb9.qb)=0 v(xa.xc1.xb9.q)=0 v(xa.xc1.xb9.qb)={vrail}
+ v(xa.xc2.xb9.q)={vrail} v(xa.xc2.xb9.qb)=0 v(xa.xc3.xb9.q)=0 v(xa.xc3.xb9.qb)={vrail}
+ v(xa.xc4.xb9.q)={vrail} v(xa.xc4.xb9.qb)=0 v(xa.xc5.xb9.q)=0 v(xa.xc5.xb9.qb)={vrail}
+ v(xa.xc6.xb9.q)={vrail} v(xa.xc6.xb9.qb)=0 v(xa.xc7.xb9.q)=0 v(xa.xc7.xb9.qb)={vrail}
+ v(xa.xc8.xb9.q)={vrail} v(xa.xc8.xb9.qb)=0 v(xa.xc9.xb9.q)=0 v(xa.xc9.xb9.qb)={vrail}
+ v(xa.xc10.xb9.q)={vrail} v(xa.xc10.xb9.qb)=0 v(xa.xc11.xb9.q)=0 v(xa.xc11.xb9.qb)={vrail}
+ v(xa.xc12.xb9.q)={vrail} v(xa.xc12.xb9.qb)=0 v(xa.xc13.xb9.q)=0 v(xa.xc13.xb9.qb)={vrail}
+ v(xa.xc14.xb9.q)={vrail} v(xa.xc14.xb9.qb)=0 v(xa.xc15.xb9.q)=0 v(xa.xc15.xb9.qb)={vrail}
.ic v(xa.xc0.xb10.q)=0 v(xa.xc0.xb10.qb)={vrail} v(xa.xc1.xb10.q)={vrail} v(xa.xc1.xb10.qb)=0
+ v(xa.xc2.xb10.q)=0 v(xa.xc2.xb10.qb)={vrail} v(xa.xc3.xb10.q)={vrail} v(xa.xc3.xb10.qb)=0
+ v(xa.xc4.xb10.q)=0 v(xa.xc4.xb10.qb)={vrail} v(xa.xc5.xb10.q)={vrail} v(xa.xc5.xb10.qb)=0
+ v(xa.xc6.xb10.q)=0 v(xa.xc6.xb10.qb)={vrail} v(xa.xc7.xb10.q)={vrail} v(xa.xc7.xb10.qb)=0
+ v(xa.xc8.xb10.q)=0 v(xa.xc8.xb10.qb)={vrail} v(xa.xc9.xb10.q)={vrail} v(xa.xc9.xb10.qb)=0
+ v(xa.xc10.xb10.q)=0 v(xa.xc10.xb10.qb)={vrail} v(xa.xc11.xb10.q)={vrail} v(xa.xc11.xb10.qb)=0
+ v(xa.xc12.xb10.q)=0 v(xa.xc12.xb10.qb)={vrail} v(xa.xc13.xb10.q)={vrail} v(xa.xc13.xb10.qb)=0
+ v(xa.xc14.xb10.q)=0 v(xa.xc14.xb10.qb)={vrail} v(xa.xc15.xb10.q)={vrail} v(xa.xc15.xb10.qb)=0
.ic v(xa.xc0.xb11.q)={vrail} v(xa.xc0.xb11.qb)=0 v(xa.xc1.xb11.q)=0 v(xa.xc1.xb11.qb)={vrail}
+ v(xa.xc2.xb11.q)={vrail} v(xa.xc2.xb11.qb)=0 v(xa.xc3.xb11.q)=0 v(xa.xc3.xb11.qb)={vrail}
+ v(xa.xc4.xb11.q)={vrail} v(xa.xc4.xb11.qb)=0 v(xa.xc5.xb11.q)=0 v(xa.xc5.xb11.qb)={vrail}
+ v(xa.xc6.xb11.q)={vrail} v(xa.xc6.xb11.qb)=0 v(xa.xc7.xb11.q)=0 v(xa.xc7.xb11.qb)={vrail}
+ v(xa.xc8.xb11.q)={vrail} v(xa.xc8.xb11.qb)=0 v(xa.xc9.xb11.q)=0 v(xa.xc9.xb11.qb)={vrail}
+ v(xa.xc10.xb11.q)={vrail} v(xa.xc10.xb11.qb)=0 v(xa.xc11.xb11.q)=0 v(xa.xc11.xb11.qb)={vrail}
+ v(xa.xc12.xb11.q)={vrail} v(xa.xc12.xb11.qb)=0 v(xa.xc13.xb11.q)=0 v(xa.xc13.xb11.qb)={vrail}
+ v(xa.xc14.xb11.q)={vrail} v(xa.xc14.xb11.qb)=0 v(xa.xc15.xb11.q)=0 v(xa.xc15.xb11.qb)={vrail}
.ic v(xa.xc0.xb12.q)=0 v(xa.xc0.xb12.qb)={vrail} v(xa.xc1.xb12.q)={vrail} v(xa.xc1.xb12.qb)=0
+ v(xa.xc2.xb12.q)=0 v(xa.xc2.xb12.qb)={vrail} v(xa.xc3.xb12.q)={vrail} v(xa.xc3.xb12.qb)=0
+ v(xa.xc4.xb12.q)=0 v(xa.xc4.xb12.qb)={vrail} v(xa.xc5.xb12.q)={vrail} v(xa.xc5.xb12.qb)=0
+ v(xa.xc6.xb12.q)=0 v(xa.xc6.xb12.qb)={vrail} v(xa.xc7.xb12.q)={vrail} v(xa.xc7.xb12.qb)=0
+ v(xa.xc8.xb12.q)=0 v(xa.xc8.xb12.qb)={vrail} v(xa.xc9.xb12.q)={vrail} v(xa.xc9.xb12.qb)=0
+ v(xa.xc10.xb12.q)=0 v(xa.xc10.xb12.qb)={vrail} v(xa.xc11.xb12.q)={vrail} v(xa.xc11.xb12.qb)=0
+ v(xa.xc12.xb12.q)=0 v(xa.xc12.xb12.qb)={vrail} v(xa.xc13.xb12.q)={vrail} v(xa.xc13.xb12.qb)=0
+ v(xa.xc14.xb12.q)=0 v(xa.xc14.xb12.qb)={vrail} v(xa.xc15.xb12.q)={vrail} v(xa.xc15.xb12.qb)=0
.ic v(xa.xc0.xb13.q)={vrail} v(xa.xc0.xb13.qb)=0 v(xa.xc1.xb13.q)=0 v(xa.xc1.xb13.qb)={vrail}
+ v(xa.xc2.xb13.q)={vrail} v(xa.xc2.xb13.qb)=0 v(xa.xc3.xb13.q)=0 v(xa.xc3.xb13.qb)={vrail}
+ v(xa.xc4.xb13.q)={vrail} v(xa.xc4.xb13.qb)=0 v(xa.xc5.xb13.q)=0 v(xa.xc5.xb13.qb)={vrail}
+ v(xa.xc6.xb13.q)={vrail} v(xa.xc6.xb13.qb)=0 v(xa.xc7.xb13.q)=0 v(xa.xc7.xb13.qb)={vrail}
+ v(xa.xc8.xb13.q)={vrail} v(xa.xc8.xb13.qb)=0 v(xa.xc9.xb13.q)=0 v(xa.xc9.xb13.qb)={vrail}
+ v(xa.xc10.xb13.q)={vrail} v(xa.xc10.xb13.qb)=0 v(xa.xc11.xb13.q)=0 v(xa.xc11.xb13.qb)={vrail}
+ v(xa.xc12.xb13.q)={vrail} v(xa.xc12.xb13.qb)=0 v(xa.xc13.xb13.q)=0 v(xa.xc13.xb13.qb)={vrail}
+ v(xa.xc14.xb13.q)={vrail} v(xa.xc14.xb13.qb)=0 v(xa.xc15.xb13.q)=0 v(xa.xc15.xb13.qb)={vrail}
.ic v(xa.xc0.xb14.q)=0 v(xa.xc0.xb14.qb)={vrail} v(xa.xc1.xb14.q)={vrail} v(xa.xc1.xb14.qb)=0
+ v(xa.xc2.xb14.q)=0 v(xa.xc2.xb14.qb)={vrail} v(xa.xc3.xb14.q)={vrail} v(xa.xc3.xb14.qb)=0
+ v(xa.xc4.xb14.q)=0 v(xa.xc4.xb14.qb)={vrail} v(xa.xc5.xb14.q)={vrail} v(xa.xc5.xb14.qb)=0
+ v(xa.xc6.xb14.q)=0 v(xa.xc6.xb14.qb)={vrail} v(xa.xc7.xb14.q)={vrail} v(xa.xc7.xb14.qb)=0
+ v(xa.xc8.xb14.q)=0 v(xa.xc8.xb14.qb)={vrail} v(xa.xc9.xb14.q)={vrail} v(xa.xc9.xb14.qb)=0
+ v(xa.xc10.xb14.q)=0 v(xa.xc10.xb14.qb)={vrail} v(xa.xc11.xb14.q)={vrail} v(xa.xc11.xb14.qb)=0
+ v(xa.xc12.xb14.q)=0 v(xa.xc12.xb14.qb)={vrail} v(xa.xc13.xb14.q)={vrail} v(xa.xc13.xb14.qb)=0
+ v(xa.xc14.xb14.q)=0 v(xa.xc14.xb14.qb)={vrail} v(xa.xc15.xb14.q)={vrail} v(xa.xc15.xb14.qb)=0
.ic v(xa.xc0.xb15.q)={vrail} v(xa.xc0.xb15.qb)=0 v(xa.xc1.xb15.q)=0 v(xa.xc1.xb15.qb)={vrail}
+ v(xa.xc2.xb15.q)={vrail} v(xa.xc2.xb15.qb)=0 v(xa.xc3.xb15.q)=0 v(xa.xc3.xb15.qb)={vrail}
+ v(xa.xc4.xb15.q)={vrail} v(xa.xc4.xb15.qb)=0 v(xa.xc5.xb15.q)=0 v(xa.xc5.xb15.qb)={vrail}
+ v(xa.xc6.xb15.q)={vrail} v(xa.xc6.xb15.qb)=0 v(xa.xc7.xb15.q)=0 v(xa.xc7.xb15.qb)={vrail}
+ v(xa.xc8.xb15.q)={vrail} v(xa.xc8.xb15.qb)=0 v(xa.xc9.xb15.q)=0 v(xa.xc9.xb15.qb)={vrail}
+ v(xa.xc10.xb15.q)={vrail} v(xa.xc10.xb15.qb)=0 v(xa.xc11.xb15.q)=0 v(xa.xc11.xb15.qb)={vrail}
+ v(xa.xc12.xb15.q)={vrail} v(xa.xc12.xb15.qb)=0 v(xa.xc13.xb15.q)=0 v(xa.xc13.xb15.qb)={vrail}
+ v(xa.xc14.xb15.q)={vrail} v(xa.xc14.xb15.qb)=0 v(xa.xc15.xb15.q)=0 v(xa.xc15.xb15.qb)={vrail}

.control
set num_threads=1
save i(vvddr) v(vddr)
foreach vr 1.8 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64
  alterparam vrail=$vr
  reset
  tran 1n 200n 0 10n
  let ivddr = -i(vvddr)
  let iavg = -1
  meas tran iavg avg ivddr from=100n to=200n
  let ina = 1e9 * iavg
  let mv = 1000 * $vr
  echo i_na_at_$&mv = $&ina
end
quit 0
.endc
.end
