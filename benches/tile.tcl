# tile: the canary tile's failure rail under a 10 us dwell, schematic against extracted layout, in
# each of the four categories (VCTRL = 0, 40, 80, 120 mV).
#
# A command bench (cell canary_tile), run once a corner. It writes plain ngspice decks into the run
# folder ($SIGNOFF_DIR) that include $SIGNOFF_HEADER (models, corner, seed) and the two tiles: the
# extracted layout ($SIGNOFF_NETLIST, subcircuit canary_tile) and the schematic
# (build/cells/canary_tile.spice, the leaf's simulation netlist with its estimated wire loads, copied
# into the run folder with its subcircuit renamed canary_tile_sch). Each deck holds eight tiles: the schematic tile and the
# extracted tile in each category, each on its own rail and sink bias; as in the canary bank, the four
# tiles of one kind share their write drivers.
#
# Calibration's sequence, as in benches/canary_dwell.sp: the rail walks down 20 mV codes; at each
# code 2 us of settling, cwr high for 1 us (the canary written to '1'), a 10 us dwell, and the canary
# is judged at 13 us into the code: failed when q - qb is under the detector's threshold (50 mV).
# Process 1 (bracket.sp) steps every tile down from 0.76 V in 60 mV steps at ngspice's default
# tolerances: it only chooses where each tile's walk starts. Process 2 (walk.sp) walks each tile
# down five 20 mV codes at the canary tolerances, from one code above the bracket's last pass down to
# the bracket's failing step; a walk must pass at least one code before its first failure: one that
# fails at its first code starts again three codes higher, one that never fails starts lower, only
# those tiles in walk2.sp (walk3.sp), three walks at most. Process 3 (fine.sp) leads each tile in from
# one code above its last passing code, through that code, then 5 mV steps below it, three of them;
# process 4 (fine1.sp) does the same from the last passing 5 mV step with 1 mV steps, four of them.
# A tile's failure rail is its first failing rail, found to 1 mV: a 1 mV step, else the failing 5 mV
# step, else the failing code of the walk.
#
# Prints, for each category i, rail_sch<i>_mv, rail_ext<i>_mv and delta<i>_mv (|extracted -
# schematic|); then delta_mv, the worst of the four, with rail_sch_mv, rail_ext_mv and worst_cat of
# that category; and the CPU seconds of each process. Fails (exit 1, with the reason) on an ngspice
# error, a missing log, end marker or measure; a tile that fails at the bracket's first step or never
# fails in it; a tile whose three walks find no failure with a passing code above it; or a tile that
# fails in process 3 or 4 at its lead code, 20 mV above the rail it passed before (an unsettled
# result). A tile that fails there at that rail itself, which it passed by a hair before, fails at
# that rail.
#
# Stimulus: each rail through 10 Ohm with 200 ns edges; cwr and cwr_n from a kit buffer and inverter
# driven by 1 ns logic edges, one pair for the four tiles of each kind (as in the canary bank); vctrl
# of category 0 on vss, of categories 1 to 3 at 40, 80, 120 mV through the DAC string's source
# resistance at taps 2, 4, 6 (75, 144, 205 kOhm: 45 units of 39.4 kOhm); vbn from a diode-connected
# nfet_01v8 W=0.5 L=4 fed 5 nA (the regulator's bias does this in the IP), one for each tile: the
# tiles walk different staircases, and a shared vbn would carry one tile's collapse into another's
# sink (in the IP the four share one rail). Tolerances of the canary benches (every deck but the bracket): reltol 1e-4, abstol
# 1e-15, chgtol 1e-17; the KLU solver.
#
# TILE_SCHEMATIC, if set, names another schematic netlist of the tile (a private run's own netlist).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches tile_meas.tcl]

proc fail {msg} {
    puts "tile: $msg"
    exit 1
}
proc env {name {default ""}} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} { return $env($name) }
    if {$default ne ""} { return $default }
    fail "$name is not set"
}

