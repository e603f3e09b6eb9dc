# canary_spread: the canaries' dwell failure rails against the array's DRV, at one corner and one
# mismatch sample (the sign-off tool's seed). A command bench: it runs two plain decks, each in its own
# ngspice process, one after the other, on the same models, corner, seed and cell netlist
# ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and checks each process's exit code, log and figures:
#   benches/drv_cell.sp      32 single bitcells, each its own mismatch draw, swept down in DC one at a
#                            time, both stored values: drv_mean_mv, drv_sigma_mv, drv_max_mv
#   benches/canary_dwell.sp  the four categories on calibration's own sequence (20 mV codes: settle,
#                            write, 10 us dwell, strobe): dwell0_mv .. dwell3_mv
# and prints, besides those figures, drv256_mv = drv_mean_mv + 2.9 drv_sigma_mv (the worst of 256 cells,
# the array's size) and spread<c>_mv = dwell<c>_mv - drv256_mv for each category c. The rail_margin
# row holds when (40 - 20 G, 150 - 20 G] holds spread<c>_mv for the chosen category c and guard G.
#
# Usage (from the project's root, as the sign-off tool starts it):
#   tclsh benches/canary_spread.tcl            the transient at the canary benches' tolerances
#   tclsh benches/canary_spread.tcl deftol     canary_dwell alone, its transient at ngspice's default
#                                              tolerances (review L9): dwell<c>_mv only, to set beside
#                                              the same corner and seed of the run above
# A deck's own first line is its title; each run deck is that title, the two includes, and the rest of
# the deck as it stands (with deftol, `.param deftol=1` before and after the body: canary_dwell reads
# it).

set root [pwd]
set dir $env(SIGNOFF_DIR)
set deftol [expr {[lindex $argv 0] eq "deftol" ? 1 : 0}]

source [file join $root benches canary_spread_meas.tcl]

proc fail {msg} {
    puts stderr "canary_spread: $msg"
    exit 1
}

# the run deck of a plain bench deck (spread::compose): its title, the run's models and cells, its body
proc compose {deck out extra} {
    global root env
    set f [open [file join $root $deck]]
    set text [read $f]
    close $f
    if {[catch {spread::compose $text [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] $extra} deck_text]} {
        fail "$deck: $deck_text"
    }
    set o [open $out w]
    puts $o $deck_text
    close $o
}

# run one deck in its own process; its figures ("name = number" lines) as a dict (spread::figures)
proc run {name deck extra} {
    global dir
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    compose $deck $sp $extra
    if {[catch {exec ngspice -b $sp >$log 2>@1} err]} {
        fail "$name: ngspice failed ($err); see $log"
    }
    set f [open $log]
    set text [read $f]
    close $f
    if {[catch {spread::figures $text} figs]} { fail "$name: $figs (see $log)" }
    return $figs
}

proc need {figs names what} {
    if {[catch {spread::need $figs $names $what} msg]} { fail $msg }
}

# ngspice's settings for the kit, as the sign-off tool's own runs have them (the kit's models need
# ngbehavior=hsa for their scale), in the run folder where both processes start
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nsetcs sourcepath = ( \$sourcepath '$root' )"
close $f
cd $dir
if {$deftol} {
    set dwell [run dwell benches/canary_dwell.sp [list ".param deftol=1"]]
    need $dwell {dwell0_mv dwell1_mv dwell2_mv dwell3_mv} canary_dwell
    foreach c {0 1 2 3} {
        puts [format "dwell%d_mv = %.0f" $c [dict get $dwell dwell${c}_mv]]
    }
    exit 0
}
set drv [run drv benches/drv_cell.sp {}]
need $drv {drv_mean_mv drv_sigma_mv drv_max_mv nodeset_ok} drv_cell
set dwell [run dwell benches/canary_dwell.sp {}]
need $dwell {dwell0_mv dwell1_mv dwell2_mv dwell3_mv} canary_dwell

set dwells {}
foreach c {0 1 2 3} { lappend dwells [dict get $dwell dwell${c}_mv] }
if {[catch {spread::spreads [dict get $drv drv_mean_mv] [dict get $drv drv_sigma_mv] $dwells} sp]} { fail $sp }
lassign $sp drv256 spreads

foreach k {drv_mean_mv drv_sigma_mv drv_max_mv} {
    puts [format "%s = %.1f" $k [dict get $drv $k]]
}
puts [format "drv256_mv = %.1f" $drv256]
foreach c {0 1 2 3} r $dwells s $spreads {
    puts [format "dwell%d_mv = %.0f" $c $r]
    puts [format "spread%d_mv = %.1f" $c $s]
}
exit 0
