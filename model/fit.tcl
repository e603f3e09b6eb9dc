# fit.tcl: the fits of the gladrv model, from the simulations of the model bench (benches/model.tcl)
# and the tail bench (benches/drvfit.tcl). Loaded by those benches and by tests/model.test; it runs no
# simulation.
#
# The DRV model is the thesis proposal on low-voltage SRAM (DRV statistics, canary feedback; J. Wang
# with B. Calhoun), section 2.2: the hold SNM of each stored value (SNM_H, SNM_L) is normal, its mean
# moves linearly with the rail, mu(V) = mu0 + k (V - V0), and its sigma sigma0 stays the same; DRV is
# the rail where SNM = 0. Its fit here: the butterfly curves of single cells with the loop broken (each
# half-cell's transfer curve, both from one sweep of their common input), each lobe's SNM by the
# largest square, the mean and sigma of the lobes of all cells at each rail, and k, mu0, sigma0 from
# the lowest rails at which every cell is still bistable. The canary model is its section 3.3,
# equation 3, as the architecture writes it: a category's failure rail = a VCTRL + b, a straight line
# through the failure rails that the bench's dwell staircase measures.
#
# Every proc either returns a figure or raises an error that says what is missing or wrong: a missing
# file, a garbled line, too few points. None returns a default in place of a figure.

namespace eval fit {}

# ---------------------------------------------------------------- tables and logs

# Read a table written by ngspice's wrdata (wr_singlescale, wr_vecnames): the first line names the
# columns, each other line holds one number a column. Returns a dict: column -> list of numbers.
proc fit::read_table {path} {
    if {![file exists $path]} { error "no table $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    if {[llength $lines] < 2} { error "table $path has no data" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set n [llength $names]
    foreach name $names { set col($name) {} }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $n} { error "table $path line $row: [llength $fields] fields, expected $n" }
        foreach name $names v $fields {
            if {![string is double -strict $v]} { error "table $path line $row: '$v' is not a number" }
            lappend col($name) $v
        }
    }
    set t [dict create]
    foreach name $names { dict set t $name $col($name) }
    return $t
}

# The column $name of table $t; fails where the table lacks it.
proc fit::col {t name} {
    if {![dict exists $t $name]} { error "table has no column $name" }
    return [dict get $t $name]
}

# Fail on any line of an ngspice log that reports an error, a failed or missing measure, a step too
# small, or a co-simulation fault (time reversal, behind vtime, a VVP run twice); also on a missing
# log, or one without the end marker that the deck echoes last. Returns the log's text.
proc fit::check_log {path {marker ""}} {
    if {![file exists $path]} { error "no log $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    set bad {
        {(?i)\merror\M}
        {(?i)timestep too small}
        {(?i)time reversal}
        {(?i)behind vtime}
        {(?i)measure.*failed}
        {(?i)no such vector}
        {(?i)singular matrix}
        {(?i)simulation\(s\) aborted}
        {(?i)can not be reused}
        {(?i)\mfatal\M}
    }
    set n 0
    set seen 0
    foreach line [split $text \n] {
        incr n
        foreach re $bad {
            if {[regexp $re $line]} { error "[file tail $path] line $n: [string trim $line]" }
        }
        if {$marker ne "" && [string trim $line] eq $marker} { set seen 1 }
    }
    if {$marker ne "" && !$seen} { error "[file tail $path] has no '$marker': the run did not reach its end" }
    return $text
}

# The values a deck printed as "name = number" (print, echo, meas) in its log text: a dict.
proc fit::printed {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> n v]
            && [string is double -strict $v]} {
            dict set d $n $v
        }
    }
    return $d
}

# ---------------------------------------------------------------- the open-loop cell

# The subcircuit $name of a netlist text: {ports body}, the body's continuation lines joined. Fails
# where the text has no such subcircuit or it has no end.
proc fit::subckt {text name} {
    set lines [split [string map {"\r" ""} $text] \n]
    set start -1
    set i 0
    foreach line $lines {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} { set start $i; break }
        incr i
    }
    if {$start < 0} { error "no .subckt $name in the cell netlist" }
    set body {}
    for {set i [expr {$start + 1}]} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp -nocase {^\.ends} $line]} {
            return [list [string trim $ports] [join $body \n]]
        }
        if {[string index $line 0] eq "+" && [llength $body] > 0} {
            lset body end "[lindex $body end] [string range $line 1 end]"
        } else {
            lappend body $line
        }
    }
    error "no .ends for .subckt $name"
}

