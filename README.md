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

Every row of the specification, its limit, and its figures, each with the run that made it.
"CI" is `make test` of the commit named below (`signoff run -j 5` on `signoff/gladrv.toml` and
`signoff/canary_tile.toml`). All figures are **schematic** (transistor-level netlists from the xschem
leaves, with junction areas and estimated wire capacitance on bit lines and word lines) except where
marked **extracted** (the canary tile, which every bench of `signoff/gladrv.toml` simulates from its
layout; the tile's schematic carries the drawn tile's wire loads) or **model** (the real-number
model). Two fixed-seed mismatch samples where the row has them
(seeds 1 and 2). Open rows are in `signoff/pending` with their reasons and best figures; the datasheet
(`docs/datasheet.md`) carries the same table with the block figures beside it.

CI runs the benches pm, startup, tile, logic, flow, power, model and drvfit of `signoff/gladrv.toml`,
and `signoff/canary_tile.toml` (the tile's DRC, LVS, extraction and its own row). The whole-circuit
bench `retain` runs outside CI (`benches/retain.toml`, `make retain-rows`): one run with mismatch costs
17 to 23 CPU-minutes on a loaded machine (static sweeps 4 to 9.5, transient 13 to 17.5), so the twelve
runs of its rows would take over 200 of CI's 200 CPU-minutes for everything (design notes: the
attempts); its rows stay open in `signoff/pending`, and its figures below come from the named runs
outside CI. Those runs (rr_tt, rs_ss, rs_ff, rs_sf, rs_fs: `make retain-rows`' commands, tt with both
patterns, the other corners checkerboard only) were made on the working tree of commit b5dd26d
(schematic, tile extracted).

