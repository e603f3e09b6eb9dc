# Design notes

Each design failure met while building gladrv: what was seen, its cause and its fix.

## Array and periphery

Schematic figures below are from `signoff sim` with a private configuration listing the leaves
bitcell, precharge, write_driver, sense_amp, wl_driver; bench, corner and samples are named with each.

- **DC DRV sweep of many cells on one rail bunches the DRVs.** `drv_cell` first swept one rail shared by
  32 cells. When a cell's state vanishes, Newton fails to follow the jump; ngspice re-solves the whole
  circuit (gmin stepping), which dropped cells that were still bistable onto their metastable point or
  back to the .nodeset state. DRVs then piled up at the rails of other cells' flips (several cells at
  exactly 267.5 mV, some "DRVs" above the 0.6 V start). Raising `itl2` did not help under the kit's
  `ngbehavior=hsa`. Fix: each cell has its own rail source and the cells are swept one at a time, the
  others held at 0.5 V. A whole-array DRV sweep (the `retain` bench) meets the same trap.
- **The preferred state does not "flip".** Below a cell's DRV only one solution is left, and on the side
  of the state that survived it decays smoothly to q ~ qb; the sign of q - qb may change again tens of mV
  lower, with no jump. Counting the points with q < qb (the first version) then gave nonsense values (943 mV).
  Fix: the DRV of a state is the first crossing; the cell's DRV is the larger of its two states', which
  is the rail where its bistability ends.
- **Near the DRV the cell is far too slow for a transient sweep.** At tt a cell held at 10 mV under its
  static DRV was still drifting 200 us later (q - qb from 0.25 to 0.09 V): currents are tens of pA on
  fF nodes. On a 1 mV/us ramp only 2 of 32 cells set to 1 crossed, where the DC sweeps have about half
  of them losing the state between 0.15 and 0.28 V. DRVs come from DC sweeps only; dwell-based canary
  figures (R4) need this in mind.
- **Outside the sign-off tool the kit's scale is ignored.** Plain `ngspice` without `ngbehavior=hsa`
  drops the models' `.option scale=1u`, so W and L are read in metres; the sweeps still converge, on a
  meaningless circuit. Run decks through `signoff sim` (or with its `.spiceinit`).
- **Sense amplifier: a NAND output latch gave a state-dependent offset over 40 mV.** out and outb drove
  NAND gates whose input capacitance depends on what the latch holds (the NMOS with its source on the
  grounded stack is in inversion, the other is not), so the node with the bigger load lost: the SA
  tended to repeat its last value (`sa_offset`, tt, 2 samples: most SAs never switched in +-40 mV).
  Fix: out and outb each drive only a small inverter, whose outputs set and reset a NOR latch.
- **Sense amplifier offset from short devices.** With a W=4 L=0.5 input pair the offset sigma was still
  ~20 mV: this kit's mismatch grows steeply at short L and narrow W (single nfet Vgs sigma at tt: W/L
  0.42/0.15 ~50 mV, 0.64/0.15 ~27 mV, 1/0.3 ~8 mV, 2/0.5 ~3.7 mV; pfet 0.42/0.15 ~19 mV, 2/0.5
  ~3.7 mV), and the minimum reset PMOS, still on early in the sae edge, and the L=0.3 latch dominated.
  Fix: input pair, cross-coupled pair and resets at L=1 (W=2, 2, 0.5). `sa_offset`, 2 samples of 16
  SAs: sigma 7.6 mV at tt, 7.1 mV at ss (target 10 mV). The SA has 50 ns to decide, so speed costs nothing.
- **Known, not fixed: kickback onto the high bitline.** While the SA evaluates, the inversion charge of
  the input device on the high side pulls that bitline down by 0.53 (ss) to 0.74 V (ff) for the rest of
  the half cycle. It cannot disturb the cell (the bitline cannot pull the cell's high node below itself,
  far above its trip point) and the other bitline is at 0 V by then; `array_rw` shows no error at any
  corner. Smaller inputs would trade it for offset.
- **Leakage bench: a ramp does not settle, and gmin is not small.** A transient ramp from 1.8 V to 0.35 V
  left the bitlines and the cells' high nodes draining back into VDDR for microseconds at ss 0 C (a
  negative current); and ngspice's default gmin (1e-12 S across each junction) added about 60% to the
  tt currents. Fix: each rail gets its own operating point with the cells set by .ic at that rail and a
  200 ns transient; `.option gmin=1e-15`. The `retain` bench's leak_ratio_pct faces both.
- **Leakage ratio above the 12% design target.** `array_leak`, no mismatch, 0.35 V against 1.8 V: tt
  13.0%, ss 0.6%, ff 19.7%, sf 21.0%, fs 13.9% (row: 25%). DIBL of the fixed minimum-L cell sets it;
  a higher hold rail makes it worse.
- **array_rw run time.** The first version (step limit 0.5 ns, default sparse solver) took about 270 CPU
  seconds at tt; KLU and a 5 ns step limit give the same counts in about 45 s (delays move by ~0.15 ns).
- **Timing assumption for memctl.** The array needs one cycle with pre_n low between accesses: after a
  write or read one bitline sits at 0 V, and pre_n only falls at the edge that ends the access.
  `array_rw` runs access, precharge, access, ... (array_rw's own timing, not memctl's: memctl closes
  the word line, fires sae and returns the precharge at one falling edge; see the next item)
