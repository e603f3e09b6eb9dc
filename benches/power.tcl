# power: the retention domain's standby power, from VDD and VREF, over one 100 us strobe period
# (rows standby_power at tt, standby_current_fast at ff; design review L6). A command bench: the
# sign-off tool runs it once per corner from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST (the leaf cells), SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_CORNER set. It needs
# build/rtl/gladrv_logic.vvp and build/synth/gladrv_logic.spice (make rtl, make synth).
#
# Four ngspice processes, one after the other, each a plain deck written into SIGNOFF_DIR:
#   1. power_whole.sp: the whole circuit (netlist/gladrv_core.sp at the deck's top with the regulator,
#      canary bank and array) and the logic co-simulated (netlist/logic_cosim.sp, Icarus in d_cosim):
#      supply ramp, reset, calibration (category CAT, guard GUARD, from CODE0), SLEEP raised while the
#      calibration runs, so that ctrl enters standby from the calibrated hold as soon as it is done,
#      then standby until its first strobe and 3 us beyond. Its window is the strobe period that ends
#      there: it must hold that one strobe and its rewrite, no bleed and one code (standby is
#      periodic). The co-simulated logic draws no current; the kit buffers at the logic boundary are in
#      the analog netlist and count.
#   2. power_busy.sp, 3. power_quiet.sp, 4. power_leak.sp: the synthesised logic alone at transistor
#      level (build/synth/gladrv_logic.spice) over one standby period (CLK stopped, CLK_AO at 1 MHz,
#      SLEEP high, ctrl tracking with its prescaler running, the period's test: rewrite, dwell and
#      strobe), in two stretches that each simulate only the cells that switch in them, from the state
#      a gate-level run of the same netlist gives, and the leakage of the cells idle in each (see "The
#      logic alone" below).
# The figures:
#   standby_uw, standby_ua   the whole domain, VDD and VREF (power; current): analog_uw + logic_uw
#   analog_uw, i_vdd_ua, i_vref_ua, rail_mv, hold_code, stop_code   process 1 (rail_mv: VDDR averaged
#                            in the window), start_code, cal_codes (codes strobed in the calibration),
#                            window_rewrites (canary rewrites in the window: 1, calibration's test)
#   logic_uw, i_logic_ua     processes 2 to 4 over the period (i_busy_ua, i_quiet_ua: each stretch's
#                            average; i_idle_ua: the idle cells' leakage over the period; busy_us;
#                            cells_busy, cells_quiet, leak_states)
#   cpu_min                  CPU minutes of all four (cpu_min_whole, cpu_min_logic apart)
# Every process's log is read (check_log): any ngspice or co-simulation error, a missing output, an
# event not found or a logic stretch that parts from the gate-level run fails the run with a line that
# says why.
#
# Parameters (command line key=value, else environment POWER_<KEY>, else the default): cat (3), guard
# (1), code0 (the default per corner below: one code above the stop found at that corner by a run of this
# bench, so the calibration passes one code and stops at the next; each further code costs about 20 us
# of simulation), codes (6: the most codes the run allows the calibration before it fails).

namespace eval power {
    variable period 100e-6      ;# standby strobe period (10 kHz)
    variable cycle 1e-6         ;# CLK_AO period
    variable after_strobe 3e-6  ;# process 1's window ends this long after its strobe (a raise would
                                ;# show as the bleed from 2 us after it)
    variable brk_step 250e-12   ;# the logic stretches' breakpoints: every 0.25 ns over 1.5 ns from each
    variable brk_span 1.5e-9    ;# CLK_AO edge (see "The logic alone")
    # CODE0 a corner, category 3, guard 1 (schematic, no mismatch): stop + 1 as this bench found it at tt
    # (stop 11) and ff (stop 4); ss from the stop of a retain run (18); sf and fs not run yet (guesses)
    variable code0_default {tt 12 ss 19 ff 5 sf 13 fs 15}
}

# ---------------------------------------------------------------------------------------------------
# Logs and tables (tests/power.test)

# check_log: the problems in one ngspice process's log, as a list of lines (empty: clean). A missing
# log, a log without the deck's closing marker line, ngspice errors, and the co-simulation's errors
# ("time reversal", "behind vtime", events in the past, impossible delays, mismatched port counts)
# are problems.
proc check_log {path marker} {
    if {![file readable $path]} { return [list "no log $path"] }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {}
    set seen 0
    foreach line [split $text \n] {
        if {[string trim $line] eq $marker} { set seen 1; continue }
        if {[regexp -nocase {error|time reversal|behind vtime|in the past|impossible delay|aborted|timestep too small|fatal|can not be reused|singular matrix|mismatched} $line]} {
            lappend bad "[file tail $path]: [string trim $line]"
        }
    }
    if {!$seen} { lappend bad "[file tail $path]: the run did not reach its end (no '$marker' line)" }
    return $bad
}

# read_table: a table written by ngspice's wrdata (wr_singlescale, wr_vecnames): a header of names,
# then rows of numbers, time first and never decreasing. Returns a dict {names {..} rows {{..} ..}}.
# ncols: the number of columns the bench asked for (time included).
proc read_table {path ncols} {
    if {![file readable $path]} { error "no table $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} { error "table $path holds no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] != $ncols} { error "table $path: header has [llength $names] names, not $ncols" }
    set rows {}
    set tprev -Inf
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $ncols} { error "table $path line $n: [llength $row] values, not $ncols" }
        foreach v $row {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
                error "table $path line $n: '$v' is not a number"
            }
        }
        set t [lindex $row 0]
        if {$t < $tprev} { error "table $path line $n: time goes back ($t after $tprev)" }
        set tprev $t
        lappend rows $row
    }
    return [dict create names $names rows $rows]
}

# value_at: column col (an index) at time t, linear between rows
proc value_at {tbl col t} {
    set rows [dict get $tbl rows]
    set t0 [lindex $rows 0 0]
    set tn [lindex $rows end 0]
    if {$t < $t0 || $t > $tn} { error "time $t is outside the table ($t0 to $tn)" }
    set prev [lindex $rows 0]
    foreach row $rows {
        set tr [lindex $row 0]
        if {$tr >= $t} {
            set tp [lindex $prev 0]
            if {$tr == $tp} { return [lindex $row $col] }
            set yp [lindex $prev $col]
            return [expr {$yp + ([lindex $row $col] - $yp) * ($t - $tp) / ($tr - $tp)}]
        }
        set prev $row
    }
}

