# standby: the standby tracking loop over five strobe periods (second design review L2, first review R5
# and R6). A command bench: the sign-off tool runs it once per corner from the project's root with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (the leaf cells), SIGNOFF_VDD, SIGNOFF_VREF, SIGNOFF_TEMP
# set. It writes plain ngspice decks into SIGNOFF_DIR, runs them one after the other (ngspice -b), reads
# every log, and prints the figures as "name = number".
#
# The circuit: the regulator (netlist/regulator.sp), the canary bank (netlist/canary_bank.sp) and the
# logic co-simulated (netlist/logic_cosim.sp, ctrl and memctl in Icarus through d_cosim), with the kit
# buffers of netlist/gladrv_core.sp at the logic boundary for every signal that the regulator and the
# canaries use. In place of the 16x16 array: 16 bitcell leaves on VDDR (bitlines at the rail and word
# lines low, as the precharge and the word-line drivers hold them in standby, states set during reset)
# and a bench current sink for the rest of the array's standby current, an estimate that this bench
# takes from the real array (process 1) and prints as i_rest_na.
#
# Processes:
#   1. leak.sp: the real array (array.sp with its periphery, standby inputs) and the 16-cell bank, each
#      at the two hold rails (tap 10 + CODE0 - 2 + G, and tap 10 + CODE0 - 2), cells set to a
#      checkerboard and bitlines to the rail by .ic, a 6 us transient from those states (uic; an
#      operating point of the bistable array took over 3 CPU minutes): the sink for the rest of the
#      array is I(array) - I(16 cells) at each rail, averaged over 5.5 to 6 us. No co-simulated logic.
#   2. run_g.sp, guard G, and 3. run_g0.sp, guard 0: a supply ramp from zero (uic: no operating point),
#      reset, CAL (category c, CODE0), SLEEP high during the calibration, so that ctrl enters standby from
#      the calibrated hold, then five standby strobe periods, each with ctrl's rewrite, 10 us dwell and
#      strobe.
# Figures: code_raises (run 2: code raises over the five standby strobes; expected 0), code_raises_g0
# (run 3, the hold on the failing code: expected exactly 1, at the first strobe), hold_code and
# hold_code_g0 (the held code at the first standby strobe), final_code, final_code_g0, start_code,
# stop_code (and _g0), rail_mv and rail_mv_g0 (VDDR averaged over 7 us before the last standby test's
# rewrite), canary_min_mv and canary_min_mv_g0 (q - qb of category c at the standby strobes, the
# lowest), i_rest_na, i_rest_na_g0, cpu_leak_s, cpu_g_s, cpu_g0_s (CPU seconds of each process).
# The run fails (exit 1, a line saying why) on any ngspice or co-simulation error in a log, a log cut
# short, a missing table, a calibration that errs or does not end, fewer than five standby strobes, a
# standby strobe with no rewrite 11.9 to 12.1 us before it, a CWR or STROBE pulse not 0.9 to 1.1 us
# wide (an event of the co-simulation lost or late), ALARM, a code that falls, or VTGT outside 0.19
# to 0.83 V after reset (review L3).
#
# Parameters (command-line key=value, else environment STANDBY_<KEY>, else the default): cat (3),
# guard (1), code0 (per corner below: two codes above the stop that this bench found at that corner),
# codes (4: calibration codes the run's length allows for, besides the hold step), deftol (0; 1 runs
# the transients at ngspice's default tolerances, review L9).
#
# Tolerances: reltol 1e-4, abstol 1e-15, chgtol 1e-17, the canary benches' (design review L9; canary
# notes, item 8), or with deftol=1 ngspice's defaults; both with method gear (trapezoidal integration
# rings on the logic's edges, and its rejected steps make the co-simulation report "time reversal"),
# xtrtol 7 (XSPICE would lower trtol to 1), KLU and steps of at most 100 ns.

namespace eval standby {
    variable period 100e-6       ;# standby strobe period
    variable test_lead 12e-6     ;# the rewrite (CWR rising) comes this long before its strobe
    variable marker "standby deck done"
    # CODE0 per corner: the stop found by this bench at that corner (category 3, no mismatch) plus two
    variable code0_default {tt 14 ss 20 ff 14 sf 14 fs 16}
}

# ---------------------------------------------------------------------------------------------------
# Measurement (tests/standby.test): every proc returns a figure or raises an error that names what is
# missing or wrong; none returns a default in place of a figure.

