# Tests of the power bench's measurement code (benches/power.tcl): tables and logs with known answers
# in tests/cases/power_*, and missing or garbled inputs, which must fail. No ngspice.
# Run: tclsh tests/power.test (exits non-zero when a test fails).

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches power.tcl]
set cases [file join $here cases]

# power_window.txt: time, i(vvdd), sleep, strobe, cwr, bleed, code1, code0 (8 columns). The supply
# draws 1 uA, and 11 uA for the 1 us of the strobe (edges of 1 ns): over any 100 us window that holds
# the whole strobe pulse, the average is exactly -1.1 uA. SLEEP rises at 5 us, the entry's bleed runs
# from 10 to 20 us, a canary write at 137 us, the strobe rises through 0.9 V at 150.0005 us; code 2.
proc window_table {} { read_table [file join $::cases power_window.txt] 8 }

# a copy of a table with a row's column set to a value from time ta to tb (both inclusive, new rows)
proc with_pulse {tbl col ta tb value} {
    set rows {}
    set edge 1e-9
    foreach row [dict get $tbl rows] {
        set t [lindex $row 0]
        if {$t >= $ta - $edge && $t <= $tb + $edge} { continue }
        lappend rows $row
    }
    set base [lindex [dict get $tbl rows] 0]
    foreach {t v} [list [expr {$ta - $edge}] 0 $ta $value $tb $value [expr {$tb + $edge}] 0] {
        set r [lreplace $base 0 0 $t]
        # the other columns as they are at that time in the original
        for {set c 1} {$c < [llength $base]} {incr c} { lset r $c [value_at $tbl $c $t] }
        lset r $col $v
        lappend rows $r
    }
    set rows [lsort -real -index 0 $rows]
    return [dict create names [dict get $tbl names] rows $rows]
}

# ---- read_table ----

test read-table-ok {the case table reads with its 8 columns and 16 rows} -body {
    set t [window_table]
    list [llength [dict get $t names]] [llength [dict get $t rows]] [lindex [dict get $t names] 1]
} -result {8 16 i(vvdd)}

test read-table-missing {a missing table fails} -body {
    read_table [file join $cases power_no_such_table.txt] 8
} -returnCodes error -match glob -result {no table *}

test read-table-garbled {a value that is not a number (nan) fails} -body {
    read_table [file join $cases power_garbled.txt] 8
} -returnCodes error -match glob -result {*'nan' is not a number}

test read-table-short-row {a row cut short fails} -body {
    read_table [file join $cases power_short_row.txt] 8
} -returnCodes error -match glob -result {*line 4: 4 values, not 8}

test read-table-columns {a header that does not hold the columns asked for fails} -body {
    read_table [file join $cases power_window.txt] 7
} -returnCodes error -match glob -result {*header has 8 names, not 7}

test read-table-time-back {time that goes back fails} -body {
    read_table [file join $cases power_back.txt] 8
} -returnCodes error -match glob -result {*time goes back*}

test read-table-empty {a table with a header only fails} -body {
    read_table [file join $cases power_clean.log] 8
} -returnCodes error -match glob -result {*}

# ---- average, value_at, crossings, extremes ----

test average-window {the supply current over the window is -1.1 uA, to 1e-6 of it} -body {
    set t [window_table]
    set a [average $t 1 60.0005e-6 160.0005e-6]
    expr {abs($a - (-1.1e-6)) < 1.1e-12}
} -result 1

test average-without-pulse {a window without the strobe averages -1 uA (the pulse counts once, not twice or never)} -body {
    set t [window_table]
    set a [average $t 1 30e-6 130e-6]
    expr {abs($a - (-1.0e-6)) < 1e-12}
} -result 1

test average-ends-interpolated {a window whose ends fall inside rows: a ramp averages to its midpoint} -body {
    set t [dict create names {time y} rows {{0 0} {10 10}}]
    average $t 1 2.5 7.5
} -result 5.0

test average-outside {a window reaching past the table fails} -body {
    average [window_table] 1 100e-6 200e-6
} -returnCodes error -match glob -result {window * is not inside the table*}

test average-empty {an empty window fails} -body {
    average [window_table] 1 100e-6 100e-6
} -returnCodes error -match glob -result {empty window*}

test value-at {linear between rows: halfway up the 1 ns edge from -1 to -11 uA} -body {
    format %.6g [value_at [window_table] 1 150.0005e-6]
} -result -6e-06

test crossings-rise-fall {the strobe rises once at 150.0005 us and falls once at 151.0005 us} -body {
    set t [window_table]
    set r [crossings $t 3 0.9 rise 0 175e-6]
    set f [crossings $t 3 0.9 fall 0 175e-6]
    list [llength $r] [format %.4f [expr {[lindex $r 0] * 1e6}]] [llength $f] [format %.4f [expr {[lindex $f 0] * 1e6}]]
} -result {1 150.0005 1 151.0005}

