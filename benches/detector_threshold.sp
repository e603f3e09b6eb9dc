detector_threshold: input threshold of the failure detector, from a staircase of inp - inn
*
* What it measures: inn is held at a common-mode level (0 V: a collapsed canary; 0.3 V: near the
* hold rail), inp steps from inn - 100 mV to inn + 200 mV in 5 mV levels of 4 us; the strobe
* fires 4 times a level (1 MHz, 500 ns high, as the controller's strobe). The threshold is the first level from which every
* read is pass (fail = 0), minus inn. By design the detector reads pass only when inp exceeds inn by
* its built-in threshold (about +45 mV at tt): a canary with q = qb reads fail. Inputs come from
* sources through 10 kOhm (the canary's own nodes add kickback, seen in canary_dwell and
* canary_kick). Prints det_thr_cm0_mv, det_thr_cm300_mv.
*
* Circuit: one detector leaf, schematic, loaded by 5 fF (the controller's input and wire).

vsup vdd 0 {vdd}
.param vcm=0
vn inn_s 0 {vcm}
rn inn_s inn 10k
vp inp_s inn_s PWL(
+ 1.000000e-09 -0.100 4.000000e-06 -0.100 4.001000e-06 -0.095 8.000000e-06 -0.095
+ 8.001000e-06 -0.090 1.200000e-05 -0.090 1.200100e-05 -0.085 1.600000e-05 -0.085
+ 1.600100e-05 -0.080 2.000000e-05 -0.080 2.000100e-05 -0.075 2.400000e-05 -0.075
+ 2.400100e-05 -0.070 2.800000e-05 -0.070 2.800100e-05 -0.065 3.200000e-05 -0.065
+ 3.200100e-05 -0.060 3.600000e-05 -0.060 3.600100e-05 -0.055 4.000000e-05 -0.055
+ 4.000100e-05 -0.050 4.400000e-05 -0.050 4.400100e-05 -0.045 4.800000e-05 -0.045
+ 4.800100e-05 -0.040 5.200000e-05 -0.040 5.200100e-05 -0.035 5.600000e-05 -0.035
+ 5.600100e-05 -0.030 6.000000e-05 -0.030 6.000100e-05 -0.025 6.400000e-05 -0.025
+ 6.400100e-05 -0.020 6.800000e-05 -0.020 6.800100e-05 -0.015 7.200000e-05 -0.015
+ 7.200100e-05 -0.010 7.600000e-05 -0.010 7.600100e-05 -0.005 8.000000e-05 -0.005
+ 8.000100e-05 0.000 8.400000e-05 0.000 8.400100e-05 0.005 8.800000e-05 0.005 8.800100e-05 0.010
+ 9.200000e-05 0.010 9.200100e-05 0.015 9.600000e-05 0.015 9.600100e-05 0.020 1.000000e-04 0.020
+ 1.000010e-04 0.025 1.040000e-04 0.025 1.040010e-04 0.030 1.080000e-04 0.030 1.080010e-04 0.035
+ 1.120000e-04 0.035 1.120010e-04 0.040 1.160000e-04 0.040 1.160010e-04 0.045 1.200000e-04 0.045
+ 1.200010e-04 0.050 1.240000e-04 0.050 1.240010e-04 0.055 1.280000e-04 0.055 1.280010e-04 0.060
+ 1.320000e-04 0.060 1.320010e-04 0.065 1.360000e-04 0.065 1.360010e-04 0.070 1.400000e-04 0.070
+ 1.400010e-04 0.075 1.440000e-04 0.075 1.440010e-04 0.080 1.480000e-04 0.080 1.480010e-04 0.085
+ 1.520000e-04 0.085 1.520010e-04 0.090 1.560000e-04 0.090 1.560010e-04 0.095 1.600000e-04 0.095
+ 1.600010e-04 0.100 1.640000e-04 0.100 1.640010e-04 0.105 1.680000e-04 0.105 1.680010e-04 0.110
+ 1.720000e-04 0.110 1.720010e-04 0.115 1.760000e-04 0.115 1.760010e-04 0.120 1.800000e-04 0.120
+ 1.800010e-04 0.125 1.840000e-04 0.125 1.840010e-04 0.130 1.880000e-04 0.130 1.880010e-04 0.135
+ 1.920000e-04 0.135 1.920010e-04 0.140 1.960000e-04 0.140 1.960010e-04 0.145 2.000000e-04 0.145
+ 2.000010e-04 0.150 2.040000e-04 0.150 2.040010e-04 0.155 2.080000e-04 0.155 2.080010e-04 0.160
+ 2.120000e-04 0.160 2.120010e-04 0.165 2.160000e-04 0.165 2.160010e-04 0.170 2.200000e-04 0.170
+ 2.200010e-04 0.175 2.240000e-04 0.175 2.240010e-04 0.180 2.280000e-04 0.180 2.280010e-04 0.185
+ 2.320000e-04 0.185 2.320010e-04 0.190 2.360000e-04 0.190 2.360010e-04 0.195 2.400000e-04 0.195
+ 2.400010e-04 0.200 2.440000e-04 0.200)
rp inp_s inp 10k
vstb stb_l 0 PULSE(0 {vdd} 50n 1n 1n 500n 1u)
xbstb stb_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xdut inp inn strobe fail vdd 0 detector
cload fail 0 5f

.save v(fail) v(strobe) v(inp) v(inn)
.options reltol=1e-4

.control
set num_threads=1
let nerr = 0
foreach cm 0 0.3
  alterparam vcm = $cm
  reset
  tran 5n 244u 0 50n
  linearize v(fail)
  let f = v(fail)
  let lvl = 0
  let firstpass = -1
  while lvl < 61
    let allpass = 1
    let j = 0
    while j < 4
      let ir = 800 * lvl + 200 * j + 120
      let fk = f[ir]
      if fk gt 0.8
        let allpass = 0
      end
      let j = j + 1
    end
    if allpass gt 0
      if firstpass lt 0
        let firstpass = lvl
      end
    else
      let firstpass = -1
    end
    let lvl = lvl + 1
  end
  if firstpass lt 1
    echo "error: no stable pass region above a fail region at cm $cm"
    let nerr = nerr + 1
  else
    let thr = -100 + 5 * firstpass
    if $cm eq 0
      echo "det_thr_cm0_mv = $&thr"
    else
      echo "det_thr_cm300_mv = $&thr"
    end
  end
end
if nerr gt 0
  quit 1
end
quit 0
.endc
.end
