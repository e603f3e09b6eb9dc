# model: the command bench of the gladrv model (model/), run by the sign-off tool once for each corner
# and mismatch sample. It fits the model's parameters from simulations of this run's circuit, runs the
# model's calibration, runs the transistors' calibration of the same instance, and prints both rails.
# Its decks go into the run folder ($SIGNOFF_DIR); each includes $SIGNOFF_HEADER (models, corner, seed)
# and $SIGNOFF_NETLIST (the leaf cells); every log is read in full.
#
#   1. snm.sp: 200 single cells, each its own instance (its own mismatch draw), with the loop broken
#      (model/fit.tcl derives the open-loop cell from the leaf's own netlist), in the hold condition
#      (bit lines at the rail, word line low): both half-cells' transfer curves from one sweep of their
#      common input at each rail of 0.12 to 0.63 V (30 mV apart), as a pseudo-transient (each point
#      starts from the last). SNM_H and SNM_L of each cell by the largest square; k, mu0 and sigma0 at
#      V0, the lowest rail at which all 200 are bistable (the reference's section 2.2).
#   2. can.sp: the canaries of this instance. The whole circuit's text up to the array, which comes last
#      and is left out; the canary bank written out in place of its instance (its tiles and detectors in
#      the bank's order, so the same mismatch draws), each tile on a rail of its own forced by a bench
#      source, so that the four categories step at once; the logic replaced by sources at the inputs of
#      its kit output buffers (CWR and STROBE drive the bank through the same kit buffers as in the
#      calibration). One process: a slow fall of the rails from the code range's top (each category's
#      static failure rail, a range), then dwell staircases, run after run, each planned by this script
#      (shell tclsh benches/model.tcl stair) from the reads so far (model/fit.tcl, fit::stair_next):
#      coarse 20 mV steps from 10 mV under a category's static rail, on down or up until its failure is
#      bracketed or the code range (VTGT of codes 0 and 31, 0.2 to 0.82 V at vref 0.9 V) is left, then
#      the three 5 mV steps between its last passing and first failing coarse steps. Each step is
#      calibration's own: the rail set, the canaries written through CWR for 1 us, a 10 us dwell, STROBE
#      12 us after the write, the detector's output read before the strobe ends. A category's failure
#      rail: midway between its last passing and first failing steps; a category that passes down to
#      code 0's rail, or fails at code 31's already, is out of the code range, said so, and left out of
#      the line. Also the string's taps (VTGT of each code) and the VCTRL taps. a and b: the line through
#      the failure rails in range against their VCTRL (the reference's equation 3); where category c
#      alone fails in range, a = 0 and b its rail.
#   3. cal.sp: the transistors' calibration: the whole circuit with the logic co-simulated (Icarus in
#      d_cosim) from a supply ramp, reset, CAL, the search from CODE0 (the code whose tap is the first
#      above category c's failure rail), the hold; the run stops where CAL_DONE rises. The array is the
#      rail's load. rail_mv: the rail at the hold code, after the hold's canary write and before the
#      part returns to full rail.
#   4. the model (model/*.sv, compiled into the run folder by Icarus), fed the fitted parameters by
#      plusargs: the worst DRV of 256 bits, category c's failure rail a VCTRL_c + b, ctrl's search from
#      the same CODE0 on the measured taps plus the regulator's offset at the search's codes, the hold
#      and its rail.
#
# "Same instance": processes 2 and 3 print the delvto of every MOS of the four tiles and detectors; the
# run fails unless they are equal, device by device.
#
# Cost (tt, seed 1, schematic, tile extracted, on a machine shared with five to eight other ngspice
# processes): snm 30 s, can 150 s (the slow fall and two staircase runs of three steps), cal 307 s, the
# script 5 s: 8.2 CPU-minutes a run (CI's run of commit ce13d3f: 9.8). The canaries' charge tolerance is
# most of it: the calibration took 168 s at ngspice's default (and its staircase read canaries wrongly
# there), but even the start from uic at the default went to false states (fs seed 1 in the canary
# process, ff seed 1 in the calibration), so every process runs at 1e-16 C from time zero.
#
# Prints agree_mv (|model_rail - rail|), model_rail_mv, rail_mv, k, mu0_mv, sigma0_mv, canary_a,
# canary_b_mv, stop_code and model_stop_code (the code of the last strobe), hold_code and
# model_hold_code, and beside them v0_mv, the fits' details, each category's static and dwell failure
# rail and its residual from the line (or a line saying that it lies out of the code range),
# canary_points (the categories on the line), stair_runs, drv256_mv (the model's worst DRV of the
# array), the regulator's offset and the CPU seconds of each process. Fails (exit 1, with the reason)
# on any ngspice or co-simulation error in a log, a missing event, measure or end marker, a sweep with
# too few points, a canary that passes again below its failure, a staircase not ended within its runs,
# category c out of the code range (no calibration to compare), draws that differ, and a calibration
# that ends in CAL_ERR or does not end.
#
# Parameters: the category c and guard G below (the datasheet's choice, as retain's).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root model snm.tcl]

set cat 3
set guard 1
set ncells 200
set snm_rails {}
for {set i 0} {$i <= 17} {incr i} { lappend snm_rails [format %.3f [expr {0.12 + 0.03 * $i}]] }
# the staircases: a step is t_step long from t_first + k t_step, timed as a code of ctrl's search (its
# code changes at EVAL, then BLEED and SETTLE, 6 cycles, then WRITE, DWELL, STROBE, EVAL: 20 cycles of
# 1 us): the rails move in 0.5 us, CWR is high from 6 to 7 us, STROBE from 18 to 19 us (12 us after the
# write's rising edge), the detectors are read at 18.9 us. Every run starts with the rails at v_start,
# the top of the code range, and each canary holding a 1 there. Coarse: runs of 20 mV steps, coarse_n
# in the first, from coarse_over off a category's static rail down (the code range's top where the slow
# fall found none), coarse_ext in each next one, on down, or up where the first step failed, until the
# category's failure is bracketed or the code range (VTGT of codes 0 to 31) is left; fine: the three
# 5 mV steps between its last passing coarse step and its first failing one (model/fit.tcl,
# fit::stair_next). At most stair_runs runs. The first run's three steps, 10, 30 and 50 mV under the
# static rail, bracket every category of the CI run of commit ce13d3f that ended (tt, ss seed 2, sf:
# the dwell rail 17.5 to 42.5 mV under the static one); at ff 70 C it lies 50 to 70 mV under it, at
# fs 0 C 40 to 80 mV (a second coarse run). A static rail lies over the dwell rail (the static fall
# holds the 1 wherever it is still a state), so a first step over the failure is the exception, and
# costs a run. The later runs' coarse_ext steps keep the runs few where a first run misses by far (a
# start that had lost its 1 took 8 runs of 3 steps and did not bracket, fs).
set t_step 20e-6
set t_first 5e-6
set t_write 6e-6
set t_strobe 18e-6
set coarse_over -0.010
set coarse_n 3
set coarse_ext 6
set coarse_dv 0.020
set fine_dv 0.005
set stair_runs 12
# the transients' step limit, ns (staircases and calibration alike)
set tmax_ns 300

