# Retention regulator: datasheet

The regulator holds the array rail VDDR at VTGT = (10 + CODE) x VREF/45 (0.20 to 0.82 V in 20 mV steps)
in standby, pulls the rail down to a new code with a two-stage bleed, and ties VDDR to VDD in active
mode. It also gives the canary headers their gate taps VCTRL1..3 (40, 80, 120 mV) and the canary sinks
their bias VBN. Schematic level: `netlist/regulator.sp` over six xschem leaves in `cells/`.

All figures below are **schematic** (xschem netlists with junction areas, kit models), from `signoff sim`
of the named bench with no mismatch (`--samples 0`), at the five corners of
`signoff/gladrv.limits.toml`: tt 1.8 V 27 C, ss 1.62 V 0 C, ff 1.98 V 70 C, sf 1.62 V 70 C,
fs 1.98 V 0 C. The rail load is an estimate until the real array is wired in: `Cload_est` 3 pF and
`Rleak_est` 18 MOhm (20 nA at the hold) from VDDR, plus the external `{iload}` in `pm`.

## Structure

```
VREF -- dac_string (45 x 39.4 kOhm res_xhigh_po) -- taps t1..t44 --+-- dac_mux --> VTGT (tap 10+code)
                                                   VCTRL1..3 = t2,t4,t6        +-> VSTOP (tap 13+code)
VDD -- bias (beta multiplier, 26 nA) --> itail (100 nA, 1 uA with BOOST), vbnm, vbns, VBN, xstart
       ota: PMOS-lvt 5T, VTGT on the diode side, Cc 1.48 pF + RZ 350 kOhm at VG, clamp pair M1B/M2B
       pass_stage: native follower VDD->VDDR (gate VG), CR 3.07 pF, IMIN 0.5 uA, replica (VR),
                   comparator VDDR vs VSTOP (ABV) gating a 5-7 uA strong sink while BLEED
       power_switch: pfet_01v8_hvt W=8 L=0.15, VDD->VDDR while SW_N is low
```

## Ports

| cell | ports, in netlist order |
|---|---|
| `regulator` | vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv |
| `regulator_core` | as `regulator`, with `vfb` (the OTA's feedback input) after `vddr`; only the `pm` bench uses it |
| `dac_string` | vref vss t1 ... t44 |
| `dac_mux` | vdd vss code0 code1 code2 code3 code4 t10 ... t44 vtgt vstop |
| `bias` | vdd vss boost vbnm vbns itail vbn xstart |
| `ota` | vdd vss itail vtgt vfb vr bleed sw_n xstart vg |
| `pass_stage` | vdd vss vg vstop bleed sw_n vbnm vbns vddr vr abv |
| `power_switch` | vdd sw_n vddr |

code0 is the LSB. Logic inputs are 1.8 V levels from kit buffers. ABV is 1.8 V logic, high while
VDDR > VSTOP, and valid only while BLEED is high (it reads low otherwise). Inner nets for probes:
`xreg.xcore.vtgt`, `.vstop`, `.vg`, `.vr`, `.itail`, `.vbnm`, `.vbns`, `.xstart`.

## Use (what the controller must do)

- **Active**: SW_N low. The OTA's clamp pair parks VG near its regulating level (the replica then
  draws IMIN, 0.5 uA, from VDD: active mode only).
- **Entry / step down**: raise BOOST and BLEED together with SW_N (entry) or with the code change
  (step). The strong sink runs while VDDR > VSTOP (ABV high), IMIN finishes. Keep BLEED high until the
  rail is at VTGT (ABV low, then a count of about 2 us at ss; 1.5 us covers tt), then drop BLEED and
  BOOST. While BLEED is high the clamp (replica) sets the rail; the loop alone sets it after.
- **Hold**: BOOST and BLEED low: a plain 5T loop at a 100 nA tail.
- **Wake**: SW_N low and BLEED low at once (BLEED high with the switch on only wastes 6 uA).

## Figures

Targets are the architecture's budgets (design targets) and, where one exists, the locked row.

