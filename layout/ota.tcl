# ota: two-stage Miller OTA, drawn with the kit's device generators; writes ota.gds here.
#
# Floorplan, bottom to top: nfet bias and sink array, input-pair quad in its guard ring, pfet
# row (bias mirror, load mirror, second stage) in one n-well, degeneration resistors. Switches
# at the left, RZ and the 2 x 2 Miller MIM at the right.
# Wiring: m1 on the device columns, m2 tracks across each block, m3 trunks between blocks,
# m4 for the rails and the MIM plates.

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
proc gbar {x y w l nf k1 k2 side} {
    set yb [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set half [expr {($l - 0.04) / 2.0}]
    r m1 [expr {[fin $x $l $nf $k1] - $half}] [expr {$yb - 0.115}] \
         [expr {[fin $x $l $nf $k2] + $half}] [expr {$yb + 0.115}]
    return $yb
}
# dummy fingers k1..k2 tied to the outer column c (0 or nf) on one side
proc dtie {x y w l nf k1 k2 c side} {
    set yb [expr {$y + $side * ($w / 2.0 + 0.275)}]
    set half [expr {($l - 0.04) / 2.0}]
    set xc [col $x $l $nf $c]
    set xa [expr {min($xc - 0.115, [fin $x $l $nf $k1] - $half)}]
    set xb [expr {max($xc + 0.115, [fin $x $l $nf $k2] + $half)}]
    r m1 $xa [expr {$yb - 0.115}] $xb [expr {$yb + 0.115}]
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
proc res {name x y {more {}}} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name {*}[dict merge \
        [sky130::sky130_fd_pr__res_high_po_1p41_defaults] {w 1.41 l 10 nx 1} $more]
    centre $name $x $y 0
}
proc rep {n item} { return [lrepeat $n $item] }

# trunk x positions
set X(inp) -3.0
set X(inn) 3.0
set X(nd) -1.5
set X(n1) 1.5
set X(tail) 0.0
set X(vssl) -6.0
set X(vssr) 6.0
set X(nb) -28.0
set X(out) 28.0

# ---------------------------------------------------------------- nfet array: MNB, MT1-4, M7A-H
# 13 units of 4 fingers, W 7.5 L 1, one dummy finger at each end; sources and dummies on vss
set NW 7.5
set NL 1
set NF 54
set NY 0.0
mos nsink sky130_fd_pr__nfet_01v8 0 $NY $NW $NL $NF
set order {out out out out tail tail nb tail tail out out out out}
set nets [list vss]
foreach unit $order { lappend nets vss $unit vss $unit }
lappend nets vss vss
set ntr [dict create vss [expr {$NY - 2.4}] out [expr {$NY - 0.8}] tail [expr {$NY + 0.8}] nb [expr {$NY + 2.4}]]
sdvias 0 $NL $NF $nets $ntr
set x1 [col 0 $NL $NF 0]
set x2 [col 0 $NL $NF $NF]
dict for {net y} $ntr { m2track $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] }
set nbbar [gbar 0 $NY $NW $NL $NF 1 [expr {$NF - 2}] 1]
dtie 0 $NY $NW $NL $NF 0 0 0 1
dtie 0 $NY $NW $NL $NF [expr {$NF - 1}] [expr {$NF - 1}] $NF 1
ptapring -36.2 [expr {$NY - 5.2}] 36.2 [expr {$NY + 5.2}]

