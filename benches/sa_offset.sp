sa_offset: input offset of 16 sense amplifiers under mismatch (schematic)
* What it measures: each xs<i> is its own sense_amp instance (its own mismatch draw). blb sits at
* the common mode vcm = vdd - 50 mV (the bitlines are precharged to VDD) and bl = vcm + dv, where dv
* climbs from -40 mV to +40 mV in 2 mV steps, one step per 20 ns: sae low 10 ns (reset), then high
* 9 ns (evaluate); dout is sampled before sae falls. A SA's offset is the dv midway between its
* last 0 and its first 1 (dout = 1 for bl > blb). Inputs come from ideal sources on purpose: the
* offset, not the kickback, is measured here.
* Run with --samples 2 (tt). Prints sa_offset_max_mv (largest magnitude), sa_offset_mean_mv,
* sa_offset_sigma_mv; fails if a SA's output is not monotonic in dv or never switches.

vvdd vdd 0 {vdd}
vvss vss 0 0
vcm blb 0 {vdd-0.05}
vdv bl blb pwl(0 -0.04 20n -0.040 21n -0.038 40n -0.038 41n -0.036 60n -0.036 61n -0.034 80n -0.034 81n -0.032 100n -0.032 101n -0.030 120n -0.030 121n -0.028 140n -0.028 141n -0.026 160n -0.026 161n -0.024 180n -0.024 181n -0.022 200n -0.022 201n -0.020 220n -0.020 221n -0.018 240n -0.018 241n -0.016 260n -0.016 261n -0.014 280n -0.014 281n -0.012 300n -0.012 301n -0.010 320n -0.010 321n -0.008 340n -0.008 341n -0.006 360n -0.006 361n -0.004 380n -0.004 381n -0.002 400n -0.002 401n 0.000 420n 0.000 421n 0.002 440n 0.002 441n 0.004 460n 0.004 461n 0.006 480n 0.006 481n 0.008 500n 0.008 501n 0.010 520n 0.010 521n 0.012 540n 0.012 541n 0.014 560n 0.014 561n 0.016 580n 0.016 581n 0.018 600n 0.018 601n 0.020 620n 0.020 621n 0.022 640n 0.022 641n 0.024 660n 0.024 661n 0.026 680n 0.026 681n 0.028 700n 0.028 701n 0.030 720n 0.030 721n 0.032 740n 0.032 741n 0.034 760n 0.034 761n 0.036 780n 0.036 781n 0.038 800n 0.038 801n 0.040)
vsae sae_s 0 pwl(0 0 10n 0 10.3n {vdd} 19n {vdd} 19.3n 0 30n 0 30.3n {vdd} 39n {vdd} 39.3n 0 50n 0 50.3n {vdd} 59n {vdd} 59.3n 0 70n 0 70.3n {vdd} 79n {vdd} 79.3n 0 90n 0 90.3n {vdd} 99n {vdd} 99.3n 0 110n 0 110.3n {vdd} 119n {vdd} 119.3n 0 130n 0 130.3n {vdd} 139n {vdd} 139.3n 0 150n 0 150.3n {vdd} 159n {vdd} 159.3n 0 170n 0 170.3n {vdd} 179n {vdd} 179.3n 0 190n 0 190.3n {vdd} 199n {vdd} 199.3n 0 210n 0 210.3n {vdd} 219n {vdd} 219.3n 0 230n 0 230.3n {vdd} 239n {vdd} 239.3n 0 250n 0 250.3n {vdd} 259n {vdd} 259.3n 0 270n 0 270.3n {vdd} 279n {vdd} 279.3n 0 290n 0 290.3n {vdd} 299n {vdd} 299.3n 0 310n 0 310.3n {vdd} 319n {vdd} 319.3n 0 330n 0 330.3n {vdd} 339n {vdd} 339.3n 0 350n 0 350.3n {vdd} 359n {vdd} 359.3n 0 370n 0 370.3n {vdd} 379n {vdd} 379.3n 0 390n 0 390.3n {vdd} 399n {vdd} 399.3n 0 410n 0 410.3n {vdd} 419n {vdd} 419.3n 0 430n 0 430.3n {vdd} 439n {vdd} 439.3n 0 450n 0 450.3n {vdd} 459n {vdd} 459.3n 0 470n 0 470.3n {vdd} 479n {vdd} 479.3n 0 490n 0 490.3n {vdd} 499n {vdd} 499.3n 0 510n 0 510.3n {vdd} 519n {vdd} 519.3n 0 530n 0 530.3n {vdd} 539n {vdd} 539.3n 0 550n 0 550.3n {vdd} 559n {vdd} 559.3n 0 570n 0 570.3n {vdd} 579n {vdd} 579.3n 0 590n 0 590.3n {vdd} 599n {vdd} 599.3n 0 610n 0 610.3n {vdd} 619n {vdd} 619.3n 0 630n 0 630.3n {vdd} 639n {vdd} 639.3n 0 650n 0 650.3n {vdd} 659n {vdd} 659.3n 0 670n 0 670.3n {vdd} 679n {vdd} 679.3n 0 690n 0 690.3n {vdd} 699n {vdd} 699.3n 0 710n 0 710.3n {vdd} 719n {vdd} 719.3n 0 730n 0 730.3n {vdd} 739n {vdd} 739.3n 0 750n 0 750.3n {vdd} 759n {vdd} 759.3n 0 770n 0 770.3n {vdd} 779n {vdd} 779.3n 0 790n 0 790.3n {vdd} 799n {vdd} 799.3n 0 810n 0 810.3n {vdd} 819n {vdd} 819.3n 0)
rsae sae_s sae 100

