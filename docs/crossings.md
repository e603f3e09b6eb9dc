# Crossings: each block's shortest bench beyond the five corners (schematic, outside CI)

The specification asks, before the corners count as closed, for each block's shortest bench to be run
once outside CI at the crossings that its ranges (1.62 to 1.98 V, 0 to 70 C) allow: slow and cold; fast
and hot at low supply; the kit's passives against its transistors. This page records that run: what
was run, the figures against each block's budget in `architecture.md`, where a block misses, and what
was not run.

## How it was run

- Configuration `benches/crossings.toml` (outside `signoff/`, so CI never runs it). It includes
  `signoff/gladrv.limits.toml` (kind models, kit sky130, the five locked corners), lists the same leaf
  cells as `signoff/gladrv.toml` (schematic `build/cells/{cell}.spice`, no layout key), the block
  benches as plain decks, and four corners beside the lock's five (`signoff validate` accepts them):

  | corner | process | VDD | temp | res, cap | what it crosses |
  |---|---|---|---|---|---|
  | `cold_slow` | ss | 1.62 V | 0 C | high, high | slow and cold (the same settings as the lock's `ss`) |
  | `hot_fast_low` | ff | 1.62 V | 70 C | low, low | fast and hot at low supply (the lock's `ff` has 1.98 V) |
  | `pass_cross_hi` | ff | 1.8 V | 27 C | high, high | passives high against fast devices |
  | `pass_cross_lo` | ss | 1.8 V | 27 C | low, low | passives low against slow devices |

  Each has `params = { vref = 0.9 }`.
- Each run is `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1`: one ngspice
  process at a time, no mismatch (nominal devices). The exceptions are `sa_offset`, which needs
  mismatch to print its figure, and `drv_cell` (a cell with no mismatch has no DRV by crossing, canary
  item 19). Both ran with `--samples 2`: fixed seeds 1 and 2. drv_cell's seed 2 was stopped
  unfinished (see Cost).
- Every figure on this page is **schematic**: xschem leaves with junction areas, the hand-written
  levels in `netlist/`, and the kit's models at the named corner. None is extracted or from a model.
- The circuit is that of commit 31c8f72: the leaf netlists in `build/cells` (built from `cells/`),
  `netlist/` and the benches did not change during the runs. Among them is `cells/dac_mux.sch` with
  the 0.27 pF MIM filters on VTGT and VSTOP (review L3). `entry` ran with its `skew` parameter at 0.
- The run notation below is *(configuration, bench, corner)*. Each cell of the table names its run
  this way, and "crossings" stands for `benches/crossings.toml`.

## Table: figures against the block budgets

Budgets are those of `architecture.md` (design targets); where a locked row exists, its limit is in
brackets. **MISS** marks a figure outside its budget.

| block (bench) | budget | cold_slow | hot_fast_low | pass_cross_hi | pass_cross_lo |
|---|---|---|---|---|---|
| DAC: string and tap mux (`dac`) | step 20 +- 1 mV; VTGT error <= 2 mV | step 19.59 / 20.65 mV; error 0.70 mV; VSTOP error 0.40 mV. Met. *(crossings, dac, cold_slow; schematic)* | step 19.93 / 20.08 mV; error 0.10 mV; VSTOP 0.02 mV. Met. *(crossings, dac, hot_fast_low; schematic)* | step 19.57 / 20.55 mV; error 0.59 mV; VSTOP 0.02 mV. Met. *(crossings, dac, pass_cross_hi; schematic)* | step 19.93 / 20.07 mV; error 0.10 mV; VSTOP 0.02 mV. Met. *(crossings, dac, pass_cross_lo; schematic)* |
| Bias (`bias`) | own current <= 150 nA; IMIN = 20 I0 in 0.3 to 0.5 uA; tail about 100 nA, about 1 uA with BOOST | own 67.7 nA; I0 19.7 nA, so IMIN 0.39 uA; tail 95 / 814 nA; canary sink 4.35 nA; start 1.66 us. Met. *(crossings, bias, cold_slow; schematic)* | own 134.9 nA; I0 34.4 nA, so **IMIN 0.69 uA: MISS** (> 0.5); tail 148 / 1427 nA; sink 6.44 nA; start 1.40 us *(crossings, bias, hot_fast_low; schematic)* | own 79.3 nA; I0 22.5 nA, so IMIN 0.45 uA; tail 106 / 969 nA; sink 4.00 nA; start 1.59 us. Met. *(crossings, bias, pass_cross_hi; schematic)* | own 103.0 nA; I0 30.8 nA, so **IMIN 0.62 uA: MISS** (> 0.5); tail 137 / 1343 nA; sink 6.36 nA; start 1.43 us *(crossings, bias, pass_cross_lo; schematic)* |
| Regulator start-up (`startup`) | <= 5 us with BOOST (row 10 us) | 3.03 us, rail 360.8 mV at 12 us. Met. *(crossings, startup, cold_slow; schematic)* | 1.66 us, 362.6 mV. Met. *(crossings, startup, hot_fast_low; schematic)* | 2.48 us, 362.1 mV. Met. *(crossings, startup, pass_cross_hi; schematic)* | 1.86 us, 361.1 mV. Met. *(crossings, startup, pass_cross_lo; schematic)* |
| Regulator entry, code step, wake (`entry`) | entry <= 5 us, undershoot <= 10 mV; one code down to 2 mV <= 2 us; wake VDDR >= 0.95 VDD <= 1 us; switch on <= 50 ns | entry 4.30 us, undershoot 4.84 mV; **step 2.15 us: MISS**; wake 22.6 ns; switch 1.71 ns; hold - VTGT -0.63 mV; bleed stop -20.8 mV; I(VDD) 559 nA, I(VREF) 441 nA *(crossings, entry, cold_slow; schematic)* | entry 2.34 us, undershoot 5.81 mV; step 1.50 us; wake 20.5 ns; switch 1.42 ns; hold - VTGT +0.75 mV; bleed stop -24.0 mV; I(VDD) 1031 nA, I(VREF) 597 nA. Met. *(crossings, entry, hot_fast_low; schematic)* | entry 3.98 us, undershoot 5.59 mV; **step 2.02 us: MISS**; wake 20.7 ns; switch 1.42 ns; hold - VTGT +0.68 mV; bleed stop -22.7 mV; I(VDD) 654 nA, I(VREF) 441 nA *(crossings, entry, pass_cross_hi; schematic)* | entry 2.49 us, undershoot 5.05 mV; step 1.41 us; wake 15.4 ns; switch 1.43 ns; hold - VTGT -0.44 mV; bleed stop -28.4 mV; I(VDD) 851 nA, I(VREF) 597 nA. Met. *(crossings, entry, pass_cross_lo; schematic)* |
| Power switch (`switch`) | off-leakage <= IMIN/4 (about 100 nA) | off 1.5 pA (VDDR 0.2 V); on 714 Ohm. Met. *(crossings, switch, cold_slow; schematic)* | off 8.2 pA; on 858 Ohm. Met. *(crossings, switch, hot_fast_low; schematic)* | off 2.2 pA; on 764 Ohm. Met. *(crossings, switch, pass_cross_hi; schematic)* | off 2.0 pA; on 602 Ohm. Met. *(crossings, switch, pass_cross_lo; schematic)* |
| Array read and write (`array_rw`) | read-back, write and disturb errors 0; >= 100 mV bitline split at SAE | errors 0 / 0 / 0; split at SAE 1647 mV (100 mV at 0.25 ns); read delay 1.16 ns; write 0.54 ns; SA kick 526 mV. Met. *(crossings, array_rw, cold_slow; schematic)* | 0 / 0 / 0; 1637 mV (0.07 ns); read 0.95 ns; write 0.39 ns; kick 578 mV. Met. *(crossings, array_rw, hot_fast_low; schematic)* | 0 / 0 / 0; 1824 mV (0.10 ns); read 0.76 ns; write 0.44 ns; kick 663 mV. Met. *(crossings, array_rw, pass_cross_hi; schematic)* | 0 / 0 / 0; 1828 mV (0.18 ns); read 1.00 ns; write 0.47 ns; kick 623 mV. Met. *(crossings, array_rw, pass_cross_lo; schematic)* |
| Sense amplifier offset (`sa_offset`, 16 SAs a sample) | sigma <= 10 mV | sigma 6.10 / 7.90 mV (seeds 1 / 2); worst 15 mV. Met. *(crossings, sa_offset, cold_slow, seeds 1, 2; schematic)* | 7.00 / 8.59 mV; worst 15 mV. Met. *(crossings, sa_offset, hot_fast_low, seeds 1, 2; schematic)* | 6.81 / 8.33 mV; worst 13 / 15 mV. Met. *(crossings, sa_offset, pass_cross_hi, seeds 1, 2; schematic)* | 6.53 / 8.15 mV; worst 13 / 15 mV. Met. *(crossings, sa_offset, pass_cross_lo, seeds 1, 2; schematic)* |
| Canary bank, static rails (`canary_static`) | categories distinct, about 40 mV apart; category 0 above the array's worst DRV | 506, 542, 579, 615 mV (36 to 37 apart). Far above the DRV: see case 4 *(crossings, canary_static, cold_slow; schematic)* | **254, 259, 269, 285 mV: MISS** (5 to 16 apart, bunched), and under the array's estimated worst DRV: see case 3 *(crossings, canary_static, hot_fast_low; schematic)* | 295, 327, 359, 391 mV (32 apart). **Category 0 under the DRV estimate: MISS**, see `drv_cell` below *(crossings, canary_static, pass_cross_hi; schematic)* | 412, 448, 485, 522 mV (36 to 37 apart) *(crossings, canary_static, pass_cross_lo; schematic)* |
| Detector threshold (`detector_threshold`) | threshold inside the canary's swing, with 3 sigma to spare on each side | 50 mV (inputs at 0 V), 40 mV (at 0.3 V) *(crossings, detector_threshold, cold_slow; schematic)* | 55 / 45 mV *(crossings, detector_threshold, hot_fast_low; schematic)* | 60 / 45 mV *(crossings, detector_threshold, pass_cross_hi; schematic)* | 50 / 40 mV *(crossings, detector_threshold, pass_cross_lo; schematic)* |
| Canary static swing one code either side of the static rail, q - qb (q capped at vvc), categories 0..3 | above: over the threshold + 3 sigma; below: under the threshold - 3 sigma | above 447, 457, 469, 471 mV; below -71, -86, -94, -111 mV. Threshold inside *(crossings, canary_static, cold_slow; schematic; read from its raw file)* | above 180, 185, 202, 225 mV; below 0.4, 0.4, 0.3, 0.2 mV. Threshold inside *(crossings, canary_static, hot_fast_low; schematic)* | above 252, 273, 280, 277 mV; below -0.5, -0.9, -1.4, -2.7 mV. Threshold inside *(crossings, canary_static, pass_cross_hi; schematic)* | above 358, 370, 384, 395 mV; below -72, -85, -95, -105 mV. Threshold inside *(crossings, canary_static, pass_cross_lo; schematic)* |
| Single-cell DRV (`drv_cell`, 32 cells a sample) | (against the canaries' rails above) | not run (same cell devices as the lock's `ss`) | not run (same cell devices as the lock's `ff`) | seed 1: mean 239, sigma 26.0, worst of 32 299 mV; worst of 256 estimated at mean + 2.9 sigma = 314 mV. Seed 2: stopped after 7.6 CPU-minutes, unfinished (budget) *(crossings, drv_cell, pass_cross_hi, seed 1; schematic)* | not run |

The detector's sigma was not run at the crossings. At tt it is 8.7 mV with the inputs at 0 V and
12.3 mV at 0.3 V (20 samples, `docs/canary.md`). So 3 sigma is 26 to 37 mV. The static swing clears
the thresholds by more than that on both sides at every crossing. The swing that decides a
calibration is the one after the 10 us dwell (`canary_dwell`), which was not run here. At the lock's
corners, after the dwell, q - qb at the first failing code reached 57 mV, and one code above it fell
to 42 mV (canary item 22). Those values sit inside the thresholds' +-3 sigma band, so the static
check above does not clear the detector.

## Where a block misses or stops working

No bench failed on its own. Every `signoff sim` run of this page ended with exit status 0 and
printed all its figures, except `drv_cell`'s seed 2, whose ngspice process was stopped for the CPU
budget after 7.6 CPU-minutes, with no figure. One request was refused before any simulation:
`--samples 1`, because the tool takes 0, or 2 or more. Cases:

1. **Regulator code step: 2.15 us at cold_slow and 2.02 us at pass_cross_hi, against 2 us.** This is
   the time from the code edge until VDDR stays within 2 mV of the new hold. Both corners have the
   resistors high; the two corners with the resistors low settle in 1.41 to 1.50 us, even with slow
   devices. A read-back of the cold_slow run's waveforms (`scratch/crossings/vtgt_step.sp`, reading
   `entry.raw`) gives VTGT itself within 2 mV of its new tap 0.76 us after the code edge, and the rail
   2.15 us after it.
   Likely cause, in two parts:
   - VTGT settles slowly: the string's tap resistance (res_xhigh_po, high) feeds the new VTGT filter
     (0.27 pF MIM, cap high) and the 0.3 pF of gates.
   - The follower's final approach runs at IMIN, which the bias derives from its own res_xhigh_po: it
     is lowest (0.39 and 0.45 uA) exactly where the string's RC is highest.

   The datasheet's ss figure (1.96 us, `docs/regulator.md`) predates the VTGT filter. Since
   `cold_slow` has the lock's `ss` settings, the present work tree **also misses this budget at the
   lock's ss corner**. The locked rows hold no step time. The budget protects the calibration's 2 us
   settle before each canary write, so a longer step lets the write land on a rail that is still
   settling. This is not mended here (cells and netlists are outside this task).
2. **IMIN above its 0.3 to 0.5 uA range: 0.69 uA at hot_fast_low and 0.62 uA at pass_cross_lo.**
   IMIN is 20 units of the bias current, whose beta multiplier is set by res_xhigh_po (XRB1..4). The
   unit current therefore follows the resistor corner as well as the devices and the temperature:
   with slow devices but low resistors (pass_cross_lo) it is 30.8 nA against 19.7 nA at cold_slow. The
   lock's ff already shows 0.72 uA (`docs/regulator.md`). The cost is standby current. From `entry`,
   the regulator alone draws 1031 nA from VDD and 597 nA from VREF at hot_fast_low (2.2 uW), and
   851 / 597 nA at pass_cross_lo (2.1 uW). The power row is judged at tt only, so no locked row is
   missed. The string's own current also follows the resistors: 597 nA from VREF with them low,
   against the architecture's 0.45 uA.
3. **Canary categories bunch at hot_fast_low: 254, 259, 269, 285 mV (5 to 16 mV apart, not about 40).**
   These are the lock's ff 70 C figures to the millivolt (`docs/canary.md`): the tile sits on
   VDDR, and VDD reaches it only as the level of the idle write gates. With fast devices at 70 C the
   cell's own DRV decides, not the header (canary item 4). The cell devices
   are those of the lock's ff, so the spread table's ff estimate of the array's worst DRV (345 to
   359 mV, seeds 1 and 2) applies. On that estimate every category's static rail is 60 to 105 mV
   under the array's worst DRV, and the dwell rails run lower still: calibration would hold the array
   below its DRV (data lost). This is review L1, still open; here it is shown at the low-supply
   crossing as well.
4. **Canary rails against the DRV at the two passives crossings.**
   - pass_cross_hi (ff devices, 27 C): category 0's static rail (295 mV) sits 19 mV under the
     estimated worst-of-256 DRV of seed 1 (314 mV). Categories 1..3 are 13, 45 and 77 mV over it.
     The dwell rails, not run here, sit 20 to 46 mV under the static ones at the lock's corners
     (review L2), so categories 0 and 1 would likely fail under the array's worst DRV there.
   - cold_slow (the lock's ss): category 0's static rail (506 mV) is 233 to 245 mV over the ss DRV
     estimates of the spread table (261 and 273 mV). In that table its dwell spread at ss is 167 and
     199 mV, which is over the 150 mV rail_margin limit even at G = 0.
   - pass_cross_lo (ss devices, 27 C): category 0's static rail is 412 mV. The DRV at this corner was
     not run. Against the ss 0 C and tt estimates (261 to 306 mV) the static rail is 106 to 151 mV
     over, so the calibrated rail would likely sit near or over the 150 mV limit.

   Over the two passives crossings the header's corner moves category 0 by 117 mV (295 to 412 mV).
   The array's DRV moves the other way between fast and slow NMOS (canary item 13). This is review L1
   again, not a new fault of the crossings.
5. **The canary bench does not see the resistor corner through its sink.** `canary_static` feeds the
   sinks' diode from a fixed 5 nA bench source. In the IP, the sinks copy the bias block, whose unit
   current follows the resistors. One canary sink on VBN draws 4.00 nA at pass_cross_hi and 6.44 nA at
   hot_fast_low (`bias`), against 4.96 nA at tt. A header in weak inversion must carry the sinks'
   current, so its knee moves by roughly n UT ln(I_sink / 5 nA). With n about 1.4, that is about
   +10 mV at hot_fast_low and about -8 mV at pass_cross_hi. The second would push category 0 further under the DRV (case 4).
   These are hand estimates, not simulations. A bank bench fed from the regulator's own VBN would
   show it.
6. **cold_slow adds no new crossing.** Its settings (ss, 1.62 V, 0 C, res and cap high) equal the
   lock's `ss` corner, so its figures re-run `ss` on the present work tree. Its canary_static rails
   are identical to the datasheet's ss: 506, 542, 579 and 615 mV. Its dac, startup and entry
   figures differ from `docs/regulator.md`'s ss only where the work tree changed since: the VTGT and
   VSTOP filters (case 1). A slow-and-cold point that the lock does not already hold would, for
   example, have ss devices at 0 C with VDD at 1.98 V, or with the passives low.

## What was not run

The budget was about 60 CPU-minutes and 90 minutes of wall time. The following were left out:

- `canary_dwell` (about 5 CPU-minutes a run at tt, with the canary benches' tight tolerances) was run
  at no crossing. So the dwell rails, and the detector's decisive swing, are unknown at the
  crossings.
- `drv_cell` ran at pass_cross_hi only, and only seed 1 finished: about 6.7 CPU-minutes. Seed 2 was
  stopped after 7.6 CPU-minutes. `signoff sim` accepts no single sample (`--samples 0`, or 2 or more).
  hot_fast_low and cold_slow share their cell devices with the lock's ff and ss, whose DRVs are in
  the spread table.
- `array_leak` was run at no crossing. Its row, array_leakage at every corner, is judged by `retain`.
- `pm` is not among the block benches named for this run. Stability against the passives' corner
  (RZ, a res_xhigh_po, in series with the MIM Cc, whose zero moves with res and cap) has not been
  run at pass_cross_hi or pass_cross_lo. It is the next bench to run there.

## Cost

CPU time (user + system of each `signoff sim`, from `/usr/bin/time`):

| bench | runs | CPU-minutes |
|---|---|---|
| switch, bias | 4 + 4 | 0.6 |
| dac | 4 | 6.6 |
| startup | 4 | 6.4 |
| entry | 4 + 1 repeat (cold_slow, to keep its waveforms for case 1) | 10.9 |
| canary_static | 4 | 8.9 |
| detector_threshold | 4 | 4.8 |
| sa_offset | 4 x 2 samples | 7.0 |
| array_rw | 4 | 4.5 |
| drv_cell | seed 1 at pass_cross_hi (about 6.7), seed 2 stopped unfinished (7.6) | 14.3 |
| total | | 64.0 |

That is 4 CPU-minutes over the budget of about 60, most of it in the unfinished `drv_cell` seed 2.
The wall time was about 70 minutes. `sa_offset` at cold_slow and hot_fast_low ran its two samples as
two ngspice processes at once (the tool's default `-j`), against the one-at-a-time rule of this run.
Every later run had `-j 1`.

The run logs and printed figures are in `scratch/crossings/` (`BENCH_CORNER_sN.out` and the copied
`run.log` of each run). The run folders are `build/signoff/crossings.sim.BENCH/`; each is emptied by
the next run of the same bench, so only the last corner's waveforms remain there.
