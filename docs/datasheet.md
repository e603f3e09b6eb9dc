# gladrv datasheet

gladrv is a retention supply for a 16x16 6T SRAM macro on SKY130, with the macro itself. In standby it
holds the array's rail VDDR a guarded step above the array's worst data retention voltage (DRV), found
on chip by closed-loop canary replica feedback: four categories of canary cells, each the array's own
6T cell behind a PMOS header whose gate sits at VCTRL = 0, 40, 80 or 120 mV, fail at known steps above
the DRV. A controller calibrates the rail from a start code down to the first code at which category c
fails, holds it G codes higher, and in standby repeats calibration's test every 100 us, raising the code
by one on a failure and never lowering it. The retention domain's budget is 4 uW. The technique is that
of the thesis proposal on low-voltage SRAM (DRV statistics, canary feedback for standby supply scaling,
yield analysis; J. Wang with B. Calhoun), sections 2.2, 3.2 and 3.3.

Every figure names the run that made it and says whether it comes from the **schematic** (xschem leaves
with junction areas, estimated wire loads on bit and word lines, hand-written levels above), the
**extracted** layout (the canary tile, drawn in Magic, which every bench of the sign-off configuration
simulates extracted; its schematic carries the drawn tile's wire loads), or the **model** (the real-number SystemVerilog model). "CI" is `make test` of the
commit the README names: `signoff run` on `signoff/gladrv.toml` and `signoff/canary_tile.toml`.

## Results

Each locked row with its limit and its figures; the view and the run in the last columns. CI's runs
are those of commit 922fd93 (`make test`; every figure but the tile's is the same as in CI of
1e08aea); the runs outside CI are named in the README and the design notes. Open rows, with their reasons and best figures, are in `signoff/pending`.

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

The canary tile's own configuration (`signoff/canary_tile.toml`) ended SIGNOFF PASS in CI: zero DRC
errors (Magic and KLayout), an LVS match and its row tile_rail_alone met (the deltas above).

## Ports

| port | dir | meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V; the retention domain is everything on VDD and VREF |
| VREF | in | 0.9 V reference; feeds the DAC string only (0.44 to 0.60 uA over the corners, 0.51 uA at tt) |
| VDDR | analog out | the array rail, brought out for measurement; no load outside |
| CLK | in | host clock (10 MHz in the benches); may stop in standby |
| EN, WE, A[3:0], D[15:0] / Q[15:0] | in / out | one 16-bit word a row; a read's Q is valid after the next rising CLK |
| SLEEP, READY | in / out | SLEEP high asks for standby; READY high when the array is at full rail and accepts access |
| CLK_AO | in | always-on controller clock, 1 MHz |
| RST_N | in | asynchronous reset of both domains; reset state: switch on, rail at VDD, not calibrated |
| CAL | in | a rising edge starts a calibration from CODE0 |
| CODE0[4:0], CAT[1:0], GUARD[1:0] | in | start code, category c, guard G (codes) |
| CODE[4:0], CAL_DONE, CAL_ERR, ALARM | out | held code; calibration finished; calibration found no usable code (part left uncalibrated); c failed at code 31 in standby (switch turned on) |

The rail code k sets VTGT = (10 + k) x VREF / 45: 0.20 to 0.82 V in 20 mV steps. The canary gates
VCTRL1..3 are taps 2, 4 and 6 of the same string (40, 80, 120 mV); VCTRL0 is VSS.

## Modes

| mode | entry | what happens | exit |
|---|---|---|---|
| reset, active | RST_N low, or a wake | switch on, VDDR = VDD, bleed off; READY once the rail is up | SLEEP or CAL |
| calibrate | CAL rising | READY low; BOOST; switch off; two-stage bleed to CODE0; at each code: bleed and settle to VTGT, write the canaries (CWR), dwell 10 us, STROBE; stop at the first code where category c fails (stepping up instead when c fails at CODE0); hold = highest failing code + G; rewrite the canaries at the hold; back to active with CAL_DONE | automatic |
| standby | SLEEP high (uncalibrated: code 31) | READY low, switch off, bleed to the hold; every 100 us calibration's own test (rewrite, dwell 10 us, STROBE); a failure of c raises the code by one; the code never falls | SLEEP low |
| wake | SLEEP low | switch on and bleed off at once (SLEEP gates both directly, and a short SLEEP-low pulse is latched); READY at the 15th CLK edge after SLEEP low (1.5 us at 10 MHz), a count that covers the rail at ss 0 C | active |

Error exits: no failure down to code 0, c failing at code 31, or a hold above 31 end the calibration
with CAL_ERR, the switch on and the part uncalibrated (standby then holds code 31). In standby, c
failing at code 31 turns the switch on and raises ALARM. Access while READY is low is ignored.

## Canaries against the DRV, and the choice of c and G

The rail_margin row asks 20 to 150 mV between the held rail and the worst DRV of the same instance; the
held rail is category c's dwell failure rail plus G codes, so c and G fit where the spread (category
c's dwell failure rail minus the worst DRV) lies in (40 - 20G, 150 - 20G] at every corner and seed
(second review case S1).

The canary bank's spread table (`docs/canary.md`, bench `spread`, 5 corners x 2 seeds; schematic):
at ff 70 C and fs 0 C every category fails 47 to 167 mV under the worst DRV of 256 cells, at ss 0 C
every category fails 167 to 287 mV over it, and only tt and sf fall inside for some choices. No c and
G fits all ten runs: the first-cut canary's header against a fixed sink is a PMOS threshold
comparator, not a replica of the cell's failure (design review L1, open; four sink designs tried,
design notes, canary items 13 to 16).

