// gladrv logic: ctrl (CLK_AO) and memctl (CLK). In ngspice the whole of it is one d_cosim instance
// with one input and one output list (netlist/logic_cosim.sp). Icarus's d_cosim interface carries at
// most 32 bits a port, so the lists are split into the ports below, in this order; each port's most
// significant bit comes first in the lists.
`timescale 1ns / 1ps

module gladrv_logic (
  input  logic [19:0] in_host,   // {clk, clk_ao, rst_n, sleep, cal, code0[4:0], cat[1:0], guard[1:0],
                                 //  en, we, a[3:0]}
  input  logic [15:0] in_d,      // d[15:0]
  input  logic [4:0]  in_ana,    // {fail[3:0], abv}
  input  logic [15:0] in_dout,   // sense-amplifier outputs dout[15:0]
  output logic [13:0] out_ctl,   // {code[4:0], sw_on, bleed, boost, cwr, strobe, cal_done, cal_err, alarm,
                                 //  ready}
  output logic [15:0] out_wl,    // wl[15:0]
  output logic [2:0]  out_arr,   // {pre_n, sae, wen}
  output logic [15:0] out_wd,    // wd[15:0]
  output logic [15:0] out_q      // q[15:0]
);

  logic        clk, clk_ao, rst_n, sleep, cal, en, we, abv;
  logic [4:0]  code0;
  logic [1:0]  cat, guard;
  logic [3:0]  a, fail;
  logic [15:0] d, dout;
  assign {clk, clk_ao, rst_n, sleep, cal, code0, cat, guard, en, we, a} = in_host;
  assign d    = in_d;
  assign {fail, abv} = in_ana;
  assign dout = in_dout;

  logic [4:0]  code;
  logic        sw_on, bleed, boost, cwr, strobe, cal_done, cal_err, alarm, ready, busy;
  logic [15:0] wl, wd, q;
  logic        pre_n, sae, wen;
  assign out_ctl = {code, sw_on, bleed, boost, cwr, strobe, cal_done, cal_err, alarm, ready};
  assign out_wl  = wl;
  assign out_arr = {pre_n, sae, wen};
  assign out_wd  = wd;
  assign out_q   = q;

  ctrl u_ctrl (
    .clk_ao, .rst_n, .sleep, .cal, .code0, .cat, .guard, .fail, .abv,
    .code, .sw_on, .bleed, .boost, .cwr, .strobe, .cal_done, .cal_err, .alarm, .busy
  );

  memctl u_memctl (
    .clk, .rst_n, .en, .we, .a, .d, .dout, .busy,
    .wl, .pre_n, .sae, .wen, .wd, .q, .ready
  );

endmodule