# average: the time average of column col over [t0, t1] (trapezoids, linear at both ends); the window
# must lie inside the table and be longer than zero
proc average {tbl col t0 t1} {
    if {!($t1 > $t0)} { error "empty window $t0 to $t1" }
    set rows [dict get $tbl rows]
    if {$t0 < [lindex $rows 0 0] || $t1 > [lindex $rows end 0]} {
        error "window $t0 to $t1 is not inside the table ([lindex $rows 0 0] to [lindex $rows end 0])"
    }
    set sum 0.0
    set tp [lindex $rows 0 0]
    set yp [lindex $rows 0 $col]
    foreach row [lrange $rows 1 end] {
        set t [lindex $row 0]
        set y [lindex $row $col]
        if {$t > $tp && $t > $t0 && $tp < $t1} {
            # the part of this segment inside the window, its ends interpolated
            set a [expr {max($tp, $t0)}]
            set b [expr {min($t, $t1)}]
            set ya [expr {$yp + ($y - $yp) * ($a - $tp) / ($t - $tp)}]
            set yb [expr {$yp + ($y - $yp) * ($b - $tp) / ($t - $tp)}]
            set sum [expr {$sum + 0.5 * ($ya + $yb) * ($b - $a)}]
        }
        set tp $t
        set yp $y
        if {$tp >= $t1} { break }
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# crossings: the times at which column col crosses level, rising (dir rise) or falling (dir fall),
# inside [t0, t1], interpolated between rows
proc crossings {tbl col level dir t0 t1} {
    set out {}
    set rows [dict get $tbl rows]
    set tp [lindex $rows 0 0]
    set yp [lindex $rows 0 $col]
    foreach row [lrange $rows 1 end] {
        set t [lindex $row 0]
        set y [lindex $row $col]
        set hit [expr {$dir eq "rise" ? ($yp < $level && $y >= $level) : ($yp > $level && $y <= $level)}]
        if {$hit && $t > $tp} {
            set tc [expr {$tp + ($level - $yp) * ($t - $tp) / ($y - $yp)}]
            if {$tc >= $t0 && $tc <= $t1} { lappend out $tc }
        }
        set tp $t
        set yp $y
    }
    return $out
}

# extremes: the lowest and highest value of column col inside [t0, t1] (rows inside, and both ends)
proc extremes {tbl col t0 t1} {
    set lo [value_at $tbl $col $t0]
    set hi $lo
    foreach v [list [value_at $tbl $col $t1]] {
        set lo [expr {min($lo, $v)}]
        set hi [expr {max($hi, $v)}]
    }
    foreach row [dict get $tbl rows] {
        set t [lindex $row 0]
        if {$t < $t0} continue
        if {$t > $t1} break
        set v [lindex $row $col]
        set lo [expr {min($lo, $v)}]
        set hi [expr {max($hi, $v)}]
    }
    return [list $lo $hi]
}

# strobe_window: the standby strobe and the window of one period that ends `after` past it. The strobe
# is the last rising edge of column strobe through half the supply at or after tfrom (the run stops
# 10 us past it); the window [ts + after - period, ts + after] must lie inside the table and hold
# that strobe alone. Returns {ts t0 t1}.
proc strobe_window {tbl strobe half tfrom period after} {
    set rows [dict get $tbl rows]
    set tn [lindex $rows end 0]
    set edges [crossings $tbl $strobe $half rise $tfrom $tn]
    if {[llength $edges] == 0} { error "no standby strobe after [format %.3g $tfrom] s" }
    set ts [lindex $edges end]
    set t1 [expr {$ts + $after}]
    set t0 [expr {$t1 - $period}]
    if {$t1 > $tn} { error "the table ends [format %.4g $tn] s, before the window's end [format %.4g $t1] s" }
    if {$t0 < $tfrom} {
        error "the window starts [format %.4g $t0] s, before standby was settled ([format %.4g $tfrom] s)"
    }
    set n [llength [crossings $tbl $strobe $half rise $t0 $t1]]
    if {$n != 1} { error "the window holds $n strobes, not one" }
    return [list $ts $t0 $t1]
}

# code_at: the 5-bit code from the columns of its bits (list, most significant first) at time t
proc code_at {tbl cols half t} {
    set code 0
    foreach c $cols { set code [expr {2 * $code + ([value_at $tbl $c $t] > $half)}] }
    return $code
}

# ---------------------------------------------------------------------------------------------------
# Decks

# kit_cells: the .subckt blocks of the named kit cells, from the kit's cell SPICE file
proc kit_cells {kitfile names} {
    set text [slurp $kitfile]
    set out {}
    set want [lsort -unique $names]
    set found {}
    set keep 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[lsearch -exact $want $name] >= 0}]
            if {$keep} { lappend found $name }
        }
        if {$keep} { append out $line \n }
        if {$keep && [regexp -nocase {^\.ends} $line]} { set keep 0 }
    }
    foreach n $want {
        if {[lsearch -exact $found $n] < 0} { error "kit cell $n is not in $kitfile" }
    }
    return $out
}

# kit_names: the kit logic cells a netlist text instantiates
proc kit_names {text} {
    return [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[A-Za-z0-9_]+} $text]]
}

proc slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# a time or value as a SPICE number
proc num {x} { return [format %.6g $x] }

proc supplies {} {
    return "* ---- supplies: 1 us ramps from zero (every node starts at 0 V) through their source resistance;
* the supply currents are read at the sources (vvdd, and vvref where there is one); static pins are tied
* to vdd_pin or vss_pin ----
vvdd vdd_s 0 pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vpinh vdd_pin 0 pwl(0 0 1u {vdd})
vpinl vss_pin 0 0
"
}

# clock_ao: the always-on clock for the whole circuit, 1 MHz, rising at 0.5 us + k us, through 1 kOhm:
# 2 ns edges (10 to 90 %) from a source with no corners. The co-simulated logic reads the pin through a
# bridge at the time points the solver has kept; a source with corners would restart the solver's step
# at each of the run's 350 edges, and the step that crosses an edge is as long as the step limit (the
# pin carries only its gate estimate). The logic at transistor level has its own (deck_stretch).
proc clock_ao {{node clk_ao}} {
    return "bclkao clkao_s 0 v = {vdd}*0.5*(1 + tanh(175*sin(2*pi*1e6*(time - 0.5e-6))))\nrclkao clkao_s $node 1k\n"
}

# the static configuration pins: CODE0, CAT, GUARD, each through 1 kOhm to a rail pin
proc config_pins {code0 cat guard} {
    set s "* ---- configuration pins: CODE0 = $code0, CAT = $cat, GUARD = $guard ----\n"
    foreach {pin val} [list code0_4 [expr {($code0 >> 4) & 1}] code0_3 [expr {($code0 >> 3) & 1}] \
                           code0_2 [expr {($code0 >> 2) & 1}] code0_1 [expr {($code0 >> 1) & 1}] \
                           code0_0 [expr {$code0 & 1}] cat1 [expr {($cat >> 1) & 1}] cat0 [expr {$cat & 1}] \
                           guard1 [expr {($guard >> 1) & 1}] guard0 [expr {$guard & 1}]] {
        append s "r$pin [expr {$val ? "vdd_pin" : "vss_pin"}] $pin 1k\n"
    }
    return $s
}

# the host pins that stay low (CLK stopped, EN, WE, A, D), each through 1 kOhm
proc host_low_pins {} {
    set s "* ---- host pins held low: CLK stopped, EN, WE, A, D ----\n"
    foreach p {clk en we a3 a2 a1 a0} { append s "r$p vss_pin $p 1k\n" }
    for {set i 15} {$i >= 0} {incr i -1} { append s "rd$i vss_pin d$i 1k\n" }
    return $s
}

# initial conditions of the whole circuit's latches: every node starts at 0 V, and a latch whose two
# sides start equal stays on its metastable point in simulation (a cell at mid-rail draws a crowbar
# current); a 0.1 V lead on one side sets the array to a checkerboard, each sense amplifier's output
# latch to 0 and each detector's latch to pass as the supply comes up
proc latch_ics {} {
    set s "* ---- latches: a 0.1 V lead on one side of each, so that none starts metastable ----\n"
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            append s ".ic v(xarr.xc$c.xb$r.[expr {($r + $c) % 2 ? "q" : "qb"}])=0.1\n"
        }
    }
    for {set c 0} {$c < 16} {incr c} { append s ".ic v(xarr.xc$c.xsa.doutb)=0.1\n" }
    for {set i 0} {$i < 4} {incr i} { append s ".ic v(xcan.xd$i.failb)=0.1\n" }
    return $s
}