xs0 bl blb sae dout0 vdd vss sense_amp
cdo0 dout0 vss 2f
xs1 bl blb sae dout1 vdd vss sense_amp
cdo1 dout1 vss 2f
xs2 bl blb sae dout2 vdd vss sense_amp
cdo2 dout2 vss 2f
xs3 bl blb sae dout3 vdd vss sense_amp
cdo3 dout3 vss 2f
xs4 bl blb sae dout4 vdd vss sense_amp
cdo4 dout4 vss 2f
xs5 bl blb sae dout5 vdd vss sense_amp
cdo5 dout5 vss 2f
xs6 bl blb sae dout6 vdd vss sense_amp
cdo6 dout6 vss 2f
xs7 bl blb sae dout7 vdd vss sense_amp
cdo7 dout7 vss 2f
xs8 bl blb sae dout8 vdd vss sense_amp
cdo8 dout8 vss 2f
xs9 bl blb sae dout9 vdd vss sense_amp
cdo9 dout9 vss 2f
xs10 bl blb sae dout10 vdd vss sense_amp
cdo10 dout10 vss 2f
xs11 bl blb sae dout11 vdd vss sense_amp
cdo11 dout11 vss 2f
xs12 bl blb sae dout12 vdd vss sense_amp
cdo12 dout12 vss 2f
xs13 bl blb sae dout13 vdd vss sense_amp
cdo13 dout13 vss 2f
xs14 bl blb sae dout14 vdd vss sense_amp
cdo14 dout14 vss 2f
xs15 bl blb sae dout15 vdd vss sense_amp
cdo15 dout15 vss 2f

.control
set num_threads=1
save v(sae) v(bl) v(blb) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 0.05n 820n 0 0.2n
let off = vector(16) * 0
let bad = 0
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = -1
  let nflip = 0
  let last = 0
  let k = 0
  while k lt 41
    let ts = (k * 20 + 18.5) * 1e-9
    let dq = 0
    meas tran dq find v(dout$i) at=$&ts
    let now = dq gt 0.9
    if (now eq 1) and (first lt 0)
      let first = k
    end
    if (k gt 0) and (now ne last)
      let nflip = nflip + 1
    end
    let last = now
    let k = k + 1
  end
  if (first lt 1) or (nflip gt 1)
    let bad = bad + 1
  else
    let off[$i] = -0.04 + 0.002 * first - 0.001
  end
  let o = 1000 * off[$i]
  echo "sa $i offset_mv $&o flips $&nflip"
end
let sa_offset_max_mv = 1000 * maximum(abs(off))
let sa_offset_mean_mv = 1000 * mean(off)
let sa_offset_sigma_mv = 1000 * sqrt((mean(off * off) - mean(off) ^ 2) * 16 / 15)
print sa_offset_max_mv sa_offset_mean_mv sa_offset_sigma_mv bad
if bad gt 0
  echo "error: a sense amplifier never switched or switched back"
  quit 1
end
quit 0
.endc
.end