# check_log: fails on a missing log, a log without the deck's closing marker line (the run was cut
# short), and any line that reports an ngspice error, a failed measure, a step too small, or a
# co-simulation fault (time reversal, behind vtime, a VVP that can not be reused). Returns the text.
proc standby::check_log {path marker} {
    if {![file readable $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)time reversal}
        {(?i)behind vtime}
        {(?i)can not be reused}
        {(?i)measure.*failed}
        {(?i)no such vector}
        {(?i)singular matrix}
        {(?i)aborted}
        {(?i)fatal}
    }
    set n 0
    set seen 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq $marker} { set seen 1; continue }
        foreach re $bad {
            if {[regexp $re $line]} { error "[file tail $path] line $n: [string trim $line]" }
        }
    }
    if {!$seen} { error "[file tail $path]: the run did not reach its end (no '$marker' line)" }
    return $text
}

# read_table: a table written by wrdata (wr_singlescale, wr_vecnames): a line of names, then a line of
# numbers a point, time first and never decreasing. Returns a dict name -> list of values.
proc standby::read_table {path} {
    if {![file readable $path]} { error "no table $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 3} { error "table $path holds no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    foreach name $names { set col($name) {} }
    set row 1
    set tprev -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $n} { error "table $path line $row: [llength $fields] fields, expected $n" }
        foreach name $names v $fields {
            if {![string is double -strict $v]} { error "table $path line $row: '$v' is not a number" }
            lappend col($name) $v
        }
        set t [lindex $fields 0]
        if {$t < $tprev} { error "table $path line $row: time goes back ($t after $tprev)" }
        set tprev $t
    }
    set t [dict create]
    foreach name $names { dict set t $name $col($name) }
    return $t
}

# col: the column name of table t
proc standby::col {t name} {
    if {![dict exists $t $name]} { error "table has no column $name" }
    return [dict get $t $name]
}

