* the instance of the four-cell netlist, as netlist/logic_cells.sp writes it, for the power bench's tests
xlogic
+ clk_ao d rst_n
+ q_o
+ vdd vss gladrv_logic_cells
