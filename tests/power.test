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

test check-log-mismatch {a co-simulated model whose port counts do not match its netlist is a problem} -body {
    set p [check_log [file join $cases power_mismatch.log] power_whole:end]
    list [llength $p] [string match {*mismatched*} [lindex $p 0]]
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

# ---- the logic alone: the gate-level run, its cells and nets ----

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

test value-at-time {a net's value at a time, the last change at or before it counting} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [value_at_time $c n1 1e-9] [value_at_time $c n1 1e-6] [value_at_time $c n1 1.5e-6] [value_at_time $c n2 3e-6]
} -result {1 0 1 0}

test value-at-time-unknown {an unknown value, a time before the first change and a net not in the run fail} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [catch {value_at_time $c n3 2.7e-6} m1] $m1 [catch {value_at_time $c n1 0.5e-9} m2] $m2 \
        [catch {value_at_time $c n9 1e-6} m3] $m3
} -result {1 {net n3 is 'x' at 2.7e-06 s in the gate-level run} 1 {net n1 is 'x' at 5e-10 s in the gate-level run} 1 {net n9 is not in the gate-level run}}

test switching-in {the nets that change inside an open interval (to an unknown value too), not at its ends} -body {
    set c [read_vcd [file join $cases power_gates_vcd.txt]]
    list [lsort [dict keys [switching_in $c 1.2e-6 3e-6]]] [lsort [dict keys [switching_in $c 0.5e-6 1.5e-6]]] \
        [lsort [dict keys [switching_in $c 2.7e-6 5e-6]]]
} -result {{clk n1 n3} clk {}}

proc tiny {} {
    list [logic_netlist [slurp [file join $::cases power_logic_net.spice]]] [kit_pins [slurp [file join $::cases power_pins.spice]]]
}

# the four-cell netlist with a clock gate: x0 the gate (gclk), x1 on in_clk, x2 on gclk, x3 the enable
proc seq {} {
    set net [logic_netlist [slurp [file join $::cases power_logic_seq.spice]]]
    set pins [kit_pins [slurp [file join $::cases power_pins.spice]]]
    list $net $pins [logic_map [slurp [file join $::cases power_logic_inst_seq.sp]] [dict get $net ports]]
}

