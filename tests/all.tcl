# all.tcl: runs the project's tcltest files named on the command line, each in its own tclsh, and
# closes with one line "unit: N passed, N failed". A file that cannot run, or that reports no test,
# counts as failed; the exit status is non-zero if anything failed.
#   tclsh tests/all.tcl tests/retain.test tests/power.test ...

set passed 0
set failed 0
set bad {}
if {[llength $argv] == 0} { puts "unit: no test files given"; exit 1 }
foreach file $argv {
    if {[catch {exec tclsh $file 2>@1} out]} {
        # tcltest exits 0 even with failures; a non-zero exit is a crash
        puts $out
        lappend bad "$file (did not run to its end)"
        incr failed
        continue
    }
    puts $out
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        lappend bad "$file (no tcltest summary)"
        incr failed
        continue
    }
    if {$t == 0} { lappend bad "$file (no test)"; incr failed; continue }
    incr passed $p
    incr failed $f
    if {$f > 0} { lappend bad "$file ($f failed)" }
    if {$s > 0} { lappend bad "$file ($s skipped)"; incr failed $s }
}
foreach b $bad { puts "unit: $b" }
puts "unit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
