# ota: two-stage OTA with cascode compensation, drawn with the kit's device generators; writes
# ota.gds here.
#
# Floorplan, bottom to top: nfet bias and sink array, input-pair quad in its guard ring with the
# cascode pair beside it, pfet row (bias mirror and cascode bias, load mirror), second-stage row
# with the degeneration resistors. Switches at the left, the MIMs at the right: tail capacitors
# in one column over the cascode bias network, the 2 x 2 Miller array beside them over the tail
# MOS cap and the cascode sink resistors.
# Wiring: m1 on the device columns, m2 tracks across each block, m3 trunks between blocks,
# m4 for the rails, the MIM plates and the long nets (tail, vcn, n1).

load ota
source [file join [file dirname [info script]] draw.tcl]
proc stack12 {x y} { via1 $x $y; via2 $x $y }
proc stackli {x y} { mcon $x $y; via1 $x $y; via2 $x $y }
proc m2track {y x1 x2} { r m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }
proc trunk {x y1 y2} { r m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc m4line {y x1 x2} { r m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }

# one generator call; the device is centred on (x, y)
# (the generator puts the cell's corner on the box; dy is the origin above the cell's centre)
proc mos {name model x y w l nf {more {}} {dy 0}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$model $name {*}[dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf guard 0] $more]
    centre $name $x $y $dy
}
proc centre {name x y dy} {
    lassign [box values] x1 y1 x2 y2
    set u [expr {$::sw}]
    set cx [expr {($x1 + $x2) / 2.0 * $u}]
    set cy [expr {($y1 + $y2) / 2.0 * $u + $dy}]
    select cell $name
    move to [q [expr {$x1 * $u + $x - $cx}]]um [q [expr {$y1 * $u + $y - $cy}]]um
    select clear
}
# source/drain column i and finger k of a device centred on x
proc col {x l nf i} { return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}] }
proc fin {x l nf k} { return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.29)}] }
# gate bar over the pads of fingers k1..k2, top (side 1) or bottom (side -1); returns its y
# (the pads of L 0.35 fingers are taller than the bar, so it grows to cover them)
proc gbar {x y w l nf k1 k2 side} {
    set yb [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set half [expr {($l - 0.04) / 2.0}]
    set hh [expr {$l < 0.4 ? 0.165 : 0.115}]
    r m1 [expr {[fin $x $l $nf $k1] - $half}] [expr {$yb - $hh}] \
         [expr {[fin $x $l $nf $k2] + $half}] [expr {$yb + $hh}]
    return $yb
}
# dummy fingers k1..k2 tied to the outer column c (0 or nf) on one side
proc dtie {x y w l nf k1 k2 c side} {
    set yb [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set half [expr {($l - 0.04) / 2.0}]
    set xc [col $x $l $nf $c]
    set xa [expr {min($xc - 0.115, [fin $x $l $nf $k1] - $half)}]
    set xb [expr {max($xc + 0.115, [fin $x $l $nf $k2] + $half)}]
    set hh [expr {$l < 0.4 ? 0.165 : 0.115}]
    r m1 $xa [expr {$yb - $hh}] $xb [expr {$yb + $hh}]
    set yin [expr {$y + $side * ($w / 2.0 - 0.3)}]
    r m1 [expr {$xc - 0.115}] [expr {min($yin, $yb)}] [expr {$xc + 0.115}] [expr {max($yin, $yb)}]
}
# via1 on each column whose net has a track; nets is one name a column, "-" for none
proc sdvias {x l nf nets tracks} {
    set i 0
    foreach net $nets {
        if {[dict exists $tracks $net]} { via1 [col $x $l $nf $i] [dict get $tracks $net] }
        incr i
    }
}
proc ptapring {x1 y1 x2 y2} { box [q $x1]um [q $y1]um [q $x2]um [q $y2]um; sky130::subconn_guard_draw }
proc ntapring {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    suspendall
    tech unlock *
    pushbox
    sky130::guard_ring_draw nsc nsd
    popbox
    tech revert
    resumeall
}
proc res {name x y {more {}} {model sky130_fd_pr__res_high_po_1p41}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$model $name {*}[dict merge \
        [sky130::${model}_defaults] {w 1.41 l 10 nx 1} $more]
    centre $name $x $y 0
}
# via1 on a 0.35 um resistor head, whose m1 is too narrow alone
proc headvia {x y} { r m1 [expr {$x - 0.19}] [expr {$y - 0.25}] [expr {$x + 0.19}] [expr {$y + 0.25}]; via1 $x $y }
proc mim {name x y nx ny} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}[dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $::CU l $::CU nx $nx ny $ny]]
    centre $name $x $y 0
}
proc rep {n item} { return [lrepeat $n $item] }

