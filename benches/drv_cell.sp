drv_cell: hold-condition DRV of 32 single bitcells under mismatch (schematic)
* What it measures: the data retention voltage of single cells in the hold condition of standby
* (bl = blb = the cell's rail, as the precharge holds them; wl = 0). Each cell xd<i> is its own
* instance (its own mismatch draw; 'm' copies would share one) on its own rail vddr<i>, fed from
* vr<i> through 10 Ohm. For each cell in turn its rail is swept down in DC from 0.5 V to 10 mV in
* 2 mV steps while the others stay at 0.5 V: first with every cell set to 1 (q high) by .nodeset,
* then, after alterparam st=0 and reset, set to 0. The DRV of a state is the highest rail where q
* and qb cross (the state vanishes: hold SNM = 0), interpolated between the two sweep points around
* it; a state that survives to the bottom of the sweep is the cell's preferred one and counts as
* 0 mV. The cell's DRV is the larger of its two states'. Below its DRV a cell is monostable with q
* and qb a few mV apart, and the sign of that difference may change again: later crossings are
* counted (recross_cells) but carry no meaning.
* Why one rail a cell: a flip is a jump that Newton often fails to follow; ngspice then re-solves the
* whole circuit from scratch (gmin stepping), which drops cells that are still bistable onto their
* metastable point or the other state. With one shared rail the DRVs then bunch at the rails of
* other cells' flips; with one rail a cell only the swept cell is near a flip.
* Run with --samples 2 for two sets of 32 cells (tt). Prints drv_max_mv, drv_mean_mv, drv_sigma_mv
* (of the 32 cell DRVs), drv1_max_mv, drv0_max_mv (worst cell for each stored value), nodeset_ok
* (1 when every sweep started from the state set by the .nodeset expression) and recross_cells.
* It fails if a sweep starts from the wrong state or no cell loses a state.

.param st=1
.param vstart=0.5
vgnd vss 0 0

vr0 vr0_src 0 {vstart}
rr0 vr0_src vddr0 10
xd0 vddr0 vddr0 vss vddr0 vss bitcell
vr1 vr1_src 0 {vstart}
rr1 vr1_src vddr1 10
xd1 vddr1 vddr1 vss vddr1 vss bitcell
vr2 vr2_src 0 {vstart}
rr2 vr2_src vddr2 10
xd2 vddr2 vddr2 vss vddr2 vss bitcell
vr3 vr3_src 0 {vstart}
rr3 vr3_src vddr3 10
xd3 vddr3 vddr3 vss vddr3 vss bitcell
vr4 vr4_src 0 {vstart}
rr4 vr4_src vddr4 10
xd4 vddr4 vddr4 vss vddr4 vss bitcell
vr5 vr5_src 0 {vstart}
rr5 vr5_src vddr5 10
xd5 vddr5 vddr5 vss vddr5 vss bitcell
vr6 vr6_src 0 {vstart}
rr6 vr6_src vddr6 10
xd6 vddr6 vddr6 vss vddr6 vss bitcell
vr7 vr7_src 0 {vstart}
rr7 vr7_src vddr7 10
xd7 vddr7 vddr7 vss vddr7 vss bitcell
vr8 vr8_src 0 {vstart}
rr8 vr8_src vddr8 10
xd8 vddr8 vddr8 vss vddr8 vss bitcell
vr9 vr9_src 0 {vstart}
rr9 vr9_src vddr9 10
xd9 vddr9 vddr9 vss vddr9 vss bitcell
vr10 vr10_src 0 {vstart}
rr10 vr10_src vddr10 10
xd10 vddr10 vddr10 vss vddr10 vss bitcell
vr11 vr11_src 0 {vstart}
rr11 vr11_src vddr11 10
xd11 vddr11 vddr11 vss vddr11 vss bitcell
vr12 vr12_src 0 {vstart}
rr12 vr12_src vddr12 10
xd12 vddr12 vddr12 vss vddr12 vss bitcell
vr13 vr13_src 0 {vstart}
rr13 vr13_src vddr13 10
xd13 vddr13 vddr13 vss vddr13 vss bitcell
vr14 vr14_src 0 {vstart}
rr14 vr14_src vddr14 10
xd14 vddr14 vddr14 vss vddr14 vss bitcell
vr15 vr15_src 0 {vstart}
rr15 vr15_src vddr15 10
xd15 vddr15 vddr15 vss vddr15 vss bitcell
vr16 vr16_src 0 {vstart}
rr16 vr16_src vddr16 10
xd16 vddr16 vddr16 vss vddr16 vss bitcell
vr17 vr17_src 0 {vstart}
rr17 vr17_src vddr17 10
xd17 vddr17 vddr17 vss vddr17 vss bitcell
vr18 vr18_src 0 {vstart}
rr18 vr18_src vddr18 10
xd18 vddr18 vddr18 vss vddr18 vss bitcell
vr19 vr19_src 0 {vstart}
rr19 vr19_src vddr19 10
xd19 vddr19 vddr19 vss vddr19 vss bitcell
vr20 vr20_src 0 {vstart}
rr20 vr20_src vddr20 10
xd20 vddr20 vddr20 vss vddr20 vss bitcell
vr21 vr21_src 0 {vstart}
rr21 vr21_src vddr21 10
xd21 vddr21 vddr21 vss vddr21 vss bitcell
vr22 vr22_src 0 {vstart}
rr22 vr22_src vddr22 10
xd22 vddr22 vddr22 vss vddr22 vss bitcell
vr23 vr23_src 0 {vstart}
rr23 vr23_src vddr23 10
xd23 vddr23 vddr23 vss vddr23 vss bitcell
vr24 vr24_src 0 {vstart}
rr24 vr24_src vddr24 10
xd24 vddr24 vddr24 vss vddr24 vss bitcell
vr25 vr25_src 0 {vstart}
rr25 vr25_src vddr25 10
xd25 vddr25 vddr25 vss vddr25 vss bitcell
vr26 vr26_src 0 {vstart}
rr26 vr26_src vddr26 10
xd26 vddr26 vddr26 vss vddr26 vss bitcell
vr27 vr27_src 0 {vstart}
rr27 vr27_src vddr27 10
xd27 vddr27 vddr27 vss vddr27 vss bitcell
vr28 vr28_src 0 {vstart}
rr28 vr28_src vddr28 10
xd28 vddr28 vddr28 vss vddr28 vss bitcell
vr29 vr29_src 0 {vstart}
rr29 vr29_src vddr29 10
xd29 vddr29 vddr29 vss vddr29 vss bitcell
vr30 vr30_src 0 {vstart}
rr30 vr30_src vddr30 10
xd30 vddr30 vddr30 vss vddr30 vss bitcell
vr31 vr31_src 0 {vstart}
rr31 vr31_src vddr31 10
xd31 vddr31 vddr31 vss vddr31 vss bitcell

* the state every sweep starts from: st=1 stores 1 (q high), st=0 stores 0
.nodeset v(xd0.q)={st*vstart} v(xd0.qb)={(1-st)*vstart}
.nodeset v(xd1.q)={st*vstart} v(xd1.qb)={(1-st)*vstart}
.nodeset v(xd2.q)={st*vstart} v(xd2.qb)={(1-st)*vstart}
.nodeset v(xd3.q)={st*vstart} v(xd3.qb)={(1-st)*vstart}
.nodeset v(xd4.q)={st*vstart} v(xd4.qb)={(1-st)*vstart}
.nodeset v(xd5.q)={st*vstart} v(xd5.qb)={(1-st)*vstart}
.nodeset v(xd6.q)={st*vstart} v(xd6.qb)={(1-st)*vstart}
.nodeset v(xd7.q)={st*vstart} v(xd7.qb)={(1-st)*vstart}
.nodeset v(xd8.q)={st*vstart} v(xd8.qb)={(1-st)*vstart}
.nodeset v(xd9.q)={st*vstart} v(xd9.qb)={(1-st)*vstart}
.nodeset v(xd10.q)={st*vstart} v(xd10.qb)={(1-st)*vstart}
.nodeset v(xd11.q)={st*vstart} v(xd11.qb)={(1-st)*vstart}
.nodeset v(xd12.q)={st*vstart} v(xd12.qb)={(1-st)*vstart}
.nodeset v(xd13.q)={st*vstart} v(xd13.qb)={(1-st)*vstart}
.nodeset v(xd14.q)={st*vstart} v(xd14.qb)={(1-st)*vstart}
.nodeset v(xd15.q)={st*vstart} v(xd15.qb)={(1-st)*vstart}
.nodeset v(xd16.q)={st*vstart} v(xd16.qb)={(1-st)*vstart}
.nodeset v(xd17.q)={st*vstart} v(xd17.qb)={(1-st)*vstart}
.nodeset v(xd18.q)={st*vstart} v(xd18.qb)={(1-st)*vstart}
.nodeset v(xd19.q)={st*vstart} v(xd19.qb)={(1-st)*vstart}
.nodeset v(xd20.q)={st*vstart} v(xd20.qb)={(1-st)*vstart}
.nodeset v(xd21.q)={st*vstart} v(xd21.qb)={(1-st)*vstart}
.nodeset v(xd22.q)={st*vstart} v(xd22.qb)={(1-st)*vstart}
.nodeset v(xd23.q)={st*vstart} v(xd23.qb)={(1-st)*vstart}
.nodeset v(xd24.q)={st*vstart} v(xd24.qb)={(1-st)*vstart}
.nodeset v(xd25.q)={st*vstart} v(xd25.qb)={(1-st)*vstart}
.nodeset v(xd26.q)={st*vstart} v(xd26.qb)={(1-st)*vstart}
.nodeset v(xd27.q)={st*vstart} v(xd27.qb)={(1-st)*vstart}
.nodeset v(xd28.q)={st*vstart} v(xd28.qb)={(1-st)*vstart}
.nodeset v(xd29.q)={st*vstart} v(xd29.qb)={(1-st)*vstart}
.nodeset v(xd30.q)={st*vstart} v(xd30.qb)={(1-st)*vstart}
.nodeset v(xd31.q)={st*vstart} v(xd31.qb)={(1-st)*vstart}

.control
set num_threads=1
save v(xd0.q) v(xd0.qb) v(vddr0) v(xd1.q) v(xd1.qb) v(vddr1) v(xd2.q) v(xd2.qb) v(vddr2) v(xd3.q) v(xd3.qb) v(vddr3) v(xd4.q) v(xd4.qb) v(vddr4) v(xd5.q) v(xd5.qb) v(vddr5) v(xd6.q) v(xd6.qb) v(vddr6) v(xd7.q) v(xd7.qb) v(vddr7) v(xd8.q) v(xd8.qb) v(vddr8) v(xd9.q) v(xd9.qb) v(vddr9) v(xd10.q) v(xd10.qb) v(vddr10) v(xd11.q) v(xd11.qb) v(vddr11) v(xd12.q) v(xd12.qb) v(vddr12) v(xd13.q) v(xd13.qb) v(vddr13) v(xd14.q) v(xd14.qb) v(vddr14) v(xd15.q) v(xd15.qb) v(vddr15) v(xd16.q) v(xd16.qb) v(vddr16) v(xd17.q) v(xd17.qb) v(vddr17) v(xd18.q) v(xd18.qb) v(vddr18) v(xd19.q) v(xd19.qb) v(vddr19) v(xd20.q) v(xd20.qb) v(vddr20) v(xd21.q) v(xd21.qb) v(vddr21) v(xd22.q) v(xd22.qb) v(vddr22) v(xd23.q) v(xd23.qb) v(vddr23) v(xd24.q) v(xd24.qb) v(vddr24) v(xd25.q) v(xd25.qb) v(vddr25) v(xd26.q) v(xd26.qb) v(vddr26) v(xd27.q) v(xd27.qb) v(vddr27) v(xd28.q) v(xd28.qb) v(vddr28) v(xd29.q) v(xd29.qb) v(vddr29) v(xd30.q) v(xd30.qb) v(vddr30) v(xd31.q) v(xd31.qb) v(vddr31)
let drv1 = vector(32) * 0
let drv0 = vector(32) * 0
let ok = 1
let nonmono = 0
foreach st 1 0
  alterparam st=$st
  reset
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    dc vr$i 0.5 0.01 -0.002
    let s = v(vddr{$i})
    let npts = length(s)
    if $st gt 0
      let dq = v(xd{$i}.q) - v(xd{$i}.qb)
    else
      let dq = v(xd{$i}.qb) - v(xd{$i}.q)
    end
    if dq[0] le 0
      let ok = 0
    end
    * the first sweep point where the state is lost (npts if none)
    let kk = vector(npts) + npts * (dq ge 0)
    let k = minimum(kk)
    let nflip = mean((dq[0,npts-2] gt 0) ne (dq[1,npts-1] gt 0)) * (npts - 1)
    if nflip gt 1
      let nonmono = nonmono + 1
    end
    let x = 0
    if (k gt 0) and (k lt npts)
      let x = s[k-1] + (s[k] - s[k-1]) * dq[k-1] / (dq[k-1] - dq[k])
    end
    if $st gt 0
      let drv1[$i] = x
    else
      let drv0[$i] = x
    end
    destroy $curplot
  end
end

* ---- the cell DRV is the larger of its two states' ----
let drv = drv1 * (drv1 ge drv0) + drv0 * (drv0 gt drv1)
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let a = 1000 * drv1[$i]
  let b = 1000 * drv0[$i]
  let c = 1000 * drv[$i]
  echo "cell $i drv1_mv $&a drv0_mv $&b drv_mv $&c"
end
let drv_max_mv = 1000 * maximum(drv)
let drv_mean_mv = 1000 * mean(drv)
let drv_sigma_mv = 1000 * sqrt((mean(drv * drv) - mean(drv) ^ 2) * 32 / 31)
let drv1_max_mv = 1000 * maximum(drv1)
let drv0_max_mv = 1000 * maximum(drv0)
let nodeset_ok = ok
let recross_cells = nonmono
print nodeset_ok recross_cells drv_max_mv drv_mean_mv drv_sigma_mv drv1_max_mv drv0_max_mv
if nodeset_ok lt 1
  echo "error: a sweep did not start from the state set by .nodeset"
  quit 1
end
if drv_max_mv le 0
  echo "error: no cell lost a state in the sweep"
  quit 1
end
quit 0
.endc
.end
