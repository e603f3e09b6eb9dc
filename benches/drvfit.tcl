# drvfit: the tail bench of the DRV model (stretch row drv_tail_fit), a command bench that the sign-off
# tool runs at tt for each mismatch sample (cell bitcell). It asks whether the inverse CDF of the
# thesis proposal on low-voltage SRAM (section 2.2, equation 2), fitted from 200 cells, gives the 99th
# percentile of single-cell DRV that a Monte Carlo of 2000 cells gives.
#
# 2000 single cells, each its own instance with the loop broken (model/fit.tcl derives the open-loop
# cell from the leaf's netlist), in 5 ngspice processes of 400 (one of 2000 would hold about 10 GB with
# a model card a device): snm0.sp .. snm4.sp (model/snm.tcl), each cell's butterfly at each rail of
# 0.22 to 0.44 V, 20 mV apart (the tail's region at tt, where the 99th percentile lies near 0.29 V).
# Process 0 carries the sample's own seed; process b = 1..4 the seed
# 10 x seed + b (written into its copy of the header), so the five draw different cells, and each
# run is fixed by the sample's seed.
#   - Monte Carlo: each cell's DRV where its smaller lobe's SNM reaches zero (fit::cell_drv), the 99th
#     percentile of the 2000 (a cell still bistable at 0.22 V lies under the sweep, far from the tail,
#     and counts there).
#   - Model: k, mu0 and sigma0 from the first 200 cells (fit::drv_params, as the model bench fits
#     them), and F^-1(0.99) from the model (model/gladrv_model.sv in Icarus, +p=0.99).
# Prints p99_err_mv (|model - Monte Carlo|), p99_model_mv, p99_mc_mv, and beside them the fit (k,
# mu0_mv, sigma0_mv, v0_mv), both at the 90th and 95th percentiles, the Monte Carlo's worst DRV, the
# count under the sweep, and the CPU seconds of each process and of this script. Fails (exit 1) on any ngspice error in a log, a missing end
# marker or table, a cell that is not bistable above a bistable rail, or a fit that can't be made.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model fit.tcl]
source [file join $root model snm.tcl]

set nproc 5
set ncells 400
set nfit 200
set rails {}
for {set i 0} {$i <= 11} {incr i} { lappend rails [format %.3f [expr {0.22 + 0.02 * $i}]] }

proc fail {msg} {
    puts "drvfit: $msg"
    exit 1
}
proc env {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    if {$default eq ""} { fail "environment variable $name is not set (run through signoff)" }
    return $default
}

set dir    [env SIGNOFF_DIR]
set header [env SIGNOFF_HEADER]
set cells  [env SIGNOFF_NETLIST]
foreach f [list $header $cells] { if {![file exists $f]} { fail "missing $f" } }
cd $dir