# The bit cell with its loop broken, from the leaf's own netlist text (the .subckt bitcell of the
# sign-off tool's cell file): the gates of the devices driven by qb (the q-side inverter) go to a new
# port gl, those driven by q (the qb-side inverter) to gr; every device, size and junction stays as it
# is. Returns the subcircuit bitcell_open with ports bl blb wl vddr vss gl gr q qb. Fails unless the
# cell is a 6T: two devices with their gate on qb, two on q.
proc fit::open_cell {text} {
    lassign [subckt $text bitcell] ports body
    if {[string tolower [string trim $ports]] ne "bl blb wl vddr vss"} {
        error "bitcell ports are '[string trim $ports]', expected 'bl blb wl vddr vss'"
    }
    set out ".subckt bitcell_open bl blb wl vddr vss gl gr q qb\n"
    set on_qb 0
    set on_q 0
    foreach line [split $body \n] {
        if {[regexp {^[XxMm]} $line]} {
            set f [regexp -all -inline {\S+} $line]
            if {[llength $f] < 6} { error "bitcell device line too short: $line" }
            set g [string tolower [lindex $f 2]]
            if {$g eq "qb"} { lset f 2 gl; incr on_qb }
            if {$g eq "q"} { lset f 2 gr; incr on_q }
            set line [join $f " "]
        }
        append out $line\n
    }
    if {$on_qb != 2 || $on_q != 2} {
        error "bitcell has $on_qb devices gated by qb and $on_q by q, expected 2 and 2 (a 6T cell)"
    }
    append out ".ends bitcell_open\n"
    return $out
}

# ---------------------------------------------------------------- SNM by the largest square

