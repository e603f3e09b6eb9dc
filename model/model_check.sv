// model_check: known answers for the gladrv model's functions (model/erfc.sv, model/drv.sv,
// model/calib.sv), run by tests/model.test:
//     iverilog -g2012 -o model_check.vvp model/erfc.sv model/drv.sv model/calib.sv model/model_check.sv
//     vvp -n model_check.vvp
// Prints one line per failed check and closes with "model_check: N checks, F failures".
// Reference values: erfc from standard tables (17 digits); the normal quantile and the DRV model's
// figures worked out independently in double precision for the parameters below.

module model_check;
  import erfc_pkg::*;
  import drv_pkg::*;
  import calib_pkg::*;

  int nchecks = 0;
  int nfail = 0;

  task automatic check_rel(input string what, input real got, input real want, input real tol);
    real e;
    nchecks++;
    e = (want == 0.0) ? ((got < 0.0) ? -got : got) : ((got - want) / want);
    if (e < 0.0) e = -e;
    if (e > tol) begin
      nfail++;
      $display("FAIL %s: got %.17g, want %.17g (relative error %.3g, allowed %.3g)", what, got, want, e, tol);
    end
  endtask

  task automatic check_int(input string what, input int got, input int want);
    nchecks++;
    if (got != want) begin
      nfail++;
      $display("FAIL %s: got %0d, want %0d", what, got, want);
    end
  endtask

  real xs [0:12];
  real es [0:12];
  real ys [0:8];
  real is [0:8];
  bit [NCodes-1:0] fails;
  bit  err, alarm;
  int  stop, hold, strobes, code, raises;

  initial begin
    // ---- erfc against tabulated values, relative error 1e-12 ----
    xs[0]  = 0.0;  es[0]  = 1.0;
    xs[1]  = 0.25; es[1]  = 0.7236736098317631;
    xs[2]  = 0.5;  es[2]  = 0.4795001221869535;
    xs[3]  = 1.0;  es[3]  = 0.15729920705028513;
    xs[4]  = 1.5;  es[4]  = 0.033894853524689274;
    xs[5]  = 2.0;  es[5]  = 0.004677734981047265;
    xs[6]  = 2.5;  es[6]  = 0.0004069520174449589;
    xs[7]  = 3.0;  es[7]  = 2.2090496998585438e-05;
    xs[8]  = 4.0;  es[8]  = 1.541725790028002e-08;
    xs[9]  = 5.0;  es[9]  = 1.5374597944280351e-12;
    xs[10] = 6.0;  es[10] = 2.1519736712498916e-17;
    xs[11] = -1.0; es[11] = 1.842700792949715;
    xs[12] = -2.5; es[12] = 1.999593047982555;
    for (int i = 0; i <= 12; i++) check_rel($sformatf("erfc(%g)", xs[i]), erfc(xs[i]), es[i], 1e-12);
    // both sides of the series / continued fraction seam
    check_rel("erfc seam", erfc(1.999999999), erfc(2.0), 1e-8);

    // ---- erfc_inv: tabulated values, and erfc(erfc_inv(y)) = y ----
    ys[0] = 1e-12;   is[0] = 5.042029745639058;
    ys[1] = 1e-6;    is[1] = 3.4589107372794996;
    ys[2] = 0.0027;  is[2] = 2.1213040749441947;
    ys[3] = 0.01;    is[3] = 1.821386367718449;
    ys[4] = 0.5;     is[4] = 0.4769362762044698;
    ys[5] = 1.0;     is[5] = 0.0;
    ys[6] = 1.5;     is[6] = -0.4769362762044698;
    ys[7] = 1.99;    is[7] = -1.821386367718449;
    ys[8] = 1.9999;  is[8] = -2.751063905712079;
    for (int i = 0; i <= 8; i++) begin
      check_rel($sformatf("erfc_inv(%g)", ys[i]), erfc_inv(ys[i]), is[i], 1e-10);
      if (ys[i] != 1.0) check_rel($sformatf("erfc(erfc_inv(%g))", ys[i]), erfc(erfc_inv(ys[i])), ys[i], 1e-11);
    end

    // ---- the DRV model, k = 0.5, mu0 = 70 mV, sigma0 = 20 mV, V0 = 0.34 V ----
    check_rel("F(0.30)", drv_cdf(0.30, 0.5, 0.07, 0.02, 0.34), 0.9876192292919058, 1e-10);
    check_rel("F(0.25)", drv_cdf(0.25, 0.5, 0.07, 0.02, 0.34), 0.799862327342147, 1e-10);
    check_rel("F^-1(0.99)", drv_inv_cdf(0.99, 0.5, 0.07, 0.02, 0.34), 0.3029984582236209, 1e-10);
    check_rel("F(F^-1(0.9))", drv_cdf(drv_inv_cdf(0.9, 0.5, 0.07, 0.02, 0.34), 0.5, 0.07, 0.02, 0.34), 0.9, 1e-10);
    check_rel("worst of 256", drv_worst(256, 0.5, 0.07, 0.02, 0.34), 0.319973049098899, 1e-10);
    // more bits, a higher worst; a wider sigma, a higher worst
    nchecks++;
    if (!(drv_worst(1024, 0.5, 0.07, 0.02, 0.34) > drv_worst(256, 0.5, 0.07, 0.02, 0.34))) begin
      nfail++; $display("FAIL worst of 1024 bits not above worst of 256");
    end
    nchecks++;
    if (!(drv_worst(256, 0.5, 0.07, 0.04, 0.34) > drv_worst(256, 0.5, 0.07, 0.02, 0.34))) begin
      nfail++; $display("FAIL worst with sigma0 doubled not above");
    end

    // ---- the search, as ctrl's FSM: c fails at codes 0..11 ----
    fails = '0;
    for (int c = 0; c <= 11; c++) fails[c] = 1'b1;
    search(fails, 14, 1, err, stop, hold, strobes);          // down from 14: 14, 13, 12 pass, 11 fails
    check_int("down: err", err, 0);
    check_int("down: stop", stop, 11);
    check_int("down: hold", hold, 12);
    check_int("down: strobes", strobes, 4);
    search(fails, 9, 2, err, stop, hold, strobes);           // up from 9: 9, 10, 11 fail, 12 passes
    check_int("up: err", err, 0);
    check_int("up: stop", stop, 12);
    check_int("up: hold", hold, 13);
    check_int("up: strobes", strobes, 4);
    search(fails, 12, 0, err, stop, hold, strobes);          // passes at 12, fails at 11: hold 11
    check_int("G = 0: hold", hold, 11);
    standby(fails, 11, alarm, code, raises);                 // held on a failing code: one raise
    check_int("G = 0: standby code", code, 12);
    check_int("G = 0: raises", raises, 1);
    standby(fails, 12, alarm, code, raises);
    check_int("G = 1: raises", raises, 0);
    fails = '0;
    search(fails, 5, 1, err, stop, hold, strobes);           // never fails down to code 0
    check_int("no failure: err", err, 1);
    fails = '1;
    search(fails, 20, 1, err, stop, hold, strobes);          // fails up to code 31
    check_int("fails at 31: err", err, 1);
    standby(fails, 30, alarm, code, raises);
    check_int("fails at 31: alarm", alarm, 1);
    fails = '0;
    for (int c = 0; c <= 29; c++) fails[c] = 1'b1;
    search(fails, 31, 3, err, stop, hold, strobes);          // stop 29, hold 32: above 31
    check_int("hold above 31: err", err, 1);
    search(fails, 31, 2, err, stop, hold, strobes);
    check_int("hold 31: err", err, 0);
    check_int("hold 31: hold", hold, 31);

    $display("model_check: %0d checks, %0d failures", nchecks, nfail);
    $finish;
  end

endmodule
