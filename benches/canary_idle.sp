canary_idle: standby currents of the canary bank: from the rail vddr, and from vdd between strobes
*
* What it measures: the bank at a 0.36 V rail (near the hold rail at tt), written once at 2 us,
* strobed once at 13 us, then left alone; the currents are averaged from 20 us to 40 us (idle
* currents come from a transient: a DC operating point can leave the latches metastable).
* bank_vddr_na: current into the bank from vddr (the four tiles: sinks, cells, leakage);
* bank_vdd_na: current from vdd into the bank (the four detectors; the tiles draw nothing from vdd).
* The sink bias diode and the logic buffers are the bench's and are not counted.
*
* Circuit: netlist/canary_bank.sp (4 canary tiles, 4 detectors), schematic leaves.

.include netlist/canary_bank.sp

.param rail=0.36
vrail vddr 0 {rail}
vsup vdd_s 0 {vdd}
* the bank's vdd is measured apart from the bench's own (bias, buffers)
vmeas vdd_s vdd_bank 0

ibias vdd_s vbn 5n
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

vc1 vc1_s 0 0.04
rc1 vc1_s vctrl1 75k
vc2 vc2_s 0 0.08
rc2 vc2_s vctrl2 140k
vc3 vc3_s 0 0.12
rc3 vc3_s vctrl3 200k

vcwr cwr_l 0 PULSE(0 {vdd} 2u 1n 1n 1u 1)
vstb stb_l 0 PULSE(0 {vdd} 13u 1n 1n 0.5u 1)
xbcwr cwr_l 0 0 vdd_s vdd_s cwr sky130_fd_sc_hd__buf_2
xicwr cwr_l 0 0 vdd_s vdd_s cwr_n sky130_fd_sc_hd__inv_2
xbstb stb_l 0 0 vdd_s vdd_s strobe sky130_fd_sc_hd__buf_2

xbank vddr vdd_bank 0 vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

.nodeset v(xbank.q0)=0.36 v(xbank.qb0)=0 v(xbank.q1)=0.36 v(xbank.qb1)=0
+ v(xbank.q2)=0.36 v(xbank.qb2)=0 v(xbank.q3)=0.36 v(xbank.qb3)=0
.save i(vrail) i(vmeas) v(fail0) v(fail1) v(fail2) v(fail3)
.options reltol=1e-4 abstol=1e-15 chgtol=1e-17

.control
set num_threads=1
tran 50n 40u 0 0.2u
meas tran ivddr AVG i(vrail) FROM=20u TO=40u
meas tran ivdd AVG i(vmeas) FROM=20u TO=40u
let bank_vddr_na = -1e9 * ivddr
let bank_vdd_na = 1e9 * ivdd
echo "bank_vddr_na = $&bank_vddr_na"
echo "bank_vdd_na = $&bank_vdd_na"
quit 0
.endc
.end
