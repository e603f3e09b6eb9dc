# canary_tile_layout.tcl: draws docs/canary_tile_layout.png, the picture of the canary tile's layout.
#
#   tclsh docs/canary_tile_layout.tcl build/layout docs/canary_tile_layout.png   (make layout-png)
#
# Reads the layout that layout/canary_tile.tcl built (canary_tile.mag and its cell bitcell.mag, Magic's
# text format: rectangles by layer, and each placed cell with its transform), paints the layers
# from n-well up to met3 with partly transparent colours, one pixel a 0.04 um square, into a PPM
# image, and converts that to PNG with ImageMagick (`magick`, Debian's imagemagick). Magic's own
# `plot pnm` needs the display colours that a run without graphics (-dnull) does not load, and
# drew only the contact layers here.

lassign $argv dir png
if {$dir eq "" || $png eq ""} { puts stderr "usage: tclsh canary_tile_layout.tcl LAYOUT_DIR OUT.png"; exit 1 }
set um_px 0.04

# layer -> {r g b alpha}, painted in this order
set style {
    nwell        {205 205 150 0.45}
    ndiff        {60 170 60 0.70}   psubdiff {60 170 60 0.70}  nmos  {60 170 60 0.70}
    pdiff        {200 150 40 0.70}  nsubdiff {200 150 40 0.70} pmos  {200 150 40 0.70}
    poly         {215 40 40 0.60}   polycont {215 40 40 0.60}
    ndiffc       {40 40 40 0.80}    pdiffc {40 40 40 0.80}     psubdiffcont {40 40 40 0.80}
    nsubdiffcont {40 40 40 0.80}    polycont {40 40 40 0.80}
    locali       {150 80 190 0.45}  viali {150 80 190 0.45}
    metal1       {50 100 230 0.40}  viali {30 30 90 0.60}
    metal2       {200 60 200 0.35}  via1 {90 20 90 0.60}
    metal3       {40 190 200 0.35}  via2 {10 80 90 0.60}
}
set order {}
foreach {l s} $style { if {[lsearch -exact $order $l] < 0} { lappend order $l } }

# read one .mag: its rectangles {layer x0 y0 x1 y1} and its placed cells {name a b c d e f}
proc read_mag {path} {
    set f [open $path r]
    set rects {}
    set uses {}
    set layer ""
    set use ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^use (\S+)} $line -> use]} { set layer ""; continue }
        if {$use ne "" && [regexp {^transform (.*)} $line -> t]} { lappend uses [list $use {*}$t]; set use ""; continue }
        if {$layer ne "" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer $a $b $c $d]
        }
    }
    close $f
    return [list $rects $uses]
}

# flatten: the top cell's rectangles and each placed cell's, through its transform
lassign [read_mag [file join $dir canary_tile.mag]] all uses
array set cache {}
foreach u $uses {
    lassign $u name a b c d e f
    if {![info exists cache($name)]} { set cache($name) [lindex [read_mag [file join $dir $name.mag]] 0] }
    foreach r $cache($name) {
        lassign $r l x0 y0 x1 y1
        set xa [expr {$a*$x0 + $b*$y0 + $c}]; set ya [expr {$d*$x0 + $e*$y0 + $f}]
        set xb [expr {$a*$x1 + $b*$y1 + $c}]; set yb [expr {$d*$x1 + $e*$y1 + $f}]
        lappend all [list $l [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
    }
}
if {[llength $all] == 0} { puts stderr "no rectangles in $dir/canary_tile.mag"; exit 1 }

# image frame: the bounding box plus a margin; .mag units are 0.005 um (magscale 1 2)
set s [expr {0.005 / $um_px}]
set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
foreach r $all {
    lassign $r l x0 y0 x1 y1
    set xmin [expr {min($xmin,$x0)}]; set ymin [expr {min($ymin,$y0)}]
    set xmax [expr {max($xmax,$x1)}]; set ymax [expr {max($ymax,$y1)}]
}
set m 10
set w [expr {int(($xmax - $xmin) * $s) + 2*$m}]
set h [expr {int(($ymax - $ymin) * $s) + 2*$m}]
set img [lrepeat [expr {$w*$h*3}] 255.0]

foreach layer $order {
    lassign [dict get $style $layer] cr cg cb al
    foreach r $all {
        if {[lindex $r 0] ne $layer} continue
        lassign $r l x0 y0 x1 y1
        set px0 [expr {int(($x0 - $xmin) * $s) + $m}]
        set px1 [expr {max($px0 + 1, int(($x1 - $xmin) * $s) + $m)}]
        set py0 [expr {$h - $m - int(($y1 - $ymin) * $s)}]
        set py1 [expr {max($py0 + 1, $h - $m - int(($y0 - $ymin) * $s))}]
        for {set y $py0} {$y < $py1} {incr y} {
            set i [expr {($y*$w + $px0) * 3}]
            for {set x $px0} {$x < $px1} {incr x} {
                lset img $i [expr {(1-$al)*[lindex $img $i] + $al*$cr}]; incr i
                lset img $i [expr {(1-$al)*[lindex $img $i] + $al*$cg}]; incr i
                lset img $i [expr {(1-$al)*[lindex $img $i] + $al*$cb}]; incr i
            }
        }
    }
}

set ppm [file join $dir canary_tile_layout.ppm]
set f [open $ppm wb]
puts -nonewline $f "P6\n$w $h\n255\n"
set bytes {}
foreach v $img { lappend bytes [expr {int($v)}] }
puts -nonewline $f [binary format c* $bytes]
close $f
exec magick $ppm $png
file delete $ppm
puts "wrote $png ($w x $h)"