proc fail {msg} {
    puts "model: $msg"
    exit 1
}
proc env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq ""} { fail "environment variable $name is not set (run through signoff)" }
    return $default
}

# ---- the staircases' waveforms ----

# A PWL list (time value ...) for a staircase: rails, one a step, each from t_first + k t_step; the
# rail moves to a step's value in 0.5 us, the first step's from v_start, where every run starts.
proc stair_pwl {rails v_start} {
    global t_first t_step
    set p "0 $v_start [format %.9g [expr {$t_first - 0.5e-6}]] $v_start [format %.9g $t_first] [lindex $rails 0]"
    for {set k 1} {$k < [llength $rails]} {incr k} {
        set t0 [expr {$t_first + $k * $t_step}]
        append p " [format %.9g $t0] [lindex $rails [expr {$k - 1}]] [format %.9g [expr {$t0 + 0.5e-6}]] [lindex $rails $k]"
    }
    return $p
}
# A PWL list of pulses at vdd, one a step, from a to b into each step (1 ns edges).
proc pulse_pwl {nsteps a b vdd} {
    global t_first t_step
    set p "0 0"
    for {set k 0} {$k < $nsteps} {incr k} {
        set ta [expr {$t_first + $k * $t_step + $a}]
        set tb [expr {$t_first + $k * $t_step + $b}]
        append p " [format %.9g $ta] 0 [format %.9g [expr {$ta + 1e-9}]] $vdd [format %.9g $tb] $vdd [format %.9g [expr {$tb + 1e-9}]] 0"
    }
    return $p
}
# The times at which the detectors are read, one a step.
proc read_times {nsteps} {
    global t_first t_step
    set r {}
    global t_strobe
    for {set k 0} {$k < $nsteps} {incr k} { lappend r [expr {$t_first + $k * $t_step + $t_strobe + 0.9e-6}] }
    return $r
}
# Write an ASCII raw file of one plot whose vectors (name -> list) have the same length, for ngspice's load.
proc write_raw {path plot vecs} {
    set n [llength [lindex $vecs 1]]
    set f [open $path w]
    puts $f "Title: model bench $plot\nDate: -\nPlotname: $plot\nFlags: real"
    puts $f "No. Variables: [expr {[llength $vecs] / 2}]\nNo. Points: $n\nVariables:"
    set i 0
    foreach {name -} $vecs { puts $f "\t$i\t$name\tvoltage"; incr i }
    puts $f "Values:"
    for {set p 0} {$p < $n} {incr p} {
        set first 1
        foreach {name vals} $vecs {
            if {[llength $vals] != $n} { error "raw vector $name: [llength $vals] values, expected $n" }
            if {$first} { puts $f " $p\t[lindex $vals $p]"; set first 0 } else { puts $f "\t[lindex $vals $p]" }
        }
    }
    close $f
}
# A PWL list as a vector for `alter @src[pwl] = [ $&vec ]`, padded with points after the run's end
# to n pairs (the vectors of one raw plot have one length).
proc pwl_vector {pwl n tend} {
    set v $pwl
    set last [lindex $pwl end]
    set k 1
    while {[llength $v] < 2 * $n} {
        lappend v [format %.9g [expr {$tend + $k * 1e-6}]] $last
        incr k
    }
    return $v
}
# The reads of a staircase run: table t, the step count; returns, for each category, its list of reads
# (1 = the detector read fail), after checking that each step's write and strobe reached the bank and
# that each rail sat at its step at the read.
proc stair_reads {t rails_by_cat} {
    global vdd
    set nsteps [llength [lindex $rails_by_cat 0]]
    set tm [fit::col $t time]
    set half [expr {$vdd / 2.0}]
    foreach w {cwr strobe} {
        set n 0
        set prev 0.0
        foreach v [fit::col $t v($w)] { if {$prev < $half && $v >= $half} { incr n }; set prev $v }
        if {$n != $nsteps} { error "$n $w pulses in $nsteps steps" }
    }
    set out {}
    for {set c 0} {$c < 4} {incr c} {
        set vr [fit::col $t v(vddr_c$c)]
        set ys [fit::col $t v(fail$c)]
        set rd {}
        foreach x [read_times $nsteps] s [lindex $rails_by_cat $c] {
            set i [lsearch -bisect -real $tm $x]
            if {$i < 0 || $i >= [llength $tm] - 1} { error "no sample at the read at [format %.4g $x] s" }
            if {abs([lindex $vr $i] - $s) > 0.002} { error "category $c's rail at [lindex $vr $i] V at a step of $s V" }
            lappend rd [expr {[lindex $ys $i] > $half ? 1 : 0}]
        }
        lappend out $rd
    }
    return $out
}
# The staircases' record, stair_log.txt: a line a step whose read counts, "run category kind rail read"
# (kind coarse or fine). Returns, for each category, {coarse fine}: its lists of {rail read}.
proc stair_log {path} {
    set out [lrepeat 4 {{} {}}]
    if {![file exists $path]} { return $out }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    foreach line $lines {
        if {[llength $line] != 5} { error "$path: garbled line '$line'" }
        lassign $line run c kind rail rd
        if {$c ni {0 1 2 3} || $kind ni {coarse fine}} { error "$path: garbled line '$line'" }
        set k [expr {$kind eq "coarse" ? 0 : 1}]
        set e [lindex $out $c]
        lset e $k [concat [lindex $e $k] [list [list $rail $rd]]]
        lset out $c $e
    }
    return $out
}
# Each category's state from its record (fit::stair_next): a list of {state value}, one a category.
proc stair_states {log starts lo hi} {
    global coarse_n coarse_ext coarse_dv fine_dv
    set out {}
    foreach e $log s $starts c {0 1 2 3} {
        if {[catch {fit::stair_next [lindex $e 0] [lindex $e 1] $lo $hi $s $coarse_n $coarse_dv $fine_dv $coarse_ext} st]} {
            error "category $c's staircase: $st"
        }
        lappend out $st
    }
    return $out
}
# The code range: VTGT of codes 0 and 31 on the nominal string, vref (code + 10) / 45.
proc code_range {vref} {
    return [list [expr {$vref * 10 / 45.0}] [expr {$vref * 41 / 45.0}]]
}
# Each category's first coarse step: coarse_over off its static rail, or the code range's top where it held
# no 1 at the slow fall's start ("none").
proc stair_starts {stat hi} {
    global coarse_over
    return [lmap s $stat {expr {$s eq "none" ? $hi : $s + $coarse_over}}]
}
# A category's static rail in the slow fall (table t): the last rail, from 10 us on, at which its q - qb
# is at least half the rail (a collapsed canary can keep 50 to 90 mV, ss 0 C); the fall's last rail
# where it never fails; "" where it holds no 1 at the start.
proc static_rail {t c} {
    set last ""
    foreach x [fit::col $t time] v [fit::col $t v(vddr_c$c)] a [fit::col $t v(xcan_q$c)] b [fit::col $t v(xcan_qb$c)] {
        if {$x < 10e-6} continue
        if {$a - $b < 0.5 * $v} { return $last }
        set last $v
    }
    return $last
}

