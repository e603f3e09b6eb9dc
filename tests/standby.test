# Tests of the standby bench's measurement code (benches/standby.tcl, sourced for its procs; its main
# part runs only as a script): known answers tight enough to catch an off-by-one or a swapped edge, and
# missing or garbled input, which must fail. No simulation is run.
#   tclsh tests/standby.test
# Inputs: tests/cases/standby_* (written for these tests). standby_table_g0.txt and
# standby_table_last.txt: five standby tests, strobes rising at 112 + 100 k us (k = 0..4, crossing
# 1.8 V / 2 at 0.5 ns past the whole microsecond), each with a canary write rising 12 us before it and
# falling 11 us before it; the code is 12 and rises to 13 2 us after strobe 1 (g0) or strobe 5 (last).

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches standby.tcl]
set cases [file join $here cases]

proc tab {name} { return [standby::read_table [file join $::cases $name]] }
proc codes {t} { lmap b {4 3 2 1 0} { standby::col $t v(code$b) } }
proc us {l} { lmap x $l { format %.4f [expr {$x * 1e6}] } }

# ---- tables ----

test table-1 {a table reads back by column, time first} -body {
    set t [tab standby_table_g0.txt]
    list [llength [standby::col $t time]] [lindex [standby::col $t v(code3)] 0] [lindex [standby::col $t v(code0)] end]
} -result {54 1.8 1.8}

test table-2 {a missing table fails} -body {
    tab standby_no_such_table.txt
} -returnCodes error -match glob -result {no table *}

test table-3 {a garbled value fails, naming its line} -body {
    tab standby_table_garbled.txt
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test table-4 {a short line fails} -body {
    tab standby_table_short.txt
} -returnCodes error -match glob -result {*line 4: 2 fields, expected 3}

test table-5 {time that goes back fails} -body {
    tab standby_table_back.txt
} -returnCodes error -match glob -result {*line 4: time goes back*}

test table-6 {a column the table lacks fails} -body {
    standby::col [tab standby_table_g0.txt] v(vddr)
} -returnCodes error -result {table has no column v(vddr)}

# ---- edges and buses ----

test edge-1 {rising strobe edges: five, at 112.0005 + 100 k us} -body {
    set t [tab standby_table_g0.txt]
    us [standby::crossings [standby::col $t time] [standby::col $t v(strobe)] 0.9 rise]
} -result {112.0005 212.0005 312.0005 412.0005 512.0005}

test edge-2 {falling edges are 1 us later (a swapped edge shows)} -body {
    set t [tab standby_table_g0.txt]
    us [lrange [standby::crossings [standby::col $t time] [standby::col $t v(strobe)] 0.9 fall] 0 1]
} -result {113.0005 213.0005}

test bus-1 {the code bus just before and after the raise of run g0} -body {
    set t [tab standby_table_g0.txt]
    set tm [standby::col $t time]
    list [standby::bus_at $tm [codes $t] 114.0e-6 0.9] [standby::bus_at $tm [codes $t] 114.001e-6 0.9]
} -result {12 13}

test bus-2 {a time outside the run fails} -body {
    set t [tab standby_table_g0.txt]
    standby::bus_at [standby::col $t time] [codes $t] 600e-6 0.9
} -returnCodes error -match glob -result {time 0.0006 s is outside the run*}

# ---- the standby tests: a rewrite 10 to 13 us before each strobe ----

test tests-1 {five strobes, each with its rewrite 12 us before} -body {
    set t [tab standby_table_g0.txt]
    us [standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] [standby::col $t v(cwr)] 0.9 50e-6 5 11.5e-6 12.5e-6]
} -result {112.0005 212.0005 312.0005 412.0005 512.0005}

test tests-2 {the rewrite's lead is taken from its rising edge (the falling one is 11 us)} -body {
    set t [tab standby_table_g0.txt]
    standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] [standby::col $t v(cwr)] 0.9 50e-6 5 11.9e-6 12.1e-6
    set r ok
} -result ok

