# retain: the whole-circuit bench of gladrv, a command bench that the sign-off tool runs once for each
# corner and mismatch sample (signoff/gladrv.toml). It writes its decks into the run folder
# ($SIGNOFF_DIR), runs them one after the other with ngspice on the same circuit text and seed (so the
# same mismatch instance), reads every log, and prints the figures as "name = number".
#
#   1. dc.sp, no co-simulated logic (design review L4): the logic's outputs held at their standby levels
#      by bench sources, the rail VDDR forced by a bench source. DC down-sweeps of the rail give the
#      worst DRV of the 256 cells for both stored values (coarse 20 mV chunks to bracket the first loss,
#      then 4 mV), the worst cell re-swept alone with the rest held (drv_check_mv, review L7), category
#      c's static failure code on the code grid, and the array's current at a 1.8 V rail.
#   2. tran.sp, the transient with the logic co-simulated (Icarus in d_cosim): a supply ramp from zero
#      (no long operating point), reset, calibration from CODE0 = the static failure code + 2, the
#      pattern write, an idle window at full rail, SLEEP, 17 us of standby (entry, then at least 10 us
#      at the held rail), wake with a read every CLK from SLEEP low, read-back of the 16 words.
#
# Figures: bits_ok, errors, rail_mv, drv_worst_mv, drv_check_mv, margin_mv, leak_ratio_pct, wake_us,
# start_code, stop_code, hold_code, entry_undershoot_mv, and beside them settle_err_mv (the largest
# |VDDR - VTGT| at a calibration's canary write, review R1), static_code and the CPU seconds of each
# process. The run fails (exit 1, with the reason) on any ngspice or co-simulation error, a missing
# event, a cell off its set state at a held point, a calibration that has not ended by the write
# window, or VTGT outside 0.19 to 0.83 V after reset (review L3).
#
# Parameters: SIGNOFF_PATTERN (0 checkerboard, 1 inverse), and the category and guard below.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches retain_meas.tcl]

# ---- the choice of category c and guard G (pins CAT, GUARD) ----
set cat 3
set guard 1
# the detector's threshold on q - qb, for the static canary sweep (docs/canary.md)
set can_thr 0.05
# a stored state is lost where its margin (set high node minus low node) falls under 5 mV: with mismatch
# the cell flips and the margin goes to minus the rail within a step; a cell with no mismatch collapses
# to its symmetric point, where the margin settles at zero and may never cross it
set loss_thr 0.005

proc fail {msg} {
    puts "retain: $msg"
    exit 1
}

proc cellnode {k n} { return "xarr.xc[expr {$k % 16}].xb[expr {$k / 16}].$n" }

# The pass windows of the static sweeps (seconds): the rail falls over [2, 72] (state a) and
# [76, 146] (state b).
proc pass_window {state} { return [expr {$state eq "a" ? {2 72} : {76 146}}] }

# The rail at which cell k lost its state in pass a or b of table t, or "" if it kept it: the margin
# (the set state's high node minus its low node) falls under loss_thr; the DRV is the rail of the last
# point before that crossing, where the state still held (it errs high by at most one step, never low).
proc cell_drv {t k pattern state} {
    set bit [expr {(($k % 16) + ($k / 16) + $pattern + ($state eq "b")) % 2}]
    set tm [retain::col $t time]
    set q  [retain::col $t v([cellnode $k q])]
    set qb [retain::col $t v([cellnode $k qb])]
    set m {}
    foreach a $q b $qb { lappend m [expr {$bit ? $a - $b : $b - $a}] }
    lassign [pass_window $state] ta tb
    if {[retain::value_at $tm $m $ta] <= 0} { error "cell $k off its set state $state at the pass's start" }
    set c [retain::crossings $tm $m $::loss_thr fall $ta $tb]
    if {[llength $c] == 0} { return "" }
    set i [retain::index_at $tm [lindex $c 0]]
    return [lindex [retain::col $t v(vforce_n)] [expr {$i - 1}]]
}

