# tile: the canary tile's failure rail under a 10 us dwell, schematic against extracted layout.
#
# A command bench (signoff/canary_tile.toml, cell canary_tile), run once a corner. It writes plain
# ngspice decks into the run folder ($SIGNOFF_DIR) that include $SIGNOFF_HEADER (models, corner,
# seed) and the two tiles: the extracted layout ($SIGNOFF_NETLIST, subcircuit canary_tile) and the
# schematic (build/cells/canary_tile.spice, copied into the run folder with its subcircuit renamed
# canary_tile_sch). Both tiles sit in the same deck, each with its own rail, drivers and bias.
#
# Calibration's sequence, as in benches/canary_dwell.sp: the rail walks down 20 mV codes from 0.76 V;
# at each code 2 us of settling, cwr high for 1 us (the canary written to '1'), a 10 us dwell, and the
# canary is judged at 13 us into the code: failed when q - qb is under the detector's threshold
# (50 mV). Process 1 (coarse.sp) finds the first failing code of each tile; process 2 (fine.sp)
# walks each tile down again from two codes above its last passing code (the same history), then
# below it in 5 mV steps, three of them. A tile's failure rail is its first failing rail: a fine
# step, or else the failing code of process 1.
#
# Prints rail_sch_mv, rail_ext_mv, delta_mv (|extracted - schematic|), and the CPU seconds of each
# process. Fails (exit 1, with the reason) on an ngspice error, a missing log, end marker or measure,
# a tile that fails at the first code or never fails, or a tile that fails in process 2 at or above
# the code it passed in process 1 (an unsettled result).
#
# Stimulus (as canary_dwell): rail through 10 Ohm with 200 ns edges; cwr and cwr_n from kit buffer
# and inverter driven by 1 ns logic edges; vctrl = 120 mV (category 3) through 140 kOhm (the string's
# source resistance there); vbn from a diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA (the regulator's
# bias does this in the IP). Tolerances of the canary benches: reltol 1e-4, abstol 1e-15, chgtol 1e-17.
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
set v_top    0.76      ;# first code, V
set n_codes  31        ;# 20 mV codes: 0.76 V down to 0.16 V
set v_step   0.02
set v_fine   0.005     ;# refinement step, V
set n_fine   3         ;# fine steps below the last passing code (the fourth is the failing code)
set t_code   14e-6     ;# one code: 2 us settle, 1 us write, 10 us dwell, judgement at 13 us
set t_judge  13e-6
set thr      0.05      ;# the detector's threshold on q - qb, V
set vctrl    0.12      ;# category 3
set r_vctrl  140k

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

