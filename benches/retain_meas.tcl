# retain_meas.tcl: the measurement code of the retain bench (benches/retain.tcl), kept apart so that
# its tests (tests/retain.test) can load it without running a simulation.
#
# Every proc reads numbers that ngspice wrote and either returns a figure or raises an error that
# names what is missing: a missing file, a garbled line, an event that never happened. Nothing here
# returns a default in place of a figure.

namespace eval retain {}

# ---- tables written by ngspice's wrdata (with wr_singlescale and wr_vecnames) ----

# Read a table: the first line names the columns, every other line holds one number a column.
# Returns a dict: column name -> list of numbers. Fails on a missing or empty file, a line with the
# wrong number of fields, or a field that is not a number.
proc retain::read_table {path} {
    if {![file exists $path]} { error "no table $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 2} { error "table $path has no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    foreach name $names { set col($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $n} {
            error "table $path line $row: [llength $fields] fields, expected $n"
        }
        foreach name $names v $fields {
            if {![string is double -strict $v]} { error "table $path line $row: '$v' is not a number" }
            lappend col($name) $v
        }
    }
    set t [dict create]
    foreach name $names { dict set t $name $col($name) }
    return $t
}

# The column $name of table $t; fails where the table lacks it.
proc retain::col {t name} {
    if {![dict exists $t $name]} { error "table has no column $name" }
    return [dict get $t $name]
}

# ---- DC sweeps: the first point where a stored state is lost ----

# rails: the swept rail, falling; margins: for each cell, the list of its signed margins (its set
# state's high node minus its low node) over the same points. The first point is the held one.
# Returns {drv index_of_cell margin_there} for the first released point where some cell's margin is
# negative: drv is the midpoint between that rail and the one before (the state vanished between
# them); the cell is the one with the lowest margin there. Returns {} when no cell lost its state.
# Fails if the held point already shows a lost cell, or the lists differ in length.
proc retain::first_loss {rails margins} {
    set np [llength $rails]
    if {$np < 2} { error "sweep has fewer than two points" }
    set k 0
    foreach m $margins {
        if {[llength $m] != $np} { error "cell $k: [llength $m] points, sweep has $np" }
        if {[lindex $m 0] < 0} { error "cell $k off its set state at the held point" }
        incr k
    }
    for {set p 1} {$p < $np} {incr p} {
        set worst {}
        set wm 0.0
        set k 0
        foreach m $margins {
            set v [lindex $m $p]
            if {$v < 0 && ($worst eq "" || $v < $wm)} { set worst $k; set wm $v }
            incr k
        }
        if {$worst ne ""} {
            set drv [expr {([lindex $rails $p] + [lindex $rails [expr {$p - 1}]]) / 2.0}]
            return [list $drv $worst $wm]
        }
    }
    return {}
}

# The highest code on a falling code grid at which a canary reads failed (margin below thr); codes and
# margins are lists over the same points, the first point held. Returns {} when it never fails.
proc retain::first_fail_code {codes margins thr} {
    if {[llength $codes] != [llength $margins]} { error "codes and margins differ in length" }
    if {[llength $codes] < 2} { error "canary sweep has fewer than two points" }
    foreach c [lrange $codes 1 end] m [lrange $margins 1 end] {
        if {$m < $thr} { return $c }
    }
    return {}
}

# ---- transient waveforms ----

# Index of the first sample at or after time t0.
proc retain::index_at {times t0} {
    set i 0
    foreach t $times {
        if {$t >= $t0} { return $i }
        incr i
    }
    error "no sample at or after [format %.4g $t0] s (the run ends at [lindex $times end] s)"
}

# Value of waveform ys at time t0, linear between samples.
proc retain::value_at {times ys t0} {
    set i [index_at $times $t0]
    if {$i == 0} { return [lindex $ys 0] }
    set t1 [lindex $times $i]
    set t2 [lindex $times [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    set y2 [lindex $ys [expr {$i - 1}]]
    if {$t1 == $t2} { return $y1 }
    return [expr {$y2 + ($y1 - $y2) * ($t0 - $t2) / ($t1 - $t2)}]
}

# Time average of ys over [ta, tb] (trapezoids on the samples inside, ends interpolated).
proc retain::average {times ys ta tb} {
    if {$tb <= $ta} { error "empty averaging window" }
    if {[lindex $times end] < $tb} { error "the run ends before the window's end [format %.4g $tb] s" }
    set pts [list [list $ta [value_at $times $ys $ta]]]
    foreach t $times y $ys {
        if {$t > $ta && $t < $tb} { lappend pts [list $t $y] }
    }
    lappend pts [list $tb [value_at $times $ys $tb]]
    set area 0.0
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i - 1}]] t0 y0
        lassign [lindex $pts $i] t1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($tb - $ta)}]
}

