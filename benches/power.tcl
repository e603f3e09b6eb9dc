# power: the retention domain's standby power, from VDD and VREF, over one 100 us strobe period
# (rows standby_power at tt, standby_current_fast at ff; design review L6). A command bench: the
# sign-off tool runs it once per corner from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST (the leaf cells), SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_CORNER set.
#
# Three ngspice processes, one after the other, each a plain deck written into SIGNOFF_DIR:
#   1. power_whole.sp: the whole circuit (netlist/gladrv_core.sp at the deck's top with the regulator,
#      canary bank and array) and the logic co-simulated (netlist/logic_cosim.sp, Icarus in d_cosim):
#      supply ramp, reset, calibration (category CAT, guard GUARD, from CODE0), SLEEP raised while the
#      calibration runs, so that ctrl enters standby from the calibrated hold as soon as it is done,
#      then standby until its first strobe and 10 us beyond. The co-simulated logic draws no current;
#      the kit buffers at the logic boundary are in the analog netlist and count.
#   2. power_logic.sp and 3. power_static.sp: the synthesised logic alone at transistor level
#      (build/synth/gladrv_logic.spice) in the standby state: CLK stopped, CLK_AO at 1 MHz, SLEEP high; a
#      reset with SLEEP already high puts ctrl through its (uncalibrated) standby entry into tracking with
#      the prescaler running, and the run goes on to its first strobe and 10 us beyond. A gate-level run
#      of the same netlist in Icarus names the cells that switch after the reset; 2 simulates those (with
#      the whole circuit's output buffers as their load, on a supply of their own: they count in 1),
#      3 the others, which hold their state and draw leakage only (see "The logic alone" below).
# Each window is exactly one strobe period, 100 us, ending 10 us after its standby strobe; it must hold
# that one strobe, no bleed and one code (standby is periodic). The figures:
#   standby_uw, standby_ua   the whole domain, VDD and VREF (power; current)
#   analog_uw, i_vdd_ua, i_vref_ua, rail_mv, hold_code, stop_code   process 1 (rail_mv: VDDR averaged
#                            in the window), start_code, cal_codes (codes strobed in the calibration)
#   logic_uw, i_logic_ua     processes 2 and 3 (i_switch_ua, i_hold_ua apart; cells_switching)
#   window_rewrites          canary rewrites in process 1's window (1: calibration's test, review L2)
#   cpu_min                  CPU minutes of the three (cpu_min_whole, cpu_min_logic apart)
# Every process's log is read (check_log): any ngspice or co-simulation error, a missing output or an
# event not found fails the run with a line that says why.
#
# Parameters (command line key=value, else environment POWER_<KEY>, else the default): cat (3), guard
# (1), code0 (the default per corner below: one code above the stop found at that corner by a run of this
# bench, so the calibration passes one code and stops at the next; each further code costs about 20 us
# of simulation), codes (6: the most codes the run allows the calibration before it fails).

namespace eval power {
    variable period 100e-6      ;# standby strobe period (10 kHz)
    variable after_strobe 10e-6 ;# the window ends this long after its strobe
    # CODE0 a corner: stop + 1 as found by this bench (category 3, guard 1, schematic, no mismatch)
    variable code0_default {tt 12 ss 19 ff 13 sf 13 fs 15}
}

# ---------------------------------------------------------------------------------------------------
# Logs and tables (tests/power.test)