# The worst cell of both passes: {drv cell state}. Fails where no cell lost a state.
proc worst_cell {t pattern} {
    set best {}
    for {set k 0} {$k < 256} {incr k} {
        foreach state {a b} {
            set d [cell_drv $t $k $pattern $state]
            if {$d ne "" && ($best eq "" || $d > [lindex $best 0])} { set best [list $d $k $state] }
        }
    }
    if {$best eq ""} { error "no cell lost a state down to 0.1 V" }
    return $best
}

# The rail at which canary i first reads failed (q - qb below thr) in pass a: the last rail where it
# still passed.
proc canary_fail_rail {t i thr} {
    set tm [retain::col $t time]
    set m {}
    foreach a [retain::col $t v(xcan.q$i)] b [retain::col $t v(xcan.qb$i)] { lappend m [expr {$a - $b}] }
    if {[retain::value_at $tm $m 2] < $thr} { error "canary $i off its set state at the pass's start" }
    set c [retain::crossings $tm $m $thr fall 2 72]
    if {[llength $c] == 0} { error "canary $i never failed down to 0.1 V" }
    # the rail of the last point where it still passed (errs high by at most one step)
    set k [retain::index_at $tm [lindex $c 0]]
    return [lindex [retain::col $t v(vforce_n)] [expr {$k - 1}]]
}

# ---- called by the static-sweep process after its first run: the worst cell and its check's range ----
if {[lindex $argv 0] eq "worst"} {
    if {[catch {
        set p 0
        if {[info exists env(SIGNOFF_PATTERN)]} { set p [expr {int($env(SIGNOFF_PATTERN))}] }
        lassign [worst_cell [retain::read_table dc1.txt] $p] drv cell state
        set top [expr {$drv + 0.01}]
        set f [open worst.raw w]
        puts $f "Title: retain worst cell\nDate: -\nPlotname: worst\nFlags: real"
        puts $f "No. Variables: 3\nNo. Points: 1\nVariables:"
        puts $f "\t0\tselk\tvoltage\n\t1\tvtop\tvoltage\n\t2\trate\tvoltage"
        puts $f "Values:\n 0\t$cell\n\t$top\n\t[expr {0.04 / 70.0}]"
        close $f
    } msg]} {
        puts "retain worst: $msg"
        exit 1
    }
    exit 0
}

proc env {name {default ""}} {
    if {[info exists ::env($name)]} { return $::env($name) }
    if {$default eq ""} { fail "environment variable $name is not set (run through signoff)" }
    return $default
}

set dir     [env SIGNOFF_DIR]
set header  [env SIGNOFF_HEADER]
set cells   [env SIGNOFF_NETLIST]
set vdd     [env SIGNOFF_VDD]
set vref    [env SIGNOFF_VREF]
set pattern [env SIGNOFF_PATTERN 0]
if {![string is double -strict $pattern] || $pattern ni {0 1 0.0 1.0}} { fail "pattern must be 0 or 1, not $pattern" }
set pattern [expr {int($pattern)}]
set pdk     [env PDK_ROOT /opt/pdk]
set vvp     [file join $root build rtl gladrv_logic.vvp]
foreach f [list $header $cells $vvp] {
    if {![file exists $f]} { fail "missing $f (make netlist rtl first)" }
}
cd $dir