The model's choice (`make cg`, `docs/cg.md`, generated by `model/cg.tcl` from the parameters that CI's
model bench fitted; **model**): over the five runs of CI where the transistors' side ended (tt seeds 1
and 2, ss seed 2, sf seeds 1 and 2) **no c and G fits every run**; the pair that misses by least is
c = 0, G = 0, with tt seed 2 at 4.1 mV (under the 20 mV floor) and ss seed 2 at 171.3 mV (over the 150
mV ceiling). The benches run c = 3, G = 1 (the first cut's choice), whose model margins are 149.8,
123.8, 290.8, 239.7 and 216.4 mV at those runs. The ff and fs runs of the model bench ended in errors
of the canary staircase, and the spread table puts every category under the DRV there.

The canary failure rail against VCTRL, with the DRV distribution of the same run, at each corner and
seed (the model's fits from CI's model bench runs; `docs/canary_vctrl.png`, made by
`docs/canary_vctrl_plot.tcl`):

![canary rails and DRV](canary_vctrl.png)


## What the closed loop saves

Array leakage against the rail (`benches/leak_rail.sp`, `benches/blocks.toml`, no mismatch, the
array in its standby condition; schematic), in nA, and the held rails of CI's model bench runs
(the transistors' calibration of the same instance, c = 3, G = 1; schematic):

| corner | at 1.8 V | 0.40 V | 0.44 V | 0.46 V | 0.54 V | 0.56 V | held rail (seeds 1 / 2) |
|---|---|---|---|---|---|---|---|
| tt 27 C | 3.76 | 0.646 | 0.789 | 0.831 | 0.921 | 0.943 | 459.5 / 438.4 mV |
| ss 0 C | 0.607 | 0.0040 | 0.0044 | 0.0048 | 0.0065 | 0.0065 | - / 554.8 mV |
| ff 70 C | 426.1 | 93.1 | 98.2 | 100.7 | 111.3 | 114.1 | run failed |
| sf 70 C | 7.89 | 1.83 | 1.94 | 1.99 | 2.22 | 2.28 | 420.8 / 399.2 mV |
| fs 0 C | 18.6 | 2.74 | 2.95 | 3.12 | 4.75 | 5.20 | run failed |

(ss: the 200 ns window does not settle the femtoampere currents at 0 C; the figures read low.)

An open-loop rail set for the worst corner and seed plus the same guard: the worst DRV of the spread
table is 487 mV (fs 0 C, seed 2, 32 single cells, mean + 2.9 sigma; `docs/canary.md`), plus the rail
margin's 20 mV floor and G = 1 (20 mV): 527 mV, 0.54 V on the code grid. Against it, where the loop
held a rail (schematic, no mismatch in the leakage curve): at tt the calibrated 0.44 to 0.46 V draw
0.79 to 0.83 nA against 0.92 nA (10 to 15 % of the array's leakage, about 0.2 nW from VDD); at sf the
0.40 to 0.42 V draw 1.83 to 1.89 nA against 2.22 nA (15 to 18 %, about 0.6 nW); at ss the loop held
0.555 V, over the open-loop rail (the first-cut canary fails about 270 mV over the DRV there, L1): no
saving. At ff and fs the first-cut canaries fail under the DRV (spread table), so the loop's rail there
would lose data: no saving can be claimed. The domain's power is 2.36 uW at tt (CI, bench power), of
which the array's leakage is under 2 nW: at this macro's 256 bits the regulator's own current (IMIN,
the string, the OTA and bias) dominates, and the closed loop's saving on the array is a few parts in a
thousand of the domain's power.

## Plots

- The rail through calibration, entry, standby and wake (`retain_rail.png`, `docs/retain_plot.tcl`;
  run s3_tt0: tt, no mismatch, checkerboard, c = 3, G = 1; schematic, tile extracted):

  ![rail](retain_rail.png)

- The regulator's loop gain (`regulator_loop_gain.png`, `docs/regulator_plots.tcl`; bench pm at tt,
  10 nA, BOOST off; schematic), with its entry and start-up plots in `docs/regulator.md`:

  ![loop gain](regulator_loop_gain.png)

- The canary tile's layout (`canary_tile_layout.png`, `docs/canary_tile_layout.tcl`; the Magic
  layout of `layout/canary_tile.tcl`):

  ![tile layout](canary_tile_layout.png)


## Open items

The rows not met, and the parts of the design still open, are in `signoff/pending` with their reasons
and best figures; the review findings and their state in `docs/review.md`; each design failure met,
with its cause and fix, in `docs/design-notes.md`. The main ones: the canaries do not track the DRV at
ff and fs (L1): retain lost 26 to 27 bits at ff and 22 at fs with the rail 39 to 99 mV under the worst
DRV (a candidate tile that fits at the block level is on branch canary-l1, not integrated); the
whole-circuit bench retain runs outside CI for its cost (L5); the canaries are decided at ngspice's
default tolerances in the whole circuit (L9: at tt seed 2 the canary never failed its dwell); the
entry undershoot is 12 to 47 mV with mismatch against the project's 10 mV; the standby current at ff
70 C is over the stretch row's 1 uA. The read path's column errors under mismatch are gone since the
precharge hold-off (design notes, Array).