# ---- the helper that the canary process calls after its slow fall and after each staircase run
# (shell tclsh benches/model.tcl stair) ----
# Its first call reads static.txt (the slow fall) and writes static_rails.txt, each category's static
# rail ("none" where it held no 1 at the fall's start). Each later call reads the last run's stair.txt
# against that run's plan (stair_plan.txt), adds the reads to stair_log.txt and keeps the table as
# stair_<run>.txt. Then each category's next steps (fit::stair_next): stair.raw holds, for `alter`, the
# rails' and the pulses' PWL vectors of the next run, its end and more = 1; or more = 0 where every
# category is bracketed or out of the code range. A category with no step left in a run holds its last
# rail (v_start where it has none); those reads are not used. An error is printed as such into the
# process's log, which fails the run, and ends the loop (more = 0).
set mode [lindex $argv 0]
if {$mode eq "stair"} {
    if {[catch {
        set vdd [env SIGNOFF_VDD]
        lassign [code_range [env SIGNOFF_VREF]] lo hi
        set v_start $hi
        file delete stair.raw
        if {![file exists static_rails.txt]} {
            set t [fit::read_table static.txt]
            set stat {}
            for {set c 0} {$c < 4} {incr c} {
                set r [static_rail $t $c]
                lappend stat [expr {$r eq "" ? "none" : [format %.4f $r]}]
            }
            set f [open static_rails.txt w]
            puts $f $stat
            close $f
            set run 0
        } else {
            set f [open static_rails.txt r]
            set stat [string trim [read $f]]
            close $f
            set f [open stair_plan.txt r]
            set plan [split [string trim [read $f]] \n]
            close $f
            set run [lindex $plan 0]
            set plan [lrange $plan 1 end]
            if {[llength $plan] != 4} { error "stair_plan.txt: [llength $plan] categories" }
            set reads [stair_reads [fit::read_table stair.txt] [lmap p $plan {lindex $p 1}]]
            set f [open stair_log.txt a]
            foreach p $plan rd $reads c {0 1 2 3} {
                lassign $p kind rails used
                for {set i 0} {$i < $used} {incr i} { puts $f "$run $c $kind [lindex $rails $i] [lindex $rd $i]" }
            }
            close $f
            file rename -force stair.txt stair_$run.txt
        }
        set states [stair_states [stair_log stair_log.txt] [stair_starts $stat $hi] $lo $hi]
        set n 0
        foreach st $states {
            if {[lindex $st 0] in {coarse fine}} { set n [expr {max($n, [llength [lindex $st 1]])}] }
        }
        if {$n == 0} {
            write_raw stair.raw stair {more {0 0}}
        } else {
            incr run
            if {$run > $stair_runs} { error "$stair_runs staircase runs, and not every category is bracketed: $states" }
            set plan {}
            set pw {}
            foreach st $states {
                lassign $st kind rails
                if {$kind in {coarse fine}} {
                    set used [llength $rails]
                } else {
                    set kind hold
                    set rails {}
                    set used 0
                }
                set last [expr {[llength $rails] ? [lindex $rails end] : [format %.4f $v_start]}]
                while {[llength $rails] < $n} { lappend rails $last }
                lappend plan [list $kind $rails $used]
                lappend pw [stair_pwl $rails $v_start]
            }
            set tend [expr {$t_first + $n * $t_step}]
            lappend pw [pulse_pwl $n $t_write [expr {$t_write + 1e-6}] $vdd] [pulse_pwl $n $t_strobe [expr {$t_strobe + 1e-6}] $vdd]
            set len 0
            foreach p $pw { set len [expr {max($len, [llength $p] / 2)}] }
            set vecs {}
            foreach name {rail0 rail1 rail2 rail3 cwr strobe} p $pw { lappend vecs $name [pwl_vector $p $len $tend] }
            lappend vecs tend [lrepeat [expr {2 * $len}] [format %.9g $tend]] more [lrepeat [expr {2 * $len}] 1]
            write_raw stair.raw stair $vecs
            set f [open stair_plan.txt w]
            puts $f $run
            foreach p $plan { puts $f $p }
            close $f
        }
    } msg]} {
        catch {write_raw stair.raw stair {more {0 0}}}
        puts "Error: model stair: $msg"
        exit 1
    }
    exit 0
}

set dir    [env SIGNOFF_DIR]
set header [env SIGNOFF_HEADER]
set cells  [env SIGNOFF_NETLIST]
set vdd    [env SIGNOFF_VDD]
set vref   [env SIGNOFF_VREF]
set pdk    [env PDK_ROOT /opt/pdk]
set vvp    [file join $root build rtl gladrv_logic.vvp]
foreach f [list $header $cells $vvp] {
    if {![file exists $f]} { fail "missing $f (make netlist rtl first)" }
}
cd $dir