test extremes-both-orders {lowest and highest, whichever comes first} -body {
    set a [dict create names {time y} rows {{0 1} {1 -3} {2 5} {3 0}}]
    set b [dict create names {time y} rows {{0 1} {1 5} {2 -3} {3 0}}]
    list [extremes $a 1 0 3] [extremes $b 1 0 3]
} -result {{-3 5} {-3 5}}

test code-at {the code from its bits, most significant first} -body {
    code_at [window_table] {6 7} 0.9 100e-6
} -result 2

# ---- the window: one strobe period of settled standby ----

test entry-end {the entry ends 5 us after the bleed falls (20.0005 us)} -body {
    format %.4f [expr {[entry_end [window_table] 5 0.9 150e-6] * 1e6}]
} -result 25.0005

test entry-missing {no bleed before the strobe: no standby entry, fails} -body {
    entry_end [window_table] 5 0.9 9e-6
} -returnCodes error -match glob -result {no standby entry*}

test strobe-window {the window ends 10 us past the strobe and is 100 us long} -body {
    lassign [strobe_window [window_table] 3 0.9 25e-6 100e-6 10e-6] ts t0 t1
    list [format %.4f [expr {$ts * 1e6}]] [format %.4f [expr {$t0 * 1e6}]] [format %.4f [expr {$t1 * 1e6}]]
} -result {150.0005 60.0005 160.0005}

test strobe-window-two {a second strobe inside the window fails} -body {
    strobe_window [with_pulse [window_table] 3 100e-6 101e-6 1.8] 3 0.9 25e-6 100e-6 10e-6
} -returnCodes error -result {the window holds 2 strobes, not one}

test strobe-window-none {no strobe after the entry fails} -body {
    strobe_window [window_table] 3 0.9 152e-6 100e-6 10e-6
} -returnCodes error -match glob -result {no standby strobe*}

test strobe-window-early {a window that starts before standby is settled fails} -body {
    strobe_window [window_table] 3 0.9 70e-6 100e-6 10e-6
} -returnCodes error -match glob -result {the window starts*before standby was settled*}

test strobe-window-cut {a table that ends before the window does fails} -body {
    strobe_window [window_table] 3 0.9 25e-6 100e-6 30e-6
} -returnCodes error -match glob -result {the table ends*}

test standby-checks {the case's window: code 2, one canary write} -body {
    standby_checks [window_table] case 0.9 {2 5 4 {6 7}} 60.0005e-6 160.0005e-6
} -result {2 1}

test standby-checks-bleed {a bleed in the window fails} -body {
    standby_checks [with_pulse [window_table] 5 90e-6 92e-6 1.8] case 0.9 {2 5 4 {6 7}} 60.0005e-6 160.0005e-6
} -returnCodes error -match glob -result {case: the bleed is on in the window*}

test standby-checks-code {a code bit that moves in the window fails} -body {
    standby_checks [with_pulse [window_table] 7 90e-6 92e-6 1.8] case 0.9 {2 5 4 {6 7}} 60.0005e-6 160.0005e-6
} -returnCodes error -match glob -result {case: the code changes in the window*}

test standby-checks-rewrites {two canary writes in one period fail} -body {
    standby_checks [with_pulse [window_table] 4 90e-6 91e-6 1.8] case 0.9 {2 5 4 {6 7}} 60.0005e-6 160.0005e-6
} -returnCodes error -match glob -result {case: 2 canary writes*}

test standby-checks-sleep {SLEEP low in the window fails} -body {
    standby_checks [with_pulse [window_table] 2 90e-6 91e-6 0] case 0.9 {2 5 4 {6 7}} 60.0005e-6 160.0005e-6
} -returnCodes error -match glob -result {case: SLEEP is not high*}

# ---- check_log ----

test check-log-clean {a clean log with its closing marker: no problems} -body {
    check_log [file join $cases power_clean.log] power_whole:end
} -result {}

test check-log-reversal {a co-simulation time reversal is a problem} -body {
    set p [check_log [file join $cases power_reversal.log] power_whole:end]
    list [llength $p] [string match {*time reversal*} [lindex $p 0]] [string match {*did not reach its end*} [lindex $p 1]]
} -result {2 1 1}

test check-log-vtime {"XSPICE time is behind vtime" is a problem} -body {
    set p [check_log [file join $cases power_vtime.log] power_whole:end]
    list [llength $p] [string match {*behind vtime*} [lindex $p 0]]
} -result {1 1}

test check-log-cut {a log cut short (no closing marker) is a problem} -body {
    check_log [file join $cases power_cut.log] power_whole:end
} -match glob -result {*did not reach its end*}

test check-log-missing {a missing log is a problem} -body {
    lindex [check_log [file join $cases power_no_such.log] power_whole:end] 0
} -match glob -result {no log *}

test check-log-marker {the marker of another deck does not count} -body {
    llength [check_log [file join $cases power_clean.log] power_logic:end]
} -result 1

