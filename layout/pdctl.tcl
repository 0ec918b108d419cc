# pdctl: power-down control, drawn with the kit's device generators; writes pdctl.gds here.
#
# Floorplan, bottom to top at the left: pd input, release NOR3, hold and en drivers with the
# supply-good comparator and itime detector; the wake one-shot, AOI21, the R, Y inverters and
# the loss timer's devices, with CG over the RG strips to their right; the matched mirror rows
# (nfet units, pfet units, dummies at both ends). At the right: CT and CX over the bottom rows,
# the switches on out, line and fb at the right edge, CS (3 x 3 stacked MIM pairs) over the RS
# strips at the top; metal 5 over CS only.
# Wiring: each row pair has its source/drain tracks outside and its gate tracks in the channel
# between the nfet and pfet rows (m2), m1 stubs to the tracks, m3 trunks between track groups,
# m4 for the rails, the MIM plates and five jumpers.

load pdctl
source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------- sizes {w l}
# units: itime mirror and copies, nfet sinks
set UP {1.68 2}
set UN {1 4}
set SIZE [dict create \
    MPD $UP MPZ $UP MPT $UP MPIC $UP MPA $UP MPL $UP DP $UP \
    MNZ $UN MNC $UN MNIC $UN MNL $UN MNS $UN DN $UN \
    MPC {1.6 7.4} MPCH {1.6 2} MPY {0.42 8} MNY {2 2} \
    MPS {0.42 0.15} MPIX {1 0.15} MNIX {0.42 1} \
    MPIP {0.84 0.15} MNIP {0.42 0.15} \
    MPRI {0.42 0.5} MPR {2 0.15} MNR {0.42 0.15} \
    MPIH {2 0.15} MNIH {0.42 0.5} MPIE {2 0.15} MNIE {1 0.15} \
    MNT {1 0.15} MPIT {0.42 1} MNIT {0.42 1} MPID {0.84 0.15} MNID {0.42 0.15} \
    MPIF {2 0.15} MNIF {1 0.15} \
    MPIR {0.42 1} MNIR {0.42 1} MPIY {0.42 1} MNIY {0.42 1} MNQ {0.42 1} MPQ {0.42 1} \
    MPO {2 0.15} MNO {1 0.15} \
    MNK {1 0.15} MPK {0.42 0.15} MNB {4 0.15} MPB {2 0.15} MNF {1 0.15} MPF {0.42 0.15} \
    MPG {0.42 0.5} MNG {0.42 0.15} MPIL {2 0.15} MNIL {0.42 4} MPIS {0.42 0.15} MNIS {0.42 0.15}]
# MNB: 8 devices of W 4 (W 32 nf 8); MPB: 2 of W 2
# RS: 72 strips of 69.445 (20 x 250 um); RG: 56 strips of 25.72 (1440 um); RB 1.41 x 7;
# MIMs in um a side, CG 21.5 x 26
set RS_N 72
set RS_L 69.445
set RG_N 56
set RG_L 25.72
set CG_W 21.5
set CG_L 26
set RB_L 7
set CS_U 23.33
set CT_W 17
set CX_W 8

# vias on a track: m2 along the track, m1 (via1) or m3 (via2) along the stub or trunk
proc tvia {cut lo hi x y} {
    cbox $x $y 0.26 0.26
    if {$cut eq "via2"} { cbox $x $y 0.28 0.28 }
    paint $cut
    pushbox; box grow n 0.05um; box grow s 0.05um; paint $lo; popbox
    pushbox; box grow e 0.05um; box grow w 0.05um; paint m2; popbox
}
proc via1t {x y} { tvia via1 m1 m2 $x $y }
proc via2t {x y} { tvia via2 m3 m3 $x $y }
proc size {name} { dict get $::SIZE [string trimright $name 0123456789] }
# generator cell with its bounding box's lower left corner at x y
proc place {name x y} {
    lassign [box values] x1 y1
    select cell $name
    move to [q [expr {$x}]]um [q [expr {$y}]]um
    select clear
}

