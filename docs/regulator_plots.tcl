# regulator_plots.tcl: the regulator datasheet's three plots (docs/regulator.md), drawn with gnuplot from
# the waveforms that its benches write into their run folders; it simulates nothing.
#
#   tclsh docs/regulator_plots.tcl OUTDIR --pm RUN --entry RUN --startup CORNER=RUN [CORNER=RUN ..]
#
# --pm     a run folder of pm (tt, iload = 10n): pm_nom.raw and pm_boost.raw, the loop gain T from the
#          Tian probe with BOOST low and high -> OUTDIR/regulator_loop_gain.png (|T| and its phase)
# --entry  a run folder of entry (tt): entry.raw -> OUTDIR/regulator_entry.png (VDDR, VTGT and VSTOP
#          through entry, release, a code step and wake; a second panel at mV scale)
# --startup CORNER=RUN ..  run folders of startup: startup.raw -> OUTDIR/regulator_startup.png (VDDR
#          at each corner from zero state, VTGT of the last)
#
# The raw files are ngspice's binary format (a text header, then each point's values as little-endian
# doubles, two for a complex value), read here by rawfile::read. A missing file, a header without its
# fields, data cut short or a vector not found fails (exit 1, the reason).

namespace eval rawfile {}

# rawfile::read: an ngspice binary raw file -> dict {flags real|complex names {..} VECTOR {values}};
# a complex vector's values are {re im} pairs.
proc rawfile::read {path} {
    if {![file exists $path]} { error "no raw file $path" }
    set f [open $path rb]
    set data [::read $f]
    close $f
    set mark [string first "Binary:\n" $data]
    if {$mark < 0} { error "$path: not a binary raw file" }
    set field {}
    set lines [split [string range $data 0 [expr {$mark - 1}]] \n]
    foreach line $lines {
        if {[regexp {^([^:\t]+):\s*(.*)$} $line -> k v]} { dict set field $k [string trim $v] }
    }
    foreach k {Flags {No. Variables} {No. Points}} {
        if {![dict exists $field $k]} { error "$path: header has no '$k'" }
    }
    set nvar [dict get $field {No. Variables}]
    set npts [dict get $field {No. Points}]
    if {![string is entier -strict $nvar] || ![string is entier -strict $npts] || $nvar < 1} {
        error "$path: header counts '$nvar' variables and '$npts' points"
    }
    set first [lsearch -exact $lines Variables:]
    if {$first < 0} { error "$path: header has no variable list" }
    set names {}
    for {set k 0} {$k < $nvar} {incr k} {
        set words [regexp -all -inline {\S+} [lindex $lines [expr {$first + 1 + $k}]]]
        if {[lindex $words 0] ne $k || [llength $words] < 3} { error "$path: variable $k not listed" }
        lappend names [lindex $words 1]
    }
    set complex [expr {[string first complex [dict get $field Flags]] >= 0}]
    set width [expr {$complex ? 2 : 1}]
    set count [expr {$nvar * $npts * $width}]
    set body [string range $data [expr {$mark + 8}] end]
    if {[string length $body] < 8 * $count} {
        error "$path: cut short ([string length $body] bytes of data for $count values)"
    }
    binary scan $body q$count vals
    set result [dict create flags [expr {$complex ? "complex" : "real"}] names $names]
    for {set k 0} {$k < $nvar} {incr k} {
        set col {}
        for {set p 0} {$p < $npts} {incr p} {
            set i [expr {($p * $nvar + $k) * $width}]
            if {$complex} {
                lappend col [lrange $vals $i [expr {$i + 1}]]
            } else {
                lappend col [lindex $vals $i]
            }
        }
        dict set result [lindex $names $k] $col
    }
    return $result
}

