# run.tcl: the gladrv logic (top gladrv_logic: rtl/ctrl.sv, rtl/memctl.sv, rtl/gladrv_logic.sv) through
# the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd), and its figures from the flow's reports.
#
#   tclsh flow/run.tcl          from the project's root; the sign-off tool runs it as the command bench
#                               `flow` (no corners), with SIGNOFF_DIR as the run folder, else build/flow
#
# It writes into the run folder config.mk, gladrv_logic.sdc and two hooks of the flow's final report,
# names.tcl (before extraction: the clock tree's names made fit for its SPEF) and slack.tcl (after
# it: each Liberty corner's worst setup and hold paths, into 6_corner_slack.rpt), and runs
# make -f $FLOW_HOME/Makefile there up to the final report (logs/.../6_report.log): synthesis,
# floorplan, placement, clock tree, global and detailed route, fill, parasitic extraction (OpenRCX) and
# timing at both corners. It stops there, before the GDS merge: the figures need only the routed design
# and its reports. The flow's output goes to flow.log, its time to flow.time, the digests of the RTL
# it synthesised to rtl.md5.
#
# The constraints: CLK_AO (in_host[18]) at 1 MHz and CLK (in_host[19]) at 10 MHz, asynchronous to each
# other; every other input and output delayed by a fifth of its domain's period (RST_N against both);
# inputs driven by a kit buf_2, outputs loaded with 10 fF (a kit buffer's input and its wire); a 5%
# timing derate (early 0.95, late 1.05). Liberty corners: slow ss -40 C 1.60 V and fast ff -40 C
# 1.95 V, both outside the specification's 1.62 to 1.98 V and 0 to 70 C; at 1.60 V the kit's ss cells
# are slower cold than at 100 C, and at 1.95 V its ff cells faster cold than at 100 C (the routed
# logic timed with each: setup 25.5 against 26.0 ns, hold 0.21 against 0.22 ns). Recovery and removal
# checks of the asynchronous resets and sets count as setup and hold.
#
# Prints (as "name = number"): route_violations (the detailed router's DRC violations of the final
# routing), setup_slack_ns and hold_slack_ns (the worst over the slow and fast corners, extracted
# parasitics, with the derate), setup_slow_ns, setup_fast_ns, hold_slow_ns, hold_fast_ns, std_cells
# (placed standard cells, fill and taps left out), wall_min and cpu_min (the make run: wall clock, and
# user plus system CPU of all its processes).
# The run fails (exit 1, a line "flow: REASON") on a failed make, an RTL file that changed while the
# flow ran, a missing report, a report it cannot read, the router's report and log disagreeing on the
# violations, a derate lost from the SDC that the final report timed with, a warning of OpenSTA's check
# of the constraints, a clock-tree net left without its extracted wires, or the corners' worst
# differing from OpenSTA's own worst over all corners.
#
# Settings (environment, for trials; the defaults are the flow's record): FLOW_SEED (OR_SEED, 7),
# FLOW_UTIL (CORE_UTILIZATION, 30), FLOW_DENSITY (PLACE_DENSITY, 0.55), FLOW_HOLD_MARGIN
# (HOLD_SLACK_MARGIN in ns, 0.1).

package require md5

