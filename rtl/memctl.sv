// gladrv memory controller, clocked by the host's CLK (10 MHz in benches).
//
// One 16-bit word a row. A request (EN, WE, A, D) is taken at a rising CLK while READY is high. In the
// high phase that follows, the precharge is off, the word line is on and, for a write, the write drivers
// are on. At the falling edge the word line closes and, for a read, the sense amplifiers fire; the
// precharge returns through the analog side's delay cell after the amplifiers have latched. The word read
// is registered at the next rising CLK: a read's Q is valid after the next rising CLK.
//
// READY: low at once while ctrl reports the rail busy (calibration, standby), even with CLK stopped;
// after busy falls, READY rises once WakeCyc CLK cycles have passed, a count that covers the rail's
// return at the slow corner, 0 C. Access while READY is low is ignored: no word line fires (an access
// at a low rail, with the word line at VDD, would disturb the row).
`timescale 1ns / 1ps

module memctl #(
  parameter int unsigned WakeCyc = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic [15:0] dout,     // sense-amplifier outputs, held from one evaluation to the next
  input  logic        busy,     // from ctrl (CLK_AO domain)
  output logic [15:0] wl,
  output logic        pre_n,    // precharge, low = on
  output logic        sae,
  output logic        wen,
  output logic [15:0] wd,
  output logic [15:0] q,
  output logic        ready
);

  // ---- reset: RST_N reaches every register through rst_ni, a wire written as always_comb ----
  // SystemVerilog runs an always_comb once at time zero, after every always_ff has started, so a reset
  // held low from time zero reaches the asynchronous resets as an edge. Read straight from the port, a
  // level that is low from the start with no edge (an Icarus bench that declares RST_N low) reached no
  // register: they stayed unknown until the first CLK edge, and for good where CLK only ran after the
  // reset (the reset test, benches/logic_reset.sv). In gates rst_ni is the same net as rst_n.
  logic rst_ni;
  always_comb rst_ni = rst_n;

  // ---- busy from the always-on domain: set at once, released through two flops ----
  // CLK may be stopped in standby, so busy sets the synchroniser asynchronously: READY falls and
  // access stops at once, and the wake count restarts from zero at the first CLK edges after wake.
  logic busy_s1, busy_s;
  always_ff @(posedge clk or negedge rst_ni or posedge busy) begin
    if (!rst_ni)   begin busy_s1 <= 1'b1; busy_s <= 1'b1; end
    else if (busy) begin busy_s1 <= 1'b1; busy_s <= 1'b1; end
    else           begin busy_s1 <= 1'b0; busy_s <= busy_s1; end
  end

  logic [3:0] wake_cnt_q;
  logic       ready_q;
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      wake_cnt_q <= '0;
      ready_q    <= 1'b0;
    end else if (busy_s) begin
      wake_cnt_q <= '0;
      ready_q    <= 1'b0;
    end else if (wake_cnt_q != 4'(WakeCyc)) begin
      wake_cnt_q <= wake_cnt_q + 4'd1;
      ready_q    <= 1'b0;
    end else begin
      ready_q    <= 1'b1;
    end
  end

  // ---- access phases: toggles on each edge make glitch-free phase windows ----
  // act  = tp ^ tn : from the rising edge of an access to the next falling edge
  // rdph = sn ^ sp : from the falling edge of a read to the next rising edge
  logic       tp_q, tn_q, sp_q, sn_q, we_q;
  logic [3:0] row_q;
  logic [15:0] d_q, q_q;
  logic       act, rdph, go;
  assign go   = en & ready_q & ~busy_s;
  assign act  = tp_q ^ tn_q;
  assign rdph = sn_q ^ sp_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      tp_q  <= 1'b0;
      sp_q  <= 1'b0;
      we_q  <= 1'b0;
      row_q <= '0;
      d_q   <= '0;
      q_q   <= '0;
    end else begin
      if (go) begin
        tp_q  <= ~tp_q;
        we_q  <= we;
        row_q <= a;
        d_q   <= d;
      end
      sp_q <= sn_q;
      if (rdph) q_q <= dout;
    end
  end

  always_ff @(negedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      tn_q <= 1'b0;
      sn_q <= 1'b0;
    end else begin
      tn_q <= tp_q;
      if (act && !we_q) sn_q <= ~sn_q;
    end
  end

  always_comb begin
    wl = '0;
    wl[row_q] = act;
  end
  assign pre_n = act;
  assign wen   = act & we_q;
  assign sae   = rdph;
  assign wd    = d_q;
  assign q     = q_q;
  assign ready = ready_q & ~busy_s;

endmodule
