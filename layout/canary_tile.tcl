# canary_tile.tcl: draws the canary tile (cells/canary_tile.sch) in Magic, sky130A.
#
# One job: the tile alone. Nine copies of the array's 6T cell `bitcell` (drawn once, below) in the
# array's pattern: columns alternate normal / mirrored (x), rows alternate normal / flipped (y), so
# neighbours share rails and n-wells. The centre cell (row 1, column 1) is the canary; the other eight
# are dummies tied as the schematic ties them: q = vddr, qb = vss, word lines at vss, bitlines at vddr
# (columns 0 and 2) or at vvc (column 1). Beside the centre cell, right of column 2 in row 1's band:
# the write devices; further right a channel of met2 risers and a column with the header and the
# sink on vvc (these three kinds of device in one section, sizes as variables); tap columns either
# side of the array tie the wells and the substrate. Every port is labelled on metal.
#
# Run from the folder that receives the outputs (layout/Makefile.inc: build/layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc canary_tile.tcl
# Writes canary_tile.mag, bitcell.mag and canary_tile.gds there.
#
# Layers: li for the cell's own wiring, met1 rails along the rows, met2 bitlines along the columns
# and the channel's risers, met3 tracks for the canary's four nets (q and qb side by side between
# vss shields, cwr and vvc apart from them), each ending on the devices or the riser it feeds.
# Coordinates are in um; everything sits on the 5 nm grid.

drc off
snap internal
set out_dir [pwd]
# start from nothing: a cell left in the folder by an earlier run would be read back and drawn over
foreach f {canary_tile.mag bitcell.mag canary_tile.gds} { file delete -force [file join $out_dir $f] }

proc r {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# ==== the bit cell ====================================================================================
# 3.4 x 3.1 um. Cell-centred x (the cell spans -1.7 .. 1.7, centre at 1.7 in the cell), y from the
# vss rail (0) to the vddr rail (3.1). q side left, qb side right. One strip of n-diffusion holds
# bl | access | q | pull-down | vss | pull-down | qb | access | blb; the p-diffusion above holds
# q | pull-up | source | pull-up | qb. The pull-ups' shared source (pus) is not tied in the cell: the
# dummies strap it to vddr, the canary to vvc. Each access gate has two contact sites: one under the
# vss rail (the dummies' and the qb side's tie to vss) and one in the n-p gap (the canary's cwr).
# Sizes: pull-up 0.42/0.15, pull-down 0.64/0.15, access 0.42/0.15 (the array's; see cells/bitcell.sch).
set CW 3.4
set CH 3.1
proc c {layer x0 y0 x1 y1} { r $layer [expr {1.7+$x0}] $y0 [expr {1.7+$x1}] $y1 }
proc m {layer x0 y0 x1 y1} { c $layer $x0 $y0 $x1 $y1; c $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1 }

load bitcell
# rails and the n-well (shared with the flipped neighbour row)
c metal1 -1.7 0 1.7 0.30
c metal1 -1.7 2.80 1.7 3.10
c nwell -1.7 1.70 1.7 3.10
# n-diffusion: access part W 0.42, pull-down part W 0.64; p-diffusion W 0.42
c ndiff -1.175 0.52 1.175 0.94
c ndiff -0.6 0.52 0.6 1.16
c pdiff -0.745 2.32 0.745 2.74
# gates: inverter gates L 0.15 through both diffusions, access gates L 0.15
m poly -0.29 0.39 -0.14 2.87
m poly -0.89 0.105 -0.74 1.35
# access-gate contact sites: under the vss rail, and in the gap
m poly -1.195 0.105 -0.865 0.375
m pc -1.115 0.155 -0.945 0.325
m locali -1.195 0.095 -0.865 0.325
m poly -1.195 1.08 -0.865 1.35
m pc -1.115 1.13 -0.945 1.30
m locali -1.195 1.13 -0.865 1.30
# n-diffusion contacts: vss (tied to the rail here), q and qb, bl and blb
c ndc -0.085 0.645 0.085 0.815
c locali -0.085 0.565 0.085 0.895
c mcon -0.085 0.645 0.085 0.815
c metal1 -0.115 0 0.115 0.875
m ndc -0.685 0.645 -0.515 0.815
m ndc -1.115 0.645 -0.945 0.815
m locali -1.115 0.565 -0.945 0.895
# bitlines: met1 jog out from the contact, via, met2 line along the column
m mcon -1.115 0.645 -0.945 0.815
m metal1 -1.61 0.60 -0.885 0.86
m via1 -1.58 0.60 -1.32 0.86
m metal2 -1.59 0 -1.31 3.10
# p-diffusion contacts: q, qb and the pull-ups' source (pus)
m pdc -0.685 2.445 -0.515 2.615
c pdc -0.085 2.445 0.085 2.615
c locali -0.085 2.365 0.085 2.695
# q and qb: li from the n contact up to the p contact
m locali -0.685 0.565 -0.515 2.695
# cross-coupling: right gate (gate q) by li to q; left gate (gate qb) by met1 to qb
c poly 0.08 1.27 0.35 1.60
c pc 0.13 1.35 0.30 1.52
c locali 0.13 1.27 0.30 1.60
c locali -0.685 1.35 0.30 1.52
c poly -0.35 1.77 -0.08 2.10
c pc -0.30 1.85 -0.13 2.02
c locali -0.30 1.77 -0.13 2.10
c mcon -0.30 1.85 -0.13 2.02
c mcon 0.515 1.85 0.685 2.02
c metal1 -0.36 1.82 0.745 2.05
c metal1 0.47 1.775 0.745 2.095

# ==== the 3 x 3 array =================================================================================
# Cell (row i, column j) at (j*CW, i*CH); column 1 mirrored in x, row 1 flipped in y (the array's
# pattern). tc draws a piece given in cell coordinates (as above) into the top cell over cell (i, j).
load canary_tile
proc tc {i j layer x0 y0 x1 y1} {
    global CW CH
    set sx [expr {$j == 1 ? -1 : 1}]
    set xa [expr {$j*$CW + 1.7 + $sx*$x0}]
    set xb [expr {$j*$CW + 1.7 + $sx*$x1}]
    if {$i == 1} {
        set ya [expr {$i*$CH + $CH - $y0}]
        set yb [expr {$i*$CH + $CH - $y1}]
    } else {
        set ya [expr {$i*$CH + $y0}]
        set yb [expr {$i*$CH + $y1}]
    }
    r $layer [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]
}
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        box [format %.3fum [expr {$j*$CW}]] [format %.3fum [expr {$i*$CH}]] \
            [format %.3fum [expr {$j*$CW}]] [format %.3fum [expr {$i*$CH}]]
        getcell bitcell
        identify x$i$j
        if {$j == 1} { sideways }
        if {$i == 1} { upsidedown }
        select clear
    }
}