# Piecewise-linear interpolation of ys over ascending xs at x (inside [first, last]).
proc fit::interp {xs ys x} {
    set n [llength $xs]
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $xs $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set x0 [lindex $xs $lo]
    set x1 [lindex $xs $hi]
    set y0 [lindex $ys $lo]
    set y1 [lindex $ys $hi]
    if {$x1 == $x0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The hold SNM of both stored values of one cell at one rail, by the largest square, from its open
# loop: us, the common input of the two half-cells, ascending; ql = fL(u), the q-side half-cell's
# output (its input is qb); qr = fR(u), the qb-side half-cell's output (its input is q). The butterfly
# in the (q, qb) plane is curve R {(u, fR(u))} and curve L {(fL(u), u)}. Turned by 45 degrees
# (p = (q - qb)/sqrt2 along the anti-diagonal, h = (q + qb)/sqrt2 along the diagonal), both are
# functions h(p); D(p) = hR(p) - hL(p) is zero where they cross (the stable states and the
# metastable one), and the largest square in a lobe has its diagonal along h: its side is the
# lobe's largest |D| over sqrt2.
#
# Returns {snm_h snm_l}, in volts: SNM_H of the state q = 1 (the lobe toward p > 0, where D < 0),
# SNM_L of q = 0 (toward p < 0, D > 0). A cell whose curves cross once is not bistable at this rail:
# {{} {}}, as is one whose lobes lie the wrong way round by less than 2 mV (a sampling wiggle where a
# lobe has closed). Fails on lists of unequal length, fewer than 8 points, input not ascending, an even
# number of crossings (the butterfly's ends on one side), or lobes the wrong way round by more.
proc fit::lobes {us ql qr} {
    set n [llength $us]
    if {[llength $ql] != $n || [llength $qr] != $n} { error "curves of unequal length" }
    if {$n < 8} { error "a butterfly needs at least 8 points, got $n" }
    set s2 [expr {sqrt(2.0)}]
    set pr {}; set hr {}; set pl {}; set hl {}
    set up ""
    foreach u $us a $ql b $qr {
        if {$up ne "" && $u <= $up} { error "input not ascending at $u" }
        set up $u
        lappend pr [expr {($u - $b) / $s2}]
        lappend hr [expr {($u + $b) / $s2}]
        lappend pl [expr {($a - $u) / $s2}]
        lappend hl [expr {($a + $u) / $s2}]
    }
    # curve L runs toward lower p as u rises: reverse it
    set pl [lreverse $pl]
    set hl [lreverse $hl]
    foreach name {pr pl} {
        set prev ""
        foreach p [set $name] {
            if {$prev ne "" && $p <= $prev} { error "a half-cell's output rises with its input: not an inverter" }
            set prev $p
        }
    }
    set lo [expr {max([lindex $pr 0], [lindex $pl 0])}]
    set hi [expr {min([lindex $pr end], [lindex $pl end])}]
    if {$hi <= $lo} { error "the two curves do not overlap" }
    set ps {}
    foreach p [concat $pr $pl] { if {$p >= $lo && $p <= $hi} { lappend ps $p } }
    set ps [lsort -real -unique $ps]
    set ds {}
    foreach p $ps { lappend ds [expr {[interp $pr $hr $p] - [interp $pl $hl $p]}] }
    lassign [eyes $ds] dh dl
    if {$dh eq ""} { return [list {} {}] }
    return [list [expr {$dh / $s2}] [expr {$dl / $s2}]]
}

# The two eyes of a butterfly from D = hR - hL sampled along p (fit::lobes): {dh dl}, the largest -D
# (state 1's eye) and the largest D (state 0's eye) between the outer crossings, or {{} {}} where the
# cell is not bistable. The crossings are D's sign changes; bistable: three (the stable states and
# the metastable one), D > 0 in state 0's eye left of state 1's, D < 0 there.
proc fit::eyes {ds} {
    # crossings: sign changes of D, as indices of the first point after each
    set cross {}
    for {set i 1} {$i < [llength $ds]} {incr i} {
        set d0 [lindex $ds [expr {$i - 1}]]
        set d1 [lindex $ds $i]
        if {($d0 < 0 && $d1 >= 0) || ($d0 > 0 && $d1 <= 0)} { lappend cross $i }
    }
    set nc [llength $cross]
    if {$nc == 0} { error "the two curves never cross" }
    if {$nc % 2 == 0} { error "the butterfly crosses $nc times: its ends lie on one side" }
    if {$nc == 1} { return [list {} {}] }
    # between the outer crossings (the stable states): state 0's eye where D is largest, state 1's
    # where it is least; sampling wiggles around a lobe near zero add crossings inside, not outside
    set c0 [lindex $cross 0]
    set c1 [lindex $cross end]
    set imax $c0
    set imin $c0
    for {set i $c0} {$i < $c1} {incr i} {
        if {[lindex $ds $i] > [lindex $ds $imax]} { set imax $i }
        if {[lindex $ds $i] < [lindex $ds $imin]} { set imin $i }
    }
    set snm_l [lindex $ds $imax]
    set snm_h [expr {-[lindex $ds $imin]}]
    if {$snm_l <= 0 || $snm_h <= 0} { return [list {} {}] }
    if {$imax > $imin} {
        # state 0's eye right of state 1's: near a lobe's end the sampled curves wiggle about each other
        # (a few tenths of a mV); a wrong-way "eye" under 2 mV of D is such a wiggle where the lobe is gone
        if {min($snm_l, $snm_h) < 0.002} { return [list {} {}] }
        error "the lobes lie the wrong way round: state 0's eye right of state 1's"
    }
    return [list $snm_h $snm_l]
}

# The butterflies of a sweep table: the bench's snm table has columns v(vddr), v(frac) (u / rail) and
# v(q<i>), v(qb<i>) for cells 0..ncells-1; the rail holds each of its values while frac ramps across
# 0..1 (up or down; the rail moves only while frac rests at an end). Points are grouped by rail (to
# 0.1 mV), ordered by u; of points with the same u the last one in time is kept (the settled one).
# Returns a dict: rail (formatted %.4f) -> list over cells of {snm_h snm_l} (fit::lobes). Rails with
# fewer than 8 points (the moves between rails) are left out. Fails where no rail has a sweep or a
# cell's columns are missing.
proc fit::sweep_lobes {t ncells} {
    set rails [col $t v(vddr)]
    set fracs [col $t v(frac)]
    for {set i 0} {$i < $ncells} {incr i} {
        set ql($i) [col $t v(q$i)]
        set qr($i) [col $t v(qb$i)]
    }
    set k 0
    foreach v $rails fr $fracs {
        lappend pts([format %.4f $v]) [list $k [expr {$fr * $v}]]
        incr k
    }
    set out [dict create]
    foreach key [lsort -real [array names pts]] {
        if {[llength $pts($key)] < 8} { continue }
        # ordered by u (a stable sort keeps time order among equal u); equal u: the later point
        set idx {}
        set us {}
        foreach p [lsort -real -index 1 $pts($key)] {
            lassign $p j u
            if {[llength $us] > 0 && $u - [lindex $us end] < 1e-9} {
                lset idx end $j
                continue
            }
            lappend idx $j
            lappend us $u
        }
        if {[llength $us] < 8} { continue }
        set l {}
        for {set i 0} {$i < $ncells} {incr i} {
            set a {}; set b {}
            foreach j $idx { lappend a [lindex $ql($i) $j]; lappend b [lindex $qr($i) $j] }
            if {[catch {lobes $us $a $b} r]} { error "rail $key V, cell $i: $r" }
            lappend l $r
        }
        dict set out $key $l
    }
    if {[dict size $out] == 0} { error "no rail with a full sweep in the table" }
    return $out
}

# ---------------------------------------------------------------- statistics and the DRV fit

# Mean and sample sigma of a list: {n mean sigma}. Fails with fewer than 2 values.
proc fit::stats {xs} {
    set n [llength $xs]
    if {$n < 2} { error "statistics of $n values" }
    set s 0.0
    foreach x $xs { set s [expr {$s + $x}] }
    set m [expr {$s / $n}]
    set q 0.0
    foreach x $xs { set q [expr {$q + ($x - $m) * ($x - $m)}] }
    return [list $n $m [expr {sqrt($q / ($n - 1))}]]
}

# Least-squares line y = a x + b through points xs, ys: {a b}. Fails with fewer than 2 points or
# with all xs equal.
proc fit::line {xs ys} {
    set n [llength $xs]
    if {$n != [llength $ys]} { error "line through lists of unequal length" }
    if {$n < 2} { error "a line needs at least 2 points, got $n" }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} { error "a line through points that share one abscissa" }
    set a [expr {$sxy / $sxx}]
    return [list $a [expr {$my - $a * $mx}]]
}

# The DRV model's parameters from the lobes of a sweep (fit::sweep_lobes): at each rail the mean and
# sigma of all lobes (SNM_H and SNM_L pooled: the reference finds them alike), and the rails at which
# every cell is bistable. V0 is the lowest rail of the run of such rails that reaches the top of the
# sweep (where the lobes' mean sits about three sigma above zero, next to the tail the model is for);
# mu0 and k come from a least-squares line through the means at V0 and the next nrails - 1 rails above
# it, sigma0 is the lobes' sigma at V0. Returns a dict: k (V of SNM per V of rail), mu0, sigma0, v0 (V),
# rails (those used), means, sigmas, lost (for each rail under V0, the number of cells that are not
# bistable there) and islands (rails under V0 at which every cell is bistable again: a sampling
# artefact, counted, not used). Fails with fewer than nrails usable rails, or a fit whose mean does not
# rise with the rail.
proc fit::drv_params {lobes {nrails 4}} {
    if {$nrails < 3} { error "the DRV fit needs at least 3 rails" }
    set rails [lsort -real [dict keys $lobes]]
    foreach r $rails {
        set vals {}
        set bad 0
        foreach c [dict get $lobes $r] {
            lassign $c h l
            if {$h eq "" || $l eq ""} { incr bad; continue }
            lappend vals $h $l
        }
        set v($r) $vals
        set nbad($r) $bad
    }
    # the run of all-bistable rails from the top down
    set ok {}
    set i [expr {[llength $rails] - 1}]
    while {$i >= 0 && $nbad([lindex $rails $i]) == 0} {
        set ok [linsert $ok 0 [lindex $rails $i]]
        incr i -1
    }
    set lost {}
    set islands 0
    foreach r [lrange $rails 0 $i] {
        if {$nbad($r) == 0} { incr islands } else { lappend lost $r $nbad($r) }
    }
    if {[llength $ok] < $nrails} {
        error "[llength $ok] rails with every cell bistable, the fit needs $nrails"
    }
    set use [lrange $ok 0 [expr {$nrails - 1}]]
    set means {}
    set sigmas {}
    foreach r $use {
        lassign [stats $v($r)] n m s
        lappend means $m
        lappend sigmas $s
    }
    lassign [line $use $means] k b
    if {$k <= 0} { error "the lobes' mean does not rise with the rail (slope $k)" }
    set v0 [lindex $use 0]
    return [dict create k $k mu0 [expr {$k * $v0 + $b}] sigma0 [lindex $sigmas 0] v0 $v0 \
                rails $use means $means sigmas $sigmas lost $lost islands $islands]
}

# ---------------------------------------------------------------- single-cell DRV (Monte Carlo)

# The DRV of one cell from its lobes over the rails of a sweep: rails ascending; snms, for each rail,
# {snm_h snm_l} or {{} {}} where the cell is not bistable. The cell is bistable from Va, the lowest rail
# of its run of bistable rails up to the top of the sweep (a bistable rail under a lost one is a
# sampling artefact and is not used); its DRV lies between the rail below Va and Va, where the smaller
# lobe at Va reaches zero: that lobe's SNM at Va and at the rail above, extrapolated on their line (SNM
# is linear in the rail near its zero), kept inside the bracket. Fails where the cell is bistable at
# the lowest rail (its DRV is below the sweep), not bistable at the top rail, or bistable only there.
proc fit::cell_drv {rails snms} {
    set n [llength $rails]
    if {[llength $snms] != $n} { error "rails and lobes differ in length" }
    set first $n
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        lassign [lindex $snms $i] h l
        if {$h eq "" || $l eq ""} break
        set first $i
    }
    if {$first == $n} { error "not bistable at the top rail [lindex $rails end] V" }
    if {$first == 0} { error "bistable at the lowest rail [lindex $rails 0] V: the DRV lies below the sweep" }
    if {$first == $n - 1} { error "bistable only at the top rail: no second point" }
    set va [lindex $rails $first]
    set vb [lindex $rails [expr {$first + 1}]]
    set vlow [lindex $rails [expr {$first - 1}]]
    lassign [lindex $snms $first] ha la
    lassign [lindex $snms [expr {$first + 1}]] hb lb
    if {$ha <= $la} { set sa $ha; set sb $hb } else { set sa $la; set sb $lb }
    if {$sb > $sa} {
        set d [expr {$va - $sa * ($vb - $va) / ($sb - $sa)}]
    } else {
        set d $vlow
    }
    return [expr {min($va, max($vlow, $d))}]
}