set f [open .spiceinit w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
close $f

# run one ngspice process on deck $name.sp; its log $name.log is read in full and must hold the deck's
# end marker. Returns {cpu_seconds log_text}.
proc run_deck {name args} {
    set rc [catch {exec /usr/bin/time -f "%U %S" -o $name.cpu ngspice -b $name.sp > $name.log 2>@1} msg]
    if {[catch {fit::check_log $name.log "${name}_end"} why]} { fail "$name.sp: $why" }
    if {$rc} { fail "ngspice $name.sp failed ($msg); see $name.log" }
    foreach out $args {
        if {![file exists $out] || [file size $out] == 0} { fail "$name.sp wrote no $out; see $name.log" }
    }
    set f [open $name.cpu r]
    set text [read $f]
    close $f
    if {![regexp {([0-9.]+) ([0-9.]+)\s*$} $text -> u s]} { fail "no CPU time for $name.sp in $name.cpu" }
    set f [open $name.log r]
    set log [read $f]
    close $f
    return [list [expr {$u + $s}] $log]
}

# ---- the kit logic cells the top level instantiates, copied from the kit's SPICE ----
set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set f [open $src r]
set text [read $f]
close $f
set o [open kitcells.sp w]
puts $o "* kit logic cells, copied from $src"
foreach n {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__dlygate4sd3_1} {
    if {![regexp "\n(\\.subckt $n .*?\n\\.ends)" $text -> body]} { fail "kit cell $n not found in $src" }
    puts $o $body
}
close $o

# ---- the circuit: the whole of it (circuit.sp) and the canaries' text (circuit_can.sp) ----
set f [open [file join $root netlist gladrv_core.sp] r]
set core [read $f]
close $f
if {![regexp {\nxarr\n(?:\+[^\n]*\n)+} $core arr]} { fail "no instance xarr in netlist/gladrv_core.sp" }
set after [string range $core [expr {[string first $arr $core] + [string length $arr]}] end]
foreach line [split $after \n] {
    if {[regexp {^[A-Za-z]} $line]} { fail "netlist/gladrv_core.sp has '$line' after the array: the canaries' text would not be a prefix" }
}
set core_can [string map [list $arr "\n"] $core]
# the bank's instance, written out: the bank's own lines with its ports on the instance's nets, its
# inner nets and instances prefixed xcan_, and the k-th tile (category k) on a rail of its own, vddr_c<k>
if {![regexp {\nxcan ([^\n]*) canary_bank\n} $core_can xline nodes]} { fail "no one-line instance xcan of canary_bank in netlist/gladrv_core.sp" }
set f [open [file join $root netlist canary_bank.sp] r]
set btext [read $f]
close $f
if {[catch {fit::subckt $btext canary_bank} r]} { fail "netlist/canary_bank.sp: $r" }
lassign $r bports bbody
set bports [regexp -all -inline {\S+} $bports]
set nodes [regexp -all -inline {\S+} $nodes]
if {[llength $bports] != [llength $nodes]} { fail "xcan has [llength $nodes] nets, canary_bank [llength $bports] ports" }
foreach p $bports n $nodes { set map($p) $n }
set bank "* the canary bank (netlist/canary_bank.sp) in place of xcan, its lines in order; tile i on rail vddr_c<i>\n"
set tiles 0
set tile_gates {}
foreach line [split $bbody \n] {
    if {[regexp {^\s*(\*|$)} $line]} { continue }
    set tok [regexp -all -inline {\S+} $line]
    set sub [lindex $tok end]
    set nn {}
    foreach t [lrange $tok 1 end-1] {
        if {[regexp {=} $t]} { lappend nn $t; continue }
        lappend nn [expr {[info exists map($t)] ? $map($t) : "xcan_$t"}]
    }
    if {$sub eq "canary_tile"} {
        # category k is the bank's k-th tile (its detector drives fail<k>)
        if {[lindex $nn 0] ne $map(vddr)} { fail "canary_bank: tile [lindex $tok 0] is not on the rail" }
        lset nn 0 vddr_c$tiles
        lappend tile_gates "category $tiles: tile [lindex $tok 0], header gate on [lindex $nn 1]"
        incr tiles
    }
    # the element letter stays first: xt0 -> xcan_xt0, cwq0 -> ccan_cwq0
    set e [lindex $tok 0]
    append bank "[string index $e 0]can_$e [join $nn { }] $sub\n"
}
if {$tiles != 4} { fail "canary_bank has $tiles tiles, expected 4" }
set core_can [string map [list $xline "\n$bank"] $core_can]
set f [open core_can.sp w]
puts $f "* netlist/gladrv_core.sp without the array, its canary bank written out (the model bench's canary deck)"
puts -nonewline $f $core_can
close $f

foreach {name levels body extra} [list \
    circuit {regulator canary_bank column array} [file join $root netlist gladrv_core.sp] {} \
    circuit_can {regulator} core_can.sp "* the array's outputs, read by kit buffers, held low (the array is not in this text)\n[join [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat "rdo$i dout$i 0 1meg"}] \n]"] {
    set f [open $name.sp w]
    puts $f "* the circuit of this run: corner, models and seed; leaf cells; kit cells; the levels above"
    puts $f ".include $header\n.include $cells\n.include kitcells.sp"
    foreach l $levels { puts $f ".include [file join $root netlist $l.sp]" }
    puts $f ".include $body"
    puts $f "vvss vss 0 0"
    puts $f $extra
    close $f
}

# the logic's 65 outputs (netlist/logic_cosim.sp's output list) and the host pins
set f [open [file join $root netlist logic_cosim.sp] r]
set text [read $f]
close $f
if {![regexp {aob \[(.*?)\] \[(.*?)\] gl_dac} $text -> - outs]} { fail "no output bridge in logic_cosim.sp" }
set logic_outs [regexp -all -inline {[a-z0-9_]+_o} $outs]
if {[llength $logic_outs] != 65} { fail "logic_cosim.sp lists [llength $logic_outs] outputs, expected 65" }
foreach o {cwr_o strobe_o} { if {$o ni $logic_outs} { fail "no logic output $o" } }
set host_pins {clk clk_ao rst_n sleep cal code0_4 code0_3 code0_2 code0_1 code0_0 cat1 cat0 guard1
    guard0 en we a3 a2 a1 a0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0}

# ---- the draws' fingerprint: every MOS of the bank's tiles and detectors, by its path in the
# calibration's circuit (xcan.<instance>) and in the canaries' (xcan_<instance>) ----
set f [open $cells r]
set ctext [read $f]
close $f
set fp_cal {}
set fp_can {}
foreach line [split $bbody \n] {
    set tok [regexp -all -inline {\S+} $line]
    set sub [lindex $tok end]
    if {$sub ni {canary_tile detector}} continue
    if {[catch {fit::subckt $ctext $sub} r]} { fail $r }
    foreach dl [split [lindex $r 1] \n] {
        if {[regexp -nocase {^(x\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet\S*)} $dl -> dn model]} {
            set tail "[string tolower $dn].m[string tolower $model]"
            lappend fp_cal "m.xcan.[lindex $tok 0].$tail"
            lappend fp_can "m.xcan_[lindex $tok 0].$tail"
        }
    }
}
if {[llength $fp_cal] < 8} { fail "no MOS found in the bank's tiles and detectors" }
proc fp_lines {devs} {
    set s "echo fingerprint_begin\n"
    foreach d $devs { append s "print @$d\[delvto\]\n" }
    append s "echo fingerprint_end\n"
    return $s
}
# the printed delvto values, in the order of devs
proc fp_read {log devs} {
    set d [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@(\S+)\[delvto\]\s*=\s*(\S+)} [string trim $line] -> n v]} { dict set d $n $v }
    }
    set out {}
    foreach n $devs {
        if {![dict exists $d $n]} { error "no delvto of $n in the log" }
        lappend out [dict get $d $n]
    }
    return $out
}