test tests-3 {a lead outside the window fails, naming the strobe} -body {
    set t [tab standby_table_g0.txt]
    standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] [standby::col $t v(cwr)] 0.9 50e-6 5 12.1e-6 13e-6
} -returnCodes error -match glob -result {standby strobe 1 at 0.000112 s: rewrite 12 us before it*}

test tests-4 {a sixth strobe that never came fails} -body {
    set t [tab standby_table_g0.txt]
    standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] [standby::col $t v(cwr)] 0.9 50e-6 6 10e-6 13e-6
} -returnCodes error -result {5 standby strobes after 5e-05 s, expected 6}

test tests-5 {a strobe with no rewrite fails (cwr held low)} -body {
    set t [tab standby_table_g0.txt]
    set low [lmap x [standby::col $t v(cwr)] { expr {0.0} }]
    standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] $low 0.9 50e-6 5 10e-6 13e-6
} -returnCodes error -match glob -result {standby strobe 1 at *: 0 canary rewrites since the last, expected 1}

test tests-6 {strobes read from the cwr column and rewrites from the strobe column (swapped) fail} -body {
    set t [tab standby_table_g0.txt]
    standby::strobe_tests [standby::col $t time] [standby::col $t v(cwr)] [standby::col $t v(strobe)] 0.9 50e-6 5 10e-6 13e-6
} -returnCodes error -match glob -result {standby strobe 1 at *: 0 canary rewrites since the last, expected 1}

# ---- pulse widths: CWR and STROBE are one 1 us cycle wide ----

test pulse-1 {five strobe pulses of 1 us pass a 0.9 to 1.1 us window} -body {
    set t [tab standby_table_g0.txt]
    standby::check_pulses [standby::col $t time] [standby::col $t v(strobe)] 0.9 0 1 0.9e-6 1.1e-6 STROBE
} -result 5

test pulse-2 {a window that the 1 us width misses fails, naming the first pulse} -body {
    set t [tab standby_table_g0.txt]
    standby::check_pulses [standby::col $t time] [standby::col $t v(cwr)] 0.9 0 1 0.4e-6 0.6e-6 CWR
} -returnCodes error -match glob -result {CWR pulse 1 at 0.0001 s lasts 1 us, expected 0.4 to 0.6 us}

test pulse-3 {two strobes merged into one long pulse (a lost fall and rise) fail} -body {
    set t [tab standby_table_g0.txt]
    set tm [standby::col $t time]
    # strobe held high from the first strobe to the end of the second
    set st [lmap x $tm y [standby::col $t v(strobe)] { expr {($x > 112.0005e-6 && $x < 213.0005e-6) ? 1.8 : $y} }]
    standby::check_pulses $tm $st 0.9 0 1 0.9e-6 1.1e-6 STROBE
} -returnCodes error -match glob -result {STROBE pulse 1 at 0.000112 s lasts 101 us, *}

test pulse-4 {a pulse still high at the end of the run fails} -body {
    set t [tab standby_table_g0.txt]
    set tm [standby::col $t time]
    set st [lmap x $tm y [standby::col $t v(strobe)] { expr {$x > 512.0005e-6 ? 1.8 : $y} }]
    standby::check_pulses $tm $st 0.9 0 1 0.9e-6 1.1e-6 STROBE
} -returnCodes error -match glob -result {STROBE pulse 5 at * never ends}

# ---- counting raises ----

set g0 [tab standby_table_g0.txt]
set last [tab standby_table_last.txt]
proc strobes {t} {
    standby::strobe_tests [standby::col $t time] [standby::col $t v(strobe)] [standby::col $t v(cwr)] 0.9 50e-6 5 10e-6 13e-6
}

test raise-1 {G = 0: one raise at the first strobe: hold 12, one raise, final 13} -body {
    standby::code_raises [standby::col $g0 time] [codes $g0] [strobes $g0] 0.9 4e-6
} -result {12 1 13}