# ngspice's start-up file in the run folder: the settings the sign-off tool gives its own runs
set f [open .spiceinit w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
close $f

# ---- the kit logic cells the top level instantiates, copied from the kit's SPICE ----
proc kit_cells {pdk names out} {
    set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set f [open $src r]
    set text [read $f]
    close $f
    set o [open $out w]
    puts $o "* kit logic cells, copied from $src"
    foreach n $names {
        if {![regexp "\n(\\.subckt $n .*?\n\\.ends)" $text -> body]} { fail "kit cell $n not found in $src" }
        puts $o $body
    }
    close $o
}
kit_cells $pdk {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2
    sky130_fd_sc_hd__dlygate4sd3_1} kitcells.sp

# ---- the circuit, the same text in every process ----
set f [open circuit.sp w]
puts $f "* the circuit of this run: corner, models and seed; leaf cells; kit cells; the levels above"
puts $f ".include $header"
puts $f ".include $cells"
puts $f ".include kitcells.sp"
foreach lvl {regulator canary_bank column array gladrv_core} {
    puts $f ".include [file join $root netlist $lvl.sp]"
}
puts $f "* the array's supply pin (pin 52 of the array) probed: the array's current from VDDR"
puts $f ".probe i(xarr,52)"
puts $f "* bench supplies with their source impedance"
puts $f "vvss vss 0 0"
puts $f ".param pattern=$pattern"
close $f

# the 65 logic outputs (netlist/logic_cosim.sp's output list), for the DC hold
proc logic_outputs {root} {
    set f [open [file join $root netlist logic_cosim.sp] r]
    set text [read $f]
    close $f
    if {![regexp {aob \[(.*?)\] \[(.*?)\] gl_dac} $text -> - outs]} { fail "no output bridge in logic_cosim.sp" }
    set outs [regexp -all -inline {[a-z0-9_]+_o} $outs]
    if {[llength $outs] != 65} { fail "logic_cosim.sp lists [llength $outs] outputs, expected 65" }
    return $outs
}
set host_pins {clk clk_ao rst_n sleep cal code0_4 code0_3 code0_2 code0_1 code0_0 cat1 cat0 guard1
    guard0 en we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0}


# ========================= 1. the static sweeps =========================
# A DC sweep of this circuit cannot follow the cells: where a bench switch that set a cell's state
# opens, ngspice's next sweep points landed every cell on its metastable point (a two-cell case in the
# design notes), and .nodeset, the other way to hold a state, made each Newton iteration of the whole
# circuit ten times slower. So the sweeps are a pseudo-transient: the rail moves 4 mV a second of
# simulated time, which leaves the femtofarad nodes at their static solution at every point (their time
# constants are under a millisecond, even next to a DRV), and each point starts from the last one, as
# the cell itself would. A state that vanishes goes over to the other one within a step.
#
# dc.sp, two runs of the same time axis (seconds):
#   0 .. 1     the rail at vtop; fixture holds state a (the pattern; canaries at 1)
#   2 .. 72    the rail falls at rate: every cell's state a, and the canaries, released
#   72 .. 74   the rail back at vtop; 73 .. 74.5 the fixture holds state b (the inverse)
#   76 .. 146  the rail falls again: state b released
#   146 .. 152 the rail at 1.8 V; 147 .. 149 the fixture holds the pattern; released, the array's
#              current is read at 152 (gmin 1e-15 S throughout)
# Run 1: vtop 0.66 V, rate 8 mV/s (down to 0.10 V): each cell's DRV in both states, each canary's
# static failure rail. Run 2 (review L7): the worst cell alone released, every other cell held by the
# fixture all along, from 10 mV above its DRV to 30 mV below at 0.57 mV/s, steps of up to 2 s: drv_check_mv;
# then the array at 1.8 V.
set f [open dc.sp w]
puts $f "retain static sweeps: DRV of every cell in both states, category $cat's static failure rail, array current at 1.8 V"
puts $f ".include circuit.sp"
puts $f "* VDD ramps up in the first 0.5 us, so the bias starts as it does at power-up (its start-up is kicked"
puts $f "* by the ramp; an operating point at full supply can settle on its zero-current state)"
puts $f "vvdd vdd 0 pwl(0 0 0.5u $vdd)"
puts $f "vvref vref_s 0 $vref\nrvref vref_s vref 1k"
puts $f "* the rail forced by the bench: vtop, then falling at rate (both set by the control block) for as"
puts $f "* long as the pass's clock runs (ta, tb: one volt a second: 1 pA into 1 pF); a pass's clock stops at"
puts $f "* its first loss (below), so the rail stays there and no further cell flips: each flip costs the"
puts $f "* solver its own run of short steps, and only the first loss of each state is a figure"
puts $f "vtop vtop_n 0 dc 0.66\nvrate vrate_n 0 dc 0.008\nvfen fen 0 dc 1"
puts $f {bforce vforce_n 0 v = time < 2 ? v(vtop_n) : time < 72 ? v(vtop_n) - v(vrate_n)*v(ta) :
+ time < 74 ? v(vtop_n) : time < 146 ? v(vtop_n) - v(vrate_n)*v(tb) : 1.8
rforce vforce_n vddr 0.1
bta 0 ta i = (time > 2 && time < 72 && !(v(fen) > 0.5 && v(stopa) > 0.5)) ? 1p : 0
cta ta 0 1p
rta ta 0 1e20
btb 0 tb i = (time > 76 && time < 146 && !(v(fen) > 0.5 && v(stopb) > 0.5)) ? 1p : 0
ctb tb 0 1p
rtb tb 0 1e20}
puts $f "* the logic's outputs at their standby levels (all 0: switch off, precharge on, word lines and canary write low)"
foreach o [logic_outputs $root] { puts $f "vh_$o $o 0 0" }
puts $f "* host pins held low through 1 kOhm"
foreach p $host_pins { puts $f "rh_$p $p 0 1k" }
puts $f {* Set-state fixture (bench): a cell's low node is tied to ground through a 1 kOhm bench switch while
* its hold is high: state a (the pattern) while ha is high, state b (the inverse) while hb is high, and
* state a all along for every cell but the selected one (sel) while harr is high and time < 146 s.
* The canaries' qb is tied (they are set to 1) while ha or hb is high.
.model sw_set sw vt=0.5 vh=0.01 ron=1k roff=1e15
vha ha 0 pwl(0 1 1 1 1.1 0 147 0 147.1 1 149 1 149.1 0)
vhb hb 0 pwl(0 0 73 0 73.1 1 74.5 1 74.6 0)
vharr harren 0 dc 0
vsel sel 0 dc -1
bharr harr 0 v = time < 146 ? v(harren) : 0
bhc hc 0 v = max(v(ha), v(hb))}
for {set k 0} {$k < 256} {incr k} {
    set bita [expr {(($k % 16) + ($k / 16) + $pattern) % 2}]
    puts $f "bh$k h$k 0 v = (v(ha) > 0.5 || (v(harr) > 0.5 && abs(v(sel) - $k) > 0.5)) ? 1 : 0"
    # state a ties the node that is low in the pattern, state b the other one
    if {$bita} {
        puts $f "sa$k [cellnode $k qb] 0 h$k 0 sw_set\nsb$k [cellnode $k q] 0 hb 0 sw_set"
    } else {
        puts $f "sa$k [cellnode $k q] 0 h$k 0 sw_set\nsb$k [cellnode $k qb] 0 hb 0 sw_set"
    }
}
for {set i 0} {$i < 4} {incr i} { puts $f "sc$i xcan.qb$i 0 hc 0 sw_set" }
puts $f "* The first loss of each pass: every cell's margin in state a (its set high node minus its low node),"
puts $f "* the least of them (state a) and the greatest (state b, whose margins are their negatives), each"
puts $f "* through a tree of two-input min and max sources. Pass a stops once a cell has lost state a and"
puts $f "* category $cat's canary has failed (its static rail is a figure too, and may sit under the DRV);"
puts $f "* pass b once a cell has lost state b. Run 2 (the check) turns the stops off (fen)."
set leaves {}
for {set k 0} {$k < 256} {incr k} {
    set bita [expr {(($k % 16) + ($k / 16) + $pattern) % 2}]
    set hi [expr {$bita ? "q" : "qb"}]
    set lo [expr {$bita ? "qb" : "q"}]
    puts $f "bm$k m$k 0 v = v([cellnode $k $hi]) - v([cellnode $k $lo])"
    lappend leaves m$k
}
proc reduce_tree {f fn leaves tag} {
    set level 0
    while {[llength $leaves] > 1} {
        set next {}
        set i 0
        foreach {a b} $leaves {
            set n ${tag}_${level}_$i
            if {$b eq ""} { set n $a } else { puts $f "b$n $n 0 v = $fn\(v($a), v($b))" }
            lappend next $n
            incr i
        }
        set leaves $next
        incr level
    }
    return [lindex $leaves 0]
}
set mina [reduce_tree $f min $leaves mna]
set maxa [reduce_tree $f max $leaves mxa]
puts $f "bstopa stopa 0 v = (v($mina) < $loss_thr && v(xcan.q$cat) - v(xcan.qb$cat) < $can_thr) ? 1 : 0"
puts $f "bstopb stopb 0 v = v($maxa) > -$loss_thr ? 1 : 0"
set vecs "v(vforce_n) xarr:vddr#branch"
for {set k 0} {$k < 256} {incr k} { append vecs " v([cellnode $k q]) v([cellnode $k qb])" }
for {set i 0} {$i < 4} {incr i} { append vecs " v(xcan.q$i) v(xcan.qb$i)" }
puts $f "* backward Euler, steps of at most 0.5 s (4 mV of rail); gmin 1e-15 S: the default 1e-12 S across each\n* junction is hundreds of times a cell device's off current at ss 0 C and raises the DRV there"
puts $f ".options klu method=gear maxord=1 gmin=1e-15"
puts $f ".tran 0.1 152 0 0.5"
puts $f ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames"
puts $f "save $vecs"
puts $f "run"
puts $f "wrdata dc1.txt $vecs"
puts $f "* the worst cell and its check sweep's range, from dc1.txt"
puts $f "shell tclsh [file join $root benches retain.tcl] worst"
puts $f "load worst.raw"
puts $f "let wsel = selk\nlet wtop = vtop\nlet wrate = rate"
puts $f "alter vsel dc = \$&wsel\nalter vtop dc = \$&wtop\nalter vrate dc = \$&wrate\nalter vharr dc = 1\nalter vfen dc = 0"
puts $f "tran 0.1 152 0 2"
puts $f "wrdata dc2.txt $vecs"
puts $f "quit 0\n.endc\n.end"
close $f

# run one ngspice process on deck $name.sp in the run folder; its log is $name.log, read in full.
# Returns the process's CPU seconds (user + system), as /usr/bin/time measures them.
proc run_deck {name args} {
    if {[catch {exec /usr/bin/time -f "%U %S" -o $name.cpu ngspice -b $name.sp > $name.log 2>@1} msg]} {
        catch {retain::check_log $name.log} why
        fail "ngspice $name.sp failed ($why); see $name.log"
    }
    if {[catch {retain::check_log $name.log} why]} { fail "$name.sp: $why" }
    foreach out $args {
        if {![file exists $out] || [file size $out] == 0} { fail "$name.sp wrote no $out; see $name.log" }
    }
    set f [open $name.cpu r]
    set text [read $f]
    close $f
    if {![regexp {([0-9.]+) ([0-9.]+)\s*$} $text -> u s]} { fail "no CPU time for $name.sp in $name.cpu" }
    return [expr {$u + $s}]
}

set cpu_dc [run_deck dc dc1.txt dc2.txt]
puts "cpu_dc_s = $cpu_dc"

# ---- the static answers: worst DRV, its check, the static failure code, the array's current at 1.8 V ----
if {[catch {
    set t [retain::read_table dc1.txt]
    lassign [worst_cell $t $pattern] drv_worst worst_k worst_state
    set worst_bit [expr {(($worst_k % 16) + ($worst_k / 16) + $pattern + ($worst_state eq "b")) % 2}]
    # category c's static failure rail in pass a, and the code just under it
    set rf [canary_fail_rail $t $cat $can_thr]
    set static_code [expr {int(ceil($rf * 45.0 / $vref - 10 - 1e-9)) - 1}]
    # the check: the worst cell alone released, in the pass where it lost its state
    set t2 [retain::read_table dc2.txt]
    set drv_check [cell_drv $t2 $worst_k $pattern $worst_state]
    if {$drv_check eq ""} { error "the worst cell kept its state over its check sweep" }
    set ileak [lindex [retain::col $t2 xarr:vddr#branch] end]
} msg]} {
    fail "static sweeps: $msg"
}
if {$static_code < 0 || $static_code > 31} { fail "category $cat's static failure rail [format %.3f $rf] V is off the code range" }
set start_code [expr {min(31, $static_code + 2)}]
puts "drv_worst_mv = [format %.1f [expr {$drv_worst * 1000}]]"
puts "drv_check_mv = [format %.1f [expr {$drv_check * 1000}]]"
puts "worst_row = [expr {$worst_k / 16}]"
puts "worst_col = [expr {$worst_k % 16}]"
puts "worst_value = $worst_bit"
puts "static_rail_mv = [format %.1f [expr {$rf * 1000}]]"
puts "static_code = $static_code"
puts "start_code = $start_code"
puts "i_array_18_na = [format %.4f [expr {$ileak * 1e9}]]"
flush stdout

# ========================= 2. the transient =========================
set bits {}
foreach {name val width} [list code0 $start_code 5 cat $cat 2 guard $guard 2] {
    for {set b 0} {$b < $width} {incr b} { lappend bits "${name}_b$b=[expr {($val >> $b) & 1}]" }
}
set tvecs "v(vddr) v(sleep) v(clk) v(cal) v(cwr) v(strobe) v(cal_done) v(cal_err) v(ready) v(alarm)"
append tvecs " v(abv) v(code4) v(code3) v(code2) v(code1) v(code0) v(xreg.xcore.vtgt) xarr:vddr#branch"
for {set b 15} {$b >= 0} {incr b -1} { append tvecs " v(q$b)" }
set f [open tran.sp w]
puts $f "retain transient: calibration from code $start_code, pattern $pattern, standby, wake, read-back"
puts $f ".include circuit.sp"
puts $f ".param [join $bits { }]"
puts $f "* the logic: ctrl and memctl compiled for Icarus, one d_cosim instance"
puts $f ".model gladrv_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
puts $f ".include [file join $root netlist logic_cosim.sp]"
puts $f ".include [file join $root benches retain_host.sp]"
puts $f "* klu; the XSPICE step tolerance back to ngspice's default (it lowers trtol to 1 for event"
puts $f "* devices); gmin 1e-15 S so that the array's standby current is its own (see dc.sp)"
puts $f ".options klu xtrtol=7 gmin=1e-15"
puts $f ".tran 10n {tend} 0 300n uic"
puts $f ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames"
puts $f "save $tvecs"
puts $f "run"
puts $f "wrdata tran.txt $tvecs"
puts $f "print tc tw ts tk tend twake > times.txt"
puts $f ".endc\n.end"
close $f
set cpu_tran [run_deck tran tran.txt]
puts "cpu_tran_s = $cpu_tran"

# ---- the transient's figures ----
if {[catch {
    set t [retain::read_table tran.txt]
    set tm [retain::col $t time]
    foreach line [split [string trim [read [set tf [open times.txt r]]]] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> n v]} { set T($n) $v }
    }
    close $tf
    foreach n {tc tw ts tk tend twake} { if {![info exists T($n)]} { error "times.txt gives no $n" } }
    set half [expr {$vdd / 2.0}]
    set vddr [retain::col $t v(vddr)]
    set vtgt [retain::col $t v(xreg.xcore.vtgt)]
    set code_w {}
    foreach b {4 3 2 1 0} { lappend code_w [retain::col $t v(code$b)] }
    set tcal 3.2e-6

    # the target stays on the string's range once the part is out of reset (review L3)
    lassign [retain::extremes $tm $vtgt $tcal $T(tend)] lo hi
    if {$lo < 0.19 || $hi > 0.83} {
        error "VTGT left 0.19 to 0.83 V: [format %.3f $lo] to [format %.3f $hi] V"
    }
    # the calibration: done before the write window, no error
    set t_done [retain::first_crossing $tm [retain::col $t v(cal_done)] $half rise "CAL_DONE" $tcal $T(tw)]
    lassign [retain::extremes $tm [retain::col $t v(cal_err)] $tcal $T(tend)] - err_hi
    if {$err_hi > $half} { error "the calibration ended in CAL_ERR" }
    set strobes [retain::crossings $tm [retain::col $t v(strobe)] $half rise $tcal $t_done]
    if {[llength $strobes] == 0} { error "no strobe during the calibration" }
    set stop_code [retain::bus_at $tm $code_w [lindex $strobes end] $half]
    # R1: the rail at VTGT at each canary write of the calibration (its rising edge)
    set settle 0.0
    foreach tw [retain::crossings $tm [retain::col $t v(cwr)] $half rise $tcal $t_done] {
        set e [expr {abs([retain::value_at $tm $vddr $tw] - [retain::value_at $tm $vtgt $tw])}]
        if {$e > $settle} { set settle $e }
    }
    # standby: the held code and rail over the last 3 us before wake, the entry's undershoot
    set hold_code [retain::bus_at $tm $code_w [expr {$T(tk) - 1e-6}] $half]
    set rail [retain::average $tm $vddr [expr {$T(tk) - 3e-6}] $T(tk)]
    lassign [retain::extremes $tm $vddr $T(ts) $T(tk)] vmin -
    set undershoot [expr {max(0.0, $rail - $vmin)}]
    # the array's current at the held rail, over the same window, against its value at 1.8 V (DC)
    set ihold [retain::average $tm [retain::col $t xarr:vddr#branch] [expr {$T(tk) - 3e-6}] $T(tk)]
    if {$ileak <= 0} { error "the array's current at 1.8 V is not positive ($ileak A)" }
    set leak_ratio [expr {100.0 * $ihold / $ileak}]
    # the wake's rail ramp lies inside the forced time points (retain_host.sp): VDDR at 0.8 VDD by
    # tk + twake, so the solver's steps across it were at most about 0.25 ns
    retain::first_crossing $tm $vddr [expr {0.8 * $vdd}] rise "VDDR's rise to 0.8 VDD at the wake, within the forced time points" \
        $T(tk) [expr {$T(tk) + $T(twake)}]
    # wake: row 0 is read at every CLK edge from SLEEP low (those before READY are ignored); a read's
    # word is on Q after the next edge: wake_us is the time the first right word is complete
    set qw {}
    for {set b 15} {$b >= 0} {incr b -1} { lappend qw [retain::col $t v(q$b)] }
    set wake ""
    for {set n 1} {$n <= 24} {incr n} {
        set te [expr {$T(tk) + $n * $T(tc)}]
        if {[retain::bus_at $tm $qw [expr {$te + 0.45 * $T(tc)}] $half] == [retain::word 0 $pattern]} {
            # the word is complete when the last of its pins has crossed after this edge
            set last $te
            foreach ys $qw {
                foreach c [concat [retain::crossings $tm $ys $half rise $te [expr {$te + 0.45 * $T(tc)}]] \
                                  [retain::crossings $tm $ys $half fall $te [expr {$te + 0.45 * $T(tc)}]]] {
                    if {$c > $last} { set last $c }
                }
            }
            set wake [expr {$last - $T(tk)}]
            break
        }
    }
    # read-back: row r read at edge 24 + r, its word on Q after edge 25 + r
    set bits_ok 0
    set words {}
    for {set r 0} {$r < 16} {incr r} {
        set w [retain::bus_at $tm $qw [expr {$T(tk) + (25 + $r + 0.45) * $T(tc)}] $half]
        lappend words [format %04x $w]
        incr bits_ok [retain::bits_equal $w [retain::word $r $pattern]]
    }
} msg]} {
    fail "transient: $msg"
}
puts "stop_code = $stop_code"
puts "hold_code = $hold_code"
puts "settle_err_mv = [format %.2f [expr {$settle * 1000}]]"
puts "rail_mv = [format %.2f [expr {$rail * 1000}]]"
puts "margin_mv = [format %.2f [expr {($rail - $drv_worst) * 1000}]]"
puts "entry_undershoot_mv = [format %.2f [expr {$undershoot * 1000}]]"
puts "i_array_hold_na = [format %.4f [expr {$ihold * 1e9}]]"
puts "leak_ratio_pct = [format %.3f $leak_ratio]"
puts "read-back words, rows 0 to 15: [join $words { }]"
puts "bits_ok = $bits_ok"
puts "errors = [expr {256 - $bits_ok}]"
if {$wake eq ""} { fail "no right word of row 0 in the 24 reads after SLEEP low: no wake_us" }
puts "wake_us = [format %.3f [expr {$wake * 1e6}]]"