# ---------------------------------------------------------------- rows and tracks
# A row entry is {name kind net0 gate net1}: kind n, nl (lvt) or p; net0 and net1 are the two
# source/drain columns. {@ X} moves the next device to x = X.
# One finger each; nfet gates contacted on top, pfet gates below, both facing the channel.
set MODEL {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt p sky130_fd_pr__pfet_01v8}
set GAP 0.6
# pins: list of {group net x y side}; side -1 stub down, 1 stub up
set PINS {}
proc mos {name kind x yd} {
    lassign [size $name] w l
    set model [dict get $::MODEL $kind]
    if {$kind eq "p"} {
        set bx [expr {$x - 0.18}]; set by [expr {$yd - 0.5}]; set c {topc 0 botc 1}
    } else {
        set bx $x; set by [expr {$yd - 0.13}]; set c {topc 1 botc 0}
    }
    box [q $bx]um [q $by]um [q $bx]um [q $by]um
    magic::gencell sky130::$model $name {*}[dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 guard 0] $c]
}
# tap strip (li) under an nfet row or over a pfet row, its m1 drop at the left end
proc tap {kind x1 x2 y} {
    cbox [expr {($x1 + $x2) / 2.0}] $y [expr {$x2 - $x1}] 0.17
    suspendall
    if {$kind eq "p"} { paint nsc } else { paint psc }
    pushbox
    box grow e 0.08um; box grow w 0.08um; paint li
    box grow e 0.04um; box grow w 0.04um
    if {$kind eq "p"} { paint nsd } else { paint psd }
    popbox
    resumeall
    mcon [expr {$x1 + 0.3}] $y
}
# a row pair: nfet row (tracks below), channel (nfet gate tracks, then pfet gate tracks),
# pfet row (tracks above)
proc pair {tag y0 x0 nrow prow ntr gn gp ptr} {
    global PINS TY GAP
    set nmax 0
    foreach e $nrow { if {[lindex $e 0] ne "@"} { set nmax [expr {max($nmax, [lindex [size [lindex $e 0]] 0])}] } }
    set pmax 0
    foreach e $prow { if {[lindex $e 0] ne "@"} { set pmax [expr {max($pmax, [lindex [size [lindex $e 0]] 0])}] } }
    set yN [expr {$y0 + 1.3 + 0.7 * ([llength $ntr] - 1)}]
    set k 0
    foreach net $ntr { dict set TY ${tag}N $net [expr {$yN - 1.3 - 0.7 * $k}]; incr k }
    set yc [expr {$yN + $nmax + 0.275 + 0.8}]
    set k 0
    foreach net $gn { dict set TY ${tag}G $net [expr {$yc + 0.7 * $k}]; incr k }
    foreach net $gp { dict set TY ${tag}H $net [expr {$yc + 0.7 * $k}]; incr k }
    set yP [expr {$yc + 0.7 * ($k - 1) + 1.2}]
    set k 0
    foreach net $ptr { dict set TY ${tag}P $net [expr {$yP + $pmax + 1.3 + 0.7 * $k}]; incr k }
    foreach {row yd gs ss} [list $nrow $yN -1 1 $prow $yP 1 -1] {
        set x $x0
        set xs {}
        foreach e $row {
            lassign $e name kind n0 g n1
            if {$name eq "@"} { set x $kind; continue }
            lassign [size $name] w l
            if {$xs eq ""} { set xs $x }
            mos $name $kind $x $yd
            set g0 [expr {$x + 0.145}]
            set grp [expr {$gs < 0 ? "${tag}N" : "${tag}P"}]
            lappend PINS [list $grp $n0 $g0 [expr {$gs < 0 ? $yd + 0.1 : $yd + $w - 0.1}] $gs]
            lappend PINS [list $grp $n1 [expr {$g0 + $l + 0.29}] [expr {$gs < 0 ? $yd + 0.1 : $yd + $w - 0.1}] $gs]
            set gy [expr {$gs < 0 ? $yd + $w + 0.275 : $yd - 0.32}]
            lappend PINS [list [expr {$gs < 0 ? "${tag}G" : "${tag}H"}] $g [expr {$x + 0.29 + $l / 2.0}] $gy $ss]
            set x [expr {$x + $l + 0.58 + $GAP}]
        }
        set xe [expr {$x - $GAP}]
        if {$gs < 0} {
            set ty [expr {$yN - 0.55}]
            tap n [expr {$xs - 1.2}] [expr {$xe + 0.3}] $ty
            lappend PINS [list ${tag}N vss [expr {$xs - 0.9}] $ty -1]
        } else {
            set ty [expr {$yP + $pmax + 0.55}]
            tap p [expr {$xs - 1.2}] [expr {$xe + 0.3}] $ty
            lappend PINS [list ${tag}P vdd [expr {$xs - 0.9}] $ty 1]
            r nwell [expr {$xs - 1.7}] [expr {$yP - 1.0}] [expr {$xe + 0.8}] [expr {$ty + 0.6}]
        }
    }
    return [expr {$yP + $pmax + 1.3 + 0.7 * ([llength $ptr] - 1)}]
}