namespace eval flow {
    variable design gladrv_logic
    variable platform sky130hd
    variable corners {slow fast}
    # Liberty of each corner (kit: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib)
    variable corner_lib {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
    variable period_ns {clk_ao 1000.0 clk 100.0}
    variable io_fraction 0.2
    variable derate {0.95 1.05}
}

# ---------------------------------------------------------------------------------------------------
# Files the run writes (their text; tested for their key lines in tests/flow.test).

# sdc_text: the timing constraints. Ports are named bit by bit: the flow's netlist is flat, its ports
# the buses of gladrv_logic (rtl/gladrv_logic.sv gives each bit's meaning).
proc flow::sdc_text {} {
    variable period_ns
    variable io_fraction
    variable derate
    set ao [dict get $period_ns clk_ao]
    set hc [dict get $period_ns clk]
    set bits {{bus hi lo} {
        set l {}
        for {set i $hi} {$i >= $lo} {incr i -1} { lappend l "${bus}\[$i\]" }
        return $l
    }}
    # in_host: {clk 19, clk_ao 18, rst_n 17, sleep 16, cal 15, code0 14:10, cat 9:8, guard 7:6,
    #           en 5, we 4, a 3:0}; out_ctl: {code 13:9, sw_on .. alarm 8:1, ready 0}
    set ao_in  [concat [apply $bits in_host 16 6] [apply $bits in_ana 4 0]]
    set hc_in  [concat [apply $bits in_host 5 0] [apply $bits in_d 15 0] [apply $bits in_dout 15 0]]
    set ao_out [apply $bits out_ctl 13 1]
    set hc_out [concat [apply $bits out_ctl 0 0] [apply $bits out_wl 15 0] [apply $bits out_arr 2 0] \
                    [apply $bits out_wd 15 0] [apply $bits out_q 15 0]]
    lassign $derate early late
    set t {}
    lappend t "# gladrv_logic timing constraints, written by flow/run.tcl"
    lappend t "current_design gladrv_logic"
    lappend t "# CLK_AO (ctrl, 1 MHz) and CLK (memctl, 10 MHz): asynchronous; ctrl and memctl exchange"
    lappend t "# only synchronised signals (two flops on each side)"
    lappend t "create_clock -name clk_ao -period $ao \[get_ports {in_host\[18\]}\]"
    lappend t "create_clock -name clk -period $hc \[get_ports {in_host\[19\]}\]"
    lappend t "set_clock_groups -asynchronous -group {clk_ao} -group {clk}"
    lappend t "# inputs and outputs: a fraction $io_fraction of their domain's period outside the block"
    lappend t "set_input_delay [expr {$io_fraction * $ao}] -clock clk_ao \[get_ports {[join $ao_in]}\]"
    lappend t "set_input_delay [expr {$io_fraction * $hc}] -clock clk \[get_ports {[join $hc_in]}\]"
    lappend t "# RST_N releases both domains"
    lappend t "set_input_delay [expr {$io_fraction * $ao}] -clock clk_ao \[get_ports {in_host\[17\]}\]"
    lappend t "set_input_delay [expr {$io_fraction * $hc}] -clock clk -add_delay \[get_ports {in_host\[17\]}\]"
    lappend t "set_output_delay [expr {$io_fraction * $ao}] -clock clk_ao \[get_ports {[join $ao_out]}\]"
    lappend t "set_output_delay [expr {$io_fraction * $hc}] -clock clk \[get_ports {[join $hc_out]}\]"
    lappend t "# the analog side: a kit buf_2 drives each input; each output drives a kit buffer and its wire"
    lappend t "set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \[get_ports {in_host\[17\] [join $ao_in] [join $hc_in]}\]"
    lappend t "set_load 0.01 \[all_outputs\]"
    lappend t "# 5% derate on every delay"
    lappend t "set_timing_derate -early $early"
    lappend t "set_timing_derate -late $late"
    return "[join $t \n]\n"
}

# config_mk_text: the stock flow's design configuration. settings: a dict of seed util density margin.
proc flow::config_mk_text {root run libdir settings} {
    variable design
    variable platform
    variable corners
    variable corner_lib
    set l {}
    lappend l "# gladrv logic in the stock OpenROAD flow, written by flow/run.tcl"
    lappend l "export DESIGN_NAME = $design"
    lappend l "export DESIGN_NICKNAME = $design"
    lappend l "export PLATFORM = $platform"
    lappend l "export VERILOG_FILES = [join [lmap f {ctrl memctl gladrv_logic} {file join $root rtl $f.sv}]]"
    lappend l "export SDC_FILE = [file join $run $design.sdc]"
    lappend l "# yosys's own abc pass left out; the flow maps to the Liberty with its abc script"
    lappend l "export SYNTH_ARGS = -noabc"
    lappend l "export CORE_UTILIZATION = [dict get $settings util]"
    lappend l "export PLACE_DENSITY = [dict get $settings density]"
    lappend l "# timing repaired and reported at both Liberty corners"
    lappend l "export CORNERS = $corners"
    foreach c $corners {
        lappend l "export [string toupper $c]_LIB_FILES = [file join $libdir [dict get $corner_lib $c]]"
    }
    lappend l "export HOLD_SLACK_MARGIN = [dict get $settings margin]"
    lappend l "export TNS_END_PERCENT = 100"
    lappend l "export OR_SEED = [dict get $settings seed]"
    lappend l "export NUM_CORES = 2"
    lappend l "# the final report: clock-tree names that its SPEF can carry, then each corner's worst paths"
    lappend l "export PRE_FINAL_REPORT_TCL = [file join $run names.tcl]"
    lappend l "export POST_FINAL_REPORT_TCL = [file join $run slack.tcl]"
    return "[join $l \n]\n"
}

# names_hook_text: sourced by the flow's final report before extraction. The clock tree builder names
# its buffers and their nets after the clock's port bit with bare brackets (clkbuf_0_in_host[18]),
# and the written SPEF cannot be matched back to such names: those clock nets lost their extracted
# wires (read_spef: "net clkbuf_0_in_host\[18\] not found"). The hook renames every instance and
# every net that is not a port's with a bare bracket, [ and ] to _ (names only).
proc flow::names_hook_text {} {
    return {# written by flow/run.tcl: bare brackets out of the clock tree's names, before extraction
set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
    set name [$inst getName]
    if {[regexp {(^|[^\\])[][]} $name]} {
        $inst rename [string map {[ _ ] _} $name]
        incr renamed
    }
}
foreach net [$block getNets] {
    set name [$net getName]
    if {[llength [$net getBTerms]] == 0 && [regexp {(^|[^\\])[][]} $name]} {
        $net rename [string map {[ _ ] _} $name]
        incr renamed
    }
}
puts "names hook: $renamed names with bare brackets renamed"
}
}

