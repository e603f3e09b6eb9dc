# gladrv: canary-tracked retention supply for a 16x16 6T SRAM macro (SKY130)

gladrv holds the standby rail VDDR of a 16x16 6T SRAM a guarded step above the array's worst data
retention voltage (DRV), found by closed-loop canary replica feedback: four categories of canary cells,
each a 6T cell behind a PMOS header whose gate sits at VCTRL = 0, 40, 80 or 120 mV, fail at known steps
above the array's DRV and track it over process and temperature. A controller calibrates the rail from a
start code down to the first code at which category c fails, holds it G codes higher, and in standby
raises the code by one whenever c fails; the code never falls in standby. The retention domain's budget
is 4 uW. The technique is the one of the thesis proposal on low-voltage SRAM (DRV statistics, canary
feedback for standby supply scaling; J. Wang with B. Calhoun), sections 2.2, 3.2 and 3.3.

```
 VREF 0.9V ─┬─ res_xhigh_po string, 45 x 20 mV ──┬─ taps 10..41 ─> 5b tap mux ─> VTGT (0.20..0.82 V)
            │                                    ├─ taps 13..44 ─> 5b tap mux ─> VSTOP (bleed stop)
            │                                    └─ taps 0,2,4,6 ─> VCTRL0..3 (0, 40, 80, 120 mV)
 VDD 1.8V ──┼─ bias (+start-up) ─> OTA (PMOS-in 5T) ─> VG ─> native NMOS follower ─┐
            ├─ PMOS power switch (wake) ─────────────────────────────────────────┤
            │                                   cap_mim_m3_1 CR, fixed load IMIN, NMOS bleed ─┤ VDDR
            │  16x16 6T array + precharge (from VDDR) + write drivers + 16 StrongARM SAs <────┤
            │  4 canary tiles (3x3, centre cell: header gate VCTRLi, write PMOS) <────────────┘
            │     └─ Q/QB ─> 4 PMOS-input StrongARM detectors (1.8 V) ─> FAIL[3:0]
 CLK_AO 1MHz ─> ctrl (calibrate, track, sleep, wake): CODE, SW_ON, BLEED, BOOST, CWR, STROBE
 CLK 10MHz ──> memctl (decoder, precharge/WL/SAE/write timing, READY gating) <─> A, D, Q, EN, WE
```

## Results

Every row of the specification, its limit, and the figures of CI's run of this commit (`make test`:
`signoff run -j 5` on `signoff/gladrv.toml` and `signoff/canary_tile.toml`), all **schematic**
(transistor-level netlists from the xschem leaves, estimated wire capacitance on bit lines and word
lines) except the canary tile, which every bench of `signoff/gladrv.toml` simulates **extracted** from
its layout. Two fixed-seed mismatch samples where the row has them (seeds 1 and 2). Open rows are
listed in `signoff/pending` with their reasons.

CI runs `signoff/gladrv.toml` (pm, startup, tile) and `signoff/canary_tile.toml` (the tile's DRC, LVS,
extraction and its own row). The whole-circuit bench `retain` runs outside CI (`benches/retain.toml`):
with mismatch one run costs over 30 CPU-minutes, so the twelve runs of its rows would take about 400
of CI's 200 CPU-minutes (design notes); its rows are open in `signoff/pending`, and its figures below
come from runs of this commit's bench with no mismatch, named in the last column.