# ---------------------------------------------------------------- input pair, common centroid
# two rows of 44 fingers, W 7.5 L 0.5: dummies 2 | A B B A | dummies 2 over the mirror image;
# A = M1 (inp, drain n1), B = M2 (inn, drain nd), 10 fingers a slot, dummies on tail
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
        set d [expr {$s eq "A" ? "n1" : "nd"}]
        foreach k {0 1 2 3 4} { lappend nets tail $d }
    }
    lappend nets tail tail tail
    return $nets
}
foreach {row y slots side} [list 1 $P1 {A B B A} -1 2 $P2 {B A A B} 1] {
    set tr [dict create n1 [expr {$y + 2.0}] tail $y nd [expr {$y - 2.0}]]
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

# ---------------------------------------------------------------- pfet row, one n-well
set YM 36.0
set VDDT [expr {$YM + 4.4}]
# bias mirror: MPM1 | MPB | MPM2, 4 fingers each of W 10 L 1, sources vdd, gate pb
set BW 10
set BF 14
set BX -27.41
mos pbias sky130_fd_pr__pfet_01v8 $BX $YM $BW 1 $BF
set nets {vdd vdd nb vdd nb vdd ibias vdd ibias vdd nb vdd nb vdd vdd}
set btr [dict create vdd $VDDT nb [expr {$YM + 1.0}] ibias [expr {$YM - 1.0}]]
sdvias $BX 1 $BF $nets $btr
set pbbar [gbar $BX $YM $BW 1 $BF 1 12 1]
dtie $BX $YM $BW 1 $BF 0 0 0 1
dtie $BX $YM $BW 1 $BF 13 13 $BF 1
set bx1 [expr {[col $BX 1 $BF 0] - 0.3}]
set bx2 [expr {[col $BX 1 $BF $BF] + 0.3}]
m2track [dict get $btr nb] $bx1 $bx2
m2track [dict get $btr ibias] $bx1 $bx2

# load mirror: dummy | A B B A B A A B | dummy, units of 2 fingers W 12.5 L 1; A = M3, B = M4
set LW 12.5
set ltr [dict create vdd $VDDT s3 [expr {$YM + 2.8}] nd [expr {$YM + 1.0}] n1 [expr {$YM - 1.0}] s4 [expr {$YM - 2.8}]]
set k 0
foreach u {D A B B A B A A B D} {
    set x [expr {($k - 4.5) * 3.4}]
    mos load$k sky130_fd_pr__pfet_01v8 $x $YM $LW 1 2
    switch $u {
        D { set nets {vdd vdd vdd}; dtie $x $YM $LW 1 2 0 1 [expr {$k == 0 ? 0 : 2}] 1 }
        A { set nets {s3 nd s3} }
        B { set nets {s4 n1 s4} }
    }
    sdvias $x 1 2 $nets $ltr
    incr k
}
set lx1 [expr {[col -15.3 1 2 0] - 0.3}]
set lx2 [expr {[col 15.3 1 2 2] + 0.3}]
foreach net {s3 nd n1 s4} { m2track [dict get $ltr $net] $lx1 $lx2 }
set ndbar [expr {$YM + $LW / 2.0 + 0.275}]
r m1 [expr {[fin -11.9 1 2 0] - 0.48}] [expr {$ndbar - 0.115}] [expr {[fin 11.9 1 2 1] + 0.48}] [expr {$ndbar + 0.115}]

# second stage: dummy | M6A M6B M6C M6D | dummy, 6 fingers W 12.5 L 0.75, each on its own RD6
set SL 0.75
set s6tr [dict create vdd $VDDT s6a [expr {$YM + 2.6}] s6b [expr {$YM + 0.8}] out [expr {$YM - 1.0}] \
          s6c [expr {$YM - 2.8}] s6d [expr {$YM - 4.6}]]
set SX {21.185 26.235 33.365 40.495 47.625 52.675}
foreach x $SX u {D a b c d D} k {0 1 2 3 4 5} {
    if {$u eq "D"} {
        mos st$k sky130_fd_pr__pfet_01v8 $x $YM $LW $SL 2
        dtie $x $YM $LW $SL 2 0 1 [expr {$k == 0 ? 0 : 2}] 1
        sdvias $x $SL 2 {vdd vdd vdd} $s6tr
    } else {
        mos st$k sky130_fd_pr__pfet_01v8 $x $YM $LW $SL 6
        sdvias $x $SL 6 [list s6$u out s6$u out s6$u out s6$u] $s6tr
    }
}
set sx1 [expr {[col 21.185 $SL 2 0] - 0.3}]
set sx2 [expr {[col 52.675 $SL 2 2] + 0.3}]
foreach net {s6a s6b out s6c s6d} { m2track [dict get $s6tr $net] $sx1 $sx2 }
set n1bar [expr {$YM + $LW / 2.0 + 0.275}]
r m1 [expr {[fin 26.235 $SL 6 0] - 0.355}] [expr {$n1bar - 0.115}] [expr {[fin 47.625 $SL 6 5] + 0.355}] [expr {$n1bar + 0.115}]

# one vdd track across the row
m2track $VDDT [expr {$bx1 - 14.0}] $sx2
# n-well over the pfet row and the switches, its tap ring
r nwell -52.6 27.9 56.1 45.5
ntapring -52.0 28.5 55.5 43.6

# ---------------------------------------------------------------- degeneration resistors, in n-well on vdd
set RY 53.0
res rd3 -8.0 $RY {n_guard 1}
res rd4 8.0 $RY {n_guard 1}
res rd6 37.0 $RY {n_guard 1 nx 4}
set RBOT [expr {$RY - 6.0}]
set RTOP [expr {$RY + 6.0}]
set RSX {34.165 36.055 37.945 39.835}
# tops to vdd, over the rings (tied there)
r m1 -10.2 [expr {$RTOP - 0.13}] -8.6 [expr {$RTOP + 0.13}]
mcon -9.315 $RTOP
r m1 8.6 [expr {$RTOP - 0.13}] 10.2 [expr {$RTOP + 0.13}]
mcon 9.315 $RTOP
r m1 33.6 [expr {$RTOP - 0.13}] 42.7 [expr {$RTOP + 0.13}]
mcon 41.15 $RTOP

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
trunk -50.3 33.5 40.6
via2 -50.3 33.7
via2 -50.3 $VDDT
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
trunk -41.8 27.2 31.8
via2 -41.8 31.6
via3 -41.8 27.5
m4line 27.5 -42.1 1.8
via3 $X(n1) 27.5
trunk -50.3 -7.8 17.0
via2 -50.3 12.7
stackli -50.3 16.8

# ---------------------------------------------------------------- zero resistor RZ and the Miller MIM, 2 x 2 units
res rz 58.6 36.0
set CU 23.5
set MX 88.0
set MY 20.0
box [q $MX]um [q $MY]um [q $MX]um [q $MY]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w $CU l $CU nx 2 ny 2]]
centre cc $MX $MY 0
# top plates (cz) joined over the array, bottom plates (out) under it
set ME [expr {$CU + 2.46}]
set MT [expr {$CU + 1.6}]
foreach dx [list [expr {-$CU / 2.0 - 2.26}] [expr {$CU / 2.0 + 0.8}]] {
    r m4 [expr {$MX + $dx - 0.26}] [expr {$MY + $MT - 0.1}] [expr {$MX + $dx + 0.26}] [expr {$MY + $MT + 1.1}]
}
r m4 58.3 [expr {$MY + $MT + 0.5}] [expr {$MX + $CU / 2.0 + 1.06}] [expr {$MY + $MT + 1.1}]
foreach dx [list -0.86 [expr {$CU + 2.2}]] {
    r m4 [expr {$MX + $dx - 0.26}] [expr {$MY - $MT - 0.5}] [expr {$MX + $dx + 0.26}] [expr {$MY - $MT + 0.1}]
}
m4line -5.75 27.7 [expr {$MX + $ME}]
# RZ: n1 on top, cz below, its ring on vss
m2track 44.5 1.3 58.85
r m2 58.47 42.0 58.73 44.5
via1 58.6 42.0
via1 58.6 30.0
via2 58.6 30.0
via3 58.6 30.0
r m3 58.3 29.7 58.9 30.3
r m4 58.3 29.7 58.9 [expr {$MY + $MT + 1.1}]
trunk 59.87 -7.8 36.2
stackli 59.87 36.0
# M6 gate bar to the n1 line
via1 30.5 $n1bar
r m2 30.37 $n1bar 30.63 44.5