# ---- decks ----

test kit-cells {the named cell is taken whole, and only it} -body {
    set t [kit_cells [file join $cases power_kit.spice] {sky130_fd_sc_hd__buf_1}]
    list [regexp -all {\.subckt} $t] [regexp -all {\nX} "\n$t"] [string match {*buf_1*} $t] [string match {*inv_1*} $t]
} -result {1 4 1 0}

test kit-cells-missing {a cell not in the file fails} -body {
    kit_cells [file join $cases power_kit.spice] {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1}
} -returnCodes error -match glob -result {kit cell sky130_fd_sc_hd__nand2_1 is not in*}

test kit-names {the cells a netlist instantiates, once each} -body {
    kit_names "x1 a b sky130_fd_sc_hd__buf_2\nx2 c d sky130_fd_sc_hd__inv_2\nx3 e f sky130_fd_sc_hd__buf_2"
} -result {sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__inv_2}

test config-pins {CODE0 = 13 sets bits 3, 2 and 0; CAT = 2 and GUARD = 1} -body {
    set s [config_pins 13 2 1]
    lmap p {code0_4 code0_3 code0_2 code0_1 code0_0 cat1 cat0 guard1 guard0} {
        regexp "r$p (\\S+) $p" $s -> rail
        set rail
    }
} -result {vss_pin vdd_pin vdd_pin vss_pin vdd_pin vdd_pin vss_pin vss_pin vdd_pin}

# ---- the logic alone: the gate-level run and the two parts ----

test read-vcd {the changes of each net, in seconds (timescale 1 ps)} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [llength [dict get $c clk]] [lindex [dict get $c clk] end] [dict get $c n1] [dict get $c n2]
} -result {7 {2.6e-6 1} {{0.0 x} {1e-9 1} {5e-7 0} {1.5e-6 1}} {{0.0 0}}}

test read-vcd-missing {a missing VCD fails} -body {
    read_vcd [file join $cases power_no_such.vcd]
} -returnCodes error -match glob -result {no VCD *}

test read-vcd-garbled {a VCD with no timescale fails} -body {
    read_vcd [file join $cases power_clean.log]
} -returnCodes error -match glob -result {*has no timescale}

test final-value {a net's last value, and an unknown last value fails} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [final_value $c n1] [final_value $c n2] [catch {final_value $c n3} msg] $msg
} -result {1 0 1 {net n3 ends at 'x' in the gate-level run}}

test switching {the nets that change after a time (to an unknown value too), not before it} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [lsort [dict keys [switching $c 1.2e-6]]] [lsort [dict keys [switching $c 2.1e-6]]]
} -result {{clk n1 n3} {clk n3}}

proc tiny {} {
    list [logic_netlist [slurp [file join $::cases power_logic_net.spice]]] [kit_pins [slurp [file join $::cases power_pins.spice]]]
}

test logic-netlist {ports without the supplies, and the cells} -body {
    lassign [tiny] net pins
    list [dict get $net ports] [lmap c [dict get $net cells] { lindex $c 1 }]
} -result {{in_a in_b out_y} {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_1}}

test cell-io {inputs and outputs by the kit's pin names, supplies left out} -body {
    lassign [tiny] net pins
    cell_io $pins sky130_fd_sc_hd__dfrtp_1 {ck d r vss vss vdd vdd q}
} -result {{ck d r} q}

test logic-map {each top-level net to its port, from the instance's order} -body {
    lassign [tiny] net pins
    logic_map [slurp [file join $cases power_logic_inst.sp]] [dict get $net ports]
} -result {clk_ao in_a sleep in_b strobe_o out_y}

test partition {a cell is active when one of its inputs switches, whichever} -body {
    lassign [tiny] net pins
    list [partition $net $pins {n1 1}] [partition $net $pins {in_b 1}] [partition $net $pins {}]
} -result {{0 {1 2}} {1 {0 2}} {{} {0 1 2}}}

test part-text {the part's cells, its clock from the source, the rest held at their values} -body {
    lassign [tiny] net pins
    set map [logic_map [slurp [file join $cases power_logic_inst.sp]] [dict get $net ports]]
    set changes [dict create n1 {{0.0 x} {1e-9 1}} in_b {{0.0 0}}]
    lassign [part_text $net $pins $map $changes {0} {}] body hold
    list [llength [split [string trim $body] \n]] [split [string trim $hold] \n]
} -result {1 {{rclkao clkao_s in_a 1k} {rh_n1 vdd_pin n1 1k}}}

test part-text-unknown {a net held from the other part that the gate-level run left unknown fails} -body {
    lassign [tiny] net pins
    set map [logic_map [slurp [file join $cases power_logic_inst.sp]] [dict get $net ports]]
    part_text $net $pins $map [dict create n1 {{0.0 x}}] {0} {}
} -returnCodes error -result {net n1 ends at 'x' in the gate-level run}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