# trunk x positions
set X(inp) -3.0
set X(inn) 3.0
set X(c2) -1.5
set X(c1) 1.5
set X(tail) 0.0
set X(vssl) -6.0
set X(vssr) 6.0
set X(nb) -28.0
set X(out) 28.0

# ---------------------------------------------------------------- nfet array: MNB, MT1-5, M7A-F
# 12 units of 4 fingers, W 7.5 L 1, a dummy unit and finger at each end; sources and dummies on vss
set NW 7.5
set NL 1
set NF 58
set NY 0.0
mos nsink sky130_fd_pr__nfet_01v8 0 $NY $NW $NL $NF
set order {vss out out out tail tail nb tail tail tail out out out vss}
set nets [list vss]
foreach unit $order { lappend nets vss $unit vss $unit }
lappend nets vss vss
set ntr [dict create vss [expr {$NY - 2.4}] out [expr {$NY - 0.8}] tail [expr {$NY + 0.8}] nb [expr {$NY + 2.4}]]
sdvias 0 $NL $NF $nets $ntr
set x1 [col 0 $NL $NF 0]
set x2 [col 0 $NL $NF $NF]
dict for {net y} $ntr { m2track $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] }
set nbbar [gbar 0 $NY $NW $NL $NF 5 [expr {$NF - 6}] 1]
dtie 0 $NY $NW $NL $NF 0 4 0 1
dtie 0 $NY $NW $NL $NF [expr {$NF - 5}] [expr {$NF - 1}] $NF 1
ptapring -38.8 [expr {$NY - 5.2}] 38.8 [expr {$NY + 5.2}]

# ---------------------------------------------------------------- input pair, common centroid
# two rows of 44 fingers, W 7.5 L 0.5: dummies 2 | A B B A | dummies 2 over the mirror image;
# A = M1 (inp, drain c1), B = M2 (inn, drain c2), 10 fingers a slot, dummies on tail
set PW 7.5
set PL 0.5
set PF 44
set P1 21.55
set P2 11.3
mos pair1 sky130_fd_pr__nfet_01v8_lvt 0 $P1 $PW $PL $PF
mos pair2 sky130_fd_pr__nfet_01v8_lvt 0 $P2 $PW $PL $PF
proc pairnets {slots} {
    set nets {tail tail}
    foreach s $slots {
        set d [expr {$s eq "A" ? "c1" : "c2"}]
        foreach k {0 1 2 3 4} { lappend nets tail $d }
    }
    lappend nets tail tail tail
    return $nets
}
foreach {row y slots side} [list 1 $P1 {A B B A} -1 2 $P2 {B A A B} 1] {
    set tr [dict create c1 [expr {$y + 2.0}] tail $y c2 [expr {$y - 2.0}]]
    set PT($row) $tr
    sdvias 0 $PL $PF [pairnets $slots] $tr
    set x1 [col 0 $PL $PF 0]
    set x2 [col 0 $PL $PF $PF]
    dict for {net ty} $tr { m2track $ty [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] }
    dtie 0 $y $PW $PL $PF 0 1 0 $side
    dtie 0 $y $PW $PL $PF [expr {$PF - 2}] [expr {$PF - 1}] $PF $side
    # outer slots apart, the two middle slots as one bar
    set GB($row,0) [gbar 0 $y $PW $PL $PF 2 11 $side]
    gbar 0 $y $PW $PL $PF 12 31 $side
    gbar 0 $y $PW $PL $PF 32 41 $side
}
# channel between the rows: inp track under row 1, inn track over row 2
set yb1 $GB(1,0)
set yb2 $GB(2,0)
set tinp [expr {$yb1 - 0.7}]
set tinn [expr {$yb2 + 0.7}]
m2track $tinp [expr {[col 0 $PL $PF 0] - 0.3}] [expr {[col 0 $PL $PF $PF] + 0.3}]
m2track $tinn [expr {[col 0 $PL $PF 0] - 0.3}] [expr {[col 0 $PL $PF $PF] + 0.3}]
foreach k {2 32} {
    set xs [expr {([fin 0 $PL $PF $k] + [fin 0 $PL $PF [expr {$k + 9}]]) / 2.0}]
    # row 1 outer slots (A) down to inp; row 2 outer slots (B) up to inn
    r m1 [expr {$xs - 0.13}] $tinp [expr {$xs + 0.13}] $yb1
    via1 $xs $tinp
    r m1 [expr {$xs - 0.13}] $yb2 [expr {$xs + 0.13}] $tinn
    via1 $xs $tinn
}
ptapring -18.6 6.1 18.6 26.75
# row 2 tracks out to the cascodes (c1, c2) and RB (tail)
set px2 [expr {[col 0 $PL $PF $PF] + 0.3}]
m2track [expr {$P2 + 2.0}] $px2 22.0
m2track [expr {$P2 - 2.0}] $px2 21.1
m2track $P2 $px2 38.3