# dummies: q = vddr, qb = vss, pull-up source = vddr, both access gates to the vss rail
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        if {$i == 1 && $j == 1} continue
        tc $i $j mcon -1.115 0.095 -0.945 0.265
        tc $i $j mcon 0.945 0.095 1.115 0.265
        tc $i $j mcon -0.685 2.445 -0.515 2.615
        tc $i $j metal1 -0.715 2.385 -0.485 3.10
        tc $i $j mcon -0.085 2.445 0.085 2.615
        tc $i $j metal1 -0.115 2.385 0.115 3.10
        tc $i $j mcon 0.515 0.645 0.685 0.815
        tc $i $j metal1 0.485 0 0.715 0.875
    }
}
# bitlines of columns 0 and 2 to vddr, at the vddr rail that rows 0 and 1 share
foreach j {0 2} {
    foreach x {-1.45 1.45} {
        tc 0 $j via1 [expr {$x-0.13}] 2.97 [expr {$x+0.13}] 3.23
    }
}

# the canary (centre cell): qb-side access gate to vss. The q-side access gate (cwr), q, qb and the
# pull-up source (vvc) leave through via stacks to met3 tracks: q and qb side by side in row 1 (cell
# y 1.05 and 2.05), alike in length and neighbours, screened by vss tracks either side; cwr up a met2
# stub into row 2 and its track there; vvc on column 1's bitlines, which reach a track along the top
# of row 2.
tc 1 1 mcon 0.945 0.095 1.115 0.265
# cwr: gap contact site of the q-side access gate
tc 1 1 mcon -1.115 1.13 -0.945 1.30
tc 1 1 metal1 -1.175 1.055 -0.885 1.375
tc 1 1 via1 -1.16 1.085 -0.90 1.345
tc 1 1 metal2 -1.17 0 -0.89 1.375
tc 2 1 metal2 -1.17 0 -0.89 1.085
tc 2 1 via2 -1.17 0.76 -0.89 1.04
# q
tc 1 1 mcon -0.685 1.35 -0.515 1.52
tc 1 1 metal1 -0.73 1.275 -0.47 1.595
tc 1 1 via1 -0.73 1.305 -0.47 1.565
tc 1 1 metal2 -0.74 0.865 -0.46 1.595
tc 1 1 via2 -0.74 0.91 -0.46 1.19
# qb
tc 1 1 via1 0.47 1.805 0.73 2.065
tc 1 1 metal2 0.46 1.775 0.74 2.235
tc 1 1 via2 0.46 1.91 0.74 2.19
# pull-up source to the q-side bitline (vvc); both column-1 bitlines to the vvc track at the top
tc 1 1 mcon -0.085 2.445 0.085 2.615
tc 1 1 metal1 -1.61 2.40 0.145 2.66
tc 1 1 via1 -1.58 2.40 -1.32 2.66
tc 2 1 via2 -1.59 2.67 -1.31 2.95
tc 2 1 via2 1.31 2.67 1.59 2.95