# The p-quantile of a list (linear between order statistics, as the usual definition 7).
proc fit::quantile {xs p} {
    set n [llength $xs]
    if {$n < 2} { error "a quantile of $n values" }
    if {$p < 0 || $p > 1} { error "quantile level $p outside 0..1" }
    set s [lsort -real $xs]
    set h [expr {($n - 1) * $p}]
    set i [expr {int(floor($h))}]
    if {$i >= $n - 1} { return [lindex $s end] }
    set f [expr {$h - $i}]
    return [expr {[lindex $s $i] + $f * ([lindex $s [expr {$i + 1}]] - [lindex $s $i])}]
}

# ---------------------------------------------------------------- the canaries

# A category's failure rail from a dwell staircase: rails, descending, the rail of each step; fails,
# 1 where the category read fail at that step's strobe. The failure rail is the midpoint between the
# last passing step and the first failing one (the category fails below it). Fails where the category
# fails at the first step, never fails, or reads pass again below its first failure (an unsettled
# canary), or where the steps do not descend.
proc fit::stair_rail {rails fails} {
    set n [llength $rails]
    if {[llength $fails] != $n} { error "rails and reads differ in length" }
    if {$n < 2} { error "a staircase of $n steps" }
    set prev ""
    foreach r $rails {
        if {$prev ne "" && $r >= $prev} { error "the staircase does not descend at $r V" }
        set prev $r
    }
    set first -1
    for {set i 0} {$i < $n} {incr i} {
        set f [lindex $fails $i]
        if {$f ni {0 1}} { error "read '$f' at step $i is not 0 or 1" }
        if {$f && $first < 0} { set first $i }
        if {!$f && $first >= 0} { error "passes again at [lindex $rails $i] V below its failure at [lindex $rails $first] V" }
    }
    if {$first < 0} { error "never fails down to [lindex $rails end] V" }
    if {$first == 0} { error "fails at the first step, [lindex $rails 0] V" }
    return [expr {([lindex $rails $first] + [lindex $rails [expr {$first - 1}]]) / 2.0}]
}

