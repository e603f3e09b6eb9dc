// calib: the DAC, the canary failure rail, and the controller's calibration search and standby rule,
// for the gladrv model. The search and the standby rule are rtl/ctrl.sv's decisions, one code at a
// time, on a table of the canary's reads: fails[code] = 1 where category c reads fail with the rail at
// that code.
//
// DAC: VTGT(code) = tap 10 + code of the string; 0.2 V + 20 mV x code where no tap is measured.
// Canary (the thesis proposal on low-voltage SRAM, section 3.3, equation 3): a category's failure rail
//     rail(VCTRL) = VCTRL/(1 + eta8) + n8 Vth ln(K)/(1 + eta8) = a VCTRL + b;
// the category reads fail where the rail is under it.
//
// Search (ctrl's S_EVAL in calibration): from CODE0, step down while c passes; at the first code where
// c fails (stop), hold = stop + G. If c fails at CODE0 already, step up while c fails; at the first
// code where it passes, hold = the highest failing code + G. Errors (CAL_ERR, the part left
// uncalibrated): c fails at code 31, c never fails down to code 0, or a hold above 31.
// Standby (ctrl's S_EVAL in standby): a failure of c at the held code raises the code by one; the code
// never falls; c failing at code 31 raises ALARM.

package calib_pkg;

  localparam int NCodes = 32;

  function automatic real vtgt_nominal(input int code);
    return 0.2 + 0.02 * code;
  endfunction

  function automatic real canary_rail(input real a, input real b, input real vctrl);
    return a * vctrl + b;
  endfunction

  // the search: err = 1 on CAL_ERR; stop: the code of the last strobe; hold: the held code; strobes: the
  // number of codes tested
  task automatic search(input bit [NCodes-1:0] fails, input int code0, input int guard,
                        output bit err, output int stop, output int hold, output int strobes);
    int code;
    code    = code0;
    err     = 1'b1;
    stop    = code0;
    hold    = NCodes - 1;
    strobes = 0;
    if (code0 < 0 || code0 >= NCodes || guard < 0 || guard > 3) return;
    // the first code decides the direction
    strobes = 1;
    if (fails[code]) begin
      // stepping up while c fails; at the first passing code, hold = the highest failing code + G
      forever begin
        if (code == NCodes - 1) return;
        code    = code + 1;
        stop    = code;
        strobes = strobes + 1;
        if (!fails[code]) begin
          if (code - 1 + guard > NCodes - 1) return;
          hold = code - 1 + guard;
          err  = 1'b0;
          return;
        end
      end
    end
    // stepping down while c passes; at the first failing code, hold = that code + G
    forever begin
      if (code == 0) return;
      code    = code - 1;
      stop    = code;
      strobes = strobes + 1;
      if (fails[code]) begin
        if (code + guard > NCodes - 1) return;
        hold = code + guard;
        err  = 1'b0;
        return;
      end
    end
  endtask

  // the standby rule from the held code: alarm = 1 where c fails at code 31; code: where the code
  // settles; raises: how many times it rose
  task automatic standby(input bit [NCodes-1:0] fails, input int hold, output bit alarm,
                         output int code, output int raises);
    code   = hold;
    raises = 0;
    alarm  = 1'b0;
    while (fails[code]) begin
      if (code == NCodes - 1) begin
        alarm = 1'b1;
        return;
      end
      code   = code + 1;
      raises = raises + 1;
    end
  endtask

endpackage
