# snm.tcl: the hold-SNM sweep deck of single bit cells with their loop broken, written by the model
# bench (benches/model.tcl) and the tail bench (benches/drvfit.tcl) into their run folders.
#
# Each cell is its own instance of bitcell_open (model/fit.tcl derives it from the leaf's netlist), so
# each has its own mismatch draw, in the hold condition of standby: bit lines at the rail, word line
# low. Both half-cells' inputs sit on one node u; their outputs are q<i> (the q-side half-cell, fL(u))
# and qb<i> (the qb-side one, fR(u)), the two curves of the cell's butterfly. The rail takes each
# value of a list for 1 s, and u = frac x rail sweeps across it in the same second, up on even rails
# and down on odd ones (the rail moves in the first 0.02 s, while frac rests at an end); a pseudo-
# transient with backward Euler and at least 40 points a sweep, so each point starts from the last (a
# .dc sweep of the same 200 cells took about 25 Newton iterations a point, against 4 here: five times
# the CPU for the same curves).
# The table (wrdata) holds v(vddr), v(frac), v(q<i>), v(qb<i>): fit::sweep_lobes reads it.

namespace eval snm {}

# Write the deck to path: title, the sign-off header to include, the cells' count, the rails (V),
# the table's name. Returns the deck's end marker (echoed last).
proc snm::deck {path title header ncells rails table} {
    set f [open $path w]
    puts $f "$title: butterfly curves of $ncells single cells at each rail (hold: bit lines at the rail, word line low)"
    puts $f ".include $header\n.include bitcell_open.sp"
    puts $f "* the rail holds each value for 1 s while the common input u = frac x rail sweeps across it, up on"
    puts $f "* even rails and down on odd ones (0.02 to 1 s); the rail moves in the first 0.02 s"
    set pr "0 [lindex $rails 0]"
    set pf "0 0"
    set k 0
    foreach r $rails {
        set from [expr {$k % 2}]
        if {$k > 0} { append pr " [expr {$k + 0.02}] $r" }
        append pr " [expr {$k + 1.0}] $r"
        append pf " [expr {$k + 0.02}] $from [expr {$k + 1.0}] [expr {1 - $from}]"
        incr k
    }
    puts $f "vrail vddr 0 pwl($pr)\nvfrac frac 0 pwl($pf)\nbu u 0 v = v(frac) * v(vddr)"
    puts $f "* cell i: bl = blb = vddr, wl = 0, both half-cells' inputs on u, outputs q<i> (fL) and qb<i> (fR)"
    set vecs "v(vddr) v(frac)"
    for {set i 0} {$i < $ncells} {incr i} {
        puts $f "x$i vddr vddr 0 vddr 0 u u q$i qb$i bitcell_open"
        append vecs " v(q$i) v(qb$i)"
    }
    set marker "[file rootname [file tail $path]]_end"
    puts $f "* backward Euler; at least 40 points a sweep"
    puts $f ".options klu method=gear maxord=1"
    puts $f ".tran 0.025 $k 0 0.025"
    puts $f ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave $vecs\nrun"
    puts $f "wrdata $table $vecs\necho $marker\nquit 0\n.endc\n.end"
    close $f
    return $marker
}
