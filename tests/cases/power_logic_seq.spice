* a four-cell netlist with a clock gate, in the form flow/netlist_spice.tcl writes, for the power bench's tests:
* x1 on the clock, x2 on the gated clock gclk, x0 the clock gate, x3 its enable from x1
.subckt gladrv_logic_cells in_clk in_d in_rst out_q vdd vss
x0 in_clk en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1
x1 in_clk in_d in_rst vss vss vdd vdd n1 sky130_fd_sc_hd__dfrtp_1
x2 gclk n1 in_rst vss vss vdd vdd out_q sky130_fd_sc_hd__dfrtp_1
x3 n1 vss vss vdd vdd en sky130_fd_sc_hd__inv_1
.ends gladrv_logic_cells
