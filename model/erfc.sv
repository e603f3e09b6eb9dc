// erfc: the complementary error function and its inverse, in real arithmetic, for the gladrv model.
//
//   erfc(x) = 1 - erf(x) = 2/sqrt(pi) * integral from x to infinity of exp(-t^2) dt
//
// erfc(x), x in [0, 2): 1 - erf(x), erf from its Maclaurin series
//     erf(x) = 2/sqrt(pi) * sum_n (-1)^n x^(2n+1) / (n! (2n+1)),
//   summed until a term is under 1e-17 of the sum (at most 60 terms);
// erfc(x), x >= 2: the continued fraction
//     erfc(x) = exp(-x^2)/sqrt(pi) * 1/(x + (1/2)/(x + (2/2)/(x + (3/2)/(x + ...)))),
//   its first CfTerms levels, evaluated from the innermost out;
// erfc(-x) = 2 - erfc(x).
// Accuracy: relative error under 1e-12 for |x| <= 6 (model/model_check.sv checks 13 tabulated values).
//
// erfc_inv(y), 0 < y < 2, the x with erfc(x) = y: a rational first guess, the normal quantile's rational
// approximation of P. J. Acklam (relative error about 1e-9) through erfc_inv(y) = -PHI^-1(y/2)/sqrt(2),
// then NewtonSteps Newton steps on erfc itself, x <- x + (erfc(x) - y) / (2/sqrt(pi) exp(-x^2)), so
// that erfc(erfc_inv(y)) = y to erfc's own accuracy: relative error under 1e-10 for y from 1e-12 to 1.9999.
// Outside 0 < y < 2 it stops the simulation with an error.

package erfc_pkg;

  localparam real Pi         = 3.14159265358979323846;
  localparam real SqrtPi     = 1.77245385090551602730;
  localparam real Sqrt2      = 1.41421356237309504880;
  localparam int  CfTerms    = 60;
  localparam int  NewtonSteps = 3;

  function automatic real erfc(input real x);
    real ax, sum, term, t;
    int n;
    if (x < 0.0) return 2.0 - erfc(-x);
    if (x < 2.0) begin
      // erf by its series: term_n = (-1)^n x^(2n+1) / n!, divided by (2n+1) when summed
      term = x;
      sum  = x;
      for (n = 1; n <= 60; n++) begin
        term = -term * x * x / n;
        sum  = sum + term / (2 * n + 1);
        if ((term < 0.0 ? -term : term) / (2 * n + 1) < 1.0e-17 * sum) break;
      end
      return 1.0 - 2.0 / SqrtPi * sum;
    end
    // continued fraction, from the innermost level out
    ax = x;
    t  = ax;
    for (n = CfTerms; n >= 1; n--) t = ax + (n / 2.0) / t;
    return $exp(-ax * ax) / SqrtPi / t;
  endfunction

  // the standard normal quantile PHI^-1(p), 0 < p < 1: Acklam's rational approximation (central region
  // |p - 0.5| <= 0.47575 a ratio of polynomials in (p - 0.5)^2, the tails in sqrt(-2 ln p))
  function automatic real normal_quantile_guess(input real p);
    real q, r;
    real a1, a2, a3, a4, a5, a6, b1, b2, b3, b4, b5, c1, c2, c3, c4, c5, c6, d1, d2, d3, d4;
    a1 = -3.969683028665376e+01; a2 =  2.209460984245205e+02; a3 = -2.759285104469687e+02;
    a4 =  1.383577518672690e+02; a5 = -3.066479806614716e+01; a6 =  2.506628277459239e+00;
    b1 = -5.447609879822406e+01; b2 =  1.615858368580409e+02; b3 = -1.556989798598866e+02;
    b4 =  6.680131188771972e+01; b5 = -1.328068155288572e+01;
    c1 = -7.784894002430293e-03; c2 = -3.223964580411365e-01; c3 = -2.400758277161838e+00;
    c4 = -2.549732539343734e+00; c5 =  4.374664141464968e+00; c6 =  2.938163982698783e+00;
    d1 =  7.784695709041462e-03; d2 =  3.224671290700398e-01; d3 =  2.445134137142996e+00;
    d4 =  3.754408661907416e+00;
    if (p < 0.02425) begin
      q = $sqrt(-2.0 * $ln(p));
      return (((((c1 * q + c2) * q + c3) * q + c4) * q + c5) * q + c6) /
             ((((d1 * q + d2) * q + d3) * q + d4) * q + 1.0);
    end
    if (p > 1.0 - 0.02425) begin
      q = $sqrt(-2.0 * $ln(1.0 - p));
      return -(((((c1 * q + c2) * q + c3) * q + c4) * q + c5) * q + c6) /
              ((((d1 * q + d2) * q + d3) * q + d4) * q + 1.0);
    end
    q = p - 0.5;
    r = q * q;
    return (((((a1 * r + a2) * r + a3) * r + a4) * r + a5) * r + a6) * q /
           (((((b1 * r + b2) * r + b3) * r + b4) * r + b5) * r + 1.0);
  endfunction

  function automatic real erfc_inv(input real y);
    real x;
    if (!(y > 0.0 && y < 2.0)) $fatal(1, "erfc_inv(%g): the argument must lie in (0, 2)", y);
    x = -normal_quantile_guess(y / 2.0) / Sqrt2;
    for (int i = 0; i < NewtonSteps; i++) x = x + (erfc(x) - y) / (2.0 / SqrtPi * $exp(-x * x));
    return x;
  endfunction

endpackage