# rawfile::pick: the one vector of a raw dict named NAME, v(NAME), or ending in .NAME or .NAME)
proc rawfile::pick {raw name} {
    set hits {}
    foreach k [dict get $raw names] {
        if {$k eq $name || $k eq "v($name)" || [string match *.$name $k] || [string match *.$name) $k]} {
            lappend hits $k
        }
    }
    if {[llength $hits] != 1} {
        error "vector $name: [llength $hits] matches ([join $hits {, }]) in [join [dict get $raw names] {, }]"
    }
    return [dict get $raw [lindex $hits 0]]
}

# ---------------------------------------------------------------------------------------------------

# the loop gain's magnitude in dB and its phase in degrees, unwrapped (steps over 180 degrees taken
# as the wrap), from complex values
proc gain_phase {values} {
    set pi [expr {acos(-1)}]
    set out {}
    set prev {}
    set turn 0.0
    foreach z $values {
        lassign $z re im
        set p [expr {atan2($im, $re)}]
        if {$prev ne {}} {
            set d [expr {$p - $prev}]
            if {$d > $pi} { set turn [expr {$turn - 2 * $pi}] }
            if {$d < -$pi} { set turn [expr {$turn + 2 * $pi}] }
        }
        set prev $p
        lappend out [list [expr {20 * log10(hypot($re, $im))}] [expr {($p + $turn) * 180 / $pi}]]
    }
    return $out
}

# a gnuplot datablock of columns of equal length
proc datablock {name args} {
    set t "\$$name << EOD\n"
    set n [llength [lindex $args 0]]
    foreach c $args { if {[llength $c] != $n} { error "datablock $name: columns of unequal length" } }
    for {set i 0} {$i < $n} {incr i} {
        append t [join [lmap c $args {lindex $c $i}]] \n
    }
    return "${t}EOD\n"
}

proc scale {values factor} { lmap v $values {expr {$v * $factor}} }

