canary_kick: detector kickback at the hold rail, and vvc settling after a rail step and a write
*
* What it measures, in one instance:
* 1. DC down-sweep (2 mV steps) for the static failure rails, as canary_static does.
* 2. The calibration's staircase (20 mV codes; 2 us settle, 1 us write, 10 us dwell, strobe) from
*    two codes above the highest static rail, down 8 codes: the first code at which any category
*    reads fail is the top dwell failure rail, r_top (category 3's where the order holds).
* 3. At r_top + 40 mV (hold with G = 2): one write, 10 us of dwell, then 20 strobes at standby's
*    10 kHz, then a 20 mV step down at 1950 us (to G = 1, the last code that holds, where vvc
*    moves most). kick_flips counts fail reads over the 20 strobes (all four categories) plus
*    canaries whose q - qb fell below half its value before the strobes: 0 expected. kick_dq_min_mv
*    is the smallest q - qb just before any strobe. vvc_settle_us: category 3's vvc to within 2 mV
*    of its value 14 us after the step; vvc_settle_write_us: the same after the write's release
*    (against its value 9 us later).
* Prints kick_rail_mv (r_top + 40 mV), kick_flips, kick_dq_min_mv, vvc_settle_us,
* vvc_settle_write_us.
*
* Circuit: netlist/canary_bank.sp (4 canary tiles, 4 detectors), schematic leaves.

.include netlist/canary_bank.sp

* run selector (0 staircase, 1 strobed hold) and rails, set by .control
.param mode=0 r0=0.6 rk=0.5

* rail: a source through 10 Ohm. mode 0: staircase from r0, 20 mV codes every 14 us (200 ns edges);
* mode 1: rk, then rk - 20 mV from 1950 us
.param s1={mode ? rk : r0-0.02} s2={mode ? rk : r0-0.04} s3={mode ? rk : r0-0.06}
.param s4={mode ? rk : r0-0.08} s5={mode ? rk : r0-0.10} s6={mode ? rk : r0-0.12}
.param s7={mode ? rk : r0-0.14} s8={mode ? rk-0.02 : r0-0.16} t8={mode ? 1950u : 110u}
vrail vrail_s 0 PWL(0 {mode ? rk : r0} 14u {mode ? rk : r0} 14.2u {s1} 28u {s1} 28.2u {s2}
+ 42u {s2} 42.2u {s3} 56u {s3} 56.2u {s4} 70u {s4} 70.2u {s5} 84u {s5} 84.2u {s6} 98u {s6}
+ 98.2u {s7} {t8} {s7} {t8+0.2u} {s8})
rrail vrail_s vddr 10
vsup vdd 0 {vdd}

* sink bias: diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA (the regulator bias does this in the IP)
ibias vdd vbn 5n
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* category gate voltages 40, 80, 120 mV through the string's tap resistance
vc1 vc1_s 0 0.04
rc1 vc1_s vctrl1 75k
vc2 vc2_s 0 0.08
rc2 vc2_s vctrl2 140k
vc3 vc3_s 0 0.12
rc3 vc3_s vctrl3 200k

* write and strobe from 1.8 V logic through kit buffers. mode 0: write at 2 us and strobe at 13 us
* of every 14 us code; mode 1: one write at 2 us, strobes every 100 us (10 kHz) from 13 us
vcwr cwr_l 0 PULSE(0 {vdd} 2u 1n 1n 1u {mode ? 1 : 14u})
vstb stb_l 0 PULSE(0 {vdd} 13u 1n 1n 0.5u {mode ? 100u : 14u})
xbcwr cwr_l 0 0 vdd vdd cwr sky130_fd_sc_hd__buf_2
xicwr cwr_l 0 0 vdd vdd cwr_n sky130_fd_sc_hd__inv_2
xbstb stb_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xbank vddr vdd 0 vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

.nodeset v(xbank.q0)=0.8 v(xbank.qb0)=0 v(xbank.q1)=0.8 v(xbank.qb1)=0
+ v(xbank.q2)=0.8 v(xbank.qb2)=0 v(xbank.q3)=0.8 v(xbank.qb3)=0

.save v(vddr) v(fail0) v(fail1) v(fail2) v(fail3)
.save v(xbank.q0) v(xbank.qb0) v(xbank.q1) v(xbank.qb1) v(xbank.q2) v(xbank.qb2) v(xbank.q3) v(xbank.qb3)
.save v(xbank.xt0.vvc) v(xbank.xt1.vvc) v(xbank.xt2.vvc) v(xbank.xt3.vvc)

* ~1 fC storage nodes, 5 nA sink: tolerances tighter than ngspice's defaults (see canary_dwell)
.options reltol=1e-4 abstol=1e-15 chgtol=1e-17

.control
set num_threads=1
let nerr = 0

* ---- 1. static rails, DC ----
dc vrail 0.8 0.1 -0.002
let smax = 0
foreach i 0 1 2 3
  let vq = v(xbank.q$i)
  let vb = v(xbank.qb$i)
  let vv = v(xbank.xt$i{}.vvc)
  let hold = vq * (vq le vv) + vv * (vq gt vv) - vb
  let vr = v(vddr)
  let n = length(vr)
  let k = n - 1
  let found = -1
  while k ge 0
    let hk = hold[k]
    if hk ge 0.045
      let found = k + 1
      break
    end
    let k = k - 1
  end
  if found ge n
    let found = -1
  end
  if found lt 1
    echo "error: category $i has no static failure rail"
    let nerr = nerr + 1
  else
    let sr = vr[found]
    if sr gt smax
      let smax = sr
    end
  end
end
if nerr gt 0
  quit 1
end
let r0 = 0.02 * ceil(smax / 0.02 - 0.001) + 0.04
let r0mv = 1000 * r0
echo "kick_start_mv = $&r0mv"
alterparam mode = 0
alterparam r0 = $&r0
reset

* ---- 2. staircase from r0 down 8 codes: top dwell failure rail ----
tran 0.2u 112u 0 0.2u
linearize v(vddr) v(fail0) v(fail1) v(fail2) v(fail3)
let top = -1
let k = 0
while k < 8
  let ir = 70 * k + 69
  let anyf = 0
  foreach i 0 1 2 3
    let f = v(fail$i)
    let fk = f[ir]
    if fk gt 0.9
      let anyf = 1
    end
  end
  if anyf gt 0
    let vr = v(vddr)
    let top = vr[ir]
    break
  end
  let k = k + 1
end
if top lt 0
  echo "error: no category failed within 8 codes below the start"
  quit 1
end
if k lt 1
  echo "error: a category failed at the start code, two codes above the highest static rail"
  quit 1
end
let rk2 = top + 0.04
let rkmv = 1000 * rk2
set rkmv_s = "$&rkmv"
let topmv = 1000 * top
echo "kick_top_dwell_mv = $&topmv"
alterparam mode = 1
alterparam rk = $&rk2
reset

* ---- 3. hold at r_top + 40 mV: one write, 20 strobes at 10 kHz, 20 mV step down at 1950 us ----
tran 50n 1965u 0 0.2u
linearize v(vddr) v(fail0) v(fail1) v(fail2) v(fail3) v(xbank.q0) v(xbank.qb0) v(xbank.q1)
+ v(xbank.qb1) v(xbank.q2) v(xbank.qb2) v(xbank.q3) v(xbank.qb3) v(xbank.xt3.vvc)
let flips = 0
let dqmin = 10
foreach i 0 1 2 3
  let f = v(fail$i)
  let dq = v(xbank.q$i) - v(xbank.qb$i)
  let dq0 = dq[256]
  let j = 0
  while j < 20
    let ir = 276 + 2000 * j
    let fk = f[ir]
    if fk gt 0.9
      let flips = flips + 1
    end
    let ip = 256 + 2000 * j
    let dqj = dq[ip]
    if dqj lt dqmin
      let dqmin = dqj
    end
    let j = j + 1
  end
  let dqe = dq[38800]
  if dqe lt 0.5 * dq0
    let flips = flips + 1
  end
end
let dqminmv = 1000 * dqmin
echo "kick_rail_mv = $rkmv_s"
echo "kick_flips = $&flips"
echo "kick_dq_min_mv = $&dqminmv"

* settling of category 3's vvc: the last 50 ns sample farther than 2 mV from its later value
let vv = v(xbank.xt3.vvc)
let vfin = vv[39280]
let k = 39280
let last = 39000
while k > 39000
  let e = abs(vv[k] - vfin)
  if e gt 0.002
    let last = k
    break
  end
  let k = k - 1
end
let tset = (last - 39000) * 0.05
echo "vvc_settle_us = $&tset"
let vfin = vv[240]
let k = 240
let last = 60
while k > 60
  let e = abs(vv[k] - vfin)
  if e gt 0.002
    let last = k
    break
  end
  let k = k - 1
end
let tsw = (last - 60) * 0.05
echo "vvc_settle_write_us = $&tsw"
quit 0
.endc
.end