# Lowest and highest sample of ys in [ta, tb].
proc retain::extremes {times ys ta tb} {
    set lo {}
    set hi {}
    foreach t $times y $ys {
        if {$t < $ta || $t > $tb} continue
        if {$lo eq "" || $y < $lo} { set lo $y }
        if {$hi eq "" || $y > $hi} { set hi $y }
    }
    if {$lo eq ""} { error "no sample in \[[format %.4g $ta], [format %.4g $tb]\] s" }
    return [list $lo $hi]
}

# Times at which ys crosses level in the direction dir (rise or fall), in [ta, tb], interpolated.
proc retain::crossings {times ys level dir {ta -1e99} {tb 1e99}} {
    if {$dir ni {rise fall}} { error "direction must be rise or fall, not $dir" }
    set out {}
    set tp {}
    foreach t $times y $ys {
        if {$tp ne "" && $t >= $ta && $tp <= $tb} {
            set up [expr {$yp < $level && $y >= $level}]
            set dn [expr {$yp > $level && $y <= $level}]
            if {($dir eq "rise" && $up) || ($dir eq "fall" && $dn)} {
                set tc [expr {$tp + ($level - $yp) * ($t - $tp) / ($y - $yp)}]
                if {$tc >= $ta && $tc <= $tb} { lappend out $tc }
            }
        }
        set tp $t
        set yp $y
    }
    return $out
}

# The first crossing, or an error naming the event.
proc retain::first_crossing {times ys level dir what {ta -1e99} {tb 1e99}} {
    set c [crossings $times $ys $level $dir $ta $tb]
    if {[llength $c] == 0} { error "no $what: no [expr {$dir eq {rise} ? {rising} : {falling}}] crossing of [format %.4g $level] in \[[format %.4g $ta], [format %.4g $tb]\] s" }
    return [lindex $c 0]
}

# A bus of logic pins (list of waveforms, most significant first) read at time t0 against threshold.
proc retain::bus_at {times wires t0 thr} {
    set v 0
    foreach ys $wires {
        set v [expr {($v << 1) | ([value_at $times $ys $t0] > $thr ? 1 : 0)}]
    }
    return $v
}

# ---- the pattern ----

# The word written to row r: bit c of row r is (r + c + pattern) mod 2 (bit 0 is column 0).
proc retain::word {r pattern} {
    set w 0
    for {set c 0} {$c < 16} {incr c} {
        if {($r + $c + $pattern) % 2} { set w [expr {$w | (1 << $c)}] }
    }
    return $w
}

# Number of equal bits of two 16-bit words.
proc retain::bits_equal {a b} {
    set x [expr {($a ^ $b) & 0xffff}]
    set n 16
    while {$x} { incr n -[expr {$x & 1}]; set x [expr {$x >> 1}] }
    return $n
}

# ---- ngspice logs ----

# Fails on any line of an ngspice log that reports an error, a failed measure, a time step too small,
# or a co-simulation fault (design review L8); also on a missing log. Returns the log's text.
proc retain::check_log {path} {
    if {![file exists $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)time reversal}
        {(?i)behind vtime}
        {(?i)measure.*failed}
        {(?i)no such vector}
        {(?i)singular matrix}
        {(?i)simulation\(s\) aborted}
        {(?i)can not be reused}
    }
    set n 0
    foreach line [split $text \n] {
        incr n
        foreach re $bad {
            if {[regexp $re $line]} { error "[file tail $path] line $n: [string trim $line]" }
        }
    }
    return $text
}
