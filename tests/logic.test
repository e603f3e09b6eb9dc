# Tests of the logic bench's log reading (benches/logic.tcl, sourced for its procs; its main part runs
# only as a script): known answers, and missing, garbled or cut logs, which must fail. No simulation is
# run.
#   tclsh tests/all.tcl tests/logic.test
# Inputs: tests/cases/logic_* (written for these tests). logic_tb_clean.log and logic_reset_clean.log:
# the logs of a run of benches/logic.tcl on this RTL (0 failures of 1256 checks; 0 unknown outputs at 15
# checkpoints). logic_tb_fault.log: the bench on the RTL with tests/faults/logic_no_hold_rewrite.patch
# (14 failures of 1256 checks). logic_reset_unknown.log: the reset test on the RTL before the reset
# fix (49 unknown output bits). The others are those logs cut, garbled or edited by hand: cut before
# the summary (logic_tb_cut, logic_reset_cut), a letter O for a zero (logic_tb_garbled), the summary
# twice (logic_tb_twice), zero checks (logic_tb_zero), one FAIL line taken out (logic_tb_miscount), a
# count written as 4.9e1 (logic_reset_garbled). logic_tb_timeout.log: the bench compiled with its limit
# at 300 CLK_AO cycles (-Plogic_tb.MaxAoCycles=300), which stops it in its fifth case.

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]
set cases [file join $here cases]

proc case {name} { return [logic::slurp [file join $::cases $name]] }

# ---- summary lines ----

test summary-1 {known values read back, in the order asked} -body {
    logic::summary "x\nchecks = 1256\nfailures = 14\n" {failures checks}
} -result {failures 14 checks 1256}

test summary-2 {a name inside a longer word is not the name} -body {
    logic::summary "my_failures = 3\nfailures = 2\n" {failures}
} -result {failures 2}

test summary-3 {a missing line fails} -body {
    logic::summary "failures = 0\n" {failures checks}
} -returnCodes error -result {no line 'checks = N'}

test summary-4 {a negative or fractional count fails} -body {
    list [catch {logic::summary "checks = -3\n" {checks}} m1] $m1 [catch {logic::summary "checks = 2.5\n" {checks}} m2] $m2
} -result {1 {'checks = -3': not a whole number} 1 {'checks = 2.5': not a whole number}}

test summary-5 {an empty value fails} -body {
    logic::summary "checks =\n" {checks}
} -returnCodes error -result {'checks = ': not a whole number}

# ---- the bench's log ----

test bench-1 {the clean run: 0 failures of 1256 checks} -body {
    logic::bench_log [case logic_tb_clean.log]
} -result {failures 0 checks 1256}

test bench-2 {the planted fault: 14 failures, one FAIL line each} -body {
    set t [case logic_tb_fault.log]
    list [logic::bench_log $t] [llength [logic::fail_lines $t]] [string range [lindex [logic::fail_lines $t] 0] 0 30]
} -result {{failures 14 checks 1256} 14 {FAIL cal_down at 88.501 us: CAL}}

test bench-3 {a log cut before its summary fails} -body {
    logic::bench_log [case logic_tb_cut.log]
} -returnCodes error -result {no line 'failures = N'}

test bench-4 {the bench's time-out fails, naming the case} -body {
    logic::bench_log [case logic_tb_timeout.log]
} -returnCodes error -result {the bench stopped on its limit: logic_tb: time-out: over 300 CLK_AO cycles (case cal_stop_at_0)}

test bench-5 {a garbled count fails} -body {
    logic::bench_log [case logic_tb_garbled.log]
} -returnCodes error -result {'failures = O': not a whole number}

test bench-6 {a summary given twice fails} -body {
    logic::bench_log [case logic_tb_twice.log]
} -returnCodes error -result {2 lines 'failures = N'}

test bench-7 {zero checks fail} -body {
    logic::bench_log [case logic_tb_zero.log]
} -returnCodes error -result {the bench made no check}

test bench-8 {a count of failures that differs from the FAIL lines fails} -body {
    logic::bench_log [case logic_tb_miscount.log]
} -returnCodes error -result {failures = 14, but 13 FAIL lines}

test bench-9 {more failures than checks fail} -body {
    logic::bench_log "FAIL a\nFAIL b\nFAIL c\nfailures = 3\nchecks = 2\n"
} -returnCodes error -result {failures = 3 exceeds checks = 2}

test bench-10 {a missing log fails} -body {
    case logic_tb_no_such.log
} -returnCodes error -match glob -result {no log *logic_tb_no_such.log}

# ---- the reset test's log ----

test reset-1 {the clean run: 0 unknown bits at 15 checkpoints} -body {
    logic::reset_log [case logic_reset_clean.log]
} -result {unknown_outputs 0 checks 15}

test reset-2 {the RTL before the reset fix: 49 unknown bits} -body {
    logic::reset_log [case logic_reset_unknown.log]
} -result {unknown_outputs 49 checks 15}

test reset-3 {a log cut before its summary fails} -body {
    logic::reset_log [case logic_reset_cut.log]
} -returnCodes error -result {no line 'unknown_outputs = N'}

test reset-4 {a count in another notation fails} -body {
    logic::reset_log [case logic_reset_garbled.log]
} -returnCodes error -result {'unknown_outputs = 4.9e1': not a whole number}

test reset-5 {zero checkpoints fail} -body {
    logic::reset_log "unknown_outputs = 0\nchecks = 0\n"
} -returnCodes error -result {the reset test made no checkpoint}

test reset-6 {more unknown bits than the three parts have fail} -body {
    logic::reset_log "unknown_outputs = 196\nchecks = 15\n"
} -returnCodes error -result {unknown_outputs = 196 exceeds the 65 output bits of each of 3 parts}

# ---- running ----

test run-1 {a command that exits with an error fails, with its log's end} -body {
    set log [file join [temporaryDirectory] logic_run_fail.log]
    logic::run "the probe" $log tclsh << {puts "line one"; puts "line two"; exit 3}
} -cleanup {
    file delete $log
} -returnCodes error -result "the probe failed:\nline one\nline two"

test run-2 {a command that succeeds leaves its output in the log} -body {
    set log [file join [temporaryDirectory] logic_run_ok.log]
    logic::run "the probe" $log tclsh << {puts "figure = 7"}
    string trim [logic::slurp $log]
} -cleanup {
    file delete $log
} -result {figure = 7}

# ---- the script: a compile error ends the run with exit 1 and a line saying so (runs iverilog) ----

test main-1 {a compile error fails the run, before any simulation} -setup {
    set d [file join [temporaryDirectory] logic_main_test]
    file delete -force $d
    file mkdir [file join $d rtl] [file join $d benches]
    foreach f {ctrl.sv memctl.sv gladrv_logic.sv} { file copy [file join $here .. rtl $f] [file join $d rtl] }
    foreach f {logic.tcl logic_ref.sv logic_tb.sv logic_reset.sv} {
        file copy [file join $here .. benches $f] [file join $d benches]
    }
    set f [open [file join $d rtl memctl.sv] a]
    puts $f "module broken ("
    close $f
    set old [pwd]
    cd $d
} -body {
    set rc [catch {exec env SIGNOFF_DIR=[file join $d out] tclsh benches/logic.tcl 2>@1} out]
    list $rc [lindex [split $out \n] 0] [file exists [file join $d out logic_tb.log]]
} -cleanup {
    cd $old
    file delete -force $d
} -result {1 {logic: compiling the bench failed:} 0}

cleanupTests