| figure | bench | target (row) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| phase margin, 10 nA, lower of BOOST low/high (pm_deg) | pm | >= 55 (45) deg | 92.6 | 93.2 | 91.3 | 93.0 | 92.4 |
| phase margin, 100 nA | pm | >= 55 (45) deg | 94.6 | 94.9 | 93.0 | 94.6 | 94.7 |
| phase margin, 1 uA | pm | >= 55 (45) deg | 100.3 | 100.8 | 99.4 | 100.1 | 100.7 |
| crossover, BOOST low / high, 10 nA | pm | | 88 / 667 kHz | 65 / 493 | 124 / 855 | 90 / 651 | 89 / 678 |
| DC loop gain, BOOST low, 10 nA | pm | | 34.3 dB | 33.9 | 34.4 | 34.2 | 34.0 |
| start-up to within 10 mV of VTGT (start_us) | startup | <= 5 (10) us | 2.10 | 3.54 | 1.41 | 1.85 | 2.35 |
| entry to within 2 mV of the hold (entry_us) | entry | <= 5 us | 3.17 | 4.34 | 2.22 | 2.95 | 3.26 |
| entry undershoot | entry | <= 10 mV | 5.0 | 4.7 | 5.3 | 5.7 | 4.3 |
| one code down, to within 2 mV (step_us) | entry | <= 2 us | 1.54 | 1.96 | 1.32 | 1.57 | 1.75 |
| rail step when BOOST and BLEED drop (release_step_mv) | entry | | -0.58 mV | -0.45 | -0.94 | -0.52 | -0.83 |
| droop after BOOST and BLEED drop | entry | | 0.71 mV | 0.15 | 1.55 | 1.06 | 0.42 |
| hold rail - VTGT (code 8 / code 7) | entry | | +0.13 / +0.45 mV | -0.62 / -0.25 | +0.78 / +1.13 | +1.12 / +1.43 | -0.86 / -0.49 |
| bleed stop: rail at ABV fall - VSTOP | entry | > -60 mV | -24 mV | -18 | -29 | -25 | -24 |
| wake: switch edge to VDDR >= 0.95 VDD | entry | <= 1 us | 15 ns | 23 | 16 | 19 | 12 |
| switch gate: buffer input to SW_N at half swing | entry | <= 50 ns | 1.4 ns | 1.7 | 1.4 | 1.6 | 1.4 |
| standby current from VDD (BOOST, BLEED low) | entry | | 730 nA | 559 | 1139 | 824 | 677 |
| standby current from VREF | entry | | 507 nA | 441 | 597 | 507 | 507 |
| VTGT error, worst code (settled) | dac | <= 2 mV | 0.10 | 0.35 | 0.10 | 0.09 | 0.11 |
| VTGT step, min / max | dac | 20 +- 1 mV | 19.97 / 20.03 | 19.76 / 20.25 | 19.98 / 20.02 | 19.99 / 20.01 | 19.98 / 20.01 |
| VSTOP - VTGT - 60 mV, worst | dac | | 0.02 mV | 0.05 | 0.02 | 0.02 | 0.02 |
| VCTRL1 / 2 / 3 | entry | 40 / 80 / 120 mV | 40.01 / 80.03 / 120.04 | | | | |
| bias unit current I0 | bias | | 26.0 nA | 19.7 | 36.1 | 29.6 | 24.0 |
| IMIN (20 I0) | bias | 0.3 to 0.5 uA | 0.52 uA | 0.39 | 0.72 | 0.59 | 0.48 |
| one canary sink on VBN (W=0.5 L=4) | bias | 5 nA at tt | 4.96 nA | 4.35 | 6.79 | 5.98 | 4.25 |
| OTA tail, BOOST low / high | bias | 100 nA / 1 uA | 118 / 1131 nA | 95 / 814 | 156 / 1605 | 130 / 1220 | 111 / 1097 |
| bias block's own current (tail excluded) | bias | <= 150 nA | 87 nA | 68 | 151 | 97 | 81 |
| bias start-up, to 5% of I0 | bias | | 1.43 us | 1.66 | 1.45 | 1.54 | 1.52 |
| switch off-leakage, VDDR at 0.2 V | switch | <= IMIN/4 | 2 pA | 2 | 14 | 2 | 3 |
| switch on-resistance | switch | | 562 Ohm | 714 | 665 | 705 | 472 |

