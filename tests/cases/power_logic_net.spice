* a three-cell netlist in the form flow/netlist_spice.tcl writes, for the power bench's tests
.subckt gladrv_logic_cells in_a in_b out_y vdd vss
x0 in_a n1 vss vss vdd vdd n2 sky130_fd_sc_hd__nand2_1
x1 in_b vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
x2 n2 vss vss vdd vdd out_y sky130_fd_sc_hd__inv_1
.ends gladrv_logic_cells
