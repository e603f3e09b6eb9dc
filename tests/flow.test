# Tests of the flow script's report reading (flow/run.tcl, sourced for its procs; its main part runs only
# as a script) and of the synthesis netlister (flow/netlist_spice.tcl): known answers, both orders where
# a worst is picked, and missing or garbled input, which must fail. No flow is run.
#   tclsh tests/flow.test
# Inputs: tests/cases/flow_* (written for these tests). flow_slack.rpt: the final report's worst paths,
# three path groups a section; setup is worst at slow (26.5293 against 28.8743 ns), hold at fast
# (0.2023 against 0.6443 ns), and each section's worst is not its first path. flow_route.log: three
# router iterations, 338, 125, then 2 violations; flow_route_drc.rpt: those 2 violations.
# flow_report.log: the final cell table, 2774 cells of which 1794 fill and 260 taps.
# flow_netlist.json: five cells in Yosys's JSON form (a constant input, a tie cell with one output used,
# a net named by a made-up wire and by a source wire, an unnamed net).

package require tcltest
namespace import ::tcltest::*
configure -verbose {start error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow run.tcl]
source [file join $here .. flow netlist_spice.tcl]
set cases [file join $here cases]

proc case {name} { return [flow::read_file [file join $::cases $name]] }

# ---- worst ----

test worst-1 {the least of unequal slacks, either order} -body {
    list [flow::worst {0.6443 0.2023}] [flow::worst {0.2023 0.6443}] [flow::worst {-0.5 0.1 -1.25}]
} -result {0.2023 0.2023 -1.25}

test worst-2 {no slack fails} -body {
    flow::worst {}
} -returnCodes error -result {no slack to compare}

test worst-3 {a slack that is not a number fails} -body {
    flow::worst {0.2 nan?}
} -returnCodes error -result {slack: 'nan?' is not a number}

# ---- the corners' slack report ----

test slack-1 {each corner's worst setup and hold path, and OpenSTA's worst over both} -body {
    set s [flow::slack_report [case flow_slack.rpt]]
    list [dict get $s corners] [dict get $s all] [dict get $s partial]
} -result {{slow {max 26.5293 min 0.6443} fast {max 28.8743 min 0.2023}} {max 26.5293 min 0.2023} 0}

test slack-2 {the corners swapped: the same worsts, from the other corner} -body {
    set t [string map {{corner slow} {corner fast} {corner fast} {corner slow}} [case flow_slack.rpt]]
    set s [flow::slack_report $t]
    list [dict get $s corners slow] [dict get $s corners fast] \
        [flow::worst [list [dict get $s corners slow max] [dict get $s corners fast max]]] \
        [flow::worst [list [dict get $s corners slow min] [dict get $s corners fast min]]]
} -result {{max 28.8743 min 0.2023} {max 26.5293 min 0.6443} 26.5293 0.2023}

test slack-3 {path groups in the other order within a section: the same worst} -body {
    set t [string map {{0.2065   slack} {0.2023   slack} {0.2023   slack} {0.2065   slack}} [case flow_slack.rpt]]
    dict get [flow::slack_report $t] corners fast min
} -result {0.2023}

test slack-4 {violated paths read as negative slacks; partly annotated drivers are counted} -body {
    set s [flow::slack_report [case flow_slack_violated.rpt]]
    list [dict get $s corners] [dict get $s partial]
} -result {{slow {max -1.2500 min 0.1500} fast {max 12.5000 min -0.0310}} 2}

test slack-5 {a missing report fails} -body {
    flow::slack_report [case flow_no_such_report.rpt]
} -returnCodes error -match glob -result {no report *flow_no_such_report.rpt}

test slack-6 {a garbled slack fails, naming its line} -body {
    flow::slack_report [case flow_slack_garbled.rpt]
} -returnCodes error -result {line 2: slack: '2b.5293' is not a number}

test slack-7 {a corner section with no path fails} -body {
    set t [regsub {corner fast min\n.*?\n\n\n(?=Startpoint)} [case flow_slack.rpt] "corner fast min\nNo paths found.\n\n"]
    set t [regsub {(corner fast min\nNo paths found\.\n\n).*?(all corners)} $t {\1\2}]
    flow::slack_report $t
} -returnCodes error -result {corner fast min: no slack (no path found)}

