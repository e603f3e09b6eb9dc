* dac: string and tap mux, VTGT and VSTOP at every code (own bench)
* The five code bits are a binary counter from kit buffers (code0 toggles every 2 us), so the 32 codes
* pass in 64 us; each is sampled 1.9 us into its slot (settled: a code step settles within 1 mV in 0.9 us at ss). VREF comes through 100 Ohm; the outputs load
* only what the regulator hangs on them (the OTA inputs and the comparator input: gates, an estimate of
* 0.3 pF and 20 fF written as plain capacitors). Figures: dac_err_mv (largest |VTGT - (10+code) x VREF/45|),
* dac_step_min_mv and dac_step_max_mv (adjacent codes), stop_err_mv (largest |VSTOP - VTGT - 3 x VREF/45|).

.include netlist/regulator.sp

Vdd  vdd 0 {vdd}
Vref vref_s 0 {vref}
Rref vref_s vref 100
* counter: bit k has a period of 2^(k+2) us
Vc0 c0i 0 pulse(0 {vdd} 2u 2n 2n 2u 4u)
Vc1 c1i 0 pulse(0 {vdd} 4u 2n 2n 4u 8u)
Vc2 c2i 0 pulse(0 {vdd} 8u 2n 2n 8u 16u)
Vc3 c3i 0 pulse(0 {vdd} 16u 2n 2n 16u 32u)
Vc4 c4i 0 pulse(0 {vdd} 32u 2n 2n 32u 64u)
Xb0 c0i 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xb1 c1i 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb2 c2i 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb3 c3i 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb4 c4i 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2

Xstr vref 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 dac_string
Xmux vdd 0 code0 code1 code2 code3 code4 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 vtgt vstop dac_mux
* loads: OTA input gates on vtgt, comparator input gate on vstop (estimates, plain C)
Cvtgt_est vtgt 0 0.3p
Cvstop_est vstop 0 20f

.save v(vtgt) v(vstop) v(vref)
.control
set num_threads=1
tran 10n 64.5u uic
let k = 0
let emax = 0
let smin = 1
let smax = 0
let semax = 0
let vprev = 0
while k < 32
  let ts = (2 * k + 1.9) * 1u
  meas tran vt find v(vtgt) at=$&ts
  meas tran vs find v(vstop) at=$&ts
  meas tran vr find v(vref) at=$&ts
  let ideal = (10 + k) * vr / 45
  let e = abs(vt - ideal)
  if e > emax
    let emax = e
  end
  let se = abs(vs - vt - 3 * vr / 45)
  if se > semax
    let semax = se
  end
  if k > 0
    let st = vt - vprev
    if st < smin
      let smin = st
    end
    if st > smax
      let smax = st
    end
  end
  let vprev = vt
  let k = k + 1
end
let dac_err_mv = emax * 1000
let dac_step_min_mv = smin * 1000
let dac_step_max_mv = smax * 1000
let stop_err_mv = semax * 1000
echo "dac_err_mv = $&dac_err_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "stop_err_mv = $&stop_err_mv"
.endc
.end
