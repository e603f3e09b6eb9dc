# Canary bank: datasheet (first cut, schematic)

Four canary categories and their failure detectors (`netlist/canary_bank.sp` over the leaves
`cells/canary_tile.sch` and `cells/detector.sch`). The technique is the thesis proposal on low-voltage
SRAM (DRV statistics, canary feedback for standby supply scaling, yield analysis), sections 3.2 and 3.3:
a canary cell is the array's own 6T cell, weakened by a PMOS header whose gate sits at VCTRL, written
through a PMOS on its '1' side, inside a 3x3 mini-array; its failure rail rises about linearly with
VCTRL (the proposal's equation 3).

Every figure below is from the schematic (no layout yet), simulated by `signoff sim` with a private
configuration listing the leaves canary_tile and detector; "tt, 2 samples" means two fixed-seed
mismatch instances (seeds 1 and 2), other corners are nominal (no mismatch). Sink bias in every bench:
a diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA by the bench.

## Ports

| block | ports, in order | notes |
|---|---|---|
| `canary_tile` | vddr vctrl vbn cwr cwr_n q qb vss | vddr: the array rail; vctrl: header gate; vbn: sink bias (gate of the regulator bias's 0.5/4 diode); cwr/cwr_n: 1.8 V write pair, cwr high = write '1'; q/qb: centre-cell storage nodes, to the detector only |
| `detector` | inp inn strobe fail vdd vss | fail = 1 when inn > inp - Vthr at the strobe's rising edge, held until the next strobe; no current between strobes |
| `canary_bank` | vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 | tile i has vctrl = 0 (vss), vctrl1..3 (40, 80, 120 mV); detector i: inp = q_i, inn = qb_i; 1 fF estimated wire on each q/qb |

## How it works

- **Tile.** Eight dummies (array cells, strapped q = vddr, qb = vss, word line at vss) surround the
  centre cell, whose supply vvc comes from vddr through the header M8 (pfet_01v8 4/0.15, two fingers,
  gate vctrl). Two 0.5/4 nfets mirror vbn (10 nA at tt) out of vvc. While the header can carry the
  sink, vvc sits a few mV under vddr; a little lower (the category's knee) vvc falls to tens of mV
  within one or two 20 mV codes. A write (cwr high, 1 us) sets q = vvc through the q-side access device
  (bit line at vvc) and the write PMOS M7, and qb = 0 through a write NMOS; between writes both access
  devices sit as in the array's standby (word line low, bit lines at the cell's supply).
- **What "fail" is.** Below the knee both storage nodes follow the collapsed vvc (q - qb = -10 to
  -45 mV once settled); at ff 70 C the cell itself loses its state first (its own DRV, about 0.25 V).
  The detector therefore has a built-in threshold: it reads pass only for q - qb above about 55 mV.
- **Detector.** Between strobes two minimum nfet switches track q and qb onto the gates of a 2/1 PMOS
  pair; the strobe's rising edge opens them, and one two-inverter delay (about 2 ns) later the
  StrongARM (tail 0.42/4, latch 0.84/0.5) fires; its outputs set a NAND SR latch through two inverters.
  The StrongARM's kickback stays on the sampled gates. At the falling edge the StrongARM resets (t,
  xp, xn, op, on to vss) and the switches close one delay later. The threshold comes from a
  junction-only load on the pass side's integrating node (off nfet 1.26/0.15).

## Figures

Rails in mV. "static": DC down-sweep (canary_static), the highest rail from which q - qb (q capped at
vvc) stays below 45 mV. "dwell": first code of the calibration's own staircase (20 mV codes; 2 us
settle, 1 us write, 10 us dwell, strobe) at which the category reads fail (canary_dwell).