# ==== tap columns: substrate ties under the vss rails, n-well ties under the vddr rails ===============
set AW [expr {3*$CW}]
set AH [expr {3*$CH}]
# rail y ranges in the top cell: vss at 0, 2 CH; vddr at CH, 3 CH
foreach {x0 x1} [list -1.0 0 $AW [expr {$AW+1.0}]] {
    r metal1 $x0 0 $x1 0.30
    r metal1 $x0 [expr {2*$CH-0.30}] $x1 [expr {2*$CH+0.30}]
    r metal1 $x0 [expr {$CH-0.30}] $x1 [expr {$CH+0.30}]
    r metal1 $x0 [expr {3*$CH-0.35}] $x1 [expr {3*$CH}]
    r nwell $x0 1.70 $x1 [expr {2*$CH-1.70}]
    r nwell $x0 [expr {2*$CH+1.70}] $x1 [expr {3*$CH+0.20}]
    set xm [expr {($x0+$x1)/2.0}]
    foreach {y kind} [list 0.15 p [expr {2*$CH}] p $CH n [expr {3*$CH-0.20}] n] {
        if {$kind eq "p"} { set d psubdiff; set ct psc } else { set d nsubdiff; set ct nsc }
        r $d [expr {$xm-0.205}] [expr {$y-0.205}] [expr {$xm+0.205}] [expr {$y+0.205}]
        r $ct [expr {$xm-0.085}] [expr {$y-0.085}] [expr {$xm+0.085}] [expr {$y+0.085}]
        r locali [expr {$xm-0.165}] [expr {$y-0.085}] [expr {$xm+0.165}] [expr {$y+0.085}]
        r mcon [expr {$xm-0.085}] [expr {$y-0.085}] [expr {$xm+0.085}] [expr {$y+0.085}]
    }
}

# ==== header, sink and write devices (design review L1: this section alone changes) ==================
# Sizes as in cells/canary_tile.sch. W is the total width, NF the fingers (W/NF each).
# The sink takes one of two forms (SNK_KIND):
#   nmirror  SNK_N alike nfet_01v8 from vvc to vss, gate vbn (a mirror of the regulator's bias);
#   pdiode   SNK_N alike pfet_01v8 diodes from vvc to vss (gate and drain at vss), body at vvc in an
#            n-well of their own, drawn beside the header, their twin.
set HDR_W 4.0 ;  set HDR_L 0.15 ; set HDR_NF 2     ;# header MHDR: vddr -> vvc, gate vctrl
set SNK_KIND nmirror
set SNK_W 0.5 ;  set SNK_L 4.0  ; set SNK_NF 1     ;# sink MSNK0, MSNK1 (two alike): vvc -> vss, gate vbn
set SNK_N 2
set WRP_W 0.42 ; set WRP_L 0.15 ; set WRP_NF 1     ;# write PMOS MWR: vvc -> q, gate cwr_n
set WRD_W 0.42 ; set WRD_L 0.15 ; set WRD_NF 1     ;# its dummy MWRD on qb, gate cwr_n
set WRN_W 0.42 ; set WRN_L 0.15 ; set WRN_NF 1     ;# write NMOS MWN: qb -> vss, gate cwr