| row | limit | tt | ss | ff | sf | fs | view | run |
|---|---|---|---|---|---|---|---|---|
| retention (bits read back, checkerboard) | 256 of 256 | 256 | **240** | - | - | - | schematic | outside CI: retain, no mismatch (tt: r7base; ss: n_ss); open |
| retention_inverse (inverse pattern, tt) | 256 of 256 | 256 | | | | | schematic | outside CI: retain, no mismatch, pattern 1 (n_tt1); open (its rows need two mismatch samples) |
| rail_margin (held rail - worst DRV) | 20 to 150 mV | 274.9 (458.1 - 183.1); inverse 255.3 | **467.5** (575.1 - 107.6) | - | - | - | schematic | outside CI (r7base, n_ss); open (design review L1) |
| array_leakage (held rail / 1.8 V) | at most 25 % | 22.5; inverse 22.1 | **-4.2** (not settled) | - | - | - | schematic | outside CI (r7base, n_ss); open |
| wake_time (first right word after SLEEP low) | at most 3 us (ss) | 2.31 | 2.31 | | | | schematic | outside CI (r7base, n_ss); open |
| standby_power (tt, 27 C) | at most 4 uW | not run | | | | | transistors | open: the power bench is not in CI yet |
| phase_margin (10 nA / 100 nA / 1 uA, lower of BOOST off and on) | at least 45 deg | 96.6 / 97.7 / 101.8 | 96.5 / 97.8 / 102.4 | 97.7 / 98.4 / 101.7 | 96.9 / 97.8 / 101.8 | 97.1 / 98.2 / 102.4 | schematic (tile extracted) | CI, bench pm (met) |
| startup (rail within 10 mV of its code from a supply ramp) | at most 10 us | 2.16 | 3.03 | 1.47 | 1.86 | 2.33 | schematic (tile extracted) | CI, bench startup (met) |
| tile_rail_extracted (failure rail under a 10 us dwell, category 3: schematic / extracted, delta) | at most 15 mV | 435 / 430, 5 | 585 / 585, 0 | 280 / 265, 15 | 390 / 385, 5 | 445 / 435, 10 | extracted | CI, bench tile (met; ff at the limit, on a 5 mV grid) |
| model_agreement | at most 20 mV | not built | | | | | model | open |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | | | | RTL | open |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | not built | | | | | layout of the logic | open |
| entry_undershoot (the project's row, `benches/retain.toml`) | at most 10 mV | 5.62; inverse 5.27 | 4.16 | - | - | - | schematic | outside CI (r7base, n_ss) |
| stretch: standby_current_fast (ff, 70 C) | at most 1 uA | | | not run | | | transistors | printed only |
| stretch: drv_tail_fit | at most 10 mV | not built | | | | | model | printed only |

The canary tile's own configuration (`signoff/canary_tile.toml`) ended SIGNOFF PASS in CI: zero DRC
errors (Magic and KLayout), an LVS match, its row tile_rail_alone met (the same figures as above), and
its planted layout fault caught by LVS. `signoff/gladrv.toml` ended SIGNOFF OPEN, with its planted
circuit fault (the header's gate on vss) caught by tile_rail_extracted.

What the retain runs with no mismatch showed (`signoff sim benches/retain.toml retain --samples 0`,
private output folders named in the table; schematic, tile extracted):
- tt, checkerboard (r7base): static sweeps: worst DRV 183.1 mV (cell row 0, column 0, value 0), its
  re-sweep alone 184.5 mV, category 3's static failure rail 451 mV, so CODE0 = 14; calibration stopped
  at 12 and held 13 (stop + G, R6), the rail within 1.0 mV of VTGT at each canary write (R1); hold
  458.1 mV; entry undershoot 5.6 mV (R3); array current 0.85 nA at the hold against 3.76 nA at 1.8 V;
  256 of 256 bits; first right word 2.31 us after SLEEP low.
- tt, inverse checkerboard (n_tt1, the plot above): the same static figures; calibration from 14 stopped
  at 11 and held 12 (438.4 mV; the canary's decision at code 12 differs from the checkerboard run's,
  design review L9), rail within 1.7 mV of VTGT at each canary write, undershoot 5.3 mV, 256 of 256
  bits, first right word 2.31 us after SLEEP low; CPU 3.3 + 14.8 minutes.
- ss, checkerboard (n_ss): worst DRV 107.6 mV, its re-sweep 117.2 mV (9.6 mV apart, over review L7's
  6 mV: at 0 C the cells' femtoampere currents leave the pseudo-transient's nodes short of their static
  solution); category 3's static rail 595 mV (CODE0 = 21), stop 18, hold 19 (575.1 mV), 467 mV over the
  DRV (design review L1); the rail within 4.7 mV of VTGT at a canary write (R1's 2 mV missed: the code
  step at ss takes 2.15 us, crossings record); undershoot 4.2 mV; **240 of 256 bits: row 7 read back as
  row 6's word** (cause not found; the rail was 467 mV over the DRV, so not a retention loss); the
  array's current at the hold read -0.03 nA (not settled in the window at 0 C), so the leakage ratio is
  not a figure there; first right word 2.31 us after SLEEP low.
- ff (static sweeps only, the transient was stopped to free memory for CI): worst DRV 247.1 mV, its
  re-sweep 246.2 mV, category 3's static rail 299 mV (CODE0 = 6): the first-cut canary sits 52 mV
  over the DRV here, against 268 mV at tt (design review L1).
- sf: the static sweeps found no cell losing a state down to 0.1 V: with no mismatch the symmetric cell
  decays there without a crossing (canary notes, item 19); the rows' runs have mismatch.
- fs: the run was killed by the kernel for memory while CI ran beside it; not repeated.

The rail of a retain run (`docs/retain_rail.png`, made by `docs/retain_plot.tcl` from run n_tt1: tt,
no mismatch, inverse checkerboard, category 3, guard 1; schematic, tile extracted): the supply ramp
and reset (the rail at 1.45 V, held by the follower: the co-simulated logic's outputs start at 0 and the
switch's enable, 1 from time zero, makes no event; open in `signoff/pending`), the calibration from
code 14 (each code's bleed and settle to VTGT before its canary write, marked, and the strobe 10 us
later), the stop at code 11 and the hold at 12 (0.438 V), the pattern write at full rail, the standby
entry with its undershoot (5.3 mV), 13 us at the hold, and the wake.

![rail of a retain run](docs/retain_rail.png)

Simulation cost (design review R8, L5), CPU-minutes of one run as CI measured them (the benches print
their processes' CPU seconds; the tools' own time is in `build/signoff/*/report.json`):

| bench | CPU-minutes a run | runs | where |
|---|---|---|---|
| pm | about 2 | 15 (5 corners x 3 loads) | CI |
| startup | about 1.5 | 5 | CI |
| tile | about 0.6 (coarse 23 to 30 s, fine 6 s) | 5 in each configuration, 5 more for the planted circuit fault | CI |
| canary tile DRC, LVS, extraction | under 0.5 | 1 (and 1 for the layout fault) | CI |
| retain | 16 at tt with no mismatch (static sweeps 2.6, transient 13.1: r7base); over 30 with mismatch | 12 for the rows | outside CI |
| standby | about 68 at tt | 10 for its rows | outside CI |

CI's run of commit de197fc (this commit's code; later commits change documents and the open items' wording) took 895 s wall time on 8 cores (`make test`, `-j 5`), about 50 CPU-minutes.
The CPU figures are from `/usr/bin/time` around `signoff sim` runs at tt and from the benches' own
printed CPU seconds, under a loaded machine.

Block figures (schematic, the blocks' own benches in `benches/blocks.toml`, each datasheet names its
runs): the regulator in `docs/regulator.md`, the canary tile, detector and the canary-against-DRV spread
table in `docs/canary.md`; the array's in the design notes; the crossings of the specification's
ranges in `docs/crossings.md`; the review findings and their state in `docs/review.md`.

## Sign-off

The project needs the machine's sign-off tool `signoff` (it judges what the project builds; the project
writes no check of its own for what it checks). `make test` builds everything from source (netlists
from xschem, the compiled logic, its synthesis, the canary tile's layout), runs the project's own tests
(tcltest, `tests/all.tcl`, closing with "unit: N passed, N failed"), and then `signoff run` whole on
each configuration in `signoff/`. Only a run whose last line is **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which
CI prints.

## Files

| folder | what |
|---|---|
| `cells/` | xschem leaf cells, one block a file, each device's size with its reason |
| `netlist/` | hand-written levels above: `column`, `array`, `canary_bank`, `regulator`, `gladrv` (top; its body `gladrv_core`) |
| `rtl/` | SystemVerilog: `ctrl` (CLK_AO), `memctl` (CLK), `gladrv_logic` (both, one input and one output vector for d_cosim) |
| `layout/` | `canary_tile.tcl`, the Magic script that draws the canary tile (`make layout`) |
| `benches/` | plain ngspice decks (`pm`, `startup`, block benches), the Tcl command benches (`retain`, `tile`, `standby`, `canary_spread`, `power`) and their measurement code; `blocks.toml`, `standby.toml`, `crossings.toml`: configurations of the benches outside CI |
| `flow/` | synthesis of the logic to kit cells for the transistor-level power bench |
| `signoff/` | the configurations CI runs (`gladrv.toml`, `canary_tile.toml`), the locked copy of the specification's limits, the open items |
| `tests/` | the project's tests of its measurement code (tcltest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `docs/` | review table, design notes, datasheets, crossings record, plots with their Tcl generators |

## Build and run

```
make netlist      # xschem leaves to build/cells/*.spice
make rtl          # the logic compiled for ngspice's d_cosim (Icarus)
make synth        # the logic as sky130_fd_sc_hd cells (Yosys), SPICE for the power bench
make layout       # the canary tile drawn by Magic into build/layout (make layout-png: its picture)
make sim          # the main job: retain at typical, no mismatch (about 15 CPU-minutes)
make retain       # retain at every corner, no mismatch (outside CI)
make standby      # the standby bench at every corner (outside CI; about 70 CPU-minutes a corner)
make unit         # the project's own tests
make test         # everything from source, own tests, then signoff run on each configuration (CI)
make plots        # the rail plot from the run of make sim (gnuplot)
```

Tools the build uses, installed on this kind of machine: xschem, ngspice (with d_cosim and Icarus's
libvvp), Icarus Verilog, Yosys, Magic, netgen, KLayout, gnuplot (plots only), Tcl with tcllib and
tcltest, GNU time, Python 3 (the synthesis netlister), and `signoff`. `.ci/run` installs the Debian
packages among them.
