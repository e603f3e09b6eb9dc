// logic_tb: the self-checking bench of gladrv's logic (ctrl and memctl through gladrv_logic, the top
// that the whole circuit co-simulates), in Icarus, against the reference of the specified behaviour
// (benches/logic_ref.sv). benches/logic.tcl compiles and runs it (the row logic_bench).
//
// Around the logic:
//   - CLK_AO free-running at 1 MHz (rising at 0.5 us + k us); the host's CLK at 10 MHz, run only where
//     a case needs it and stopped low otherwise (it may stop in standby).
//   - A canary model: category i's centre cell collapses wherever the held code is at or below its
//     threshold thr[i] (set per case; -1: at no code), or always where stuck[i] is set; a collapsed cell
//     stays collapsed until a canary write (CWR) at a code where it holds; the detectors decide on
//     STROBE's rising edge and hold FAIL[3:0] until the next strobe. A write the logic leaves out thus
//     shows as a stale failure.
//   - A rail model for the bleed comparator ABV: VDDR at 1.8 V with the switch on, falling 1 V/us with
//     BLEED, then 20 mV/us (IMIN) to the target 0.2 V + 20 mV x CODE; ABV = rail above the tap three
//     codes over the target.
//   - An array model for the data path: a word line with WEN writes WD into its row; SAE's rising edge
//     puts the row of the last word line on DOUT.
//
// Checks (each prints one line when it fails; the bench ends with `failures = N` and `checks = M`):
//   - at every canary test (STROBE rising): a test only in a calibration or a standby; CODE equals the
//     reference's; exactly one canary write since the last test (or the mode's start), at the same code,
//     its end 10 to 12 us before the strobe (write, 10 us dwell, strobe); in standby the first test
//     within 125 us of the entry and the next ones 100 +- 1 us apart (review L2);
//   - at CAL_DONE: one canary write since the last test, at the hold (review R6);
//   - at settled points: CODE, CAL_DONE, CAL_ERR, ALARM and the switch as the reference has them, BLEED
//     off outside a calibration and a standby, READY low in them, no output unknown;
//   - per case: no word line with READY low or the switch off (access is ignored), no BLEED against the
//     switch, no fall of the code in standby, no unknown output while RST_N is high;
//   - wake: switch on and BLEED off within 10 ns of SLEEP low; READY 10 to 19 CLK edges after SLEEP
//     low (the rail's 1 us at ss 0 C, and a first read within 2 us); the word written before standby
//     read back.
// A case that waits for the logic waits a bounded number of CLK_AO cycles; the whole bench stops with
// a time-out line and no summary after MaxAoCycles, which benches/logic.tcl reads as a failed run.
`timescale 1ns / 1ps

module logic_tb;

  parameter  int unsigned MaxAoCycles = 20000;   // the bench's limit: 20 ms of CLK_AO
  localparam realtime     AoHalf  = 500.0;       // 1 MHz
  localparam realtime     ClkHalf = 50.0;        // 10 MHz
  localparam logic [1:0]  M_ACTIVE = 2'd0, M_CAL = 2'd1, M_STANDBY = 2'd2, M_ALARM = 2'd3;

  int unsigned checks = 0, failures = 0;
  string       case_name = "start";

  // ---- pins of gladrv_logic; inputs start at legal values, RST_N low from time zero ----
  logic        clk = 1'b0, clk_ao = 1'b0, rst_n = 1'b0, sleep = 1'b0, cal = 1'b0, en = 1'b0, we = 1'b0;
  logic [4:0]  code0 = 5'd14;
  logic [1:0]  cat = 2'd3, guard = 2'd1;
  logic [3:0]  a = 4'd0, fail = 4'd0;
  logic [15:0] d = 16'd0, dout = 16'd0;
  logic        abv = 1'b0;

  wire  [13:0] out_ctl;
  wire  [15:0] wl, wd, q;
  wire  [2:0]  out_arr;
  wire  [4:0]  code;
  wire         sw_on, bleed, boost, cwr, strobe, cal_done, cal_err, alarm, ready, pre_n, sae, wen;
  assign {code, sw_on, bleed, boost, cwr, strobe, cal_done, cal_err, alarm, ready} = out_ctl;
  assign {pre_n, sae, wen} = out_arr;

  gladrv_logic dut (
    .in_host ({clk, clk_ao, rst_n, sleep, cal, code0, cat, guard, en, we, a}),
    .in_d    (d),
    .in_ana  ({fail, abv}),
    .in_dout (dout),
    .out_ctl (out_ctl),
    .out_wl  (wl),
    .out_arr (out_arr),
    .out_wd  (wd),
    .out_q   (q)
  );

  // ---- the reference ----
  int               thr [4];
  logic [3:0]       stuck = 4'b0;
  logic [127:0]     fmap;        // bit 32 i + k: category i fails at code k
  wire  [1:0]       ref_mode;
  wire  [4:0]       ref_code, ref_hold;
  wire              ref_calibrated, ref_done, ref_err, ref_alarm, ref_sw_on;
  int unsigned      ref_stray;

  logic_ref u_ref (
    .rst_n, .sleep, .cal, .code0, .cat, .guard, .test(strobe), .fmap,
    .mode(ref_mode), .code(ref_code), .hold(ref_hold), .calibrated(ref_calibrated),
    .cal_done(ref_done), .cal_err(ref_err), .alarm(ref_alarm), .sw_on(ref_sw_on),
    .stray_tests(ref_stray)
  );

  // ---- clocks ----
  logic clk_run = 1'b0;
  always #(AoHalf) clk_ao = ~clk_ao;
  always #(ClkHalf) clk = clk_run ? ~clk : 1'b0;

  int unsigned ao_cycles = 0;
  always @(posedge clk_ao) begin
    ao_cycles++;
    if (ao_cycles > MaxAoCycles) begin
      $display("logic_tb: time-out: over %0d CLK_AO cycles (case %s)", MaxAoCycles, case_name);
      $finish;
    end
  end

  // ---- checks ----
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, what);
    end
  endtask

  // ---- canary model ----
  logic [3:0] collapsed = 4'b0;

  function automatic logic fails_at(input int i, input int k);
    return stuck[i] || (k <= thr[i]);
  endfunction

  task automatic canary_collapse();
    for (int i = 0; i < 4; i++) if (fails_at(i, int'(code))) collapsed[i] = 1'b1;
  endtask

  // thresholds (category 0..3) and stuck categories for the following tests
  task automatic set_canary(input int t0, input int t1, input int t2, input int t3, input logic [3:0] st);
    thr[0] = t0; thr[1] = t1; thr[2] = t2; thr[3] = t3;
    stuck = st;
    for (int i = 0; i < 4; i++)
      for (int k = 0; k < 32; k++) fmap[32 * i + k] = fails_at(i, k);
    canary_collapse();
  endtask

  always @(code) canary_collapse();                       // the rail at or below a failure rail
  always @(negedge cwr)                                   // a write restores the cells that hold
    for (int i = 0; i < 4; i++) collapsed[i] = fails_at(i, int'(code));
  always @(posedge strobe) #20 fail = collapsed;          // detectors decide and hold

  // ---- rail model for ABV ----
  real vddr = 1.8;
  function automatic real vtgt(input int k);
    return 0.2 + 0.02 * k;
  endfunction
  always #50 begin
    if (sw_on === 1'b1)                          vddr = 1.8;
    else if (bleed === 1'b1)                     vddr = vddr - 0.05;
    else if (vddr > vtgt(int'(code)) + 0.001)    vddr = vddr - 0.001;
    else                                         vddr = vtgt(int'(code));
    if (vddr < 0.0) vddr = 0.0;
    abv = (vddr > vtgt(int'(code) + 3));
  end

  // ---- array model for the data path ----
  logic [15:0] mem [16];
  int          last_row = 0;
  initial for (int r = 0; r < 16; r++) mem[r] = 16'h0000;
  always @(wl or wen or wd) begin
    for (int r = 0; r < 16; r++) if (wl[r] === 1'b1) begin
      last_row = r;
      if (wen === 1'b1) mem[r] = wd;
    end
  end
  always @(posedge sae) #2 dout = mem[last_row];

  // ---- monitors ----
  // any output bit X or Z (the reduction XOR is X then; Icarus's $isunknown of a concatenation read 1
  // with every bit known)
  function automatic bit unknown_out();
    return (^{out_ctl, wl, out_arr, wd, q}) === 1'bx;
  endfunction

  // READY just before the last rising CLK edge (memctl's registers change after this reads them)
  logic ready_at_edge = 1'b0;
  always @(posedge clk) ready_at_edge = ready;

  wire         wl_any = |wl;
  int unsigned wl_fires = 0, unready_fires = 0, crowbars = 0, code_falls = 0, unknown_seen = 0;
  always @(posedge wl_any) begin
    wl_fires++;
    if (!(ready_at_edge === 1'b1 && sw_on === 1'b1)) unready_fires++;
  end
  always @(sw_on or bleed) begin
    if (sw_on === 1'b1 && bleed === 1'b1) begin
      #1 if (sw_on === 1'b1 && bleed === 1'b1) crowbars++;
    end
  end
  always @(posedge clk_ao) begin
    if (rst_n === 1'b1 && unknown_out()) unknown_seen++;
  end

  // canary writes and tests
  int unsigned cwr_since = 0, n_writes = 0, n_tests = 0, ep_tests = 0;
  int unsigned n_bleeds = 0, n_sw_rises = 0, n_cal_ends = 0;
  int          code_at_cwr = -1;
  logic [4:0]  ep_code = 5'd0;
  realtime     t_cwr_fall = -1.0e9, t_prev_test = 0.0, t_entry = 0.0;

  always @(posedge cwr) begin cwr_since++; n_writes++; code_at_cwr = int'(code); end
  always @(negedge cwr) t_cwr_fall = $realtime;
  always @(posedge bleed) n_bleeds++;
  always @(posedge cal_done or posedge cal_err) n_cal_ends++;
  always @(posedge sw_on) n_sw_rises++;

  // a mode's start clears the count of writes; a standby starts its own count of tests
  always @(ref_mode) begin
    if (ref_mode == M_CAL || ref_mode == M_STANDBY) cwr_since = 0;
    if (ref_mode == M_STANDBY) begin ep_tests = 0; t_entry = $realtime; end
  end
  always @(posedge cal_err) cwr_since = 0;
  always @(posedge cal_done) begin
    #1;
    check(cwr_since == 1 && code_at_cwr == int'(ref_hold),
          $sformatf({"CAL_DONE after %0d canary writes since the last test (the last at code %0d); ",
                     "expected one at the hold %0d (R6)"}, cwr_since, code_at_cwr, ref_hold));
    cwr_since = 0;
  end

  always @(code) begin
    if (ref_mode == M_STANDBY && ep_tests > 0 && code < ep_code) code_falls++;
  end

  always @(posedge strobe) begin
    realtime t, dwell;
    string   in_mode, canary;
    #1;
    t = $realtime;
    n_tests++;
    if (ref_mode == M_CAL) in_mode = "calibration";
    else if (ref_mode == M_STANDBY) in_mode = "standby";
    else in_mode = "outside calibration and standby";
    if (collapsed[cat]) canary = "collapsed"; else canary = "holding";
    $display("test %0d at %0.1f us: %s, code %0d, category %0d %s", n_tests, t / 1000.0, in_mode, code, cat, canary);
    if (!(ref_mode == M_CAL || ref_mode == M_STANDBY)) begin
      check(1'b0, $sformatf("a canary test at code %0d outside calibration and standby", code));
    end else begin
      dwell = t - t_cwr_fall;
      check(code === ref_code,
            $sformatf("test at code %0d, the reference's code %0d", code, ref_code));
      check(cwr_since == 1,
            $sformatf("%0d canary writes before this test, expected 1 (R6, L2)", cwr_since));
      check(code_at_cwr == int'(code),
            $sformatf("canaries written at code %0d, tested at code %0d", code_at_cwr, code));
      check(dwell >= 10000.0 && dwell <= 12000.0,
            $sformatf("dwell %0.2f us from the canary write to the strobe, expected 10 to 12 us", dwell / 1000.0));
      if (ref_mode == M_STANDBY) begin
        if (ep_tests == 0)
          check(t - t_entry <= 125000.0,
                $sformatf("first standby test %0.1f us after the entry, expected at most 125 us",
                          (t - t_entry) / 1000.0));
        else
          check(t - t_prev_test >= 99000.0 && t - t_prev_test <= 101000.0,
                $sformatf("standby tests %0.1f us apart, expected 100 +- 1 us (L2)", (t - t_prev_test) / 1000.0));
        ep_tests++;
        ep_code     = code;
        t_prev_test = t;
      end
    end
    cwr_since = 0;
  end

  // ---- helpers ----
  int unsigned n_cases = 0;

  task automatic begin_case(input string name);
    case_name     = name;
    n_cases++;
    unready_fires = 0;
    crowbars      = 0;
    code_falls    = 0;
    unknown_seen  = 0;
    $display("case %s at %0.1f us", name, $realtime / 1000.0);
  endtask

  task automatic end_case();
    check(unready_fires == 0,
          $sformatf("%0d word-line pulses with READY low or the switch off", unready_fires));
    check(crowbars == 0, $sformatf("%0d times BLEED on against the switch", crowbars));
    check(code_falls == 0, $sformatf("the code fell %0d times in standby", code_falls));
    check(unknown_seen == 0, $sformatf("outputs unknown at %0d CLK_AO edges with RST_N high", unknown_seen));
  endtask

  task automatic ao(input int n);
    repeat (n) @(posedge clk_ao);
  endtask

  // the logic's outputs against the reference, where the part has settled in its mode
  task automatic compare_state(input string where);
    check(!unknown_out(), $sformatf("%s: an output is unknown", where));
    check(code === ref_code, $sformatf("%s: CODE %0d, the reference's %0d", where, code, ref_code));
    check(cal_done === ref_done, $sformatf("%s: CAL_DONE %b, the reference's %b", where, cal_done, ref_done));
    check(cal_err === ref_err, $sformatf("%s: CAL_ERR %b, the reference's %b", where, cal_err, ref_err));
    check(alarm === ref_alarm, $sformatf("%s: ALARM %b, the reference's %b", where, alarm, ref_alarm));
    check(sw_on === ref_sw_on, $sformatf("%s: switch %b, the reference's %b", where, sw_on, ref_sw_on));
    if (ref_mode == M_ACTIVE || ref_mode == M_ALARM)
      check(bleed === 1'b0, $sformatf("%s: BLEED on outside calibration and standby", where));
    else
      check(ready === 1'b0, $sformatf("%s: READY high in calibration or standby", where));
  endtask

  task automatic reset_pulse();
    clk_run = 1'b0;
    en = 1'b0; we = 1'b0;
    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    ao(2);
  endtask

  // the reset state: switch on, rail at VDD, not calibrated, no access
  task automatic check_reset_state(input string where);
    check(!unknown_out(), $sformatf("%s: an output is unknown in reset", where));
    check(sw_on === 1'b1 && bleed === 1'b0 && boost === 1'b0,
          $sformatf("%s: reset with switch %b, BLEED %b, BOOST %b", where, sw_on, bleed, boost));
    check(code === 5'd31 && cal_done === 1'b0 && cal_err === 1'b0 && alarm === 1'b0,
          $sformatf("%s: reset with CODE %0d CAL_DONE %b CAL_ERR %b ALARM %b", where, code, cal_done, cal_err, alarm));
    check(cwr === 1'b0 && strobe === 1'b0 && ready === 1'b0,
          $sformatf("%s: reset with CWR %b STROBE %b READY %b", where, cwr, strobe, ready));
    check(wl === 16'd0 && sae === 1'b0 && wen === 1'b0 && pre_n === 1'b0,
          $sformatf("%s: reset with word lines %h, SAE %b, WEN %b, PRE_N %b", where, wl, sae, wen, pre_n));
  endtask

  // CLK running: READY within 19 edges
  task automatic wait_ready(input string where);
    int n;
    clk_run = 1'b1;
    n = 0;
    while (ready !== 1'b1 && n < 40) begin @(posedge clk); n++; #1; end
    check(ready === 1'b1 && n <= 19,
          $sformatf("%s: READY %0d CLK edges after the clock started, expected at most 19", where, n));
  endtask

  task automatic write_word(input int row, input logic [15:0] w);
    @(negedge clk); en = 1'b1; we = 1'b1; a = 4'(row); d = w;
    @(negedge clk); en = 1'b0; we = 1'b0;
  endtask

  task automatic read_word(input int row, output logic [15:0] r);
    @(negedge clk); en = 1'b1; we = 1'b0; a = 4'(row);
    @(negedge clk); en = 1'b0;
    @(posedge clk); #1 r = q;
  endtask

  task automatic write_read(input int row, input logic [15:0] w, input string where);
    logic [15:0] r;
    write_word(row, w);
    read_word(row, r);
    check(r === w, $sformatf("%s: row %0d read %h after writing %h", where, row, r, w));
  endtask

  // a calibration: CAL high for 2 us, then the logic's outputs against the reference 4 us after the edge
  task automatic start_cal(input int c0, input int c, input int g);
    code0 = 5'(c0); cat = 2'(c); guard = 2'(g);
    #100;
    cal = 1'b1;
    #2000;
    cal = 1'b0;
    #2000;
  endtask

  // wait for the end of a calibration (a rising edge of CAL_DONE or CAL_ERR after the call), at most
  // max_ao CLK_AO cycles
  task automatic wait_cal_end(input int max_ao, input string where);
    int unsigned ends;
    int n;
    ends = n_cal_ends;
    n = 0;
    while (n_cal_ends == ends && n < max_ao) begin @(posedge clk_ao); n++; end
    check(n_cal_ends > ends,
          $sformatf("%s: the calibration did not end within %0d CLK_AO cycles", where, max_ao));
    ao(2);
  endtask

  // wait for n canary tests, at most max_ao CLK_AO cycles, and 4 more cycles for their decisions
  task automatic wait_tests(input int n, input int max_ao, input string where);
    int unsigned target;
    int k;
    target = n_tests + n;
    k = 0;
    while (n_tests < target && k < max_ao) begin @(posedge clk_ao); k++; end
    check(n_tests >= target,
          $sformatf("%s: %0d of %0d canary tests within %0d CLK_AO cycles", where, n - (target - n_tests), n, max_ao));
    ao(4);
  endtask

  // wait for the next canary write (CWR rising), at most max_ao CLK_AO cycles
  task automatic wait_write(input int max_ao, input string where);
    int unsigned target;
    int k;
    target = n_writes + 1;
    k = 0;
    while (n_writes < target && k < max_ao) begin @(posedge clk_ao); k++; end
    check(n_writes >= target, $sformatf("%s: no canary write within %0d CLK_AO cycles", where, max_ao));
  endtask

  // SLEEP high and the entry settled
  task automatic enter(input string where);
    sleep = 1'b1;
    ao(12);
    compare_state(where);
  endtask

  // wake as the host does: SLEEP low, CLK started at once, a read of `row` requested at every edge
  task automatic wake_read(input int row, input logic [15:0] w, input string where);
    int n;
    en = 1'b1; we = 1'b0; a = 4'(row);
    sleep = 1'b0;
    clk_run = 1'b1;
    #10;
    check(sw_on === 1'b1 && bleed === 1'b0,
          $sformatf("%s: switch %b and BLEED %b 10 ns after SLEEP low, expected on and off", where, sw_on, bleed));
    n = 0;
    while (ready !== 1'b1 && n < 40) begin @(posedge clk); n++; #1; end
    check(ready === 1'b1 && n >= 10 && n <= 19,
          $sformatf("%s: READY %0d CLK edges after SLEEP low, expected 10 to 19", where, n));
    $display("%s: READY %0d CLK edges after SLEEP low", where, n);
    repeat (3) @(posedge clk);
    #1;
    check(q === w, $sformatf("%s: first reads after wake gave %h, written %h", where, q, w));
    @(negedge clk); en = 1'b0;
    ao(3);
    compare_state(where);
  endtask

  // wake with CLK stopped: switch on at once, then the logic back in active
  task automatic wake_quiet(input string where);
    sleep = 1'b0;
    #10;
    check(sw_on === 1'b1 && bleed === 1'b0,
          $sformatf("%s: switch %b and BLEED %b 10 ns after SLEEP low, expected on and off", where, sw_on, bleed));
    ao(4);
    compare_state(where);
  endtask

  // a calibration from c0 (category c, guard g) to its end, checked against the reference
  task automatic calibrate(input int c0, input int c, input int g, input string where);
    start_cal(c0, c, g);
    compare_state({where, ", calibration started"});
    wait_cal_end(1500, where);
    compare_state({where, ", calibration ended"});
  endtask

  // a SLEEP-low pulse of 200 ns between CLK_AO edges (second review S3), then the new entry
  task automatic sleep_pulse(input string where);
    int unsigned bleeds;
    // CLK_AO falls at whole microseconds and rises at half: the pulse sits in the low half
    @(negedge clk_ao);
    #100;
    sleep = 1'b0;
    #10;
    check(sw_on === 1'b1 && bleed === 1'b0,
          $sformatf("%s: switch %b and BLEED %b 10 ns into a SLEEP-low pulse, expected on and off", where, sw_on, bleed));
    #190;
    check(sw_on === 1'b1, $sformatf("%s: switch off again before SLEEP returned high", where));
    bleeds = n_bleeds;
    sleep = 1'b1;
    ao(12);
    check(n_bleeds > bleeds, $sformatf("%s: no new entry (no BLEED) after the SLEEP-low pulse (S3)", where));
    compare_state({where, ", after the pulse"});
  endtask

  // ---- the cases ----
  logic [15:0] w_saved;
  int unsigned sw_before;

  initial begin
    set_canary(4, 7, 9, 11, 4'b0000);

    // RST_N low from time zero, CLK stopped; then access at full rail
    begin_case("reset_and_access");
    #1500;
    check_reset_state("RST_N low from time zero, clocks free");
    rst_n = 1'b1;
    ao(2);
    compare_state("after reset");
    wait_ready("after reset");
    write_read(3, 16'h5a3c, "after reset");
    write_read(12, 16'hc3a5, "after reset");
    write_read(0, 16'hffff, "after reset");
    clk_run = 1'b0;
    end_case();

    // calibration down from CODE0 to the first failing code, hold = stop + G; CLK running with access
    // requested at every edge during the calibration (READY gating)
    begin_case("cal_down");
    set_canary(4, 7, 9, 11, 4'b0000);
    clk_run = 1'b1;
    en = 1'b1; we = 1'b1; a = 4'd5; d = 16'h1234;
    start_cal(14, 3, 1);
    compare_state("calibration started");
    wait_cal_end(1500, "cal_down");
    en = 1'b0; we = 1'b0;
    compare_state("calibration ended");
    check(code === 5'd12, $sformatf("hold %0d after a stop at 11 with G 1, expected 12", code));
    wait_ready("after calibration");
    write_read(5, 16'hbeef, "after calibration");
    clk_run = 1'b0;
    end_case();

    // c fails at CODE0: step up until it passes, hold = highest failing code + G (S5)
    begin_case("cal_up");
    reset_pulse();
    calibrate(5, 1, 2, "cal_up");
    check(code === 5'd9, $sformatf("hold %0d stepping up (fails to 7, G 2), expected 9 (S5)", code));
    end_case();

    begin_case("cal_up_g0");
    reset_pulse();
    calibrate(9, 2, 0, "cal_up_g0");
    check(code === 5'd9, $sformatf("hold %0d stepping up (fails to 9, G 0), expected 9 (S5)", code));
    end_case();

    // the bottom: the stop at code 0, and CODE0 = 0 failing
    begin_case("cal_stop_at_0");
    reset_pulse();
    set_canary(0, 7, 9, 11, 4'b0000);
    calibrate(2, 0, 0, "cal_stop_at_0");
    check(code === 5'd0 && cal_done === 1'b1,
          $sformatf("hold %0d, CAL_DONE %b after a stop at code 0, G 0", code, cal_done));
    end_case();

    begin_case("cal_code0_0_fails");
    reset_pulse();
    calibrate(0, 0, 3, "cal_code0_0_fails");
    check(code === 5'd3, $sformatf("hold %0d (fails at 0 only, G 3), expected 3", code));
    end_case();

    // no failure down to code 0: CAL_ERR, switch on, uncalibrated; standby then holds code 31 (R7)
    begin_case("cal_no_fail");
    // no reset: the part was calibrated (hold 3); the failed calibration leaves it uncalibrated
    set_canary(-1, 7, 9, 11, 4'b0000);
    calibrate(3, 0, 1, "cal_no_fail");
    check(cal_err === 1'b1 && sw_on === 1'b1,
          "no failure down to code 0 must end in CAL_ERR with the switch on (R7)");
    enter("uncalibrated standby");
    check(code === 5'd31, $sformatf("uncalibrated standby holds code %0d, expected 31", code));
    wait_tests(1, 140, "uncalibrated standby");
    compare_state("uncalibrated standby, after a test");
    wake_quiet("uncalibrated standby");
    end_case();

    // c failing at 31: CAL_ERR; then standby at 31 fails there: ALARM with the switch on (R7)
    // CODE0 = 0 passing: no failure down to code 0 at the first test; after a good calibration
    begin_case("cal_code0_0_passes");
    set_canary(4, 7, 9, 11, 4'b0000);
    calibrate(14, 3, 1, "cal_code0_0_passes, a good calibration first");
    set_canary(-1, 7, 9, 11, 4'b0000);
    calibrate(0, 0, 1, "cal_code0_0_passes");
    check(cal_err === 1'b1 && code === 5'd31,
          $sformatf("CODE0 0 passing: CAL_ERR %b, code %0d; expected 1 and 31", cal_err, code));
    end_case();

    begin_case("cal_fail_at_31");
    reset_pulse();
    set_canary(4, 7, 9, 11, 4'b0100);
    calibrate(28, 2, 1, "cal_fail_at_31");
    check(cal_err === 1'b1 && sw_on === 1'b1, "c failing at 31 must end in CAL_ERR with the switch on (R7)");
    enter("uncalibrated standby, canary stuck");
    wait_tests(1, 140, "uncalibrated standby, canary stuck");
    compare_state("ALARM at code 31");
    check(alarm === 1'b1 && sw_on === 1'b1,
          $sformatf("ALARM %b, switch %b after c failed at 31 in standby (R7)", alarm, sw_on));
    sw_before = n_tests;
    ao(250);
    check(n_tests == sw_before, $sformatf("%0d canary tests after ALARM", n_tests - sw_before));
    compare_state("ALARM held");
    wake_quiet("wake from ALARM");
    reset_pulse();
    check_reset_state("reset after ALARM");
    end_case();

    // a hold above 31 ends in CAL_ERR, in both directions (S5); a hold of exactly 31 is kept
    begin_case("cal_hold_above_31_down");
    reset_pulse();
    set_canary(4, 7, 9, 30, 4'b0000);
    calibrate(31, 3, 3, "cal_hold_above_31_down");
    check(cal_err === 1'b1, "stop 30 + G 3, that is 33, must end in CAL_ERR (S5)");
    end_case();

    begin_case("cal_hold_above_31_up");
    reset_pulse();
    calibrate(29, 3, 2, "cal_hold_above_31_up");
    check(cal_err === 1'b1, "highest failing code 30 + G 2, that is 32, must end in CAL_ERR (S5)");
    end_case();

    begin_case("cal_hold_31");
    reset_pulse();
    calibrate(31, 3, 1, "cal_hold_31");
    check(cal_done === 1'b1 && code === 5'd31,
          $sformatf("stop 30 + G 1: CAL_DONE %b hold %0d, expected 1 and 31", cal_done, code));
    end_case();

    // standby at the chosen c and G: five tests, no raise, the word kept; wake as the host does (L2, R6)
    begin_case("standby_nominal");
    reset_pulse();
    set_canary(4, 7, 9, 11, 4'b0000);
    calibrate(14, 3, 1, "standby_nominal");
    wait_ready("before standby");
    write_word(9, 16'h6c93);
    // CLK keeps running into the standby with a write to row 10 requested at every edge: none may
    // fire once READY is low (row 9 keeps its word)
    en = 1'b1; we = 1'b1; a = 4'd10; d = 16'hdead;
    enter("standby entry");
    wait_tests(2, 260, "standby, CLK running");
    en = 1'b0; we = 1'b0;
    clk_run = 1'b0;
    wait_tests(3, 360, "standby");
    compare_state("standby, five tests");
    check(code === 5'd12,
          $sformatf("code %0d after five standby tests at the hold 12, expected no raise", code));
    wake_read(9, 16'h6c93, "wake");
    clk_run = 1'b0;
    end_case();

    // G 0: the hold on the failing code: exactly one raise at the first test, then none (L2)
    begin_case("standby_g0");
    reset_pulse();
    calibrate(14, 3, 0, "standby_g0");
    check(code === 5'd11, $sformatf("hold %0d with G 0, expected the stop 11", code));
    enter("standby entry, G 0");
    wait_tests(1, 140, "standby, G 0");
    compare_state("standby, G 0, first test");
    check(code === 5'd12,
          $sformatf("code %0d after the first test on the failing code, expected one raise to 12", code));
    wait_tests(4, 460, "standby, G 0");
    compare_state("standby, G 0, five tests");
    check(code === 5'd12, $sformatf("code %0d after five tests, expected 12 (one raise only)", code));
    wake_quiet("wake, G 0");
    end_case();

    // the canary drifts up in standby: one raise a test until it passes; down: the code stays
    begin_case("standby_drift");
    enter("standby entry, raised hold");
    check(code === 5'd12,
          $sformatf("the next standby starts at code %0d, expected the raised hold 12", code));
    wait_tests(2, 240, "standby, before the drift");
    set_canary(4, 7, 9, 13, 4'b0000);
    wait_tests(1, 120, "standby, drift up");
    compare_state("standby, drift up, first test");
    wait_tests(2, 220, "standby, drift up");
    compare_state("standby, drift up");
    check(code === 5'd14, $sformatf("code %0d after the drift to 13, expected 14", code));
    set_canary(4, 7, 9, 2, 4'b0000);
    wait_tests(2, 220, "standby, drift down");
    compare_state("standby, drift down");
    check(code === 5'd14, $sformatf("code %0d after the drift down, expected 14 (never falls)", code));
    wake_quiet("wake after the drift");
    enter("the next standby");
    wait_tests(1, 140, "the next standby");
    compare_state("the next standby");
    wake_quiet("wake after the next standby");
    end_case();

    // c fails in standby up to code 31: ALARM, switch on, no more tests; RST_N clears it (R7)
    begin_case("standby_alarm");
    reset_pulse();
    set_canary(4, 7, 9, 26, 4'b0000);
    calibrate(29, 3, 1, "standby_alarm");
    check(code === 5'd27, $sformatf("hold %0d, expected 27", code));
    enter("standby entry");
    wait_tests(1, 140, "standby before the fault");
    set_canary(4, 7, 9, 26, 4'b1000);
    wait_tests(5, 560, "standby, canary stuck");
    compare_state("standby, canary stuck, at 31");
    check(alarm === 1'b1 && sw_on === 1'b1 && ready === 1'b0,
          $sformatf("ALARM %b, switch %b, READY %b after c failed at 31 in standby (R7)", alarm, sw_on, ready));
    sw_before = n_tests;
    ao(250);
    check(n_tests == sw_before, $sformatf("%0d canary tests after ALARM", n_tests - sw_before));
    wake_quiet("wake from ALARM");
    enter("standby after ALARM");
    wait_tests(1, 140, "standby after ALARM");
    compare_state("standby after ALARM, at 31");
    wake_quiet("wake from the second ALARM");
    rst_n = 1'b0;
    #1500;
    check_reset_state("RST_N after ALARM");
    rst_n = 1'b1;
    ao(2);
    end_case();

    // a SLEEP-low pulse between CLK_AO edges: switch on at once and kept, then a whole new entry, in
    // the tracking wait, in a dwell and in the entry's bleed (second review S3)
    begin_case("sleep_pulse");
    reset_pulse();
    set_canary(4, 7, 9, 11, 4'b0000);
    calibrate(14, 3, 1, "sleep_pulse");
    enter("standby entry");
    wait_tests(1, 140, "standby");
    ao(20);
    sleep_pulse("pulse while tracking");
    wait_tests(1, 140, "standby after the first pulse");
    wait_write(110, "standby after the first pulse");
    ao(3);
    sleep_pulse("pulse in a dwell");
    wait_tests(2, 240, "standby after the second pulse");
    wake_quiet("wake");
    sleep = 1'b1;
    ao(3);
    sleep_pulse("pulse in the entry");
    wait_tests(1, 140, "standby after the third pulse");
    compare_state("standby after the third pulse");
    wake_quiet("wake after the pulses");
    end_case();

    // CAL in standby: back to active (switch on) first, then the calibration; SLEEP still high, so a
    // standby at the new hold follows
    begin_case("cal_in_standby");
    enter("standby entry");
    wait_tests(1, 140, "standby");
    set_canary(4, 7, 9, 13, 4'b0000);
    sw_before = n_sw_rises;
    start_cal(14, 3, 1);
    ao(2);
    check(n_sw_rises > sw_before,
          "CAL in standby: the switch not on within 6 us of CAL's edge (back to active first)");
    compare_state("cal_in_standby, calibration started");
    wait_cal_end(1500, "cal_in_standby");
    check(cal_done === 1'b1 && code === 5'd14,
          $sformatf("CAL_DONE %b hold %0d after a stop at 13, expected 1 and 14", cal_done, code));
    ao(12);
    compare_state("standby after the calibration");
    wait_tests(2, 260, "standby after the calibration");
    compare_state("standby after the calibration, two tests");
    wake_quiet("wake");
    end_case();

    // RST_N in standby with CLK stopped: the reset state at once; released with SLEEP high: an
    // uncalibrated standby at code 31
    begin_case("rst_in_standby");
    set_canary(4, 7, 9, 11, 4'b0000);
    enter("standby entry");
    wait_tests(1, 140, "standby");
    ao(30);
    rst_n = 1'b0;
    #10;
    check_reset_state("10 ns into RST_N low in standby");
    #1500;
    check_reset_state("RST_N low in standby");
    rst_n = 1'b1;
    ao(12);
    compare_state("released with SLEEP high");
    check(code === 5'd31 && sw_on === 1'b0,
          $sformatf("after RST_N in standby: code %0d, switch %b; expected an uncalibrated standby at 31", code, sw_on));
    wait_tests(1, 140, "uncalibrated standby after RST_N");
    compare_state("uncalibrated standby after RST_N");
    wake_quiet("wake");
    end_case();

    // SLEEP high during a calibration: the calibration ends (with its rewrite at the hold), then the
    // standby at the hold
    begin_case("sleep_during_cal");
    reset_pulse();
    start_cal(14, 3, 1);
    #10000;
    sleep = 1'b1;
    wait_cal_end(1500, "sleep_during_cal");
    ao(12);
    compare_state("standby after the calibration");
    wait_tests(2, 260, "standby after the calibration");
    compare_state("standby, two tests");
    check(code === 5'd12, $sformatf("code %0d, expected the hold 12", code));
    wake_quiet("wake");
    end_case();

    // RST_N in the middle of a calibration, then a calibration that completes
    begin_case("rst_in_cal");
    start_cal(14, 3, 1);
    #20000;
    rst_n = 1'b0;
    #10;
    check_reset_state("10 ns into RST_N low in a calibration");
    #2000;
    rst_n = 1'b1;
    ao(2);
    compare_state("after RST_N in a calibration");
    calibrate(14, 3, 1, "rst_in_cal");
    check(cal_done === 1'b1 && code === 5'd12,
          $sformatf("CAL_DONE %b hold %0d, expected 1 and 12", cal_done, code));
    end_case();

    check(ref_stray == 0, $sformatf("%0d canary tests outside calibration and standby in all", ref_stray));
    $display("logic_tb: %0d cases done at %0.1f us, %0d canary tests, %0d word-line pulses",
             n_cases, $realtime / 1000.0, n_tests, wl_fires);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
