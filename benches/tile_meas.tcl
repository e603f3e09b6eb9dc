# tile_meas.tcl: the measurement code of the tile bench (benches/tile.tcl), kept apart so that its
# tests (tests/tile.test) load it without a simulation. Each proc returns a figure or raises an error
# that names what is missing or wrong; none returns a default in place of a figure.

namespace eval tile {}

# Read one ngspice log of the tile bench: the measures dq_T_K and vr_T_K (T: s or e, K: the code's
# index) as a dict. Fails on a missing log, any error line, a log without the deck's end marker.
proc tile::read_log {path {marker tile_deck_end}} {
    if {![file readable $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {}
    set seen 0
    set vals [dict create]
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq $marker} { set seen 1; continue }
        if {[regexp -nocase {error|failed|aborted|timestep too small|fatal|singular matrix} $l]} {
            lappend bad $l
        }
        if {[regexp {^(dq|vr)_([se])_([0-9]+)\s*=\s*(\S+)} $l -> kind tag k v]} {
            dict set vals ${kind}_${tag}_$k $v
        }
    }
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

# The failure rail from the fine staircase: fine is its list of rails (n_lead codes above the last
# passing code, that code, then the fine steps), k its first failing index (-1: none), coarse the
# failing code's rail of the coarse staircase. A failure at or above the last passing code is an
# unsettled result and fails.
proc tile::rail {fine k n_lead coarse} {
    if {$k >= 0 && $k <= $n_lead} {
        error "failed at or above its last passing code when re-run (unsettled)"
    }
    if {$k < 0} { return $coarse }
    return [lindex $fine $k]
}
