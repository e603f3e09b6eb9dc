// drv: the statistical DRV model of the thesis proposal on low-voltage SRAM (DRV statistics, canary
// feedback; J. Wang with B. Calhoun), section 2.2, for the gladrv model.
//
// A cell holds each stored value while its hold SNM for that value is positive. SNM_H and SNM_L are
// normal and alike, their mean moves linearly with the rail and their sigma stays:
//     mu(V) = mu0 + k (V - V0),   sigma(V) = sigma0.
// A cell's DRV (the rail where its smaller SNM reaches zero) then has the CDF (equation 1)
//     F(x) = 1 - erfc(u) + erfc(u)^2 / 4,   u = (mu0 + k (x - V0)) / (sqrt(2) sigma0),
// the chance that both SNMs are positive at a rail x, (1 - erfc(u)/2)^2, and its inverse (equation 2)
//     F^-1(p) = (sqrt(2) sigma0 erfc^-1(2 - 2 sqrt(p)) - mu0) / k + V0.
// The worst DRV of n independent bits is taken at the median of their maximum: P(max <= x) = F(x)^n
// = 1/2 gives x = F^-1(0.5^(1/n)).
// Units: volts for x, V0, mu0, sigma0; k in volts of SNM per volt of rail.

package drv_pkg;
  import erfc_pkg::*;

  function automatic real drv_cdf(input real x, input real k, input real mu0, input real sigma0,
                                  input real v0);
    real e;
    e = erfc((mu0 + k * (x - v0)) / (Sqrt2 * sigma0));
    return 1.0 - e + e * e / 4.0;
  endfunction

  function automatic real drv_inv_cdf(input real p, input real k, input real mu0, input real sigma0,
                                      input real v0);
    if (!(p > 0.0 && p < 1.0)) $fatal(1, "drv_inv_cdf(%g): the probability must lie in (0, 1)", p);
    return (Sqrt2 * sigma0 * erfc_inv(2.0 - 2.0 * $sqrt(p)) - mu0) / k + v0;
  endfunction

  function automatic real drv_worst(input int n, input real k, input real mu0, input real sigma0,
                                    input real v0);
    if (n < 1) $fatal(1, "drv_worst: %0d bits", n);
    return drv_inv_cdf($pow(0.5, 1.0 / n), k, mu0, sigma0, v0);
  endfunction

endpackage