# a gate-level run of the four cells, times in us: the clock each half microsecond (rising at k + 0.5)
# through 40 us; the gated clock in three bursts (0.5 to 3, 10.5 to 12, 30.5 to 31); n1 at 9.5 and 11.5
# and again a period of 20 us later, at 29.5; the enable, the data and the reset constant
proc seq_changes {} {
    set clk {}
    for {set k 0} {$k < 40} {incr k} { lappend clk [list [expr {($k + 0.5) * 1e-6}] 1] [list [expr {($k + 1.0) * 1e-6}] 0] }
    set g {{0.0 0}}
    foreach k {0 1 2 10 11 30} { lappend g [list [expr {($k + 0.5) * 1e-6}] 1] [list [expr {($k + 1.0) * 1e-6}] 0] }
    dict create in_clk [linsert $clk 0 {0.0 0}] gclk $g n1 {{0.0 0} {9.5e-6 1} {11.5e-6 0} {29.5e-6 1}} \
        en {{0.0 1} {9.5e-6 0} {11.5e-6 1} {29.5e-6 0}} in_d {{0.0 1}} in_rst {{0.0 1}} out_q {{0.0 0} {11.5e-6 1}}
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

# ---- the stretches ----

test gated-clocks {the clock gates' outputs; a netlist without one fails} -body {
    list [gated_clocks [lindex [seq] 0]] [catch {gated_clocks [lindex [tiny] 0]} msg] $msg
} -result {gclk 1 {the synthesised netlist has no clock gate (dlclkp)}}

test bursts {the gated clock's pulses on consecutive cycles form a burst: first rise, last fall} -body {
    lmap b [bursts [seq_changes] gclk 1e-6] { lmap t $b { format %.2f [expr {$t * 1e6}] } }
} -result {{0.50 3.00} {10.50 12.00} {30.50 31.00}}

test bursts-stuck {a gated clock that stays high fails} -body {
    bursts [dict create g {{0.0 0} {0.5e-6 1} {1e-6 0} {1.5e-6 1}}] g 1e-6
} -returnCodes error -match glob -result {the gated clock stays high after 1.5e-06 s*}

test stretches {the busy stretch starts a cycle early, where the quiet one then loses two cells (46 against 80 cells x us)} -body {
    lassign [seq] net pins
    set c [seq_changes]
    lassign [stretches $net $pins $c [bursts $c gclk 1e-6] 20e-6 1e-6] ta tb busy quiet
    list [format %.2f [expr {$ta * 1e6}]] [format %.2f [expr {$tb * 1e6}]] $busy $quiet
} -result {9.25 12.25 {0 1 2 3} {0 1}}

test stretches-few-bursts {no standby test, or no second one to end the period, fails} -body {
    lassign [seq] net pins
    set c [seq_changes]
    set bl [bursts $c gclk 1e-6]
    list [catch {stretches $net $pins $c [lrange $bl 0 0] 20e-6 1e-6} m1] $m1 [catch {stretches $net $pins $c [lrange $bl 0 1] 20e-6 1e-6} m2] $m2
} -result {1 {the gated clock has 1 burst(s) in the gate-level run: no standby test after the entry} 1 {the gate-level run ends before the second standby test}}

test stretches-early-test {a next test within the period fails} -body {
    lassign [seq] net pins
    set c [seq_changes]
    stretches $net $pins $c [bursts $c gclk 1e-6] 25e-6 1e-6
} -returnCodes error -result {the gated clock opens again within a period of the first standby test}

test part-text {the part's cells, its clock from the source, the rest held at their values at the stretch's start} -body {
    lassign [seq] net pins map
    lassign [part_text $net $pins $map [seq_changes] {2 3} 12.25e-6 29.25e-6] body hold
    list [llength [split [string trim $body] \n]] [split [string trim $hold] \n]
} -result {2 {{rh_gclk vss_pin gclk 1k} {rh_in_rst vdd_pin in_rst 1k} {rh_n1 vss_pin n1 1k}}}

test part-text-clock {the CLK_AO port comes from the clock source} -body {
    lassign [seq] net pins map
    lindex [part_text $net $pins $map [seq_changes] {0 1} 12.25e-6 29.25e-6] 1
} -result "rh_en vdd_pin en 1k\nrclkao clkao_s in_clk 1k\nrh_in_d vdd_pin in_d 1k\nrh_in_rst vdd_pin in_rst 1k\n"

test part-text-moving {a held net that changes within the stretch fails} -body {
    lassign [seq] net pins map
    part_text $net $pins $map [seq_changes] {2 3} 9.25e-6 12.25e-6
} -returnCodes error -result {net gclk, held for a part, changes within 9.25e-06 to 1.225e-05 s}

test part-text-unknown {a held net that the gate-level run leaves unknown fails} -body {
    lassign [tiny] net pins
    set map [logic_map [slurp [file join $cases power_logic_inst.sp]] [dict get $net ports]]
    part_text $net $pins $map [dict create n1 {{0.0 x}} in_a {{0.0 0}}] {0} 1e-6 2e-6
} -returnCodes error -result {net n1 is 'x' at 1e-06 s in the gate-level run}

test flop-nodes {a flip-flop's storage nodes with their sense; a clock gate has none; an unknown cell fails} -body {
    list [flop_nodes sky130_fd_sc_hd__dfrtp_1] [flop_nodes sky130_fd_sc_hd__dlclkp_1] [catch {flop_nodes sky130_fd_sc_hd__dfxtp_1} msg] $msg
} -result {{a_1108_47# 1 a_1283_21# 0} {} 1 {no storage nodes known for the kit cell sky130_fd_sc_hd__dfxtp_1}}

test state-ics {each flip-flop's slave latch from its Q at that time, both senses} -body {
    lassign [seq] net pins
    list [split [string trim [state_ics $net $pins [seq_changes] {0 1 2 3} 10e-6]] \n] \
        [split [string trim [state_ics $net $pins [seq_changes] {1} 12e-6]] \n]
} -result {{{.ic v(x1.a_1108_47#)={vdd}} {.ic v(x1.a_1283_21#)=0} {.ic v(x2.a_1108_47#)=0} {.ic v(x2.a_1283_21#)={vdd}}} {{.ic v(x1.a_1108_47#)=0} {.ic v(x1.a_1283_21#)={vdd}}}}

test breakpoints {corners every 0.25 ns over 1.5 ns from each edge, repeated each period} -body {
    regexp {pwl\((.*)\) r=0} [breakpoints 0.25e-6 1e-6 0.25e-9 1.5e-9] -> pts
    set t [lmap {a b} $pts { set a }]
    list [llength $t] [lrange $t 0 2] [lindex $t 7] [lindex $t 8] [lindex $t end]
} -result {16 {0 2.5e-07 2.5025e-07} 2.515e-07 7.5e-07 1e-06}

test load-buffers {the whole circuit's output buffers on the ports the part drives, on their own supply} -body {
    set core "xob_strobe strobe_o vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2\nxob_cwr cwr_o vss vss vdd vdd cwr sky130_fd_sc_hd__buf_2\n"
    list [load_buffers $core {strobe_o out_4 cwr_o out_5} {out_4 1}] [catch {load_buffers $core {cwr_o out_5} {}} msg] $msg
} -result {{xload_strobe out_4 vss vss vdd_load vdd_load strobe_load sky130_fd_sc_hd__buf_2
} 1 {output buffer xob_strobe reads strobe_o, which is not a logic port}}

# ---- the idle cells' leakage ----

test cell-states {idle cells counted by cell, input values and Q} -body {
    lassign [seq] net pins
    set c [seq_changes]
    dict set c in_clk {{0.0 0}}
    dict set c gclk {{0.0 0}}
    cell_states $net $pins $c {0 1 2 3} 10e-6
} -result {{sky130_fd_sc_hd__dlclkp_1 {0 0} 0} 1 {sky130_fd_sc_hd__dfrtp_1 {0 1 1} 1} 1 {sky130_fd_sc_hd__dfrtp_1 {0 1 1} 0} 1 {sky130_fd_sc_hd__inv_1 {1} -} 1}

test cell-states-count {two cells in one state count twice} -body {
    lassign [seq] net pins
    set c [dict create in_clk {{0.0 0}} gclk {{0.0 0}} n1 {{0.0 1}} en {{0.0 0}} in_d {{0.0 1}} in_rst {{0.0 1}} out_q {{0.0 1}}]
    cell_states $net $pins $c {1 2} 1e-6
} -result {{sky130_fd_sc_hd__dfrtp_1 {0 1 1} 1} 2}

test cell-states-clock {an idle flip-flop whose clock is high fails} -body {
    lassign [seq] net pins
    cell_states $net $pins [seq_changes] {1} 10.7e-6
} -returnCodes error -result {x1 (sky130_fd_sc_hd__dfrtp_1) has its clock high while idle}

test leak-currents {each state's current over the settle's second half, as a positive current} -body {
    set t [dict create names {time i(vvk0) i(vvk1)} rows {{0 -1e-9 -5e-12} {1e-6 -2e-12 -3e-12} {2e-6 -2e-12 -3e-12}}]
    set l [leak_currents $t {a b} 2e-6]
    list [format %.3g [dict get $l a]] [format %.3g [dict get $l b]]
} -result {2e-12 3e-12}

test leak-currents-garbled {a table with too few currents, or a current into the supply, fails} -body {
    set t [dict create names {time i(vvk0) i(vvk1)} rows {{0 -1e-12 1e-12} {2e-6 -1e-12 1e-12}}]
    list [catch {leak_currents $t {a b c} 2e-6} m1] $m1 [catch {leak_currents $t {a b} 2e-6} m2] $m2
} -result {1 {the leakage table has 2 currents for 3 states} 1 {state 'b' returns 1e-12 A into its supply}}

test weighted {counts times currents: 3 x 2 pA + 1 x 10 pA} -body {
    format %.3g [weighted {a 3 b 1} {a 2e-12 b 10e-12 c 1e-9}]
} -result 1.6e-11

test weighted-missing {a state with no leakage fails} -body {
    weighted {a 3 d 1} {a 2e-12}
} -returnCodes error -result {no leakage for the state 'd'}

test period-current {the stretches' charge over the period: 1 uA for 10 us and 2 uA for 90 us is 1.9 uA, whichever order} -body {
    list [format %.4g [period_current {1e-6 10e-6 2e-6 90e-6} 100e-6]] [format %.4g [period_current {2e-6 90e-6 1e-6 10e-6} 100e-6]]
} -result {1.9e-06 1.9e-06}

test period-current-short {stretches that do not fill the period fail} -body {
    period_current {1e-6 10e-6 2e-6 80e-6} 100e-6
} -returnCodes error -result {the stretches last 9e-05 s, not the period 0.0001 s}

# ---- the check against the gate-level run ----

# a stretch's table from 9.25 us: n1 rises at 0.25 us (9.5 us) and falls at 2.25 us (11.5 us)
proc stretch_table {} {
    dict create names {time i(vvdd) v(n1)} rows {{0 -1e-7 0} {0.25e-6 -1e-6 0} {0.2501e-6 -1e-6 1.8} {2.25e-6 -1e-7 1.8} {2.2501e-6 -1e-7 0} {3e-6 -1e-7 0}}
}

test check-stretch {a stretch that follows the gate-level run at every half cycle: no mismatch} -body {
    check_stretch [stretch_table] [seq_changes] 9.25e-6 0.9 1e-6
} -result {}

test check-stretch-parts {a net that parts from the gate-level run is named with its time} -body {
    check_stretch [stretch_table] [dict create n1 {{0.0 0} {9.5e-6 1}}] 9.25e-6 0.9 1e-6
} -result {net n1 is 0.00 V at 11.75 us, where the gate-level run has 1}

test check-stretch-column {a column that is not a node voltage fails} -body {
    check_stretch [dict create names {time i(vvdd) i(vx)} rows {{0 0 0} {1e-6 0 0}}] [seq_changes] 9.25e-6 0.9 1e-6
} -returnCodes error -result {column i(vx) is not a node voltage}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