# ---------------------------------------------------------------- the rows
set TY [dict create]
set X0 3.0
# pd input, release NOR3, hold and en drivers, comparator and detector; switches at the right
set nA {
    {MNIP1 n vss pd pdb} {MNIP2 n vss pdb pdi} {MNR1 n vss pdi rel} {MNR2 n rel xb vss}
    {MNR3 n vss lost rel} {MNIH n vss rel hold} {MNIE n vss hold en} {MNIX n vss x xb}
    {MNY n vss z y}
    {@ 136} {MNK n vss hold out} {@ 139} {MNF nl fb wake out}
    {MNB1 nl ob wake out} {MNB2 nl ob wake out} {MNB3 nl ob wake out} {MNB4 nl ob wake out}
    {MNB5 nl ob wake out} {MNB6 nl ob wake out} {MNB7 nl ob wake out} {MNB8 nl ob wake out}
}
set pA {
    {MPIP1 p vdd pd pdb} {MPIP2 p vdd pdb pdi} {MPRI p vdd itime r0} {MPR1 p r0 pdi r1}
    {MPR2 p r1 xb r2} {MPR3 p r2 lost rel} {MPIH p vdd rel hold} {MPIE p vdd hold en}
    {MPIX p vdd x xb} {MPS p ch xb x} {MPC1 p vdd vss c1} {MPC2 p c1 vss ch}
    {MPCH p ch vss x} {MPY1 p vdd vss ym} {MPY2 p ym vss y}
    {@ 136} {MPK p vss en out} {@ 139} {MPF p fb db out} {MPB1 p ob db out} {MPB2 p ob db out}
}
set topA [pair A 2.4 $X0 $nA $pA \
    {vss pdb pdi rel hold en xb y out ob fb} \
    {pd pdb pdi xb lost rel hold x z wake} {pd pdb pdi itime xb lost rel hold x vss en db} \
    {vdd pdb pdi r0 r1 r2 rel hold en xb x ch c1 ym y vss out ob fb}]

# wake one-shot, AOI21 on fast, R and Y inverters, the filter switches MNQ, MPQ, the loss
# timer's switches and inverters (RG and CG at the right of the row)
set nB {
    {MNT n vss hold t} {MNIT n vss t d} {MNID n vss d db} {MNIF n vss db wake}
    {MNO1 n o1 db fast} {MNO2 n vss riseb o1} {MNO3 n vss y fast}
    {MNIR n vss rise riseb} {MNIY n vss y yb} {MNQ n ic ltb s0}
    {MNG n vss yb lt} {MNIL n vss lt ltb} {MNIS n vss ltb lost}
}
set pB {
    {MPIT p vdd t d} {MPID p vdd d db} {MPIF p vdd db wake} {MPO3 p vdd y o2}
    {MPO1 p o2 db fast} {MPO2 p fast riseb o2} {MPIR p vdd rise riseb} {MPIY p vdd y yb}
    {MPQ p vdd ltb slow} {MPG p vdd yb lg} {MPIL p vdd lt ltb} {MPIS p vdd ltb lost}
}
set topB [pair B [expr {$topA + 1.2}] $X0 $nB $pB \
    {vss t d db wake fast o1 riseb yb s0 ic lt ltb lost} \
    {hold t d db riseb y rise yb lt ltb} {t d db riseb y rise yb lt ltb} \
    {vdd d db wake o2 fast riseb yb slow lg ltb lost}]