| row | limit | tt | ss | ff | sf | fs | view | run |
|---|---|---|---|---|---|---|---|---|
| retention (bits read back, checkerboard) | 256 of 256 | 256 / no figure (calibration never ended: canary, L1 and L9) | 256 / 256 | 230 / 229 (rail under the worst DRV) | no figure (L7 check) / 256 | 234 / no figure (L7 check) | schematic, tile extracted | outside CI: retain, runs rr_tt, rs_ss, rs_ff, rs_sf, rs_fs (seeds 1 / 2); open |
| retention_inverse (inverse pattern, tt) | 256 of 256 | 256 / no figure (as the checkerboard) | | | | | schematic, tile extracted | outside CI: retain, pattern 1, run rr_tt; open |
| rail_margin (held rail - worst DRV) | 20 to 150 mV | 145.4 / - | 303.5 / 303.0 | -68.0 / -98.8 | - / 201.3 | -38.9 / - | schematic, tile extracted | outside CI (the runs above); open (design review L1) |
| array_leakage (held rail / 1.8 V) | at most 25 % | 23.0 (23.9 inverse) / - | not settled (-2.4 / -12.2) | 18.5 / 18.0 | - / 23.8 | 25.1 / - | schematic, tile extracted | outside CI (the runs above); open |
| wake_time (first right word after SLEEP low) | at most 3 us (ss) | 1.705 / - | **1.706 / 1.706** | no right word | - / 1.707 | no right word | schematic, tile extracted | outside CI (the runs above); met at ss outside CI, open while retain is outside CI |
| standby_power (tt, 27 C) | at most 4 uW | **2.358** | | | | | schematic (tile extracted), logic at transistor level | CI, bench power (met) |
| phase_margin (10 nA / 100 nA / 1 uA, lower of BOOST off and on) | at least 45 deg | 96.6 / 97.6 / 101.8 | 96.7 / 98.1 / 102.5 | 97.7 / 98.3 / 101.7 | 96.9 / 97.8 / 101.7 | 97.1 / 98.2 / 102.4 | schematic (tile extracted) | CI, bench pm (met) |
| startup (rail within 10 mV of its code from a supply ramp) | at most 10 us | 2.16 | 3.03 | 1.47 | 1.86 | 2.33 | schematic (tile extracted) | CI, bench startup (met) |
| tile_rail_extracted (failure rail under a 10 us dwell, to 1 mV, in the worst of the four categories: schematic / extracted, delta (category)) | at most 15 mV | 330 / 330, 0 (all four 0) | 549 / 551, 2 (2) | 235 / 233, 2 (0) | 349 / 355, 6 (2) | 448 / 439, 9 (3) | extracted against schematic | CI, bench tile (met; every category in `docs/canary.md`) |
| model_agreement (seeds 1 / 2) | at most 20 mV | 0.86 / 0.89 | 1.08 / 19.40 | 0.72 / **20.19 (missed)** | 0.14 / 2.00 | 0.86 / 1.00 | model against schematic (tile extracted) | CI, bench model; open (pending) |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 failures of 1,271 checks, 0 unknown | | | | | RTL (Icarus) | CI, bench logic (met) |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | 0 violations; setup slack 26.32 ns; hold slack 0.207 ns | | | | | routed logic, slow and fast Liberty, 5 % derate | CI, bench flow (met) |
| entry_undershoot (the project's row, `benches/retain.toml`) | at most 10 mV | 46.8 / - | 12.2 / 0.1 | 15.5 / 0.1 | - / 16.1 | 16.1 / - | schematic, tile extracted | outside CI (the runs above); open |
| stretch: standby_current_fast (ff, 70 C) | at most 1 uA | | | 3.623 uA (missed) | | | schematic, logic at transistor level | CI, bench power (printed only) |
| stretch: drv_tail_fit (seeds 1 / 2) | at most 10 mV | 6.36 / 11.94 | | | | | model against schematic Monte Carlo | CI, bench drvfit (printed only) |

The rail of a retain run (`docs/retain_rail.png`, made by `docs/retain_plot.tcl` from run s3_tt0, before the precharge hold-off and the forced time points: tt,
no mismatch, checkerboard, category 3, guard 1; schematic, tile extracted): the supply ramp and reset
(the rail at 1.45 V, held by the follower, until 3.2 us: the co-simulated logic's outputs start at 0
and the switch's enable, 1 from time zero, makes no event; open in `signoff/pending`), the switch on at
CAL, the calibration from code 14 (each code's bleed and settle to VTGT before its canary write,
marked, and the strobe 10 us later), the stop at code 12 and the hold at 13 (0.458 V), the pattern
write at full rail, the standby entry with its undershoot (5.1 mV), 13 us at the hold, and the wake.

![rail of a retain run](docs/retain_rail.png)

Simulation cost (design review R8, L5): CPU-minutes of one run, from the benches' own printed CPU
seconds in CI's run of commit 922fd93 (an 8-core machine with no other work; CI of 1e08aea, on a
machine loaded with other work, gave about twice these figures for the same benches), and runs in
CI. pm and startup print no CPU time: their figures are from CI of 1e08aea (loaded).

| bench | CPU-minutes a run | runs | where |
|---|---|---|---|
| pm | about 2 (CI of 1e08aea, loaded) | 15 (5 corners x 3 loads) | CI |
| startup | about 1.5 (CI of 1e08aea, loaded) | 5 | CI |
| tile | 0.55 to 0.69 (eight tiles: bracket 5 to 9 s, walk 7 to 15 s, 5 mV refinement 8 to 16 s, 1 mV 8 to 12 s) | 5 in each of the two configurations, and 5 more for each of the two planted circuit faults | CI |
| canary tile DRC, LVS, extraction | under 0.5 | 1, and 1 for the layout fault | CI |
| logic | under 0.1 | 1, and 1 for the logic fault | CI |
| flow | 4.4 | 1 | CI |
| power | 5.4 at tt (whole circuit 3.5, logic alone 1.9), 4.3 at ff | 2 (tt, ff) | CI |
| model | 4.1 to 6.3 (tt seed 1: single cells 0.2, canary staircase 1.7, calibration 3.4) | 10 (5 corners x 2 seeds) | CI |
| drvfit | 2.3 | 2 | CI |
| retain | 17 to 23 with mismatch on a loaded machine (static sweeps 4 to 9.5, transient 13 to 17.5; runs rr_tt, rs_*: tt seed 1 4.8 + 14.1) | 12 for the rows | outside CI |
| standby | about 33 a transient, two a corner (s3_standby) | 10 for its rows | outside CI |

CI's run of commit 922fd93 on a clean clone with an empty HOME (`.ci/run`; the commits after it change
documents only) took 1,498 s of wall time on 8 cores with no other work, and 101.7 CPU-minutes (user
and system time of the whole run, GNU time): within CI's 200. The figures of every row but the tile's
are those of CI of 1e08aea, whose run on a loaded machine took 2,837 s and 196 CPU-minutes; the tile
bench now judges four categories to 1 mV and costs about 13 CPU-minutes over its 20 runs, against
about 5 before on this machine, so the same load as then would bring CI near or over 200. It ended
SIGNOFF PASS for `signoff/canary_tile.toml` (its layout fault caught by LVS) and SIGNOFF OPEN for
`signoff/gladrv.toml` (three planted faults caught: the header's gate on vss and the header's finger
width by tile_rail_extracted, the dropped rewrite at the hold by logic_bench); 300 own tests passed.