# The next run of a category's dwell staircase, from its reads so far, so that the staircase brackets
# the category's failure rail wherever it lies in the code range lo..hi (the rails of codes 0 and 31).
# coarse, fine: lists of {rail read} (read 1: the category read fail at that step's strobe) of the
# coarse steps (dvc apart) and the fine steps (dvf apart) run so far; start: the first coarse step
# (by the static rail, or hi); n: coarse steps in the first run, n_ext in each later one (n where not
# given). Returns {state value}:
#   coarse RAILS  the coarse steps to run next, descending: from start when none has run; down from
#                 the lowest when every one passed; up from the highest when that one failed (to lo
#                 and hi at most)
#   fine RAILS    the fine steps between the last passing and the first failing coarse steps
#   rail R        the failure rail: midway between the last passing and the first failing steps
#   below LO      the category passes at every coarse step down to lo: it never fails in the code range
#   above HI      the category fails at hi: its failure rail lies over the code range
# Fails on a read that is not 0 or 1, two reads at one rail that differ, a category that passes again
# below its failure (fit::stair_rail), or fine steps other than the bracket's.
proc fit::stair_next {coarse fine lo hi start {n 4} {dvc 0.020} {dvf 0.005} {n_ext ""}} {
    if {$n_ext eq ""} { set n_ext $n }
    set eps 1e-6
    if {$lo >= $hi} { error "empty code range $lo to $hi V" }
    if {$n < 1 || $n_ext < 1 || $dvc <= 0 || $dvf <= 0 || $dvf >= $dvc} { error "staircase steps n $n, coarse $dvc V, fine $dvf V" }
    if {[llength $coarse] == 0} {
        if {[llength $fine] != 0} { error "fine steps before any coarse step" }
        set s0 [expr {min($hi, max($lo, $start))}]
        set offs {}
        for {set k 0} {$k < $n} {incr k} { lappend offs [expr {-$k * $dvc}] }
        return [list coarse [fit::stair_grid $s0 $offs $lo $hi]]
    }
    lassign [fit::stair_reads $coarse] rails reads
    set f [lsearch -exact $reads 1]
    if {$f == 0} {
        set top [lindex $rails 0]
        if {$top >= $hi - $eps} { return [list above $hi] }
        set offs {}
        for {set k $n_ext} {$k >= 1} {incr k -1} { lappend offs [expr {$k * $dvc}] }
        return [list coarse [fit::stair_grid $top $offs $lo $hi]]
    }
    if {$f < 0} {
        set bot [lindex $rails end]
        if {$bot <= $lo + $eps} { return [list below $lo] }
        set offs {}
        for {set k 1} {$k <= $n_ext} {incr k} { lappend offs [expr {-$k * $dvc}] }
        return [list coarse [fit::stair_grid $bot $offs $lo $hi]]
    }
    # bracketed: no pass again below the first failure
    fit::stair_rail $rails $reads
    set p [lindex $rails [expr {$f - 1}]]
    set q [lindex $rails $f]
    set steps {}
    for {set i 1} {$p - $i * $dvf > $q + $eps} {incr i} { lappend steps [format %.4f [expr {$p - $i * $dvf}]] }
    if {[llength $steps] == 0} {
        if {[llength $fine] != 0} { error "fine steps where the coarse steps are $dvf V apart or less" }
        return [list rail [expr {($p + $q) / 2.0}]]
    }
    if {[llength $fine] == 0} { return [list fine $steps] }
    lassign [fit::stair_reads $fine] frails freads
    if {[llength $frails] != [llength $steps]} { error "fine steps at $frails V, the bracket's at $steps V" }
    foreach a $frails b $steps {
        if {abs($a - $b) > $eps} { error "fine steps at $frails V, the bracket's at $steps V" }
    }
    return [list rail [fit::stair_rail [concat $p $frails $q] [concat 0 $freads 1]]]
}

# Rails r + each offset, clipped to lo..hi, without repeats, descending, as %.4f.
proc fit::stair_grid {r offs lo hi} {
    set out {}
    foreach o $offs {
        set x [format %.4f [expr {min($hi, max($lo, $r + $o))}]]
        if {$x ni $out} { lappend out $x }
    }
    return [lsort -real -decreasing $out]
}

# {rails reads} of a list of {rail read}, by rail descending; one read a rail.
proc fit::stair_reads {pairs} {
    set d [dict create]
    foreach pr $pairs {
        if {[llength $pr] != 2} { error "step '$pr' is not {rail read}" }
        lassign $pr r v
        if {![string is double -strict $r]} { error "rail '$r' is not a number" }
        if {$v ni {0 1}} { error "read '$v' at $r V is not 0 or 1" }
        set key [format %.4f $r]
        if {[dict exists $d $key] && [dict get $d $key] != $v} { error "two reads at $key V differ" }
        dict set d $key $v
    }
    set rails [lsort -real -decreasing [dict keys $d]]
    return [list $rails [lmap r $rails {dict get $d $r}]]
}
