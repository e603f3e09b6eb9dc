// logic_reset: the reset test of gladrv's logic in Icarus (the row logic_reset). RST_N is asserted with
// every input at a legal value and each clock in a state the specification allows (CLK_AO free-running
// at 1 MHz, or not yet running at power-up; CLK stopped, low or high), and every output bit of
// gladrv_logic (65: out_ctl, out_wl, out_arr, out_wd, out_q) is checked for X or Z (===) at fixed
// checkpoints during and after the reset. Three parts, each its own instance:
//   Z  power-up: RST_N low from time zero (a value with no edge, as a simulator starts a pin held
//      low), both clocks stopped low until 2 us, then CLK_AO runs; RST_N high at 4 us, CLK stays
//      stopped. Checkpoints 0.1, 1.9, 3.0 us (in reset), 6.0, 10.0 us (released).
//   E  in an access: a reset pulse at 0.3 to 2.3 us, CLK from 3 us, a write requested at every edge
//      once READY is high, CLK stopped high 20 ns after a rising edge (a word line on), RST_N low at
//      12.2 us. Checkpoints 12.21, 13.0, 14.0 us (in reset), 15.0, 18.0 us (released at 14.5 us, CLK
//      still stopped high).
//   S  in standby: a reset pulse at 0.3 to 2.3 us, SLEEP high at 3 us (an uncalibrated standby at code
//      31, the controller's clock gated while it tracks), CLK stopped low, RST_N low at 20 us.
//      Checkpoints 20.01, 21.0, 22.0 us (in reset), 24.0, 30.0 us (released at 23 us with SLEEP high).
// Prints a line for each checkpoint with an unknown bit, then `unknown_outputs = N` (output bits
// unknown or floating at any checkpoint, counted once a part and summed over the parts) and
// `checks = M` (checkpoints). No loop waits on the logic: the test ends at 32 us whatever it does.
`timescale 1ns / 1ps

module logic_reset;

  localparam int NOut = 14 + 16 + 3 + 16 + 16;

  // ---- part Z: power-up with RST_N low from time zero ----
  logic        z_clk = 1'b0, z_clk_ao = 1'b0, z_rst_n = 1'b0;
  wire  [13:0] z_ctl;
  wire  [15:0] z_wl, z_wd, z_q;
  wire  [2:0]  z_arr;
  gladrv_logic u_z (
    .in_host ({z_clk, z_clk_ao, z_rst_n, 1'b0, 1'b0, 5'd14, 2'd3, 2'd1, 1'b0, 1'b0, 4'd0}),
    .in_d    (16'd0), .in_ana (5'd0), .in_dout (16'd0),
    .out_ctl (z_ctl), .out_wl (z_wl), .out_arr (z_arr), .out_wd (z_wd), .out_q (z_q)
  );
  initial begin
    #2000;
    forever begin #500 z_clk_ao = 1'b1; #500 z_clk_ao = 1'b0; end
  end
  initial #4000 z_rst_n = 1'b1;

  // ---- part E: reset in an access, CLK stopped high ----
  logic        e_clk = 1'b0, e_clk_ao = 1'b0, e_rst_n = 1'b0, e_run = 1'b0, e_en = 1'b0, e_we = 1'b0;
  logic [15:0] e_d = 16'h0000;
  wire  [13:0] e_ctl;
  wire  [15:0] e_wl, e_wd, e_q;
  wire  [2:0]  e_arr;
  gladrv_logic u_e (
    .in_host ({e_clk, e_clk_ao, e_rst_n, 1'b0, 1'b0, 5'd14, 2'd3, 2'd1, e_en, e_we, 4'd7}),
    .in_d    (e_d), .in_ana (5'd0), .in_dout (16'h0f0f),
    .out_ctl (e_ctl), .out_wl (e_wl), .out_arr (e_arr), .out_wd (e_wd), .out_q (e_q)
  );
  always #500 e_clk_ao = ~e_clk_ao;
  always #50 if (e_run) e_clk = ~e_clk;
  initial begin
    #300  e_rst_n = 1'b1;
    #300  e_rst_n = 1'b0;
    #1700 e_rst_n = 1'b1;
    #710  e_run = 1'b1;                      // 3.01 us: CLK runs, rising at 3.05 us + k x 0.1 us
    e_en = 1'b1; e_we = 1'b1; e_d = 16'ha55a;
    #9060 e_run = 1'b0;                      // 12.07 us: 20 ns after the rising edge at 12.05 us
    #130  e_rst_n = 1'b0;                    // 12.2 us
    #2300 e_rst_n = 1'b1;                    // 14.5 us
  end

  // ---- part S: reset in standby, CLK stopped low ----
  logic        s_clk_ao = 1'b0, s_rst_n = 1'b0, s_sleep = 1'b0;
  wire  [13:0] s_ctl;
  wire  [15:0] s_wl, s_wd, s_q;
  wire  [2:0]  s_arr;
  gladrv_logic u_s (
    .in_host ({1'b0, s_clk_ao, s_rst_n, s_sleep, 1'b0, 5'd14, 2'd3, 2'd1, 1'b0, 1'b0, 4'd0}),
    .in_d    (16'd0), .in_ana (5'd0), .in_dout (16'd0),
    .out_ctl (s_ctl), .out_wl (s_wl), .out_arr (s_arr), .out_wd (s_wd), .out_q (s_q)
  );
  always #500 s_clk_ao = ~s_clk_ao;
  initial begin
    #300   s_rst_n = 1'b1;
    #300   s_rst_n = 1'b0;
    #1700  s_rst_n = 1'b1;
    #700   s_sleep = 1'b1;                   // 3 us
    #17000 s_rst_n = 1'b0;                   // 20 us
    #3000  s_rst_n = 1'b1;                   // 23 us
  end

  // ---- the checkpoints ----
  logic [NOut-1:0] z_seen = '0, e_seen = '0, s_seen = '0;
  int              checkpoints = 0;

  function automatic logic [NOut-1:0] unknown_bits(input logic [NOut-1:0] v);
    logic [NOut-1:0] u;
    for (int i = 0; i < NOut; i++) u[i] = (v[i] === 1'bx) || (v[i] === 1'bz);
    return u;
  endfunction

  function automatic int ones(input logic [NOut-1:0] v);
    int n;
    n = 0;
    for (int i = 0; i < NOut; i++) if (v[i] === 1'b1) n++;
    return n;
  endfunction

  task automatic look(input string part, input logic [NOut-1:0] v, inout logic [NOut-1:0] seen);
    logic [NOut-1:0] u;
    checkpoints++;
    u = unknown_bits(v);
    seen = seen | u;
    if (ones(u) > 0)
      $display("reset %s at %0.2f us: %0d output bits unknown or floating: ctl %b wl %b arr %b wd %b q %b",
               part, $realtime / 1000.0, ones(u), v[64:51], v[50:35], v[34:32], v[31:16], v[15:0]);
  endtask

  initial begin
    #100   look("Z", {z_ctl, z_wl, z_arr, z_wd, z_q}, z_seen);
    #1800  look("Z", {z_ctl, z_wl, z_arr, z_wd, z_q}, z_seen);
    #1100  look("Z", {z_ctl, z_wl, z_arr, z_wd, z_q}, z_seen);
    #3000  look("Z", {z_ctl, z_wl, z_arr, z_wd, z_q}, z_seen);
    #4000  look("Z", {z_ctl, z_wl, z_arr, z_wd, z_q}, z_seen);
  end
  initial begin
    #12210 look("E", {e_ctl, e_wl, e_arr, e_wd, e_q}, e_seen);
    #790   look("E", {e_ctl, e_wl, e_arr, e_wd, e_q}, e_seen);
    #1000  look("E", {e_ctl, e_wl, e_arr, e_wd, e_q}, e_seen);
    #1000  look("E", {e_ctl, e_wl, e_arr, e_wd, e_q}, e_seen);
    #3000  look("E", {e_ctl, e_wl, e_arr, e_wd, e_q}, e_seen);
  end
  initial begin
    #20010 look("S", {s_ctl, s_wl, s_arr, s_wd, s_q}, s_seen);
    #990   look("S", {s_ctl, s_wl, s_arr, s_wd, s_q}, s_seen);
    #1000  look("S", {s_ctl, s_wl, s_arr, s_wd, s_q}, s_seen);
    #2000  look("S", {s_ctl, s_wl, s_arr, s_wd, s_q}, s_seen);
    #6000  look("S", {s_ctl, s_wl, s_arr, s_wd, s_q}, s_seen);
  end

  // what the parts were doing when their reset came (a note, not a figure)
  initial begin
    #12190 $display("part E before its reset: word lines %h, READY %b", e_wl, e_ctl[0]);
    #7810  $display("part S before its reset: code %0d, switch %b, READY %b", s_ctl[13:9], s_ctl[8], s_ctl[0]);
  end

  initial begin
    #32000;
    $display("unknown_outputs = %0d", ones(z_seen) + ones(e_seen) + ones(s_seen));
    $display("checks = %0d", checkpoints);
    $finish;
  end

endmodule