set cpu [dict create]

# ========================= 1. the hold-SNM sweeps =========================
set f [open bitcell_open.sp w]
if {[catch {fit::open_cell $ctext} open]} { fail "open-loop cell: $open" }
puts $f "* the bit cell with its loop broken, from the leaf's netlist ($cells)"
puts $f $open
close $f
snm::deck snm.sp "model snm" $header $ncells $snm_rails snm.txt
lassign [run_deck snm snm.txt] c -
dict set cpu snm $c
if {[catch {
    set lobes [fit::sweep_lobes [fit::read_table snm.txt] $ncells]
    if {[dict size $lobes] != [llength $snm_rails]} {
        error "[dict size $lobes] rails with a sweep, expected [llength $snm_rails]"
    }
    set drvp [fit::drv_params $lobes]
    if {[llength [dict get $drvp lost]] == 0} { error "every cell is bistable at the lowest rail: the sweeps do not reach the tail" }
} msg]} {
    fail "hold-SNM sweeps: $msg"
}
set snm_k [dict get $drvp k]
set mu0 [dict get $drvp mu0]
set sigma0 [dict get $drvp sigma0]
set v0 [dict get $drvp v0]

# ========================= 2. the canaries =========================
# the code range (VTGT of codes 0 and 31 on the nominal string) and the rails' start, its top
lassign [code_range $vref] range_lo range_hi
set v_start [format %.4f $range_hi]
set f [open can.sp w]
puts $f "model can: each canary category's static range, then its dwell failure rail (20 mV, then 5 mV steps)"
puts $f ".include circuit_can.sp"
puts $f "vvdd vdd 0 pwl(0 0 0.5u $vdd)\nvvref vref_s 0 pwl(0 0 0.5u $vref)\nrvref vref_s vref 1k\ncvref vref 0 10p"
puts $f "* each tile's rail forced by the bench through 0.1 Ohm; first run: $v_start V (the code range's top),"
puts $f "* from 1 ms a fall of 20 mV/s to 0.12 V (the later runs alter these waveforms)"
for {set c 0} {$c < 4} {incr c} {
    puts $f "vforce_c$c vf_c$c 0 pwl(0 $v_start 1m $v_start 35.001 0.12)\nrforce_c$c vf_c$c vddr_c$c 0.1"
}
puts $f "* the logic's outputs at the inputs of its kit buffers: all at their standby level (0: switch off,"
puts $f "* bleed off, code 0, precharge on, word lines low), but the canary write and the strobe (BOOST, high"
puts $f "* through ctrl's search, stays low: the fine staircase of ss, seed 2 read the same with it high)"
foreach o $logic_outs {
    if {$o eq "cwr_o"} { puts $f "vh_$o $o 0 pwl(0 0 1 0)"; continue }
    if {$o eq "strobe_o"} { puts $f "vh_$o $o 0 pwl(0 0 1 0)"; continue }
    puts $f "vh_$o $o 0 0"
}
puts $f "* host pins held low through 1 kOhm"
foreach p $host_pins { puts $f "rh_$p $p 0 1k" }
puts $f "* every run starts with the rails at $v_start V and each canary holding a 1 there (uic): the slow fall"
puts $f "* needs no write (backward Euler at this charge tolerance found no step for the kit buffer's edge, fs),"
puts $f "* and each staircase step writes its own. (With q at 150 mV over qb instead, category 0 settled to a 0"
puts $f "* at ff and had not regenerated 10 us into the fall at ss, seed 1: the CI run of commit ce13d3f.)"
for {set c 0} {$c < 4} {incr c} { puts $f ".ic v(xcan_q$c)=$v_start v(xcan_qb$c)=0" }
set svecs ""
for {set c 0} {$c < 4} {incr c} { append svecs " v(vddr_c$c) v(xcan_q$c) v(xcan_qb$c)" }
set tvecs " v(cwr) v(strobe)"
set tapvecs ""
for {set c 10} {$c <= 41} {incr c} { append tapvecs " v(xreg.xcore.t$c)" }
append tapvecs " v(vctrl1) v(vctrl2) v(vctrl3)"
for {set c 0} {$c < 4} {incr c} { append tvecs " v(vddr_c$c) v(fail$c) v(xcan_q$c) v(xcan_qb$c)" }
puts $f "* the canaries' charge tolerance: a storage node holds about 1 fC, and at ngspice's default"
puts $f "* chgtol (10 fC) the step control lets it go (design review L9): in this bench's coarse staircase (tt,"
puts $f "* seed 1) the default read pass on canaries with q - qb of 5 to 16 mV and fail on one with 79 mV;"
puts $f "* 1e-15 C still moved q - qb by 20 mV and one read; 1e-16 C read as the canary benches' 1e-17 C"
puts $f "* (q - qb within 3 mV) at three quarters of its cost. abstol made no difference. It holds from time"
puts $f "* zero, the start from uic too: at the default there, fs seed 1 started with category 3's qb at 1.66 V"
puts $f "* over its 0.82 V rail and lost its 1 (the slow fall read no static rail), and the calibration's ramp"
puts $f "* went to a false state at ff (cal.sp). The slow fall, a range only, runs at the same charge tolerance"
puts $f "* (at the default a canary at 0 C held 140 mV under its dwell failure in the slow fall, ss, seed 1)."
puts $f ".options klu gmin=1e-15 chgtol=1e-16"
puts $f ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames"
puts $f "* 1: the slow fall, backward Euler with steps of up to 0.5 s (10 mV); its first step 1 ns (tstep 10 ns:"
puts $f "* at tstep 1 ms its first step, 0.1 ms, the start took 605 rejected points and 800 accepted ones of 966, tt seed 1)"
puts $f "option method=gear maxord=1\nsave$svecs$tapvecs\ntran 10n 35 0 0.5 uic\nwrdata static.txt$svecs"
puts $f "* the string's taps 10..41 (VTGT of codes 0..31) and the VCTRL taps, at 0.4 ms with the rails at $v_start V"
for {set c 0} {$c < 32} {incr c} { puts $f "meas tran tap$c find v(xreg.xcore.t[expr {$c + 10}]) at=0.4m" }
for {set i 1} {$i < 4} {incr i} { puts $f "meas tran vctrl$i find v(vctrl$i) at=0.4m" }
puts $f "* 2: the dwell staircases, run after run until every category is bracketed or out of the code range;"
puts $f "* each run's rails and pulses from benches/model.tcl stair (from the slow fall and the runs so far);"
puts $f "* as the calibration's transient (cal.sp): trapezoidal, klu, gmin 1e-15 S, the same step limit"
puts $f "option method=trap maxord=2\nsave$tvecs"
puts $f "shell tclsh [file join $root benches model.tcl] stair\nload stair.raw"
puts $f "while more\[0\] > 0.5"
for {set c 0} {$c < 4} {incr c} { puts $f "alter @vforce_c$c\[pwl\] = \[ \$&rail$c \]" }
puts $f "alter @vh_cwr_o\[pwl\] = \[ \$&cwr \]\nalter @vh_strobe_o\[pwl\] = \[ \$&strobe \]"
puts $f "let tstop = tend\[0\]"
puts $f "tran 10n \$&tstop 0 ${tmax_ns}n uic"
puts $f "wrdata stair.txt$tvecs\nshell tclsh [file join $root benches model.tcl] stair\nload stair.raw\nend"
puts -nonewline $f [fp_lines $fp_can]
puts $f "echo can_end\nquit 0\n.endc\n.end"
close $f
lassign [run_deck can static.txt stair_1.txt] c log
dict set cpu can $c
if {[catch {
    set pv [fit::printed $log]
    set taps {}
    for {set c 0} {$c < 32} {incr c} {
        if {![dict exists $pv tap$c]} { error "no measure tap$c" }
        lappend taps [dict get $pv tap$c]
    }
    set vctrl {0.0}
    for {set i 1} {$i < 4} {incr i} {
        if {![dict exists $pv vctrl$i]} { error "no measure vctrl$i" }
        lappend vctrl [dict get $pv vctrl$i]
    }
    set fp_a [fp_read $log $fp_can]
    set f [open static_rails.txt r]
    set static [string trim [read $f]]
    close $f
    if {[llength $static] != 4} { error "static_rails.txt holds [llength $static] rails" }
    # each category's failure rail from every step the staircases ran (stair_log.txt), as the helper
    # found it: a rail in the code range, or out of it (under code 0's rail or over code 31's)
    set log_steps [stair_log stair_log.txt]
    set states [stair_states $log_steps [stair_starts $static $range_hi] $range_lo $range_hi]
    set rails_fail {}
    set out_range {}
    set nruns 0
    foreach line [split [string trim [read [set f [open stair_log.txt r]]]] \n] { set nruns [expr {max($nruns, [lindex $line 0])}] }
    close $f
    foreach st $states c {0 1 2 3} {
        lassign $st kind val
        switch $kind {
            rail { lappend rails_fail $val }
            below {
                lappend rails_fail ""
                dict set out_range $c "category $c never fails down to [format %.3f $val] V (code 0's rail): its dwell failure rail lies under the code range"
            }
            above {
                lappend rails_fail ""
                dict set out_range $c "category $c fails at [format %.3f $val] V (code 31's rail) already: its dwell failure rail lies over the code range"
            }
            default { error "category $c's staircase did not end ($kind $val) after $nruns runs" }
        }
    }
    # the canary's line through the categories that fail in the code range
    set xs {}
    set ys {}
    foreach r $rails_fail v $vctrl { if {$r ne ""} { lappend xs $v; lappend ys $r } }
} msg]} {
    fail "canary staircase: $msg"
}
dict for {c m} $out_range { puts "model: $m" }
if {[dict exists $out_range $cat]} {
    fail "[dict get $out_range $cat]; category $cat is the calibration's, so it has no stop to compare (the transistors' calibration would end in CAL_ERR)"
}
if {[llength $ys] >= 2} {
    if {[catch {fit::line $xs $ys} r]} { fail "canary line: $r" }
    lassign $r can_a can_b
} else {
    # category c alone fails in the code range: no slope; the model takes its rail as the line's b
    set can_a 0.0
    set can_b [lindex $ys 0]
}