# slack_hook_text: sourced by the flow's final report after the extracted parasitics are read: each
# corner's worst setup (max) and hold (min) path of every path group, full report, under a heading
# line "corner C max|min"; then OpenSTA's check of the constraints (unclocked registers, unconstrained
# endpoints, ports without delays, loops: silent when there is none) under "check setup"; then the
# worst of all corners as OpenSTA gives it ("worst slack max|min S"), and the parasitics' annotation
# ("Found N partially unannotated drivers."), under "all corners".
proc flow::slack_hook_text {} {
    variable corners
    return [string map [list @CORNERS@ $corners] {# written by flow/run.tcl: each Liberty corner's worst setup and hold path
set rpt [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set f [open $rpt w]
close $f
foreach c {@CORNERS@} {
    foreach d {max min} {
        set f [open $rpt a]
        puts $f "corner $c $d"
        close $f
        report_checks -path_delay $d -scenes $c -format full_clock_expanded -digits 4 >> $rpt
    }
}
set f [open $rpt a]
puts $f "check setup"
close $f
check_setup -verbose >> $rpt
set f [open $rpt a]
puts $f "all corners"
close $f
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
report_parasitic_annotation >> $rpt
}]
}

# ---------------------------------------------------------------------------------------------------
# Report parsing (tests/flow.test): every proc returns a figure or raises an error that names what is
# missing or wrong; none returns a default in place of a figure.

proc flow::read_file {path} {
    if {![file exists $path]} { error "no report $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

proc flow::number {s what} {
    if {![string is double -strict $s]} { error "$what: '$s' is not a number" }
    return $s
}

# slack_report: the text of 6_corner_slack.rpt -> dict {corners {slow {max S min S} fast {..}}
# all {max S min S} partial N}. Each section "corner C max|min" holds OpenSTA's worst path of each
# path group, whose slack line is "   <number>   slack (MET)" or "(VIOLATED)"; the section's figure is
# the least of them. Every corner needs both sections, and each section a slack ("No paths found."
# fails). The section "check setup" must be there and empty: any line in it (OpenSTA's warning of
# unclocked registers, unconstrained endpoints or ports without delays) fails. The closing section
# "all corners" gives OpenSTA's worst over the corners ("worst slack max|min S") and "Found N
# partially unannotated drivers.". A section twice, an unknown corner, a slack whose sign and state
# disagree, or a line that names a slack but cannot be read fails.
proc flow::slack_report {text} {
    variable corners
    set n 0
    set cur {}
    set all {}
    set have_all 0
    set have_check 0
    set partial {}
    set seen {}
    foreach line [split $text \n] {
        incr n
        if {[regexp {^corner\s+(\S+)\s+(\S+)\s*$} $line -> c d]} {
            if {$c ni $corners} { error "line $n: unknown corner '$c'" }
            if {$d ni {max min}} { error "line $n: unknown path delay '$d'" }
            if {[dict exists $seen $c $d]} { error "line $n: corner $c $d twice" }
            set cur [list $c $d]
            dict set seen $c $d {}
            continue
        }
        if {[regexp {^all corners\s*$} $line]} {
            if {$have_all} { error "line $n: all corners twice" }
            set have_all 1
            set cur all
            continue
        }
        if {[regexp {^check setup\s*$} $line]} {
            if {$have_check} { error "line $n: check setup twice" }
            set have_check 1
            set cur check
            continue
        }
        if {$cur eq "check"} {
            if {[string trim $line] ne ""} { error "line $n: the constraints' check says: [string trim $line]" }
            continue
        }
        if {[regexp {slack\s+\((MET|VIOLATED)\)} $line]} {
            if {[llength $cur] != 2} { error "line $n: a path slack outside a corner section" }
            if {![regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$} $line -> v state]} {
                error "line $n: slack line not understood: '[string trim $line]'"
            }
            number $v "line $n: slack"
            if {($state eq "VIOLATED") != ($v < 0)} { error "line $n: slack $v marked $state" }
            dict set seen {*}$cur [linsert [dict get $seen {*}$cur] end $v]
            continue
        }
        if {[regexp {^worst slack} $line]} {
            if {$cur ne "all"} { error "line $n: a worst slack outside the all corners section" }
            if {![regexp {^worst slack (max|min) (\S+)\s*$} $line -> d v]} {
                error "line $n: worst slack line not understood: '$line'"
            }
            if {[dict exists $all $d]} { error "line $n: worst slack $d twice" }
            dict set all $d [number $v "line $n: worst slack $d"]
            continue
        }
        if {[regexp {partially unannotated} $line]} {
            if {![regexp {^Found (\d+) partially unannotated drivers\.?\s*$} $line -> partial]} {
                error "line $n: annotation line not understood: '$line'"
            }
        }
    }
    set result {}
    foreach c $corners {
        foreach d {max min} {
            if {![dict exists $seen $c $d]} { error "no section corner $c $d" }
            set l [dict get $seen $c $d]
            if {$l eq {}} { error "corner $c $d: no slack (no path found)" }
            dict set result corners $c $d [worst $l]
        }
    }
    if {!$have_check} { error "no section check setup" }
    foreach d {max min} {
        if {![dict exists $all $d]} { error "no worst slack $d over all corners" }
    }
    if {$partial eq {}} { error "no parasitic annotation count" }
    dict set result all $all
    dict set result partial $partial
    return $result
}

# worst: the least of a list of slacks (at least one).
proc flow::worst {values} {
    if {[llength $values] == 0} { error "no slack to compare" }
    set w {}
    foreach v $values {
        number $v slack
        if {$w eq {} || $v < $w} { set w $v }
    }
    return $w
}

# route_violations: the detailed router's own DRC report of the final routing (5_route_drc.rpt) ->
# number of violations. Each violation starts with "violation type:" and gives its "bbox = ".
# An empty report is zero violations; a report whose entries do not pair up fails.
proc flow::route_violations {text} {
    set types 0
    set boxes 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {[regexp {^\s*violation type:} $line]} {
            incr types
        } elseif {[regexp {^\s*bbox\s*=} $line]} {
            incr boxes
        } elseif {![regexp {^\s+\S} $line]} {
            error "line $n: not a violation entry: '$line'"
        }
    }
    if {$types != $boxes} { error "$types violation types against $boxes boxes: report cut or garbled" }
    return $types
}

# route_log_violations: the detailed router's log (5_2_route.log) -> violations after its last
# iteration ("Number of violations = N." lines, the last one counts). A log with none fails; so does
# a log that does not say the routing completed.
proc flow::route_log_violations {text} {
    set last {}
    foreach line [split $text \n] {
        if {[regexp {Number of violations\s*=\s*(\S+?)\.?\s*$} $line -> v]} {
            set last [number $v "route log: violations"]
        }
    }
    if {$last eq {}} { error "route log gives no number of violations" }
    if {![regexp {Complete detail routing} $text]} { error "route log: detail routing did not complete" }
    return $last
}

# derate_of: an SDC text -> {early late} of its set_timing_derate lines (each must be there once).
proc flow::derate_of {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^\s*set_timing_derate\s+(.*)$} $line -> args]} {
            set args [string map {\{ "" \} ""} $args]
            set v [lindex $args end]
            foreach w {early late} {
                if {"-$w" in $args} {
                    if {[dict exists $d $w]} { error "derate -$w twice" }
                    dict set d $w [number $v "derate -$w"]
                }
            }
        }
    }
    foreach w {early late} {
        if {![dict exists $d $w]} { error "no set_timing_derate -$w" }
    }
    return [list [dict get $d early] [dict get $d late]]
}