# Channel: one met2 riser a net, x positions; met1 from each device terminal ends on its riser
# (q, qb and cwr need none: their tracks end on the write devices).
set RX [dict create vddr 13.4 vss 14.0 vvc 14.6 cwr_n 15.2 vctrl 15.8 vbn 16.4]
set DX0 17.9   ;# left end of every device's diffusion
set SD 0.29    ;# source/drain region length (contact 0.17, 0.06 to the gate each side)
# Riser extents gathered while the devices are drawn
set RY [dict create]
proc riser_use {net y} {
    global RY
    if {[dict exists $RY $net]} {
        lassign [dict get $RY $net] lo hi
        dict set RY $net [list [expr {min($lo,$y)}] [expr {max($hi,$y)}]]
    } else { dict set RY $net [list $y $y] }
}
# met1 from x_from left to the riser of net at height y (0.28 wide line centred at y), with its via
proc to_riser {net y xfrom} {
    global RX
    set x [dict get $RX $net]
    if {$xfrom > $x} {
        r metal1 [expr {$x-0.16}] [expr {$y-0.14}] $xfrom [expr {$y+0.14}]
    } else {
        r metal1 $xfrom [expr {$y-0.14}] [expr {$x+0.16}] [expr {$y+0.14}]
    }
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    riser_use $net $y
}
# One device, diffusion lower-left at (DX0, y0): fingers of W/NF, sources on the even contact
# columns (met1 down to the source bus), drains on the odd ones (met1 up to the drain bus), gates
# joined by a poly bar above the diffusion with its contact at the left end. Returns the right end.
proc device {type W L NF y0 snet gnet dnet} {
    global DX0 SD
    set wf [expr {$W/$NF}]
    set x0 $DX0
    set x1 [expr {$x0 + $NF*$L + ($NF+1)*$SD}]
    if {$type eq "n"} { set d ndiff; set dc ndc } else { set d pdiff; set dc pdc }
    r $d $x0 $y0 $x1 [expr {$y0+$wf}]
    set yt [expr {$y0+$wf}]
    for {set k 0} {$k <= $NF} {incr k} {
        set xs [expr {$x0 + $k*($SD+$L)}]
        r $dc [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$yt-0.06}]
        r locali [expr {$xs+0.06}] [expr {$y0-0.02}] [expr {$xs+0.23}] [expr {$yt+0.02}]
        r mcon [expr {$xs+0.06}] [expr {$y0+0.06}] [expr {$xs+0.23}] [expr {$yt-0.06}]
        if {$k % 2 == 0} {
            r metal1 [expr {$xs+0.03}] [expr {$y0-0.60}] [expr {$xs+0.26}] $yt
        } else {
            r metal1 [expr {$xs+0.03}] $y0 [expr {$xs+0.26}] [expr {$yt+0.90}]
        }
    }
    for {set f 0} {$f < $NF} {incr f} {
        set xg [expr {$x0 + $SD + $f*($SD+$L)}]
        r poly $xg [expr {$y0-0.13}] [expr {$xg+$L}] [expr {$yt+0.13}]
    }
    r poly [expr {$x0-0.53}] [expr {$yt+0.13}] [expr {$x1-$SD}] [expr {$yt+0.48}]
    r pc [expr {$x0-0.45}] [expr {$yt+0.22}] [expr {$x0-0.28}] [expr {$yt+0.39}]
    r locali [expr {$x0-0.53}] [expr {$yt+0.22}] [expr {$x0-0.20}] [expr {$yt+0.39}]
    r mcon [expr {$x0-0.45}] [expr {$yt+0.22}] [expr {$x0-0.28}] [expr {$yt+0.39}]
    r metal1 [expr {$x0-0.51}] [expr {$yt+0.165}] [expr {$x0-0.22}] [expr {$yt+0.445}]
    # source bus below, drain bus above, each out to its riser; the gate out from its contact
    r metal1 $x0 [expr {$y0-0.60}] $x1 [expr {$y0-0.32}]
    r metal1 $x0 [expr {$yt+0.62}] $x1 [expr {$yt+0.90}]
    to_riser $snet [expr {$y0-0.46}] [expr {$x0+0.1}]
    to_riser $gnet [expr {$yt+0.305}] [expr {$x0-0.3}]
    to_riser $dnet [expr {$yt+0.76}] [expr {$x0+0.1}]
    return $x1
}

