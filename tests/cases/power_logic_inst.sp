* the instance of the three-cell netlist, as netlist/logic_cells.sp writes it, for the power bench's tests
xlogic
+ clk_ao sleep
+ strobe_o
+ vdd vss gladrv_logic_cells