# ========================= 3. the transistors' calibration =========================
# CODE0: the lowest code whose tap is over category c's failure rail (c passes there and fails one code
# lower where the regulated rail sits on the taps)
set rc [lindex $rails_fail $cat]
set code0 ""
for {set c 0} {$c < 32} {incr c} { if {[lindex $taps $c] > $rc} { set code0 $c; break } }
if {$code0 eq ""} { fail "category $cat's failure rail [format %.4f $rc] V is over the top tap" }
if {$code0 == 0} { fail "category $cat's failure rail [format %.4f $rc] V is under code 1's tap" }
set bits {}
foreach {name val width} [list code0 $code0 5 cat $cat 2 guard $guard 2] {
    for {set b 0} {$b < $width} {incr b} { lappend bits "${name}_b$b=[expr {($val >> $b) & 1}]" }
}
set cvecs "v(vddr) v(xreg.xcore.vtgt) v(cwr) v(strobe) v(cal_done) v(cal_err) v(code4) v(code3) v(code2) v(code1) v(code0)"
set f [open cal.sp w]
puts $f "model cal: the transistors' calibration from code $code0, category $cat, guard $guard, to CAL_DONE"
puts $f ".include circuit.sp"
puts $f ".param [join $bits { }]"
puts $f "* the logic: ctrl and memctl compiled for Icarus, one d_cosim instance"
puts $f ".model gladrv_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
puts $f ".include [file join $root netlist logic_cosim.sp]"
puts $f ".include [file join $root benches model_host.sp]"
puts $f "* klu; the XSPICE step tolerance back to ngspice's default; gmin 1e-15 S (as retain's transient);"
puts $f "* the canaries' charge tolerance (can.sp), so that both decide the canaries alike, from time zero:"
puts $f "* with ngspice's default to CAL (a third of the CPU at tt, same codes and rail) the supply ramp of ff,"
puts $f "* seed 1, took the rail over VDD at 0.3 us and left it at 1.82 V with VTGT at 0.24 V at code 31"
puts $f ".options klu xtrtol=7 gmin=1e-15 chgtol=1e-16"
puts $f ".tran 10n 160u 0 ${tmax_ns}n uic"
puts $f ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave $cvecs"
puts $f "* the run ends where the calibration does (CAL_DONE or CAL_ERR)"
set half [expr {$vdd / 2.0}]
puts $f "stop when v(cal_done) > $half\nstop when v(cal_err) > $half\nrun"
puts $f "wrdata cal.txt $cvecs"
puts -nonewline $f [fp_lines $fp_cal]
puts $f "echo cal_end\nquit 0\n.endc\n.end"
close $f
lassign [run_deck cal cal.txt] c log
dict set cpu cal $c