# An n-well around p-devices whose diffusions span pbot .. ptop and end at xp, with an n-tap strip
# on its right tied by met1 to the source bus at height ybus (the body's net).
proc nwell_tie {pbot ptop xp ybus} {
    global DX0
    set xt [expr {$xp + 0.6}]
    r nwell [expr {$DX0-1.0}] [expr {$pbot-1.2}] [expr {$xt+0.6}] [expr {$ptop+1.3}]
    r nsubdiff $xt [expr {$pbot-0.6}] [expr {$xt+0.41}] [expr {$ptop+0.2}]
    r nsc [expr {$xt+0.12}] [expr {$pbot-0.48}] [expr {$xt+0.29}] [expr {$ptop+0.08}]
    r locali [expr {$xt+0.12}] [expr {$pbot-0.56}] [expr {$xt+0.29}] [expr {$ptop+0.16}]
    r mcon [expr {$xt+0.12}] [expr {$pbot-0.48}] [expr {$xt+0.29}] [expr {$ptop+0.08}]
    r metal1 [expr {$xt+0.09}] [expr {$pbot-0.54}] [expr {$xt+0.32}] [expr {$ptop+0.14}]
    r metal1 $DX0 [expr {$ybus-0.14}] [expr {$xt+0.32}] [expr {$ybus+0.14}]
}

# A substrate tie beside n-devices whose diffusions span nbot .. ntop and end at xr: a p-tap strip
# on their right tied by met1 to the source bus at height ybus (vss).
proc ptap_tie {nbot ntop xr ybus} {
    global DX0
    set xt [expr {$xr + 0.6}]
    r psubdiff $xt [expr {$nbot-0.6}] [expr {$xt+0.41}] [expr {$ntop+0.2}]
    r psc [expr {$xt+0.12}] [expr {$nbot-0.48}] [expr {$xt+0.29}] [expr {$ntop+0.08}]
    r locali [expr {$xt+0.12}] [expr {$nbot-0.56}] [expr {$xt+0.29}] [expr {$ntop+0.16}]
    r mcon [expr {$xt+0.12}] [expr {$nbot-0.48}] [expr {$xt+0.29}] [expr {$ntop+0.08}]
    r metal1 [expr {$xt+0.09}] [expr {$nbot-0.54}] [expr {$xt+0.32}] [expr {$ntop+0.14}]
    r metal1 $DX0 [expr {$ybus-0.14}] [expr {$xt+0.32}] [expr {$ybus+0.14}]
}