# matched units: nfet sinks and pfet mirrors in one row each, a dummy at each end
set nU {
    {DN1 n vss vss vss} {MNS1 n vss sd rise} {MNL1 n vss sd sd} {MNS2 n vss sd rise}
    {MNL2 n vss sd sd} {MNS3 n vss sd rise} {MNIC1 n n1 z ic} {MNZ n vss z z}
    {MNC n vss z x} {MNIC2 n vss z n1} {MNS4 n vss sd rise} {MNL3 n vss sd sd}
    {MNS5 n vss sd rise} {MNL4 n vss sd sd} {MNS6 n vss sd rise} {DN2 n vss vss vss}
}
set pU {
    {DP1 p vdd vdd vdd} {MPIC1 p vdd ic i1} {MPA1 p vdd ic a1} {MPL1 p vdd slow l1}
    {MPD1 p vdd itime itime} {MPZ p vdd itime z} {MPD2 p vdd itime itime}
    {MPT1 p vdd itime t1} {MPT2 p t1 itime t2} {MPT3 p t2 itime t}
    {MPD3 p vdd itime itime} {MPD4 p vdd itime itime} {MPL2 p l1 slow sd}
    {MPA2 p a1 ic rise} {MPIC2 p i1 ic ic} {DP2 p vdd vdd vdd}
}
set topU [pair U [expr {$topB + 1.2}] $X0 $nU $pU \
    {vss z x ic n1 sd rise} \
    {z sd vss} {itime ic slow vdd} \
    {vdd itime z t1 t2 t i1 ic a1 rise l1 sd}]

# ---------------------------------------------------------------- CS over the RS strips
set XR 167.0
set CSW [expr {3 * $CS_U + 2 * 3.06 + 1.86}]
set CSH [expr {3 * $CS_U + 2 * 1.6 + 1.6}]
set CSX [expr {$XR - 1.0 - $CSW}]
set CSY [expr {$topA + 4.0}]
set H [expr {max($topU + 2.6, $CSY + $CSH + 2.4)}]

box [q $CSX]um [q $CSY]um [q $CSX]um [q $CSY]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cs {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $CS_U l $CS_U nx 3 ny 3]]
place cs $CSX $CSY
set CSP [expr {$CS_U + 3.06}]
set ybar [expr {$CSY - 1.5}]
for {set c 0} {$c < 3} {incr c} {
    # top plates (slow) joined below the array
    set xt [expr {$CSX + $CS_U / 2.0 + 0.2 + $c * $CSP}]
    r m4 [expr {$xt - 0.26}] [expr {$ybar - 0.3}] [expr {$xt + 0.26}] [expr {$CSY + 0.5}]
    # bottom plates (vdd) up into the rail
    set xb [expr {$CSX + $CS_U + 1.6 + $c * $CSP}]
    r m4 [expr {$xb - 0.26}] [expr {$CSY + $CSH - 0.5}] [expr {$xb + 0.26}] $H
}