# ---------------------------------------------------------------- cascode pair beside the quad
# dummy | A B B A | dummy, units of 2 fingers W 15 L 0.5; A = M5A (nd, c2), B = M5B (n1, c1);
# dummies on vss, tied at the bottom so that the vcn bar stays clear of them
set CY 16.4
set CW 15
set CL 0.5
set ctr [dict create c2 [expr {$CY - 4.0}] c1 [expr {$CY - 2.0}] vss $CY nd [expr {$CY + 2.0}] n1 [expr {$CY + 4.0}]]
set k 0
foreach u {D A B B A D} {
    set x [expr {22.5 + $k * 2.3}]
    mos casc$k sky130_fd_pr__nfet_01v8_lvt $x $CY $CW $CL 2
    switch $u {
        D { set nets {vss vss vss}; dtie $x $CY $CW $CL 2 0 1 [expr {$k == 0 ? 0 : 2}] -1 }
        A { set nets {c2 nd c2} }
        B { set nets {c1 n1 c1} }
    }
    sdvias $x $CL 2 $nets $ctr
    incr k
}
dict for {net y} $ctr { m2track $y 20.6 35.0 }
m2track $CY 18.6 20.6
mcon 18.6 $CY
via1 18.6 $CY
set vcnbar [expr {$CY + $CW / 2.0 + 0.275}]
r m1 [expr {[fin 24.8 $CL 2 0] - 0.23}] [expr {$vcnbar - 0.115}] [expr {[fin 31.7 $CL 2 1] + 0.23}] [expr {$vcnbar + 0.115}]
# vias sit on stubs above the bar, clear of the columns
set vtop [expr {$vcnbar + 0.35}]
proc stub {x y1 y2} { r m1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
stub [fin 27.1 $CL 2 0] $vcnbar [expr {$vcnbar + 0.55}]
stub [fin 31.7 $CL 2 0] $vcnbar [expr {$vcnbar + 0.55}]
# to the pair's drain tracks
trunk 20.9 [expr {$P2 - 2.2}] [expr {$CY - 3.8}]
via2 20.9 [expr {$P2 - 2.0}]
via2 20.9 [expr {$CY - 4.0}]
trunk 21.8 [expr {$P2 + 1.8}] [expr {$CY - 1.8}]
via2 21.8 [expr {$P2 + 2.0}]
via2 21.8 [expr {$CY - 2.0}]

# ---------------------------------------------------------------- cascode bias: M5D, RB, RVC, MCV
# under the tail MIM column, wired in m1 and m2 only
set DX 36.2
set RVX 41.5
mos m5d sky130_fd_pr__nfet_01v8_lvt $DX $CY 5 0.5 1
# diode: drain column into the top gate pad, the pad up to the vcn line
set dpad [expr {$CY + 2.775}]
r m1 [expr {$DX - 0.23}] [expr {$dpad - 0.115}] [expr {$DX + 0.51}] [expr {$dpad + 0.115}]
r m1 [expr {$DX + 0.28}] [expr {$CY + 2.3}] [expr {$DX + 0.51}] [expr {$dpad + 0.115}]
r m1 [expr {$DX - 0.16}] $dpad [expr {$DX + 0.16}] [expr {$vtop + 0.2}]
via1 $DX $vtop
via1 [fin 31.7 $CL 2 0] $vtop
m2track $vtop [expr {[fin 31.7 $CL 2 0] - 0.2}] [expr {$RVX + 0.13}]
# RB: tail at the bottom, xb at the top to M5D's source
set RBX 38.4
res rb $RBX [expr {$P2 + 3.5}] {w 0.35 l 5} sky130_fd_pr__res_high_po_0p35
headvia $RBX $P2
headvia $RBX [expr {$P2 + 7.0}]
via1 [expr {$DX - 0.395}] [expr {$P2 + 7.0}]
r m2 [expr {$DX - 0.55}] [expr {$P2 + 6.85}] [expr {$RBX + 0.2}] [expr {$P2 + 7.15}]
# RVC: vcn at the top, vcx at the bottom to MCV's gate
set RVY 11.5
res rvc $RVX $RVY {w 0.35 l 20} sky130_fd_pr__res_high_po_0p35
headvia $RVX [expr {$RVY + 11.0}]
headvia $RVX [expr {$RVY - 11.0}]
r m2 [expr {$RVX - 0.13}] [expr {$RVY + 10.8}] [expr {$RVX + 0.13}] [expr {$vtop + 0.25}]
# MCV: gate capacitor on vcx, its columns on the array's vss track
set MCX 51.2
set MCY 0.3
mos mcv sky130_fd_pr__nfet_01v8 $MCX $MCY 10 6 2
set vcxbar [gbar $MCX $MCY 10 6 2 0 1 1]
sdvias $MCX 6 2 {vss vss vss} [dict create vss [expr {$NY - 2.4}]]
m2track [expr {$NY - 2.4}] 37.0 113.2
via1 46.0 $vcxbar
r m2 [expr {$RVX - 0.15}] [expr {$RVY - 11.15}] 46.15 [expr {$RVY - 10.85}]
r m2 45.85 [expr {$RVY - 11.15}] 46.15 $vcxbar
ptapring 44.0 -5.8 58.4 6.5

# ---------------------------------------------------------------- tail MOS cap MCT, sinks RKA, RKB
# under the Miller array, wired in m1 and m2 only
# MCT: 8 fingers W 25 L 5, gate (tail) bar below, every column on a vss track, down in m1 to the array's
set MTX 84.0
set MTY 29.5
mos mct sky130_fd_pr__nfet_01v8_lvt $MTX $MTY 25 5 8
set tailbar [gbar $MTX $MTY 25 5 8 0 7 -1]
set mtr [dict create vss 40.0]
sdvias $MTX 5 8 [rep 9 vss] $mtr
m2track 40.0 [expr {[col $MTX 5 8 0] - 0.3}] 107.3
via1 107.0 40.0
via1 107.0 [expr {$NY - 2.4}]
r m1 106.85 [expr {$NY - 2.55}] 107.15 40.15
ptapring 60.8 15.4 107.2 43.6
# tail: RB's track on to the gate bar, the last step in m1 under c1 and c2
set xg [expr {[fin $MTX 5 8 0] - 1.5}]
m2track $P2 38.3 [expr {$xg + 0.2}]
via1 $xg $P2
r m1 [expr {$xg - 0.15}] [expr {$P2 - 0.15}] [expr {$xg + 0.15}] [expr {$tailbar + 0.1}]
# RKA (c1) and RKB (c2): vss heads on the array's vss track, tops to the cascode tracks
foreach name {rka rkb} x {109.2 112.0} net {c1 c2} {
    res $name $x 21.1 {w 0.35 l 45} sky130_fd_pr__res_high_po_0p35
    headvia $x -2.4
    headvia $x 44.6
    set ty [dict get $ctr $net]
    m2track $ty 35.0 [expr {$x + 0.15}]
    r m2 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] 44.85
}

