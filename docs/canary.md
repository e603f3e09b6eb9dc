# Canary bank: datasheet (schematic)

Four canary categories and their failure detectors (`netlist/canary_bank.sp` over the leaves
`cells/canary_tile.sch` and `cells/detector.sch`). The technique is the thesis proposal on low-voltage
SRAM (DRV statistics, canary feedback for standby supply scaling, yield analysis), sections 3.2 and 3.3:
a canary cell is the array's own 6T cell, weakened by a PMOS header whose gate sits at VCTRL, written
through a PMOS on its '1' side, inside a 3x3 mini-array; its failure rail rises about linearly with
VCTRL (the proposal's equation 3).

**State.** The tile is still the first cut: its header against a fixed 10 nA bias sink is a PMOS
threshold comparator (review L1). The rail_margin window is not met by any category and guard at the
ten runs of the spread table below; no sink tried in its place gave a canary that both follows the
array's DRV and fails within the 10 us dwell (design notes, canary items 13 to 16, and "Tracking"
below). Every figure here is from the schematic, but those of "The drawn tile against its schematic",
which set the extracted layout beside it. The spread, tolerance and block tables were made before
the schematic tile carried the drawn tile's wire loads (commit 8e80ea3) and were not run again; at
ff the wire loads lower the schematic tile's dwell failure rails by 12 to 16 mV, at the other
corners they move them by 5 mV or less (the tile bench of commit 9880d1e on the schematic without
and with them, `signoff sim` at each corner).

## Ports

| block | ports, in order | notes |
|---|---|---|
| `canary_tile` | vddr vctrl vbn cwr cwr_n q qb vss | vddr: the array rail; vctrl: header gate; vbn: sink bias (gate of the regulator bias's 0.5/4 diode); cwr/cwr_n: 1.8 V write pair, cwr high = write '1'; q/qb: centre-cell storage nodes, to the detector only; the drawn tile's wire loads on vvc, q and qb inside |
| `detector` | inp inn strobe fail vdd vss | fail = 1 when inn > inp - Vthr at the strobe's rising edge, held until the next strobe; no current between strobes |
| `canary_bank` | vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 | tile i has vctrl = 0 (vss), vctrl1..3 (40, 80, 120 mV); detector i: inp = q_i, inn = qb_i; 1 fF estimated wire on each q/qb |

## Topology and sizes

| device | size | why |
|---|---|---|
| 8 dummies, centre cell | the array's cell: pull-up pfet 0.42/0.15, pull-down nfet 0.64/0.15, access nfet 0.42/0.15 | the canary is an array cell in the array's surroundings (proposal 3.3.1); dummies strapped q = vddr, qb = vss, word line at vss |
| header M8 | pfet_01v8 4/0.15, two fingers, gate vctrl | carries the 10 nA sink down to Vsg about 0.33 V at tt, where category 0 fails; L 0.15 because a longer pfet_01v8 raises its threshold out of reach (notes, item 1); W 4 halves the rail's sigma against W 1 |
| sink | two nfet_01v8 0.5/4 on vbn, 10 nA at tt | vvc follows a code step in about 0.5 us away from the knee; fixed, so the knee follows the header's corner (review L1, open) |
| write PMOS M7 | pfet_01v8 0.42/0.15, gate cwr_n, vvc to q | pulls q to vvc beside the access device, whose gate goes to 1.8 V |
| write NMOS | nfet_01v8 0.42/0.15, gate cwr, qb to vss | sized as the q-side access device, so a write's release kicks q and qb alike |
| M7 dummy | pfet_01v8 0.42/0.15 on qb, gate cwr_n | matches M7's kick and junction on qb |
| wire loads | 16 capacitors, 0.1 to 5.1 fF: about 12.4 fF on vvc (5.1 to vddr, 4.5 to vss, 0.8 to vbn, 0.7 to cwr, 0.4 to cwr_n, 0.3 to vctrl, 0.3 to each of q and qb), 3.1 fF on q and 3.7 fF on qb (1.1 fF between them) | the drawn tile's own: Magic's extraction of the layout, each coupling of 0.1 fF or more, rounded to 0.1 fF; without them the schematic tile failed up to 18 mV above the drawn one at ff (design notes, canary item 24); marked lvs_ignore, so the LVS netlist that `make netlist` writes leaves them out |

- **Tile.** While the header can carry the sink, vvc sits a few mV under vddr; a little lower (the
  category's knee) vvc falls to tens of mV within one or two 20 mV codes. A write (cwr high, 1 us) sets
  q = vvc through the q-side access device (bit line at vvc) and M7, and qb = 0 through the write NMOS;
  between writes both access devices sit as in the array's standby (word line low, bit lines at the
  cell's supply).
- **What "fail" is.** Below the knee both storage nodes follow the collapsed vvc (q - qb = -10 to
  -45 mV once settled); at ff 70 C the cell itself loses its state first. The detector therefore has a
  built-in threshold: it reads pass only for q - qb above about 55 mV.
- **Detector.** Between strobes two minimum nfet switches track q and qb onto the gates of a 2/1 PMOS
  pair; the strobe's rising edge opens them, and one two-inverter delay (about 2 ns) later the
  StrongARM (tail 0.42/4, latch 0.84/0.5) fires; its outputs set a NAND SR latch through two inverters.
  The StrongARM's kickback stays on the sampled gates. At the falling edge the StrongARM resets (t,
  xp, xn, op, on to vss) and the switches close one delay later. The threshold comes from a
  junction-only load on the pass side's integrating node (off nfet 1.26/0.15). Unchanged in this round.

## Rail margin: the spread table

Run: configuration `scratch/canary/canary.toml` (the leaves bitcell, canary_tile, detector and two kit
logic cells), command bench `spread` = `tclsh benches/canary_spread.tcl`, `signoff sim -j 2 ... spread
--samples 2`, every corner of the lock, seeds 1 and 2, schematic. At each corner and seed: the DRV of
32 single cells by drv_cell's method (each on its own rail, swept down in DC one at a time, both stored
values, default ngspice tolerances and gmin, as retain has them: the ss 0 C DRVs read tens of mV high,
design notes, canary item 17), drv256 = mean + 2.9 sigma as the worst of the array's 256 cells,
and each category's dwell failure rail by calibration's own sequence (canary_dwell: 20 mV codes, 2 us
settle, 1 us write, 10 us dwell, strobe; reltol 1e-4, abstol 1e-15, chgtol 1e-17). spread_c =
dwell_c - drv256. mV.