# ---- the bench's settings ----
set v_top      0.76    ;# first step of the bracket, V
set v_bracket  0.06    ;# the bracket's steps: three codes
set n_bracket  11      ;# 0.76 V down to 0.16 V
set v_step     0.02    ;# a code
set n_walk     5       ;# codes a walk: one above the bracket's last pass, it, and three below
set n_lead_walk 1      ;# passing codes a walk needs above its first failure
set v_move_up  0.06    ;# a walk that fails at its first code starts again three codes higher
set n_walks    3       ;# walk processes at most
set n_lead     1       ;# codes above the last passing rail that lead into each refinement
set fine_steps {0.005 3 0.001 4}   ;# refinements: step (V) and number of steps below the last pass
set t_code   14e-6     ;# one code: 2 us settle, 1 us write, 10 us dwell, judgement at 13 us
set t_judge  13e-6
set thr      0.05      ;# the detector's threshold on q - qb, V
# category: VCTRL (V) and the string's source resistance at its tap (0: the gate on vss)
set cats {0 {0 0} 1 {0.04 75.3k} 2 {0.08 143.6k} 3 {0.12 204.9k}}

set dir     [env SIGNOFF_DIR]
set header  [env SIGNOFF_HEADER]
set ext     [env SIGNOFF_NETLIST]
set vdd     [env SIGNOFF_VDD]
set pdk     [env PDK_ROOT /opt/pdk]
set sch     [env TILE_SCHEMATIC [file join $root build cells canary_tile.spice]]
foreach f [list $header $ext $sch] {
    if {![file exists $f]} { fail "missing $f (make netlist and the layout first)" }
}
cd $dir