# ---------------------------------------------------------------- pfet row, one n-well
set YM 36.0
set VDDT [expr {$YM + 4.4}]
# bias mirror: MPC | MPM1 | MPB | MPM2 | MPC, 4 fingers each of W 10 L 1, sources vdd, gate pb
set BW 10
set BF 22
set BX -25.8
mos pbias sky130_fd_pr__pfet_01v8 $BX $YM $BW 1 $BF
set nets {vdd}
foreach net {vcn nb ibias nb vcn} { lappend nets vdd $net vdd $net }
lappend nets vdd vdd
set btr [dict create vdd $VDDT nb [expr {$YM + 1.0}] ibias [expr {$YM - 1.0}] vcn [expr {$YM - 2.8}]]
sdvias $BX 1 $BF $nets $btr
set pbbar [gbar $BX $YM $BW 1 $BF 1 20 1]
dtie $BX $YM $BW 1 $BF 0 0 0 1
dtie $BX $YM $BW 1 $BF 21 21 $BF 1
set bx1 [expr {[col $BX 1 $BF 0] - 0.3}]
set bx2 [expr {[col $BX 1 $BF $BF] + 0.3}]
foreach net {nb ibias vcn} { m2track [dict get $btr $net] $bx1 $bx2 }

# load mirror: dummy | A B B A B A A B | dummy, units of 6 fingers W 12.5 L 0.35; A = M3, B = M4
set LW 12.5
set LL 0.35
set ltr [dict create vdd $VDDT s3 [expr {$YM + 2.8}] nd [expr {$YM + 1.0}] n1 [expr {$YM - 1.0}] s4 [expr {$YM - 2.8}]]
set LX [list -9.035]
foreach j {0 1 2 3 4 5 6 7} { lappend LX [expr {-5.575 + $j * 4.74}] }
lappend LX 31.065
foreach u {D A B B A B A A B D} x $LX k {0 1 2 3 4 5 6 7 8 9} {
    switch $u {
        D {
            mos load$k sky130_fd_pr__pfet_01v8 $x $YM $LW $LL 2 {botc 0}
            dtie $x $YM $LW $LL 2 0 1 [expr {$k == 0 ? 0 : 2}] 1
            sdvias $x $LL 2 {vdd vdd vdd} $ltr
        }
        A {
            mos load$k sky130_fd_pr__pfet_01v8 $x $YM $LW $LL 6 {botc 0}
            sdvias $x $LL 6 {s3 nd s3 nd s3 nd s3} $ltr
        }
        B {
            mos load$k sky130_fd_pr__pfet_01v8 $x $YM $LW $LL 6 {botc 0}
            sdvias $x $LL 6 {s4 n1 s4 n1 s4 n1 s4} $ltr
        }
    }
}
set lx1 [expr {[col -9.035 $LL 2 0] - 0.3}]
set lx2 [expr {[col 31.065 $LL 2 2] + 0.3}]
foreach net {s3 nd n1 s4} { m2track [dict get $ltr $net] $lx1 $lx2 }
set ndbar [expr {$YM + $LW / 2.0 + 0.275}]
r m1 [expr {[fin -5.575 $LL 6 0] - 0.155}] [expr {$ndbar - 0.165}] [expr {[fin 27.605 $LL 6 5] + 0.155}] [expr {$ndbar + 0.165}]

