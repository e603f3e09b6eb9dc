# canary_spread_plot: draws docs/canary_spread.png, the canaries' dwell failure rails against the
# worst-of-256 DRV estimate at each corner and seed, from the run folders of the canary_spread bench.
# Usage: tclsh docs/canary_spread_plot.tcl RUNS_DIR OUT.png "TITLE"
#   RUNS_DIR holds one folder a run, named <corner>_sample_<seed> as the sign-off tool names them,
#   each with the bench's command.log ("name = number" lines). gnuplot (gnuplot-nox) draws the PNG.
# One job: read the figures, write gnuplot's data inline, run gnuplot. A run without its figures fails.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh docs/canary_spread_plot.tcl RUNS_DIR OUT.png TITLE"
    exit 2
}
lassign $argv runs out title

set order {tt ss ff sf fs}
set rows {}
foreach corner $order {
    foreach seed {1 2} {
        set log [file join $runs ${corner}_sample_$seed command.log]
        if {![file exists $log]} {
            puts stderr "canary_spread_plot: no $log"
            exit 1
        }
        set f [open $log]
        set figs [dict create]
        foreach line [split [read $f] "\n"] {
            if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict set figs $k $v }
        }
        close $f
        foreach k {drv256_mv dwell0_mv dwell1_mv dwell2_mv dwell3_mv} {
            if {![dict exists $figs $k]} {
                puts stderr "canary_spread_plot: $log has no $k"
                exit 1
            }
        }
        lappend rows [list "$corner s$seed" [dict get $figs drv256_mv] [dict get $figs dwell0_mv] \
            [dict get $figs dwell1_mv] [dict get $figs dwell2_mv] [dict get $figs dwell3_mv]]
    }
}

set data ""
set i 0
foreach r $rows {
    append data "$i \"[lindex $r 0]\" [join [lrange $r 1 end] { }]\n"
    incr i
}

set gp [open "|gnuplot" w]
puts $gp "set terminal pngcairo size 720,420 font ',9'"
puts $gp "set output '$out'"
puts $gp "set title '$title'"
puts $gp "set ylabel 'rail (mV)'"
puts $gp "set xrange \[-0.5:[expr {$i - 0.5}]\]"
puts $gp "set grid ytics"
puts $gp "set key outside right"
puts $gp "\$d << EOD\n${data}EOD"
puts $gp "plot \$d using 1:3:xtic(2) with linespoints lw 2 pt 7 lc rgb 'black' title 'DRV, mean + 2.9 sigma', \\"
puts $gp "  \$d using 1:4 with points pt 4 title 'dwell, category 0', \\"
puts $gp "  \$d using 1:5 with points pt 6 title 'category 1', \\"
puts $gp "  \$d using 1:6 with points pt 8 title 'category 2', \\"
puts $gp "  \$d using 1:7 with points pt 12 title 'category 3'"
close $gp