set f [open .spiceinit w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10"
close $f

set f [open $cells r]
set ctext [read $f]
close $f
if {[catch {fit::open_cell $ctext} open]} { fail "open-loop cell: $open" }
set f [open bitcell_open.sp w]
puts $f "* the bit cell with its loop broken, from the leaf's netlist ($cells)"
puts $f $open
close $f

set f [open $header r]
set htext [read $f]
close $f
if {![regexp {(?n)^\.option seed=(\d+)\s*$} $htext -> seed]} { fail "no '.option seed=N' in $header" }
if {![regexp {(?n)^\.param MC_MM_SWITCH=1\s*$} $htext]} { fail "the header has no mismatch (MC_MM_SWITCH=1): run with the row's samples" }

set cpu {}
set drvs {}
set below 0
set fit_lobes ""
for {set b 0} {$b < $nproc} {incr b} {
    set s [expr {$b == 0 ? $seed : 10 * $seed + $b}]
    set h [file join $dir header$b.spice]
    set f [open $h w]
    puts -nonewline $f [regsub {(?n)^\.option seed=\d+\s*$} $htext ".option seed=$s"]
    close $f
    set marker [snm::deck snm$b.sp "drvfit snm$b (seed $s)" $h $ncells $rails snm$b.txt]
    set rc [catch {exec /usr/bin/time -f "%U %S" -o snm$b.cpu ngspice -b snm$b.sp > snm$b.log 2>@1} msg]
    if {[catch {fit::check_log snm$b.log $marker} why]} { fail "snm$b.sp: $why" }
    if {$rc} { fail "ngspice snm$b.sp failed ($msg); see snm$b.log" }
    set f [open snm$b.cpu r]
    if {![regexp {([0-9.]+) ([0-9.]+)\s*$} [read $f] -> u sy]} { fail "no CPU time for snm$b.sp" }
    close $f
    lappend cpu [expr {$u + $sy}]
    if {[catch {
        set lobes [fit::sweep_lobes [fit::read_table snm$b.txt] $ncells]
        set rs [lsort -real [dict keys $lobes]]
        if {[llength $rs] != [llength $rails]} { error "[llength $rs] rails with a sweep, expected [llength $rails]" }
        for {set i 0} {$i < $ncells} {incr i} {
            set snms {}
            foreach r $rs { lappend snms [lindex [dict get $lobes $r] $i] }
            lassign [lindex $snms 0] h0 l0
            if {$h0 ne "" && $l0 ne ""} {
                # bistable at the lowest rail: its DRV lies under the sweep (not in the tail)
                lappend drvs [expr {[lindex $rs 0] - 0.02}]
                incr below
                continue
            }
            if {[catch {fit::cell_drv $rs $snms} d]} { error "cell $i of process $b: $d" }
            lappend drvs $d
        }
        if {$b == 0} {
            set fit_lobes [dict create]
            dict for {r l} $lobes { dict set fit_lobes $r [lrange $l 0 [expr {$nfit - 1}]] }
        }
        unset lobes
    } msg]} {
        fail "process $b: $msg"
    }
    file delete snm$b.txt
}

if {[catch {
    set p [fit::drv_params $fit_lobes]
    if {[llength [dict get $p lost]] == 0} { error "every fitted cell is bistable at the lowest rail" }
} msg]} { fail "the fit from $nfit cells: $msg" }

# the model's 99th percentile
file mkdir model_build
set srcs [lmap s {erfc.sv drv.sv calib.sv gladrv_model.sv} { file join $root model $s }]
if {[catch {exec iverilog -g2012 -o model_build/gladrv_model.vvp {*}$srcs 2>@1} msg]} { fail "the model does not compile: $msg" }
set margs [list +k=[dict get $p k] +mu0=[dict get $p mu0] +sigma0=[dict get $p sigma0] +v0=[dict get $p v0] +p=0.99]
if {[catch {exec vvp -n model_build/gladrv_model.vvp {*}$margs 2>@1} mout]} { fail "the model failed: $mout" }
set mv [fit::printed $mout]
if {![dict exists $mv drv_quantile_mv]} { fail "the model printed no drv_quantile_mv:\n$mout" }
set p99_model [dict get $mv drv_quantile_mv]

set n [llength $drvs]
if {$n != $nproc * $ncells} { fail "$n cell DRVs, expected [expr {$nproc * $ncells}]" }
if {$below >= int(0.99 * ($n - 1))} { fail "$below of $n cells lie under the sweep: the 99th percentile is not measured" }
set p99_mc [expr {1000 * [fit::quantile $drvs 0.99]}]
puts "p99_err_mv = [format %.2f [expr {abs($p99_model - $p99_mc)}]]"
puts "p99_model_mv = [format %.2f $p99_model]"
puts "p99_mc_mv = [format %.2f $p99_mc]"
puts "p99_mc_fit_cells_mv = [format %.2f [expr {1000 * [fit::quantile [lrange $drvs 0 [expr {$nfit - 1}]] 0.99]}]]"
puts "k = [format %.4f [dict get $p k]]"
puts "mu0_mv = [format %.2f [expr {1000 * [dict get $p mu0]}]]"
puts "sigma0_mv = [format %.3f [expr {1000 * [dict get $p sigma0]}]]"
puts "v0_mv = [format %.1f [expr {1000 * [dict get $p v0]}]]"
puts "snm_islands = [dict get $p islands]"
foreach q {0.9 0.95} {
    set pm [fit::printed [exec vvp -n model_build/gladrv_model.vvp {*}[lreplace $margs end end +p=$q]]]
    set tag [string map {. {}} [format %.2f $q]]
    puts "p${tag}_model_mv = [format %.2f [dict get $pm drv_quantile_mv]]"
    puts "p${tag}_mc_mv = [format %.2f [expr {1000 * [fit::quantile $drvs $q]}]]"
}
puts "drv_max_mv = [format %.2f [expr {1000 * [tcl::mathfunc::max {*}$drvs]}]]"
puts "cells_under_sweep = $below"
set total 0.0
set b 0
foreach c $cpu {
    puts "cpu_snm${b}_s = [format %.1f $c]"
    set total [expr {$total + $c}]
    incr b
}
puts "cpu_sim_s = [format %.1f $total]"
# this script's own CPU (reading the tables, the lobes), from /proc: utime and stime in clock ticks
if {![catch {exec cat /proc/[pid]/stat} st]} {
    set st [regexp -all -inline {\S+} [string range $st [string last ")" $st]+2 end]]
    puts "cpu_tcl_s = [format %.1f [expr {([lindex $st 11] + [lindex $st 12]) / 100.0}]]"
}
exit 0