| figure | target | tt nominal | tt, 2 samples | ss 1.62 V 0 C | ff 1.98 V 70 C | sf 1.62 V 70 C |
|---|---|---|---|---|---|---|
| static0..3_mv | distinct, ~40 apart | 350, 385, 420, 455 | 346..353, 380..381, 413..415, 426..437 | 506, 542, 579, 615 | 254, 259, 269, 285 (miss: bunched) | 282, 318, 353, 389 |
| dwell0..3_mv | distinct, ~40 apart, cat 0 above the array's worst DRV | 320, 360, 400, 420 | 300..320, 340, 380, 400..420 | 460, 500, 540, 580 | 220, 240, 240, 260 (miss: bunched) | 260, 300, 340, 380 |
| q - qb at the first failing code (mV) | below the threshold | 31, 41, 57, 24 | 19..29, 20..28, 25..26, 29..32 | 26, 30, 36, 45 | 28, 56, 31, 29 | 22, 28, 37, 50 |
| q - qb one code above it (mV) | above the threshold | 116, 153, 191, 79 | 61..110, 67..111, 96, 108..122 | 95, 125, 157, 189 | 72, 121, 88, 101 | 74, 100, 128, 158 |
| dwell reentries (pass below the failure) | 0 | 0 | 0 | 0 | 0 | 0 |
| kick_flips (20 strobes at 10 kHz, r_top + 40 mV) | 0 | - | 0, 0 | 0 | 0 | 0 |
| kick_rail_mv (r_top + 40 mV) | | - | 440..460 | 620 | 300 | 420 |
| kick_dq_min_mv (before any strobe) | > threshold | - | 229..232 | 324 | 200 | 310 |
| vvc_settle_us (20 mV step down into the last holding code) | <= 1 | - | 3.5..4.6 (miss) | 2.9 (miss) | 0.65 | 4.55 (miss) |
| vvc_settle_write_us | <= 1 | - | 2.4..3.0 (miss) | 0.9 | 0.3 | 1.95 (miss) |

Detector (detector_threshold; inputs from sources through 10 kOhm; threshold = first 5 mV level from
which every read is pass):

| figure | target | tt | tt, 20 samples | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| det_thr_cm0_mv (inn = 0 V) | > 0 always (q = qb reads fail), offset sigma <= 30 | 60 | 40..70, sigma 8.7 | 50 | 60 | 50 | 75 |
| det_thr_cm300_mv (inn = 0.3 V) | | 45 | 10..55, sigma 12.3 | 40 | 55 | 45 | 45 |

Standby currents (canary_idle, tt, rail 0.36 V, written, one strobe, averaged over 20 us after it):
**24.3 nA from vddr** (the bank: eight 5 nA sinks, cells, leakage), **0.27 nA from vdd** (four detectors
between strobes).

## Plots

- `canary_static.png`: vvc and the held q - qb against the rail for the four categories (canary_static,
  tt, nominal, schematic).
- `canary_dwell.png`: q - qb before each strobe of the staircase, pass and fail reads marked
  (canary_dwell, tt, nominal, schematic).

Made by `python3 docs/canary_plots.py docs STATIC_RUN DWELL_RUN "tt, nominal"` from the run folders of
the two benches.

## Knobs (tt, static rails, nominal)

| change | category 0 static rail |
|---|---|
| header 2/0.15, one 5 nA sink | 346 |
| header 4/0.15, one sink | 329 (header x2: -17 mV) |
| header 2/0.15, two sinks | 392 (sink x2: +46 mV) |
| header 4/0.15, two sinks (chosen, 4/0.15 as two fingers) | 350 |
| header 8/0.18 (L +0.03), one sink | 405 |

Categories step 35 mV per 40 mV of vctrl at tt (the header's DIBL). Header mismatch sets the spread
within a category: 2/0.15 gave sigma 9 to 17 mV (6 samples), 4/0.15 and larger about 4 to 14 mV.

## Known limits of this first cut

- Rails follow the header's PMOS corner against a fixed bias current: category 0 moves from 254 mV (ff
  70 C) to 506 mV (ss 0 C); at ff 70 C the cell's own DRV takes over and categories 0 to 2 bunch.
- vvc settles to 2 mV in 3 to 4.6 us after a 20 mV step into the knee (design-notes item 11).
- One stored value only ('1'); R10's both-values check is not built.
- No layout yet: every figure is schematic.