# line colours of the datasheet's plots, in the order of the curves
set colours {#1f77b4 #ff7f0e #2ca02c #d62728}

proc gnuplot {script out} {
    set gp [open "|gnuplot 2>@1" w]
    puts $gp $script
    if {[catch {close $gp} msg]} { error "gnuplot failed on $out: $msg" }
    if {![file exists $out]} { error "gnuplot wrote no $out" }
}

proc plot_pm {run out note} {
    set g "set terminal pngcairo size 540,405 font 'sans,8'\nset output '$out'\n"
    set plots {}
    foreach {file label tag} {pm_nom.raw {BOOST low} nom pm_boost.raw {BOOST high} bst} {
        set raw [rawfile::read [file join $run $file]]
        set names [dict get $raw names]
        if {[llength $names] != 2} { error "$file: expected frequency and T, found $names" }
        set f [lmap z [rawfile::pick $raw frequency] {lindex $z 0}]
        set gp [gain_phase [dict get $raw [lindex $names 1]]]
        append g [datablock $tag $f [lmap x $gp {lindex $x 0}] [lmap x $gp {lindex $x 1}]]
        lappend plots [list $tag $label]
    }
    append g "set multiplot layout 2,1 title 'Regulator loop gain, Tian probe at VFB ($note)'\n"
    append g "set logscale x; set format x '10^{%T}'; set grid; set key top right\n"
    append g "set ylabel '|T| (dB)'; unset xlabel\n"
    set k -1
    append g "plot [join [lmap p $plots {format {$%s using 1:2 with lines lw 1.5 lc '%s' title '%s'} [lindex $p 0] [lindex $::colours [incr k]] [lindex $p 1]}] {, }], 0 with lines lc 'gray' notitle\n"
    append g "set ylabel 'phase T (deg)'; set xlabel 'frequency (Hz)'\n"
    set k -1
    append g "plot [join [lmap p $plots {format {$%s using 1:3 with lines lw 1.5 lc '%s' notitle} [lindex $p 0] [lindex $::colours [incr k]]}] {, }], -180 with lines lc 'gray' notitle\n"
    append g "unset multiplot\n"
    gnuplot $g $out
}

proc plot_entry {run out note} {
    set raw [rawfile::read [file join $run entry.raw]]
    set t [scale [rawfile::pick $raw time] 1e6]
    set vddr [rawfile::pick $raw vddr]
    set vtgt [rawfile::pick $raw vtgt]
    set vstop [rawfile::pick $raw vstop]
    set g "set terminal pngcairo size 540,405 font 'sans,8'\nset output '$out'\n"
    append g [datablock entry $t $vddr $vtgt $vstop]
    append g "set multiplot layout 2,1 title 'Entry at 8 us, release at 16 us, code 8 to 7 at 30 us, wake at 40 us ($note)'\n"
    append g "set grid; set key top center; set ylabel 'V'; unset xlabel\n"
    lassign $::colours c1 c2 c3
    append g "plot \$entry using 1:2 with lines lw 1.5 lc '$c1' title 'VDDR', \$entry using 1:3 with lines lw 0.8 lc '$c2' title 'VTGT', \$entry using 1:4 with lines lw 0.8 lc '$c3' title 'VSTOP'\n"
    append g "set yrange \[320:400\]; set ylabel 'mV (zoom)'; set xlabel 'time (us)'\n"
    append g "plot \$entry using 1:(\$2*1e3) with lines lw 1.5 lc '$c1' notitle, \$entry using 1:(\$3*1e3) with lines lw 0.8 lc '$c2' notitle\n"
    append g "unset multiplot\n"
    gnuplot $g $out
}

proc plot_startup {runs out note} {
    set g "set terminal pngcairo size 540,288 font 'sans,8'\nset output '$out'\n"
    set plots {}
    set k 0
    foreach {corner run} $runs {
        set raw [rawfile::read [file join $run startup.raw]]
        set t [scale [rawfile::pick $raw time] 1e6]
        append g [datablock s$k $t [rawfile::pick $raw vddr] [rawfile::pick $raw vtgt]]
        lappend plots "\$s$k using 1:2 with lines lw 1.5 lc '[lindex $::colours $k]' title 'VDDR, $corner'"
        set last [list $k $corner]
        incr k
    }
    lassign $last k corner
    lappend plots "\$s$k using 1:3 with lines dt 2 lw 0.8 lc 'black' title 'VTGT, $corner'"
    append g "set title 'Start-up from zero state, supplies ramp in 1 us, BOOST on, code 8 ($note)'\n"
    append g "set grid; set key top right; set xlabel 'time (us)'; set ylabel 'V'; set yrange \[0:0.6\]\n"
    append g "plot [join $plots {, }]\n"
    gnuplot $g $out
}

proc main {argv} {
    set usage "usage: tclsh docs/regulator_plots.tcl OUTDIR --pm RUN --entry RUN --startup CORNER=RUN .."
    if {[llength $argv] < 6} { error $usage }
    set outdir [lindex $argv 0]
    set opt {}
    set key {}
    foreach a [lrange $argv 1 end] {
        if {$a in {--pm --entry --startup}} { set key $a; dict set opt $key {}; continue }
        if {$key eq {}} { error $usage }
        dict lappend opt $key $a
    }
    foreach k {--pm --entry --startup} {
        if {![dict exists $opt $k] || [dict get $opt $k] eq {}} { error "$k missing: $usage" }
    }
    if {[llength [dict get $opt --pm]] != 1 || [llength [dict get $opt --entry]] != 1} { error $usage }
    set runs {}
    foreach s [dict get $opt --startup] {
        if {![regexp {^([^=]+)=(.+)$} $s -> corner run]} { error "--startup takes CORNER=RUN, not '$s'" }
        lappend runs $corner $run
    }
    set note "schematic, no mismatch"
    plot_pm [dict get $opt --pm] [file join $outdir regulator_loop_gain.png] "tt, 10 nA, $note"
    plot_entry [dict get $opt --entry] [file join $outdir regulator_entry.png] "tt, $note"
    plot_startup $runs [file join $outdir regulator_startup.png] $note
}

if {[catch {main $argv} msg]} {
    puts stderr "regulator_plots: $msg"
    exit 1
}
