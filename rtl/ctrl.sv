// gladrv retention controller, clocked by CLK_AO (1 MHz in benches).
//
// Calibrates the standby rail from CODE0 against canary category c (CAT), holds it GUARD codes above
// the highest failing code, and tracks in standby: every StrobePeriod cycles (100 us, 10 kHz) the
// canaries get calibration's own test, a failure of category c raises the code by one, and the code
// never falls.
//
// Per code of a calibration: BLEED (strong sink until the rail passes the tap three codes above the
// target, reported by abv), SETTLE (a count while IMIN and the loop finish: design-review finding R1),
// WRITE (canary rewrite), DWELL (10 us), STROBE, EVAL. At the hold the canaries are rewritten once more
// (R6) before the return to active.
//
// Standby (second design review, L2): the entry and each raise run BLEED and SETTLE to the code, then
// TRACK with the FSM clock gated off. The 7-bit prescaler counts the whole period, the rewrite and dwell
// included: it runs without a stop from the standby entry on and its hit, once every StrobePeriod cycles,
// starts calibration's test from TRACK: WRITE (the same one-cycle CWR), DWELL, STROBE, EVAL. The strobe
// comes WriteCyc + DwellCyc cycles (12 us) after the hit, so strobes are exactly StrobePeriod cycles
// apart, and every standby strobe reads a canary written 11 us before it at the rail it tests (before,
// TRACK strobed on the hit itself, and the first strobe read a canary last written at the entry, which
// could have kept collapsing for 100 us after a dwell that calibration had passed). The test's write
// before the first strobe is also the rewrite at the standby's hold (R6).
//
// Wake (second review of the plan, case 3): SLEEP low in standby turns the switch on and the bleed off
// at once and is latched asynchronously (wake_q) until the FSM has acknowledged it in ACTIVE, so a short
// SLEEP-low pulse is never lost; a later SLEEP high runs the whole entry again.
//
// Errors (design-review finding R7 and the second review's case 5): a hold above code 31, c failing
// at code 31 or never failing down to code 0 end the calibration with CAL_ERR, the switch on and the part
// uncalibrated (standby then holds code 31). In standby, c failing at code 31 turns the switch on and
// raises ALARM.
//
// Every output's inactive level is 0 (switch off, bleed off, no write, no strobe), so an output vector of
// zeros is the standby hold condition: the DC sweeps of the retention bench, in which the co-simulated
// logic is not evaluated, see the array and canaries as they are held in standby.
`timescale 1ns / 1ps

module ctrl #(
  parameter int unsigned SettleWait    = 8,    // cycles allowed for the strong bleed to reach vstop
  parameter int unsigned SettleCyc     = 3,    // cycles for IMIN and the loop to finish three codes
  parameter int unsigned WriteCyc      = 2,    // canary write: one cycle high, one to let vvc settle
  parameter int unsigned DwellCyc      = 10,   // 10 us dwell at 1 MHz
  parameter int unsigned StrobePeriod  = 100   // 100 us between standby strobes (10 kHz)
) (
  input  logic       clk_ao,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       cal,
  input  logic [4:0] code0,
  input  logic [1:0] cat,
  input  logic [1:0] guard,
  input  logic [3:0] fail,
  input  logic       abv,        // rail above the tap three codes over the target (bleed comparator)
  output logic [4:0] code,
  output logic       sw_on,      // power switch, high = on (a kit inverter makes the gate's sw_n)
  output logic       bleed,
  output logic       boost,
  output logic       cwr,        // canary write, high = write (a kit inverter makes cwr_n)
  output logic       strobe,
  output logic       cal_done,
  output logic       cal_err,
  output logic       alarm,
  output logic       busy        // rail not at VDD for access; falls at once on a wake request
);

  typedef enum logic [3:0] {
    S_ACTIVE, S_BLEED, S_SETTLE, S_WRITE, S_DWELL, S_STROBE, S_EVAL, S_TRACK, S_ALARM
  } state_e;

  // ---- reset: RST_N reaches every register through rst_ni, a wire written as always_comb ----
  // SystemVerilog runs an always_comb once at time zero, after every always_ff has started, so a reset
  // held low from time zero reaches the asynchronous resets as an edge. Read straight from the port, a
  // level that is low from the start with no edge (an Icarus bench that declares RST_N low) reached no
  // register: they stayed unknown until the first CLK_AO edge (the reset test, benches/logic_reset.sv).
  // In gates rst_ni is the same net as rst_n.
  logic rst_ni;
  always_comb rst_ni = rst_n;

  // ---- inputs from other domains: two-flop synchronisers on the free-running clock ----
  logic sleep_s1, sleep_s, cal_s1, cal_s, cal_s_d, abv_s1, abv_s;
  always_ff @(posedge clk_ao or negedge rst_ni) begin
    if (!rst_ni) begin
      sleep_s1 <= 1'b0; sleep_s <= 1'b0;
      cal_s1   <= 1'b0; cal_s   <= 1'b0; cal_s_d <= 1'b0;
      abv_s1   <= 1'b0; abv_s   <= 1'b0;
    end else begin
      sleep_s1 <= sleep; sleep_s <= sleep_s1;
      cal_s1   <= cal;   cal_s   <= cal_s1;   cal_s_d <= cal_s;
      abv_s1   <= abv;   abv_s   <= abv_s1;
    end
  end
  logic cal_rise;
  assign cal_rise = cal_s & ~cal_s_d;

  // ---- FSM registers (on the gated clock) ----
  state_e     state_q, state_d;
  logic       mode_cal_q, mode_cal_d;     // 1: calibration, 0: standby (when not ACTIVE)
  logic       dir_up_q, dir_up_d;         // calibration search direction
  logic       first_q, first_d;           // first code of a calibration
  logic       hold_ph_q, hold_ph_d;       // calibration is moving to the hold code
  logic       calib_q, calib_d;           // part calibrated
  logic [4:0] code_q, code_d;             // code applied to the DAC
  logic [4:0] hold_q, hold_d;             // calibrated (and tracked) hold code
  logic [3:0] cnt_q, cnt_d;
  logic       sw_n_q, sw_n_d, bleed_q, bleed_d, boost_q, boost_d, cwr_q, cwr_d, strobe_q, strobe_d;
  logic       done_q, done_d, err_q, err_d, alarm_q, alarm_d;
  logic       pend_cal_q, pend_cal_d;     // CAL seen in standby: return to active first
  logic       fail_q;                     // detector output, sampled at the end of the strobe

  // ---- wake request: set at once by SLEEP low in standby, held until acknowledged ----
  // stby_q is a flop of its own: a decode of state and mode would glitch while they change together
  // and set wake_q through its asynchronous input.
  logic stby_q, stby_d, stby, wake_set, wake_q, wake, wake_ack;
  assign stby     = stby_q;
  assign stby_d   = (state_d != S_ACTIVE) & ~mode_cal_d;
  assign wake_set = stby_q & ~sleep;
  assign wake     = wake_set | wake_q;
  assign wake_ack = (state_q == S_ACTIVE);
  always_ff @(posedge clk_ao or negedge rst_ni or posedge wake_set) begin
    if (!rst_ni)       wake_q <= 1'b0;
    else if (wake_set) wake_q <= 1'b1;
    else if (wake_ack) wake_q <= 1'b0;
  end

  // ---- 7-bit prescaler for the standby test; the FSM clock is gated off in TRACK between hits ----
  // It runs through the whole standby (entry, raises, rewrite, dwell, strobe), so the period from
  // strobe to strobe is StrobePeriod cycles whatever the FSM does inside it; it is held at zero outside
  // standby and in ALARM.
  logic [6:0] presc_q;
  logic       presc_hit, presc_run;
  assign presc_run = stby_q & (state_q != S_ALARM);
  assign presc_hit = presc_run & (presc_q == 7'(StrobePeriod - 1));
  always_ff @(posedge clk_ao or negedge rst_ni) begin
    if (!rst_ni)                      presc_q <= '0;
    else if (!presc_run || presc_hit) presc_q <= '0;
    else                              presc_q <= presc_q + 7'd1;
  end

  // The FSM clock runs while a CAL seen in standby is pending (pend_cal_q): CAL's edge alone opens the
  // gate for one cycle, which only sets pend_cal_q; without it in the enable, the return to active
  // (and CAL_DONE's clearing) waited for the next prescaler hit, up to 100 us (the logic bench's case
  // cal_in_standby).
  logic gate_en, gclk;
  assign gate_en = (state_q != S_TRACK) | presc_hit | wake | ~sleep_s | cal_rise | pend_cal_q;
  sky130_fd_sc_hd__dlclkp_1 u_icg (.GCLK(gclk), .GATE(gate_en), .CLK(clk_ao));

  // ---- helpers ----
  logic       fail_c;
  logic [5:0] hold_dn, hold_up;           // six bits: a hold above 31 is an error, not a wrap
  assign fail_c  = fail_q;
  assign hold_dn = {1'b0, code_q} + {4'b0, guard};           // stop + G
  assign hold_up = {1'b0, code_q} - 6'd1 + {4'b0, guard};    // highest failing code + G

  always_ff @(posedge gclk or negedge rst_ni) begin
    if (!rst_ni) fail_q <= 1'b0;
    else if (state_q == S_STROBE) fail_q <= fail[cat];
  end

  // ---- next state ----
  always_comb begin
    state_d    = state_q;
    mode_cal_d = mode_cal_q;
    dir_up_d   = dir_up_q;
    first_d    = first_q;
    hold_ph_d  = hold_ph_q;
    calib_d    = calib_q;
    code_d     = code_q;
    hold_d     = hold_q;
    cnt_d      = cnt_q;
    sw_n_d     = sw_n_q;
    bleed_d    = bleed_q;
    boost_d    = boost_q;
    cwr_d      = 1'b0;
    strobe_d   = 1'b0;
    done_d     = done_q;
    err_d      = err_q;
    alarm_d    = alarm_q;
    pend_cal_d = pend_cal_q | (cal_rise & (state_q != S_ACTIVE) & ~mode_cal_q);

    case (state_q)
      S_ACTIVE: begin
        sw_n_d  = 1'b0;
        bleed_d = 1'b0;
        boost_d = 1'b0;
        code_d  = calib_q ? hold_q : 5'd31;
        if (cal_rise || pend_cal_q) begin
          pend_cal_d = 1'b0;
          mode_cal_d = 1'b1;
          first_d    = 1'b1;
          dir_up_d   = 1'b0;
          hold_ph_d  = 1'b0;
          calib_d    = 1'b0;
          done_d     = 1'b0;
          err_d      = 1'b0;
          code_d     = code0;
          sw_n_d     = 1'b1;
          bleed_d    = 1'b1;
          boost_d    = 1'b1;
          cnt_d      = '0;
          state_d    = S_BLEED;
        end else if (sleep_s && !wake_q) begin
          mode_cal_d = 1'b0;
          alarm_d    = 1'b0;
          code_d     = calib_q ? hold_q : 5'd31;
          sw_n_d     = 1'b1;
          bleed_d    = 1'b1;
          boost_d    = 1'b1;
          cnt_d      = '0;
          state_d    = S_BLEED;
        end
      end

      // strong bleed until the comparator says the rail is at vstop, or the wait runs out; abv is
      // read only after its two synchroniser stages have seen the comparator enabled
      S_BLEED: begin
        cnt_d = cnt_q + 4'd1;
        if ((cnt_q >= 4'd2 && !abv_s) || cnt_q == 4'(SettleWait - 1)) begin
          bleed_d = 1'b0;
          cnt_d   = '0;
          state_d = S_SETTLE;
        end
      end

      // calibration: the canary write follows; standby: the rail is at the code, wait for the hit
      S_SETTLE: begin
        cnt_d = cnt_q + 4'd1;
        if (cnt_q == 4'(SettleCyc - 1)) begin
          cnt_d = '0;
          if (mode_cal_q) begin
            cwr_d   = 1'b1;
            state_d = S_WRITE;
          end else begin
            boost_d = 1'b0;
            state_d = S_TRACK;
          end
        end
      end

      S_WRITE: begin
        cnt_d = cnt_q + 4'd1;
        if (cnt_q == 4'(WriteCyc - 1)) begin
          cnt_d = '0;
          if (mode_cal_q && hold_ph_q) begin
            // canaries rewritten at the hold (R6): calibration done, back to full rail
            calib_d = 1'b1;
            done_d  = 1'b1;
            state_d = S_ACTIVE;
          end else begin
            // a calibration code, or the standby test started by the prescaler's hit
            state_d = S_DWELL;
          end
        end
      end

      S_DWELL: begin
        cnt_d = cnt_q + 4'd1;
        if (cnt_q == 4'(DwellCyc - 1)) begin
          cnt_d    = '0;
          strobe_d = 1'b1;
          state_d  = S_STROBE;
        end
      end

      S_STROBE: state_d = S_EVAL;

      S_EVAL: begin
        first_d = 1'b0;
        if (mode_cal_q) begin
          if (first_q) begin
            if (fail_c) begin
              dir_up_d = 1'b1;
              if (code_q == 5'd31) begin err_d = 1'b1; state_d = S_ACTIVE; end
              else begin code_d = code_q + 5'd1; bleed_d = 1'b1; state_d = S_BLEED; end
            end else if (code_q == 5'd0) begin
              err_d = 1'b1; state_d = S_ACTIVE;
            end else begin
              code_d = code_q - 5'd1; bleed_d = 1'b1; state_d = S_BLEED;
            end
          end else if (!dir_up_q) begin
            if (fail_c) begin
              if (hold_dn > 6'd31) begin err_d = 1'b1; state_d = S_ACTIVE; end
              else begin
                hold_d = hold_dn[4:0]; code_d = hold_dn[4:0]; hold_ph_d = 1'b1;
                bleed_d = 1'b1; state_d = S_BLEED;
              end
            end else if (code_q == 5'd0) begin
              err_d = 1'b1; state_d = S_ACTIVE;
            end else begin
              code_d = code_q - 5'd1; bleed_d = 1'b1; state_d = S_BLEED;
            end
          end else begin
            if (fail_c) begin
              if (code_q == 5'd31) begin err_d = 1'b1; state_d = S_ACTIVE; end
              else begin code_d = code_q + 5'd1; bleed_d = 1'b1; state_d = S_BLEED; end
            end else if (hold_up > 6'd31) begin
              err_d = 1'b1; state_d = S_ACTIVE;
            end else begin
              hold_d = hold_up[4:0]; code_d = hold_up[4:0]; hold_ph_d = 1'b1;
              bleed_d = 1'b1; state_d = S_BLEED;
            end
          end
        end else begin
          // standby tracking: the code only rises
          if (!fail_c) begin
            state_d = S_TRACK;
          end else if (code_q == 5'd31) begin
            alarm_d = 1'b1; sw_n_d = 1'b0; state_d = S_ALARM;
          end else begin
            code_d = code_q + 5'd1; hold_d = code_q + 5'd1;
            boost_d = 1'b1; bleed_d = 1'b1; state_d = S_BLEED;
          end
        end
      end

      // the hit starts calibration's test: rewrite (CWR as in calibration), dwell, strobe
      S_TRACK: begin
        if (presc_hit) begin
          cnt_d   = '0;
          cwr_d   = 1'b1;
          state_d = S_WRITE;
        end
      end

      S_ALARM: sw_n_d = 1'b0;   // switch on: data kept at full rail until wake

      default: state_d = S_ACTIVE;
    endcase

    // a wake request or a pending CAL in standby returns to active first
    if (stby && (wake_q || pend_cal_q)) begin
      state_d = S_ACTIVE;
      sw_n_d  = 1'b0;
      bleed_d = 1'b0;
      boost_d = 1'b0;
    end
  end

  always_ff @(posedge gclk or negedge rst_ni) begin
    if (!rst_ni) begin
      stby_q     <= 1'b0;
      state_q    <= S_ACTIVE;
      mode_cal_q <= 1'b0;
      dir_up_q   <= 1'b0;
      first_q    <= 1'b0;
      hold_ph_q  <= 1'b0;
      calib_q    <= 1'b0;
      code_q     <= 5'd31;
      hold_q     <= 5'd31;
      cnt_q      <= '0;
      sw_n_q     <= 1'b0;
      bleed_q    <= 1'b0;
      boost_q    <= 1'b0;
      cwr_q      <= 1'b0;
      strobe_q   <= 1'b0;
      done_q     <= 1'b0;
      err_q      <= 1'b0;
      alarm_q    <= 1'b0;
      pend_cal_q <= 1'b0;
    end else begin
      stby_q     <= stby_d;
      state_q    <= state_d;
      mode_cal_q <= mode_cal_d;
      dir_up_q   <= dir_up_d;
      first_q    <= first_d;
      hold_ph_q  <= hold_ph_d;
      calib_q    <= calib_d;
      code_q     <= code_d;
      hold_q     <= hold_d;
      cnt_q      <= cnt_d;
      sw_n_q     <= sw_n_d;
      bleed_q    <= bleed_d;
      boost_q    <= boost_d;
      cwr_q      <= cwr_d;
      strobe_q   <= strobe_d;
      done_q     <= done_d;
      err_q      <= err_d;
      alarm_q    <= alarm_d;
      pend_cal_q <= pend_cal_d;
    end
  end

  // ---- outputs: SLEEP low in standby acts at once on the switch, the bleed and busy ----
  assign code     = code_q;
  assign sw_on    = ~(sw_n_q & ~wake);
  assign bleed    = bleed_q & ~wake;
  assign boost    = boost_q & ~wake;
  assign cwr      = cwr_q;
  assign strobe   = strobe_q;
  assign cal_done = done_q;
  assign cal_err  = err_q;
  assign alarm    = alarm_q;
  assign busy     = (state_q != S_ACTIVE) & ~wake;

endmodule