# one vdd track across the row
m2track $VDDT -50.6 $lx2
r nwell -52.6 27.9 34.4 45.5
ntapring -52.0 28.5 33.6 43.6

# ---------------------------------------------------------------- second stage and degeneration resistors
# dummy | M6A M6B M6C M6D | dummy, 12 fingers W 12.5 L 0.35, each on its own RD6; gate bar below
set YM2 52.0
set VDDT2 [expr {$YM2 + 4.4}]
set s6tr [dict create vdd $VDDT2 s6a [expr {$YM2 + 2.6}] s6b [expr {$YM2 + 0.8}] out [expr {$YM2 - 1.0}] \
          s6c [expr {$YM2 - 2.8}] s6d [expr {$YM2 - 4.6}]]
set SX {3.465 8.845 17.425 26.005 34.585 39.965}
foreach x $SX u {D a b c d D} k {0 1 2 3 4 5} {
    if {$u eq "D"} {
        mos st$k sky130_fd_pr__pfet_01v8 $x $YM2 $LW $LL 2 {topc 0}
        dtie $x $YM2 $LW $LL 2 0 1 [expr {$k == 0 ? 0 : 2}] -1
        sdvias $x $LL 2 {vdd vdd vdd} $s6tr
    } else {
        mos st$k sky130_fd_pr__pfet_01v8 $x $YM2 $LW $LL 12 {topc 0}
        set nets [list s6$u]
        foreach i {1 2 3 4 5 6} { lappend nets out s6$u }
        sdvias $x $LL 12 $nets $s6tr
    }
}
set sx1 [expr {[col 3.465 $LL 2 0] - 0.3}]
set sx2 [expr {[col 39.965 $LL 2 2] + 0.3}]
foreach net {vdd out} { m2track [dict get $s6tr $net] $sx1 $sx2 }
set n1bar [expr {$YM2 - $LW / 2.0 - 0.275}]
r m1 [expr {[fin 8.845 $LL 12 0] - 0.155}] [expr {$n1bar - 0.165}] [expr {[fin 34.585 $LL 12 11] + 0.155}] [expr {$n1bar + 0.165}]
r nwell -7.9 43.0 43.0 60.35
ntapring 1.25 43.6 42.2 59.6