test slack-8 {a missing corner section fails} -body {
    flow::slack_report [regsub {corner fast max\n.*?(corner fast min)} [case flow_slack.rpt] {\1}]
} -returnCodes error -result {no section corner fast max}

test slack-9 {a report cut before its closing section fails} -body {
    flow::slack_report [regsub {all corners\n.*} [case flow_slack.rpt] {}]
} -returnCodes error -result {no worst slack max over all corners}

test slack-10 {a positive slack marked VIOLATED fails} -body {
    flow::slack_report [string map {{0.6443   slack (MET)} {0.6443   slack (VIOLATED)}} [case flow_slack.rpt]]
} -returnCodes error -result {line 67: slack 0.6443 marked VIOLATED}

test slack-11 {a section twice fails} -body {
    flow::slack_report [string map {{corner fast max} {corner slow max}} [case flow_slack.rpt]]
} -returnCodes error -result {line 79: corner slow max twice}

test slack-12 {an unknown corner fails} -body {
    flow::slack_report [string map {{corner fast max} {corner typ max}} [case flow_slack.rpt]]
} -returnCodes error -result {line 79: unknown corner 'typ'}

test slack-13 {no annotation count fails} -body {
    flow::slack_report [regsub {Found 0 partially[^\n]*\n} [case flow_slack.rpt] {}]
} -returnCodes error -result {no parasitic annotation count}

