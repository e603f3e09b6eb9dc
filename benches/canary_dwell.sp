canary_dwell: dwell failure rail of each canary category (calibration's own sequence)
*
* What it measures: the rail vddr walks down a staircase of 20 mV codes from 0.76 V to 0.16 V.
* At each code, as the calibration does: 2 us settle, cwr high 1 us (write '1' to every canary),
* 10 us dwell, strobe (rising 13 us into the code, high 0.5 us); the detectors' fail outputs are
* read 0.8 us after the strobe's rising edge. dwell<i>_mv is the first code at which category i
* reads fail. Also printed: q - qb just before that strobe (fail side) and before the strobe of
* the code above (pass side), against the detector's built-in +45 mV threshold, and how many
* codes below the failure a category read pass again (reentries, expected 0). Writes
* canary_dwell.raw (the staircase, 0.2 us grid) in its run folder.
*
* Circuit: netlist/canary_bank.sp (4 canary tiles, 4 detectors), schematic leaves.

.include netlist/canary_bank.sp

* rail: a source through 10 Ohm, 20 mV codes every 14 us with 200 ns edges
vrail vrail_s 0 PWL(
+ 0 0.76 14u 0.76 14.2u 0.74 28u 0.74 28.2u 0.72 42u 0.72 42.2u 0.70 56u 0.70 56.2u 0.68
+ 70u 0.68 70.2u 0.66 84u 0.66 84.2u 0.64 98u 0.64 98.2u 0.62 112u 0.62 112.2u 0.60
+ 126u 0.60 126.2u 0.58 140u 0.58 140.2u 0.56 154u 0.56 154.2u 0.54 168u 0.54 168.2u 0.52
+ 182u 0.52 182.2u 0.50 196u 0.50 196.2u 0.48 210u 0.48 210.2u 0.46 224u 0.46 224.2u 0.44
+ 238u 0.44 238.2u 0.42 252u 0.42 252.2u 0.40 266u 0.40 266.2u 0.38 280u 0.38 280.2u 0.36
+ 294u 0.36 294.2u 0.34 308u 0.34 308.2u 0.32 322u 0.32 322.2u 0.30 336u 0.30 336.2u 0.28
+ 350u 0.28 350.2u 0.26 364u 0.26 364.2u 0.24 378u 0.24 378.2u 0.22 392u 0.22 392.2u 0.20
+ 406u 0.20 406.2u 0.18 420u 0.18 420.2u 0.16)
rrail vrail_s vddr 10
vsup vdd 0 {vdd}

* sink bias: diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA (the regulator bias does this in the IP)
ibias vdd vbn 5n
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* category gate voltages 40, 80, 120 mV: string taps 2, 4, 6, here plain sources through the
* tap's source resistance (about 75 kOhm at tap 2 of a 45 x 40 kOhm string)
vc1 vc1_s 0 0.04
rc1 vc1_s vctrl1 75k
vc2 vc2_s 0 0.08
rc2 vc2_s vctrl2 140k
vc3 vc3_s 0 0.12
rc3 vc3_s vctrl3 200k

* write and strobe: 1.8 V logic sources with 1 ns edges into kit buffers, as the controller drives
vcwr cwr_l 0 PULSE(0 {vdd} 2u 1n 1n 1u 14u)
vstb stb_l 0 PULSE(0 {vdd} 13u 1n 1n 0.5u 14u)
xbcwr cwr_l 0 0 vdd vdd cwr sky130_fd_sc_hd__buf_2
xicwr cwr_l 0 0 vdd vdd cwr_n sky130_fd_sc_hd__inv_2
xbstb stb_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xbank vddr vdd 0 vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

.nodeset v(xbank.q0)=0.76 v(xbank.qb0)=0 v(xbank.q1)=0.76 v(xbank.qb1)=0
+ v(xbank.q2)=0.76 v(xbank.qb2)=0 v(xbank.q3)=0.76 v(xbank.qb3)=0

.save v(vddr) v(fail0) v(fail1) v(fail2) v(fail3)
.save v(xbank.q0) v(xbank.qb0) v(xbank.q1) v(xbank.qb1) v(xbank.q2) v(xbank.qb2) v(xbank.q3) v(xbank.qb3)

* storage nodes hold ~1 fC and the sink is 5 nA: ngspice's default chgtol (10 fC) and abstol (1 pA)
* let the time step run past them (results moved by 40 mV of q - qb); these settle to 0.1 mV. With
* deftol=1 (canary_spread.tcl deftol, review L9) the run keeps ngspice's defaults instead; the control
* block reads the choice as the value of vdeftol.
.param deftol=0
vdeftol ndeftol 0 {deftol}
rdeftol ndeftol 0 1meg

* code k: fail read 13.8 us into the code (grid index 70k+69), q - qb 12.8 us in (70k+64)
.control
set num_threads=1
let deftol = @vdeftol[dc]
if deftol lt 0.5
  option reltol=1e-4 abstol=1e-15 chgtol=1e-17
end
echo "transient tolerances: deftol = $&deftol"
tran 0.2u 434u 0 0.2u
linearize v(vddr) v(fail0) v(fail1) v(fail2) v(fail3) v(xbank.q0) v(xbank.qb0) v(xbank.q1)
+ v(xbank.qb1) v(xbank.q2) v(xbank.qb2) v(xbank.q3) v(xbank.qb3)
* the staircase on a 0.2 us grid for the datasheet plot (docs/canary_plots.py), in the run folder
write canary_dwell.raw
let ncode = 31
let nerr = 0
foreach i 0 1 2 3
  let f = v(fail$i)
  let dq = v(xbank.q$i) - v(xbank.qb$i)
  let vr = v(vddr)
  let first = -1
  let reent = 0
  let k = 0
  while k < ncode
    let ir = 70 * k + 69
    let fk = f[ir]
    if fk gt 0.9
      if first lt 0
        let first = k
      end
    else
      if first ge 0
        let reent = reent + 1
      end
    end
    let k = k + 1
  end
  if first lt 1
    echo "error: category $i failed at the first code or never failed"
    let nerr = nerr + 1
  else
    let ir = 70 * first + 69
    let ip = 70 * first + 64
    let ipp = 70 * (first - 1) + 64
    let rmv = 1000 * vr[ir]
    let dfail = 1000 * dq[ip]
    let dpass = 1000 * dq[ipp]
    echo "dwell$i{}_mv = $&rmv"
    echo "dwell$i{}_fail_dq_mv = $&dfail"
    echo "dwell$i{}_pass_dq_mv = $&dpass"
    echo "dwell$i{}_reentries = $&reent"
  end
end
if nerr gt 0
  quit 1
end
quit 0
.endc
.end