VCTRL1..3 agree with 40, 80 and 120 mV within 0.05 mV at every corner. IMIN is 20 units of the bias
current, so it follows I0 over the corners: 0.72 uA at ff 70 C is above the 0.3 to 0.5 uA range
(tt 0.52 uA). The strong bleed sink, from the rail's slope during entry with about 6.1 pF on VDDR, is
5.3 (ss) to 7.3 uA (tt, fs).

**Mismatch** (tt, 2 fixed-seed samples, `--samples 2`): pm at 10 nA 89.3 to 91.8 deg; start_us 1.81 to
1.86 us with the rail 6.1 and 6.4 mV above VTGT at the end (BOOST on); in `entry` the hold is 4.5 and
4.9 mV above VTGT (the OTA's offset; both samples on the same side, which two samples cannot explain
or rule out), undershoot 5.5 and 9.9 mV, the bleed stops 10 and 40 mV under VSTOP, and the rail moves
1.3 and 3.2 mV when BLEED drops. In the second sample that step exceeds 2 mV, so entry_us and step_us
(8.2 and 3.2 us) then count from the release at 16 us and 33 us of this bench, not from the entry:
the controller should drop BLEED and BOOST soon after ABV falls (about 2 us at ss), and let the rail
settle about 1 us before the canary write.

Standby power at tt from these currents: 730 nA x 1.8 V + 507 nA x 0.9 V = 1.77 uW (string 0.46,
bias and OTA tail 0.37, IMIN and the estimated rail leakage 0.94, against the architecture's 0.45, 0.4
and 0.9 uW). At ff 70 C the regulator alone draws 1.74 uA from VDD and VREF: the stretch row of 1 uA at
ff is out of reach with this budget, as the review noted.

Not shown yet: mismatch beyond the two samples below, the extracted layout, and the real array and
canaries on VDDR (the estimate above stands in for them).

## Plots (schematic, no mismatch)

- `regulator_loop_gain.png`: loop gain T from the Tian probe, `pm` at tt, iload = 10 nA, BOOST low and high.
- `regulator_entry.png`: `entry` at tt: active, entry at 8 us, BOOST and BLEED released at 16 us,
  code 8 to 7 at 30 us (released at 33 us), wake at 40 us; the lower panel is the rail at mV scale.
- `regulator_startup.png`: `startup` at tt, ss and ff: VDDR from zero state with the supply ramp.

The benches write their waveforms into their run folders; `docs/regulator_plots.tcl` (Tcl, driving gnuplot) draws the plots
from those files:

```
tclsh docs/regulator_plots.tcl docs --pm RUN/pm/tt_iload_10n --entry RUN/entry/tt \
    --startup tt=RUN/startup/tt ss=RUN/startup/ss ff=RUN/startup/ff
```

where RUN is `build/signoff/CONFIG.sim.BENCH/spec` of the configuration that ran them.

## Benches

| bench | kind | prints |
|---|---|---|
| `pm` (locked name) | AC, Tian probe at VFB, BOOST low then high, code 8, `{iload}` | pm_deg, ugf_khz, gain_db, pm_nom_deg, pm_boost_deg, ugf_nom_khz, ugf_boost_khz, gain_nom_db, gain_boost_db |
| `startup` (locked name) | transient from zero state, BOOST on, switch off, code 8 | start_us, vddr_end_mv |
| `entry` | transient: active, entry, hold, a code down, wake | entry_us, entry_undershoot_mv, step_us, release_step_mv, release_droop_mv, release_us, wake_rail_us, switch_on_ns, i_vdd_na, i_vref_na, hold_err_mv, step_hold_err_mv, abv_trip_mv, vctrl1_mv..vctrl3_mv |
| `dac` | transient: string and mux through all 32 codes | dac_err_mv, dac_step_min_mv, dac_step_max_mv, stop_err_mv |
| `bias` | transient: bias alone from a supply ramp | i0_na, i0s_na, vbn_sink_na, itail_na, itail_boost_na, i_bias_na, start_bias_us |
| `switch` | operating points: power switch alone | sw_off_na, sw_on_ohm |

`tests/cases/tian_probe.sp` checks the loop-gain arithmetic of `pm` against a loop whose gain is known
in closed form (plain ngspice, `ngspice -b tests/cases/tian_probe.sp`, exit 1 on a miss).

Design failures and their fixes: `docs/design-notes.md`, section Regulator.