# power_whole.sp: process 1
proc deck_whole {p} {
    dict with p {}
    set vectors {i(vvdd) i(vvref) v(vddr) v(xreg.xcore.vtgt) v(sleep) v(cal_done) v(cal_err) v(strobe)
                 v(cwr) v(bleed) v(boost) v(code4) v(code3) v(code2) v(code1) v(code0)}
    set d "* power_whole: the whole gladrv circuit with the co-simulated logic (written by benches/power.tcl)
* Supply ramp, reset, calibration (category $cat, guard $guard, from code $code0), SLEEP raised while the
* calibration runs (ctrl enters standby from the calibrated hold as soon as it is done), standby entry,
* standby until its first strobe and 10 us beyond. Writes the supplies' currents and the logic's pins to
* [file tail $table]. The co-simulated logic draws no current; its boundary buffers are in gladrv_core.
.include $header
.include $cells
.include $kit
.include $root/netlist/regulator.sp
.include $root/netlist/canary_bank.sp
.include $root/netlist/column.sp
.include $root/netlist/array.sp
.include $root/netlist/gladrv_core.sp
.include $root/netlist/logic_cosim.sp
.model gladrv_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/gladrv_logic.vvp\"\]

[supplies]vvref vref_s 0 pwl(0 0 1u {vref})
rvref vref_s vref 1k
cvref vref 0 10p

[config_pins $code0 $cat $guard]
* ---- reset until 2 us, CAL at [num [expr {$tcal * 1e6}]] us for 2 us, SLEEP high from [num [expr {$tsleep * 1e6}]] us, always-on clock ----
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 [num $tcal] 0 [num [expr {$tcal + 1e-9}]] {vdd} [num [expr {$tcal + 2e-6}]] {vdd} [num [expr {$tcal + 2.001e-6}]] 0)
rcal cal_s cal 1k
vsleep sleep_s 0 pwl(0 0 [num $tsleep] 0 [num [expr {$tsleep + 1e-9}]] {vdd})
rsleep sleep_s sleep 1k
[clock_ao][host_low_pins]
* ---- outputs: the host's input load ----
"
    foreach n {q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ready cal_done cal_err alarm} {
        append d "c$n $n 0 5f\n"
    }
    append d "
[latch_ics]
* ---- solver: KLU; XSPICE's truncation tolerance back at the default (ngspice lowers it to 1 for
* XSPICE devices); the step limit keeps at least two time points in each half clock period ----
.options klu xtrtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $vectors]
* run to the first strobe of standby (CAL_DONE high), or to CAL_ERR
stop when v(strobe) > $half when v(cal_done) > $half
stop when v(cal_err) > $half
tran 10n [num $tlim] 0 [num $tmax] uic
let n_last = length(time) - 1
let t_hit = time\[n_last\]
let err_hit = v(cal_err)\[n_last\]
* then 10 us beyond that strobe, unless the run ended or stopped at CAL_ERR
if (t_hit < [num [expr {$tlim - 1e-9}]]) & (err_hit < $half)
  delete all
  let t_stop = t_hit + [num $after]
  stop when time > \$&t_stop
  resume
end
wrdata $table [join $vectors]
rusage everything
echo $marker
.endc
.end
"
    return [list $d $vectors]
}

# ---------------------------------------------------------------------------------------------------
# The logic alone: one standby period of the synthesised netlist at transistor level, in two stretches.
#
# A gate-level run of the same netlist in Icarus (the kit's functional cell models, unit delays) with
# the standby inputs (CLK stopped, CLK_AO 1 MHz, SLEEP high, reset until 2 us: ctrl's uncalibrated entry
# into tracking) gives every net's value at every time. ctrl's clock gate (the kit ICG of the RTL) is
# open through the reset and the entry, then closed in tracking but at each prescaler hit, when the
# test (rewrite, dwell, strobe, evaluation) clocks the FSM for 15 cycles: a burst of the gated clock.
# The period is [ta, ta + 100 us] around the first burst after the entry (the first standby test):
#   busy   [ta, tb]: the burst and a cycle before it (the prescaler's terminal count), 16 us; the 177
#          cells with an input that changes in it;
#   quiet  [tb, ta + 100 us]: tracking, where only the prescaler, the synchronisers, the clock gates and
#          their logic switch: 35 of the 497 cells.
# Each stretch is its own transient of its cells (power_busy, power_quiet), from the gate-level state at
# its start: its flip-flops' storage nodes set by .ic (slave latches; the master too where the clock
# holds it closed), the operating point solved from there, the nets it reads from other cells held
# through 1 kOhm at their values (which do not change within the stretch: checked). The cells idle in a
# stretch draw leakage only, in the state they idle in: power_leak holds one instance of each such
# state (140) on a supply of its own, and each state's current counts once for every cell in it. The
# logic's current is the two stretches' charge and the idle cells' leakage over the period. Every saved
# net of a stretch (the flip-flops' outputs, the logic's output ports) must match the gate-level run at
# each clock's mid-high and mid-low: a stretch whose transistors part from the gates fails the run,
# with the first net and time where they part.
#
# What the gate-level run does not see is the timing at the clock edges, and ngspice's step control
# does not see it either: it reads charges, and the kit cells' nodes hold about 1 fC (their netlist
# gives no junction areas), so at the default chgtol of 10 fC it took 0.3 to 0.4 ns steps across the
# edges. Two things went wrong there: a flip-flop missed its D (ctrl's BOOST held high into tracking),
# and a hold race between CLK_AO and ctrl's gated clock resolved the wrong way (ctrl left ACTIVE a
# cycle early). The race is the netlist's own: it has no clock tree (the layout flow builds one, with
# hold buffers), so the ICG drives the 33 gated flip-flops' clock pins itself and lags CLK_AO by about
# 0.45 ns at tt (0.6 ns slope), and data launched by the 15 ungated flip-flops (the synchronised SLEEP,
# the prescaler's hit) reaches the gated ones' D about 0.15 ns after their edge (the kit's typical
# Liberty gives it 47 ps of hold slack without wires). At chgtol 0.1 fC (785 Newton iterations a
# microsecond) the bench's earlier runs from reset still missed the prescaler's hit at tt and ff (no
# rewrite, no strobe). A source of breakpoints (corners every 0.25 ns over 1.5 ns from each CLK_AO
# edge, into a resistor, no part of the circuit) holds the steps at 0.1 ns or less there, at about 370
# iterations a microsecond: both stretches follow the gate-level run at tt and ff, the race included,
# and the quiet stretch's current is within 0.7 % of that with corners every 0.1 ns over 2 ns (tt,
# 30 us).

proc output_pins {} { return {COUT COUT_N GCLK HI LO Q Q_N SUM X Y Z} }

# kit_pins: each kit cell's pins in order, from the kit's cell SPICE text
proc kit_pins {text} {
    set pins {}
    foreach {- name ports} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set pins $name [regexp -all -inline {\S+} $ports]
    }
    return $pins
}

# logic_netlist: the synthesised netlist's subcircuit (gladrv_logic_cells): its ports (supplies left
# out) and its cells, each {inst cell nets line}
proc logic_netlist {text} {
    if {![regexp -line {^\.subckt gladrv_logic_cells (.*)$} $text -> ports]} {
        error "no subcircuit gladrv_logic_cells in the synthesised netlist"
    }
    set ports [regexp -all -inline {\S+} $ports]
    if {[lrange $ports end-1 end] ne {vdd vss}} { error "the synthesised netlist's last ports are not vdd vss" }
    set cells {}
    foreach line [regexp -all -inline -line {^x\S+\s.*$} $text] {
        set w [regexp -all -inline {\S+} $line]
        lappend cells [list [lindex $w 0] [lindex $w end] [lrange $w 1 end-1] $line]
    }
    return [dict create ports [lrange $ports 0 end-2] cells $cells]
}

# logic_map: the synthesised subcircuit's port that each top-level net of the logic connects to (a dict
# top-level name -> port), from the instance in netlist/logic_cells.sp (port order)
proc logic_map {text ports} {
    set joined [regsub -all {\n\+} $text " "]
    if {![regexp -line {^xlogic\s+(.*)\s+gladrv_logic_cells\s*$} $joined -> nets]} {
        error "no instance xlogic of gladrv_logic_cells in netlist/logic_cells.sp"
    }
    set nets [regexp -all -inline {\S+} $nets]
    if {[llength $nets] != [llength $ports] + 2} { error "xlogic has [llength $nets] nets for [llength $ports] ports and 2 supplies" }
    set map {}
    foreach p $ports n [lrange $nets 0 end-2] { dict set map $n $p }
    return $map
}

# cell_io: a cell's input nets and output nets, by its kit pins (supply pins left out)
proc cell_io {pins cell nets} {
    if {![dict exists $pins $cell]} { error "kit cell $cell has no SPICE subcircuit" }
    set in {}
    set out {}
    foreach p [dict get $pins $cell] n $nets {
        if {$p in {VGND VNB VPB VPWR}} continue
        if {$p in [output_pins]} { lappend out $n } else { lappend in $n }
    }
    return [list $in $out]
}