# CS upper half: a cap_mim_m3_2 on each unit's top plate (slow; the units' MIM starts 0.8 above
# CSY), 0.25 inside it to keep 1.34 um
# from the vdd strips; each column's m4 one plate; the metal 5 plate on vdd
set CS2_U [expr {$CS_U - 0.5}]
for {set c 0} {$c < 3} {incr c} {
    set x1 [expr {$CSX + 0.45 + $c * $CSP}]
    set x2 [expr {$x1 + $CS2_U}]
    r m4 [expr {$x1 - 0.14}] [expr {$CSY + 0.91}] [expr {$x2 + 0.14}] \
        [expr {$CSY + 1.19 + 2 * ($CS_U + 1.6) + $CS2_U}]
    for {set k 0} {$k < 3} {incr k} {
        set y1 [expr {$CSY + 1.05 + $k * ($CS_U + 1.6)}]
        set y2 [expr {$y1 + $CS2_U}]
        r mimcap2 $x1 $y1 $x2 $y2
        r mim2cc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}
r m5 $CSX $CSY [expr {$CSX + $CSW - 1.0}] $H
for {set x [expr {$CSX + 1.5}]} {$x < $CSX + $CSW - 2.0} {set x [expr {$x + 4.0}]} {
    cbox $x [expr {$H - 0.8}] 1.18 1.18
    sky130::via4_draw
}

# strip k of a res_high_po_0p35 array whose cell is placed at x
proc strip {x k} { expr {$x + 0.565 + 0.83 * $k} }
# strips 1 to n in series from the bottom of 1, joined alternately at the top and the bottom in
# metal 1, with dummies 0 and n + 1 tied to the ring; returns the heights of the bottom and top
# contacts
proc serpentine {name x y l n} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}[dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $l nx [expr {$n + 2}]]]
    set bot [expr {$y + 1.65}]
    set top [expr {$y + $l + 3.64}]
    for {set k 1} {$k < $n} {incr k} {
        set yc [expr {$k % 2 ? $top : $bot}]
        r m1 [expr {[strip $x $k] + 0.05}] [expr {$yc - 0.45}] [expr {[strip $x [expr {$k + 1}]] + 0.3}] \
            [expr {$yc + 0.45}]
    }
    set last [strip $x [expr {$n + 1}]]
    foreach yc [list $bot $top] {
        r li [expr {$x - 0.085}] [expr {$yc - 0.6}] [expr {[strip $x 0] + 0.35}] [expr {$yc + 0.6}]
        r li $last [expr {$yc - 0.6}] [expr {$last + 1.13}] [expr {$yc + 0.6}]
    }
    return [list $bot $top]
}
# the bottom contacts of strips 1 and n down to m4 landings at heights y1 and yn; returns their x
proc ends {x bot n y1 yn} {
    set x1 [expr {[strip $x 1] + 0.175}]
    set xn [expr {[strip $x $n] + 0.175}]
    foreach {xx yy} [list $x1 $y1 $xn $yn] {
        via1 $xx [expr {$bot - 0.6}]
        r m2 [expr {$xx - 0.15}] [expr {$yy - 0.2}] [expr {$xx + 0.15}] [expr {$bot - 0.6}]
        via2 $xx $yy
        via3 $xx $yy
        cbox $xx $yy 0.6 0.6
        paint m3
    }
    return [list $x1 $xn]
}

# RS: strips 1 to 72 in series from s0 (bottom of 1) to slow (bottom of 72), dummies 0 and 73
set RSX [expr {$CSX + 8.0}]
set RSY $CSY
lassign [serpentine rs $RSX $RSY $RS_L $RS_N] rbot
# s0 and slow out below the array, up to m4
set ys0 [expr {$ybar - 1.6}]
lassign [ends $RSX $rbot $RS_N $ys0 $ybar] xs0 xsl

# ---------------------------------------------------------------- CG over the RG strips, right of row B
# RG: strips 1 to 56 in series from lg (bottom of 1) to lt (bottom of 56), dummies 0 and 57,
# above the s0 and slow jumpers; both ends down to m4 jumpers below the strips
set RGX 38.0
set RGY 54.2
set ylg 51.0
set ylt 52.6
lassign [serpentine rg $RGX $RGY $RG_L $RG_N] gbot
lassign [ends $RGX $gbot $RG_N $ylg $ylt] xlg xlt

# CG: two units, top plates (lt) joined on the lt jumper below, bottom plates (vdd) up to the rail
set CGX $RGX
set CGY [expr {$ylt + 2.0}]
set CGP [expr {$CG_W + 3.06}]
box [q $CGX]um [q $CGY]um [q $CGX]um [q $CGY]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cg {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $CG_W l $CG_L nx 2 ny 1]]
place cg $CGX $CGY
for {set c 0} {$c < 2} {incr c} {
    set xt [expr {$CGX + $CG_W / 2.0 + 0.2 + $c * $CGP}]
    r m4 [expr {$xt - 0.26}] [expr {$ylt - 0.3}] [expr {$xt + 0.26}] [expr {$CGY + 0.5}]
    set xb [expr {$CGX + $CG_W + 1.6 + $c * $CGP}]
    r m4 [expr {$xb - 0.26}] [expr {$CGY + $CG_L - 0.6}] [expr {$xb + 0.26}] $H
}