# cell_count: the final report's log -> standard cells placed, fill and tap cells left out. Its table
# "Cell type report:" lists "  <kind>  <count>  <area>" rows and closes with "  Total  N  A"; the rows
# must add up to the total. The last table in the log counts.
proc flow::cell_count {text} {
    set result {}
    set in 0
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^Cell type report:} $line]} {
            set in 1
            set sum 0
            set fill 0
            continue
        }
        if {!$in} continue
        if {[regexp {^\s+Total\s+(\d+)\s+\S+\s*$} $line -> total]} {
            if {$sum != $total} { error "line $n: cell counts add up to $sum, not $total" }
            set result [expr {$total - $fill}]
            set in 0
        } elseif {[regexp {^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$} $line -> kind count area]} {
            incr sum $count
            if {$kind in {{Fill cell} {Tap cell}}} { incr fill $count }
        } else {
            error "line $n: cell table line not understood: '$line'"
        }
    }
    if {$in} { error "cell table has no total" }
    if {$result eq {}} { error "no cell type report" }
    return $result
}

# ---------------------------------------------------------------------------------------------------
# The run

proc flow::fail {msg} {
    puts "flow: $msg"
    exit 1
}

proc flow::getenv {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc flow::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc flow::main {} {
    variable design
    variable platform
    variable corners
    variable derate
    set root [file normalize [file join [file dirname [info script]] ..]]
    foreach v {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($v)] || $::env($v) eq ""} { fail "$v is not set" }
    }
    set flow_home $::env(FLOW_HOME)
    set libdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
    set run [file normalize [getenv SIGNOFF_DIR [file join $root build flow]]]
    file mkdir $run
    set settings [dict create \
        seed    [getenv FLOW_SEED 7] \
        util    [getenv FLOW_UTIL 30] \
        density [getenv FLOW_DENSITY 0.55] \
        margin  [getenv FLOW_HOLD_MARGIN 0.1]]
    # a fresh run: the flow's make would otherwise keep the stages of an earlier one
    foreach d {results logs reports objects} { file delete -force [file join $run $d] }
    write [file join $run config.mk] [config_mk_text $root $run $libdir $settings]
    write [file join $run $design.sdc] [sdc_text]
    write [file join $run names.tcl] [names_hook_text]
    write [file join $run slack.tcl] [slack_hook_text]

    # the sources the run synthesises: their digests into rtl.md5, and the run fails if one changes
    # before the flow ends
    set rtl [lmap f {ctrl memctl gladrv_logic} {file join $root rtl $f.sv}]
    set digests [lmap f $rtl {list [string tolower [::md5::md5 -hex -file $f]] [file mtime $f] [file size $f]}]
    write [file join $run rtl.md5] [join [lmap d $digests f $rtl {format "%s  %s" [lindex $d 0] $f}] \n]\n

    set sub [file join $platform $design base]
    set final_log [file join logs $sub 6_report.log]
    set ::env(TMPDIR) /tmp
    set ::env(NUM_CORES) 2
    cd $run
    set t0 [clock milliseconds]
    # /usr/bin/time: the CPU of make and all its children; the flow's output goes to flow.log
    set cmd [list /usr/bin/time -f "time %e %U %S" -o flow.time \
                 make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $run config.mk] \
                 $final_log]
    set rc [catch {exec {*}$cmd >& flow.log} msg]
    set wall [expr {([clock milliseconds] - $t0) / 60000.0}]
    if {$rc} {
        set tail [lrange [split [read_file flow.log] \n] end-15 end]
        puts [join $tail \n]
        fail "make of the stock flow failed (see $run/flow.log): [lindex [split $msg \n] 0]"
    }
    foreach f $rtl d $digests {
        if {[list [string tolower [::md5::md5 -hex -file $f]] [file mtime $f] [file size $f]] ne $d} {
            fail "$f changed while the flow ran: the run does not name the logic it timed"
        }
    }
    if {![regexp {time\s+(\S+)\s+(\S+)\s+(\S+)} [read_file flow.time] -> el us sy]} {
        fail "flow.time not understood"
    }
    set cpu [expr {($us + $sy) / 60.0}]

    if {[catch {
        set viol_rpt [route_violations [read_file [file join reports $sub 5_route_drc.rpt]]]
        set viol_log [route_log_violations [read_file [file join logs $sub 5_2_route.log]]]
        if {$viol_rpt != $viol_log} {
            error "route report lists $viol_rpt violations, the router's log $viol_log"
        }
        # the SDC that the final report timed with (the flow's own copy after routing)
        set sdc_derate [derate_of [read_file [file join results $sub 6_1_fill.sdc]]]
        foreach got $sdc_derate want $derate {
            if {abs($got - $want) > 1e-6} { error "the final SDC's derate is $sdc_derate, not $derate" }
        }
        set s [slack_report [read_file [file join reports $sub 6_corner_slack.rpt]]]
        if {[dict get $s partial] != 0} {
            error "[dict get $s partial] drivers only partly annotated with extracted parasitics"
        }
        set cells [cell_count [read_file [file join logs $sub 6_report.log]]]
    } msg]} {
        fail $msg
    }
    set setup [worst [lmap c $corners {dict get $s corners $c max}]]
    set hold  [worst [lmap c $corners {dict get $s corners $c min}]]
    # the corners' worst must be OpenSTA's own worst over all corners (a corner left out would show)
    foreach {d mine} [list max $setup min $hold] {
        set sta [dict get $s all $d]
        if {abs($mine - $sta) > 1e-3} {
            fail "worst $d slack of the corners $mine differs from OpenSTA's worst over all corners $sta"
        }
    }
    puts "route_violations = $viol_rpt"
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    foreach c $corners {
        puts "setup_${c}_ns = [dict get $s corners $c max]"
        puts "hold_${c}_ns = [dict get $s corners $c min]"
    }
    puts "std_cells = $cells"
    puts "wall_min = [format %.2f $wall]"
    puts "cpu_min = [format %.2f $cpu]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow::main
}
