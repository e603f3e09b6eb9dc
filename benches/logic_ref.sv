// logic_ref: the reference of gladrv's specified control behaviour, for the logic bench
// (benches/logic_tb.sv). It is written from the specification and the architecture (its modes, errors
// and limits), design review R6, R7 and L2 and the second review's S3 and S5, not from rtl/ctrl.sv: a
// plain behavioural model of what the part must do, at the level of modes and canary tests.
//
// Time: the reference keeps no clock. The host's pins move it between modes (RST_N low, CAL's rising
// edge, SLEEP), and each canary test of the part under test (write, dwell, strobe; `test` is the
// detectors' STROBE, and the reference decides on its falling edge) advances a calibration or a standby
// by one decision. The bench checks the timing of the tests against the specification (10 us dwell
// after the write; one test every 100 us in standby) and compares the part's code at each test, and
// its outputs at settled points, with the reference's.
//
// The canaries: fmap[32 i + k] is 1 where category i fails at code k under calibration's own test. The
// reference reads ideal canaries, rewritten before every test as the specification asks; the bench's
// canary model keeps a collapsed cell collapsed until it is rewritten, so a rewrite the part leaves out
// shows as a decision that differs from the reference's.
//
// Readings of the specification that it leaves open, kept here on purpose:
//   - CAL's rising edge during a calibration is ignored; in standby or ALARM it returns to active and
//     starts the calibration (the part turns the switch on first; the bench checks that).
//   - SLEEP high during a calibration takes effect when the calibration ends.
//   - ALARM stands until RST_N or the next standby entry; CAL_DONE and CAL_ERR stand until the next
//     calibration starts or RST_N.
//   - A raise in standby raises the held code for good: the next standby starts from it.
//   - CODE shows the held code outside a calibration: the calibrated hold, or 31 uncalibrated.
`timescale 1ns / 1ps

module logic_ref (
  input  logic             rst_n,
  input  logic             sleep,
  input  logic             cal,
  input  logic [4:0]       code0,
  input  logic [1:0]       cat,
  input  logic [1:0]       guard,
  input  logic             test,        // a canary test of the part: decided on its falling edge
  input  logic [127:0]     fmap,        // fmap[32 i + k]: category i fails at code k
  output logic [1:0]       mode,        // M_ACTIVE, M_CAL, M_STANDBY, M_ALARM
  output logic [4:0]       code,        // the code of the next test; the held code outside a calibration
  output logic [4:0]       hold,        // the calibrated (and tracked) hold code
  output logic             calibrated,
  output logic             cal_done,
  output logic             cal_err,
  output logic             alarm,
  output logic             sw_on,       // the power switch once the part has settled in its mode
  output int unsigned      stray_tests  // tests seen outside a calibration and a standby
);

  localparam logic [1:0] M_ACTIVE = 2'd0, M_CAL = 2'd1, M_STANDBY = 2'd2, M_ALARM = 2'd3;

  logic first;    // the next calibration test is the one at CODE0
  logic up;       // the calibration steps up (c failed at CODE0)

  assign sw_on = (mode == M_ACTIVE) || (mode == M_ALARM);

  // the held code outside a calibration
  function automatic logic [4:0] held();
    return calibrated ? hold : 5'd31;
  endfunction

  task automatic reset_state();
    mode        = M_ACTIVE;
    calibrated  = 1'b0;
    hold        = 5'd31;
    code        = 5'd31;
    cal_done    = 1'b0;
    cal_err     = 1'b0;
    alarm       = 1'b0;
    first       = 1'b0;
    up          = 1'b0;
  endtask

  // calibration ends without a usable code: switch on, part uncalibrated (standby then holds 31)
  task automatic cal_error();
    cal_err    = 1'b1;
    calibrated = 1'b0;
    mode       = M_ACTIVE;
    code       = held();
  endtask

  // calibration ends at hold h (the highest failing code plus G), unless that is above code 31
  task automatic cal_finish(input int h);
    if (h > 31) begin
      cal_error();
    end else begin
      hold       = 5'(h);
      calibrated = 1'b1;
      cal_done   = 1'b1;
      mode       = M_ACTIVE;
      code       = hold;
    end
  endtask

  // one calibration decision on the test at `code` (spec: step down from CODE0 to the first code where
  // c fails, hold = stop + G; architecture and S5: if c fails at CODE0, step up until it passes, hold =
  // the highest failing code + G; R7: no failure down to code 0, or c failing at 31, is CAL_ERR)
  task automatic cal_decide(input logic f);
    int k;
    k = int'(code);
    if (first) begin
      first = 1'b0;
      up    = f;
    end else if (!up && f) begin
      cal_finish(k + int'(guard));
      return;
    end else if (up && !f) begin
      cal_finish(k - 1 + int'(guard));
      return;
    end
    if (up) begin
      if (k == 31) cal_error();
      else         code = 5'(k + 1);
    end else begin
      if (k == 0)  cal_error();
      else         code = 5'(k - 1);
    end
  endtask

  // one standby decision (L2, R7): a failure of c raises the code by one; at code 31 it turns the
  // switch on and raises ALARM; the code never falls
  task automatic standby_decide(input logic f);
    if (!f) return;
    if (code == 5'd31) begin
      alarm = 1'b1;
      mode  = M_ALARM;
    end else begin
      code = code + 5'd1;
      hold = code;
    end
  endtask

  task automatic enter_standby();
    mode  = M_STANDBY;
    alarm = 1'b0;
    code  = held();
  endtask

  initial begin
    reset_state();
    stray_tests = 0;
  end

  // RST_N: asynchronous reset of both domains (a level: the reference holds its reset state while low)
  always @(rst_n) if (!rst_n) reset_state();

  // CAL's rising edge starts a calibration from CODE0 (from standby or ALARM: active first, then this)
  always @(posedge cal) begin
    if (rst_n && mode != M_CAL) begin
      mode       = M_CAL;
      first      = 1'b1;
      up         = 1'b0;
      calibrated = 1'b0;
      cal_done   = 1'b0;
      cal_err    = 1'b0;
      code       = code0;
    end
  end

  // SLEEP high asks for standby from active; SLEEP low wakes from standby or ALARM
  always @(sleep or mode or rst_n) begin
    if (rst_n && sleep && mode == M_ACTIVE) enter_standby();
    else if (rst_n && !sleep && (mode == M_STANDBY || mode == M_ALARM)) begin
      mode = M_ACTIVE;
      code = held();
    end
  end

  // a test of the part: the reference decides with ideal canaries at its own code
  always @(negedge test) begin
    if (rst_n) begin
      case (mode)
        M_CAL:     cal_decide(fmap[{cat, code}]);
        M_STANDBY: standby_decide(fmap[{cat, code}]);
        default:   stray_tests++;
      endcase
    end
  end

endmodule
