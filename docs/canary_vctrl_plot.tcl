# canary_vctrl_plot.tcl: the datasheet's plot of the canaries' failure rail against VCTRL beside the
# array's DRV distribution, at each corner and seed, from the parameters that the model bench fitted
# (model/cg.tcl collect writes them: one line a run). Draws with gnuplot.
#
#   tclsh docs/canary_vctrl_plot.tcl PARAMS.tsv OUT.png "LABEL"
#
# For each run: the fitted canary failure rail a x VCTRL + b over VCTRL = 0 to 120 mV (the reference's
# equation 3, fitted from the four categories' dwell failure rails), and, at the right, the run's DRV
# distribution from its fitted k, mu0, sigma0, V0 (equation 2): the median single cell F^-1(0.5) and the
# worst of the array's 256 bits at the median of their maximum, F^-1(0.5^(1/256)).

package require math::special

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh docs/canary_vctrl_plot.tcl PARAMS.tsv OUT.png LABEL"
    exit 2
}
lassign $argv params out label
set fields {corner seed k mu0 sigma0 v0 canary_a canary_b vctrl offset taps run}

# erfc^-1(y) for 0 < y < 2, by bisection on erfc (decreasing); 60 halvings of [-6, 6]
proc erfcinv {y} {
    if {$y <= 0.0 || $y >= 2.0} { error "erfcinv: $y is outside (0, 2)" }
    set lo -6.0
    set hi 6.0
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {($lo + $hi) / 2.0}]
        if {[math::special::erfc $m] > $y} { set lo $m } else { set hi $m }
    }
    return [expr {($lo + $hi) / 2.0}]
}
# the inverse DRV CDF (equation 2), volts
proc drv_inv {x k mu0 sigma0 v0} {
    return [expr {(sqrt(2.0) * $sigma0 * [erfcinv [expr {2.0 - 2.0 * sqrt($x)}]] - $mu0) / $k + $v0}]
}

if {![file exists $params]} { puts stderr "no parameter table $params"; exit 1 }
set f [open $params r]
set runs {}
set n 0
foreach line [split [read $f] \n] {
    incr n
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    set r [split $line \t]
    if {[llength $r] != [llength $fields]} { puts stderr "$params line $n: [llength $r] fields"; exit 1 }
    set d [dict create]
    foreach k $fields v $r { dict set d $k $v }
    foreach k {k mu0 sigma0 v0 canary_a canary_b} {
        if {![string is double -strict [dict get $d $k]]} { puts stderr "$params line $n: $k is not a number"; exit 1 }
    }
    lappend runs $d
}
close $f
if {[llength $runs] == 0} { puts stderr "$params holds no run"; exit 1 }

set colors {tt "#1f77b4" ss "#2ca02c" ff "#d62728" sf "#9467bd" fs "#ff7f0e"}
set dat [file rootname $out].dat
set o [open $dat w]
set plots {}
set idx 0
foreach d $runs {
    set c [dict get $d corner]
    set s [dict get $d seed]
    set a [dict get $d canary_a]
    set b [dict get $d canary_b]
    set med [drv_inv 0.5 [dict get $d k] [dict get $d mu0] [dict get $d sigma0] [dict get $d v0]]
    set w256 [drv_inv [expr {pow(0.5, 1.0 / 256)}] [dict get $d k] [dict get $d mu0] [dict get $d sigma0] [dict get $d v0]]
    # block idx: the canary line; idx + 1: the DRV marks (median and worst of 256) at VCTRL 130 and 140 mV
    puts $o "# $c seed $s: canary line"
    foreach vc {0 40 80 120} { puts $o "$vc [expr {1000.0 * ($a * $vc / 1000.0 + $b)}]" }
    puts $o "\n"
    puts $o "# $c seed $s: DRV median, worst of 256"
    puts $o "[expr {130 + 3 * $s}] [expr {1000.0 * $med}]"
    puts $o "[expr {130 + 3 * $s}] [expr {1000.0 * $w256}]"
    puts $o "\n"
    set col [expr {[dict exists $colors $c] ? [dict get $colors $c] : "black"}]
    set dt [expr {$s == 1 ? 1 : 2}]
    lappend plots "'$dat' index $idx with linespoints lc rgb '$col' dt $dt pt 7 ps 0.6 title '$c seed $s: canary rail'"
    lappend plots "'$dat' index [expr {$idx + 1}] with linespoints lc rgb '$col' dt 1 pt 5 ps 0.8 notitle"
    incr idx 2
}
close $o

set g [open [file rootname $out].gp w]
puts $g "set terminal pngcairo size 900,560 font 'Sans,9'"
puts $g "set output '$out'"
puts $g "set title '$label'"
puts $g "set xlabel 'VCTRL (mV); at the right: DRV median and worst of 256 bits (model)'"
puts $g "set ylabel 'rail (mV)'"
puts $g "set xrange \[-5:150\]"
puts $g "set grid"
puts $g "set key outside right"
puts $g "plot [join $plots {, }]"
close $g
if {[catch {exec gnuplot [file rootname $out].gp} msg]} { puts stderr "gnuplot: $msg"; exit 1 }
file delete $dat [file rootname $out].gp
puts "wrote $out"