# RD3, RD4 over the load, RD6A-D beside the second stage; n-guards on vdd
set RY 52.3
res rd3 -6.0 $RY {n_guard 1}
res rd4 -2.0 $RY {n_guard 1}
res rd6 47.215 $RY {n_guard 1 nx 4 l 5}
set RBOT [expr {$RY - 6.0}]
set RTOP [expr {$RY + 6.0}]
# nearest strip on the lowest track, so that no track passes under another strip's via
set RSX {44.38 46.27 48.16 50.05}
set RSN {s6c s6b s6a s6d}
foreach x $RSX net $RSN {
    set ty [dict get $s6tr $net]
    m2track $ty $sx1 [expr {$x + 0.3}]
    trunk $x [expr {min($ty, $RY - 3.5) - 0.2}] [expr {max($ty, $RY - 3.5) + 0.2}]
    via2 $x $ty
    stack12 $x [expr {$RY - 3.5}]
}
# tops to vdd, over the rings (tied there)
r m1 -8.2 [expr {$RTOP - 0.13}] -6.6 [expr {$RTOP + 0.13}]
mcon -7.315 $RTOP
r m1 -1.4 [expr {$RTOP - 0.13}] 0.2 [expr {$RTOP + 0.13}]
mcon -0.685 $RTOP
r m1 43.8 [expr {$RY + 3.5 - 0.13}] 51.5 [expr {$RY + 3.5 + 0.13}]
mcon 51.365 [expr {$RY + 3.5}]

