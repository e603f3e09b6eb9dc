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

Every row of the specification, its limit, and the figures of the CI run of this commit (`make test`,
`signoff run -j 5 signoff/gladrv.toml`), all **schematic** (transistor-level netlists from the xschem
leaves, estimated wire capacitance, no extracted layout yet) unless marked. Two fixed-seed mismatch
samples where the row has them; "s1/s2" are the seeds 1 and 2. Open rows are listed in
`signoff/pending` with their reasons.

| row | limit | tt | ss | ff | sf | fs | view | run |
|---|---|---|---|---|---|---|---|---|
| retention (bits read back, checkerboard) | 256 of 256 | not run in CI | - | - | - | - | schematic | open: `make retain` (benches/retain.toml), outside CI |
| retention_inverse (inverse pattern, tt) | 256 of 256 | see below | | | | | schematic | open: `make sim` |
| rail_margin (held rail - worst DRV) | 20 to 150 mV | not run in CI | - | - | - | - | schematic | open |
| array_leakage (at the held rail / at 1.8 V) | at most 25 % | not run in CI | - | - | - | - | schematic | open |
| wake_time (ss, 0 C) | at most 3 us | | not run in CI | | | | schematic | open |
| standby_power (tt, 27 C) | at most 4 uW | not run in CI | | | | | transistors | open: `make power` (benches/power.toml) |
| phase_margin (10 nA / 100 nA / 1 uA, lower of BOOST off and on) | at least 45 deg | 96.9 / 97.9 / 102.0 | 97.2 / 98.5 / 102.5 | 98.1 / 98.7 / 101.9 | 97.2 / 98.1 / 101.9 | 97.4 / 98.5 / 102.5 | schematic | CI: `signoff run signoff/gladrv.toml`, bench pm (met) |
| startup (rail within 10 mV of its code from a supply ramp) | at most 10 us | 2.10 | 3.54 | 1.41 | 1.85 | 2.35 | schematic | CI, bench startup (met) |
| tile_rail_extracted | at most 15 mV | not built | | | | | extracted | open: no layout yet |
| model_agreement | at most 20 mV | not built | | | | | model | open: no model yet |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | not built | | | | | RTL | open |
| flow_routed, flow_setup, flow_hold | 0, >= 0 ns, >= 0 ns | not built | | | | | layout of the logic | open |
| entry_undershoot (the project's row) | at most 10 mV | not run in CI | - | - | - | - | schematic | open, with retain |
| stretch: standby_current_fast (ff, 70 C) | at most 1 uA | | | not run | | | transistors | printed only |
| stretch: drv_tail_fit | at most 10 mV | not built | | | | | model | printed only |

The pm figures include the array and the four canary tiles as the regulator's load (their netlists),
hold code 8 (0.36 V), with BOOST off and on. The retain bench ran in two CI runs of earlier commits of
this session (e757050 and 3e24c33, both stopped before their figures were complete); what they showed
is in the design notes: at tt (seed 2) the calibration started at code 14, failed category 3 at 12 and
held 13 (0.46 V) with a worst DRV of 292 mV (166 mV above it, over the 150 mV limit), and the
read-back of rows 1 to 15 was right while row 0 was disturbed at wake (fixed since: READY); at ss
(seed 1) the target went negative at the standby entry. A `make sim` run of commit 04276e2 at tt (no
mismatch, inverse pattern) calibrated the same way (start 14, stop 12, hold 13, rail within 1 mV of
VTGT before each write) but at the standby entry the target jumped above VREF and the rail rose to
1.48 V instead of the hold: an open fault in the design notes. No rail plot is committed yet: no run
of this commit has reached its hold at every step.

Simulation cost (R8): CI's run of this commit (pm and startup at every corner, the project's tests)
took 328 s wall time on 8 cores. One whole-circuit `retain` run at typical took 20 to 30 CPU minutes
in CI's runs of commits e757050 and 3e24c33 (the transient alone about 13 CPU minutes, over the
4-minute budget), which is why retain runs outside CI for now.

`make plots` draws the rail of a retain run (docs/retain_rail.png): the descent from 1.8 V, each code's
settle to VTGT before its canary write, the detector strobes, the calibration's hold, the pattern write,
the standby entry with its undershoot, the hold and the wake. It is not committed yet (see above).

Block figures (schematic, the blocks' own benches, each datasheet names its runs): the regulator in
`docs/regulator.md`, the canary tile and detector in `docs/canary.md`; the array's in the design notes.

## Sign-off

The project needs the machine's sign-off tool `signoff` (it judges what the project builds; the project
writes no check of its own for what it checks). `make test` builds everything from source (netlists
from xschem, the compiled logic, its synthesis), runs the project's own tests, and then `signoff run`
whole on each configuration in `signoff/`. Only a run whose last line is **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which CI
prints.

## Files

| folder | what |
|---|---|
| `cells/` | xschem leaf cells, one block a file, each device's size with its reason |
| `netlist/` | hand-written levels above: `column`, `array`, `canary_bank`, `regulator`, `gladrv` (top; its body `gladrv_core`) |
| `rtl/` | SystemVerilog: `ctrl` (CLK_AO), `memctl` (CLK), `gladrv_logic` (both, one input and one output vector for d_cosim) |
| `benches/` | plain ngspice decks (`retain`, `pm`, `startup`, block benches) and the measurement code of `retain` |
| `flow/` | synthesis of the logic to kit cells for the transistor-level power bench |
| `signoff/` | the configuration, the locked copy of the specification's limits, the open items |
| `tests/` | the project's tests of its own measurement code |
| `docs/` | review table, design notes, datasheet plots |

## Build and run

```
make netlist      # xschem leaves to build/cells/*.spice
make rtl          # the logic compiled for ngspice's d_cosim (Icarus)
make synth        # the logic as sky130_fd_sc_hd cells (Yosys), SPICE for the power bench
make sim          # the main job: retain at typical (benches/retain.toml; 20 to 30 CPU minutes a run)
make retain       # retain at every corner (outside CI)
make power        # the power bench at tt and ff (benches/power.toml; about 6 GB and an hour a run)
make test         # everything from source, own tests, then signoff run on each configuration (CI)
make plots        # the rail plot from a retain run (needs matplotlib)
```

Tools the build uses, installed on this kind of machine: xschem, ngspice (with d_cosim and Icarus's
libvvp), Icarus Verilog, Yosys, Python 3 with pytest (CI installs it), and `signoff`.