# ---- one deck: both tiles, each on its own staircase (a list of code voltages) ----
# tag: s (schematic) or e (extracted); sub: the subcircuit; codes: the rails, one a code
proc tile_block {tag sub codes} {
    global t_code vctrl r_vctrl
    set pwl "0 [lindex $codes 0]"
    set k 0
    foreach v [lrange $codes 1 end] {
        set t [expr {($k + 1) * $t_code}]
        append pwl " [format %.4gu [expr {$t*1e6}]] [lindex $codes $k]"
        append pwl " [format %.4gu [expr {($t + 0.2e-6)*1e6}]] $v"
        incr k
    }
    set b "* tile $tag ($sub): rail through 10 Ohm, 20 mV codes with 200 ns edges\n"
    append b "vrail_$tag rs_$tag 0 PWL($pwl)\n"
    append b "rrail_$tag rs_$tag vddr_$tag 10\n"
    append b "* category 3 gate: 120 mV through the string's source resistance\n"
    append b "vc_$tag vcs_$tag 0 $vctrl\nrc_$tag vcs_$tag vctrl_$tag $r_vctrl\n"
    append b "* sink bias: diode-connected nfet_01v8 W=0.5 L=4 fed 5 nA\n"
    append b "ib_$tag vdd vbn_$tag 5n\n"
    append b "xmb_$tag vbn_$tag vbn_$tag 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145"
    append b " pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1\n"
    append b "* write: 1.8 V logic edges (1 ns) into a kit buffer and inverter, as the controller drives\n"
    append b "xbw_$tag cwr_l 0 0 vdd vdd cwr_$tag sky130_fd_sc_hd__buf_2\n"
    append b "xiw_$tag cwr_l 0 0 vdd vdd cwrn_$tag sky130_fd_sc_hd__inv_2\n"
    append b "x$tag vddr_$tag vctrl_$tag vbn_$tag cwr_$tag cwrn_$tag q_$tag qb_$tag 0 $sub\n"
    append b ".nodeset v(q_$tag)=[lindex $codes 0] v(qb_$tag)=0\n"
    return $b
}
proc write_deck {name codes_s codes_e} {
    global header ext vdd t_code t_judge
    set n [expr {max([llength $codes_s], [llength $codes_e])}]
    set f [open $name.sp w]
    puts $f "$name: canary tile dwell staircase, schematic (s) and extracted (e) tiles"
    puts $f ".include $header"
    puts $f ".include $ext"
    puts $f ".include tile_sch.sp"
    puts $f ".include kitcells.sp"
    puts $f "vsup vdd 0 $vdd"
    puts $f "* cwr high 1 us from 2 us into each code"
    puts $f "vcwr cwr_l 0 PULSE(0 $vdd 2u 1n 1n 1u [format %gu [expr {$t_code*1e6}]])"
    puts $f [tile_block s canary_tile_sch $codes_s]
    puts $f [tile_block e canary_tile $codes_e]
    puts $f ".save v(vddr_s) v(q_s) v(qb_s) v(vddr_e) v(q_e) v(qb_e)"
    puts $f "* storage nodes hold about 1 fC: the canary benches' tolerances"
    puts $f ".options reltol=1e-4 abstol=1e-15 chgtol=1e-17"
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "tran 0.2u [format %gu [expr {$n*$t_code*1e6}]] 0 0.2u"
    foreach tag {s e} codes [list $codes_s $codes_e] {
        puts $f "let dq_$tag = v(q_$tag) - v(qb_$tag)"
        for {set k 0} {$k < [llength $codes]} {incr k} {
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

# first failing code of tag in vals over n codes (tile::first_fail), or the bench fails
proc first_fail {vals tag n} {
    global thr
    if {[catch {tile::first_fail $vals $tag $n $thr} k]} { fail $k }
    return $k
}

# ---- process 1: the 20 mV staircase ----
set codes {}
for {set k 0} {$k < $n_codes} {incr k} { lappend codes [format %.4f [expr {$v_top - $k*$v_step}]] }
write_deck coarse $codes $codes
lassign [run_deck coarse] cpu1 vals
set kf [dict create]
foreach tag {s e} {
    set k [first_fail $vals $tag $n_codes]
    if {$k < 0} { fail "tile $tag never failed down to [lindex $codes end] V" }
    if {$k == 0} { fail "tile $tag failed at the first code, [lindex $codes 0] V" }
    dict set kf $tag $k
}

# ---- process 2: each tile's last passing code approached as in process 1 (two codes above it
# first, so that vvc and the cell carry the same history), then 5 mV steps down ----
set n_lead 2
set fine [dict create]
foreach tag {s e} {
    set vp [lindex $codes [expr {[dict get $kf $tag] - 1}]]
    set l {}
    for {set i $n_lead} {$i >= 1} {incr i -1} { lappend l [format %.4f [expr {$vp + $i*$v_step}]] }
    lappend l $vp
    for {set i 1} {$i <= $n_fine} {incr i} { lappend l [format %.4f [expr {$vp - $i*$v_fine}]] }
    dict set fine $tag $l
}
write_deck fine [dict get $fine s] [dict get $fine e]
lassign [run_deck fine] cpu2 vals2
set rail [dict create]
foreach tag {s e} {
    set n [expr {$n_lead + 1 + $n_fine}]
    set k [first_fail $vals2 $tag $n]
    # no fine step failed: the coarse failing code is the failure rail
    if {[catch {tile::rail [dict get $fine $tag] $k $n_lead [lindex $codes [dict get $kf $tag]]} r]} {
        fail "tile $tag $r"
    }
    dict set rail $tag $r
}

set rs [expr {1000.0 * [dict get $rail s]}]
set re [expr {1000.0 * [dict get $rail e]}]
puts "rail_sch_mv = [format %.1f $rs]"
puts "rail_ext_mv = [format %.1f $re]"
puts "delta_mv = [format %.1f [expr {abs($re - $rs)}]]"
puts "cpu_coarse_s = $cpu1"
puts "cpu_fine_s = $cpu2"
exit 0
