* four kit cells' pin orders (sky130_fd_sc_hd.spice; nand2_1's header continued on a second line),
* for tests/flow.test
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends
.SUBCKT sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
.ends
