# retain_plot.tcl: the datasheet's rail plot from one run of the retain bench (schematic), drawn with
# gnuplot: the rail VDDR and the target VTGT through start-up, calibration (each code's bleed and settle
# to VTGT before its canary write, the writes and strobes marked), the pattern write, standby entry with
# its undershoot, the hold and the wake; a second panel zooms on the standby entry.
#
#   tclsh docs/retain_plot.tcl RUN_DIR OUT.png "LABEL"
#
# RUN_DIR is a retain run folder (it holds tran.txt and times.txt); LABEL names the run in the title
# (configuration, bench, corner, sample). `make plots` runs it on the typical run of `make sim`.

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches retain_meas.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh docs/retain_plot.tcl RUN_DIR OUT.png LABEL"
    exit 2
}
lassign $argv run out label
if {[catch {
    set t [retain::read_table [file join $run tran.txt]]
    set f [open [file join $run times.txt] r]
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> n v]} { set T($n) $v }
    }
    close $f
    foreach n {ts tk tend} { if {![info exists T($n)]} { error "times.txt gives no $n" } }
    set tm    [retain::col $t time]
    set vddr  [retain::col $t v(vddr)]
    set vtgt  [retain::col $t v(xreg.xcore.vtgt)]
    set cwr   [retain::col $t v(cwr)]
    set strb  [retain::col $t v(strobe)]
} msg]} {
    puts stderr "retain_plot: $msg"
    exit 1
}

# the data, in microseconds and volts, and the canary writes and strobes as marks
set dat [file join $run plot_rail.dat]
set f [open $dat w]
foreach a $tm b $vddr c $vtgt { puts $f "[expr {$a * 1e6}] $b $c" }
close $f
set marks [file join $run plot_marks.dat]
set f [open $marks w]
foreach c [retain::crossings $tm $cwr 0.9 rise] { puts $f "[expr {$c * 1e6}] 0.05 1" }
foreach c [retain::crossings $tm $strb 0.9 rise] { puts $f "[expr {$c * 1e6}] 0.05 2" }
close $f

set ts [expr {$T(ts) * 1e6}]
set tk [expr {$T(tk) * 1e6}]
set gp [open "|gnuplot 2>@1" w]
puts $gp "set terminal pngcairo size 900,650 font 'sans,9'"
puts $gp "set output '$out'"
puts $gp "set multiplot layout 2,1 title '[string map {' ''} $label]'"
puts $gp "set xlabel 'time (us)'; set ylabel 'V'; set grid; set key top right"
puts $gp "set yrange \[0:2\]"
puts $gp "plot '$dat' using 1:2 with lines lw 1.5 title 'VDDR', '$dat' using 1:3 with lines dt 2 title 'VTGT', \
    '$marks' using 1:(\$3 == 1 ? 0.1 : 1/0) with impulses lc rgb 'forest-green' title 'canary write', \
    '$marks' using 1:(\$3 == 2 ? 0.2 : 1/0) with impulses lc rgb 'red' title 'strobe'"
set hold [retain::average $tm $vddr [expr {$T(tk) - 3e-6}] $T(tk)]
puts $gp "set xrange \[[expr {$ts - 1}]:[expr {$tk + 2}]\]"
puts $gp "set yrange \[[expr {$hold - 0.06}]:[expr {$hold + 0.12}]\]"
puts $gp "set title 'standby entry, hold and wake'"
puts $gp "plot '$dat' using 1:2 with lines lw 1.5 title 'VDDR', '$dat' using 1:3 with lines dt 2 title 'VTGT'"
puts $gp "unset multiplot"
if {[catch {close $gp} msg]} {
    puts stderr "retain_plot: gnuplot failed: $msg"
    exit 1
}
if {![file exists $out]} { puts stderr "retain_plot: no $out written"; exit 1 }
