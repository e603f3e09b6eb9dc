# Tests of the tile bench's measurement code (benches/tile_meas.tcl): the log reader, the first
# failing code and the failure rail, with known answers, both orders where unequal values are
# compared, and missing or garbled input, which must fail. No simulation is run.
#   tclsh tests/tile.test

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tile_meas.tcl]
set cases [file join $here cases]

test log-1 {a clean log gives every measure} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    list [dict size $v] [dict get $v dq_s_1] [dict get $v vr_e_1]
} -result {8 3.100000e-02 7.400000e-01}

test log-2 {a missing log fails} -body {
    tile::read_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no log *}

test log-3 {a log without its end marker fails} -body {
    tile::read_log [file join $cases tile_log_cut.txt]
} -returnCodes error -match glob -result {*did not reach its end}

test log-4 {an error line fails, naming it} -body {
    tile::read_log [file join $cases tile_log_error.txt]
} -returnCodes error -match glob -result {*Error: measure  dq_s_1*}

# the schematic tile fails at code 1 (31 mV under the 50 mV threshold), the extracted one holds
test fail-1 {the first code under the threshold, and none where all hold} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    list [tile::first_fail $v s 2 0.05] [tile::first_fail $v e 2 0.05]
} -result {1 -1}

test fail-2 {the threshold decides: at 250 mV the extracted tile fails at code 1 too} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    tile::first_fail $v e 2 0.25
} -result 1

test fail-3 {the first failure, not the last, in either order of two failing codes} -body {
    set a [dict create dq_s_0 0.4 vr_s_0 0.76 dq_s_1 0.01 vr_s_1 0.74 dq_s_2 0.02 vr_s_2 0.72]
    set b [dict create dq_s_0 0.4 vr_s_0 0.76 dq_s_1 0.02 vr_s_1 0.74 dq_s_2 0.01 vr_s_2 0.72]
    list [tile::first_fail $a s 3 0.05] [tile::first_fail $b s 3 0.05]
} -result {1 1}

test fail-4 {a missing measure fails} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    tile::first_fail $v s 3 0.05
} -returnCodes error -result {measure dq_s_2 missing}

test fail-5 {a garbled measure fails} -body {
    tile::first_fail [dict create dq_s_0 nan? vr_s_0 0.76] s 1 0.05
} -returnCodes error -result {measure dq_s_0 is not a number}

# fine staircase: two lead codes, the last passing code (0.44), then 5 mV steps
set fine {0.48 0.46 0.44 0.435 0.43 0.425}
test rail-1 {the first failing fine step is the rail} -body {
    list [tile::rail $fine 4 2 0.42] [tile::rail $fine 3 2 0.42]
} -result {0.43 0.435}

test rail-2 {no fine step failing: the coarse failing code} -body {
    tile::rail $fine -1 2 0.42
} -result 0.42

test rail-3 {a failure at or above the last passing code is unsettled and fails} -body {
    tile::rail $fine 2 2 0.42
} -returnCodes error -match glob -result {*unsettled*}

cleanupTests