# value of ys at time x, linear between samples
proc at {tm ys x} {
    set i [lsearch -bisect -real $tm $x]
    if {$i < 0 || $i >= [llength $tm] - 1} { error "no sample at [format %.4g $x] s" }
    set t0 [lindex $tm $i]
    set t1 [lindex $tm [expr {$i + 1}]]
    set y0 [lindex $ys $i]
    set y1 [lindex $ys [expr {$i + 1}]]
    return [expr {$t1 == $t0 ? $y0 : $y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}
# rising crossings of lvl in [ta, tb]
proc rises {tm ys lvl ta tb} {
    set out {}
    set tp ""
    foreach x $tm y $ys {
        if {$tp ne "" && $yp < $lvl && $y >= $lvl && $x >= $ta && $x <= $tb} {
            lappend out [expr {$tp + ($lvl - $yp) * ($x - $tp) / ($y - $yp)}]
        }
        set tp $x
        set yp $y
    }
    return $out
}
if {[catch {
    set fp_b [fp_read $log $fp_cal]
    foreach a $fp_a b $fp_b dev $fp_cal {
        if {$a != $b} { error "$dev: delvto $b in the calibration, $a in the canaries' run: not the same instance" }
    }
    set t [fit::read_table cal.txt]
    set tm [fit::col $t time]
    set half [expr {$vdd / 2.0}]
    set vddr [fit::col $t v(vddr)]
    set vtgt [fit::col $t v(xreg.xcore.vtgt)]
    set cw {}
    foreach b {4 3 2 1 0} { lappend cw [fit::col $t v(code$b)] }
    set tcal 3.2e-6
    set tlast [lindex $tm end]
    # VTGT first: a VTGT off its range (a false state of the solver, review L3) is the cause of what follows
    foreach x $tm v $vtgt r $vddr {
        if {$x > $tcal && ($v < 0.19 || $v > 0.83)} {
            error "VTGT at [format %.3f $v] V at [format %.2f [expr {$x * 1e6}]] us (the rail at [format %.3f $r] V), off 0.19 to 0.83 V (review L3)"
        }
    }
    foreach e [fit::col $t v(cal_err)] x $tm { if {$x > $tcal && $e > $half} { error "the calibration ended in CAL_ERR" } }
    set done [rises $tm [fit::col $t v(cal_done)] $half $tcal $tlast]
    if {[llength $done] == 0} { error "no CAL_DONE by [format %.1f [expr {$tlast * 1e6}]] us" }
    set t_done [lindex $done 0]
    set strobes [rises $tm [fit::col $t v(strobe)] $half $tcal $t_done]
    set writes [rises $tm [fit::col $t v(cwr)] $half $tcal $t_done]
    if {[llength $strobes] == 0} { error "no strobe during the calibration" }
    # one write and one strobe a code of the search, and the hold's write last
    if {[llength $writes] != [llength $strobes] + 1} {
        error "[llength $writes] canary writes and [llength $strobes] strobes in the calibration"
    }
    proc code_at {tm cw x half} {
        set v 0
        foreach ys $cw { set v [expr {($v << 1) | ([at $tm $ys $x] > $half)}] }
        return $v
    }
    set stop_code [code_at $tm $cw [lindex $strobes end] $half]
    set hold_code [code_at $tm $cw [expr {$t_done - 0.5e-6}] $half]
    set ncodes [llength $strobes]
    # the regulator's offset over the search's dwells (from 2 us after each write to its strobe: the rail
    # that the canaries see), and at the writes (review R1's figure)
    set offset 0.0
    set off_w 0.0
    foreach w [lrange $writes 0 end-1] st $strobes {
        set s 0.0
        set n 0
        foreach x $tm v $vddr g $vtgt {
            if {$x >= $w + 2e-6 && $x <= $st} { set s [expr {$s + $v - $g}]; incr n }
        }
        if {$n < 2} { error "fewer than two samples of the rail in the dwell before the strobe at [format %.2f [expr {$st * 1e6}]] us" }
        set offset [expr {$offset + $s / $n / [llength $strobes]}]
        set off_w [expr {$off_w + ([at $tm $vddr $w] - [at $tm $vtgt $w]) / [llength $strobes]}]
    }
    # the rail at the hold: after the hold's write, before the switch turns on with CAL_DONE
    set ta [expr {$t_done - 0.9e-6}]
    set tb [expr {$t_done - 0.05e-6}]
    if {[lindex $writes end] > $ta} { error "the hold's write comes less than 0.9 us before CAL_DONE" }
    set s 0.0
    set sv 0.0
    set n 0
    foreach x $tm v $vddr g $vtgt {
        if {$x >= $ta && $x <= $tb} { set s [expr {$s + $v}]; set sv [expr {$sv + $g}]; incr n }
    }
    if {$n < 2} { error "fewer than two samples of the rail at the hold" }
    set rail [expr {$s / $n}]
    set vtgt_hold [expr {$sv / $n}]
} msg]} {
    fail "calibration: $msg"
}

# ========================= 4. the model =========================
file mkdir model_build
set srcs {}
foreach s {erfc.sv drv.sv calib.sv gladrv_model.sv} { lappend srcs [file join $root model $s] }
if {[catch {exec iverilog -g2012 -o model_build/gladrv_model.vvp {*}$srcs 2>@1} msg]} { fail "the model does not compile: $msg" }
set margs [list +k=$snm_k +mu0=$mu0 +sigma0=$sigma0 +v0=$v0 +nbits=256 +canary_a=$can_a +canary_b=$can_b \
    +code0=$code0 +cat=$cat +guard=$guard +offset=$offset]
for {set i 0} {$i < 4} {incr i} { lappend margs +vctrl$i=[lindex $vctrl $i] }
for {set c 0} {$c < 32} {incr c} { lappend margs +tap$c=[lindex $taps $c] }
if {[catch {exec vvp -n model_build/gladrv_model.vvp {*}$margs 2>@1} mout]} { fail "the model failed: $mout" }
set f [open model.log w]
puts $f "vvp -n model_build/gladrv_model.vvp $margs\n$mout"
close $f
set mv [fit::printed $mout]
foreach n {model_cal_err model_stop_code model_hold_code drv256_mv rail_c_mv} {
    if {![dict exists $mv $n]} { fail "the model printed no $n (model.log)" }
}
if {[dict get $mv model_cal_err]} { fail "the model's calibration ended in CAL_ERR (model.log)" }
if {![dict exists $mv model_rail_mv]} { fail "the model printed no model_rail_mv (model.log)" }

# the fitted parameters of this run, for make cg (model/cg.tcl collects them)
set f [open model_params.txt w]
puts $f "corner [env SIGNOFF_CORNER] seed [env SIGNOFF_SEED none] k $snm_k mu0 $mu0 sigma0 $sigma0 v0 $v0"
puts $f "canary_a $can_a canary_b $can_b vctrl {$vctrl} offset $offset"
puts $f "taps {$taps}"
close $f

# ========================= the figures =========================
set model_rail [expr {[dict get $mv model_rail_mv] / 1000.0}]
puts "agree_mv = [format %.2f [expr {abs($model_rail - $rail) * 1000}]]"
puts "model_rail_mv = [format %.2f [expr {$model_rail * 1000}]]"
puts "rail_mv = [format %.2f [expr {$rail * 1000}]]"
puts "stop_code = $stop_code"
puts "model_stop_code = [dict get $mv model_stop_code]"
puts "hold_code = $hold_code"
puts "model_hold_code = [dict get $mv model_hold_code]"
puts "start_code = $code0"
puts "cal_codes = $ncodes"
puts "k = [format %.4f $snm_k]"
puts "mu0_mv = [format %.2f [expr {$mu0 * 1000}]]"
puts "sigma0_mv = [format %.3f [expr {$sigma0 * 1000}]]"
puts "v0_mv = [format %.1f [expr {$v0 * 1000}]]"
puts "snm_islands = [dict get $drvp islands]"
set i 0
foreach m [dict get $drvp means] s [dict get $drvp sigmas] {
    puts "snm_mean${i}_mv = [format %.2f [expr {$m * 1000}]]"
    puts "snm_sigma${i}_mv = [format %.3f [expr {$s * 1000}]]"
    incr i
}
puts "drv256_mv = [format %.2f [dict get $mv drv256_mv]]"
puts "model_margin_mv = [format %.2f [expr {[dict get $mv model_rail_mv] - [dict get $mv drv256_mv]}]]"
puts "canary_a = [format %.4f $can_a]"
puts "canary_b_mv = [format %.2f [expr {$can_b * 1000}]]"
puts "canary_points = [llength $ys]"
puts "stair_runs = $nruns"
for {set c 0} {$c < 4} {incr c} {
    puts "vctrl${c}_mv = [format %.2f [expr {[lindex $vctrl $c] * 1000}]]"
    # a category with no 1 at the slow fall's start, or out of the code range, prints no figure (its
    # line above says why)
    if {[lindex $static $c] ne "none"} { puts "static${c}_mv = [format %.1f [expr {[lindex $static $c] * 1000}]]" }
    if {[lindex $rails_fail $c] ne ""} {
        puts "dwell${c}_mv = [format %.1f [expr {[lindex $rails_fail $c] * 1000}]]"
        puts "fitres${c}_mv = [format %.2f [expr {([lindex $rails_fail $c] - $can_a * [lindex $vctrl $c] - $can_b) * 1000}]]"
    }
}
foreach g $tile_gates { puts $g }
puts "rail_c_model_mv = [format %.2f [dict get $mv rail_c_mv]]"
puts "reg_offset_mv = [format %.2f [expr {$offset * 1000}]]"
puts "reg_offset_write_mv = [format %.2f [expr {$off_w * 1000}]]"
puts "vtgt_hold_mv = [format %.2f [expr {$vtgt_hold * 1000}]]"
set total 0.0
dict for {n c} $cpu {
    puts "cpu_${n}_s = [format %.1f $c]"
    set total [expr {$total + $c}]
}
puts "cpu_sim_s = [format %.1f $total]"
# this script's own CPU (reading the tables, the fits), from /proc: utime and stime in clock ticks
if {![catch {exec cat /proc/[pid]/stat} st]} {
    set st [regexp -all -inline {\S+} [string range $st [string last ")" $st]+2 end]]
    puts "cpu_tcl_s = [format %.1f [expr {([lindex $st 11] + [lindex $st 12]) / 100.0}]]"
}
exit 0
