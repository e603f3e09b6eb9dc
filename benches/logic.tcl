# logic: the logic bench and the reset test of ctrl and memctl in Icarus (rows logic_bench and
# logic_reset). A command bench with no corners: the sign-off tool runs it once from the project's root
# with SIGNOFF_DIR set; by hand (tclsh benches/logic.tcl from the root) it works in build/logic.
#
# It compiles the logic (rtl/ctrl.sv, rtl/memctl.sv, rtl/gladrv_logic.sv) with the kit's functional
# cell models, as the Makefile's rtl target does (ctrl instantiates the kit's clock gate), twice: with
# benches/logic_ref.sv and benches/logic_tb.sv (top logic_tb, the self-checking bench against the
# reference of the specified behaviour) and with benches/logic_reset.sv (top logic_reset, the reset
# test); runs both with vvp, reads their logs and prints:
#   failures = N         failed checks of the bench (row logic_bench)
#   unknown_outputs = N  output bits of gladrv_logic unknown or floating after reset (row logic_reset)
#   checks = M           the bench's checks and the reset test's checkpoints
# with the bench's failed checks and the reset test's unknown bits as lines above them. Failed checks are
# figures: the run still ends with exit 0 and the rows judge them. The run fails (exit 1, a line saying
# why) on a compile error, a simulation that exits with an error or stops early, the bench's time-out
# (its own limit in CLK_AO cycles), a summary line missing, repeated or garbled, a count of failed
# checks that differs from the FAIL lines, or zero checks.

namespace eval logic {
    variable rtl {rtl/ctrl.sv rtl/memctl.sv rtl/gladrv_logic.sv}
    variable shown 40   ;# failed checks echoed at most
}

# ---------------------------------------------------------------------------------------------------
# Reading the logs (tests/logic.test): every proc returns what it read or raises an error that names
# what is missing or wrong; none returns a default in place of a figure.

proc logic::slurp {path} {
    if {![file readable $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# summary: the lines "name = N" of text, one for each of names, N a whole number. A name that is
# missing, given twice, or not followed by a whole number fails.
proc logic::summary {text names} {
    set out [dict create]
    foreach name $names {
        set hits [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=(.*)\$" $text]
        set values {}
        foreach {whole v} $hits { lappend values [string trim $v] }
        if {[llength $values] == 0} { error "no line '$name = N'" }
        if {[llength $values] > 1} { error "[llength $values] lines '$name = N'" }
        set v [lindex $values 0]
        if {![regexp {^[0-9]+$} $v]} { error "'$name = $v': not a whole number" }
        dict set out $name [scan $v %d]
    }
    return $out
}

# fail_lines: the bench's failed checks, one line each ("FAIL case at t us: what")
proc logic::fail_lines {text} {
    return [regexp -all -inline -line {^FAIL .*$} $text]
}

# bench_log: the log of logic_tb: {failures N checks M}. Fails on the bench's time-out, a missing or
# garbled summary, zero checks, or a count of failures that differs from its FAIL lines.
proc logic::bench_log {text} {
    if {[regexp -line {^logic_tb: time-out.*$} $text line]} { error "the bench stopped on its limit: $line" }
    set s [summary $text {failures checks}]
    set nf [dict get $s failures]
    set nc [dict get $s checks]
    if {$nc == 0} { error "the bench made no check" }
    if {$nf > $nc} { error "failures = $nf exceeds checks = $nc" }
    set nl [llength [fail_lines $text]]
    if {$nl != $nf} { error "failures = $nf, but $nl FAIL lines" }
    return $s
}

# reset_log: the log of logic_reset: {unknown_outputs N checks M}; fails on a missing or garbled
# summary or zero checkpoints
proc logic::reset_log {text} {
    set s [summary $text {unknown_outputs checks}]
    if {[dict get $s checks] == 0} { error "the reset test made no checkpoint" }
    if {[dict get $s unknown_outputs] > 65 * 3} {
        error "unknown_outputs = [dict get $s unknown_outputs] exceeds the 65 output bits of each of 3 parts"
    }
    return $s
}

# ---------------------------------------------------------------------------------------------------
# Running

# run: a command whose output (both streams) goes to log; a non-zero exit fails, with the log's end
proc logic::run {what log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set tail {}
        if {[file readable $log]} { set tail [lrange [split [string trim [slurp $log]] \n] end-15 end] }
        error "$what failed:\n[join $tail \n]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    proc fail {msg} {
        puts "logic: $msg"
        exit 1
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir build/logic
    }
    file mkdir $dir
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk sky130A libs.ref sky130_fd_sc_hd verilog]
    set models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
    foreach f [concat $models $logic::rtl benches/logic_ref.sv benches/logic_tb.sv benches/logic_reset.sv] {
        if {![file readable $f]} { fail "no file $f (run from the project's root)" }
    }
    set iv [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=]

    if {[catch {
        logic::run "compiling the bench" [file join $dir compile_tb.log] {*}$iv -s logic_tb \
            -o [file join $dir logic_tb.vvp] {*}$models {*}$logic::rtl benches/logic_ref.sv benches/logic_tb.sv
        logic::run "compiling the reset test" [file join $dir compile_reset.log] {*}$iv -s logic_reset \
            -o [file join $dir logic_reset.vvp] {*}$models {*}$logic::rtl benches/logic_reset.sv
        logic::run "the bench" [file join $dir logic_tb.log] vvp -n [file join $dir logic_tb.vvp]
        logic::run "the reset test" [file join $dir logic_reset.log] vvp -n [file join $dir logic_reset.vvp]
    } msg]} { fail $msg }

    set tb [logic::slurp [file join $dir logic_tb.log]]
    set rs [logic::slurp [file join $dir logic_reset.log]]
    if {[catch {logic::bench_log $tb} b]} { fail "logic_tb.log: $b" }
    if {[catch {logic::reset_log $rs} r]} { fail "logic_reset.log: $r" }

    set fails [logic::fail_lines $tb]
    foreach line [lrange $fails 0 [expr {$logic::shown - 1}]] { puts $line }
    if {[llength $fails] > $logic::shown} { puts "([expr {[llength $fails] - $logic::shown}] more in logic_tb.log)" }
    foreach line [regexp -all -inline -line {^reset [ZES] at .*$} $rs] { puts $line }
    foreach line [regexp -all -inline -line {^logic_tb: .* cases done.*$} $tb] { puts $line }
    foreach line [regexp -all -inline -line {^wake.*: READY .*$} $tb] { puts $line }
    puts "failures = [dict get $b failures]"
    puts "unknown_outputs = [dict get $r unknown_outputs]"
    puts "checks = [expr {[dict get $b checks] + [dict get $r checks]}]"
    exit 0
}