| corner | seed | DRV mean / sigma / worst of 32 | drv256 | dwell0..3 | spread0..3 |
|---|---|---|---|---|---|
| tt | 1 | 209 / 26.7 / 270 | 287 | 320, 340, 380, 400 | 33, 53, 93, 113 |
| tt | 2 | 227 / 27.3 / 283 | 306 | 300, 340, 380, 420 | -6, 34, 74, 114 |
| ss | 1 | 193 / 23.6 / 239 | 261 | 460, 500, 520, 540 | 199, 239, 259, 279 |
| ss | 2 | 213 / 20.8 / 253 | 273 | 440, 480, 520, 560 | 167, 207, 247, 287 |
| ff | 1 | 272 / 25.4 / 329 | 345 | 200, 180, 220, 220 | -145, -165, -125, -125 |
| ff | 2 | 288 / 24.8 / 343 | 359 | 260, 300, 240, 240 | -99, -59, -119, -119 |
| sf | 1 | 104 / 18.5 / 145 | 157 | 260, 300, 320, 340 | 103, 143, 163, 183 |
| sf | 2 | 113 / 22.2 / 175 | 177 | 240, 280, 340, 380 | 63, 103, 163, 203 |
| fs | 1 | 396 / 26.2 / 458 | 472 | 340, 360, 400, 420 | -132, -112, -72, -52 |
| fs | 2 | 412 / 25.9 / 468 | 487 | 320, 360, 400, 440 | -167, -127, -87, -47 |

