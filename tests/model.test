# Tests of the model's fits (model/fit.tcl) and of the real-number model itself (model/*.sv, compiled
# and run by Icarus): known answers tight enough to catch a factor of 2 or a swapped edge, sign or
# stored value; unequal values in both orders where a worst or a smaller one is picked; missing, short
# or garbled input, which must fail. No circuit is simulated.
#   tclsh tests/model.test

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
set cases [file join $here cases]

# ---- tables and logs ----

test table-1 {a table written by wrdata reads back by column} -body {
    set t [fit::read_table [file join $cases model_table.txt]]
    list [fit::col $t v(vddr)] [fit::col $t v(q0)]
} -result {{0.3 0.3 0.3} {0.29 0.2 0.01}}

test table-2 {a missing table fails} -body {
    fit::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test table-3 {a garbled line fails, naming it} -body {
    fit::read_table [file join $cases model_table_garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.2x' is not a number}

test table-4 {a short line fails} -body {
    fit::read_table [file join $cases model_table_short.txt]
} -returnCodes error -match glob -result {*line 4: 3 fields, expected 4}

test table-5 {a column the table lacks fails} -body {
    fit::col [fit::read_table [file join $cases model_table.txt]] v(qb7)
} -returnCodes error -result {table has no column v(qb7)}

test log-1 {a clean log with its end marker passes} -body {
    string length [fit::check_log [file join $cases model_log_clean.txt] can_end]
} -match regexp -result {^[1-9][0-9]*$}

test log-2 {an error line fails the log} -body {
    fit::check_log [file join $cases model_log_error.txt] can_end
} -returnCodes error -match glob -result {*line 5: Error: no such vector strobe*}

test log-3 {a co-simulation time reversal fails the log} -body {
    fit::check_log [file join $cases model_log_reversal.txt] cal_end
} -returnCodes error -match glob -result {*time reversal*}

test log-4 {a log cut short (no end marker) fails} -body {
    fit::check_log [file join $cases model_log_cut.txt] can_end
} -returnCodes error -match glob -result {*no 'can_end'*}

test log-5 {a missing log fails} -body {
    fit::check_log [file join $cases no_such_log.txt] can_end
} -returnCodes error -match glob -result {no log *}

test printed-1 {values printed as name = number are read, others are not} -body {
    fit::printed "tap0 = 2.0012e-01\nvctrl1 = 0.0401\nfoo = bar\n@m.x\[delvto\] = 1\n  rail_mv = 458.1 "
} -result {tap0 2.0012e-01 vctrl1 0.0401 rail_mv 458.1}

# ---- the open-loop cell ----

set cell6t {
.subckt bitcell bl blb wl vddr vss
XMPUL q qb vddr vddr sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad='0.29 * W'
XMPUR qb q vddr vddr sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XMPDL q qb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64
XMPDR qb q vss vss sky130_fd_pr__nfet_01v8 l=0.15
+ w=0.64
XMAL bl wl q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends bitcell
}

test open-1 {the loop is broken: q's inverter reads gl, qb's reads gr; drains, sizes and the access devices stay} -body {
    fit::open_cell $cell6t
} -result {.subckt bitcell_open bl blb wl vddr vss gl gr q qb
XMPUL q gl vddr vddr sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad='0.29 * W'
XMPUR qb gr vddr vddr sky130_fd_pr__pfet_01v8 l=0.15 w=0.42
XMPDL q gl vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64
XMPDR qb gr vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64
XMAL bl wl q vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
XMAR blb wl qb vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends bitcell_open
}

test open-2 {a cell with one pull-down missing is not a 6T and fails} -body {
    fit::open_cell [regsub {XMPDR[^\n]*\n\+[^\n]*\n} $cell6t {}]
} -returnCodes error -result {bitcell has 2 devices gated by qb and 1 by q, expected 2 and 2 (a 6T cell)}

test open-3 {a netlist with no bitcell fails} -body {
    fit::open_cell ".subckt precharge bl blb pre_n vddr\n.ends"
} -returnCodes error -result {no .subckt bitcell in the cell netlist}

# ---- SNM by the largest square ----

# Two ideal half-cells: output V - eps below the threshold t, eps above it, the step linear over
# +-0.5 mV, sampled every 0.25 mV. The q = 0 lobe is the rectangle q in [eps, tR], qb in [tL, V - eps],
# the q = 1 lobe q in [tR, V - eps], qb in [eps, tL]: SNM_L = min(tR - eps, V - eps - tL), SNM_H =
# min(V - eps - tR, tL - eps).
proc step_curve {us v t eps {hi ""}} {
    if {$hi eq ""} { set hi [expr {$v - $eps}] }
    set out {}
    foreach u $us {
        if {$u <= $t - 0.0005} { lappend out $hi } elseif {$u >= $t + 0.0005} { lappend out $eps } else {
            lappend out [expr {$hi - ($hi - $eps) * ($u - $t + 0.0005) / 0.001}]
        }
    }
    return $out
}
set us {}
for {set i 0} {$i <= 1600} {incr i} { lappend us [expr {$i * 0.00025}] }

test lobes-1 {ideal steps: SNM_H and SNM_L to 1 mV (tL 0.22 V, tR 0.15 V, rail 0.4 V, eps 5 mV)} -body {
    lassign [fit::lobes $us [step_curve $us 0.4 0.22 0.005] [step_curve $us 0.4 0.15 0.005]] h l
    list [expr {abs($h - 0.215) < 0.001}] [expr {abs($l - 0.145) < 0.001}]
} -result {1 1}

test lobes-2 {the same half-cells swapped: the two lobes swap} -body {
    lassign [fit::lobes $us [step_curve $us 0.4 0.15 0.005] [step_curve $us 0.4 0.22 0.005]] h l
    # SNM_H = min(0.4 - 0.005 - 0.22, 0.15 - 0.005), SNM_L = min(0.22 - 0.005, 0.4 - 0.005 - 0.15)
    list [expr {abs($h - 0.145) < 0.001}] [expr {abs($l - 0.215) < 0.001}]
} -result {1 1}

test lobes-3 {a q-side half-cell whose high output is under the other's threshold: only q = 0 holds} -body {
    # fL high at 0.10 V < tR = 0.15 V: q can never reach the other inverter's threshold
    fit::lobes $us [step_curve $us 0.4 0.22 0.005 0.10] [step_curve $us 0.4 0.15 0.005]
} -result {{} {}}

test lobes-4 {too few points fail} -body {
    fit::lobes {0 0.1 0.2} {0.4 0.2 0} {0.4 0.2 0}
} -returnCodes error -result {a butterfly needs at least 8 points, got 3}

test lobes-5 {curves of unequal length fail} -body {
    fit::lobes $us [lrange [step_curve $us 0.4 0.22 0.005] 1 end] [step_curve $us 0.4 0.15 0.005]
} -returnCodes error -result {curves of unequal length}

test lobes-6 {an output that rises with its input is not an inverter and fails} -body {
    fit::lobes $us [lreverse [step_curve $us 0.4 0.22 0.005]] [step_curve $us 0.4 0.15 0.005]
} -returnCodes error -result {a half-cell's output rises with its input: not an inverter}

test eyes-1 {D - + - +: both eyes, the largest D (state 0) and the largest -D (state 1)} -body {
    fit::eyes {-0.02 0.01 0.05 0.02 -0.03 -0.08 -0.01 0.004}
} -result {0.08 0.05}

test eyes-2 {sampling wiggles inside state 0's closing eye add crossings, not eyes} -body {
    fit::eyes {-0.02 0.0004 -0.0001 0.0003 -0.03 -0.06 -0.01 0.004}
} -result {0.06 0.0004}

test eyes-3 {a wrong-way wiggle of 1 mV of D right of state 1's eye: state 0's lobe is gone} -body {
    fit::eyes {-0.02 0.0005 -0.05 0.001 -0.0002 0.004}
} -result {{} {}}

test eyes-4 {eyes 30 mV the wrong way round fail} -body {
    fit::eyes {-0.02 0.01 -0.05 0.03 -0.001 0.004}
} -returnCodes error -result {the lobes lie the wrong way round: state 0's eye right of state 1's}

test eyes-5 {one crossing: not bistable; two: the ends lie on one side} -body {
    list [fit::eyes {-0.02 -0.01 0.01 0.03}] [catch {fit::eyes {-0.02 0.01 -0.03}} m] $m
} -result {{{} {}} 1 {the butterfly crosses 2 times: its ends lie on one side}}

# A sweep table: rails 0.30 and 0.36 V, frac swept up then down; cell 0 as lobes-1 (thresholds scaled
# with the rail), cell 1 its mirror.
proc sweep_table {} {
    set t [dict create v(vddr) {} v(frac) {} v(q0) {} v(qb0) {} v(q1) {} v(qb1) {}]
    foreach v {0.30 0.36} dir {up down} {
        set fr {}
        for {set i 0} {$i <= 400} {incr i} { lappend fr [expr {$i / 400.0}] }
        if {$dir eq "down"} { set fr [lreverse $fr] }
        set us {}
        foreach x $fr { lappend us [expr {$x * $v}] }
        set a [step_curve $us $v [expr {0.55 * $v}] 0.005]
        set b [step_curve $us $v [expr {0.40 * $v}] 0.005]
        foreach x $fr p $a q $b {
            dict lappend t v(vddr) $v
            dict lappend t v(frac) $x
            dict lappend t v(q0) $p
            dict lappend t v(qb0) $q
            dict lappend t v(q1) $q
            dict lappend t v(qb1) $p
        }
    }
    return $t
}

test sweep-1 {a sweep table: lobes at each rail, up and down sweeps alike, cell 1 the mirror of cell 0} -body {
    set l [fit::sweep_lobes [sweep_table] 2]
    set out {}
    foreach r [dict keys $l] {
        lassign [dict get $l $r] c0 c1
        lassign $c0 h0 l0
        lassign $c1 h1 l1
        # cell 0 at rail v (tL = 0.55 v, tR = 0.40 v): SNM_H = min(0.6 v, 0.55 v) - 0.005, SNM_L = min(0.4 v, 0.45 v) - 0.005
        lappend out $r [expr {abs($h0 - (0.55 * $r - 0.005)) < 0.002}] [expr {abs($l0 - (0.40 * $r - 0.005)) < 0.002}] \
            [expr {abs($h1 - $l0) < 1e-9}] [expr {abs($l1 - $h0) < 1e-9}]
    }
    set out
} -result {0.3000 1 1 1 1 0.3600 1 1 1 1}

test sweep-2 {a table without a cell's columns fails} -body {
    fit::sweep_lobes [sweep_table] 3
} -returnCodes error -result {table has no column v(q2)}

# ---- the DRV fit ----

# 200 cells: each lobe's SNM at rail V is mu(V) + sigma z, mu(V) = 0.0719 + k (V - 0.34) with k = 0.5,
# sigma = 19 mV, z a fixed normal draw of the lobe (Box-Muller on Tcl's seeded rand); a cell with a lobe
# at or under zero is not bistable there.
proc synth_lobes {k sigma {rails {}}} {
    expr {srand(12345)}
    if {$rails eq ""} { for {set i 0} {$i <= 16} {incr i} { lappend rails [format %.4f [expr {0.16 + 0.02 * $i}]] } }
    set zs {}
    for {set i 0} {$i < 400} {incr i} {
        lappend zs [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
    }
    set d [dict create]
    foreach r $rails {
        set mu [expr {0.0719 + $k * ($r - 0.34)}]
        set l {}
        foreach {zh zl} $zs {
            set h [expr {$mu + $sigma * $zh}]
            set lo [expr {$mu + $sigma * $zl}]
            if {$h <= 0 || $lo <= 0} { lappend l {{} {}} } else { lappend l [list $h $lo] }
        }
        dict set d $r $l
    }
    return $d
}

test drvfit-1 {k, mu0 and sigma0 recovered from 200 synthetic cells (k to 2 %, mu0 to 3 mV, sigma0 to 10 %)} -body {
    set p [fit::drv_params [synth_lobes 0.5 0.019]]
    set mu_v0 [expr {0.0719 + 0.5 * ([dict get $p v0] - 0.34)}]
    list [expr {abs([dict get $p k] / 0.5 - 1) < 0.02}] \
        [expr {abs([dict get $p mu0] - $mu_v0) < 0.003}] \
        [expr {abs([dict get $p sigma0] / 0.019 - 1) < 0.10}] \
        [expr {[llength [dict get $p lost]] > 0}]
} -result {1 1 1 1}

test drvfit-2 {twice the slope is seen as twice the slope} -body {
    set p [fit::drv_params [synth_lobes 1.0 0.019]]
    expr {abs([dict get $p k] / 1.0 - 1) < 0.02}
} -result 1

test drvfit-3 {V0 is the lowest rail at which every cell is bistable} -body {
    set l [synth_lobes 0.5 0.019]
    set p [fit::drv_params $l]
    set v0 [dict get $p v0]
    set below [format %.4f [expr {$v0 - 0.02}]]
    set bad 0
    foreach c [dict get $l $below] { if {[lindex $c 0] eq ""} { incr bad } }
    expr {$bad > 0}
} -result 1

test drvfit-4 {too few rails with every cell bistable fail} -body {
    fit::drv_params [synth_lobes 0.5 0.019 {0.2000 0.2600 0.3000 0.3400 0.3600}]
} -returnCodes error -result {2 rails with every cell bistable, the fit needs 4}

test drvfit-5 {a lost cell at a high rail (an artefact) moves V0 over it; the island under it is counted} -body {
    set l [synth_lobes 0.5 0.019]
    dict set l 0.4000 [lreplace [dict get $l 0.4000] 7 7 {{} {}}]
    set p [fit::drv_params $l]
    list [dict get $p v0] [dict get $p islands]
} -match glob -result {0.4200 *}

test drvfit-6 {with that artefact at 0.46 V too few rails are left over it, and the fit fails} -body {
    set l [synth_lobes 0.5 0.019]
    dict set l 0.4600 [lreplace [dict get $l 0.4600] 7 7 {{} {}}]
    fit::drv_params $l
} -returnCodes error -result {1 rails with every cell bistable, the fit needs 4}

# ---- single-cell DRV, quantiles ----

set r4 {0.2000 0.2200 0.2400 0.2600}
test celldrv-1 {the smaller lobe's line reaches zero between the last lost and the first bistable rail} -body {
    format %.4f [fit::cell_drv $r4 {{{} {}} {{} {}} {0.004 0.03} {0.014 0.04}}]
} -result 0.2320

test celldrv-2 {the same cell with its stored values swapped: the same DRV} -body {
    format %.4f [fit::cell_drv $r4 {{{} {}} {{} {}} {0.03 0.004} {0.04 0.014}}]
} -result 0.2320

test celldrv-3 {a cell bistable at the lowest rail fails (its DRV is below the sweep)} -body {
    fit::cell_drv $r4 {{0.001 0.02} {0.004 0.03} {0.01 0.04} {0.02 0.05}}
} -returnCodes error -match glob -result {bistable at the lowest rail*}

test celldrv-4 {a bistable rail under a lost one is an artefact: the DRV comes from the run to the top, kept over the lost rail} -body {
    format %.4f [fit::cell_drv {0.20 0.22 0.24 0.26 0.28} {{{} {}} {0.004 0.03} {{} {}} {0.012 0.04} {0.022 0.05}}]
} -result 0.2400

test celldrv-5 {a cell not bistable at the top rail fails} -body {
    fit::cell_drv $r4 {{{} {}} {{} {}} {0.01 0.04} {{} {}}}
} -returnCodes error -result {not bistable at the top rail 0.2600 V}

test quantile-1 {the 0.9 quantile of 1..11 is 10; of a shuffled list the same} -body {
    list [fit::quantile {1 2 3 4 5 6 7 8 9 10 11} 0.9] [fit::quantile {11 3 7 1 9 5 2 10 4 8 6} 0.9]
} -result {10.0 10.0}

test quantile-2 {between order statistics, linearly} -body {
    fit::quantile {0 10} 0.25
} -result 2.5

# ---- the canaries ----

test stair-1 {the failure rail lies midway between the last pass and the first fail} -body {
    fit::stair_rail {0.400 0.395 0.390 0.385} {0 0 1 1}
} -result 0.3925

test stair-2 {a canary failing at the first step fails} -body {
    fit::stair_rail {0.400 0.395 0.390} {1 1 1}
} -returnCodes error -result {fails at the first step, 0.400 V}

test stair-3 {a canary that never fails fails} -body {
    fit::stair_rail {0.400 0.395 0.390} {0 0 0}
} -returnCodes error -result {never fails down to 0.390 V}

test stair-4 {a canary passing again below its failure fails} -body {
    fit::stair_rail {0.400 0.395 0.390 0.385} {0 1 0 1}
} -returnCodes error -result {passes again at 0.390 V below its failure at 0.395 V}

test stair-5 {a staircase that does not descend fails} -body {
    fit::stair_rail {0.400 0.405 0.390} {0 0 1}
} -returnCodes error -result {the staircase does not descend at 0.405 V}

test next-1 {a first run: n coarse steps from the start down, 20 mV apart} -body {
    fit::stair_next {} {} 0.2 0.82 0.455
} -result {coarse {0.4550 0.4350 0.4150 0.3950}}

test next-2 {a start over the code range begins at its top; one under it is a single step at its bottom} -body {
    list [fit::stair_next {} {} 0.2 0.82 0.9] [fit::stair_next {} {} 0.2 0.82 0.13]
} -result {{coarse {0.8200 0.8000 0.7800 0.7600}} {coarse 0.2000}}

test next-3 {every coarse step passed: the next run goes on down, stopping at the range's bottom} -body {
    list [fit::stair_next {{0.455 0} {0.435 0} {0.415 0} {0.395 0}} {} 0.2 0.82 0.455] \
        [fit::stair_next {{0.275 0} {0.255 0}} {} 0.2 0.82 0.275]
} -result {{coarse {0.3750 0.3550 0.3350 0.3150}} {coarse {0.2350 0.2150 0.2000}}}

test next-4 {the first coarse step failed: the next run comes down from over it, stopping at the range's top} -body {
    list [fit::stair_next {{0.455 1} {0.435 1}} {} 0.2 0.82 0.455] \
        [fit::stair_next {{0.795 1} {0.775 1}} {} 0.2 0.82 0.795]
} -result {{coarse {0.5350 0.5150 0.4950 0.4750}} {coarse {0.8200 0.8150}}}

test next-4b {the later runs take n_ext steps, down and up; the first run n} -body {
    list [fit::stair_next {} {} 0.2 0.82 0.455 3 0.020 0.005 6] \
        [fit::stair_next {{0.455 0} {0.435 0} {0.415 0}} {} 0.2 0.82 0.455 3 0.020 0.005 6] \
        [fit::stair_next {{0.455 1} {0.435 1} {0.415 1}} {} 0.2 0.82 0.455 3 0.020 0.005 6]
} -result {{coarse {0.4550 0.4350 0.4150}} {coarse {0.3950 0.3750 0.3550 0.3350 0.3150 0.2950}} {coarse {0.5750 0.5550 0.5350 0.5150 0.4950 0.4750}}}

test next-5 {runs in either order: the reads are taken by rail} -body {
    list [fit::stair_next {{0.455 1} {0.435 1} {0.535 0} {0.515 0} {0.495 0} {0.475 1}} {} 0.2 0.82 0.455] \
        [fit::stair_next {{0.535 0} {0.475 1} {0.455 1} {0.515 0} {0.435 1} {0.495 0}} {} 0.2 0.82 0.455]
} -result {{fine {0.4900 0.4850 0.4800}} {fine {0.4900 0.4850 0.4800}}}

test next-6 {the fine steps give the rail, midway between the last pass and the first fail, the coarse bracket's ends included} -body {
    set c {{0.455 0} {0.435 0} {0.415 1} {0.395 1}}
    list [fit::stair_next $c {{0.430 0} {0.425 1} {0.420 1}} 0.2 0.82 0.455] \
        [fit::stair_next $c {{0.430 1} {0.425 1} {0.420 1}} 0.2 0.82 0.455] \
        [fit::stair_next $c {{0.430 0} {0.425 0} {0.420 0}} 0.2 0.82 0.455]
} -result {{rail 0.4275} {rail 0.4325} {rail 0.4175}}

test next-7 {no failure down to the range's bottom, a failure at its top: out of range, said so} -body {
    list [fit::stair_next {{0.24 0} {0.22 0} {0.2 0}} {} 0.2 0.82 0.24] \
        [fit::stair_next {{0.82 1} {0.80 1}} {} 0.2 0.82 0.82]
} -result {{below 0.2} {above 0.82}}

test next-8 {a failure at the bottom step is in range: fine steps over it} -body {
    list [fit::stair_next {{0.22 0} {0.2 1}} {} 0.2 0.82 0.22] [fit::stair_next {{0.215 0} {0.2 1}} {} 0.2 0.82 0.215]
} -result {{fine {0.2150 0.2100 0.2050}} {fine {0.2100 0.2050}}}

test next-9 {a pass again below the failure, a garbled read, reads at one rail that differ, fine steps off the bracket: errors} -body {
    set c {{0.455 0} {0.435 0} {0.415 1} {0.395 1}}
    list [catch {fit::stair_next {{0.455 0} {0.435 1} {0.415 0}} {} 0.2 0.82 0.455} m1] $m1 \
        [catch {fit::stair_next {{0.455 0} {0.435 x}} {} 0.2 0.82 0.455} m2] $m2 \
        [catch {fit::stair_next {{0.455 0} {0.4550 1}} {} 0.2 0.82 0.455} m3] $m3 \
        [catch {fit::stair_next $c {{0.430 0} {0.425 1}} 0.2 0.82 0.455} m4] $m4
} -result {1 {passes again at 0.4150 V below its failure at 0.4350 V} 1 {read 'x' at 0.435 V is not 0 or 1} 1 {two reads at 0.4550 V differ} 1 {fine steps at 0.4300 0.4250 V, the bracket's at 0.4300 0.4250 0.4200 V}}

test line-1 {the line through four failure rails: a and b exact (rail = 0.9 VCTRL + 0.33)} -body {
    lassign [fit::line {0 0.04 0.08 0.12} {0.33 0.366 0.402 0.438}] a b
    list [format %.6f $a] [format %.6f $b]
} -result {0.900000 0.330000}

test line-2 {a line through one point fails} -body {
    fit::line {0.04} {0.36}
} -returnCodes error -result {a line needs at least 2 points, got 1}

test line-3 {a line through points of one abscissa fails} -body {
    fit::line {0.04 0.04} {0.36 0.37}
} -returnCodes error -result {a line through points that share one abscissa}

# ---- the real-number model (Icarus) ----

set mdir [file join $root build model_test]
file mkdir $mdir
proc model_src {args} {
    global root
    lmap s $args { file join $root model $s }
}

test sv-1 {erfc, its inverse, the DRV model and the search: every known answer of model_check.sv} -body {
    exec iverilog -g2012 -o $mdir/model_check.vvp {*}[model_src erfc.sv drv.sv calib.sv model_check.sv]
    set out [exec vvp -n $mdir/model_check.vvp]
    regexp {model_check: (\d+) checks, (\d+) failures} $out -> n f
    list [expr {$n >= 50}] $f
} -result {1 0}

set margs {+k=0.5 +mu0=0.07 +sigma0=0.02 +v0=0.34 +canary_a=1.0 +canary_b=0.445 +code0=14 +cat=3 +guard=1}
test sv-2 {the model: worst DRV of 256 bits, and ctrl's search down from 14 (rail_3 = 0.565 V on the nominal string)} -body {
    exec iverilog -g2012 -o $mdir/gladrv_model.vvp {*}[model_src erfc.sv drv.sv calib.sv gladrv_model.sv]
    set d [fit::printed [exec vvp -n $mdir/gladrv_model.vvp {*}$margs]]
    # rail_3 = 0.12 + 0.445 = 0.565 V: code 18 (0.56 V) fails, 19 passes; from 14 every code fails: up to 19
    list [dict get $d drv256_mv] [dict get $d rail_c_mv] [dict get $d model_stop_code] [dict get $d model_hold_code] \
        [dict get $d model_rail_mv]
} -result {319.973 565.000 19 19 580.000}

test sv-3 {the same search with a 30 mV regulator offset: one code less} -body {
    set d [fit::printed [exec vvp -n $mdir/gladrv_model.vvp {*}$margs +offset=0.03]]
    list [dict get $d model_stop_code] [dict get $d model_hold_code] [dict get $d model_rail_mv]
} -result {17 17 570.000}

test sv-4 {a missing parameter stops the model with an error} -body {
    exec vvp -n $mdir/gladrv_model.vvp +k=0.5 +mu0=0.07 +v0=0.34 +canary_a=1 +canary_b=0.4 +code0=14 +cat=3 +guard=1
} -returnCodes error -match glob -result {*no +sigma0=*}

test sv-5 {some taps but not all stop the model with an error} -body {
    exec vvp -n $mdir/gladrv_model.vvp {*}$margs +tap0=0.2 +tap1=0.22
} -returnCodes error -match glob -result {*2 of 32 taps given*}

# ---- the datasheet's choice (model/cg.tcl) ----

test cg-1 {c and G from two runs with known margins: c = 3, G = 2, 50 mV into the window} -body {
    # worst DRV 320 mV; rails 0.25 and 0.27 V + VCTRL on the nominal string: category 3 stops at 0.36 V
    # (run 1) and 0.38 V (run 2), so G = 2 holds 80 and 100 mV over the DRV, 60 and 50 mV inside 20..150
    set out [file join $mdir cg.md]
    set msg [exec tclsh [file join $root model cg.tcl] table [file join $cases model_params.tsv] $out]
    set f [open $out r]
    set doc [read $f]
    close $f
    list $msg [regexp {\*\*Choice: c = 3, G = 2\.\*\*} $doc] [regexp {\| \*\*3, 2\*\* \| 80\.0 \| 100\.0 \| 50\.0 \|} $doc]
} -match glob -result {{cg: c = 3, G = 2, least distance into the window 50.0 mV *} 1 1}

test cg-2 {a garbled parameter table fails, naming the line} -body {
    exec tclsh [file join $root model cg.tcl] table [file join $cases model_params_garbled.tsv] [file join $mdir cg_bad.md]
} -returnCodes error -match glob -result {*line 4: canary_b '0.27x' is not a number*}

cleanupTests