# ---------------------------------------------------------------- trunks
# tail
trunk $X(tail) 0.6 21.75
foreach y [list [expr {$NY + 0.8}] $P2 $P1] { via2 $X(tail) $y }
# nb: array drain track and gate bar, bias mirror drains, MSD
trunk $X(nb) 2.2 37.2
foreach y [list [expr {$NY + 2.4}] 9.9 [expr {$YM + 1.0}]] { via2 $X(nb) $y }
stack12 $X(nb) $nbbar
# out: array sinks, second stage, MIM line
trunk $X(out) -6.05 35.2
foreach y [list [expr {$NY - 0.8}] [expr {$YM - 1.0}]] { via2 $X(out) $y }
via3 $X(out) -5.75
# nd: pair drains B, mirror drain and gate bar
trunk $X(nd) [expr {$P2 - 2.2}] [expr {$ndbar + 0.2}]
foreach y [list [expr {$P2 - 2.0}] [expr {$P1 - 2.0}] [expr {$YM + 1.0}]] { via2 $X(nd) $y }
stack12 $X(nd) $ndbar
# n1: pair drains A, mirror output, the line to M6 and RZ
trunk $X(n1) [expr {$P2 + 1.8}] 44.7
foreach y [list [expr {$P2 + 2.0}] [expr {$P1 + 2.0}] [expr {$YM - 1.0}] 44.5] { via2 $X(n1) $y }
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
via3 59.87 -7.5
# s3, s4, s6a-d: mirror and second-stage sources up to their resistors
trunk -8.0 [expr {$YM + 2.6}] [expr {$RBOT + 0.2}]
via2 -8.0 [expr {$YM + 2.8}]
stack12 -8.0 $RBOT
trunk 8.0 [expr {$YM - 3.0}] [expr {$RBOT + 0.2}]
via2 8.0 [expr {$YM - 2.8}]
stack12 8.0 $RBOT
foreach x $RSX net {s6a s6b s6c s6d} {
    set ty [dict get $s6tr $net]
    trunk $x [expr {$ty - 0.2}] [expr {$RBOT + 0.2}]
    via2 $x $ty
    stack12 $x $RBOT
}
# vdd: the row's track, its ring, the resistor tops, the rail
foreach x {-10.0 10.0 42.5} {
    trunk $x [expr {$VDDT - 0.2}] 60.8
    via2 $x $VDDT
    stackli $x 43.6
    stack12 $x $RTOP
    via3 $x 60.5
}
m4line 60.5 -52.0 45.0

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
