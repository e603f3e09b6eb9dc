# canary_spread_meas.tcl: the measurement code of the canary spread bench (benches/canary_spread.tcl),
# kept apart so that its tests (tests/canary_spread.test) load it without a simulation. Each proc
# returns its answer or raises an error that says what is missing or wrong.

namespace eval spread {}

# The run deck of a plain bench deck's text: its title line, the run's includes (models, corner and
# seed; cells), the extra lines, the deck's body up to its .end, the extra lines again, .end.
# Fails on a deck with no .end.
proc spread::compose {text includes extra} {
    set lines [split $text "\n"]
    set body [lrange $lines 1 end]
    set end [lsearch -regexp $body {^\.end\s*$}]
    if {$end < 0} { error "the deck has no .end" }
    set out [list [lindex $lines 0]]
    foreach i $includes { lappend out ".include $i" }
    foreach line $extra { lappend out $line }
    lappend out {*}[lrange $body 0 [expr {$end - 1}]]
    foreach line $extra { lappend out $line }
    lappend out ".end"
    return [join $out "\n"]
}

# The figures ("name = number" lines) of one process's log text, as a dict. Fails on an error line,
# a fatal or interrupted run, or a step too small.
proc spread::figures {text} {
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\b|^error:|fatal|simulation interrupted|timestep too small} $line]} {
            error "[string trim $line]"
        }
    }
    set figs [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> k v]} {
            dict set figs $k $v
        }
    }
    return $figs
}

# Fails where a figure the bench needs is missing.
proc spread::need {figs names what} {
    foreach n $names {
        if {![dict exists $figs $n]} { error "$what printed no $n" }
    }
}

# The worst of 256 cells from the single-cell statistics (mean + 2.9 sigma, mV), and each category's
# spread (its dwell failure rail minus that worst): {drv256 {spread0 .. spread3}}. Fails on a mean or
# sigma that is not positive.
proc spread::spreads {mean sigma dwells} {
    if {$sigma <= 0 || $mean <= 0} { error "DRV statistics out of range: mean $mean, sigma $sigma" }
    set drv256 [expr {$mean + 2.9 * $sigma}]
    set s {}
    foreach r $dwells { lappend s [expr {$r - $drv256}] }
    return [list $drv256 $s]
}