# ---- the write devices, beside the canary: right of column 2 in row 1's band, where the array's
# n-well (rows 0 and 1) and vss rail (rows 1 and 2) already run. The write PMOS and its dummy in
# that n-well, one gate line (cwr_n) across both (a matched pair); the write NMOS above it. q and
# qb drop from their tracks straight onto them; cwr comes down from its track in row 2.
if {$WRP_NF != 1 || $WRD_NF != 1 || $WRN_NF != 1 || $WRP_L != $WRD_L
    || $WRD_W > 0.5 || $WRP_W > 0.5 || $WRN_W > 0.5} {
    error "the write devices are drawn as single fingers of W <= 0.5, the PMOS pair with one L"
}
set xg 11.8                               ;# the gates' left edge
set xgc [expr {$xg + $WRP_L/2.0}]
set xcl [expr {$xg - 0.225}]              ;# left contact
set xcr [expr {$xg + $WRP_L + 0.055}]     ;# right contact
set xd1 [expr {$xcr + 0.23}]
r nwell [expr {$AW+1.0}] 1.70 12.7 [expr {2*$CH-1.70}]
# dummy MWRD (qb | qb) and write PMOS MWR (q | vvc): diffusions, contacts, the shared gate
set ydm 2.20
set ywp 3.58
foreach yb [list $ydm $ywp] w [list $WRD_W $WRP_W] {
    r pdiff [expr {$xcl-0.06}] $yb $xd1 [expr {$yb+$w}]
    set yc [expr {$yb + $w/2.0}]
    foreach xc [list $xcl $xcr] {
        r pdc $xc [expr {$yc-0.085}] [expr {$xc+0.17}] [expr {$yc+0.085}]
        r locali $xc [expr {$yc-0.165}] [expr {$xc+0.17}] [expr {$yc+0.165}]
        r mcon $xc [expr {$yc-0.085}] [expr {$xc+0.17}] [expr {$yc+0.085}]
    }
}
set ytp [expr {$ywp + $WRP_W}]
r poly $xg [expr {$ydm-0.13}] [expr {$xg+$WRP_L}] [expr {$ytp+0.485}]
r poly [expr {$xgc-0.135}] [expr {$ytp+0.155}] [expr {$xgc+0.135}] [expr {$ytp+0.485}]
r pc [expr {$xgc-0.085}] [expr {$ytp+0.235}] [expr {$xgc+0.085}] [expr {$ytp+0.405}]
r locali [expr {$xgc-0.165}] [expr {$ytp+0.235}] [expr {$xgc+0.165}] [expr {$ytp+0.405}]
r mcon [expr {$xgc-0.085}] [expr {$ytp+0.235}] [expr {$xgc+0.085}] [expr {$ytp+0.405}]
r metal1 [expr {$xgc-0.145}] [expr {$ytp+0.175}] [expr {$xgc+0.145}] [expr {$ytp+0.465}]
to_riser cwr_n [expr {$ytp+0.32}] $xgc
# MWRD: both contacts on qb, joined by met1, the via to qb's drop on the right
set yc [expr {$ydm + $WRD_W/2.0}]
r metal1 [expr {$xcl-0.03}] [expr {$yc-0.145}] 12.56 [expr {$yc+0.145}]
r via1 12.26 [expr {$yc-0.13}] 12.52 [expr {$yc+0.13}]
set yqb0 [expr {$yc-0.16}]
# MWR: left contact q (via to q's drop), right contact vvc (met1 out to vvc's riser)
set yc [expr {$ywp + $WRP_W/2.0}]
r metal1 [expr {$xcl-0.075}] [expr {$yc-0.145}] [expr {$xcl+0.245}] [expr {$yc+0.145}]
r via1 [expr {$xcl-0.045}] [expr {$yc-0.13}] [expr {$xcl+0.215}] [expr {$yc+0.13}]
set yq0 [expr {$yc-0.16}]
r metal1 [expr {$xcr-0.03}] [expr {$yc-0.145}] [expr {$xcr+0.2}] [expr {$yc+0.145}]
to_riser vvc $yc [expr {$xcr+0.1}]
# write NMOS MWN (vss | qb), gate cwr: above the n-well (0.34 from it)
set ywn 4.90
set ytn [expr {$ywn + $WRN_W}]
set yc [expr {$ywn + $WRN_W/2.0}]
r ndiff [expr {$xcl-0.06}] $ywn $xd1 $ytn
foreach xc [list $xcl $xcr] {
    r ndc $xc [expr {$yc-0.085}] [expr {$xc+0.17}] [expr {$yc+0.085}]
    r locali $xc [expr {$yc-0.165}] [expr {$xc+0.17}] [expr {$yc+0.165}]
}
r poly $xg [expr {$ywn-0.13}] [expr {$xg+$WRN_L}] [expr {$ytn+0.46}]
r poly $xg [expr {$ytn+0.11}] [expr {$xg+0.40}] [expr {$ytn+0.46}]
r pc [expr {$xg+0.15}] [expr {$ytn+0.21}] [expr {$xg+0.32}] [expr {$ytn+0.38}]
r locali [expr {$xg+0.15}] [expr {$ytn+0.13}] [expr {$xg+0.32}] [expr {$ytn+0.46}]
r mcon [expr {$xg+0.15}] [expr {$ytn+0.21}] [expr {$xg+0.32}] [expr {$ytn+0.38}]
r metal1 [expr {$xg+0.09}] [expr {$ytn+0.15}] [expr {$xg+0.48}] [expr {$ytn+0.44}]
r via1 [expr {$xg+0.155}] [expr {$ytn+0.165}] [expr {$xg+0.415}] [expr {$ytn+0.425}]
set XCWR [expr {$xg+0.285}]
set ycwr [expr {2*$CH + 0.90}]
r metal2 [expr {$XCWR-0.14}] [expr {$ytn+0.135}] [expr {$XCWR+0.14}] [expr {$ycwr+0.185}]
r via2 [expr {$XCWR-0.14}] [expr {$ycwr-0.14}] [expr {$XCWR+0.14}] [expr {$ycwr+0.14}]
# MWN source: li up to the vss rail; drain: met1 to qb's drop
r locali $xcl [expr {$yc-0.165}] [expr {$xcl+0.17}] [expr {2*$CH-0.08}]
r mcon $xcl [expr {2*$CH-0.25}] [expr {$xcl+0.17}] [expr {2*$CH-0.08}]
r mcon $xcr [expr {$yc-0.085}] [expr {$xcr+0.17}] [expr {$yc+0.085}]
r metal1 [expr {$xcr-0.03}] [expr {$yc-0.145}] 12.56 [expr {$yc+0.145}]
r via1 12.26 [expr {$yc-0.13}] 12.52 [expr {$yc+0.13}]
set yqb1 [expr {$yc+0.16}]
# the drops: q from its track down to MWR, qb from MWN down to MWRD past its track
set yq [expr {2*$CH - 1.05}]
set yqb [expr {2*$CH - 2.05}]
set XQ [expr {$xcl+0.085}]
set XQB 12.39
r metal2 [expr {$XQ-0.14}] $yq0 [expr {$XQ+0.14}] [expr {$yq+0.185}]
r via2 [expr {$XQ-0.14}] [expr {$yq-0.14}] [expr {$XQ+0.14}] [expr {$yq+0.14}]
r metal2 [expr {$XQB-0.14}] $yqb0 [expr {$XQB+0.14}] $yqb1
r via2 [expr {$XQB-0.14}] [expr {$yqb-0.14}] [expr {$XQB+0.14}] [expr {$yqb+0.14}]