test slack-14 {a warning of the constraints' check fails, quoting it} -body {
    flow::slack_report [string map [list "check setup\n" "check setup\nWarning: There are 65 output ports missing set_output_delay.\n  out_arr\[0\]\n"] [case flow_slack.rpt]]
} -returnCodes error -result {line 136: the constraints' check says: Warning: There are 65 output ports missing set_output_delay.}

test slack-15 {a report without the constraints' check fails} -body {
    flow::slack_report [string map [list "check setup\n" ""] [case flow_slack.rpt]]
} -returnCodes error -result {no section check setup}

# ---- routing ----

test route-1 {the router's DRC report: two violations} -body {
    flow::route_violations [case flow_route_drc.rpt]
} -result 2

test route-2 {an empty report is no violation} -body {
    flow::route_violations ""
} -result 0

test route-3 {a violation without its box fails} -body {
    flow::route_violations [case flow_route_drc_cut.rpt]
} -returnCodes error -result {2 violation types against 1 boxes: report cut or garbled}

test route-4 {a line that is not a violation entry fails} -body {
    flow::route_violations "[case flow_route_drc.rpt]garbage\n"
} -returnCodes error -result {line 7: not a violation entry: 'garbage'}

test route-5 {the router's log: the last iteration's count, not the first's} -body {
    flow::route_log_violations [case flow_route.log]
} -result 2

test route-6 {a log that never completed fails} -body {
    flow::route_log_violations [regsub {\[INFO DRT-0198\][^\n]*\n} [case flow_route.log] {}]
} -returnCodes error -result {route log: detail routing did not complete}

test route-7 {a log with no count fails} -body {
    flow::route_log_violations [regsub -all {[^\n]*Number of violations[^\n]*\n} [case flow_route.log] {}]
} -returnCodes error -result {route log gives no number of violations}

# ---- the derate and the cell count ----

test derate-1 {the derate of the SDC the run writes} -body {
    flow::derate_of [flow::sdc_text]
} -result {0.95 1.05}

test derate-2 {the derate as the flow writes it back, late first} -body {
    flow::derate_of "set_timing_derate -late 1.0500\nset_timing_derate -early 0.9500\n"
} -result {0.9500 1.0500}

test derate-3 {an SDC without the late derate fails} -body {
    flow::derate_of "create_clock -period 100 clk\nset_timing_derate -early 0.9500\n"
} -returnCodes error -result {no set_timing_derate -late}

test cells-1 {standard cells: the total less fill and taps} -body {
    flow::cell_count [case flow_report.log]
} -result 720

test cells-2 {a table that does not add up fails} -body {
    flow::cell_count [string map {{Inverter                                 24} {Inverter                                 25}} [case flow_report.log]]
} -returnCodes error -result {line 14: cell counts add up to 2775, not 2774}

test cells-3 {a log without the table fails} -body {
    flow::cell_count [case flow_route.log]
} -returnCodes error -result {no cell type report}

# ---- the files the run writes ----

test sdc-1 {the clocks: CLK_AO 1 MHz, CLK 10 MHz, asynchronous, and delays a fifth of a period} -body {
    set t [flow::sdc_text]
    list [regexp {create_clock -name clk_ao -period 1000.0 \[get_ports \{in_host\[18\]\}\]} $t] \
        [regexp {create_clock -name clk -period 100.0 \[get_ports \{in_host\[19\]\}\]} $t] \
        [regexp {set_clock_groups -asynchronous -group \{clk_ao\} -group \{clk\}} $t] \
        [regexp {set_input_delay 200.0 -clock clk_ao \[get_ports \{in_host\[16\] } $t] \
        [regexp {set_output_delay 20.0 -clock clk \[get_ports \{out_ctl\[0\] out_wl\[15\] } $t]
} -result {1 1 1 1 1}

test config-1 {the flow's configuration: both corners, their Liberty, two cores, the hooks} -body {
    set t [flow::config_mk_text /p /r /lib {seed 3 util 30 density 0.5 margin 0.1}]
    list [regexp {\nexport CORNERS = slow fast\n} $t] \
        [regexp {\nexport SLOW_LIB_FILES = /lib/sky130_fd_sc_hd__ss_n40C_1v60.lib\n} $t] \
        [regexp {\nexport FAST_LIB_FILES = /lib/sky130_fd_sc_hd__ff_n40C_1v95.lib\n} $t] \
        [regexp {\nexport NUM_CORES = 2\n} $t] [regexp {\nexport OR_SEED = 3\n} $t] \
        [regexp {\nexport POST_FINAL_REPORT_TCL = /r/slack.tcl\n} $t]
} -result {1 1 1 1 1 1}

# ---- the synthesis netlister ----

proc netlist {{edit {}}} {
    set mod [dict get [json::json2dict [case flow_netlist.json]] modules gladrv_logic]
    if {$edit ne {}} { set mod [apply [list mod $edit] $mod] }
    netlist_spice::subckt $mod [netlist_spice::kit_pins [case flow_netlist_kit.spice]]
}

test netlist-1 {ports most significant bit first, nets named, constants on the rails, a tie's spare output} -body {
    netlist
} -result {* gladrv logic as sky130_fd_sc_hd cells: generated by flow/netlist_spice.tcl from the
* synthesised netlist (make synth); not hand-written.
.subckt gladrv_logic_cells a_0 b_0 y_1 y_0 vdd vss
x0 u_ctrl_code_q_0 vss vss vdd vdd y_0 sky130_fd_sc_hd__inv_1
x1 a_0 b_0 vss vss vdd vdd u_ctrl_code_q_0 sky130_fd_sc_hd__nand2_1
x2 vdd vss vss vdd vdd y_1 sky130_fd_sc_hd__buf_1
x3 u_ctrl_code_q_1 vss vss vdd vdd n8 sky130_fd_sc_hd__inv_1
x4 vss vss vdd vdd nc_4_hi u_ctrl_code_q_1 sky130_fd_sc_hd__conb_1
.ends gladrv_logic_cells
}

test netlist-2 {a constant port bit fails} -body {
    netlist {dict set mod ports y bits {4 0}; return $mod}
} -returnCodes error -result {port bit y[1] is the constant 0: it needs a cell of its own}

test netlist-3 {two port bits on one net fail} -body {
    netlist {dict set mod ports y bits {4 2}; return $mod}
} -returnCodes error -result {port bit y[1] is joined to a[0]: it needs a cell of its own}

test netlist-4 {a cell the kit lacks fails} -body {
    netlist {dict set mod cells u_buf type sky130_fd_sc_hd__buf_16; return $mod}
} -returnCodes error -result {cell sky130_fd_sc_hd__buf_16 has no subcircuit in the kit}

test netlist-5 {an unconnected pin fails} -body {
    netlist {dict unset mod cells u_buf connections A; return $mod}
} -returnCodes error -result {u_buf: pin A of sky130_fd_sc_hd__buf_1 unconnected}

test netlist-6 {an undriven bit fails} -body {
    netlist {dict set mod cells u_buf connections A x; return $mod}
} -returnCodes error -result {undriven bit x in the netlist}

cleanupTests
