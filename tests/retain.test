# Tests of the retain bench's measurement code (benches/retain_meas.tcl): known answers tight enough
# to catch a factor of 2 or a swapped edge or sign, unequal values in both orders where a worst is
# picked, and missing or garbled input, which must fail. No simulation is run.
#   tclsh tests/retain.test

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches retain_meas.tcl]
set cases [file join $here cases]

# ---- tables ----

test table-1 {a table written by wrdata reads back by column} -body {
    set t [retain::read_table [file join $cases retain_table.txt]]
    list [retain::col $t time] [retain::col $t v(vddr)]
} -result {{0 1e-06 2e-06 3e-06} {1.8 1.8 0.5 0.4}}

test table-2 {a missing table fails} -body {
    retain::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test table-3 {a garbled line fails, naming it} -body {
    retain::read_table [file join $cases retain_table_garbled.txt]
} -returnCodes error -match glob -result {*line 3: 'nan?' is not a number}

test table-4 {a short line fails} -body {
    retain::read_table [file join $cases retain_table_short.txt]
} -returnCodes error -match glob -result {*line 4: 2 fields, expected 3}

test table-5 {a column the table lacks fails} -body {
    retain::col [retain::read_table [file join $cases retain_table.txt]] v(vtgt)
} -returnCodes error -result {table has no column v(vtgt)}

# ---- the first lost state of a DC sweep ----

set rails {0.40 0.36 0.32 0.28 0.24}
test loss-1 {the cell that loses first gives the DRV, midpoint of the bracket} -body {
    # cell 1 loses between 0.32 and 0.28 V, cell 0 only between 0.28 and 0.24 V
    retain::first_loss $rails {{0.3 0.2 0.1 0.05 -0.2} {0.3 0.2 0.1 -0.3 -0.3}}
} -result {0.30000000000000004 1 -0.3}

test loss-2 {the same two cells in the other order: the worst is still found} -body {
    lindex [retain::first_loss $rails {{0.3 0.2 0.1 -0.3 -0.3} {0.3 0.2 0.1 0.05 -0.2}}] 1
} -result 0

test loss-3 {of two cells lost at the same point, the one further off its state is named} -body {
    lrange [retain::first_loss $rails {{0.3 0.2 -0.1 -0.3 -0.3} {0.3 0.2 -0.4 -0.3 -0.3}}] 1 2
} -result {1 -0.4}

test loss-4 {no loss gives no DRV} -body {
    retain::first_loss $rails {{0.3 0.2 0.1 0.05 0.01}}
} -result {}

test loss-5 {a cell off its state at the held point fails the sweep} -body {
    retain::first_loss $rails {{-0.1 0.2 0.1 0.05 0.01}}
} -returnCodes error -result {cell 0 off its set state at the held point}

test loss-6 {a cell with too few points fails} -body {
    retain::first_loss $rails {{0.3 0.2}}
} -returnCodes error -match glob -result {cell 0: 2 points*}

test canary-1 {the first code below the threshold, released points only} -body {
    retain::first_fail_code {20 19 18 17 16} {0.30 0.25 0.06 0.04 0.0} 0.05
} -result 17

test canary-2 {a canary that never fails gives nothing} -body {
    retain::first_fail_code {20 19 18} {0.30 0.25 0.2} 0.05
} -result {}

# ---- waveforms ----

set tm {0 1 2 3 4}
test avg-1 {a ramp's average over a window: known answer} -body {
    retain::average $tm {0 1 2 3 4} 1 3
} -result 2.0

test avg-2 {a window that starts between samples is interpolated} -body {
    retain::average $tm {0 0 2 2 2} 0.5 2.5
} -result 1.0

test avg-3 {a window past the run's end fails} -body {
    retain::average $tm {0 1 2 3 4} 2 5
} -returnCodes error -match glob -result {the run ends before*}

test edge-1 {rising and falling crossings are told apart} -body {
    set ys {0 1.8 1.8 0 0}
    list [retain::crossings $tm $ys 0.9 rise] [retain::crossings $tm $ys 0.9 fall]
} -result {0.5 2.5}

test edge-2 {a crossing that never happens names the event} -body {
    retain::first_crossing $tm {0 0 0 0 0} 0.9 rise CAL_DONE
} -returnCodes error -match glob -result {no CAL_DONE: no rising crossing*}

test extremes-1 {lowest and highest in a window} -body {
    retain::extremes $tm {0.5 0.3 0.7 0.1 0.9} 1 3
} -result {0.1 0.7}

test bus-1 {a bus is read most significant pin first} -body {
    retain::bus_at {0 1} {{1.8 1.8} {0 0} {0 0} {1.8 1.8}} 0.5 0.9
} -result 9

# ---- the pattern ----

test word-1 {the checkerboard's row 0 and row 1, and the inverse} -body {
    list [format %04x [retain::word 0 0]] [format %04x [retain::word 1 0]] [format %04x [retain::word 0 1]]
} -result {aaaa 5555 5555}

test bits-1 {equal bits of two words} -body {
    list [retain::bits_equal 0xaaaa 0xaaaa] [retain::bits_equal 0xaaaa 0x5555] [retain::bits_equal 0xaaaa 0xaaab]
} -result {16 0 15}

# ---- logs ----

test log-1 {a clean log passes} -body {
    string length [retain::check_log [file join $cases retain_log_clean.txt]]
} -match regexp -result {^[0-9]+$}

test log-2 {a co-simulation time reversal fails the run (review L8)} -body {
    retain::check_log [file join $cases retain_log_cosim.txt]
} -returnCodes error -match glob -result {*time reversal*}

test log-3 {an ngspice error fails the run} -body {
    retain::check_log [file join $cases retain_log_error.txt]
} -returnCodes error -match glob -result {*line 3: Error: no such vector*}

test log-4 {a missing log fails} -body {
    retain::check_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no log *}

cleanupTests