# ngspice's start-up file in the run folder: the settings the sign-off tool gives its own runs
set f [open .spiceinit w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
close $f

# ---- the schematic tile under its own name, and the kit cells that drive cwr and cwr_n ----
set f [open $sch r]
set text [read $f]
close $f
if {![regsub -nocase {\n\.subckt canary_tile } "\n$text" "\n.subckt canary_tile_sch " text]} {
    fail "no .subckt canary_tile in $sch"
}
set f [open tile_sch.sp w]
puts $f "* the schematic tile, renamed canary_tile_sch (from $sch)"
puts $f $text
close $f

set src [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set f [open $src r]
set text [read $f]
close $f
set f [open kitcells.sp w]
puts $f "* kit logic cells, copied from $src"
foreach n {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2} {
    if {![regexp "\n(\\.subckt $n .*?\n\\.ends)" $text -> body]} { fail "kit cell $n not found in $src" }
    puts $f $body
}
close $f

# the tiles: tag (kind s or e, then the category), e.g. s0 .. s3, e0 .. e3
set tags {}
foreach kind {s e} { foreach {c -} $cats { lappend tags $kind$c } }

# ---- the write drivers of the four tiles of one kind ----
proc kind_block {kind} {
    set b "* kind $kind: write pair shared by its four tiles, as in the canary bank\n"
    append b "xbw_$kind cwr_l 0 0 vdd vdd cwr_$kind sky130_fd_sc_hd__buf_2\n"
    append b "xiw_$kind cwr_l 0 0 vdd vdd cwrn_$kind sky130_fd_sc_hd__inv_2\n"
    return $b
}
# ---- one tile on its own staircase (a list of code voltages) ----
proc tile_block {tag codes} {
    global t_code cats
    set kind [string index $tag 0]
    set cat  [string index $tag 1]
    set sub  [expr {$kind eq "s" ? "canary_tile_sch" : "canary_tile"}]
    lassign [dict get $cats $cat] vc rc
    set pwl "0 [lindex $codes 0]"
    set k 0
    foreach v [lrange $codes 1 end] {
        set t [expr {($k + 1) * $t_code}]
        append pwl " [format %.4gu [expr {$t*1e6}]] [lindex $codes $k]"
        append pwl " [format %.4gu [expr {($t + 0.2e-6)*1e6}]] $v"
        incr k
    }
    set b "* tile $tag ($sub, category $cat): rail through 10 Ohm, codes with 200 ns edges\n"
    append b "vrail_$tag rs_$tag 0 PWL($pwl)\n"
    append b "rrail_$tag rs_$tag vddr_$tag 10\n"
    if {$rc eq "0"} {
        set gate 0
    } else {
        set gate vctrl_$tag
        append b "vc_$tag vcs_$tag 0 $vc\nrc_$tag vcs_$tag vctrl_$tag $rc\n"
    }
    append b "* sink bias: diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA\n"
    append b "ib_$tag vdd vbn_$tag 5n\n"
    append b "xmb_$tag vbn_$tag vbn_$tag 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145"
    append b " pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1\n"
    append b "x$tag vddr_$tag $gate vbn_$tag cwr_$kind cwrn_$kind q_$tag qb_$tag 0 $sub\n"
    append b "* the canary starts holding its written '1', as calibration brings it from the code above\n"
    append b ".nodeset v(q_$tag)=[lindex $codes 0] v(qb_$tag)=0\n"
    return $b
}
# one deck: stairs is a dict tag -> its staircase (a list of rails, all of one length), for the tiles
# in this deck; tol is "canary" (the canary benches' tolerances) or "default" (ngspice's)
proc write_deck {name stairs tol} {
    global header ext vdd t_code t_judge
    set tags [dict keys $stairs]
    set n [llength [dict get $stairs [lindex $tags 0]]]
    set f [open $name.sp w]
    puts $f "$name: canary tile dwell staircases, schematic (s) and extracted (e) tiles, categories 0 to 3"
    puts $f ".include $header"
    puts $f ".include $ext"
    puts $f ".include tile_sch.sp"
    puts $f ".include kitcells.sp"
    puts $f "vsup vdd 0 $vdd"
    puts $f "* cwr high 1 us from 2 us into each code"
    puts $f "vcwr cwr_l 0 PULSE(0 $vdd 2u 1n 1n 1u [format %gu [expr {$t_code*1e6}]])"
    foreach kind {s e} {
        if {[lsearch -glob $tags $kind*] >= 0} { puts $f [kind_block $kind] }
    }
    set save {}
    dict for {tag codes} $stairs {
        puts $f [tile_block $tag $codes]
        lappend save v(vddr_$tag) v(q_$tag) v(qb_$tag)
    }
    puts $f ".save $save"
    # KLU: the same q - qb as the default solver to 0.01 mV, with less CPU, on the ff walk deck
    # (design notes, canary item 27)
    if {$tol eq "canary"} {
        puts $f "* storage nodes hold about 1 fC: the canary benches' tolerances"
        puts $f ".options klu reltol=1e-4 abstol=1e-15 chgtol=1e-17"
    } else {
        puts $f "* ngspice's default tolerances: a bracket only, no figure is taken from this deck"
        puts $f ".options klu"
    }
    puts $f ".control"
    puts $f "set num_threads=1"
    # the run ends just after the last code's judgement
    puts $f "tran 0.2u [format %gu [expr {(($n - 1)*$t_code + $t_judge)*1e6 + 0.2}]] 0 0.2u"
    foreach tag $tags {
        puts $f "let dq_$tag = v(q_$tag) - v(qb_$tag)"
        for {set k 0} {$k < $n} {incr k} {
            set t [format %gu [expr {($k*$t_code + $t_judge)*1e6}]]
            puts $f "meas tran dq_${tag}_$k find dq_$tag at=$t"
            puts $f "meas tran vr_${tag}_$k find v(vddr_$tag) at=$t"
        }
    }
    puts $f "rusage totaltime"
    puts $f "echo tile_deck_end"
    puts $f "quit 0"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

# run one ngspice process; its log read in full (tile::read_log): any error, a missing end marker or
# a failed measure fails the bench. Returns {cpu_seconds {name value ...}}.
proc run_deck {name} {
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $name.sp > $name.log 2>@1} msg]
    if {[catch {tile::read_log $name.log} vals]} { fail "$name.sp: $vals; see $name.log" }
    if {$rc} { fail "$name.sp: ngspice exited with an error ($msg); see $name.log" }
    set f [open $name.log r]
    set text [read $f]
    close $f
    set cpu [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $text -> s]} { set cpu $s }
    return [list $cpu $vals]
}

# one stage: its deck written and run; returns {cpu_seconds {name value ...}}
proc run_stage {name stairs tol} {
    write_deck $name $stairs $tol
    return [run_deck $name]
}

# first failing code of tag in vals over n codes (tile::first_fail), or the bench fails
proc first_fail {vals tag n} {
    global thr
    if {[catch {tile::first_fail $vals $tag $n $thr} k]} { fail $k }
    return $k
}