# ---- header and sink, in the column right of the channel. Mirror form: the sinks stacked in y,
# same orientation (a matched set), under the header's n-well. Diode form: the sinks above the
# header in an n-well of their own (body vvc), beside their twin.
if {$SNK_KIND ni {nmirror pdiode}} { error "SNK_KIND must be nmirror or pdiode, not $SNK_KIND" }
set y 0.6
if {$SNK_KIND eq "nmirror"} {
    set sbot $y
    set xs 0
    for {set s 0} {$s < $SNK_N} {incr s} {
        set xs [expr {max($xs, [device n $SNK_W $SNK_L $SNK_NF $y vss vbn vvc])}]
        set stop [expr {$y + $SNK_W/$SNK_NF}]
        set y [expr {$y + $SNK_W/$SNK_NF + 2.4}]
    }
    ptap_tie $sbot $stop $xs [expr {$sbot-0.46}]
    set y [expr {$stop + 0.34 + 0.18 + 1.2}]
} else {
    set y 1.8
}
set pbot $y
set xp [device p $HDR_W $HDR_L $HDR_NF $y vddr vctrl vvc]
set ptop [expr {$y + $HDR_W/$HDR_NF}]
# the header's n-well, tied to its source bus (vddr)
nwell_tie $pbot $ptop $xp [expr {$y-0.46}]
if {$SNK_KIND eq "pdiode"} {
    # n-wells 1.27 um apart at least (nwell.2a); body at vvc, tied to the first sink's source bus
    set y [expr {$ptop + 1.3 + 1.32 + 1.2}]
    set sbot $y
    set xs 0
    for {set s 0} {$s < $SNK_N} {incr s} {
        set xs [expr {max($xs, [device p $SNK_W $SNK_L $SNK_NF $y vvc vss vss])}]
        set stop [expr {$y + $SNK_W/$SNK_NF}]
        set y [expr {$y + $SNK_W/$SNK_NF + 2.4}]
    }
    nwell_tie $sbot $stop $xs [expr {$sbot-0.46}]
}