# ---------------------------------------------------------------- switches: en inverter, bias and stage-2 power-down
# one finger W 1 L 0.15, gate contact on top only; columns run down to their tracks
proc sw {name model x y nets gate tracks gtracks dy} {
    mos $name $model $x $y 1 0.15 1 {botc 0} $dy
    set bottom [expr {$y - 0.68}]
    foreach net $nets xc [list [expr {$x - 0.22}] [expr {$x + 0.22}]] {
        set ty [dict get $tracks $net]
        r m1 [expr {$xc - 0.115}] [expr {$ty - 0.13}] [expr {$xc + 0.115}] [expr {$bottom + 0.1}]
        via1 $xc $ty
    }
    set gy [dict get $gtracks $gate]
    r m1 [expr {$x - 0.13}] [expr {$y + 0.6}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
    via1 $x $gy
}
set SPY 35.0
set sptr [dict create vdd 33.7 enb 33.0 pb 32.3 n1 31.6 ibias 30.9]
set spg [dict create en 36.4 enb 37.1]
sw mip sky130_fd_pr__pfet_01v8 -49.0 $SPY {enb vdd} en $sptr $spg 0.085
sw msu sky130_fd_pr__pfet_01v8 -47.0 $SPY {pb vdd} en $sptr $spg 0.085
sw mso sky130_fd_pr__pfet_01v8 -45.0 $SPY {n1 vdd} en $sptr $spg 0.085
sw msp sky130_fd_pr__pfet_01v8 -43.0 $SPY {pb ibias} enb $sptr $spg 0.085
dict for {net y} $sptr { m2track $y -50.6 -41.5 }
m2track 36.4 -52.9 -41.5
m2track 37.1 -50.6 -41.5
m2track 32.3 -41.5 -34.2
m2track 30.9 -41.5 -33.2
set SNY 14.0
set sntr [dict create vss 12.7 enb 12.0 ibias 11.3 pb 10.6 nb 9.9]
set sng [dict create en 15.4 enb 16.1]
sw min sky130_fd_pr__nfet_01v8 -49.0 $SNY {enb vss} en $sntr $sng 0
sw msn sky130_fd_pr__nfet_01v8 -47.0 $SNY {ibias pb} en $sntr $sng 0
sw msd sky130_fd_pr__nfet_01v8 -45.0 $SNY {nb vss} enb $sntr $sng 0
dict for {net y} $sntr { m2track $y -50.6 -41.5 }
dict for {net y} $sng { m2track $y -50.6 -41.5 }
m2track 9.9 -41.5 -27.7
ptapring -50.3 9.2 -43.8 16.8
# joins
trunk -50.3 33.5 60.8
via2 -50.3 33.7
via2 -50.3 $VDDT
via3 -50.3 60.5
trunk -48.0 11.8 37.3
foreach y {12.0 16.1 33.0 37.1} { via2 -48.0 $y }
trunk -46.0 15.2 36.6
foreach y {15.4 36.4} { via2 -46.0 $y }
trunk -44.0 11.1 31.1
foreach y {11.3 30.9} { via2 -44.0 $y }
trunk -43.0 10.4 32.5
foreach y {10.6 32.3} { via2 -43.0 $y }
trunk -34.5 32.1 [expr {$pbbar + 0.2}]
via2 -34.5 32.3
stack12 -34.5 $pbbar
trunk -33.5 30.7 35.2
via2 -33.5 30.9
via2 -33.5 35.0
trunk -41.8 26.3 31.8
via2 -41.8 31.6
via3 -41.8 26.6
trunk -50.3 -7.8 17.0
via2 -50.3 12.7
stackli -50.3 16.8

# ---------------------------------------------------------------- MIMs: tail column CT1-2, Miller array CC1-4
set CU 23.5
set MX 88.0
set MY 20.0
set TX [expr {$MX - 39.84}]
mim cc $MX $MY 2 2
mim ct $TX $MY 1 2
# CC top plates (c1) joined over the array, bottom plates (out) under it
set ME [expr {$CU + 2.46}]
set MT [expr {$CU + 1.6}]
foreach dx [list [expr {-$CU / 2.0 - 2.26}] [expr {$CU / 2.0 + 0.8}]] {
    r m4 [expr {$MX + $dx - 0.26}] [expr {$MY + $MT - 0.1}] [expr {$MX + $dx + 0.26}] [expr {$MY + $MT + 1.1}]
}
r m4 33.7 [expr {$MY + $MT + 0.5}] [expr {$MX + $CU / 2.0 + 1.06}] [expr {$MY + $MT + 1.1}]
foreach dx [list -0.86 [expr {$CU + 2.2}]] {
    r m4 [expr {$MX + $dx - 0.26}] [expr {$MY - $MT - 0.5}] [expr {$MX + $dx + 0.26}] [expr {$MY - $MT + 0.1}]
}
m4line -5.75 27.7 [expr {$MX + $ME}]
# CT bottom plates (vss) down to the rail in m3, under the out line
r m3 36.0 -7.8 36.4 -4.2
via3 36.2 -7.5

# ---------------------------------------------------------------- trunks
# tail: array drain track, both pair rows, then m4 into the CT top plates
trunk $X(tail) 0.6 24.8
foreach y [list [expr {$NY + 0.8}] $P2 $P1] { via2 $X(tail) $y }
via3 $X(tail) 24.5
m4line 24.5 -0.3 36.5
# nb: array drain track and gate bar, bias mirror drains, MSD
trunk $X(nb) 2.2 37.2
foreach y [list [expr {$NY + 2.4}] 9.9 [expr {$YM + 1.0}]] { via2 $X(nb) $y }
stack12 $X(nb) $nbbar
# out: array sinks, second stage, MIM line
trunk $X(out) -6.05 [expr {$YM2 - 0.8}]
foreach y [list [expr {$NY - 0.8}] [expr {$YM2 - 1.0}]] { via2 $X(out) $y }
via3 $X(out) -5.75
# c1, c2: pair drains of both rows
trunk $X(c2) [expr {$P2 - 2.2}] [expr {$P1 - 1.8}]
foreach y [list [expr {$P2 - 2.0}] [expr {$P1 - 2.0}]] { via2 $X(c2) $y }
trunk $X(c1) [expr {$P2 + 1.8}] [expr {$P1 + 2.2}]
foreach y [list [expr {$P2 + 2.0}] [expr {$P1 + 2.0}]] { via2 $X(c1) $y }
# c1 up to the CC top plates
trunk 34.0 [expr {$CY - 2.2}] [expr {$MY + $MT + 1.0}]
via2 34.0 [expr {$CY - 2.0}]
via3 34.0 [expr {$MY + $MT + 0.8}]
# nd: cascode drain, mirror drain and gate bar
set xd [fin 22.865 $LL 6 4]
trunk $xd [expr {$CY + 1.8}] [expr {$ndbar + 0.55}]
foreach y [list [expr {$CY + 2.0}] [expr {$YM + 1.0}]] { via2 $xd $y }
stub $xd $ndbar [expr {$ndbar + 0.55}]
stack12 $xd [expr {$ndbar + 0.35}]
# n1: cascode drain, mirror output, the MSO line, the M6 gate bar
set xn [fin 26.005 $LL 12 4]
trunk $xn [expr {$CY + 3.8}] [expr {$n1bar - 0.15}]
foreach y [list [expr {$CY + 4.0}] [expr {$YM - 1.0}]] { via2 $xn $y }
via3 $xn 26.6
m4line 26.6 -42.1 [expr {$xn + 0.3}]
stub $xn [expr {$n1bar - 0.55}] $n1bar
stack12 $xn [expr {$n1bar - 0.35}]
# vcn: cascode gate bar to the MPC drains
set xv [fin 27.1 $CL 2 0]
trunk $xv [expr {$vtop - 0.2}] 25.7
stack12 $xv $vtop
via3 $xv 25.5
m4line 25.5 -12.3 [expr {$xv + 0.3}]
trunk -12.0 25.3 [expr {$YM - 2.6}]
via3 -12.0 25.5
via2 -12.0 [expr {$YM - 2.8}]
# inputs, brought to the bottom edge
trunk $X(inp) -8.6 [expr {$tinp + 0.2}]
via2 $X(inp) $tinp
stack12 $X(inp) $yb2
trunk $X(inn) -8.6 [expr {$yb1 + 0.2}]
via2 $X(inn) $tinn
stack12 $X(inn) $yb1
# vss: array sources, both rings
foreach x [list $X(vssl) $X(vssr)] {
    trunk $x -7.8 26.95
    via2 $x [expr {$NY - 2.4}]
    foreach y {-5.2 5.2 6.1 26.75} { stackli $x $y }
    via3 $x -7.5
}
m4line -7.5 -52.0 60.2
via3 -50.3 -7.5
# s3, s4: mirror sources up to their resistors
trunk -6.0 [expr {$YM + 2.6}] [expr {$RBOT + 0.2}]
via2 -6.0 [expr {$YM + 2.8}]
stack12 -6.0 $RBOT
trunk -2.0 [expr {$YM - 3.0}] [expr {$RBOT + 0.2}]
via2 -2.0 [expr {$YM - 2.8}]
stack12 -2.0 $RBOT
# vdd: the rows' tracks, their rings, the resistor tops, the rail
trunk -8.0 [expr {$VDDT - 0.2}] 60.8
via2 -8.0 $VDDT
stackli -8.0 43.6
stack12 -8.0 $RTOP
via3 -8.0 60.5
trunk 0.0 [expr {$RTOP - 0.2}] 60.8
stack12 0.0 $RTOP
via3 0.0 60.5
trunk 41.6 [expr {$VDDT2 - 0.2}] 60.8
via2 41.6 $VDDT2
stackli 41.6 59.6
via3 41.6 60.5
trunk 51.0 [expr {$RY + 3.3}] 60.8
stack12 51.0 [expr {$RY + 3.5}]
via3 51.0 60.5
m4line 60.5 -52.0 52.0

# ---------------------------------------------------------------- ports
proc pin {name layer x y} {
    cbox $x $y 0.2 0.2
    label $name c $layer
    port make
}
pin vdd m4 -51.0 60.5
pin vss m4 -51.0 -7.5
pin inp m3 $X(inp) -8.3
pin inn m3 $X(inn) -8.3
pin out m4 40.0 -5.75
pin ibias m3 -33.5 33.5
pin en m2 -52.6 36.4

select top cell
gds write ota.gds
quit -noprompt
