# gladrv review table

The findings of the design review of the plan (R1 to R10) and of the second review of the plan (S1 to S5),
of the review of the first landed circuit (L1 to L9) and one found after them (T1),
each with the run that closes it and its state. States: **closed** (the named run shows it), **open**
(built, the run does not show it yet), **not built** (the part that would close it does not exist yet;
it is listed in `signoff/pending`). Figures name their run; all are schematic unless marked.

## Design review of the plan

| ID | finding | closed by | state |
|---|---|---|---|
| R1 | calibration cannot pull the rail down | `retain` at every corner: rail at VTGT before each canary write (plot in the README), retention and rail_margin rows | open: retain prints settle_err_mv, the largest |VDDR - VTGT| at a calibration canary write: 1.0 and 1.7 mV at tt, 4.7 mV at ss (runs r7base, n_tt1, n_ss of the README, no mismatch; outside CI); the code step at ss takes 2.15 us (crossings record) |
| R2 | regulator stability against speed | phase_margin row (10 nA first, 100 nA, 1 uA); startup row | closed: both rows met at every corner in CI (phase margin 96.9 to 102.5 deg, lower of BOOST off and on, the array and canaries as load; start-up 1.41 to 3.54 us; schematic) |
| R3 | entry undershoot | `retain` prints entry_undershoot_mv at every corner; the project's row entry_undershoot (at most 10 mV) | open: retain prints entry_undershoot_mv: 5.6 and 5.3 mV at tt, 4.2 mV at ss (runs of the README, no mismatch, outside CI); the entry bench 4.3 to 5.8 mV over the crossings; the mismatch samples of the project's row are not run |
| R4 | canary too slow for a 10 us dwell | `tile` bench at ss 0 C and ff 70 C (dwell rail against static rail); model_agreement | open: the tile bench gives each tile's failure rail under a 10 us dwell at every corner in CI (tile_rail_extracted met); the model's canary fit comes from the dwell staircase (bench model); the canary's tracking of the DRV is L1's, open |
| R5 | detector kickback flips the canary | tile with its detector strobing 20 times at the hold rail; standby over 5 strobes with no code raise | open: the canary block's own bench `canary_kick` (20 strobes at the hold rail: no flip, first cut, docs/canary.md); the standby bench at tt (run s3_standby): no code raise over five strobes at G = 1; the other corners not run |
| R6 | stale canary after calibration | `logic` bench case; `retain` prints hold_code after entry equal to stop + G | closed in the logic: the logic bench (`benches/logic_tb.sv` against the reference `benches/logic_ref.sv`, in CI as bench `logic`) checks a canary write at the hold after every calibration (cases cal_down, cal_up, standby_nominal) and before every standby strobe; the planted logic fault (the hold's rewrite dropped) is caught by it; whole circuit: retain prints hold_code = stop + G at tt and ss (runs of the README, no mismatch, outside CI) |
| R7 | unsafe or endless error exits | `logic` bench cases; one whole-circuit run with a detector held failed, outside CI | closed in the logic: logic bench cases cal_stop_at_0 and cal_no_fail (no failure down to code 0: CAL_ERR, switch on, uncalibrated), cal_fail_at_31 (CAL_ERR), cal_hold_above_31_down and _up (CAL_ERR), standby_alarm (c failing at 31 in standby: switch on, ALARM); the whole-circuit run with a detector held failed is not run |
| R8 | simulation time | CPU-minutes of one `retain` run at tt and CI wall time in the README | open: the README gives each bench's CPU-minutes and CI's wall time (2,291 s on 8 loaded cores, 155 CPU-minutes, commit ce13d3f); one retain run costs about 17 CPU-minutes with mismatch against 4, so retain runs outside CI (L5) |
| R9 | model against transistors | model_agreement row | open: the model bench (CI, commit ce13d3f) fits the canary rails from the dwell staircase of the same instance and the taps and regulator offset measured there; agree_mv 0.85 / 0.60 mV at tt, 19.55 mV at ss seed 2, 0.07 / 0.49 mV at sf; five runs (ss seed 1, ff, fs) ended in errors of the canary staircase; model_agreement in `signoff/pending` |
| R10 | one canary, one stored value, corners, seeds | rail_margin at 5 corners x 2 seeds; spread table in the datasheet | open |

## Second review of the plan

Cases found by reading the plan and the specification, entered here in the project's words. Nothing in
them was simulated by that review; the column "run" names what this project ran.

| ID | case | what was done | state |
|---|---|---|---|
| S1 | The rail-margin budget's lower bound 40 - 20G accepts, at G = 3, a canary that fails 20 mV below the worst DRV; calibration then protects only at its own temperature, and warming can leave the held rail below DRV while the canary still passes. | The plan's rule becomes: the spread (canary c's dwell failure rail minus the worst DRV) is at least 40 mV at every G (one code plus the 20 mV margin), with the upper bound 150 - 20G. c and G for the datasheet are chosen by the model's `make cg` under this rule. | built, and no pair fits: `make cg` (docs/cg.md, generated from CI's model runs; model) finds no c and G whose margin lies in 20 to 150 mV at every run that ended (tt, ss seed 2, sf); the least miss is c = 0, G = 0 (21.3 mV outside the window); the ff and fs runs ended in errors and the spread table puts every category under the DRV there (L1) |
| S2 | While VDDR is above VTGT the OTA holds VG at ground; at standby entry VG must then slew about 0.3 V while IMIN keeps discharging the rail: about 40 mV of undershoot. | The pass stage clamps VG near its regulating level while the rail is above the target (a replica of the follower, see the regulator's notes); `retain` prints entry_undershoot_mv and the project's own row entry_undershoot holds it to 10 mV. | open: the entry bench shows 4.3 to 5.7 mV at the five corners (9.9 mV in one mismatch sample); the row is in retain's configuration, outside CI |
| S3 | A short SLEEP-low pulse between CLK_AO edges turns the switch on without ctrl seeing it; when SLEEP returns high there is no new entry, no bleed and no BOOST, and the rail collapses below the hold. | ctrl latches SLEEP low asynchronously (`wake_q`, set by SLEEP low in standby) and keeps the switch on and the bleed off until the FSM has acknowledged it in ACTIVE; a later SLEEP high runs the whole entry (bleed, BOOST, rewrite). | closed in the logic: logic bench case sleep_pulse (a SLEEP-low pulse between CLK_AO edges in standby wakes the part and a later SLEEP high runs the whole entry) and sleep_during_cal |
| S4 | BOOST raises the OTA's gm tenfold but leaves Cc and IMIN, so the boosted loop can fall well below 45 degrees; `pm` named no BOOST state. | `pm` runs every load with BOOST off and on and prints the lower phase margin as pm_deg (both as pm_nom_deg and pm_boost_deg). Raising the follower's current under BOOST, as suggested, made the rail jump 14 mV when BOOST dropped; a zero resistor in series with Cc was used instead (37 deg to 89 deg boosted at tt, 10 nA, with an estimated load; see the design notes). | closed: the phase_margin row is met at every corner in CI with the array and canaries as the load |
| S5 | Calibration that steps up held one code too high, and stop + G could pass code 31 and wrap to a low code. | In both directions the hold is the highest failing code plus G (stepping up: the first passing code minus one, plus G); a hold above 31 ends with CAL_ERR and leaves the part uncalibrated (six-bit sums in ctrl). | closed in the logic: logic bench cases cal_up and cal_up_g0 (stepping up: hold = highest failing code + G), cal_code0_0_fails and cal_code0_0_passes (both ends), cal_hold_above_31_up (a hold above 31: CAL_ERR), cal_hold_31 |

## Review of the first landed circuit

The findings of the design review of the first whole circuit at typical (L1 to L9), each with the run
that closes it and its state after this round. Figures name their run; all are schematic.

| ID | finding | closed by | state |
|---|---|---|---|
| L1 | the canaries measure the header's PMOS threshold, not the array's DRV | a table at 5 corners x 2 seeds of each category's dwell failure rail against the worst DRV of the same instance; rail_margin met at every corner in CI | open: the table is built (`docs/canary.md`, bench `spread`, 10 runs): no category and guard fits at all ten; four sink designs tried and recorded (design notes, canary items 13 to 16); rail_margin and retention stay in `signoff/pending` This round: the whole circuit with mismatch (retain, runs rs_ff, rs_fs) held the rail 39 to 99 mV under the worst DRV at ff and fs and lost 22 to 27 bits; a candidate tile from copies of the array cell's failing nodes fits c = 3, G = 2 at all ten spread runs at the block level (branch canary-l1, not integrated; design notes, canary item 23). |
| L2 | standby tests the canary differently from calibration | a standby bench over five strobes at every corner: no raise at the chosen c and G, one raise then none at G = 0 | closed at tt, open at the other corners: the standby bench (`benches/standby.toml`, outside CI) at tt, no mismatch, schematic (run s3_standby): G = 1, no code raise over five strobes; G = 0, exactly one raise and then none; its earlier lost CWR and STROBE pulses came from the bridges' UNKNOWN band (double clocks; fixed, design notes); ss, ff, sf, fs not run (about 66 CPU-minutes a run, two runs a corner) |
| L3 | the tap-mux output leaves its range at standby entry | the failing cases enter cleanly; the entry bench with the SW_N and BLEED edges skewed 1 ns both ways | closed for what was run: MIM filters on VTGT and VSTOP, no .nodeset and no operating point in the whole circuit, VTGT checked in every retain run (0.19 to 0.83 V after reset); the entry bench at tt with BLEED 1 ns after and before SW_N: undershoot 5.17 and 5.26 mV; the retain runs of the README (no mismatch, every corner, both patterns at tt) enter cleanly; the first session's failing cases with mismatch (ss seed 1) were not re-run, as retain's mismatch runs are outside CI This round: false states outside entry: a supply ramp in 300 ns steps threw the string's taps off (retain, tt seed 1; fixed by forced time points over the ramp), and the model bench's calibration at ff seed 1 went to a 3.03 V rail with VTGT at -0.56 V at its first code step (forced time points over that step since; CI of 1e08aea gave a figure there); both caught by the VTGT check, and both hang on the step sequence rather than on the circuit. |
| L4 | the DC part of retain can hang | every retain run ends within its minutes | closed for what was run: no co-simulated logic in the static sweeps; the static sweeps now stop at each state's first loss and end in 3 to 4 CPU-minutes at tt, with and without mismatch (design notes); retain stays outside CI for its cost (L5), so CI does not show it |
| L5 | retain costs too much for CI | CPU-minutes of each bench and CI's wall time in the README; CI green | open, out of CI's budget: the static sweeps now stop at each state's first loss (3.5 CPU-minutes with mismatch, over 13 before) and CLK_AO has no breakpoints, but the transient still costs about 13 CPU-minutes (24 ms a Newton iteration for 18,135 equations, about 6 iterations a time point, 400 to 500 points a microsecond while the array is read and written): about 17 CPU-minutes a run, the twelve runs of the rows about 200, CI's whole budget; retain runs outside CI (`benches/retain.toml`, `make retain-rows`), attempts in the design notes This round: runs with the rows' samples cost 17 to 23 CPU-minutes on a loaded machine; device bypass saved 13 % and smooth host edges were not usable (design notes, attempts 7 and 8). |
| L6 | the power row has no figure | standby_power met in CI at tt; standby_current_fast printed at ff | in CI: the command bench `power` (the whole circuit with the co-simulated logic over one strobe period, and the synthesised logic alone at transistor level in two stretches checked against its gate-level run) runs at tt and ff; before CI, runs of the bench gave 2.358 uW at tt (row met) and 3.62 uA at ff (the stretch row's 1 uA missed), 8.3 and 9.7 CPU-minutes (schematic, no mismatch); CI's figures in the README |
| L7 | the worst DRV is one number from a fragile sweep | the worst cell's DRV re-swept with the rest held; the two figures within 6 mV | closed at tt for what was run: the worst DRV and its re-sweep agree within 2.3 mV at tt with no mismatch (188.0 and 185.7 mV, run s3_tt0) and 1.2 mV with mismatch (312.0 and 310.8 mV, run st_mm, pass a only); ss (9.6 mV apart at 0 C, run n_ss) and the rows' mismatch runs at the other corners are open (retain outside CI) This round: at sf seed 1 and fs seed 2 the worst cell kept its state over its check sweep, and those runs failed (runs rs_sf, rs_fs): open. |
| L8 | co-simulation errors go unread | logs free of co-simulation errors; a broken log fails the bench (own test) | built: every process's log is read and any error, "time reversal" or "behind vtime" fails a run (own tests); the lost and shifted logic events of the standby bench came from the bridges' UNKNOWN band, now a single threshold (design notes); the retain run at tt after it (s3_tt0) has a clean log This round: "time reversal" came back in one retain run (tt seed 1 before the supply-ramp fix, 8 lines; run rp_mm) and was gone in the same seed after it (run ya); XSPICE's own step tolerance removed it too but cost more (design notes). |
| L9 | the whole circuit decides the canaries with tolerances the canary bench rejected | once per corner, the stop code at default against the canary bench's tolerances | open: the canary bench at defaults moved a category's dwell rail by up to two codes (tt, seed 1; `docs/canary.md`); the whole circuit still runs at the defaults, for its cost |

## Found after the reviews

| ID | finding | closed by | state |
|---|---|---|---|
| T1 | tile bench judged category 3 only; at ff the wire-load-free schematic failed 18 mV above the layout | every category judged; the layout's wire loads in the schematic (design notes, canary 24) | closed: 0 to 9 mV, CI of 922fd93 |