# ---------------------------------------------------------------- CT and CX, bottom plates to the vss rail
proc mim {name w x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    place $name $x $y
    set xb [expr {$x + $w + 1.6}]
    r m4 [expr {$xb - 0.24}] 0 [expr {$xb + 0.24}] [expr {$y + 1.0}]
}
set CTX 94.0
set CTY 4.0
set CXX [expr {$CTX + $CT_W + 4.0}]
set CXY 4.0
mim ct $CT_W $CTX $CTY
mim cx $CX_W $CXX $CXY

# ---------------------------------------------------------------- switches' passive: RB from ob to line
set RBX 162.2
set RBY [expr {[dict get $TY AG pd] - 1.0}]
box [q $RBX]um [q $RBY]um [q $RBX]um [q $RBY]um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rb {*}[dict merge \
    [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list l $RB_L nx 1]]
set rbx [expr {$RBX + 1.27}]
set rb_line [expr {$RBY + 1.65}]
set rb_ob [expr {$RBY + $RB_L + 3.64}]
via1 $rbx $rb_line
via1 $rbx $rb_ob

# ---------------------------------------------------------------- trunks (m3), one x a net
set TRUNKS {vss vdd en itime fast pd pdb pdi rel hold xb y x z t d wake db riseb rise yb s0 ic slow sd \
    lg lt ltb lost}
set TX [dict create]
set k 0
foreach net $TRUNKS { dict set TX $net [expr {1.2 + 1.0 * $k}]; incr k }
dict set TX out 157.0
dict set TX ob 158.2
dict set TX fb 159.4
# more points on a trunk: {y via3}; ports reach the edge
set EXT [dict create \
    vss [list [list 0.8 1]] vdd [list [list [expr {$H - 0.8}] 1]] \
    pd [list [list 0 0]] en [list [list $H 0]] \
    t [list [list [expr {$CTY + $CT_W + 3.0}] 1]] x [list [list [expr {$CTY + $CT_W + 4.5}] 1]] \
    slow [list [list $ybar 1]] s0 [list [list $ys0 1]] \
    lg [list [list $ylg 1]] lt [list [list $ylt 1]]]
# track ends beyond the pins: left-edge ports, RB
set TEXT [dict create UH,itime 0 BN,fast 0 AN,out $XR AP,fb $XR]

# m4 jumpers: CT and CX top plates, slow bar, s0, the RG ends lg and lt
set xct [expr {$CTX + $CT_W / 2.0}]
set yjt [expr {$CTY + $CT_W + 3.0}]
r m4 [expr {$xct - 0.3}] [expr {$CTY + $CT_W - 0.5}] [expr {$xct + 0.3}] [expr {$yjt + 0.3}]
r m4 [expr {[dict get $TX t] - 0.2}] [expr {$yjt - 0.3}] [expr {$xct + 0.3}] [expr {$yjt + 0.3}]
set xcx [expr {$CXX + $CX_W / 2.0}]
set yjx [expr {$CXY + $CT_W + 4.5}]
r m4 [expr {$xcx - 0.3}] [expr {$CXY + $CX_W - 0.5}] [expr {$xcx + 0.3}] [expr {$yjx + 0.3}]
r m4 [expr {[dict get $TX x] - 0.2}] [expr {$yjx - 0.3}] [expr {$xcx + 0.3}] [expr {$yjx + 0.3}]
r m4 [expr {[dict get $TX slow] - 0.2}] [expr {$ybar - 0.3}] [expr {$xsl + 0.3}] [expr {$ybar + 0.3}]
r m4 [expr {[dict get $TX s0] - 0.2}] [expr {$ys0 - 0.3}] [expr {$xs0 + 0.3}] [expr {$ys0 + 0.3}]
r m4 [expr {[dict get $TX lg] - 0.2}] [expr {$ylg - 0.3}] [expr {$xlg + 0.3}] [expr {$ylg + 0.3}]
r m4 [expr {[dict get $TX lt] - 0.2}] [expr {$ylt - 0.3}] [expr {$xlt + 0.3}] [expr {$ylt + 0.3}]

