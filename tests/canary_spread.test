# Tests of the canary spread bench's measurement code (benches/canary_spread_meas.tcl): the run deck's
# composition, the figures read from a log, and the spreads, with known answers, both orders of the
# categories' rails, and missing or garbled input, which must fail. No simulation is run.
#   tclsh tests/canary_spread.test

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches canary_spread_meas.tcl]

set deck "* drv_cell: a title\nvdd vdd 0 1.8\n.control\nrun\n.endc\n.end\n"

test compose-1 {title first, includes and extras before the body, extras again, .end last} -body {
    split [spread::compose $deck {h.spice c.spice} {{.param deftol=1}}] "\n"
} -result {{* drv_cell: a title} {.include h.spice} {.include c.spice} {.param deftol=1} {vdd vdd 0 1.8} .control run .endc {.param deftol=1} .end}

test compose-2 {a deck with no .end fails} -body {
    spread::compose "* title\nvdd vdd 0 1.8\n" {h.spice} {}
} -returnCodes error -result {the deck has no .end}

test figures-1 {name = number lines become figures; other lines do not} -body {
    set f [spread::figures "Circuit: x\ndwell0_mv = 420\ndrv_sigma_mv = 2.7e1\nnote: v = high\n"]
    list [dict get $f dwell0_mv] [dict get $f drv_sigma_mv] [dict exists $f v]
} -result {420 2.7e1 0}

test figures-2 {an error line fails the process} -body {
    spread::figures "dwell0_mv = 420\nError: no such vector v(q0)\n"
} -returnCodes error -result {Error: no such vector v(q0)}

test figures-3 {a step too small fails the process} -body {
    spread::figures "doAnalyses: TRAN:  Timestep too small; time = 2e-05\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test need-1 {a missing figure fails, named} -body {
    spread::need [dict create dwell0_mv 1] {dwell0_mv dwell1_mv} canary_dwell
} -returnCodes error -result {canary_dwell printed no dwell1_mv}

# mean 200, sigma 25: the worst of 256 at 272.5 mV
test spreads-1 {worst of 256 at mean + 2.9 sigma; each category's rail minus it} -body {
    spread::spreads 200 25 {300 340 380 420}
} -result {272.5 {27.5 67.5 107.5 147.5}}

test spreads-2 {the categories keep their order whichever way the rails run} -body {
    list [lindex [spread::spreads 200 25 {420 300}] 1] [lindex [spread::spreads 200 25 {300 420}] 1]
} -result {{147.5 27.5} {27.5 147.5}}

test spreads-3 {a sigma that is not positive fails} -body {
    spread::spreads 200 0 {300}
} -returnCodes error -match glob -result {DRV statistics out of range*}

cleanupTests
