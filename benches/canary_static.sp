canary_static: static failure rail of each canary category (DC down-sweep of vddr)
*
* What it measures: the four centre cells hold a written '1' while the rail vddr is swept down
* from 0.8 V in 1 mV steps (DC, each point from the last). Category i fails where the '1' it holds
* is no longer above qb by the detector's threshold: q_i - qb_i < 45 mV, with q taken no higher
* than the cell's own supply vvc_i. Two things end a canary: its supply vvc collapses once the
* header can no longer carry the sink (q = qb = 0 after a write), or the cell itself loses its
* state (q and qb cross). A DC point is leakage equilibrium, where a cell with no supply floats
* its nodes on junction leakage (q above vvc); capping q at vvc reads that point as what a
* written cell would show. The static rail is the highest rail from which the canary stays failed
* all the way down: a DC point that fails to converge and lands on the cell's metastable point
* (q = qb) with the canaries held again just below is not a failure. The static rail errs high
* against the 10 us dwell (canary_dwell).
* Prints static0_mv .. static3_mv; writes canary_static.raw (the saved curves) in its run folder.
*
* Circuit: netlist/canary_bank.sp (4 canary tiles, 4 detectors), schematic leaves.

.include netlist/canary_bank.sp

* rail: a source through 10 Ohm
vrail vrail_s 0 0.8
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

* logic held idle: cwr low (no write), strobe low, through kit buffers from 1.8 V logic sources
vcwr cwr_l 0 0
vstb stb_l 0 0
xbcwr cwr_l 0 0 vdd vdd cwr sky130_fd_sc_hd__buf_2
xicwr cwr_l 0 0 vdd vdd cwr_n sky130_fd_sc_hd__inv_2
xbstb stb_l 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xbank vddr vdd 0 vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

* each centre cell starts in its written state '1'
.nodeset v(xbank.q0)=0.8 v(xbank.qb0)=0 v(xbank.q1)=0.8 v(xbank.qb1)=0
+ v(xbank.q2)=0.8 v(xbank.qb2)=0 v(xbank.q3)=0.8 v(xbank.qb3)=0

.save v(vddr) v(xbank.q0) v(xbank.qb0) v(xbank.xt0.vvc) v(xbank.q1) v(xbank.qb1) v(xbank.xt1.vvc)
.save v(xbank.q2) v(xbank.qb2) v(xbank.xt2.vvc) v(xbank.q3) v(xbank.qb3) v(xbank.xt3.vvc)

* leakage-level currents set the collapsed points: tighter than the default 1 pA abstol
.options reltol=1e-4 abstol=1e-15

.control
set num_threads=1
dc vrail 0.8 0.1 -0.001
* curves for the datasheet plot (docs/canary_plots.py), in the run folder
write canary_static.raw
let thr = 0.045
let nerr = 0
foreach i 0 1 2 3
  let vq = v(xbank.q$i)
  let vb = v(xbank.qb$i)
  let vv = v(xbank.xt$i{}.vvc)
  let qcap = vq * (vq le vv) + vv * (vq gt vv)
  let hold = qcap - vb
  let vr = v(vddr)
  let n = length(vr)
  let k = n - 1
  let found = -1
  while k ge 0
    let hk = hold[k]
    if hk ge thr
      let found = k + 1
      break
    end
    let k = k - 1
  end
  if found ge n
    let found = -1
  end
  if found lt 1
    echo "error: category $i never held or never failed in the sweep"
    let nerr = nerr + 1
  else
    let rmv = 1000 * vr[found]
    echo "static$i{}_mv = $&rmv"
  end
end
if nerr gt 0
  quit 1
end
quit 0
.endc
.end
