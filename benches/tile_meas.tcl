# tile_meas.tcl: the measurement code of the tile bench (benches/tile.tcl), kept apart so that its
# tests (tests/tile.test) load it without a simulation. Each proc returns a figure or raises an error
# that names what is missing or wrong; none returns a default in place of a figure.

namespace eval tile {}

# Read one ngspice log of the tile bench: the measures dq_T_K and vr_T_K (T: the tile, s or e for
# schematic or extracted, then its category 0 to 3; K: the code's index) as a dict. Fails on a
# missing log, any error line, a log without the deck's end marker. A homotopy of the operating point
# that failed ("Dynamic gmin stepping failed", "True gmin stepping failed") is not an error when a
# later one of ngspice's methods completed ("... stepping completed"): the operating point was found.
proc tile::read_log {path {marker tile_deck_end}} {
    if {![file readable $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {}
    set seen 0
    set gmin_open {}   ;# homotopies that failed, until a later one completes
    set vals [dict create]
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq $marker} { set seen 1; continue }
        if {[regexp -nocase {^note: (dynamic gmin|true gmin|spice3 gmin|source) stepping completed$} $l]} {
            set gmin_open {}
            continue
        }
        if {[regexp -nocase {^warning: (dynamic gmin|true gmin|spice3 gmin|source) stepping failed$} $l]} {
            lappend gmin_open $l
            continue
        }
        if {[regexp -nocase {error|failed|aborted|timestep too small|fatal|singular matrix} $l]} {
            lappend bad $l
        }
        if {[regexp {^(dq|vr)_([se][0-3])_([0-9]+)\s*=\s*(\S+)} $l -> kind tag k v]} {
            dict set vals ${kind}_${tag}_$k $v
        }
    }
    if {[llength $gmin_open]} { lappend bad "[lindex $gmin_open 0] (no later method completed)" }
    if {[llength $bad]} { error "[file tail $path]: [lindex $bad 0]" }
    if {!$seen} { error "[file tail $path]: the run did not reach its end" }
    return $vals
}

# The first failing code of tile tag (q - qb under thr at its judgement) over n codes: its index, or
# -1 when none fails. Every one of the n measures must be there and be a number.
proc tile::first_fail {vals tag n thr} {
    for {set k 0} {$k < $n} {incr k} {
        foreach m [list dq_${tag}_$k vr_${tag}_$k] {
            if {![dict exists $vals $m]} { error "measure $m missing" }
            if {![string is double -strict [dict get $vals $m]]} { error "measure $m is not a number" }
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        if {[dict get $vals dq_${tag}_$k] < $thr} { return $k }
    }
    return -1
}

# A refinement's result: fine is its staircase (n_lead codes above the last passing rail, that rail,
# then the finer steps), k its first failing index (-1: none), before the failure rail found before
# it. Returns {rail pass}: the failure rail (the first failing step; before, when none fails) and the
# last passing rail for the next refinement (the step above the failure, or the last step). A
# failure at the last passing rail itself, which passed before by a hair, makes that rail the failure
# rail and leaves the last passing rail where it was; a failure at a lead code, 20 mV or more above
# it, is an unsettled result and fails.
proc tile::refine {fine k n_lead before} {
    if {![string is integer -strict $k] || $k < -1 || $k >= [llength $fine]} {
        error "not a step of the refinement: $k"
    }
    if {$k >= 0 && $k < $n_lead} {
        error "failed at a lead code above its last passing rail (unsettled)"
    }
    if {$k < 0} { return [list $before [lindex $fine end]] }
    if {$k == $n_lead} { return [list [lindex $fine $k] [lindex $fine $k]] }
    return [list [lindex $fine $k] [lindex $fine [expr {$k - 1}]]]
}

# A refinement's staircase: n_lead 20 mV codes (step) above the last passing rail vp, vp itself, then
# n_fine steps of dv below it. Rails rounded to 0.1 mV.
proc tile::staircase {vp n_lead step dv n_fine} {
    foreach x [list $vp $step $dv] {
        if {![string is double -strict $x] || $x <= 0} { error "staircase: not a positive rail or step: $x" }
    }
    set l {}
    for {set i $n_lead} {$i >= 1} {incr i -1} { lappend l [format %.4f [expr {$vp + $i*$step}]] }
    lappend l [format %.4f $vp]
    for {set i 1} {$i <= $n_fine} {incr i} { lappend l [format %.4f [expr {$vp - $i*$dv}]] }
    return $l
}

# The worst category: the key of the largest value in a dict category -> |delta|; of equal values,
# the first in the dict's order. Every value must be a number; an empty dict fails.
proc tile::worst {deltas} {
    if {[dict size $deltas] == 0} { error "no category to compare" }
    set w {}
    dict for {c d} $deltas {
        if {![string is double -strict $d]} { error "delta of category $c is not a number: $d" }
        if {$w eq {} || $d > [dict get $deltas $w]} { set w $c }
    }
    return $w
}

# What a walk's result asks (k: its first failing index, -1 when none; lead: the passing codes a
# walk needs above its failure): "done", "up" (it failed within its first lead codes: start higher)
# or "down" (it never failed: start lower).
proc tile::walk_move {k lead} {
    if {![string is integer -strict $k] || $k < -1} { error "walk: not a code index: $k" }
    if {$k < 0} { return down }
    if {$k < $lead} { return up }
    return done
}