# ==== channel: rails to their risers, met3 tracks from the canary to theirs, the risers ============
# vddr rails reach the vddr riser; vss rails reach past it to the vss riser
set xv [dict get $RX vddr]
set xs [dict get $RX vss]
foreach yr [list $CH [expr {3*$CH-0.175}]] h {0.30 0.175} {
    r metal1 [expr {$AW+1.0}] [expr {$yr-$h}] [expr {$xv+0.16}] [expr {$yr+$h}]
    r via1 [expr {$xv-0.13}] [expr {$yr-0.13}] [expr {$xv+0.13}] [expr {$yr+0.13}]
    riser_use vddr $yr
}
foreach yr [list 0.15 [expr {2*$CH}]] h {0.15 0.30} {
    r metal1 [expr {$AW+1.0}] [expr {$yr-$h}] [expr {$xs+0.16}] [expr {$yr+$h}]
    r via1 [expr {$xs-0.13}] [expr {$yr-0.13}] [expr {$xs+0.13}] [expr {$yr+0.13}]
    riser_use vss $yr
}
# met3 tracks from the canary's via stacks (x: the canary's 5.1 less its cell x; column 1's
# bitlines at 3.65 and 6.55): q and qb start at the same x and end together on their drops; cwr
# ends on the write NMOS's drop; vvc on its riser.
foreach {net yt x0 x1} [list q $yq 4.50 $XQB qb $yqb 4.50 $XQB cwr $ycwr 6.13 $XCWR \
                            vvc [expr {3*$CH - 0.29}] 3.65 [dict get $RX vvc]] {
    r metal3 [expr {$x0-0.165}] [expr {$yt-0.17}] [expr {$x1+0.165}] [expr {$yt+0.17}]
}
set x [dict get $RX vvc]
set yt [expr {3*$CH - 0.29}]
r via2 [expr {$x-0.14}] [expr {$yt-0.14}] [expr {$x+0.14}] [expr {$yt+0.14}]
riser_use vvc $yt
# vss shields on met3 either side of q and qb (1 um from them; the tracks 1 um apart, so that their
# coupling stays small against the cell's own node capacitance) over their whole length: q and qb
# see the same neighbours, and cwr's and vvc's tracks are screened off. Tied down to the vss rail
# of rows 1 and 2 by a met2 strap right of the drops.
set xsh 12.86
foreach ys [list [expr {$yq + 1.0}] [expr {$yqb - 1.0}]] {
    r metal3 [expr {4.50-0.165}] [expr {$ys-0.17}] [expr {$xsh+0.165}] [expr {$ys+0.17}]
    r via2 [expr {$xsh-0.14}] [expr {$ys-0.14}] [expr {$xsh+0.14}] [expr {$ys+0.14}]
}
r metal2 [expr {$xsh-0.14}] [expr {$yqb-1.0-0.185}] [expr {$xsh+0.14}] [expr {max($yq+1.0+0.185, 2*$CH+0.16)}]
r via1 [expr {$xsh-0.13}] [expr {2*$CH-0.13}] [expr {$xsh+0.13}] [expr {2*$CH+0.13}]
# a port that no device uses (vbn with the diode sink) still gets a labelled piece of its riser
foreach net {vctrl vbn cwr_n} {
    if {![dict exists $RY $net]} { riser_use $net 0.6; riser_use $net 1.2 }
}
dict for {net ext} $RY {
    lassign $ext lo hi
    set x [dict get $RX $net]
    r metal2 [expr {$x-0.14}] [expr {$lo-0.185}] [expr {$x+0.14}] [expr {$hi+0.185}]
}

# ==== ports, in the schematic's order, labelled on metal =============================================
set pn 1
foreach net {vddr vctrl vbn cwr cwr_n q qb vss} {
    if {$net eq "vddr"} {
        box -0.8um [format %.3fum $CH] -0.8um [format %.3fum $CH]
        label vddr c metal1
    } elseif {$net eq "vss"} {
        box -0.8um [format %.3fum [expr {2*$CH}]] -0.8um [format %.3fum [expr {2*$CH}]]
        label vss c metal1
    } elseif {$net in {cwr q qb}} {
        set yt [dict get [dict create cwr $ycwr q $yq qb $yqb] $net]
        box 8.0um [format %.3fum $yt] 8.0um [format %.3fum $yt]
        label $net c metal3
    } else {
        lassign [dict get $RY $net] lo hi
        set x [dict get $RX $net]
        set yl [expr {$lo-0.16}]
        box [format %.3fum $x] [format %.3fum $yl] [format %.3fum $x] [format %.3fum $yl]
        label $net c metal2
    }
    port make $pn
    incr pn
}
# the canary's supply, for probing
box 8.0um [format %.3fum [expr {3*$CH - 0.29}]] 8.0um [format %.3fum [expr {3*$CH - 0.29}]]
label vvc c metal3
select clear

# ==== write out ======================================================================================
select top cell
drc on
drc check
drc catchup
puts "canary_tile: Magic DRC errors [drc list count total]"
foreach {why boxes} [drc listall why] { puts "  $why : [llength $boxes] boxes"; foreach b [lrange $boxes 0 5] { puts "     [lmap v $b {expr {$v*0.005}}]" } }
load bitcell
save bitcell
load canary_tile
save canary_tile

gds write $out_dir/canary_tile.gds
quit -noprompt