# ---------------------------------------------------------------- stubs (m1) and tracks (m2)
set SPAN [dict create]
foreach p $PINS {
    lassign $p grp net x y side
    set ty [dict get $TY $grp $net]
    if {$side < 0} {
        r m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] $y
    } else {
        r m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.18}]
    }
    via1t $x $ty
    dict lappend SPAN $grp,$net $x
}
dict for {gn xs} $SPAN {
    lassign [split $gn ,] grp net
    if {[dict exists $TX $net]} { lappend xs [dict get $TX $net] }
    if {[dict exists $TEXT $gn]} { lappend xs [dict get $TEXT $gn] }
    set ty [dict get $TY $grp $net]
    set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.3)}]
    set x2 [expr {min($XR, [tcl::mathfunc::max {*}$xs] + 0.3)}]
    r m2 $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
}
# RB: ob to its trunk, line to the right edge
r m2 [dict get $TX ob] [expr {$rb_ob - 0.15}] [expr {$rbx + 0.2}] [expr {$rb_ob + 0.15}]
r m2 [expr {$rbx - 0.2}] [expr {$rb_line - 0.15}] $XR [expr {$rb_line + 0.15}]
set RBEXT [list ob $rb_ob]

dict for {net tx} $TX {
    set ys {}
    set vias {}
    dict for {gn xs} $SPAN {
        lassign [split $gn ,] grp n
        if {$n eq $net} { lappend ys [dict get $TY $grp $n]; lappend vias [dict get $TY $grp $n] }
    }
    if {$net eq "ob"} { lappend ys $rb_ob; lappend vias $rb_ob }
    set v3 {}
    if {[dict exists $EXT $net]} {
        foreach e [dict get $EXT $net] {
            lassign $e y v
            lappend ys $y
            if {$v} { lappend v3 $y }
        }
    }
    if {[llength $ys] < 2} { puts "trunk $net has one point"; continue }
    set y1 [expr {max(0, [tcl::mathfunc::min {*}$ys] - 0.2)}]
    set y2 [expr {min($H, [tcl::mathfunc::max {*}$ys] + 0.2)}]
    r m3 [expr {$tx - 0.2}] $y1 [expr {$tx + 0.2}] $y2
    foreach y $vias { via2t $tx $y }
    foreach y $v3 { via3 $tx $y }
}

# ---------------------------------------------------------------- rails (m4)
r m4 0 0 $XR 1.6
r m4 0 [expr {$H - 1.6}] $XR $H

# ---------------------------------------------------------------- ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 n} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
set yit [dict get $TY UH itime]
set yfa [dict get $TY BN fast]
set you [dict get $TY AN out]
set yfb [dict get $TY AP fb]
set xpd [dict get $TX pd]
set xen [dict get $TX en]
pin vdd m4 0 [expr {$H - 1.6}] 1.0 $H 1
pin vss m4 0 0 1.0 1.6 2
pin pd m3 [expr {$xpd - 0.2}] 0 [expr {$xpd + 0.2}] 0.4 3
pin itime m2 0 [expr {$yit - 0.15}] 0.4 [expr {$yit + 0.15}] 4
pin out m2 [expr {$XR - 0.4}] [expr {$you - 0.15}] $XR [expr {$you + 0.15}] 5
pin line m2 [expr {$XR - 0.4}] [expr {$rb_line - 0.15}] $XR [expr {$rb_line + 0.15}] 6
pin fb m2 [expr {$XR - 0.4}] [expr {$yfb - 0.15}] $XR [expr {$yfb + 0.15}] 7
pin en m3 [expr {$xen - 0.2}] [expr {$H - 0.4}] [expr {$xen + 0.2}] $H 8
pin fast m2 0 [expr {$yfa - 0.15}] 0.4 [expr {$yfa + 0.15}] 9
puts "PDCTL size $XR x $H"
puts "TY $TY"
puts "TX $TX"
foreach n {vdd vss pd itime out line fb en fast} { puts "PIN $n" }

select top cell
gds write pdctl.gds
quit -noprompt