# check_log: the problems in one ngspice process's log, as a list of lines (empty: clean). A missing
# log, a log without the deck's closing marker line, ngspice errors, and the co-simulation's errors
# ("time reversal", "behind vtime", events in the past, impossible delays) are problems.
proc check_log {path marker} {
    if {![file readable $path]} { return [list "no log $path"] }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {}
    set seen 0
    foreach line [split $text \n] {
        if {[string trim $line] eq $marker} { set seen 1; continue }
        if {[regexp -nocase {error|time reversal|behind vtime|in the past|impossible delay|aborted|timestep too small|fatal|can not be reused|singular matrix} $line]} {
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

# column: the index of a named column
proc column {tbl name} {
    set i [lsearch -exact [dict get $tbl names] $name]
    if {$i < 0} { error "no column $name in the table" }
    return $i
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
* the domain's currents are read at vvdd and vvref. Static pins are tied to vdd_pin or vss_pin. ----
vvdd vdd_s 0 pwl(0 0 1u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vpinh vdd_pin 0 pwl(0 0 1u {vdd})
vpinl vss_pin 0 0
"
}

# the always-on clock, 1 MHz, rising at 0.5 us + k us, through 1 kOhm, in one of two forms:
#   smooth  2 ns edges (10 to 90 %) from a source with no corners (the whole circuit). The co-simulated
#           logic reads the pin through a bridge at the time points the solver has kept; a source with
#           corners would restart the solver's step at each of the run's 280 edges, and the step that
#           crosses an edge is as long as the step limit (the pin carries only its gate estimate).
#   pulse   1 ns linear edges, each corner a breakpoint (the logic at transistor level, whose cells
#           switch on each edge and need the solver's small steps there).
proc clock_ao {form {node clk_ao}} {
    if {$form eq "smooth"} {
        set s "bclkao clkao_s 0 v = {vdd}*0.5*(1 + tanh(175*sin(2*pi*1e6*(time - 0.5e-6))))\n"
    } else {
        set s "vclkao clkao_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)\n"
    }
    if {$node eq ""} { return $s }
    return "${s}rclkao clkao_s $node 1k\n"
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
[clock_ao smooth][host_low_pins]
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
echo $marker
.endc
.end
"
    return [list $d $vectors]
}

# ---------------------------------------------------------------------------------------------------
# The logic alone, in two parts. In standby most of the logic never switches (memctl with CLK stopped,
# ctrl's configuration and error paths): a gate-level run of the same synthesised netlist in Icarus,
# on the kit's functional cell models and the same standby inputs, names the cells that switch after
# the reset (any input of theirs changes). Those run as a transient at transistor level
# (power_logic.sp); the others hold their state from the reset on and draw leakage only, which a short
# run of them alone measures (power_static.sp). A net that one part reads from the other is constant
# after the reset, and is held at its value there. The transient's strobe must fall where the
# gate-level run's does.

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

# final_value: a net's last value in the gate-level run (0 or 1)
proc final_value {changes n} {
    if {![dict exists $changes $n]} { error "net $n is not in the gate-level run" }
    set v [lindex [dict get $changes $n] end 1]
    if {$v ni {0 1}} { error "net $n ends at '$v' in the gate-level run" }
    return $v
}

# switching: the nets that change after time tfrom
proc switching {changes tfrom} {
    set out {}
    dict for {n cl} $changes {
        foreach c $cl { if {[lindex $c 0] > $tfrom} { dict set out $n 1; break } }
    }
    return $out
}

# partition: the cells one of whose inputs switches (active) and the others (static), as index lists
proc partition {net pins sw} {
    set active {}
    set static {}
    set i 0
    foreach c [dict get $net cells] {
        lassign [cell_io $pins [lindex $c 1] [lindex $c 2]] in out
        set a 0
        foreach n $in { if {[dict exists $sw $n]} { set a 1; break } }
        lappend [expr {$a ? "active" : "static"}] $i
        incr i
    }
    return [list $active $static]
}

# part_text: the cells of one part, and the bench lines that drive what that part reads from outside
# itself: CLK_AO and RST_N from their sources, every other port and every net of the other part held
# through 1 kOhm at its gate-level value; `also` names nets the deck saves, held the same way when no
# cell of the part drives them
proc part_text {net pins map changes idx also} {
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
    foreach n $also { dict set read $n 1 }
    set top {}
    dict for {n p} $map { dict set top $p $n }
    set hold ""
    foreach n [lsort [dict keys $read]] {
        if {[dict exists $driven $n]} continue
        set name [expr {[dict exists $top $n] ? [dict get $top $n] : $n}]
        if {$name eq "clk_ao"} {
            append hold "rclkao clkao_s $n 1k\n"
        } elseif {$name eq "rst_n"} {
            append hold "rrst rst_s $n 1k\n"
        } else {
            append hold "rh_$n [expr {[final_value $changes $n] ? "vdd_pin" : "vss_pin"}] $n 1k\n"
        }
    }
    return [list $body $hold]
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

# power_logic.sp: process 2, the cells that switch
proc deck_logic {p} {
    dict with p {}
    # the pins the deck saves, by their top-level names, then as the subcircuit's nets
    set pins_saved {sleep strobe_o cwr_o bleed_o boost_o code4_o code3_o code2_o code1_o code0_o}
    set inv $map
    set saved [lmap n $pins_saved { dict get $inv $n }]
    lassign [part_text $net $kpins $map $changes $active $saved] body hold
    # the whole circuit's output buffers on the ports this part drives, on a supply of their own
    set drives {}
    foreach i $active {
        lassign [lindex [dict get $net cells] $i] inst cell nets
        foreach n [lindex [cell_io $kpins $cell $nets] 1] { dict set drives $n 1 }
    }
    set loads ""
    foreach line [split [slurp $root/netlist/gladrv_core.sp] \n] {
        if {[regexp {^xob_(\S+)\s+(\S+_o)\s+vss\s+vss\s+vdd\s+vdd\s+(\S+)\s+(sky130_fd_sc_hd__\S+)\s*$} $line -> name in out cell]} {
            if {![dict exists $inv $in]} { error "output buffer xob_$name reads $in, which is not a logic port" }
            set port [dict get $inv $in]
            if {[dict exists $drives $port]} { append loads "xload_$name $port vss vss vdd_load vdd_load ${out}_load $cell\n" }
        }
    }
    set vectors [concat {i(vvdd)} [lmap n $saved { string cat "v($n)" }]]
    set d "* power_logic: the synthesised gladrv logic at transistor level, its cells that switch in standby
* (written by benches/power.tcl). [llength $active] of [llength [dict get $net cells]] cells of build/synth/gladrv_logic.spice, named by a gate-level run
* of the same netlist; the nets they read from the other cells and the ports are held at their
* standby values. CLK stopped, CLK_AO at 1 MHz, SLEEP high from the start: a reset takes ctrl through its
* (uncalibrated) standby entry into tracking; the run goes on to its first strobe and 10 us beyond.
* Nets are the subcircuit's: [join [lmap a $pins_saved b $saved { string cat "$a = $b" }] {, }].
.include $header
.include $kit

[supplies]vvload vdd_load 0 pwl(0 0 1u {vdd})
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vdd})
[clock_ao pulse ""]
* ---- ports and nets of the static cells, held at their standby values ----
$hold
* ---- the cells that switch ----
$body
* ---- their load: the whole circuit's output buffers on the ports they drive, on their own supply ----
$loads
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $vectors]
* run to the first strobe of standby, then 10 us beyond it
stop when v([lindex $saved 1]) > $half
tran 10n [num $tlim] 0 [num $tmax] uic
let n_last = length(time) - 1
let t_hit = time\[n_last\]
if t_hit < [num [expr {$tlim - 1e-9}]]
  delete all
  let t_stop = t_hit + [num $after]
  stop when time > \$&t_stop
  resume
end
wrdata $table [join $vectors]
echo $marker
.endc
.end
"
    return [list $d $vectors]
}

# power_static.sp: process 3, the cells that hold their state: their leakage from VDD after the reset,
# with ngspice's junction conductance gmin at 1e-15 S (its default of 1e-12 S at each of their
# junctions would add about as much current as they leak)
proc deck_static {p} {
    dict with p {}
    lassign [part_text $net $kpins $map $changes $static {}] body hold
    set d "* power_static: the synthesised gladrv logic at transistor level, its cells that hold their state in
* standby (written by benches/power.tcl): [llength $static] of [llength [dict get $net cells]] cells of build/synth/gladrv_logic.spice. The nets
* they read from the switching cells and the ports are held at their standby values, RST_N low until
* 2 us; their supply current after the reset is their leakage.
.include $header
.include $kit

[supplies]vrst rst_s 0 pwl(0 0 2u 0 2.001u {vdd})
* ---- ports and nets of the switching cells, held at their standby values ----
$hold
* ---- the cells that hold ----
$body
.options klu gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vvdd)
tran 10n [num $tlim] 0 [num $tmax] uic
wrdata $table i(vvdd)
echo $marker
.endc
.end
"
    return [list $d {i(vvdd)}]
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

    # the kit logic cells both decks use, from the kit's cell SPICE file
    set kitfile $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set names [kit_names "[slurp $root/netlist/gladrv_core.sp] [slurp $root/build/synth/gladrv_logic.spice]"]
    spit $dir/kit_cells.spice "* kit logic cells used by power_whole.sp and power_logic.sp, from $kitfile\n[kit_cells $kitfile $names]"

    # timing: reset until 2 us, CAL at 3 us, SLEEP at 7 us; the run stops 10 us past the first standby
    # strobe, and no later than a calibration of `codes` codes (at most 25 us each), the hold and the
    # entry (13 us each) and a strobe period allow
    set tcal 3e-6
    set tsleep [expr {$tcal + 4e-6}]
    set tmax 250e-9
    set tlim1 [expr {$tcal + 4e-6 + $codes * 25e-6 + 26e-6 + $period + 5e-6 + $after_strobe}]
    set tlim2 [expr {2e-6 + 20e-6 + $period + 5e-6 + $after_strobe}]
    set common [dict create root $root header $::env(SIGNOFF_HEADER) cells $::env(SIGNOFF_NETLIST) \
        kit $dir/kit_cells.spice code0 $code0 cat $cat guard $guard half [num $half] tmax $tmax \
        after $after_strobe]
    set s [dict create dir $dir vdd $vdd vref $vref half $half code0 $code0 cat $cat guard $guard codes $codes \
        tcal $tcal tsleep $tsleep tmax $tmax tlim1 $tlim1 tlim2 $tlim2 common $common kitfile $kitfile root $root \
        period $period after_strobe $after_strobe]
    set r [dict merge [run_whole $s] [run_logic $s]]
    report $r $guard $code0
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
    set i_vdd [expr {-1e6 * [average $w 1 $t0 $t1]}]
    set i_vref [expr {-1e6 * [average $w 2 $t0 $t1]}]
    set rail [expr {1e3 * [average $w 3 $t0 $t1]}]
    set analog_uw [expr {$i_vdd * $vdd + $i_vref * $vref}]
    return [dict create i_vdd $i_vdd i_vref $i_vref rail $rail analog_uw $analog_uw hold $hold \
        rewrites1 $rewrites1 cal_codes $cal_codes cpu1 $cpu1]
}

# run_logic: processes 2 and 3, the logic alone; their figures
proc run_logic {s} {
    dict with s {}
    # ---- 2. the logic alone: which cells switch (gate level), then those cells, then the others ----
    set net [logic_netlist [slurp $root/build/synth/gladrv_logic.spice]]
    set kpins [kit_pins [slurp $kitfile]]
    set map [logic_map [slurp $root/netlist/logic_cells.sp] [dict get $net ports]]
    set kitv $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    spit $dir/power_gates.v [gate_verilog $net $kpins]
    spit $dir/power_gates_bench.v [gate_bench $net $map [standby_inputs $code0 $cat $guard] $tlim2 $dir/power_gates.vcd]
    file delete -force $dir/power_gates.vcd
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL {-DUNIT_DELAY=#1} -s power_gate_bench -o $dir/power_gates.vvp \
            $kitv/primitives.v $kitv/sky130_fd_sc_hd.v $dir/power_gates.v $dir/power_gates_bench.v \
            > $dir/power_gates.log 2>@1} msg]} { error "the gate-level netlist did not compile, see $dir/power_gates.log" }
    if {[catch {exec vvp -n $dir/power_gates.vvp >> $dir/power_gates.log 2>@1} msg]} {
        error "the gate-level run failed, see $dir/power_gates.log"
    }
    set changes [read_vcd $dir/power_gates.vcd]
    set sw [switching $changes 2.1e-6]
    lassign [partition $net $kpins $sw] active static
    set strobe_port [dict get $map strobe_o]
    set gate_strobes [lmap c [dict get $changes $strobe_port] {
        if {[lindex $c 1] eq "1" && [lindex $c 0] > 2.1e-6} { lindex $c 0 } else continue
    }]
    if {[llength $gate_strobes] == 0} { error "power_gates: no standby strobe in the gate-level run" }
    set logic [dict merge $common [dict create net $net kpins $kpins map $map changes $changes]]

    lassign [deck_logic [dict merge $logic [dict create active $active tlim $tlim2 \
        table $dir/power_logic.txt marker power_logic:end]]] deck vectors
    spit $dir/power_logic.sp $deck
    lassign [checked $dir power_logic power_logic:end [expr {[llength $vectors] + 1}]] g cpu2
    # columns: time, i(vvdd), sleep, strobe, cwr, bleed, boost, code4..code0
    set tn [lindex [dict get $g rows] end 0]
    set edges [crossings $g 3 $half rise 0 $tn]
    if {[llength $edges] == 0} { error "power_logic: no standby strobe" }
    if {abs([lindex $edges 0] - [lindex $gate_strobes 0]) > 0.5e-6} {
        error "power_logic: its strobe ([num [lindex $edges 0]] s) is not the gate-level run's ([num [lindex $gate_strobes 0]] s)"
    }
    set tfrom [entry_end $g 5 $half [lindex $edges 0]]
    if {[catch {strobe_window $g 3 $half $tfrom $period $after_strobe} win]} { error "power_logic: $win" }
    lassign $win ts2 t0 t1
    lassign [standby_checks $g power_logic $half {2 5 4 {7 8 9 10 11}} $t0 $t1] hold2 rewrites2
    set i_switch [expr {-1e6 * [average $g 1 $t0 $t1]}]

    lassign [deck_static [dict merge $logic [dict create static $static tlim 4e-6 tmax $tmax \
        table $dir/power_static.txt marker power_static:end]]] deck vectors
    spit $dir/power_static.sp $deck
    lassign [checked $dir power_static power_static:end 2] s cpu3
    set i_hold [expr {-1e6 * [average $s 1 3e-6 4e-6]}]
    set i_logic [expr {$i_switch + $i_hold}]
    set logic_uw [expr {$i_logic * $vdd}]
    return [dict create i_switch $i_switch i_hold $i_hold i_logic $i_logic logic_uw $logic_uw \
        cells_switching [llength $active] cpu2 $cpu2 cpu3 $cpu3]
}

# report: the figures, as "name = number"
proc report {r guard code0} {
    dict with r {}
    if {$rewrites1 == 0} {
        puts "power: note: no canary rewrite in the standby period (ctrl strobes in standby without calibration's rewrite and dwell, review L2)"
    }
    foreach {name value} [list \
        standby_uw [expr {$analog_uw + $logic_uw}] standby_ua [expr {$i_vdd + $i_vref + $i_logic}] \
        analog_uw $analog_uw logic_uw $logic_uw i_vdd_ua $i_vdd i_vref_ua $i_vref i_logic_ua $i_logic \
        i_switch_ua $i_switch i_hold_ua $i_hold cells_switching $cells_switching \
        rail_mv $rail hold_code $hold stop_code [expr {$hold - $guard}] start_code $code0 cal_codes $cal_codes \
        window_rewrites $rewrites1 cpu_min [expr {($cpu1 + $cpu2 + $cpu3) / 60.0}] \
        cpu_min_whole [expr {$cpu1 / 60.0}] cpu_min_logic [expr {($cpu2 + $cpu3) / 60.0}]] {
        puts "$name = [format %.4g $value]"
    }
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