- **With mismatch, reads came back wrong column by column: the precharge returned before the sense
  amplifiers had decided.** The whole circuit with mismatch (retain, tt, seed 1, run st_mm; schematic,
  tile extracted) read columns 3, 8 and 14 as 1 and column 1 as 0 in most rows, whatever they held
  (233 of 256 bits). memctl closes the word line, fires sae and returns the precharge at the same
  falling CLK edge; the top level delays pre_n by a kit dlygate4sd3_1 (about 0.6 ns) so that the
  precharge returns after the SAs latch. But sae, one buf_2 into the 16 SAs' tails and reset gates
  (about 0.3 pF), takes about 1.5 ns to rise, so pre_n crossed half swing first: the precharge restored
  the low bitline before the StrongARM had decided, and each SA decided on its own offset, the same way
  at every read. The cells kept their data: no read disturb. Runs (schematic):
  - st_mm's transient again in a copy (same netlist and seed) with the logic's single adc threshold and
    new reset code (READY 1.51 us after SLEEP low, 2.11 before): the same words (eba8, 555d); the saved
    cells of rows 0 and 2 held aaaa to the end; in a read of row 0 pre_n fell 56.2 to 56.6 ns after the
    clock's rise while sae stood at 0.5 to 0.9 V, and both bitlines of columns 1, 3 and 8 were at 1.59 V
    when sae reached 1.1 V.
  - `array_reread` (new: memctl's timing through the top level's kit buffers and delay cell, VDDR from
    the power switch and its capacitor, 16 reads with row 0 read seven times, the read row's cells
    checked after each read), tt, 2 samples, the array as it was: rw_errors 25 and 6 (columns 9, 12, 13,
    15; column 11), read_flips 0, sa_slack_ns -1.01 and -0.95 (the low bitline rising through 20 % of
    vdd a nanosecond before the SA's decision).
  - `array_rw` read right because it fires sae with the word line open and returns the precharge half
    a cycle later; its header called that memctl's timing, and now says it is not.

  Fix (cells/precharge.sch, netlist/column.sp, benches/array_reread.sp; made on a branch and merged
  after the runs below, which are block runs and scratch whole-circuit runs): each precharge and equaliser path is two PMOS in series,
  one on pre_n (off at an access's start as before) and one on prg_n, which falls through an RC
  hold-off in the leaf (a minimum NMOS switch into an NMOS W=0.42 L=6 with its gate on vdd, and a W=2
  L=3 gate capacitor); an NMOS resistor is slow where the SA's NMOS tail and inputs are. The leaf gains
  vdd and vss pins. `array_reread`, 2 samples a corner: every error count 0; bl_hold_ns / sa_decide_ns /
  sa_slack_ns (worst sample) tt 4.29 / 0.65 / 3.71, ss 7.03 / 0.92 / 6.21, ff 2.36 / 0.49 / 1.94, sf
  5.60 / 0.81 / 4.91, fs 3.30 / 0.55 / 2.80; read_margin_mv 1480, 1379, 1587, 1318, 1645 (1452 at tt
  before); VDDR's droop when the precharge returns 114, 100, 170, 102, 128 mV (182 at tt before).
  At the crossings ff 1.62 V 70 C and ff 1.98 V 0 C (2 samples): 0 errors, sa_slack_ns 3.04 and 2.06.
  `array_rw`, 2 samples a corner: 0 errors. The hold-off's standby current from vdd, 16 columns: 0.008 nA
  at tt, 0.12 nA at ff 70 C (one leaf, scratch deck). The word line is below 10 % of vdd within 0.1 ns
  of sae's 10 % rise (wl_sae_ns), so the kickback above (kick_mv 730 to 850 here) reaches no cell.
  Dropped on the way: four more kit delay cells on pre_n (both edges) kept the precharge on for 2 ns
  more of each word line (read_margin_mv 1132 against 1452, tt, 2 samples); a W=0.42 L=16 NMOS
  switching prg_n kicked it to -0.7 V with its channel charge (VDDR droop 310 mV); a pfet_01v8_hvt W=0.42
  L=0.5 leaks 70 nA at ss 0 C (that bin; W=0.84: 0.14 pA).
  The whole circuit with the new leaf (st_mm's transient in a copy, tt, seed 1, a new mismatch instance
  since the leaf's devices shift the draws): every read of row 0 after READY and every bit of columns 1,
  3, 8, 14 right, 245 of 256 bits; the one wrong cell that was saved (row 2, column 2) held 0 at the
  0.458 V hold and flipped while VDDR rose to 1.5 V in 7 ns at the wake, before any read. The same
  transient with time points forced every 0.25 ns over the wake read 256 of 256: retain's transient took
  steps of up to 1.9 ns across the 7 ns wake ramp, and its integration flipped cells. Retain's host deck now forces a time point every 1 ns over the
  32 ns after SLEEP low (steps under 0.5 ns there), and a run fails if VDDR has not reached 0.8 VDD by
  then; with it and the new leaf, tt seed 1 read 256 of 256 (scratch run ya; a 0.25 ns spacing cost
  about 1,600 time points, a 1 ns one about 150). A block run of the wake (the array at a 0.456 V hold, the switch turned on through a kit
  inverter, VDDR 0.46 to 1.47 V in 6 ns; tt, 2 samples) changed no cell with either leaf.

## Top level, logic and the retain bench

Figures here are schematic, from `signoff sim` at tt (the run named with each).

- **d_cosim (Icarus) carries at most 32 bits a Verilog port.** The logic first had one 57-bit input and
  one 65-bit output port. In ngspice its outputs never left zero and some inputs read X; a 32-bit port
  worked, a 33-bit one gave no output at all and a 64-bit one wrong values (a test of ~i against i at
  each width). Fix: `gladrv_logic` keeps one input and one output list on the XSPICE side but splits
  them into Verilog ports of 32 bits or fewer, in the same bit order.
- **The co-simulated logic runs once per ngspice process, and not in DC.** A DC analysis before the
  transient left the Icarus model unusable ("This VVP simulation has already run and can not be
  reused"), and in DC its outputs stayed at zero. Fix: `retain` runs its DC sweeps in a second ngspice
  process on the same netlist text and seed (`benches/retain_run.sh`), and every logic output is
  inactive at 0 (the switch enable is `sw_on`, turned into the gate's `sw_n` by a kit inverter, and
  `cwr_n` comes from a kit inverter), so the all-zero outputs of DC are the standby hold.
- **A glitch set the asynchronous wake latch on every calibration start.** The wake latch (second
  review, case S3) was set by `stby & ~sleep`, with `stby` decoded from the state and the mode
  registers; when both changed at the start of a calibration the decode passed through "standby" for a
  delta and set `wake_q`, which then held the switch on and the bleed off for the whole calibration
  (VDDR stayed at 1.8 V). The same hazard exists in gates. Fix: `stby_q` is a flop of its own, set
  from the next state, so the asynchronous set sees one register and SLEEP only.
- **gmin stepping drops the nodesets of the DC sweeps.** In one of the two sweeps all 256 cells started
  on their metastable point (q = qb = 0.80 V at a 1.8 V rail, tt, no mismatch): the operating point
  needed gmin stepping, which discards nodesets; raising itl1 helped once and failed again with
  mismatch. Fix: a bench fixture of switches ties each cell's low node to ground at the first point of
  a sweep only (the cell raises its other node itself, so the released point is close by); the post
  script refuses any cell found off its set state at a released point. Tying both nodes (the high one
  to the rail) put the canaries far from their own solution and lost them at the release.
- **A flip at one cell corrupted others on the shared rail.** Where a cell's state vanishes, Newton did
  not follow the jump in ngspice's default 50 DC iterations and fell back to gmin stepping, which put
  other, still bistable cells off their states: in a sweep from 0.4 to 0.26 V (tt, seed 1) 149 cells
  read as lost against 12 with the jump followed, and each fallback took about 30 s. Fix: itl2 = 400.
  The canaries, which by design lose their states above the array's worst DRV, still set off such
  fallbacks before the array's own first loss, so the array sweeps keep the canaries held and a third
  sweep releases the canaries with the array held. The worst DRV is the first loss of each array
  sweep, and the sweep stops there (chunks of fourteen 6 mV steps, each chunk's first point held).
- **Leakage at 1e-15 S gmin converged ten times slower.** The kit's default gmin (1e-12 S at each
  junction) would add about as much current as the array leaks at 1.8 V, so the leakage runs set
  1e-15 S (as the array's leakage bench does); the DRV sweeps keep the default, since at 1e-15 S each
  of their points took about ten times as many iterations.
- **Memory: 2.5 GB a process.** With mismatch every MOS instance of the kit carries its own model
  card: one ngspice process of the whole circuit holds about 2.5 GB (6 GB with the logic as
  transistors). Three processes of each of four runs (the deck's own and its DC and leakage runs) ran
  the 24 GB machine out of memory and the kernel killed runs. Fix: the deck's own process
  instantiates nothing (the circuit sits in a wrapper that `benches/retain_run.sh` takes it out of)
  and its three runs go one after the other; CI runs five benches at once.
- **One array current needs the array at the bench's top.** `.probe` reaches only top-level instances,
  so the top's body is `netlist/gladrv_core.sp`, which `netlist/gladrv.sp` wraps as the subcircuit and
  `retain` includes at its own top, where `.probe i(xarr,52)` reads the array's VDDR pin.
- **The power bench was too long for CI, and its transistor-level logic miscounted (closed).** With
  the logic as its 488 synthesised cells at transistor level one run held 6 GB and took about an hour.
  The command bench (`benches/power.tcl`) splits it: the whole circuit with the co-simulated logic over
  one standby period, and the synthesised logic alone. The logic alone first miscounted (a flip-flop
  missed a D stable for 1 us; ctrl left ACTIVE a cycle early) for two reasons at the clock edges: the
  kit's logic cells carry no junction areas, so their nodes hold about 1 fC and the default charge
  tolerance let steps of 0.3 to 0.4 ns cross each edge; and the synthesised netlist has no clock tree,
  so ctrl's clock gate lags CLK_AO by about 0.45 ns and data launched on CLK_AO reaches the gated
  flip-flops 0.15 ns after their edge (OpenSTA on the bare netlist: 47 ps of hold slack at tt, 26 ps at
  ff; the routed netlist of the flow has its clock tree and hold buffers). Fix, in the bench: a
  breakpoint source every 0.25 ns over the 1.5 ns after each CLK_AO edge (steps of 0.1 ns there); the
  period in two stretches (16 us around the standby test, 177 cells; 84 us of tracking, 35 cells), each
  from the gate-level state, checked against the gate-level run net by net; the idle cells' leakage
  from one instance a state. tt: 2.358 uW in 8.3 CPU-minutes; ff: 3.62 uA (the stretch row's 1 uA
  missed, mostly VDD current) in 9.7 (scratch power2 runs; schematic, no mismatch). The logic's figure
  is that of the bare synthesised netlist, without the flow's clock tree and hold buffers, and with the
  kit cells' missing junction areas: it reads low.
- **Simulation time.** The first whole-circuit transient (about 128 us) took about 14 CPU minutes.
  ngspice reduces trtol to 1 for XSPICE devices (`xtrtol=7` restores the default) and each XSPICE event
  restarts the time step from a small value, about 15 time points for every CLK_AO edge; each Newton
  iteration of the ~2600 BSIM4 devices costs about 15 ms. Kit buffers on the 36 host input pins added
  iterations for nothing the pins need: those pins now carry an estimated 2 fF gate load, and the
  buffers stay where an analog block drives the logic. A 10 us stretch went from 55 s to 35 s.

- **READY stayed high in standby, and row 0 was disturbed at wake.** memctl's READY and its wake count
  are clocked by CLK, which stops in standby: READY kept its last value, the count was never cleared,
  and at wake the first reads fired the word line of row 0 while the rail was still coming back from
  the hold (word line at VDD, bitlines and cell at the low rail), which overwrote five of its cells
  (retain, tt, seed 2, schematic: row 0 read 0xe2b3, the other 15 rows right). Fix: busy sets memctl's
  synchroniser asynchronously; READY and access are gated by it at once, and the count restarts from
  zero at the first CLK edges after wake.
- **The target left its range at standby entry (design review L3); closed.** In the first session's
  whole-circuit runs VTGT read -0.67 V (ss, seed 1) and +2.32 V (tt, no mismatch, inverse) after the
  entry: the junction-clamp levels of a node the solver had cut off from the string. Those runs started
  from an operating point with .nodeset hints on the string and loosened the step control. Fix: a
  0.27 pF MIM (11 x 11 um) on VTGT and on VSTOP in the tap mux (a code step still settles to 0.7 mV in
  1.9 us at ss, `dac`), no .nodeset and no operating point in the whole circuit (a supply ramp from
  zero state), and every retain run fails where VTGT leaves 0.19 to 0.83 V after reset. The regulator's
  entry bench with BLEED's entry edge 1 ns after and 1 ns before SW_N's: undershoot 5.17 and 5.26 mV,
  entry 3.20 and 3.17 us (tt, no mismatch, `signoff sim ... entry --at skew=1n` and `skew=-1n`). The
  clamp pair's source switch was left where it was: with the MIM its charge moves VTGT by a few mV for
  tens of ns (release_droop_mv in the entry bench).
- **.nodeset made every Newton iteration of the whole circuit ten times slower.** An operating point of
  the whole circuit (tt, no mismatch) took 340 iterations and 170 s of device load (0.5 s an
  iteration) with the 47 .nodeset lines of the string taps and bias; without them 219 iterations and
  8 s (36 ms an iteration); the regulator alone, 3 ms. This was the first session's "crawl" of the DC
  sweeps. Fix: no .nodeset in any whole-circuit deck; the transient starts from a supply ramp (uic).
- **A DC sweep lost every cell to its metastable point where the set-state fixture let go.** With each
  cell's low node tied to ground through a bench switch at the first point of a sweep, the released
  points landed every cell on q = qb (two cells, tt, with and without mismatch, switch on 1 kOhm to
  1 GOhm, release at the same rail or 1 to 20 mV lower); with a conductance B-source the first released
  point held and the next fell over. ngspice's Newton at the next sweep point went to the saddle in 56
  iterations in all, not through a fallback. Cause not found. Fix: the static sweeps are a pseudo-
  transient: backward Euler with steps of up to 0.5 s while the rail falls 8 mV a second, so each point
  starts from the last one as the cell would, and a state that vanishes goes to the other within a step.
  This also lets every cell lose its state in one pass (the others are not disturbed), so each cell's
  DRV in both states comes from two passes, and the canaries' static rails from the same run.
- **The DRV from a crossing reads low.** With 4 mV steps the margin's zero crossing, interpolated, sat
  3.7 mV under the same cell's fine re-sweep (tt, no mismatch: 180.2 against 183.9 mV): the state is
  gone between two points and the crossing lies past the jump. Fix: a cell's DRV is the rail of the
  last point where its state held (it errs high by at most a step).
- **The default gmin across each junction raises the DRV at ss 0 C** (canary notes, item 17). The
  static sweeps, the 1.8 V current and the transient all run at gmin 1e-15 S.
- **A calibration's stop depends on the transient's step control (design review L9, open).** Two runs
  of the same circuit at tt with no mismatch, from code 14: with a 100 ns step limit category 3 never
  failed down to code 9 (0.38 V) within its dwell; with 300 ns it failed at code 12 (0.44 V), as the
  first session's run did. The canary decides on femtocoulombs; the canary work holds the fix.
- **The co-simulation reports "time reversal" after rejected time points (review L8, open).** Icarus
  advanced to a tentative analog time point that ngspice then rejected and went back more than a
  tick: 18 messages in a 122 us run (tt), each 0.6 to 0.9 ns back, all in the first 3 ns after a
  CLK_AO edge while the canary write and strobe lines switch. Icarus waits for the analog time to
  catch up, so its events there are late by less than 1 ns against a 1 us clock period; the logic
  changes state only at clock edges. retain's log check fails a run on these lines all the same.
- **The retain transient is over its budget (3 attempts, open).** The whole circuit (about 3100 MOS)
  costs 24 to 36 ms a Newton iteration, about 4 iterations a time point. After every clock edge ngspice
  restarts its step from a tenth of a nanosecond and doubles it: 19 time points a CLK_AO half period in
  the calibration (42 a microsecond), 14 an edge in the write and read windows at 10 MHz (266 a
  microsecond). Attempts, each a run at tt with no mismatch (`signoff sim`, private configuration of
  the bench): (1) the first cut, a 122 us timeline with a 100 ns step limit: 23,075 iterations, 12.3
  CPU minutes; (2) CLK_AO edges of 100 ns and a 300 ns step limit: 10 time points a half period instead
  of 19, 11 % fewer iterations over the first 40 us; the host clock's edges 5 ns, the calibration's
  slack one code, no idle window (the 1.8 V current comes from the static sweeps): transient 12 to 13
  CPU minutes under CI-like load; (3) looser transient tolerances (reltol 2e-3, trtol 20): 21 % less
  CPU, but the read-back lost 80 bits and the calibration stopped a code lower, so they were not kept;
  (4) KLU in the static sweeps halved their CPU (57 s for the first run). The read and write windows
  (7 us at 10 MHz) cost as much as the 80 us of calibration: 400 to 500 time points a microsecond while
  bit lines, sense amplifiers and word lines switch. CI's figures are in the README.

- **Standby strobed a canary last written at the entry (design review L2).** TRACK strobed on the
  prescaler's hit with no rewrite, so the first strobe read a canary that could have kept collapsing
  for 100 us after a dwell that calibration had passed. Fix (rtl/ctrl.sv): every standby strobe repeats
  calibration's test: the prescaler counts the whole 100 us period from the entry on and its hit starts
  WRITE (the same one-cycle CWR), a 10 us dwell, STROBE and EVAL, so strobes stay 100 us apart and each
  reads a canary written 11 us before it; the entry and a raise end in TRACK with no write of their own
  (the test's write before the first strobe is R6's rewrite at the hold). Checked in Icarus with a
  behavioural canary: strobes 100 us apart with CWR 12 us before each; G = 0 one raise, G = 1 none; a
  SLEEP-low pulse in a dwell wakes at once; CAL_ERR at code 31, then ALARM with the switch on. The FSM
  clock now runs about 14 cycles in 100 in standby instead of 2 or 3.
- **With mismatch the static sweeps cost five times as much, and retain left CI again.** CI's first run
  of the bench with the rows' samples (commit c26814d, the five first runs at once on 8 cores) spent
  13.4 CPU-minutes on the first static run alone at ss (seed 1: 980 time points, against 380 with no
  mismatch; each of the 512 states flips at its own rail, and the step control resolves every flip),
  and the other four had not finished theirs after 13.5 CPU-minutes; with the transient (13 to 15
  CPU-minutes) a run would take over 30, and the twelve runs of the rows about 400 CPU-minutes against
  CI's 200 for everything. The runs were stopped and retain moved to `benches/retain.toml`, outside CI.
  Tried since: the pseudo-transient with the truncation-error control switched off (trtol 1000), so
  that only Newton's convergence shortens a step; its one run (tt, seed 1) was killed by the kernel for
  memory before its end, so it has no figure, and it is not in the bench. The same runs showed the
  pseudo-transient short of its static solution at 0 C, where the cells' currents are femtoamperes
  (ss with no mismatch: worst DRV 107.6 mV, its re-sweep 117.2 mV).
- **The static sweeps now stop at each state's first loss (this session).** Each of the 512 states
  that flipped cost the solver its own run of short steps; only the first loss of each state is a
  figure. The rail of each pass now follows a clock (1 pA into 1 pF) that stops once the least margin
  of state a (a tree of two-input min sources over the 256 cells) falls through zero and category c's
  canary has failed, or, in pass b, once the greatest state-a margin rises through zero; the rail then
  stays where it is and no further cell flips. The worst cell's check sweep (run 2) runs with the stop
  off. The first try charged 1 A into 1 F, and the step at its switch-on (t = 2 s) fell to 1e-13 s:
  the truncation control reads a charge of a coulomb against a chgtol of 1e-14. Run at tt with
  mismatch (scratch run st_mm, seed 1, a header with the kit's mismatch switch on; schematic, tile
  extracted): static sweeps 3.5 CPU-minutes (over 13 before), worst DRV 312.0 mV (row 0, column 9,
  value 1), its check 310.8 mV (review L7's 6 mV held), category 3's static rail 452 mV.
- **A CLK_AO with no corners (this session).** A pulse source's four corners a period are breakpoints,
  and ngspice restarts its step at each. A source of tanh(3.5 sin(2 pi f t)) (about 100 ns edges, 10 to
  90 %) gave 521 time points in the first 24 us at tt with no mismatch against 878 (3,298 Newton
  iterations against 4,292; 102 against 135 CPU-s; experiment folders scratch/exp_base2, exp_clk).
  The whole transient with mismatch (st_mm) still took 12.9 CPU-minutes: 24 ms a Newton iteration for
  18,135 equations, about 6 iterations a time point, and 400 to 500 points a microsecond in the 7 us
  of read and write at 10 MHz. With the static sweeps a run costs about 16.5 CPU-minutes; the twelve
  runs of the rows about 200 CPU-minutes, CI's whole budget: retain stays outside CI.
- **A pass's stop that never let go: a 1 TOhm typed as 1e12 (this session).** The first runs of the
  first-loss stop froze pass b 8 mV under its start at tt with no mismatch (run s3_tt0, first try), so
  state b was never swept and the worst cell's check failed. The integrator of pass b carried 1e12 Ohm
  to ground instead of 1e20 (an edit that missed the line's closing brace): with 1 pF it charged to
  1 V with a 1 s time constant instead of ramping. A copy of the deck that wrote both clocks and stop
  flags showed it (scratch/dbg). Fixed; the mismatch run st_mm above had the same fault, so its state-b
  DRVs were not swept and its figures are pass a's alone.
- **READY came 2.1 us after SLEEP low in the whole circuit against 1.5 us in the logic alone: a double
  clock through the bridge's UNKNOWN band.** The adc_bridge read 0.45 to 0.55 VDD as UNKNOWN. At the
  wake the host clock's breakpoints put time points inside CLK_AO's band (115.5000 to 115.5035 us in
  run r7base), so CLK_AO went 0 -> X -> 1: two rising edges to the Verilog, and the kit clock gate
  passed the X. The second clock cleared the wake latch while the synchronised SLEEP still read high,
  ctrl re-entered standby for zero time and memctl's READY count restarted (21 edges instead of 15).
  Reproduced in Icarus with a 5 ns X on CLK_AO's edges (READY at 117.000 against 116.4 us; the logic
  bench's scratch probe). Fix: one threshold at VDD/2 (netlist/logic_cosim.sp); the kit buffers cross
  it in well under a nanosecond. The standby bench's lost and shifted CWR and STROBE pulses may have
  the same cause; not shown.
- **The standby bench gives valid figures at tt since the bridge fix (this session).** With one
  threshold at VDD/2 in the bridges (no UNKNOWN band, above) the CWR and STROBE pulses came out 1 us
  wide and the strobes 100 us apart (206.5 to 606.5 us) at the canary tolerances. Run s3_standby
  (`signoff sim benches/standby.toml standby --corner tt`, no mismatch, schematic): calibration from 14
  stopped at 11 and held 12 (438.5 mV); at G = 1 no raise over five strobes (category 3's q - qb before
  each strobe 66.5 to 66.6 mV, read pass); at G = 0 the hold on the failing code 11: the first strobe
  read fail (25.4 mV), the code rose to 12 and the next four read pass (64.8 to 66.6 mV): exactly one
  raise. 34 and 32 CPU-minutes for the two transients. The other corners are not run.
- **A reset held low from time zero reached no register in Icarus.** `always_ff @(negedge rst_n)` sees
  no edge from a level that is low from the start: memctl stayed unknown for good where CLK ran only
  after the reset, ctrl until its first CLK_AO edge (the reset test: 49 unknown output bits). Fix: the
  registers take their reset from rst_ni, written `always_comb rst_ni = rst_n` (one evaluation at time
  zero gives the edge); the same hardware (the synthesised netlist is unchanged by it). The logic bench
  also found CAL in standby waiting up to 100 us for the next prescaler hit to return to active (the
  clock gate opened for one cycle only): the pending CAL now keeps the FSM clock on.
- **Clock-tree buffer names with brackets lost their parasitics (flow).** The clock-tree builder names
  its buffers after the clock's port bit (clkbuf_0_in_host[18]); those names did not survive the trip
  to the parasitics file and back, and the flow's final timing ran with some clock wires missing (66
  "not found" warnings). flow/run.tcl renames them before extraction and fails a run that leaves any
  clock driver partly annotated; slack moved by under 0.05 ns.
- **With mismatch the whole circuit at tt read 233 of 256 bits (open).** The same run (st_mm):
  calibration from 14 stopped at 12 and held 13 (456.4 mV, 144 mV over the worst DRV), leakage ratio
  23.6 %, but the read-back was column-wise wrong: columns 8 and 14 read 1 in every row, column 1 read
  0 in most, column 3 read 1 in every odd row (words eba8 and 555d for aaaa and 5555), so no right
  word of row 0 came in the 24 reads after SLEEP low. The errors follow columns, not cells: the
  column periphery (sense amplifier, write driver, precharge) under mismatch, not retention (the rail
  held 144 mV over the worst DRV). The entry undershoot was 90.3 mV, against 5.6 mV with no mismatch.
- **The standby bench gives no valid figure yet (open).** Its runs at tt (benches/standby.toml, no
  mismatch, c = 3, CODE0 14; the regulator, the canary bank, 16 bitcells with the array's measured
  leakage as the rest of the load, the logic co-simulated): at the canary tolerances (reltol 1e-4,
  abstol 1e-15, chgtol 1e-17) STROBE stayed high from 39.5 to 58.5 us and standby's CWR pulses lasted
  0.5 us from a falling CLK_AO edge: the co-simulation lost or shifted logic events with no error in
  the log (the logic compiled at 1 fs precision gave the same waveforms); at ngspice's defaults the
  calibration read q - qb = 13.8 mV as a pass (stop two codes low) and the log held "time reversal"
  lines. The bench now fails any CWR or STROBE pulse outside 0.9 to 1.1 us. About 68 CPU-minutes a run
  at tt (12 ms a Newton iteration for about 900 MOS, 25 to 40 time points a CLK_AO edge at the canary
  tolerances). The array's standby current for its load took over 3 CPU-minutes as an operating point
  with the cells set by .ic; a transient from the .ic states with uic, averaged over 5.5 to 6 us, is
  used instead.
- **A supply ramp in 300 ns steps threw the DAC string off its taps (seed 1 with the precharge
  hold-off).** With the new precharge leaf the mismatch draws of everything after it changed, and the
  retain run at tt, seed 1 (scratch run rp_mm; schematic, tile extracted) failed: VDDR fell to
  -0.55 V and VTGT to -0.57 V 0.15 us into the 0.5 us supply ramp, and by 2 us the string's low taps
  read -0.6 V, VCTRL1 +1.1 MV and VCTRL3 -1.1 MV (a copy with every tap printed). The calibration
  then strobed a rail of -0.34 V and never failed a canary; the same deck with ngspice's XSPICE step
  tolerance (no xtrtol) fell into another wrong state (VTGT following VDDR to 1.6 V). The kit's
  res_xhigh_po body resistor grows with the voltage across it, so once a long step has thrown a tap
  far, the string only limits the current and its nodes float. Three 3 us copies from zero each
  started cleanly: time points forced every 10 ns over the ramp, a 2 us ramp, and a 20 ns step limit.
  Fix: retain's host deck forces a time point every 10 ns from 0 to 0.6 us (a marker source that
  drives only its own node; about 280 more points, some 40 CPU-seconds). The same seed then
  calibrated from 15 to a stop at 12, held 13 and read back 256 of 256 bits (scratch run ya).
  The model bench has the same points since (the model, below); the power bench has none.
- **The calibration ran past the write window (tt, seed 2).** Category 3's static failure code was
  12, the run started at 14, and the 10 us dwell passed 12 and 11 as well; with four codes of 20 us
  allowed CAL_DONE had not come when the host began to write, and the run failed on it (scratch run
  rp_mm). The host deck now allows six codes: at the hold the run takes about 4 time points a
  microsecond, so the 40 us cost little.
- **Retain's cost: device bypass and smooth host edges (attempts 7 and 8, open).** A histogram of
  time points (s3_tt0's transient in a copy, bp0: tt, no mismatch) put 71 % of them in the 7 us of
  host clock: an idle CLK cycle 22 points, a write 52 to 59, a read 68 to 72, the 10 us dwell 4 a
  microsecond. (7) `.options bypass=1`: 579 against 668 CPU-seconds (13 %) with the same points; not
  kept (the bypass tolerances were not checked against the array's femtoampere currents). (8) CLK, A
  and D as smooth tanh waveforms with no corners (scratch bs): the logic then never took CAL (the code
  stayed at 31 and the rail at VDD), cause not found, so its count of time points says nothing;
  not pursued. XSPICE's own step tolerance (no xtrtol) costs more: seed 1's transient
  took over 1,300 CPU-seconds against 1,040 (runs yb and ya, the same load), so xtrtol = 7 stays.
- **With the rows' samples retain still fails in three ways (open; runs rr_tt, rs_sf, rs_fs of this
  session, schematic, tile extracted).** (1) tt seed 2: category 3's static failure rail was 444 mV
  (start code 14), but in the whole circuit its canary passed every 10 us dwell down to code 8
  (358 mV), 22 mV over the worst DRV, and CAL_DONE had not come by the write window; the likely cause (not shown in this run) is the first-cut
  canary decided at ngspice's defaults (review L1 with L9; the model bench's staircase at the canary tolerances put
  that seed's category 3 dwell rail at 422.5 mV). (2) sf seed 1 and fs seed 2: the worst cell kept its
  state over its check sweep (review L7's second figure), so the static part failed; cause not looked
  into. (3) ff both seeds and fs seed 1: calibration stopped 39 to 99 mV under the worst DRV and 22 to
  27 bits were lost (review L1). The forced time points differ between the two whole-circuit decks
  (retain: supply ramp and wake; model: first code step), each where a false state was met; neither
  deck has been run with the other's.

## The model

- **The model bench agrees where its canary staircase ends, and fails where it does not (open).** The
  bench (`benches/model.tcl`) fits k, mu0, sigma0 from the hold SNM of 200 single cells, fits each
  category's failure rail (a VCTRL + b) from a dwell staircase of this run's own canaries (the same
  devices and mismatch draws as its calibration, checked device by device), runs the model's search on
  the measured taps and the regulator's offset, and runs the transistors' calibration of the same
  instance. CI (commit ce13d3f; model against schematic): agree_mv 0.85 and 0.60 mV at tt, 19.55 mV at
  ss seed 2 (the transistors stopped a code under the model: 17 against 18), 0.07 and 0.49 mV at sf.
  Five runs ended in errors of the staircase: at ss seed 1 and at ff category 0 did not hold its
  written 1 at the first step (0.445 V at ss), and at fs category 0 never failed in its coarse steps;
  these are the first-cut canary's own failures (review L1: at ff the cell's DRV, not the header,
  decides; at fs the header collapses under the DRV), and the staircase's start and range do not cover
  them yet. About 10 CPU-minutes a run against the architecture's 5 (the calibration transient 5.9,
  the staircase 3.2). `make cg` on the five runs that ended: no c and G fits (docs/cg.md).


- **The staircase's start lost the canary's 1 at ff and ss seed 1 (fixed).** The model bench's canary
  process started each run from uic with q 150 mV over qb; the rail's step at t = 0 flipped category 0
  to a 0 within 10 ns at ff (both seeds) and left it unresolved past the 10 us "held" test at ss seed 1:
  "category 0 does not hold its written 1" (CI of commit ce13d3f). Fix: every run starts with the rails
  at the code range's top (VTGT of code 31) and each canary holding a full 1 (`.ic q = v_start, qb =
  0`). Schematic, tile extracted; a private configuration of the bench, bench model: ss and ff, seeds 1 and 2, every
  static rail found.
- **The dwell rail lies 50 to 70 mV under the static rail at ff 70 C, and over 70 mV under it at fs 0 C:
  out of a fixed staircase (fixed).** The staircase from 30 mV over the static rail to 70 mV under it
  never reached the failure at fs ("never fails in its coarse steps", CI). Fix: the staircase runs on,
  run after run, until each category is bracketed or leaves the code range, and says which
  (`fit::stair_next`). ff seed 1: categories 0 to 2 bracketed in a second coarse run, down to 0.2 V;
  fs seeds 1 and 2: three runs each, agree_mv 1.36 mV at seed 1 (a private configuration of the bench).
- **A start from uic at ngspice's default charge tolerance lands in false states (not taken).** Tried to
  save a third of the calibration's CPU (the start took 987 of its 2,111 time points at 1e-16 C, 182 at
  the default): at ff seed 1 the supply ramp took VDDR over VDD at 0.3 us and left it at 1.82 V (VDD
  1.98 V) with VTGT at 0.24 V at code 31; at fs seed 1 a canary started with qb at 1.66 V over its
  0.82 V rail; at tt seed 1 the staircase then read category 0 fail at 365 mV and pass at 345 mV. From
  time zero at 1e-16 C the same decks read CI's rails exactly. Both processes keep 1e-16 C from time
  zero.
- **The calibration at ff seed 1 was thrown into a false state at its first code step (review L3).**
  At 5.5 us (CODE to 5, switch off, bleed on) the rail went to 3.03 V and VTGT to -0.56 V and stayed
  there; the search walked to code 0 and ended in CAL_ERR (a private configuration of the bench, bench model, ff seed
  1; twice: with the default start and from time zero at 1e-16 C). The same deck run to 8 us only went
  through that step (rail 0.296 V at 7.9 us): the solver's step sequence decides it, as in L3's entry
  cases, although L3's repairs (the VTGT filter capacitor, the entry clamp) are built. The bench now
  names VTGT first ("VTGT at ... V at ... us (the rail at ... V), off 0.19 to 0.83 V (review L3)").
  CI of b5dd26d met it again (VTGT 0.152 V at 5.89 us, the rail at 2.598 V); CI of 1e08aea, with the
  points below, gave agree_mv 0.72 mV there. Copies of the run's
  calibration deck (ff seed 1) with forced time points all calibrated to 0.304 V (CAL_DONE at 53.6 us):
  every 10 ns over the supply ramp and the first code step (scratch run m2, 334 CPU-seconds), every 10 ns
  over the ramp alone (mb, 327), every 20 ns over 5.3 to 6.5 us alone (ma, 303; CI's ff seed 2 without
  them: 276). The state hangs on the step sequence, so each set of points only moves it; the bench keeps
  the cheapest, the 20 ns points over the first code step, where the state arose.
- **At ff the canary line misplaces category 3 by 16 mV (open).** ff seed 2: the dwell rails 237.5,
  213.8, 232.5, 277.5 mV for VCTRL 0, 40, 80, 120 mV are out of order (the cell's own DRV, not the
  header, decides; docs/canary.md); the line a VCTRL + b gives 261.1 mV for category 3 against its
  measured 277.5 mV, the model stops a code under the transistors (2 against 3), and agree_mv is 20.15
  mV (row: 20). The reference's equation 3 does not hold for the first-cut tile at ff; a model that took
  category c's own rail would have agreed (the transistors stopped where 277.5 mV says).
- **At ss 0 C the calibration and the staircase decide category 3 4 to 9 mV apart, either way (open).**
  Seed 1: the staircase passed at 595 mV and failed at 590 mV, the calibration failed at code 20
  (about 596 mV on the rail); seed 2: the staircase failed at 560 mV, the calibration passed at code 18
  (about 554 mV). Each is a code off the model: agree_mv 21.20 (missed) and 19.08 mV (runs with the
  default start above; CI's seed 2, from time zero, read the same 19.55 mV). Candidates: the
  regulated rail's dip at the write (reg_offset_write_mv -5.0 and -6.6 against reg_offset_mv -3.8 and
  -5.5 mV), the first code's history (a bleed from 1.62 V against the staircase's 0.82 V start).
- **A 1 us step limit hides the always-on clock (not taken).** CLK_AO is a smooth source with no
  breakpoints; at a 1 us limit the solver sampled it once a period and the logic saw no edge after the
  first write: no strobe, no CAL_DONE to 160 us. The limit stays 300 ns.
- **Where the model bench stands with the rebuilt staircase (schematic, tile extracted; private
  configurations of bench model, outside CI).** agree_mv tt seed 1 0.87, fs 1.36 and 1.00, sf 0.14 and
  1.99, ff seed 2 20.15 (missed by 0.15 mV: the canary line at ff); ff seed 1 no figure (the false state
  above); ss 21.20 and 19.08 with the earlier default-tolerance start (not rerun); tt seed 2's
  calibration was killed by the kernel for memory (five other 2.6 GB processes beside it). CPU at tt
  seed 1: single cells 29.5 s, canary process 150 s, calibration 306.5 s, 8.2 CPU-minutes against the
  architecture's 5, missed: what is left is the charge tolerance (1e-16 C) that the first-cut canary's
  femtocoulomb decision needs (review L9). Tried and dropped for cost: a default-tolerance start (false
  states, above), the default from each strobe to the next write (reads moved), a 1 us step limit
  (above), gear maxord 2 (439 against 354 CPU-s for the calibration), bypass (266 against 223 s).

## Regulator

Failures met while designing the retention regulator (`dac_string`, `dac_mux`, `bias`, `ota`,
`pass_stage`, `power_switch`, `netlist/regulator.sp`), each with its cause and fix. All figures are
schematic, from `signoff sim` of the benches named, no mismatch (`--samples 0`).

1. **Rail never regulated (first start-up run).** The OTA's input pair had its sources on an inner net
   `cs` while the tail arrived on the port `itail`: no tail current. Fix: the pair's common source is
   the `itail` port itself.
2. **Bias too slow to settle (start-up, tt).** With a W=1 L=4 unit, a 45-unit W=45 L=4 BOOST tail and a
   W=20 L=4 IMIN sink hung on the two bias gates, about 2 pF sat on nodes driven by 20 nA: the beta
   multiplier was still creeping 10 us after the kick. Fix: units W=0.5 L=2; the BOOST tail copies a
   local diode fed by a 4-unit mirror, so vbp and vbnm carry about 70 fF and 0.25 pF.
3. **Mirror ratios wrong by 4x (tail 24 nA for 100 nA, BOOST 1.8x for 9x).** Mirrors mixed finger
   widths (0.5 um against 2 and 4.5 um); the kit's models are binned by width, so equal W/L ratios do
   not give equal current densities. Fix: one finger width per mirror, ratios by `mult` only.
4. **No headroom for the top codes.** pfet_01v8 needs |Vgs| of about 0.93 V at 50 nA (W=4 L=2, tt;
   1.0 V at ss), so a standard PMOS pair could not take VTGT above about 0.45 V at 1.62 V. Fix: lvt
   input pair (0.37 V tt, 0.51 V ss); lvt NMOS mirror so M1 keeps its drain-source voltage at VTGT =
   0.2 V, ff.
5. **BOOST state nearly unstable: 37 deg (pm, tt, 10 nA).** At 1 uA tail the OTA's unity gain (about
   0.4 MHz) passed the rail pole (about 0.3 MHz at IMIN) with Cc alone. Fix: RZ, about 350 kOhm
   res_xhigh_po in series with Cc; its zero sits near the rail pole at the lightest load: 89 deg
   (BOOST) and 91 deg (nominal) at tt, 10 nA. Raising the follower's current under BOOST (the second
   review's case 4) was tried as well: the boosted VG level is about 37 mV higher, and at BOOST
   release the rail jumped 14 mV and needed 6 us to come back (entry, tt); it was taken out again.
6. **Entry: rail held 23 mV high while BLEED was on (entry, tt).** The first clamp (one extra input on
   the output side, fed by a replica run 3 n Ut below the pass density) relied on weak inversion to
   fade near regulation; under BOOST the pair is in moderate inversion and the clamp kept half the
   side current. Fix: a matched clamp pair M1B (VTGT) / M2B (replica rail VR) on a switched second
   source, with the replica at the pass density at IMIN: the two sides stay equal near regulation and
   the clamp adds no offset; while the rail is high it holds VR about 20 to 40 mV under VTGT.
7. **Rail droop of 2 to 4 mV when BOOST and BLEED drop, recovering over about 5 us.** (a) The
   switched mirrors (bleed reference, replica sink, BOOST reference) hung on vbnm, the gate of IMIN:
   their drains falling to ground kicked vbnm by 26 mV and IMIN fell 45% for 2 us. Fix: a second unit
   diode, vbns, for every mirror a mode switches; IMIN stays on vbnm. (b) An abrupt BOOST release
   moves the OTA's mirror node by about 100 mV and that charge leaves VG: 4.6 mV droop (tt) without a
   ramp. Fix: the BOOST tail gate reaches MPTB through 5 MOhm and 0.3 pF (release over about 1.5 us),
   shorted by MBFS while BOOST is high so that turn-on stays quick, and a 1 nA park current (from vbn)
   keeps the BOOST diode just below turn-on. What remains is the clamp switch-off coupling into VTGT
   through M1B's gate (about 5 mV for 50 ns); `entry` prints it as release_droop_mv (figures in the
   datasheet, at most 1.6 mV).
8. **ngspice stopped at the first time point at ss.** An nfet_01v8 W=0.42 L=20 (the BOOST park) fails
   there at ss 0 C (the kit's longest bin, at its edge); the same device at L=16 runs at every corner.
9. **BOOST slow to turn on at ss after power-up.** CBF (the ramp capacitor) went to VDD, so the
   supply ramp left the BOOST gate near VDD, which only the park current could pull down (3 us at ss).
   Fix: CBF to VSS.
10. **Clamp 80 mV low at ss.** The clamp pair's source switches were standard PMOS with the gate at
   ground; the tail node sits at 0.5 to 1.3 V and a standard PMOS needs about 1 V at ss 0 C, so the
   clamp pair was starved. Fix: lvt PMOS / NMOS transmission gates.
11. **Top codes 16 mV low at ss (dac, ss).** The tap-mux PMOS halves were standard devices that never
   turn on below 0.9 V at ss 0 C; the NMOS alone passes 0.82 V too slowly at 1.62 V. Fix: lvt PMOS
   halves (L=0.35): 0.35 mV worst error at ss.
12. **Code step 2.2 us at ss (target 2 us).** The rail's final approach runs at C/gm of the follower
   at IMIN, and BOOST turned on slowly. Fix: IMIN 0.4 -> 0.5 uA (the top of its range), CR 3.9 ->
   3.07 pF, the BOOST turn-on short (item 7), and an 8-unit BOOST reference into a 2-finger diode
   (twice the turn-on slew): 1.96 us at ss.
13. **Rail overshoot at power-up (start-up, ss 4.8 to 5.2 us).** The bias kick drives the OTA and VG
   while the bias is starting; the rail overshoots and IMIN alone brings it back. Fix: xstart, the
   start-up node, also holds VG at ground while the bias starts (MSU); with the lvt tap mux (item 11)
   start_us is 3.5 us at ss.
14. **Bleed stopped 200 mV early at fs (entry, fs: 5.8 us).** The comparator's first stage tops out at
   its tail node (VSTOP plus an lvt Vsg, 0.5 to 0.9 V) and drove a CMOS inverter whose threshold at
   1.98 V sits about there, so the strong sink stopped at 0.62 V instead of VSTOP = 0.42 V. Fix: a
   common-source lvt NMOS second stage against a 200 nA load, which trips near 0.3 V: the sink now
   stopped 32 to 46 mV under VSTOP (comparator delay; abv_trip_mv), entry 3.1 us at fs.
15. **VCTRL taps wired one tap low.** The string's tap ports were mapped so that VCTRL1..3 came out at
   taps 1, 3, 5 (20, 60, 100 mV). Found while writing the operating-point hints of `pm`; fixed in
   `netlist/regulator.sp`, and `entry` now checks and prints vctrl1_mv..vctrl3_mv (40, 80, 120 mV).
16. **False operating point in `pm` at ff.** The res_xhigh_po string settled with VTGT at 2.24 V. Fix:
   .nodeset on every tap, the bias nodes and the loop, and the deck checks VTGT and the rail before
   the AC runs (it stops with an error otherwise).
17. **With mismatch the clamp's level and the loop's disagreed by up to 6.6 mV (entry, tt, 2 samples).**
   While BLEED is high the replica path sets the rail; a single native finger (W=0.5 L=0.9) as replica
   was too small to match the four-finger pass device, so the rail moved 6.6 mV when BLEED dropped
   (sample 1). Fix: the replica is a copy of the four pass fingers, sunk by IMIN (only while BLEED is
   high or the switch is on): 1.3 and 3.2 mV in the two samples.
18. **Bleed comparator too slow for its 60 mV window with mismatch (entry, tt, sample 2: rail 60 mV
   under VSTOP at ABV fall, undershoot 12 mV).** With a 0.8 uA tail the comparator needed about 35 ns
   while the rail falls about 1 mV/ns, and offset took the rest. Fix: 1.6 uA tail (only while BLEED),
   W=4 L=0.5 input pair and W=2 L=1 load: nominal trip 24 mV under VSTOP at tt (was 38), samples 10 and
   40 mV, undershoot 5.5 and 9.9 mV.

## Canary tile and detector

Schematic figures from `signoff sim` with a private configuration listing the leaves canary_tile and
detector (benches canary_static, canary_dwell, canary_kick, canary_idle, detector_threshold); corner and
samples are named with each. "Sample" is a fixed-seed mismatch instance.

1. **A long-L header carries nothing at these rails.** The plan asked for a long-L header; pfet_01v8's
   |Vth| climbs with L (0.60 V at L 0.15, 0.97 V at L 2, tt), so a 0.42/2 header at Vsg 0.3 V passes
   fA: the first DC sweep had vvc at 19 mV with the rail at 0.8 V. At Vsg 0.3 V, per um of W: L 0.15
   2.1 nA, L 0.25 11 pA, L 0.5 0.2 pA (tt). Fix: L 0.15 (the cell's own pull-up device), W 4 (two
   fingers) against two 5 nA sinks. The header's DIBL stays (category spacing 33 to 37 mV per 40 mV
   of vctrl at tt, static).
2. **Bitline restore ahead of the word line wrote the canaries back to '0'.** The first write path pulled
   a centre-cell bitline blb low during cwr and restored it to vvc through an NMOS gated by cwr_n. The
   kit inverter's cwr_n rises before the kit buffer's cwr falls, so blb returned to vvc while the access
   device was still on: every canary ended each write as '0' (q - qb = -vddr at every code, tt).
   Fix (first): a PMOS restore gated by cwr itself; then superseded by 3.
3. **A floating bitline let a dead canary read pass.** With vvc collapsed, nothing held blb: the write's
   release (cwr falling 1.8 V in 0.3 ns) kicked it to -0.35 V, the closed access device then conducted
   from qb into blb, and q - qb settled at +90 mV on a cell with no supply (read pass, tt, rails 0.16
   to 0.28 V). Fix: no driven bitline. The qb-side access device keeps its gate at vss and its bitline
   at vvc (standby, as an array cell sees it), qb is written by a write NMOS sized as the q-side access
   device, and a dummy of the write PMOS M7 (source and drain on qb) matches M7's kick from cwr_n.
   Collapsed canaries now settle at q - qb = -10 to -45 mV (tt).
4. **The failed state is a collapse, not a flip.** With a fixed 10 nA sink the header is the limit: one or
   two codes below a category's knee vvc falls to tens of mV and both storage nodes follow, q = qb ~ 0.
   A symmetric comparator reads its own offset there. Fix: a built-in detector threshold, pass only
   when q - qb exceeds about 55 mV (item 7). The cell itself decides only at ff 70 C, where the header
   is strong and categories 0 to 2 fail at the cell's own DRV (static 254, 259, 269 mV, below).
5. **Detector with minimum inputs on the storage nodes: offset sigma 38 mV.** A PMOS StrongARM with
   0.64/0.15 and 0.42/0.15 inputs had a clean nominal threshold (+45 mV) only with a slow tail (L 4; with
   L 1 or less the X nodes reached vdd before the latch moved and decisions were noisy), and 20 samples
   spread from -40 to +110 mV (detector_threshold, tt); in canary_dwell sample 2 a canary with q - qb =
   -6 mV read pass. Larger gates on 2 fF storage nodes would kick them. Fix: sampling switches (closed
   between strobes, opened by the strobe's edge one two-inverter delay before the StrongARM fires,
   closed one delay after it resets), input pair 2/1, latch 0.84/0.5: sigma 8.7 mV (cm 0 V) and 12 mV
   (cm 0.3 V), 20 samples at tt.
6. **Detector memory.** With the sampled design the tail node t floated between strobes at a voltage that
   depended on the last decision: a band of about 15 mV where reads alternated. Fix: t reset to vss with
   xp, xn, op, on.
7. **Input-width ratio does not set a threshold in the larger pair.** W(inp)/W(inn) = 1.5 gave +45 mV
   with minimum devices, but with 2/1-class devices the drain junction grows with W as fast as the
   current: 3/2 gave -20 mV, 4/2 about 0, 2/3 +25, 2/4 +10 (tt). Fix: equal inputs and a junction-only
   load on xn (drain of an off nfet 1.26/0.15): +60, 50, 60, 50, 75 mV at tt, ss, ff, sf, fs with the
   inputs at 0 V, and 45, 40, 55, 45, 45 mV at 0.3 V.
8. **ngspice's default tolerances are far above the canary's charges.** chgtol 1e-14 C against ~1 fC
   storage nodes and abstol 1 pA against a 5 nA sink: q - qb at a code moved by 40 mV between maximum
   steps of 10 ns and 0.2 us, and with large steps a regenerated StrongARM flipped after one 3.5 ns step
   (spurious fail reads at 0.54 V, tt). Fix: `.options reltol=1e-4 abstol=1e-15 chgtol=1e-17` in the
   canary benches: the same figures to 0.1 mV at both step limits.
9. **A DC point that fails to converge reads as a failure.** In canary_static (tt, sample 2) the point at
   0.416 V fell to gmin stepping and landed on the metastable q = qb of three cells that held again
   2 mV lower: static rails 60 mV high. Fix: the static rail is the highest rail from which a canary stays
   failed all the way down.
10. **Strobing faster than 10 kHz is not the same test.** At 200 kHz the sampling switch's charge, each
   strobe, held the '0' node of a canary at +18 mV against its pull-down (tt, G = 1); at 10 kHz it
   recovers between strobes. canary_kick strobes at 10 kHz.
11. **Known, not met: vvc settling under 1 us at the knee.** One code above a category's failure vvc
   moves about 130 mV for a 20 mV rail step and has little conductance (header and sink both near
   saturation); it is within 5 mV in 2 us and within 2 mV in 3.5 to 4.6 us (tt, 2 samples). After a
   write, the release kicks q and qb down 50 to 100 mV and q returns through the cell's own pull-up:
   vvc within 2 mV in 2.4 to 3 us. Both fit the calibration's 2 us settle and 10 us dwell; doubling the
   sink and header did not shorten the tail. Also: a written '1' does not follow vvc down (q stays
   100 mV above vvc 20 us after a step); the calibration's write at each code resets it.
12. **Known: the rails follow the header's PMOS corner, not the cell.** Against a fixed 5 nA bias the
   category 0 static rail is 506 mV at ss 0 C, 346 to 353 at tt (2 samples), 282 at sf 70 C, 254 at
   ff 70 C (category 3: 615, 426 to 437, 389, 285). How far the array's DRV moves with them is the
   rail_margin row's question (R10).
13. **A sink on the NMOS's leakage moves the knee against the DRV (review L1's fix, not built).** In
   this kit the cell loses its '0' node first (pull-down on at the rail against the pull-up's and the
   access device's leakage) at every corner but sf: the single-cell DRV means of the review rise from
   sf 70 C (108 mV) through ss 0 C (203), tt (218) and ff 70 C (280) to fs 0 C (404), in the order of
   the ratio of a pull-up's current at Vsg 0.3 V to a pull-down's off current (cell sizes, nominal,
   gmin 1e-15): 316, 5.5e4, 5.5e4, 1.7e4 (hot), 5.8e6. A header on vctrl against a sink that copies
   the NMOS leakage collapses where the header's current meets the sink's: its knee rises with the
   PMOS threshold and falls with the NMOS leakage, the other way round. The currents rule it out as
   well: a cell-size nfet carries 0.9 fA at Vgs 0 and 20 fA on the 120 mV tap at ss 0 C (1.3 pA and
   18 pA at ff 70 C), so vvc (about 5 fF) would settle in milliseconds at ss; against four such
   devices on a 0.2 V tap even a 0.42/1 header showed no knee above the cell's own rail (static rails
   185, 120, 245, 85, 370 mV at tt, ss, ff, sf, fs, those of a bare cell). Exploratory decks of the
   canary work (nominal, schematic).
14. **A Vt-neutral level shift tracks the DRV statically, and the 10 us dwell cannot see it.** Header
   2/0.15 on vctrl into its twin, a diode-connected pfet_01v8 2/0.15 from vvc to vss: vvc = vddr -
   vctrl - a few mV, whatever the corner. Static rails of a cell behind such a shift (category 3,
   nominal, gmin 1e-15) sat 15, -27, 33, 24 and 41 mV from the review's worst-of-256 DRVs at tt, ss,
   ff, sf, fs (68 mV end to end; a 2:1 sink 83 mV, lvt devices 93 mV, a 0.42/0.15 header against
   a 3-finger sink 106 mV, its cell's leakage showing at sf). In the tile (canary_static and
   canary_dwell, tt, nominal) the static rails were 209, 231, 260, 291 mV, but in the dwell no
   category failed down to 0.16 V (category 3's q - qb 99 mV there): a cell written full-swing and
   left below its DRV drifts on leakage for far longer than 10 us (as in the array's notes). The tile
   went back to the first cut.
15. **An equalised write (both nodes to vvc, then released) regenerates to whichever side the release
   kicks and the mismatch favour.** With both storage nodes written to vvc by PMOS the cell did fail
   in the dwell, at the rail where it stops regenerating within 10 us (tt, nominal: 220 mV for
   category 0 and 3 alike, pass-side q - qb only 50 to 60 mV); with both access devices on cwr the
   word line's release kicked q below qb and every code read '0' (q - qb = -0.67 V at 0.76 V).
   Regeneration time tracks the cell's speed, not its DRV, and a cell whose mismatch favours '0'
   would fail at every code: not pursued.
16. **A replica of the failing node tracks the DRV at four corners, statically; the kill is open.** The
   '0' node copied beside the cell: a cell pull-up leaking at a fixed Vsg = dV (its gate on a level
   shift, header L 0.2 against an L 0.15 twin: dV about 0.13 V + vctrl) against a cell pull-down on
   at the rail. Its output trips (nominal, static, gmin 1e-15; vctrl 120 mV) at 385, 340, 430 and
   545 mV at tt, ss, ff and fs: 85, 73, 78 and 66 mV over the review's worst-of-256 DRVs, 19 mV end to
   end. At sf it never trips; there the '1' node fails first, and its copy (a pull-up on at the rail
   against a pull-down leaking on the 120 mV tap) trips at 125, 200 and 275 mV with 1, 4 and 16
   pull-downs, and not at all at the other corners. What is open: a kill that collapses the canary
   when either copy trips at every corner (a 4 um nfet on vvc against a 0.42/0.15 header loses at fs,
   where every category then read 375 to 380 mV), and the speed at ss 0 C, where the copy's currents
   are a few pA at dV 0.13 to 0.25 V. Prototype in the canary work's scratch configuration, not built.
17. **ngspice's default gmin raises the DRV at ss 0 C.** gmin (1e-12 S across each junction, 0.3 pA at
   0.3 V) is some 300 times the off current of a cell device at ss 0 C (0.9 fA): a cell behind the
   level shift of item 14 held down to 240 mV at gmin 1e-15 and to 300 mV at the default (tt 315 and
   310; ff, sf and fs unchanged). drv_cell and retain's DC sweeps run at the default, so their ss 0 C
   DRVs read tens of mV high; the spread table (canary.md) uses the same default, as the rail_margin
   row does.
18. **One process for the DRV sweeps and the canary bank: 65 s a sweep.** With the four tiles and
   detectors in the same netlist every DC point of the 64 single-cell sweeps solved the bank too (11
   sweeps in 12 CPU minutes, tt). Fix: canary_spread.tcl runs drv_cell and canary_dwell as two
   processes on the same header, seed and cells (about 5 CPU minutes each at tt).
19. **A cell with no mismatch has no DRV by crossing.** drv_cell at samples 0 (tt) found no cell losing
   a state: the symmetric cell's nodes converge without crossing. The spread bench runs with mismatch
   samples only.
20. **Known, not met: the first cut's rails against the DRV of the same seed.** canary_spread (tt, ss,
   ff, sf, fs; seeds 1 and 2): category 0's spread (dwell rail minus mean + 2.9 sigma of 32 cells) is
   33 and -6 mV at tt, 199 and 167 at ss, -145 and -99 at ff, 103 and 63 at sf, -132 and -167 at fs:
   366 mV end to end against the rail_margin window's 110, and no category and guard fit (the table
   in canary.md). At ff and fs every category fails under the estimate.
21. **ngspice's default tolerances move the dwell rails (review L9, confirmed).** canary_spread deftol
   (tt): with seed 1 the defaults moved three categories by up to two codes (category 3: 400 to
   360 mV) and read pass on canaries with q - qb of 7 and -1 mV; with seed 2 they gave the same rails.
   The staircase ran about four times faster (2.5 CPU minutes for both seeds). The whole circuit
   needs the canary benches' tolerances to decide these canaries.
22. **Known: the detector's threshold sits inside the overlap of the reads near the knee.** Over the
   ten spread runs q - qb before the strobe at the first failing code reached 57 mV (ff, seed 1,
   category 2) and at the code above it fell to 42 mV (sf, seed 2, category 0), against a threshold of
   45 to 75 mV over the corners with sigma 9 to 12 mV: near the knee the detector's offset, not the
   canary, decides the code. Not changed in this round.
23. **A candidate tile from copies of the failing nodes fits c = 3, G = 2 at the ten spread runs
   (schematic, block benches; on branch `canary-l1`, not on main).** Item 16's copies built out: four
   array pull-ups leaking at Vsg = vctrl + about 0.13 V against four array pull-downs on at the rail
   (the '0' node), one pull-up on against eight pull-downs leaking on vctrl (the '1' node, for sf), a
   decision k = y OR NOT z of array-cell-sized gates on vddr, and when k rises an 8 um header on k cuts
   the centre cell's supply against a series 0.5/4 pair on vbn, with an lvt 2 um kill on q for ff; the
   pins are the first cut's, 86 devices against 60. Statically category 3 trips 48 to 83 mV over the
   DRV estimate at the five corners (35 mV end to end, the first cut 366). Dwell spreads of category 3
   (dwell rail minus mean + 2.9 sigma of 32 cells, the spread command's copies at the canary
   tolerances, seeds 1 / 2): tt 53.2 / 34.4, ss 59.0 / 46.9, ff 54.8 / 40.6, sf 102.6 / 62.6, fs 48.4 /
   13.1 mV: all ten in G = 2's window (0, 110], with 13.1 and 7.4 mV to spare. Open: at ss 0 C the
   copies are right statically but too slow for a 10 us dwell (pA currents), and what fails the canary
   there is the header's knee against the sink, sized to land at 320 mV: it tracks nothing; at tt and
   fs category 3's read at its failing code is 23 to 51 mV, inside the detector's threshold spread;
   at ngspice's defaults the dwell rail moved four codes at tt seed 1 (review L9 stands); 4.3 nA a
   tile at tt (0.40 V). Not built on main: the tile's layout, LVS, the tile bench, the model's canary
   rail and the whole circuit still follow the first cut. The branch's `docs/canary_l1.md` holds the
   sizes, the table, five design failures met on the way and the attempts.
24. **The schematic tile failed up to 18 mV above the drawn one at ff, and the tile bench did not
   see it (tile_rail_extracted).** The bench judged category 3 alone in 5 mV steps: at ff it gave
   15 mV, on the limit, and categories 0 to 2 were never compared. Run at every category to 1 mV
   (commit 9880d1e, `signoff sim` of bench tile at each corner): ff 18, 17, 17, 14 mV in categories
   0 to 3 (category 0: schematic 251, extracted 233 mV); tt 4, ss 3, sf 1, fs 8 mV. Cause: the
   schematic carried none of the layout's wire capacitance; the extraction puts about 12 fF on the
   centre cell's supply vvc (5.1 fF to vddr, 4.5 to vss) and 3 to 4 fF on q and qb, 1.1 fF between
   them. The extra charge slows the cell's collapse within the dwell, so the drawn tile fails lower,
   most where the header is fully on and leakage is highest (ff, 70 C, low VCTRL). Fix: the
   extraction's couplings of 0.1 fF or more on vvc, q and qb as capacitors in the leaf, rounded to
   0.1 fF and marked lvs_ignore: signoff's LVS first failed on them ("the schematic holds ideal
   elements"), so `make netlist` also writes an LVS netlist without them, which both configurations
   match the layout against. After (commit 8e80ea3, same
   runs): tt 1, ss 3, ff 2, sf 5, fs 9 mV. At sf and fs the schematic now sits 5 to 9 mV from the
   layout where it sat 1 to 8 mV before; the rest of the difference was not looked into (the
   candidates: the devices' junction areas as drawn, the couplings under 0.1 fF, the pins' own nets).
25. **A refinement started on its last passing rail fails there (tile bench, four corners).** With
   no lead code, each refinement deck began at the last passing rail from ngspice's operating point;
   there the tiles failed at tt, ss, sf and fs where the walk had passed them ("unsettled"). Likely
   cause, not isolated: the operating point leaves vvc settled under a steady rail, not as the walk's
   20 mV step and write left it, and at the knee vvc needs 3 to 5 us after a step. Fix: every
   refinement starts one code (20 mV) above its last passing rail; at ff one lead code gave the same
   rails as two, to 1 mV.
26. **A gmin stepping that gave up read as a failed run (tile bench, ss, fine deck).** ngspice's
   operating point printed "Warning: Dynamic gmin stepping failed", then true gmin stepping
   completed; the log reader took the first line as an error, and dropping the deck's nodesets did
   not change it. Fix: the reader accepts a homotopy that gave up only when a later one completed,
   and any other "failed" still fails the run (own tests with both cases and a later error).
27. **Four categories cost four times the CPU of one: the tile bench's cost (attempts).** Eight tiles
   a deck cost 4 to 5 times two: the time points (about 325 a 14 us code, 70 % at the two write
   edges of the kit buffers) are the same, every device is evaluated at each. (a) The first
   staircase of 31 codes at the canary tolerances with 5 mV and 1 mV refinements (lead of two
   codes): 77 CPU-seconds at ff. (b) A 60 mV bracket at ngspice's defaults, which only places a
   short 20 mV walk at the canary tolerances (a walk that fails at its first code starts three codes
   higher, one that never fails lower), refinements with one lead code: 32 s with a six-code walk,
   the same rails at ff; five codes since. (c) The KLU solver: the same q - qb to 0.01 mV on the ff
   walk deck, 17 % less CPU in that one comparison. Device bypass saved 24 % there but moved q - qb
   by up to 0.02 mV: not used. The bench now costs about 25 to 30 CPU-seconds a run on an idle
   machine, twice the one-category bench's 13.
28. **A knife-edge read as an unsettled tile, and the planted finger-width fault went uncaught (CI of
   8e80ea3, sf).** With that fault's schematic the walk passed tile s0 at 0.300 V with q - qb of
   50.016 mV against the 50 mV threshold; the 5 mV refinement, led in from 0.320 V, read 48.4 mV
   there, and the bench stopped ("unsettled"): the row gave no value at sf, and the sign-off tool did
   not count the fault as caught although every other corner missed the row. Cause: the bench took
   any failure at or above a refinement's starting rail as unsettled; a pass by 0.02 mV is within the
   difference of two histories. Also, the four tiles of a kind shared one sink-bias node although
   they walk different staircases, so one tile's collapse reached another's sink. Fix: a refinement
   that fails at its own starting rail makes that rail the failure rail (only a failure at its lead
   code, 20 mV higher, stops the bench), and each tile has its own sink bias (commit 922fd93).
   `signoff sim` of bench tile after it: tt 0, ss 2, ff 2, sf 6, fs 9 mV; the header-gate fault's
   schematic 33 to 112 mV and the finger-width fault's 13 to 21 mV at every corner.
