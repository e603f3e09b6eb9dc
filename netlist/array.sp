* array: the 16x16 6T SRAM macro core: 16 word-line drivers and 16 columns.
* The cell at row r, column c is xc<c>.xb<r>. Leaf cells and the column are instantiated by name;
* a deck includes netlist/column.sp and netlist/array.sp.
*   wlin0..wlin15  word-line requests from kit-cell buffers (1.8 V logic)
*   pre_n, sae, wen shared by all columns; d<c> and dout<c> are column c's data in and out
*   vddr  retention rail (cells, precharge); vdd periphery and word lines; vss ground

.subckt array wlin0 wlin1 wlin2 wlin3 wlin4 wlin5 wlin6 wlin7 wlin8 wlin9 wlin10 wlin11 wlin12 wlin13 wlin14 wlin15
+ pre_n sae wen
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vddr vdd vss
xwl0 wlin0 wl0 vdd vss wl_driver
xwl1 wlin1 wl1 vdd vss wl_driver
xwl2 wlin2 wl2 vdd vss wl_driver
xwl3 wlin3 wl3 vdd vss wl_driver
xwl4 wlin4 wl4 vdd vss wl_driver
xwl5 wlin5 wl5 vdd vss wl_driver
xwl6 wlin6 wl6 vdd vss wl_driver
xwl7 wlin7 wl7 vdd vss wl_driver
xwl8 wlin8 wl8 vdd vss wl_driver
xwl9 wlin9 wl9 vdd vss wl_driver
xwl10 wlin10 wl10 vdd vss wl_driver
xwl11 wlin11 wl11 vdd vss wl_driver
xwl12 wlin12 wl12 vdd vss wl_driver
xwl13 wlin13 wl13 vdd vss wl_driver
xwl14 wlin14 wl14 vdd vss wl_driver
xwl15 wlin15 wl15 vdd vss wl_driver
* Word-line wire capacitance: an ESTIMATE, not extracted. 16 cells at about 2.5 um pitch across
* the row plus about 5 um from the driver is about 45 um of metal 1 (poly only inside each cell);
* at about 0.15 fF/um that is about 7 fF on each word line. The 32 access gates come from the devices.
cwwl0 wl0 vss 7f
cwwl1 wl1 vss 7f
cwwl2 wl2 vss 7f
cwwl3 wl3 vss 7f
cwwl4 wl4 vss 7f
cwwl5 wl5 vss 7f
cwwl6 wl6 vss 7f
cwwl7 wl7 vss 7f
cwwl8 wl8 vss 7f
cwwl9 wl9 vss 7f
cwwl10 wl10 vss 7f
cwwl11 wl11 vss 7f
cwwl12 wl12 vss 7f
cwwl13 wl13 vss 7f
cwwl14 wl14 vss 7f
cwwl15 wl15 vss 7f
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d0 dout0 vddr vdd vss column
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d1 dout1 vddr vdd vss column
xc2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d2 dout2 vddr vdd vss column
xc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d3 dout3 vddr vdd vss column
xc4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d4 dout4 vddr vdd vss column
xc5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d5 dout5 vddr vdd vss column
xc6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d6 dout6 vddr vdd vss column
xc7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d7 dout7 vddr vdd vss column
xc8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d8 dout8 vddr vdd vss column
xc9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d9 dout9 vddr vdd vss column
xc10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d10 dout10 vddr vdd vss column
xc11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d11 dout11 vddr vdd vss column
xc12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d12 dout12 vddr vdd vss column
xc13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d13 dout13 vddr vdd vss column
xc14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d14 dout14 vddr vdd vss column
xc15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_n sae wen d15 dout15 vddr vdd vss column
.ends array
