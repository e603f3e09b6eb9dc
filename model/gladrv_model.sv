// gladrv_model: the real-number model of gladrv's calibration, for the model bench (benches/model.tcl)
// and the datasheet's choice of category and guard (model/cg.tcl). Compiled and run by Icarus:
//     iverilog -g2012 -o gladrv_model.vvp model/erfc.sv model/drv.sv model/calib.sv model/gladrv_model.sv
//     vvp -n gladrv_model.vvp +k=0.506 +mu0=0.0719 +sigma0=0.0188 +v0=0.34 +canary_a=0.9 ...
//
// Parameters (plusargs, volts unless named):
//   k, mu0, sigma0, v0   the DRV model (model/drv.sv), fitted from hold-SNM sweeps at this corner
//   nbits                bits of the array (256)
//   p                    a probability: the single-cell DRV's quantile F^-1(p) is printed (drv_quantile_mv)
//   canary_a, canary_b   the canary failure rail a VCTRL + b (model/calib.sv), fitted from the dwell staircase
//   vctrl0 .. vctrl3     the categories' header gate voltages (default 0, 40, 80, 120 mV)
//   tap0 .. tap31        VTGT of each code, measured on the string (all or none; default 0.2 V + 20 mV x code)
//   offset               the regulator's offset, rail minus VTGT at a settled code (default 0)
//   code0, cat, guard    the calibration's start code, category c and guard G
// Figures ("name = number"): drv256_mv (the worst DRV of nbits bits at the median of their maximum),
// drv_quantile_mv (with +p), and, given the canary's line (+canary_a=...; else the run ends there): rail_c_mv (category c's failure rail), model_cal_err, model_stop_code (the last code tested),
// model_hold_code, model_strobes, model_rail_mv (VTGT of the hold plus the offset), model_margin_mv
// (that rail minus drv256), model_standby_code and model_standby_raises (the standby rule from the
// hold), model_standby_rail_mv, model_standby_margin_mv, model_alarm.
// A missing required parameter, or one out of its range, stops the run with an error (exit 1).

module gladrv_model;
  import erfc_pkg::*;
  import drv_pkg::*;
  import calib_pkg::*;

  real k, mu0, sigma0, v0, can_a, can_b, offset, x;
  real vctrl [0:3];
  real vtgt [0:NCodes-1];
  real rail [0:NCodes-1];
  real rail_c, drv256, model_rail, standby_rail;
  int  nbits, code0, cat, guard, ntaps;
  int  stop, hold, strobes, sb_code, raises;
  bit  err, alarm;
  bit  [NCodes-1:0] fails;
  string fmt;

  function automatic real need_real(input string name);
    real v;
    if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "gladrv_model: no +%s=", name);
    return v;
  endfunction

  function automatic int need_int(input string name);
    int v;
    if (!$value$plusargs({name, "=%d"}, v)) $fatal(1, "gladrv_model: no +%s=", name);
    return v;
  endfunction

  initial begin
    k      = need_real("k");
    mu0    = need_real("mu0");
    sigma0 = need_real("sigma0");
    v0     = need_real("v0");
    if (!$value$plusargs("nbits=%d", nbits)) nbits = 256;
    if (k <= 0.0 || sigma0 <= 0.0) $fatal(1, "gladrv_model: k and sigma0 must be positive");
    drv256 = drv_worst(nbits, k, mu0, sigma0, v0);
    $display("drv256_mv = %0.3f", drv256 * 1000.0);
    // a quantile of the single-cell DRV (the tail bench), F^-1(p)
    if ($value$plusargs("p=%f", x)) $display("drv_quantile_mv = %0.3f", drv_inv_cdf(x, k, mu0, sigma0, v0) * 1000.0);
    // the calibration needs the canary's line; without it the run ends here
    if (!$test$plusargs("canary_a=")) $finish;
    can_a  = need_real("canary_a");
    can_b  = need_real("canary_b");
    code0  = need_int("code0");
    cat    = need_int("cat");
    guard  = need_int("guard");
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (cat < 0 || cat > 3) $fatal(1, "gladrv_model: cat %0d outside 0..3", cat);
    if (guard < 0 || guard > 3) $fatal(1, "gladrv_model: guard %0d outside 0..3", guard);
    if (code0 < 0 || code0 > NCodes - 1) $fatal(1, "gladrv_model: code0 %0d outside 0..31", code0);
    for (int i = 0; i < 4; i++) begin
      fmt = $sformatf("vctrl%0d=%%f", i);
      if ($value$plusargs(fmt, x)) vctrl[i] = x;
      else vctrl[i] = 0.04 * i;
    end
    // the DAC: measured taps, else the nominal string
    ntaps = 0;
    for (int c = 0; c < NCodes; c++) begin
      fmt = $sformatf("tap%0d=%%f", c);
      if ($value$plusargs(fmt, x)) begin
        vtgt[c] = x;
        ntaps++;
      end else vtgt[c] = vtgt_nominal(c);
    end
    if (ntaps != 0 && ntaps != NCodes) $fatal(1, "gladrv_model: %0d of %0d taps given", ntaps, NCodes);

    // category c's failure rail, the canary's read at each code's rail
    rail_c = canary_rail(can_a, can_b, vctrl[cat]);
    for (int c = 0; c < NCodes; c++) begin
      rail[c]  = vtgt[c] + offset;
      fails[c] = rail[c] < rail_c;
    end

    // calibration, then standby from the hold
    search(fails, code0, guard, err, stop, hold, strobes);
    model_rail = rail[hold];
    standby(fails, hold, alarm, sb_code, raises);
    standby_rail = rail[sb_code];

    $display("rail_c_mv = %0.3f", rail_c * 1000.0);
    $display("model_cal_err = %0d", err);
    $display("model_stop_code = %0d", stop);
    $display("model_hold_code = %0d", err ? 31 : hold);
    $display("model_strobes = %0d", strobes);
    if (!err) begin
      $display("model_rail_mv = %0.3f", model_rail * 1000.0);
      $display("model_margin_mv = %0.3f", (model_rail - drv256) * 1000.0);
      $display("model_standby_code = %0d", sb_code);
      $display("model_standby_raises = %0d", raises);
      $display("model_standby_rail_mv = %0.3f", standby_rail * 1000.0);
      $display("model_standby_margin_mv = %0.3f", (standby_rail - drv256) * 1000.0);
      $display("model_alarm = %0d", alarm);
    end
    $finish;
  end

endmodule
