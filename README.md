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

RESULTS_TABLE

The rail of a retain run (`docs/retain_rail.png`, made by `make plots` from a run of the bench at tt
with no mismatch, checkerboard, category 3, guard 1; schematic): the supply ramp and reset, the
calibration from code 14 (each code's bleed and settle to VTGT before its canary write, marked, and
the strobe 10 us later), the stop at code 12 and the hold at 13 (0.458 V), the pattern write at full
rail, the standby entry with its undershoot (5.6 mV), 13 us at the hold, and the wake.

![rail of a retain run](docs/retain_rail.png)

Simulation cost (design review R8, L5), CPU-minutes of one run as CI measured them (the benches print
their processes' CPU seconds; the tools' own time is in `build/signoff/*/report.json`):

CPU_TABLE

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
