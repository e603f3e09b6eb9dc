* gladrv: canary-tracked retention supply for a 16x16 6T SRAM macro (top level, hand-written).
* Ports as the architecture lists them; the body is netlist/gladrv_core.sp, the blocks below it are
* netlist/regulator.sp, netlist/canary_bank.sp and netlist/array.sp over the xschem leaf cells.

.include netlist/regulator.sp
.include netlist/canary_bank.sp
.include netlist/column.sp
.include netlist/array.sp

.subckt gladrv vdd vss vref vddr clk en we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ sleep ready clk_ao rst_n cal code0_4 code0_3 code0_2 code0_1 code0_0
+ cat1 cat0 guard1 guard0 code4 code3 code2 code1 code0 cal_done cal_err alarm
.include netlist/gladrv_core.sp
.include netlist/logic_cosim.sp
.ends gladrv