# ---- process 1, the bracket: 60 mV steps at ngspice's default tolerances, which only choose where
# the walk of process 2 starts (they can move a canary's failure by a code or two: design review L9) ----
set codes {}
for {set k 0} {$k < $n_bracket} {incr k} {
    lappend codes [format %.4f [expr {$v_top - $k*$v_bracket}]]
}
set stairs [dict create]
foreach tag $tags { dict set stairs $tag $codes }
lassign [run_stage bracket $stairs default] cpu vals
set cpus [dict create bracket $cpu walk 0]
set start [dict create]   ;# each tile's walk start
foreach tag $tags {
    set k [first_fail $vals $tag $n_bracket]
    if {$k < 0} { fail "tile $tag never failed down to [lindex $codes end] V (bracket)" }
    if {$k == 0} { fail "tile $tag failed at the first step, [lindex $codes 0] V (bracket)" }
    dict set start $tag [format %.4f [expr {[lindex $codes [expr {$k - 1}]] + $n_lead_walk*$v_step}]]
}

# ---- process 2, the walk: calibration's own 20 mV codes at the canary tolerances, from one code
# above the bracket's last pass; a tile whose walk fails at its first code has its window moved up,
# one that never fails has it moved down, and only those tiles walk again ----
set rail [dict create]   ;# each tile's failure rail so far
set pass [dict create]   ;# each tile's last passing rail
set todo $tags
for {set attempt 1} {[llength $todo] > 0} {incr attempt} {
    if {$attempt > $n_walks} { fail "tiles $todo found no failure with a passing code above it in $n_walks walks" }
    set stairs [dict create]
    foreach tag $todo {
        set l {}
        for {set i 0} {$i < $n_walk} {incr i} {
            lappend l [format %.4f [expr {[dict get $start $tag] - $i*$v_step}]]
        }
        dict set stairs $tag $l
    }
    set name [expr {$attempt == 1 ? "walk" : "walk$attempt"}]
    lassign [run_stage $name $stairs canary] cpu vals
    dict set cpus walk [expr {[dict get $cpus walk] + $cpu}]
    set again {}
    foreach tag $todo {
        set l [dict get $stairs $tag]
        set k [first_fail $vals $tag $n_walk]
        switch [tile::walk_move $k $n_lead_walk] {
            up   { dict set start $tag [format %.4f [expr {[lindex $l 0] + $v_move_up}]]; lappend again $tag }
            down { dict set start $tag [format %.4f [expr {[lindex $l end] + $n_lead_walk*$v_step}]]; lappend again $tag }
            done {
                dict set rail $tag [lindex $l $k]
                dict set pass $tag [lindex $l [expr {$k - 1}]]
            }
        }
    }
    set todo $again
}

# ---- processes 3 and 4: each tile led in from one code above its last passing rail, then that
# rail, then finer steps below it (5 mV, then 1 mV) ----
foreach {dv n_fine} $fine_steps name {fine fine1} {
    set stairs [dict create]
    foreach tag $tags {
        dict set stairs $tag [tile::staircase [dict get $pass $tag] $n_lead $v_step $dv $n_fine]
    }
    lassign [run_stage $name $stairs canary] cpu vals
    dict set cpus $name $cpu
    set n [expr {$n_lead + 1 + $n_fine}]
    foreach tag $tags {
        set l [dict get $stairs $tag]
        set k [first_fail $vals $tag $n]
        if {[catch {tile::refine $l $k $n_lead [dict get $rail $tag]} r]} { fail "tile $tag ($name) $r" }
        dict set rail $tag [lindex $r 0]
        dict set pass $tag [lindex $r 1]
    }
}

# ---- figures: each category, then the worst of the four ----
set deltas [dict create]
foreach {c -} $cats {
    set rs [expr {1000.0 * [dict get $rail s$c]}]
    set re [expr {1000.0 * [dict get $rail e$c]}]
    puts "rail_sch${c}_mv = [format %.1f $rs]"
    puts "rail_ext${c}_mv = [format %.1f $re]"
    puts "delta${c}_mv = [format %.1f [expr {abs($re - $rs)}]]"
    dict set deltas $c [expr {abs($re - $rs)}]
}
set w [tile::worst $deltas]
puts "rail_sch_mv = [format %.1f [expr {1000.0 * [dict get $rail s$w]}]]"
puts "rail_ext_mv = [format %.1f [expr {1000.0 * [dict get $rail e$w]}]]"
puts "delta_mv = [format %.1f [dict get $deltas $w]]"
puts "worst_cat = $w"
dict for {name cpu} $cpus { puts "cpu_${name}_s = $cpu" }
exit 0
