# Tests of the tile bench's measurement code (benches/tile_meas.tcl): the log reader, the first
# failing code, a refinement's staircase and result, a walk's next move and the worst category,
# with known answers, both orders where unequal values are compared, and missing or garbled input,
# which must fail. No simulation is run.
#   tclsh tests/tile.test

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches tile_meas.tcl]
set cases [file join $here cases]

test log-1 {a clean log gives every measure} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    list [dict size $v] [dict get $v dq_s3_1] [dict get $v vr_e3_1]
} -result {8 3.100000e-02 7.400000e-01}

test log-2 {a missing log fails} -body {
    tile::read_log [file join $cases no_such_log.txt]
} -returnCodes error -match glob -result {no log *}

test log-3 {a log without its end marker fails} -body {
    tile::read_log [file join $cases tile_log_cut.txt]
} -returnCodes error -match glob -result {*did not reach its end}

test log-4 {an error line fails, naming it} -body {
    tile::read_log [file join $cases tile_log_error.txt]
} -returnCodes error -match glob -result {*Error: measure  dq_s3_1*}

test log-5 {a failed gmin stepping that a later method completed is no error} -body {
    dict get [tile::read_log [file join $cases tile_log_gmin_found.txt]] dq_s0_0
} -result 2.309678e-01

test log-6 {failed homotopies with none completed after them fail} -body {
    tile::read_log [file join $cases tile_log_gmin_lost.txt]
} -returnCodes error -match glob -result {*Dynamic gmin stepping failed (no later method completed)}

test log-7 {a found operating point does not excuse a later error} -body {
    tile::read_log [file join $cases tile_log_gmin_then_error.txt]
} -returnCodes error -match glob -result {*timestep too small*}

# the schematic tile fails at code 1 (31 mV under the 50 mV threshold), the extracted one holds
test fail-1 {the first code under the threshold, and none where all hold} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    list [tile::first_fail $v s3 2 0.05] [tile::first_fail $v e3 2 0.05]
} -result {1 -1}

test fail-2 {the threshold decides: at 250 mV the extracted tile fails at code 1 too} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    tile::first_fail $v e3 2 0.25
} -result 1

test fail-3 {the first failure, not the last, in either order of two failing codes} -body {
    set a [dict create dq_s0_0 0.4 vr_s0_0 0.76 dq_s0_1 0.01 vr_s0_1 0.74 dq_s0_2 0.02 vr_s0_2 0.72]
    set b [dict create dq_s0_0 0.4 vr_s0_0 0.76 dq_s0_1 0.02 vr_s0_1 0.74 dq_s0_2 0.01 vr_s0_2 0.72]
    list [tile::first_fail $a s0 3 0.05] [tile::first_fail $b s0 3 0.05]
} -result {1 1}

test fail-4 {a missing measure fails} -body {
    set v [tile::read_log [file join $cases tile_log_clean.txt]]
    tile::first_fail $v s3 3 0.05
} -returnCodes error -result {measure dq_s3_2 missing}

test fail-5 {a garbled measure fails} -body {
    tile::first_fail [dict create dq_s0_0 nan? vr_s0_0 0.76] s0 1 0.05
} -returnCodes error -result {measure dq_s0_0 is not a number}

test fail-6 {the category is part of the tile: category 2's measures do not stand for category 3's} -body {
    tile::first_fail [dict create dq_s2_0 0.4 vr_s2_0 0.76] s3 1 0.05
} -returnCodes error -result {measure dq_s3_0 missing}

# a refinement: one lead code, the last passing rail (0.44), then 5 mV steps
test stair-1 {lead codes above the last pass, it, then the finer steps} -body {
    list [tile::staircase 0.44 1 0.02 0.005 3] [tile::staircase 0.431 2 0.02 0.001 4]
} -result {{0.4600 0.4400 0.4350 0.4300 0.4250} {0.4710 0.4510 0.4310 0.4300 0.4290 0.4280 0.4270}}

test stair-2 {a garbled or negative step fails} -body {
    list [catch {tile::staircase 0.44 1 0.02 -0.005 3}] [catch {tile::staircase x 1 0.02 0.005 3}]
} -result {1 1}

set fine {0.46 0.44 0.435 0.43 0.425}
test refine-1 {the first failing finer step is the rail, the step above it the last pass} -body {
    list [tile::refine $fine 3 1 0.42] [tile::refine $fine 4 1 0.42]
} -result {{0.43 0.435} {0.425 0.43}}

test refine-2 {no finer step failing: the failure rail found before stands, the last step passes} -body {
    tile::refine $fine -1 1 0.42
} -result {0.42 0.425}

test refine-3 {a failure at the last passing rail itself makes it the rail and the last pass} -body {
    tile::refine $fine 1 1 0.42
} -result {0.44 0.44}

test refine-4 {a failure at a lead code is unsettled and fails} -body {
    list [catch {tile::refine $fine 0 1 0.42} m] $m [catch {tile::refine {0.48 0.46 0.44 0.435} 1 2 0.42}]
} -match glob -result {1 *unsettled* 1}

test refine-5 {an index outside the staircase or garbled fails} -body {
    list [catch {tile::refine $fine 5 1 0.42}] [catch {tile::refine $fine -2 1 0.42}] \
        [catch {tile::refine $fine x 1 0.42}]
} -result {1 1 1}

test walk-1 {a walk that fails after a passing code is done} -body {
    list [tile::walk_move 1 1] [tile::walk_move 4 1] [tile::walk_move 2 2]
} -result {done done done}

test walk-2 {failing at the first code asks for a higher start, never failing for a lower one} -body {
    list [tile::walk_move 0 1] [tile::walk_move 1 2] [tile::walk_move -1 1]
} -result {up up down}

test walk-3 {a garbled index fails} -body {
    list [catch {tile::walk_move x 1}] [catch {tile::walk_move -2 1}]
} -result {1 1}

test worst-1 {the largest delta, in either order of unequal values} -body {
    list [tile::worst {0 18.0 1 17.0 2 17.0 3 14.0}] [tile::worst {0 14.0 1 17.0 2 17.0 3 18.0}]
} -result {0 3}

test worst-2 {a factor of two is not lost: 9 against 4.5} -body {
    list [tile::worst {0 4.5 1 9}] [tile::worst {0 9 1 4.5}]
} -result {1 0}

test worst-3 {of equal deltas the first category} -body {
    tile::worst {0 2.0 1 2.0 2 2.0 3 2.0}
} -result 0

test worst-4 {an empty or garbled set fails} -body {
    list [catch {tile::worst {}}] [catch {tile::worst {0 1.0 1 nan?}} m] $m
} -result {1 1 {delta of category 1 is not a number: nan?}}

cleanupTests