test raise-2 {a raise after the last strobe counts (it is read after the last evaluation)} -body {
    standby::code_raises [standby::col $last time] [codes $last] [strobes $last] 0.9 4e-6
} -result {12 1 13}

test raise-3 {read too early after the last strobe, that raise is not there yet (the reading time matters)} -body {
    standby::code_raises [standby::col $last time] [codes $last] [strobes $last] 0.9 1e-6
} -result {12 0 12}

test raise-4 {over the first four strobes of g0 the hold is still 12 and the raise is one} -body {
    standby::code_raises [standby::col $g0 time] [codes $g0] [lrange [strobes $g0] 0 3] 0.9 4e-6
} -result {12 1 13}

test raise-5 {bits in the wrong order (least significant first) read 12 as 6 and 13 as 22: a jump, which fails} -body {
    standby::code_raises [standby::col $g0 time] [lreverse [codes $g0]] [strobes $g0] 0.9 4e-6
} -returnCodes error -match glob -result {the code rose by 16 at one strobe: 6, 22, *}

test raise-6 {a code that falls fails (the g0 code read backwards in time order of strobes)} -body {
    standby::code_raises [standby::col $g0 time] [codes $g0] [lreverse [strobes $g0]] 0.9 4e-6
} -returnCodes error -match glob -result {the code fell in standby: 13, 13, 13, 13, 12, *}

test raise-7 {a rise of two codes at one strobe fails} -body {
    set c [codes $g0]
    # code0 bit forced low and code1 bit high after the raise: 12 -> 14
    set tm [standby::col $g0 time]
    set b1 [lmap t $tm y [lindex $c 4] { expr {$y} }]
    set c [lreplace $c 3 4 $b1 [lmap y [lindex $c 4] { expr {0.0} }]]
    standby::code_raises $tm $c [strobes $g0] 0.9 4e-6
} -returnCodes error -match glob -result {the code rose by 2 at one strobe: 12, 14, *}

test raise-8 {no strobe fails} -body {
    standby::code_raises [standby::col $g0 time] [codes $g0] {} 0.9 4e-6
} -returnCodes error -result {no standby strobe to count raises over}

# ---- logs ----

set mk "standby deck done"
test log-1 {a clean log passes} -body {
    string length [standby::check_log [file join $cases standby_log_clean.txt] $mk]
} -match regexp -result {^[1-9][0-9]*$}

test log-2 {time reversal fails, naming the line} -body {
    standby::check_log [file join $cases standby_log_reversal.txt] $mk
} -returnCodes error -match glob -result {standby_log_reversal.txt line 13: Error: time reversal*}

test log-3 {XSPICE behind vtime fails} -body {
    standby::check_log [file join $cases standby_log_vtime.txt] $mk
} -returnCodes error -match glob -result {standby_log_vtime.txt line 13: XSPICE time is behind vtime*}

test log-4 {a VVP that can not be reused fails} -body {
    standby::check_log [file join $cases standby_log_reused.txt] $mk
} -returnCodes error -match glob -result {standby_log_reused.txt line 13: *can not be reused*}

test log-5 {a log cut short (no closing marker) fails} -body {
    standby::check_log [file join $cases standby_log_cut.txt] $mk
} -returnCodes error -match glob -result {standby_log_cut.txt: the run did not reach its end*}

test log-6 {a missing log fails} -body {
    standby::check_log [file join $cases standby_log_none.txt] $mk
} -returnCodes error -match glob -result {no log *}

# ---- the code grid ----

test rail-1 {code 12 is tap 22 of 45 from 0.9 V: 0.44 V; code 0 is 0.2 V} -body {
    list [format %.4f [standby::code_rail 12 0.9]] [format %.4f [standby::code_rail 0 0.9]]
} -result {0.4400 0.2000}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