# gate_verilog: the cells as a Verilog module for the kit's functional models (no supply pins)
proc gate_verilog {net pins} {
    set ports [dict get $net ports]
    set v "// the synthesised netlist's cells as gate-level Verilog (written by benches/power.tcl)\n"
    append v "module gladrv_logic_cells ([join $ports {, }]);\n"
    foreach p $ports { append v "  [expr {[string match out_* $p] ? "output" : "input"}] $p;\n" }
    set wires {}
    set insts ""
    foreach c [dict get $net cells] {
        lassign $c inst cell nets
        set conn {}
        foreach p [dict get $pins $cell] n $nets {
            if {$p in {VGND VNB VPB VPWR}} continue
            if {$n eq "vdd"} { set n "1'b1" } elseif {$n eq "vss"} { set n "1'b0" } elseif {$n ni $ports} { dict set wires $n 1 }
            lappend conn ".$p\($n\)"
        }
        append insts "  $cell $inst ([join $conn {, }]);\n"
    }
    foreach n [dict keys $wires] { append v "  wire $n;\n" }
    return "$v${insts}endmodule\n"
}

# gate_bench: the standby inputs for the gate-level run: CLK_AO at 1 MHz rising at 0.5 us + k us,
# reset until 2 us, every other input at its value in `values` (top-level names); dumps the module's
# own nets (not the cells' insides)
proc gate_bench {net map values tstop vcd} {
    set conn {}
    set tops {}
    dict for {n p} $map { dict set tops $p $n }
    foreach p [dict get $net ports] {
        set top [dict get $tops $p]
        if {[string match out_* $p]} {
            lappend conn ".$p\()"
        } elseif {$top eq "clk_ao"} {
            lappend conn ".$p\(clk_ao)"
        } elseif {$top eq "rst_n"} {
            lappend conn ".$p\(rst_n)"
        } else {
            lappend conn ".$p\(1'b[dict get $values $top])"
        }
    }
    return "// standby inputs for the gate-level run (written by benches/power.tcl)
`timescale 1ns / 1ps
module power_gate_bench;
  reg clk_ao = 1'b0, rst_n = 1'b0;
  gladrv_logic_cells dut ([join $conn {, }]);
  always #500 clk_ao = ~clk_ao;
  initial begin
    \$dumpfile(\"$vcd\");
    \$dumpvars(1, dut);
    #2000 rst_n = 1'b1;
    #[expr {round($tstop * 1e9) - 2000}] \$finish;
  end
endmodule
"
}

# read_vcd: the value changes of a VCD's scalar nets: dict name -> list of {time value}, time in s
proc read_vcd {path} {
    if {![file readable $path]} { error "no VCD $path" }
    set text [slurp $path]
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> mag unit]} {
        error "VCD $path has no timescale"
    }
    set tick [expr {$mag * [dict get {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set names {}
    foreach {- id name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict lappend names $id $name
    }
    set start [string first {$enddefinitions} $text]
    if {$start < 0 || [dict size $names] == 0} { error "VCD $path has no nets" }
    set t 0
    set changes {}
    foreach line [split [string range $text $start end] \n] {
        set line [string trim $line]
        if {[regexp {^#(\d+)$} $line -> t]} continue
        if {[regexp {^([01xzXZ])(\S+)$} $line -> v id] && [dict exists $names $id]} {
            foreach n [dict get $names $id] { dict lappend changes $n [list [expr {$t * $tick}] [string tolower $v]] }
        }
    }
    return $changes
}


# value_at_time: a net's value in the gate-level run at time t (0 or 1; an unknown value fails)
proc value_at_time {changes n t} {
    if {![dict exists $changes $n]} { error "net $n is not in the gate-level run" }
    set v x
    foreach c [dict get $changes $n] {
        if {[lindex $c 0] > $t} break
        set v [lindex $c 1]
    }
    if {$v ni {0 1}} { error "net $n is '$v' at [num $t] s in the gate-level run" }
    return $v
}

# switching_in: the nets that change inside (ta, tb), to any value
proc switching_in {changes ta tb} {
    set out {}
    dict for {n cl} $changes {
        foreach c $cl {
            set t [lindex $c 0]
            if {$t >= $tb} break
            if {$t > $ta} { dict set out $n 1; break }
        }
    }
    return $out
}

# partition: the cells one of whose inputs is in sw (active) and the others (idle), as index lists
proc partition {net pins sw} {
    set active {}
    set idle {}
    set i 0
    foreach c [dict get $net cells] {
        lassign [cell_io $pins [lindex $c 1] [lindex $c 2]] in out
        set a 0
        foreach n $in { if {[dict exists $sw $n]} { set a 1; break } }
        lappend [expr {$a ? "active" : "idle"}] $i
        incr i
    }
    return [list $active $idle]
}

# gated_clocks: the output nets of the netlist's kit clock gates (dlclkp: ctrl's ICG)
proc gated_clocks {net} {
    set out {}
    foreach c [dict get $net cells] {
        lassign $c inst cell nets
        if {[string match sky130_fd_sc_hd__dlclkp_* $cell]} { lappend out [lindex $nets end] }
    }
    if {[llength $out] == 0} { error "the synthesised netlist has no clock gate (dlclkp)" }
    return $out
}

# bursts: the gated clocks' pulses grouped into bursts (pulses on consecutive cycles of `cycle`), each
# {first rise, last fall}, from the gate-level changes of the gated clock nets
proc bursts {changes gclks cycle} {
    set rises {}
    set falls {}
    foreach g $gclks {
        if {![dict exists $changes $g]} { error "gated clock $g is not in the gate-level run" }
        set prev x
        foreach c [dict get $changes $g] {
            lassign $c t v
            if {$v eq "1" && $prev ne "1"} { lappend rises $t }
            if {$v eq "0" && $prev eq "1"} { lappend falls $t }
            set prev $v
        }
    }
    set rises [lsort -real $rises]
    set falls [lsort -real $falls]
    set out {}
    set first ""
    set last ""
    foreach r $rises {
        if {$first ne "" && $r - $last > 1.5 * $cycle} {
            lappend out [list $first [burst_end $falls $last]]
            set first ""
        }
        if {$first eq ""} { set first $r }
        set last $r
    }
    if {$first ne ""} { lappend out [list $first [burst_end $falls $last]] }
    return $out
}

# burst_end: the first fall after the last rise of a burst
proc burst_end {falls last} {
    foreach f $falls { if {$f > $last} { return $f } }
    error "the gated clock stays high after [num $last] s in the gate-level run"
}

# stretches: the period and its busy stretch from the gate-level bursts. The busy stretch holds the
# second burst (the first standby test; the first burst is the reset and the entry): it starts k + 1/4
# cycles before the burst's first rise and ends j + 1/4 cycles after its last fall (clock-low
# midpoints), k and j in 0..2 chosen for the fewest cells x time over the period (one cycle more of
# the busy stretch takes in the prescaler's terminal count, whose decode brings 14 cells into the
# quiet stretch otherwise). The period [ta, ta + period] ends before the third burst (the next test).
# Returns {ta tb busy quiet}, busy and quiet the index lists of each stretch's cells.
proc stretches {net pins changes bl period cycle} {
    if {[llength $bl] < 2} { error "the gated clock has [llength $bl] burst(s) in the gate-level run: no standby test after the entry" }
    if {[llength $bl] < 3} { error "the gate-level run ends before the second standby test" }
    lassign [lindex $bl 1] r f
    if {$f - $r > 0.4 * $period} { error "the standby test lasts [num [expr {($f - $r) * 1e6}]] us, not a small part of the period" }
    set best ""
    foreach k {0 1 2} {
        foreach j {0 1 2} {
            set ta [expr {$r - ($k + 0.25) * $cycle}]
            set tb [expr {$f + ($j + 0.25) * $cycle}]
            if {[lindex $bl 2 0] < $ta + $period} continue
            set busy [lindex [partition $net $pins [switching_in $changes $ta $tb]] 0]
            set quiet [lindex [partition $net $pins [switching_in $changes $tb [expr {$ta + $period}]]] 0]
            set cost [expr {[llength $busy] * ($tb - $ta) + [llength $quiet] * ($period - $tb + $ta)}]
            if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $ta $tb $busy $quiet] }
        }
    }
    if {$best eq ""} { error "the gated clock opens again within a period of the first standby test" }
    return [lrange $best 1 end]
}

# part_text: the cells of one part (index list), and the bench lines that drive what the part reads
# from outside itself: the CLK_AO port from the clock source, every other port and every net of other
# cells held through 1 kOhm at its value at time t0 in the gate-level run, which must not change
# within [t0, t1]. Returns {body hold}.
proc part_text {net pins map changes idx t0 t1} {
    set cells [dict get $net cells]
    set driven {vdd 1 vss 1}
    set read {}
    set body ""
    foreach i $idx {
        lassign [lindex $cells $i] inst cell nets line
        lassign [cell_io $pins $cell $nets] in out
        foreach n $out { dict set driven $n 1 }
        foreach n $in { dict set read $n 1 }
        append body $line \n
    }
    set top {}
    dict for {n p} $map { dict set top $p $n }
    set moving [switching_in $changes $t0 $t1]
    set hold ""
    foreach n [lsort [dict keys $read]] {
        if {[dict exists $driven $n]} continue
        set name [expr {[dict exists $top $n] ? [dict get $top $n] : $n}]
        if {$name eq "clk_ao"} {
            append hold "rclkao clkao_s $n 1k\n"
            continue
        }
        if {[dict exists $moving $n]} { error "net $n, held for a part, changes within [num $t0] to [num $t1] s" }
        append hold "rh_$n [expr {[value_at_time $changes $n $t0] ? "vdd_pin" : "vss_pin"}] $n 1k\n"
    }
    return [list $body $hold]
}

# flop_nodes: the storage nodes of a kit flip-flop whose clock rests low (CLK_AO and ctrl's gated clock
# at a clock-low midpoint, CLK stopped), each with 1 where it carries Q and 0 where it carries Q's
# complement (from the kit's cell netlists): the slave latch, and for dfrtn (negative edge, its clock
# low: slave open, master closed) the master latch too. A clock gate (dlclkp) is open with its clock
# low and needs none.
proc flop_nodes {cell} {
    set nodes {
        sky130_fd_sc_hd__dfrtp_1 {a_1108_47# 1 a_1283_21# 0}
        sky130_fd_sc_hd__dfstp_1 {a_1032_413# 1 a_1182_261# 0 a_1602_47# 0}
        sky130_fd_sc_hd__dfbbp_1 {a_1255_47# 0 a_1429_21# 1 a_2136_47# 0}
        sky130_fd_sc_hd__dfrtn_1 {a_543_47# 0 a_761_289# 1 a_1108_47# 1 a_1283_21# 0}
        sky130_fd_sc_hd__dlclkp_1 {}
    }
    if {![dict exists $nodes $cell]} { error "no storage nodes known for the kit cell $cell" }
    return [dict get $nodes $cell]
}

# state_ics: .ic lines that set a part's sequential cells (df*, dl*) to the gate-level state at time
# t: their storage nodes (flop_nodes) from each cell's Q; the operating point solves the rest from
# there (setting every net as well doubled its cost)
proc state_ics {net pins changes idx t} {
    set s ""
    foreach i $idx {
        lassign [lindex [dict get $net cells] $i] inst cell cnets
        if {![regexp {^sky130_fd_sc_hd__(df|dl)} $cell]} continue
        set q [value_at_time $changes [lindex [cell_io $pins $cell $cnets] 1 0] $t]
        foreach {node pol} [flop_nodes $cell] {
            append s ".ic v($inst.$node)=[expr {$q == $pol ? "{vdd}" : "0"}]\n"
        }
    }
    return $s
}

# breakpoints: a PWL source into a resistor whose corners fall every `step` over `span` from each CLK_AO
# edge (rising at `phase`, falling half a period later), repeated each period: ngspice takes a time
# point at each corner and restarts its step small after it
proc breakpoints {phase period step span} {
    set pts {0 0}
    set v 1
    foreach e [list $phase [expr {$phase + 0.5 * $period}]] {
        for {set k 0} {$k * $step <= $span + 1e-15} {incr k} {
            lappend pts [num [expr {$e + $k * $step}]] $v
            set v [expr {1 - $v}]
        }
    }
    lappend pts [num $period] 0
    return "vbrk brk 0 pwl([join $pts]) r=0\nrbrk brk 0 1meg\n"
}

# load_buffers: the whole circuit's output buffers (netlist/gladrv_core.sp) on the ports a part drives
# (drives: a dict of the part's output nets), on their own supply vdd_load: they count in process 1
proc load_buffers {core map drives} {
    set loads ""
    foreach line [split $core \n] {
        if {[regexp {^xob_(\S+)\s+(\S+_o)\s+vss\s+vss\s+vdd\s+vdd\s+(\S+)\s+(sky130_fd_sc_hd__\S+)\s*$} $line -> name in out cell]} {
            if {![dict exists $map $in]} { error "output buffer xob_$name reads $in, which is not a logic port" }
            set port [dict get $map $in]
            if {[dict exists $drives $port]} { append loads "xload_$name $port vss vss vdd_load vdd_load ${out}_load $cell\n" }
        }
    }
    return $loads
}

# deck_stretch: one stretch of the period: the cells idx, from the gate-level state at t0, for tlen
proc deck_stretch {p} {
    dict with p {}
    set t1 [expr {$t0 + $tlen}]
    lassign [part_text $net $kpins $map $changes $idx $t0 $t1] body hold
    # saved: every sequential cell's outputs and the part's output ports
    set saved {}
    set drives {}
    foreach i $idx {
        lassign [lindex [dict get $net cells] $i] inst cell nets
        foreach n [lindex [cell_io $kpins $cell $nets] 1] {
            dict set drives $n 1
            if {[regexp {^sky130_fd_sc_hd__(df|dl)} $cell] || [string match out_* $n]} { dict set saved $n 1 }
        }
    }
    set saved [lsort [dict keys $saved]]
    set vectors [concat {i(vvdd)} [lmap n $saved { string cat "v($n)" }]]
    set d "* $name: the synthesised gladrv logic at transistor level, $what (written by benches/power.tcl).
* [llength $idx] of [llength [dict get $net cells]] cells of build/synth/gladrv_logic.spice, those with an input that changes within
* [num [expr {$t0 * 1e6}]] to [num [expr {$t1 * 1e6}]] us of the gate-level run, from its state at [num [expr {$t0 * 1e6}]] us (a clock-low midpoint;
* time 0 here); the nets they read from other cells are held at their values there. CLK_AO rises at
* [num [expr {$phase * 1e6}]] us and every microsecond after.
.include $header
.include $kit

* ---- supply (its current is the part's), pins for held nets, the output buffers' own supply ----
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vpinh vdd_pin 0 {vdd}
vpinl vss_pin 0 0
vvload vdd_load 0 {vdd}
* ---- CLK_AO at 1 MHz, 1 ns edges, through 1 kOhm; the solver's breakpoints at its edges ----
vclkao clkao_s 0 pulse(0 {vdd} [num $phase] 1n 1n [num [expr {0.5 * $cycle - 1e-9}]] [num $cycle])
[breakpoints $phase $cycle $step $span]
* ---- ports and nets of other cells, held ----
$hold
* ---- the cells ----
$body
* ---- their load: the whole circuit's output buffers on the ports they drive ----
[load_buffers [slurp $root/netlist/gladrv_core.sp] $map $drives]
* ---- the gate-level state at time 0 ----
[state_ics $net $kpins $changes $idx $t0]
.options klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $vectors]
tran 1n [num $tlen] 0 [num $tmax]
wrdata $table [join $vectors]
rusage everything
echo $marker
.endc
.end
"
    return [list $d $vectors]
}

# cell_states: the idle cells of a part by their state: a dict "cell inputs q" -> count, inputs the
# values of the cell's input pins in the kit's pin order, q its Q for a sequential cell (else -), all
# from the gate-level run at time t. A sequential cell's clock must rest low (flop_nodes).
proc cell_states {net pins changes idx t} {
    set states {}
    foreach i $idx {
        lassign [lindex [dict get $net cells] $i] inst cell nets
        lassign [cell_io $pins $cell $nets] in out
        set vals [lmap n $in { expr {$n eq "vdd" ? 1 : ($n eq "vss" ? 0 : [value_at_time $changes $n $t])} }]
        set q -
        if {[regexp {^sky130_fd_sc_hd__(df|dl)} $cell]} {
            foreach p [dict get $pins $cell] n $nets {
                if {$p in {CLK CLK_N} && [value_at_time $changes $n $t] != 0} { error "$inst ($cell) has its clock high while idle" }
            }
            set q [value_at_time $changes [lindex $out 0] $t]
        }
        dict incr states "$cell {$vals} $q"
    }
    return $states
}

# deck_leak: one instance of each idle state (keys of `states`), its inputs on the rails, its outputs
# open, on a supply of its own (vvk0, vvk1, ..), flip-flops set by .ic; their supply currents after
# a settle are each state's leakage, which the bench weights by the count of cells in it. ngspice's
# junction conductance gmin at 1e-15 S: its default of 1e-12 S at each junction would add about as
# much current as the cells leak.
proc deck_leak {p} {
    dict with p {}
    set body ""
    set ics ""
    set vectors {}
    set k 0
    foreach key $states {
        lassign $key cell vals q
        set conn {}
        set iv $vals
        foreach pin [dict get $kpins $cell] {
            if {$pin in {VPWR VPB}} {
                lappend conn vk$k
            } elseif {$pin in {VGND VNB}} {
                lappend conn vss
            } elseif {$pin in [output_pins]} {
                lappend conn k${k}_[string tolower $pin]
            } else {
                set iv [lassign $iv v]
                lappend conn [expr {$v ? "vdd_pin" : "vss_pin"}]
            }
        }
        append body "vvk$k vk$k 0 {vdd}\nxk$k [join $conn] $cell\n"
        if {$q ne "-"} {
            foreach {node pol} [flop_nodes $cell] { append ics ".ic v(xk$k.$node)=[expr {$q == $pol ? "{vdd}" : "0"}]\n" }
        }
        lappend vectors i(vvk$k)
        incr k
    }
    set d "* $name: the leakage of the synthesised gladrv logic's idle cells, one instance of each state in
* which a cell of build/synth/gladrv_logic.spice idles in a stretch of the standby period (written by
* benches/power.tcl): [llength $states] states, each on its own supply vvkN
.include $header
.include $kit

vvss vss 0 0
vpinh vdd_pin 0 {vdd}
vpinl vss_pin 0 0
$body
$ics
.options klu gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $vectors]
tran 10n [num $tlen] 0 100n
wrdata $table [join $vectors]
echo $marker
.endc
.end
"
    return [list $d $vectors]
}

# leak_currents: each state's leakage from the leakage deck's table (columns after time: i(vvkN) of
# the states in order), the supply current averaged over the second half of the settle `tlen`, as a
# positive current: a dict state -> A. A current that flows back into its supply, or a table whose
# columns do not match the states, fails.
proc leak_currents {tbl states tlen} {
    if {[llength [dict get $tbl names]] != [llength $states] + 1} {
        error "the leakage table has [expr {[llength [dict get $tbl names]] - 1}] currents for [llength $states] states"
    }
    set out {}
    set k 1
    foreach key $states {
        set i [expr {-[average $tbl $k [expr {0.5 * $tlen}] $tlen]}]
        if {$i < 0} { error "state '$key' returns [format %.3g [expr {-$i}]] A into its supply" }
        dict set out $key $i
        incr k
    }
    return $out
}

# weighted: the sum over the states of a part (a dict state -> count of cells) of count x current
# (currents: a dict state -> A); a state with no current fails
proc weighted {counts currents} {
    set sum 0.0
    dict for {key n} $counts {
        if {![dict exists $currents $key]} { error "no leakage for the state '$key'" }
        set sum [expr {$sum + $n * [dict get $currents $key]}]
    }
    return $sum
}

# period_current: the average current over a period from the stretches' {current duration ..}; the
# durations must fill the period (to 1 ns)
proc period_current {parts period} {
    set q 0.0
    set t 0.0
    foreach {i d} $parts {
        if {$d <= 0} { error "a stretch of [num $d] s" }
        set q [expr {$q + $i * $d}]
        set t [expr {$t + $d}]
    }
    if {abs($t - $period) > 1e-9} { error "the stretches last [num $t] s, not the period [num $period] s" }
    return [expr {$q / $period}]
}

# check_stretch: every saved net of a stretch (columns 2 on of its table, v(NET)) against the
# gate-level run at each clock-high and clock-low midpoint: empty, or the first mismatch as a line.
# t0: the stretch's start in the gate-level run (time 0 of the table); every half cycle from 0.
proc check_stretch {tbl changes t0 half cycle} {
    set names [dict get $tbl names]
    set tn [lindex [dict get $tbl rows] end 0]
    for {set k 0} {$k * 0.5 * $cycle <= $tn} {incr k} {
        set tau [expr {$k * 0.5 * $cycle}]
        for {set c 2} {$c < [llength $names]} {incr c} {
            if {![regexp {^v\((.*)\)$} [lindex $names $c] -> n]} { error "column [lindex $names $c] is not a node voltage" }
            set g [value_at_time $changes $n [expr {$t0 + $tau}]]
            set v [value_at $tbl $c $tau]
            if {($v > $half) != $g} {
                return "net $n is [format %.2f $v] V at [num [expr {($t0 + $tau) * 1e6}]] us, where the gate-level run has $g"
            }
        }
    }
    return ""
}

# the logic's inputs in standby (top-level names): CLK stopped, SLEEP high, CAL low, the
# configuration pins, host pins low, detectors pass, the rail under the bleed stop, sense amplifiers low
proc standby_inputs {code0 cat guard} {
    set v [dict create clk 0 sleep 1 cal 0 en 0 we 0 abv_i 0]
    foreach b {4 3 2 1 0} { dict set v code0_$b [expr {($code0 >> $b) & 1}] }
    foreach b {1 0} {
        dict set v cat$b [expr {($cat >> $b) & 1}]
        dict set v guard$b [expr {($guard >> $b) & 1}]
    }
    foreach b {3 2 1 0} {
        dict set v a$b 0
        dict set v fail${b}_i 0
    }
    for {set b 0} {$b < 16} {incr b} {
        dict set v d$b 0
        dict set v dout${b}_i 0
    }
    return $v
}

# ---------------------------------------------------------------------------------------------------
# Runs

# children: the processes whose parent is pid
proc children {pid} {
    set f /proc/$pid/task/$pid/children
    if {[catch {slurp $f} text]} { return {} }
    return [string trim $text]
}

# run_ngspice: ngspice -b on dir/name.sp, its output into dir/name.log. A co-simulation time reversal
# leaves ngspice looping on the spot, so the run is stopped at the first such line. Returns a dict:
# rc (0 when ngspice ended normally), cpu (CPU seconds, user + system, from /usr/bin/time, else the
# wall time), stopped (the line that stopped the run, or empty).
proc run_ngspice {dir name} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set tfile [file join $dir $name.time]
    file delete -force $log $tfile
    set cmd [list ngspice -b $deck]
    # line by line, so that the log shows how far a run got
    if {[auto_execok stdbuf] ne ""} { set cmd [list stdbuf -oL {*}$cmd] }
    set timed [file executable /usr/bin/time]
    if {$timed} { set cmd [list /usr/bin/time -o $tfile -f "cpu %U %S" {*}$cmd] }
    set t0 [clock milliseconds]
    set chan [open |[list {*}$cmd 2>@1] r]
    set logf [open $log w]
    set stopped ""
    while {[gets $chan line] >= 0} {
        puts $logf $line
        if {$stopped eq "" && [regexp -nocase {time reversal|behind vtime} $line]} {
            set stopped [string trim $line]
            foreach p [pid $chan] {
                foreach c [children $p] { catch {exec kill $c} }
                if {!$timed} { catch {exec kill $p} }
            }
        }
    }
    close $logf
    set rc [catch {close $chan}]
    set cpu [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$timed && ![catch {slurp $tfile} t] && [regexp {cpu ([0-9.]+) ([0-9.]+)} $t -> u s]} {
        set cpu [expr {$u + $s}]
    }
    return [dict create rc $rc cpu $cpu stopped $stopped]
}

# checked: run one process and read its log and table; any problem fails the bench
proc checked {dir name marker ncols} {
    set r [run_ngspice $dir $name]
    set bad [check_log [file join $dir $name.log] $marker]
    if {[dict get $r stopped] ne ""} { set bad [linsert $bad 0 "$name.log: [dict get $r stopped] (run stopped)"] }
    if {[dict get $r rc] != 0} { lappend bad "$name: ngspice exited with an error" }
    if {[llength $bad] > 0} { error "$name failed, see $dir/$name.log:\n  [join [lrange $bad 0 9] "\n  "]" }
    if {[catch {read_table [file join $dir $name.txt] $ncols} tbl]} { error "$name: $tbl" }
    return [list $tbl [dict get $r cpu]]
}

# standby_checks: the window must be a period of settled standby: SLEEP high, no bleed, one code, one
# strobe (strobe_window); returns {code rewrites}
proc standby_checks {tbl name half cols t0 t1} {
    lassign $cols sleep bleed cwr codes
    lassign [extremes $tbl $sleep $t0 $t1] lo hi
    if {$lo < $half} { error "$name: SLEEP is not high through the window" }
    lassign [extremes $tbl $bleed $t0 $t1] lo hi
    if {$hi > $half} { error "$name: the bleed is on in the window (the code moved: standby is not periodic)" }
    foreach c $codes {
        set n [llength [crossings $tbl $c $half rise $t0 $t1]]
        incr n [llength [crossings $tbl $c $half fall $t0 $t1]]
        if {$n > 0} { error "$name: the code changes in the window (standby is not periodic)" }
    }
    set rewrites [llength [crossings $tbl $cwr $half rise $t0 $t1]]
    if {$rewrites > 1} { error "$name: $rewrites canary writes in one strobe period" }
    return [list [code_at $tbl $codes $half $t1] $rewrites]
}

# the end of the standby entry: the last fall of the bleed before time t, plus the entry's settle and
# canary write (5 cycles of CLK_AO)
proc entry_end {tbl bleed half t} {
    set falls [crossings $tbl $bleed $half fall 0 $t]
    if {[llength $falls] == 0} { error "no standby entry (the bleed never ran) before [num $t] s" }
    return [expr {[lindex $falls end] + 5e-6}]
}

proc param {argv key default} {
    foreach a $argv {
        if {[regexp "^${key}=(.*)\$" $a -> v]} { return $v }
    }
    set e POWER_[string toupper $key]
    if {[info exists ::env($e)] && $::env($e) ne ""} { return $::env($e) }
    return $default
}

proc bench {argv} {
    variable power::period
    variable power::after_strobe
    set root [pwd]
    foreach e {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_CORNER} {
        if {![info exists ::env($e)]} { error "$e is not set (run by the sign-off tool)" }
    }
    set dir $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    set vref $::env(SIGNOFF_VREF)
    set corner $::env(SIGNOFF_CORNER)
    set half [expr {$vdd / 2.0}]
    set code0 [param $argv code0 [expr {[dict exists $power::code0_default $corner] ? [dict get $power::code0_default $corner] : 16}]]
    set cat [param $argv cat 3]
    set guard [param $argv guard 1]
    set codes [param $argv codes 6]
    foreach {k v lo hi} [list code0 $code0 0 31 cat $cat 0 3 guard $guard 0 3 codes $codes 1 32] {
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} { error "$k = '$v' is not an integer in $lo..$hi" }
    }
    foreach f {build/rtl/gladrv_logic.vvp build/synth/gladrv_logic.spice} {
        if {![file readable $root/$f]} { error "no $f (make rtl, make synth)" }
    }

    # the kit logic cells the decks use, from the kit's cell SPICE file
    set kitfile $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set names [kit_names "[slurp $root/netlist/gladrv_core.sp] [slurp $root/build/synth/gladrv_logic.spice]"]
    spit $dir/kit_cells.spice "* kit logic cells used by the power decks, from $kitfile\n[kit_cells $kitfile $names]"

    # timing of process 1: reset until 2 us, CAL at 3 us, SLEEP at 7 us; the run stops 3 us past the
    # first standby strobe, and no later than a calibration of `codes` codes (at most 25 us each), the
    # hold and the entry (13 us each) and a strobe period allow
    set tcal 3e-6
    set tsleep [expr {$tcal + 4e-6}]
    set tmax 250e-9
    set tlim1 [expr {$tcal + 4e-6 + $codes * 25e-6 + 26e-6 + $period + 5e-6 + $after_strobe}]
    set common [dict create root $root header $::env(SIGNOFF_HEADER) cells $::env(SIGNOFF_NETLIST) \
        kit $dir/kit_cells.spice code0 $code0 cat $cat guard $guard half [num $half] tmax $tmax \
        after $after_strobe]
    set s [dict create dir $dir vdd $vdd vref $vref half $half code0 $code0 cat $cat guard $guard codes $codes \
        tcal $tcal tsleep $tsleep tmax $tmax tlim1 $tlim1 common $common kitfile $kitfile root $root \
        period $period cycle $power::cycle after_strobe $after_strobe brk_step $power::brk_step \
        brk_span $power::brk_span]
    set w [run_whole $s]
    dict with w {}
    figures analog_uw $analog_uw i_vdd_ua $i_vdd i_vref_ua $i_vref rail_mv $rail hold_code $hold \
        stop_code [expr {$hold - $guard}] start_code $code0 cal_codes $cal_codes window_rewrites $rewrites1 \
        cpu_min_whole [expr {$cpu1 / 60.0}]
    set l [run_logic $s]
    dict with l {}
    figures logic_uw $logic_uw i_logic_ua $i_logic i_busy_ua $i_busy i_quiet_ua $i_quiet i_idle_ua $i_idle \
        busy_us $busy_us cells_busy $cells_busy cells_quiet $cells_quiet leak_states $leak_states \
        cpu_min_logic [expr {$cpu_logic / 60.0}]
    figures standby_uw [expr {$analog_uw + $logic_uw}] standby_ua [expr {$i_vdd + $i_vref + $i_logic}] \
        cpu_min [expr {($cpu1 + $cpu_logic) / 60.0}]
}

# run_whole: process 1, the whole circuit; its figures
proc run_whole {s} {
    dict with s {}
    # ---- 1. the whole circuit ----
    lassign [deck_whole [dict merge $common [dict create tcal $tcal tsleep $tsleep tlim $tlim1 \
        table $dir/power_whole.txt marker power_whole:end]]] deck vectors
    spit $dir/power_whole.sp $deck
    lassign [checked $dir power_whole power_whole:end [expr {[llength $vectors] + 1}]] w cpu1
    # columns: time, i(vvdd), i(vvref), vddr, vtgt, sleep, cal_done, cal_err, strobe, cwr, bleed, boost, code4..0
    set tn [lindex [dict get $w rows] end 0]
    if {[value_at $w 7 $tn] > $half} {
        error "power_whole: the calibration ended with CAL_ERR (code [code_at $w {12 13 14 15 16} $half $tn], from $code0)"
    }
    lassign [extremes $w 4 $tcal $tn] lo hi
    if {$lo < 0.19 || $hi > 0.83} {
        error "power_whole: VTGT left 0.19 to 0.83 V ([format %.3f $lo] to [format %.3f $hi] V) after CAL"
    }
    lassign [extremes $w 3 2e-6 $tn] lo hi
    if {$hi > 1.02 * $vdd} { error "power_whole: VDDR rose to [format %.3f $hi] V, above VDD" }
    set done [crossings $w 6 $half rise $tcal $tn]
    if {[llength $done] == 0} { error "power_whole: the calibration did not finish within $codes codes (POWER_CODE0 nearer the stop)" }
    set tdone [lindex $done 0]
    set cal_codes [llength [crossings $w 8 $half rise $tcal $tdone]]
    set edges [crossings $w 8 $half rise $tdone $tn]
    if {[llength $edges] == 0} { error "power_whole: no standby strobe after CAL_DONE" }
    set tfrom [entry_end $w 10 $half [lindex $edges 0]]
    if {[catch {strobe_window $w 8 $half $tfrom $period $after_strobe} win]} { error "power_whole: $win" }
    lassign $win ts1 t0 t1
    lassign [standby_checks $w power_whole $half {5 10 9 {12 13 14 15 16}} $t0 $t1] hold rewrites1
    if {$rewrites1 == 0} { error "power_whole: no canary rewrite in the window (calibration's test in standby, review L2)" }
    set i_vdd [expr {-1e6 * [average $w 1 $t0 $t1]}]
    set i_vref [expr {-1e6 * [average $w 2 $t0 $t1]}]
    set rail [expr {1e3 * [average $w 3 $t0 $t1]}]
    set analog_uw [expr {$i_vdd * $vdd + $i_vref * $vref}]
    return [dict create i_vdd $i_vdd i_vref $i_vref rail $rail analog_uw $analog_uw hold $hold \
        rewrites1 $rewrites1 cal_codes $cal_codes cpu1 $cpu1]
}

# run_logic: processes 2 to 4, the logic alone; its figures
proc run_logic {s} {
    dict with s {}
    set net [logic_netlist [slurp $root/build/synth/gladrv_logic.spice]]
    set kpins [kit_pins [slurp $kitfile]]
    set map [logic_map [slurp $root/netlist/logic_cells.sp] [dict get $net ports]]
    set inv {}
    dict for {n p} $map { dict set inv $p $n }

    # ---- the gate-level run: reset, entry and two standby periods ----
    set kitv $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set tgate [expr {20e-6 + 2 * $period + 10e-6}]
    spit $dir/power_gates.v [gate_verilog $net $kpins]
    spit $dir/power_gates_bench.v [gate_bench $net $map [standby_inputs $code0 $cat $guard] $tgate $dir/power_gates.vcd]
    file delete -force $dir/power_gates.vcd
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#1} -s power_gate_bench -o $dir/power_gates.vvp \
            $kitv/primitives.v $kitv/sky130_fd_sc_hd.v $dir/power_gates.v $dir/power_gates_bench.v \
            > $dir/power_gates.log 2>@1} msg]} { error "the gate-level netlist did not compile, see $dir/power_gates.log" }
    if {[catch {exec vvp -n $dir/power_gates.vvp >> $dir/power_gates.log 2>@1} msg]} {
        error "the gate-level run failed, see $dir/power_gates.log"
    }
    set changes [read_vcd $dir/power_gates.vcd]
    set bl [bursts $changes [gated_clocks $net] $cycle]
    if {[catch {stretches $net $kpins $changes $bl $period $cycle} st]} { error "power_gates: $st" }
    lassign $st ta tb busy quiet
    set tq [expr {$ta + $period}]
    # the busy stretch holds the standby test: one rewrite and one strobe
    foreach {pin what} {cwr_o "canary rewrite" strobe_o strobe} {
        set p [dict get $map $pin]
        set n [llength [lmap c [dict get $changes $p] {
            if {[lindex $c 1] eq "1" && [lindex $c 0] > $ta && [lindex $c 0] < $tb} { lindex $c 0 } else continue
        }]]
        if {$n != 1} { error "power_gates: $n [set what]s in the standby test ([num [expr {$ta * 1e6}]] to [num [expr {$tb * 1e6}]] us), not one" }
    }
    set all {}
    for {set i 0} {$i < [llength [dict get $net cells]]} {incr i} { lappend all $i }
    set idle_busy [lmap i $all { if {$i in $busy} continue; set i }]
    set idle_quiet [lmap i $all { if {$i in $quiet} continue; set i }]

    # ---- 2 and 3: the two stretches ----
    set logic [dict merge $common [dict create net $net kpins $kpins map $map changes $changes \
        phase [expr {0.25 * $cycle}] cycle $cycle step $brk_step span $brk_span]]
    set cpu 0.0
    set figs {}
    foreach {name what idx t0 t1} [list power_busy "the busy stretch (the standby test)" $busy $ta $tb \
                                        power_quiet "the quiet stretch (tracking)" $quiet $tb $tq] {
        lassign [deck_stretch [dict merge $logic [dict create name $name what $what idx $idx t0 $t0 \
            tlen [expr {$t1 - $t0}] table $dir/$name.txt marker $name:end]]] deck vectors
        spit $dir/$name.sp $deck
        lassign [checked $dir $name $name:end [expr {[llength $vectors] + 1}]] tbl c
        set cpu [expr {$cpu + $c}]
        set bad [check_stretch $tbl $changes $t0 $half $cycle]
        if {$bad ne ""} { error "$name: the transistor-level logic parts from the gate-level run: $bad" }
        set tn [lindex [dict get $tbl rows] end 0]
        if {abs($tn - ($t1 - $t0)) > 1e-9} { error "$name: the table ends at [num $tn] s, not [num [expr {$t1 - $t0}]] s" }
        dict set figs $name [expr {-[average $tbl 1 0 $tn]}]
    }

    # ---- 4: the idle cells' leakage, by state ----
    set sb [cell_states $net $kpins $changes $idle_busy $ta]
    set sq [cell_states $net $kpins $changes $idle_quiet $tb]
    set states [lsort -unique [concat [dict keys $sb] [dict keys $sq]]]
    set tleak 2e-6
    lassign [deck_leak [dict merge $common [dict create name power_leak kpins $kpins states $states \
        tlen $tleak table $dir/power_leak.txt marker power_leak:end]]] deck vectors
    spit $dir/power_leak.sp $deck
    lassign [checked $dir power_leak power_leak:end [expr {[llength $vectors] + 1}]] tbl c
    set cpu [expr {$cpu + $c}]
    set lk [leak_currents $tbl $states $tleak]
    set leak_busy [weighted $sb $lk]
    set leak_quiet [weighted $sq $lk]

    # ---- the period's charge, over the period ----
    set tbusy [expr {$tb - $ta}]
    set tquiet [expr {$tq - $tb}]
    set i_busy [dict get $figs power_busy]
    set i_quiet [dict get $figs power_quiet]
    set i_logic [period_current [list [expr {$i_busy + $leak_busy}] $tbusy [expr {$i_quiet + $leak_quiet}] $tquiet] $period]
    set i_idle [period_current [list $leak_busy $tbusy $leak_quiet $tquiet] $period]
    return [dict create i_logic [expr {1e6 * $i_logic}] logic_uw [expr {1e6 * $i_logic * $vdd}] \
        i_busy [expr {1e6 * $i_busy}] i_quiet [expr {1e6 * $i_quiet}] \
        i_idle [expr {1e6 * $i_idle}] \
        busy_us [expr {1e6 * $tbusy}] cells_busy [llength $busy] cells_quiet [llength $quiet] \
        leak_states [llength $states] cpu_logic $cpu]
}

# figures: print "name = number" lines, each as soon as its process has given it (a run that fails
# later still shows what it measured in its log)
proc figures {args} {
    foreach {name value} $args { puts "$name = [format %.4g $value]" }
    flush stdout
}

# main: the bench; any problem ends it with a line that says why and a non-zero exit
proc main {argv} {
    if {[catch {bench $argv} msg]} {
        puts "power: $msg"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    main $::argv
}