# value_at: waveform ys at time t0, linear between samples; t0 must lie inside the run
proc standby::value_at {times ys t0} {
    if {$t0 < [lindex $times 0] || $t0 > [lindex $times end]} {
        error "time [format %.4g $t0] s is outside the run ([lindex $times 0] to [lindex $times end] s)"
    }
    set i 0
    foreach t $times {
        if {$t >= $t0} break
        incr i
    }
    if {$i == 0} { return [lindex $ys 0] }
    set t1 [lindex $times $i]
    set t2 [lindex $times [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    set y2 [lindex $ys [expr {$i - 1}]]
    if {$t1 == $t2} { return $y1 }
    return [expr {$y2 + ($y1 - $y2) * ($t0 - $t2) / ($t1 - $t2)}]
}

# average: time average of ys over [ta, tb], trapezoids, ends interpolated
proc standby::average {times ys ta tb} {
    if {!($tb > $ta)} { error "empty averaging window" }
    set pts [list [list $ta [value_at $times $ys $ta]]]
    foreach t $times y $ys {
        if {$t > $ta && $t < $tb} { lappend pts [list $t $y] }
    }
    lappend pts [list $tb [value_at $times $ys $tb]]
    set area 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] t0 y0
        lassign [lindex $pts $i] t1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# extremes: the lowest and highest sample of ys in [ta, tb]
proc standby::extremes {times ys ta tb} {
    set lo {}
    set hi {}
    foreach t $times y $ys {
        if {$t < $ta || $t > $tb} continue
        if {$lo eq "" || $y < $lo} { set lo $y }
        if {$hi eq "" || $y > $hi} { set hi $y }
    }
    if {$lo eq ""} { error "no sample in \[[format %.4g $ta], [format %.4g $tb]\] s" }
    return [list $lo $hi]
}

# crossings: times at which ys crosses level in direction dir (rise or fall) inside [ta, tb]
proc standby::crossings {times ys level dir {ta -1e99} {tb 1e99}} {
    if {$dir ni {rise fall}} { error "direction must be rise or fall, not $dir" }
    set out {}
    set tp {}
    foreach t $times y $ys {
        if {$tp ne ""} {
            set up [expr {$yp < $level && $y >= $level}]
            set dn [expr {$yp > $level && $y <= $level}]
            if {($dir eq "rise" && $up) || ($dir eq "fall" && $dn)} {
                set tc [expr {$tp + ($level - $yp) * ($t - $tp) / ($y - $yp)}]
                if {$tc >= $ta && $tc <= $tb} { lappend out $tc }
            }
        }
        set tp $t
        set yp $y
    }
    return $out
}

# bus_at: a bus of logic pins (waveforms, most significant first) at time t0 against threshold thr
proc standby::bus_at {times wires t0 thr} {
    set v 0
    foreach ys $wires {
        set v [expr {($v << 1) | ([value_at $times $ys $t0] > $thr ? 1 : 0)}]
    }
    return $v
}

# strobe_tests: the standby tests: the first n strobes (rising edges of strobe) after tfrom, each of
# which must have a canary rewrite (a rising edge of cwr) between lead_lo and lead_hi before it, and no
# other rewrite between it and the strobe before it. Returns the n strobe times.
proc standby::strobe_tests {times strobe cwr thr tfrom n lead_lo lead_hi} {
    set s [crossings $times $strobe $thr rise $tfrom]
    if {[llength $s] < $n} {
        error "[llength $s] standby strobes after [format %.4g $tfrom] s, expected $n"
    }
    set s [lrange $s 0 [expr {$n - 1}]]
    set w [crossings $times $cwr $thr rise $tfrom]
    set prev $tfrom
    set k 0
    foreach ts $s {
        incr k
        set mine {}
        foreach tw $w {
            if {$tw > $prev && $tw < $ts} { lappend mine $tw }
        }
        if {[llength $mine] != 1} {
            error "standby strobe $k at [format %.4g $ts] s: [llength $mine] canary rewrites since the last, expected 1"
        }
        set lead [expr {$ts - [lindex $mine 0]}]
        if {$lead < $lead_lo || $lead > $lead_hi} {
            error "standby strobe $k at [format %.4g $ts] s: rewrite [format %.3g [expr {$lead * 1e6}]] us before it, expected [format %.3g [expr {$lead_lo * 1e6}]] to [format %.3g [expr {$lead_hi * 1e6}]] us"
        }
        set prev $ts
    }
    return $s
}

# check_pulses: every high pulse of logic waveform ys (rising then falling through thr) that starts in
# [ta, tb] lasts wlo to whi; a pulse still high at the end of the run fails too. ctrl's CWR and STROBE
# are one CLK_AO cycle wide: a pulse of another width is an event of the co-simulation that went
# missing or came late. Returns the number of pulses.
proc standby::check_pulses {times ys thr ta tb wlo whi what} {
    set up [crossings $times $ys $thr rise $ta $tb]
    set dn [crossings $times $ys $thr fall $ta]
    set n 0
    foreach tr $up {
        incr n
        set tf {}
        foreach x $dn { if {$x > $tr} { set tf $x; break } }
        if {$tf eq ""} { error "$what pulse $n at [format %.4g $tr] s never ends" }
        set w [expr {$tf - $tr}]
        if {$w < $wlo || $w > $whi} {
            error "$what pulse $n at [format %.4g $tr] s lasts [format %.3g [expr {$w * 1e6}]] us, expected [format %.3g [expr {$wlo * 1e6}]] to [format %.3g [expr {$whi * 1e6}]] us"
        }
    }
    return $n
}

# code_raises: the code (bus of 5 waveforms, most significant first) at each standby strobe and `after`
# past the last one (past its evaluation). Each strobe's evaluation may keep the code or raise it by
# one; a fall, or a rise of more than one, fails. Returns {hold raises final}: the code at the first
# strobe, the number of raises, the code after the last evaluation.
proc standby::code_raises {times codewires strobes thr after} {
    if {[llength $strobes] == 0} { error "no standby strobe to count raises over" }
    set pts $strobes
    lappend pts [expr {[lindex $strobes end] + $after}]
    set codes {}
    foreach t $pts { lappend codes [bus_at $times $codewires $t $thr] }
    set raises 0
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set d [expr {[lindex $codes $i] - [lindex $codes [expr {$i - 1}]]}]
        if {$d < 0} { error "the code fell in standby: [join $codes {, }]" }
        if {$d > 1} { error "the code rose by $d at one strobe: [join $codes {, }]" }
        incr raises $d
    }
    return [list [lindex $codes 0] $raises [lindex $codes end]]
}

# code_rail: rail of code k (tap 10 + k of a 45-unit string from vref)
proc standby::code_rail {k vref} { return [expr {(10 + $k) * $vref / 45.0}] }

# ---------------------------------------------------------------------------------------------------
# Decks

proc standby::slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc standby::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# kit_cells: the .subckt blocks of the named kit cells, from the kit's cell SPICE file
proc standby::kit_cells {kitfile names} {
    set text [slurp $kitfile]
    set out "* kit logic cells, copied from $kitfile\n"
    foreach n $names {
        if {![regexp -nocase "\n(\\.subckt $n .*?\n\\.ends)" $text -> body]} { error "kit cell $n is not in $kitfile" }
        append out $body \n
    }
    return $out
}

# the 16 bitcells that stand for the array's cells on VDDR: bitlines at the rail, word lines low
proc standby::cells16 {} {
    set s ".subckt cells16 vddr vss\n"
    for {set k 0} {$k < 16} {incr k} { append s "xb$k vddr vddr vss vddr vss bitcell\n" }
    append s ".ends cells16\n"
    return $s
}

# leak.sp: the array and the 16-cell bank at rails va and vb (process 1)
proc standby::deck_leak {header cells root va vb marker} {
    set d "standby leak: the array's standby current from VDDR against the 16-cell bank's, at [format %.3f $va] and [format %.3f $vb] V
.include $header
.include $cells
.include $root/netlist/column.sp
.include $root/netlist/array.sp
[cells16]
* gmin 1e-15 S: ngspice's default puts 1e-12 S across every junction, as much as the cells' own
* leakage at these rails (benches/array_leak.sp)
.options klu gmin=1e-15
vvdd vdd 0 {vdd}
vvss vss 0 0
"
    foreach {s v} [list a $va b $vb] {
        append d "* ---- rail $s: [format %.3f $v] V ----
vr$s rs_$s 0 $v
* ammeters: the array's current (va$s) and the 16 cells' (vc$s), positive into the load
va$s rs_$s vddr_a$s 0
vc$s rs_$s vddr_c$s 0
xarr$s"
        for {set i 0} {$i < 16} {incr i} { append d " wlin_$s" }
        append d " pre_$s sae_$s wen_$s"
        for {set i 0} {$i < 16} {incr i} { append d " d_$s" }
        for {set i 0} {$i < 16} {incr i} { append d " dout${i}_$s" }
        append d " vddr_a$s vdd vss array
rwl_$s wlin_$s vss 1k
rpre_$s pre_$s vss 1k
rsae_$s sae_$s vss 1k
rwen_$s wen_$s vss 1k
rd_$s d_$s vss 1k
xl$s vddr_c$s vss cells16
"
        set ic {}
        for {set r 0} {$r < 16} {incr r} {
            for {set c 0} {$c < 16} {incr c} {
                set hi [expr {($r + $c) % 2}]
                lappend ic "v(xarr$s.xc$c.xb$r.q)=[expr {$hi ? $v : 0}] v(xarr$s.xc$c.xb$r.qb)=[expr {$hi ? 0 : $v}]"
            }
        }
        for {set k 0} {$k < 16} {incr k} {
            set hi [expr {$k % 2}]
            lappend ic "v(xl$s.xb$k.q)=[expr {$hi ? $v : 0}] v(xl$s.xb$k.qb)=[expr {$hi ? 0 : $v}]"
        }
        # the bitlines start at the rail, where the precharge holds them in standby
        for {set c 0} {$c < 16} {incr c} { lappend ic "v(xarr$s.xc$c.bl)=$v v(xarr$s.xc$c.blb)=$v" }
        foreach {a b} $ic { append d ".ic $a $b\n" }
    }
    append d "
* No operating point (an operating point of this bistable array with .ic took over 3 CPU minutes at
* tt): the transient starts from the .ic states (uic) with VDD and the rails already up. The array's
* current still creeps up for microseconds after such a start (at tt -0.81, 0.19, 0.45, 0.57 nA at 1,
* 2, 3, 4 us); it is averaged over 5.5 to 6 us, and its value at 3.5 to 4 us is printed beside it.
.control
set num_threads=1
save i(vaa) i(vca) i(vab) i(vcb)
tran 1n 6u 0 50n uic
meas tran ia_a avg i(vaa) from=5.5u to=6u
meas tran ic_a avg i(vca) from=5.5u to=6u
meas tran ia_b avg i(vab) from=5.5u to=6u
meas tran ic_b avg i(vcb) from=5.5u to=6u
meas tran ia_a4 avg i(vaa) from=3.5u to=4u
print ia_a ic_a ia_b ic_b ia_a4
echo $marker
.endc
.end
"
    return $d
}

# run_g.sp / run_g0.sp: the transient with the co-simulated logic (processes 2 and 3)
proc standby::deck_tran {header cells root kit code0 cat guard irest tend deftol vectors table marker} {
    set tcal 3.2e-6
    set tsleep 10e-6
    set d "standby transient: calibration (category $cat, guard $guard, from code $code0), SLEEP, five standby strobe periods
* Written by benches/standby.tcl. The regulator, the canary bank and 16 bitcells with the logic
* co-simulated (Icarus in d_cosim) between the kit buffers of netlist/gladrv_core.sp.
.include $header
.include $cells
.include $kit
.include $root/netlist/regulator.sp
.include $root/netlist/canary_bank.sp
.include $root/netlist/logic_cosim.sp
.model gladrv_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$root/build/rtl/gladrv_logic.vvp\"\]
[cells16]
* ---- supplies: ramps from zero through their source impedance ----
vvdd vdd_s 0 pwl(0 0 0.5u {vdd})
rvdd vdd_s vdd 0.5
cvdd vdd 0 2n
vvss vss 0 0
vvref vref_s 0 pwl(0 0 0.5u {vref})
rvref vref_s vref 1k
cvref vref 0 10p
vpinh vdd_pin 0 pwl(0 0 0.5u {vdd})
vpinl vss_pin 0 0

* ---- host pins, each through 1 kOhm with 1 ns edges: reset, CAL, SLEEP (raised during the
* calibration: ctrl enters standby from the calibrated hold), CLK_AO at 1 MHz; CLK stopped ----
vrst rst_s 0 pwl(0 0 2.3u 0 2.301u {vdd})
rrst rst_s rst_n 1k
vcal cal_s 0 pwl(0 0 $tcal 0 [expr {$tcal + 1e-9}] {vdd} [expr {$tcal + 2e-6}] {vdd} [expr {$tcal + 2.001e-6}] 0)
rcal cal_s cal 1k
vsleep sleep_s 0 pwl(0 0 $tsleep 0 [expr {$tsleep + 1e-9}] {vdd})
rsleep sleep_s sleep 1k
vclkao clkao_s 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
rclkao clkao_s clk_ao 1k
"
    append d "* ---- configuration pins: CODE0 = $code0, CAT = $cat, GUARD = $guard; a high pin ramps with VDD ----\n"
    foreach {pin val} [list code0_4 [expr {($code0 >> 4) & 1}] code0_3 [expr {($code0 >> 3) & 1}] \
                           code0_2 [expr {($code0 >> 2) & 1}] code0_1 [expr {($code0 >> 1) & 1}] \
                           code0_0 [expr {$code0 & 1}] cat1 [expr {($cat >> 1) & 1}] cat0 [expr {$cat & 1}] \
                           guard1 [expr {($guard >> 1) & 1}] guard0 [expr {$guard & 1}]] {
        append d "r$pin [expr {$val ? "vdd_pin" : "vss_pin"}] $pin 1k\n"
    }
    append d "* ---- host pins held low: CLK, EN, WE, A, D ----\n"
    set low {clk en we a3 a2 a1 a0}
    for {set i 15} {$i >= 0} {incr i -1} { lappend low d$i }
    foreach p $low { append d "r$p vss_pin $p 1k\n" }
    append d "* the logic's first gate on each host pin: 2 fF (netlist/gladrv_core.sp)\n"
    foreach p [concat {rst_n cal sleep clk_ao code0_4 code0_3 code0_2 code0_1 code0_0 cat1 cat0 guard1 guard0} $low] {
        append d "cin_$p $p vss 2f\n"
    }
    append d "
* ---- logic inputs from the analog blocks, through kit buffers (netlist/gladrv_core.sp) ----
xib_fail3 fail3 vss vss vdd vdd fail3_i sky130_fd_sc_hd__buf_1
xib_fail2 fail2 vss vss vdd vdd fail2_i sky130_fd_sc_hd__buf_1
xib_fail1 fail1 vss vss vdd vdd fail1_i sky130_fd_sc_hd__buf_1
xib_fail0 fail0 vss vss vdd vdd fail0_i sky130_fd_sc_hd__buf_1
xib_abv abv vss vss vdd vdd abv_i sky130_fd_sc_hd__buf_1
* the sense amplifiers' buffered outputs (no array here): held low, as in standby
"
    for {set i 15} {$i >= 0} {incr i -1} { append d "rdout$i dout${i}_i vss_pin 1k\n" }
    append d "
* ---- logic outputs into kit buffers (netlist/gladrv_core.sp), the ones the regulator and the canaries
* use and the host's flags; memctl's outputs (word lines, precharge, data) drive nothing here ----
xob_code4 code4_o vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xob_code3 code3_o vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xob_code2 code2_o vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xob_code1 code1_o vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xob_code0 code0_o vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xob_sw_on sw_on_o vss vss vdd vdd sw_n sky130_fd_sc_hd__inv_2
xob_bleed bleed_o vss vss vdd vdd bleed sky130_fd_sc_hd__buf_2
xob_boost boost_o vss vss vdd vdd boost sky130_fd_sc_hd__buf_2
xob_cwr cwr_o vss vss vdd vdd cwr sky130_fd_sc_hd__buf_2
xob_cwr_n cwr_o vss vss vdd vdd cwr_n sky130_fd_sc_hd__inv_2
xob_strobe strobe_o vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xob_cal_done cal_done_o vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
xob_cal_err cal_err_o vss vss vdd vdd cal_err sky130_fd_sc_hd__buf_2
xob_alarm alarm_o vss vss vdd vdd alarm sky130_fd_sc_hd__buf_2
xob_ready ready_o vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
* the host's input load on its flags
ccal_done cal_done 0 5f
ccal_err cal_err 0 5f
calarm alarm 0 5f
cready ready 0 5f

* ---- the retention regulator and the canary bank (the levels of netlist/gladrv_core.sp) ----
xreg vdd vss vref code0 code1 code2 code3 code4 boost bleed sw_n vddr vctrl1 vctrl2 vctrl3 vbn abv
+ regulator
xcan vddr vdd vss vctrl1 vctrl2 vctrl3 vbn cwr cwr_n strobe fail0 fail1 fail2 fail3 canary_bank

* ---- the array's load on VDDR: 16 bitcells, and a bench sink for the other 240 cells and the
* periphery: [format %.3f [expr {$irest * 1e9}]] nA, the array's standby current minus the 16 cells' at this run's hold
* rail (process 1, leak.sp), ramped in with the supply. The cells' states are set while RST_N is low
* by bench switches (1 kOhm) that tie one storage node of each to ground; released at 2 us. ----
xl vddr vss cells16
irest vddr vss pwl(0 0 0.5u [format %.6g $irest])
.model sw_set sw vt=0.9 vh=0.1 ron=1k roff=1e15
vhold hold 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
"
    for {set k 0} {$k < 16} {incr k} {
        append d "sl$k xl.xb$k.[expr {$k % 2 ? "qb" : "q"}] vss hold 0 sw_set\n"
    }
    # xtrtol=7: XSPICE lowers trtol to 1 when the circuit holds event devices (d_cosim, bridges), which
    # multiplies the time points; 7 is ngspice's own default (as benches/retain.tcl)
    if {$deftol} {
        append d "\n* ngspice's default tolerances (review L9)\n.options klu method=gear xtrtol=7\n"
    } else {
        append d "\n* the canary benches' tolerances (review L9): the canaries' nodes hold about 1 fC\n"
        append d ".options klu method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 xtrtol=7\n"
    }
    append d "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save [join $vectors]
tran 10n [format %.4g $tend] 0 100n uic
wrdata $table [join $vectors]
echo $marker
.endc
.end
"
    return $d
}

# run one ngspice process on deck name.sp in the current folder, log name.log, CPU time by GNU time
# into name.time; every log is read in full. Returns the CPU seconds (user + system).
proc standby::run_deck {name marker args} {
    if {[catch {exec /usr/bin/time -o $name.time -f "%U %S" ngspice -b $name.sp > $name.log 2>@1} msg]} {
        if {[catch {check_log $name.log $marker} why]} { error "ngspice $name.sp failed: $why" }
        error "ngspice $name.sp failed ($msg); see $name.log"
    }
    check_log $name.log $marker
    foreach out $args {
        if {![file exists $out] || [file size $out] == 0} { error "$name.sp wrote no $out; see $name.log" }
    }
    set tl [regexp -all -inline {[0-9.]+} [slurp $name.time]]
    if {[llength $tl] < 2} { error "no CPU time in $name.time" }
    return [expr {[lindex $tl end-1] + [lindex $tl end]}]
}

# the figures of one transient run: a dict
proc standby::measure {table vdd cat tcal} {
    set t [read_table $table]
    set tm [col $t time]
    set half [expr {$vdd / 2.0}]
    set code_w {}
    foreach b {4 3 2 1 0} { lappend code_w [col $t v(code$b)] }
    set tend [lindex $tm end]
    lassign [extremes $tm [col $t v(xreg.xcore.vtgt)] $tcal $tend] lo hi
    if {$lo < 0.19 || $hi > 0.83} {
        error "VTGT left 0.19 to 0.83 V: [format %.3f $lo] to [format %.3f $hi] V"
    }
    set done [crossings $tm [col $t v(cal_done)] $half rise $tcal]
    if {[llength $done] == 0} { error "the calibration did not end (no CAL_DONE)" }
    set t_done [lindex $done 0]
    lassign [extremes $tm [col $t v(cal_err)] $tcal $tend] - err_hi
    if {$err_hi > $half} { error "the calibration ended in CAL_ERR" }
    lassign [extremes $tm [col $t v(alarm)] $tcal $tend] - al_hi
    if {$al_hi > $half} { error "ALARM rose in standby" }
    set cal_strobes [crossings $tm [col $t v(strobe)] $half rise $tcal $t_done]
    if {[llength $cal_strobes] < 2} { error "[llength $cal_strobes] strobes in the calibration, expected at least 2" }
    set start [bus_at $tm $code_w [lindex $cal_strobes 0] $half]
    set stop [bus_at $tm $code_w [lindex $cal_strobes end] $half]
    # every CWR and STROBE pulse one CLK_AO cycle (1 us) wide, and each standby strobe 12 us after its
    # rewrite (ctrl: the hit's CWR, then 1 + 10 cycles): a missing or late event fails the run
    check_pulses $tm [col $t v(cwr)] $half $tcal $tend 0.9e-6 1.1e-6 CWR
    check_pulses $tm [col $t v(strobe)] $half $tcal $tend 0.9e-6 1.1e-6 STROBE
    set s [strobe_tests $tm [col $t v(strobe)] [col $t v(cwr)] $half $t_done 5 11.9e-6 12.1e-6]
    lassign [code_raises $tm $code_w $s $half 4e-6] hold raises final
    # the held rail: 7 us before the last test's rewrite
    set t5 [lindex $s end]
    set rail [average $tm [col $t v(vddr)] [expr {$t5 - 20e-6}] [expr {$t5 - 13e-6}]]
    # category c's canary at each standby strobe: q - qb
    set margins {}
    foreach ts $s {
        lappend margins [expr {[value_at $tm [col $t v(xcan.q$cat)] $ts] - [value_at $tm [col $t v(xcan.qb$cat)] $ts]}]
    }
    set fails {}
    foreach ts $s {
        lappend fails [expr {[value_at $tm [col $t v(fail$cat)] [expr {$ts + 0.5e-6}]] > $half}]
    }
    return [dict create start $start stop $stop hold $hold raises $raises final $final rail $rail \
                margins $margins fails $fails t_done $t_done strobes $s]
}

# ---------------------------------------------------------------------------------------------------
# Main: only when run as a script (the tests source this file for its procs)

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    proc fail {msg} {
        puts "standby: $msg"
        exit 1
    }
    proc env {name} {
        if {![info exists ::env($name)]} { fail "environment variable $name is not set (run through signoff)" }
        return $::env($name)
    }
    # parameters: key=value on the command line, else STANDBY_<KEY>, else the default
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "tt"}]
    set par [dict create cat 3 guard 1 codes 4 deftol 0]
    if {[dict exists $standby::code0_default $corner]} {
        dict set par code0 [dict get $standby::code0_default $corner]
    }
    foreach k [dict keys [dict merge $par {code0 0}]] {
        set ek STANDBY_[string toupper $k]
        if {[info exists ::env($ek)]} { dict set par $k $::env($ek) }
    }
    foreach a $argv {
        if {![regexp {^(\w+)=(\S+)$} $a -> k v] || $k ni {cat guard code0 codes deftol}} { fail "unknown argument $a" }
        dict set par $k $v
    }
    if {![dict exists $par code0]} { fail "no code0 for corner $corner: give code0=N" }
    dict with par {}
    foreach {k lo hi} {cat 0 3 guard 0 3 code0 2 31 codes 1 16 deftol 0 1} {
        set v [set $k]
        if {![string is integer -strict $v] || $v < $lo || $v > $hi} { fail "$k must be an integer in $lo..$hi, not $v" }
    }

    set root [file normalize [file join [file dirname [info script]] ..]]
    set dir    [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set cells  [env SIGNOFF_NETLIST]
    set vdd    [env SIGNOFF_VDD]
    set vref   [env SIGNOFF_VREF]
    set temp   [env SIGNOFF_TEMP]
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set vvp [file join $root build rtl gladrv_logic.vvp]
    foreach f [list $header $cells $vvp] {
        if {![file exists $f]} { fail "missing $f (make netlist rtl first)" }
    }
    cd $dir
    # ngspice's start-up file in the run folder: the settings the sign-off tool gives its own runs
    standby::spit .spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\n"
    set kitfile [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {[catch {standby::spit kitcells.sp [standby::kit_cells $kitfile \
            {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2}]} msg]} { fail $msg }
    set marker $standby::marker
    puts "corner = $corner ($vdd V, $temp C); cat = $cat; guard = $guard; code0 = $code0"

    # ---- 1. the rest of the array's standby current at the two hold rails ----
    set code_g [expr {$code0 - 2 + $guard}]
    set code_0 [expr {$code0 - 2}]
    set va [standby::code_rail $code_g $vref]
    set vb [standby::code_rail $code_0 $vref]
    standby::spit leak.sp [standby::deck_leak $header $cells $root $va $vb $marker]
    if {[catch {standby::run_deck leak $marker} cpu_leak]} { fail $cpu_leak }
    set text [standby::slurp leak.log]
    foreach n {ia_a ic_a ia_b ic_b} {
        if {![regexp "(?m)^$n\\s*=\\s*(\\S+)" $text -> I($n)] || ![string is double -strict $I($n)]} {
            fail "leak.log gives no $n"
        }
    }
    # series ammeters: positive into the load
    set irest_g [expr {$I(ia_a) - $I(ic_a)}]
    set irest_0 [expr {$I(ia_b) - $I(ic_b)}]
    if {$irest_g <= 0 || $irest_0 <= 0} { fail "the array draws less than its 16 cells: [format %.4g $irest_g] A, [format %.4g $irest_0] A" }
    if {![regexp {(?m)^ia_a4\s*=\s*(\S+)} $text -> ia4] || ![string is double -strict $ia4]} { fail "leak.log gives no ia_a4" }
    puts "i_array_na = [format %.3f [expr {$I(ia_a) * 1e9}]]"
    puts "i_array_4us_na = [format %.3f [expr {$ia4 * 1e9}]]"
    puts "i_cells16_na = [format %.3f [expr {$I(ic_a) * 1e9}]]"
    puts "i_rest_na = [format %.3f [expr {$irest_g * 1e9}]]"
    puts "i_rest_na_g0 = [format %.3f [expr {$irest_0 * 1e9}]]"
    puts "cpu_leak_s = [format %.1f $cpu_leak]"
    flush stdout

    # ---- 2 and 3. the transients: guard G, then guard 0 ----
    set tcal 3.2e-6
    # calibration: about 22 us a code (bleed, settle, write, dwell, strobe) for `codes` codes and the
    # hold step; standby: the first hit 100 us after the entry, its strobe 12 us later, four periods
    # more, and 6 us for the last evaluation
    set tend [expr {$tcal + 4e-6 + ($codes + 1) * 22e-6 + 4 * $standby::period + 112e-6 + 6e-6}]
    set vectors [list v(vddr) v(xreg.xcore.vtgt) v(code4) v(code3) v(code2) v(code1) v(code0) v(cwr) \
                     v(strobe) v(cal_done) v(cal_err) v(alarm) v(fail$cat) v(xcan.q$cat) v(xcan.qb$cat)]
    set res {}
    foreach {tag g irest} [list g $guard $irest_g g0 0 $irest_0] {
        standby::spit run_$tag.sp [standby::deck_tran $header $cells $root kitcells.sp $code0 $cat $g \
                                      $irest $tend $deftol $vectors run_$tag.txt $marker]
        if {[catch {standby::run_deck run_$tag $marker run_$tag.txt} cpu]} { fail $cpu }
        puts "cpu_${tag}_s = [format %.1f $cpu]"
        flush stdout
        if {[catch {standby::measure run_$tag.txt $vdd $cat $tcal} m]} { fail "run_$tag (guard $g): $m" }
        dict set res $tag $m
        set sfx [expr {$tag eq "g" ? "" : "_g0"}]
        puts "start_code$sfx = [dict get $m start]"
        puts "stop_code$sfx = [dict get $m stop]"
        puts "hold_code$sfx = [dict get $m hold]"
        puts "final_code$sfx = [dict get $m final]"
        puts "rail_mv$sfx = [format %.2f [expr {[dict get $m rail] * 1000}]]"
        set mm {}
        foreach x [dict get $m margins] { lappend mm [format %.1f [expr {$x * 1000}]] }
        puts "canary_min_mv$sfx = [tcl::mathfunc::min {*}$mm]"
        puts "strobes$sfx: q - qb of category $cat (mV) [join $mm {, }]; fail read [join [dict get $m fails] {, }]; at [join [lmap x [dict get $m strobes] {format %.2f [expr {$x * 1e6}]}] {, }] us"
        puts "code_raises$sfx = [dict get $m raises]"
        flush stdout
    }
    set mg [dict get $res g]
    set m0 [dict get $res g0]
    if {[dict get $mg stop] != [dict get $m0 stop]} {
        puts "note: the two runs' calibrations stopped at different codes ([dict get $mg stop], [dict get $m0 stop])"
    }
    if {[dict get $mg start] - [dict get $mg stop] != 2} {
        puts "note: the calibration did not stop two codes below its start (start [dict get $mg start], stop [dict get $mg stop]): set code0 for this corner"
    }
    if {[dict get $m0 hold] != [dict get $m0 stop]} {
        fail "run_g0 held code [dict get $m0 hold], not its stop [dict get $m0 stop]"
    }
    if {[dict get $mg hold] != [dict get $mg stop] + $guard} {
        fail "run_g held code [dict get $mg hold], not its stop [dict get $mg stop] + $guard"
    }
    exit 0
}