**c and G: none fits.** The window (40 - 20G, 150 - 20G] is 110 mV wide at every G; each category's
spread over the ten runs spans far more: category 0 from -167 (fs, seed 2) to +199 mV (ss, seed 1),
366 mV end to end, 256 mV too wide; categories 1, 2, 3 span 404, 384 and 412 mV. At ff 70 C and fs
0 C every category fails under the DRV estimate (the array would lose data at the hold), at ss 0 C
every category fails 167 to 287 mV over it (the row's 150 mV is missed with G = 0), and only tt
and sf fall inside for some choices (at tt every category, with a suited G; at sf category 0
with G = 0 to 2 and category 1 with G = 0). Categories are out
of order at ff (seed 1: 200, 180, 220, 220 mV), where the cell's own DRV, not the header, decides. The
ten runs are the review's L1 finding, now with the DRV of the same seed: the first cut's header is a
PMOS threshold comparator.

R10's check of both stored values does not help this tile: its failure is the header's collapse, which
takes either value down alike. For a canary whose cell decides, the sequence the controller would need
at each code (and at each standby test) is: write '1' (cwr high 1 us), dwell 10 us, strobe, keep
fail_c; write '0' (a second write pair, which the tile does not have: its q side pulled to vss and its
qb side to vvc), dwell 10 us, strobe; category c fails at the code if either strobe read fail. That
doubles each code's time (about 27 us) and adds a write pair to the tile, the bank and the top level.

## Tolerances (review L9)

Run: the same configuration, command bench `spread_deftol` = `tclsh benches/canary_spread.tcl deftol`
(canary_dwell alone, its transient at ngspice's defaults), tt, seeds 1 and 2, schematic, against the
spread table's runs of the same corner and seeds (reltol 1e-4, abstol 1e-15, chgtol 1e-17):

| tt | tolerances | dwell0..3 (mV) | q - qb before the strobe one code above the failure (mV) |
|---|---|---|---|
| seed 1 | canary benches' | 320, 340, 380, 400 | 110, 67, 96, 122 |
| seed 1 | ngspice's defaults | 300, 360, 380, 360 | 7, 181, 84, -1 |
| seed 2 | canary benches' | 300, 340, 380, 420 | 61, 111, 96, 108 |
| seed 2 | ngspice's defaults | 300, 340, 380, 420 | 45, 93, 82, 93 |

The defaults do not give the same answer: with seed 1 three of the four categories moved, by up to
two codes (category 3: 400 to 360 mV), and two categories read pass with q - qb of 7 and -1 mV
before the strobe, which no settled canary shows: the step control lets the storage nodes' femtocoulombs
go. Seed 2 came out equal. So the whole circuit cannot decide these canaries at the defaults; it needs
the canary benches' tolerances (or canaries whose decisive currents are nA), as review L9 says. The price:
at the defaults the two staircases took 2.5 CPU minutes (83 s of wall time on two processes); at
the canary benches' tolerances the ten spread runs (drv_cell and canary_dwell each) took 136 CPU
minutes, 69.6 minutes of wall time on two processes.

## Block figures of the first cut

Rails in mV. "static": DC down-sweep (canary_static), the highest rail from which q - qb (q capped at
vvc) stays below 45 mV. "dwell": first code of the calibration's own staircase at which the category
reads fail (canary_dwell). Runs of the first cut, before this round (same tile).

| figure | target | tt nominal | tt, 2 samples | ss 1.62 V 0 C | ff 1.98 V 70 C | sf 1.62 V 70 C |
|---|---|---|---|---|---|---|
| static0..3_mv | distinct, ~40 apart | 350, 385, 420, 455 | 346..353, 380..381, 413..415, 426..437 | 506, 542, 579, 615 | 254, 259, 269, 285 (miss: bunched) | 282, 318, 353, 389 |
| dwell0..3_mv | distinct, ~40 apart, cat 0 above the array's worst DRV | 320, 360, 400, 420 | 300..320, 340, 380, 400..420 | 460, 500, 540, 580 | 220, 240, 240, 260 (miss: bunched) | 260, 300, 340, 380 |
| q - qb at the first failing code (mV) | below the threshold | 31, 41, 57, 24 | 19..29, 20..28, 25..26, 29..32 | 26, 30, 36, 45 | 28, 56, 31, 29 | 22, 28, 37, 50 |
| q - qb one code above it (mV) | above the threshold | 116, 153, 191, 79 | 61..110, 67..111, 96, 108..122 | 95, 125, 157, 189 | 72, 121, 88, 101 | 74, 100, 128, 158 |
| dwell reentries (pass below the failure) | 0 | 0 | 0 | 0 | 0 | 0 |
| kick_flips (20 strobes at 10 kHz, r_top + 40 mV) | 0 | - | 0, 0 | 0 | 0 | 0 |
| kick_dq_min_mv (before any strobe) | > threshold | - | 229..232 | 324 | 200 | 310 |
| vvc_settle_us (20 mV step down into the last holding code) | <= 5 | - | 3.5..4.6 | 2.9 | 0.65 | 4.55 |
| vvc_settle_write_us | <= 5 | - | 2.4..3.0 | 0.9 | 0.3 | 1.95 |

Detector (detector_threshold; inputs from sources through 10 kOhm; threshold = first 5 mV level from
which every read is pass):

| figure | target | tt | tt, 20 samples | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| det_thr_cm0_mv (inn = 0 V) | > 0 always (q = qb reads fail), offset sigma <= 30 | 60 | 40..70, sigma 8.7 | 50 | 60 | 50 | 75 |
| det_thr_cm300_mv (inn = 0.3 V) | | 45 | 10..55, sigma 12.3 | 40 | 55 | 45 | 45 |

Standby currents (canary_idle, tt, rail 0.36 V, written, one strobe, averaged over 20 us after it):
24.3 nA from vddr (the bank: eight 5 nA sinks, cells, leakage), 0.27 nA from vdd (four detectors
between strobes).

## Tracking: what was tried

The review asks for a sink that follows the cell's own NMOS leakage. In this kit the cell loses its
'0' node first (its pull-down, on at the rail, against the pull-up's and access device's leakage) at
every corner but sf, so its DRV rises where the PMOS is strong against the NMOS; a header's knee moves
the other way whatever NMOS current it is set against, and the NMOS's leakage is femtoamperes at ss
0 C (notes, item 13). What was simulated instead (nominal unless named, schematic):

| attempt | what it gave | why it stops |
|---|---|---|
| header 2/0.15 on vctrl into its twin pfet diode (a Vt-neutral level shift) | static rails within 68 mV of the DRV estimates over the five corners (category 3) | in the dwell no category failed down to 0.16 V (tt): a full-swing '1' below its DRV drifts on leakage for far longer than 10 us (item 14) |
| both storage nodes written to vvc, then released | fails where the cell stops regenerating within 10 us (tt: 220 mV, categories bunched) | follows the cell's speed, not its DRV; the side it regenerates to is the release's kick and the mismatch (item 15) |
| a copy of the failing node: a pull-up leaking at a fixed Vsg from a level shift against a pull-down on at the rail; its mirror for sf | static trips 85, 73, 78, 66 mV over the DRV estimates at tt, ss, ff, fs (19 mV end to end); the mirror trips at sf only (125 to 275 mV) | the kill that must collapse the canary when a copy trips lost at fs, and the copy's currents at ss 0 C are a few pA (item 16) |
| the same copies built out into a tile (branch `canary-l1`, `docs/canary_l1.md` there): a decision k = y OR NOT z on vddr cuts an 8 um header on vvc against a series sink, an lvt kill on q for ff | category 3's dwell spread 13.1 to 102.6 mV over the ten spread runs: c = 3, G = 2 fits (0, 110] everywhere, at the canary tolerances | at ss 0 C the copies are too slow for the dwell and the header's knee, sized to land there, fails the canary; at the defaults the dwell rail moved four codes (tt seed 1); not integrated (layout, LVS, tile bench, model, whole circuit) |

The copies are the way on: their decision tracks the DRV statically at all five corners, and the
tile built from them fits the rail_margin window at the block level; what it still lacks (speed at ss
0 C within the dwell, a clean read at the failing code, a decision that holds at the whole circuit's
tolerances) is circuit work, not a change of architecture.

## Plot

![spread](canary_spread.png)

`canary_spread.png`: each category's dwell failure rail and the DRV estimate mean + 2.9 sigma at each
corner and seed (the spread table's runs; schematic). Made by `tclsh docs/canary_spread_plot.tcl
RUNS_DIR docs/canary_spread.png TITLE` from the bench's run folders (gnuplot).

## Known limits

- The rails follow the header's PMOS corner, not the cell (review L1): the spread table.
- One stored value only ('1'); R10's both-values check is not built, and would not help this tile,
  whose failure is the header's collapse and takes either value down alike.
- Every figure here is schematic, but those of the drawn tile against its schematic (next section).
- The tile's layout (`layout/canary_tile.tcl`, `docs/canary_tile_layout.png`) is drawn against this
  first-cut schematic; `signoff/canary_tile.toml` holds its DRC, LVS and the row on the tile alone, and
  every bench of `signoff/gladrv.toml` simulates it extracted. The schematic's wire loads are the
  drawn tile's: a redrawn tile needs them taken again from its extraction.

## The drawn tile against its schematic

Bench `tile` (`benches/tile.tcl`; rows tile_rail_extracted and tile_rail_alone, at most 15 mV): each
category's failure rail under a 10 us dwell, calibration's write, dwell and 50 mV judgement, found to
1 mV (a 60 mV bracket at ngspice's default tolerances only places a 20 mV walk at the canary
tolerances, then 5 mV and 1 mV refinements), for the schematic tile (with its wire loads) and the
extracted tile side by side in one deck; no mismatch. Rails in mV, schematic / extracted, and the
difference; the row's figure is the worst of the four categories. 

CI of commit 922fd93 (`signoff/gladrv.toml`; `signoff/canary_tile.toml` ran the same bench to the
same figures). The last column: the bench of commit 9880d1e, which shared one sink-bias node among
the four tiles of a kind, on the schematic before it carried the wire loads (`signoff sim` of bench
tile at each corner; outside CI).

| corner | category 0 (VCTRL = VSS) | category 1 (40 mV) | category 2 (80 mV) | category 3 (120 mV) | delta_mv | delta0..3 without the wire loads |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 330 / 330, 0 | 366 / 366, 0 | 399 / 399, 0 | 437 / 437, 0 | **0** | 0, 1, 4, 1 (worst 4) |
| ss 1.62 V 0 C | 477 / 478, 1 | 513 / 514, 1 | 549 / 551, 2 | 586 / 588, 2 | **2** | 0, 3, 1, 1 (worst 3) |
| ff 1.98 V 70 C | 235 / 233, 2 | 241 / 239, 2 | 251 / 249, 2 | 270 / 268, 2 | **2** | 18, 17, 17, 14 (worst 18) |
| sf 1.62 V 70 C | 279 / 284, 5 | 314 / 319, 5 | 349 / 355, 6 | 385 / 391, 6 | **6** | 1, 0, 0, 1 (worst 1) |
| fs 1.98 V 0 C | 339 / 334, 5 | 376 / 369, 7 | 412 / 406, 6 | 448 / 439, 9 | **9** | 5, 5, 5, 8 (worst 8) |

The wire loads took ff from 18 to 2 mV; at sf and fs the schematic now sits 6 to 9 mV from the
layout where it sat 1 to 8 mV without them, and what is left there was not looked into (design
notes, canary items 24 and 28).

## Standby test (design review L2)

In standby every strobe repeats calibration's test: the prescaler's hit, 12 us before the strobe,
rewrites the canaries (CWR, one CLK_AO cycle), they dwell 10 us, and the strobe reads them
(`rtl/ctrl.sv`); the strobes stay 100 us apart. The standby bench (`benches/standby.tcl`,
`benches/standby.toml`, `make standby`) is built but has no valid figure yet: the design notes say why
("The standby bench gives no valid figure yet").