Block figures (schematic, the blocks' own benches in `benches/blocks.toml`, each datasheet names its
runs): the regulator in `docs/regulator.md`, the canary tile, detector and the canary-against-DRV spread
table in `docs/canary.md`; the array's in the design notes; the crossings of the specification's
ranges in `docs/crossings.md`; the choice of c and G in `docs/cg.md`; the review findings and their
state in `docs/review.md`.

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
| `benches/` | plain ngspice decks (`pm`, `startup`, block benches), the Tcl command benches (`retain`, `tile`, `power`, `model`, `drvfit`, `logic`, `standby`, `canary_spread`) and their measurement code, the logic bench and reset test (`logic_tb.sv`, `logic_ref.sv`, `logic_reset.sv`); `retain.toml`, `blocks.toml`, `standby.toml`, `crossings.toml`: configurations of the benches outside CI |
| `flow/` | `run.tcl`, the stock OpenROAD flow of the logic (a command bench); synthesis of the logic to kit cells and its SPICE netlister (`netlist_spice.tcl`) for the power bench |
| `model/` | the real-number SystemVerilog model (DRV distribution, canary rail, DAC, search, tracking), its Tcl fits and `cg.tcl` (`make cg`) |
| `signoff/` | the configurations CI runs (`gladrv.toml`, `canary_tile.toml`), the locked copy of the specification's limits, the open items |
| `tests/` | the project's tests of its measurement code (tcltest), their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `docs/` | review table, design notes, datasheets, crossings record, plots with their Tcl generators |

## Build and run

```
make netlist      # xschem leaves to build/cells/*.spice, and the drawn tile's LVS netlist to build/cells/lvs
make rtl          # the logic compiled for ngspice's d_cosim (Icarus)
make synth        # the logic as sky130_fd_sc_hd cells (Yosys), SPICE for the power bench
make layout       # the canary tile drawn by Magic into build/layout (make layout-png: its picture)
make sim          # the main job: retain at typical, no mismatch (about 15 CPU-minutes)
make retain       # retain at every corner, no mismatch (outside CI)
make standby      # the standby bench at every corner (outside CI; about 70 CPU-minutes a corner)
make unit         # the project's own tests
make test         # everything from source, own tests, then signoff run on each configuration (CI)
make retain-rows  # retain with the rows' mismatch samples at every corner (outside CI, about 200 CPU-minutes)
make cg           # the model's sweep of c and G over the corners (docs/cg.md)
make plots        # the rail plot from the run of make sim (gnuplot)
```

Tools the build uses, installed on this kind of machine: xschem, ngspice (with d_cosim and Icarus's
libvvp), Icarus Verilog, Yosys, OpenROAD with its stock flow (`$FLOW_HOME`), Magic, netgen, KLayout,
gnuplot (plots only), Tcl with tcllib and tcltest, GNU time, and `signoff`. `.ci/run` installs the
Debian packages among them.
