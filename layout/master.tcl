# master: cascoded diode, its two mirrors, the reference filter; writes master.gds here.
#
# Floorplan: on the left the devices in one p-tap ring (mirror row with dummies, cascodes above
# it, R0, RL, MSW) over RF folded into 34 strips of 62.5 um; on the right C1 as 2 x 4 stacked
# MIM pairs of 28.4 um, m3-m4 under m4-m5 on a shared m4 plate.
# Wiring: m1 on the device columns, m2 tracks, m3 trunks; m2 under C1 to the right edge;
# m4 for the vss rails and the vref plate. Lower-left corner at (0, 0); metal 5 over C1 only.

drc off
load master
source [file join [file dirname [info script]] draw.tcl]
proc stack12 {x y} { via1 $x $y; via2 $x $y }
proc stackli {x y} { mcon $x $y; via1 $x $y; via2 $x $y }
# m3 landing of a via stack, at its minimum area
proc m3pad {x y} { cbox $x $y 0.6 0.6; paint m3 }
proc hm2 {y x1 x2} { r m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vm2 {x y1 y2} { r m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
proc vm3 {x y1 y2} { r m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# one generator call, the cell centred on (x, y)
proc gen {name device x y params} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    lassign [box values] x1 y1 x2 y2
    set u $::sw
    select cell $name
    move to [q [expr {$x1 * $u + $x - ($x1 + $x2) / 2.0 * $u}]]um \
        [q [expr {$y1 * $u + $y - ($y1 + $y2) / 2.0 * $u}]]um
    select clear
}
proc mos {name model x y w l nf} {
    gen $name $model $x $y [list w $w l $l nf $nf guard 0]
}
# source/drain column i and finger k of a device centred on x
proc col {x l nf i} { return [expr {$x + ($i - $nf / 2.0) * ($l + 0.29)}] }
proc fin {x l nf k} { return [expr {$x + ($k - ($nf - 1) / 2.0) * ($l + 0.29)}] }
# top gate pads of fingers k1..k2 joined in m1, its top raised to y2; returns the pad centre
proc gbar {x y w l nf k1 k2 {y2 0}} {
    set yb [expr {$y + $w / 2.0 + 0.275}]
    set half [expr {max(0.155, ($l - 0.04) / 2.0)}]
    r m1 [expr {[fin $x $l $nf $k1] - $half}] [expr {$yb - 0.115}] \
         [expr {[fin $x $l $nf $k2] + $half}] [expr {max($yb + 0.115, $y2)}]
    return $yb
}
# dummy finger tied at its top to column c
proc dtie {x y w l nf c} {
    set yb [expr {$y + $w / 2.0 + 0.275}]
    set xc [col $x $l $nf $c]
    set xf [fin $x $l $nf [expr {min($c, $nf - 1)}]]
    set half [expr {($l - 0.04) / 2.0}]
    r m1 [expr {min($xc - 0.115, $xf - $half)}] [expr {$yb - 0.115}] \
         [expr {max($xc + 0.115, $xf + $half)}] [expr {$yb + 0.115}]
    r m1 [expr {$xc - 0.115}] [expr {$y + $w / 2.0 - 0.3}] [expr {$xc + 0.115}] $yb
}
proc ptapring {x1 y1 x2 y2} { box [q $x1]um [q $y1]um [q $x2]um [q $y2]um; sky130::subconn_guard_draw }
# via1 on a resistor's end contact
proc rvia {x y} { r m1 [expr {$x - 0.175}] [expr {$y - 0.3}] [expr {$x + 0.175}] [expr {$y + 0.3}]; via1 $x $y }

# block outline and ports, in the schematic's order
set W 98.5
set H 126.0
set ports {iref 1 vg 2 vref 3 vcasc 4 ibias 5 itime 6 fast 7 vss 8}

# ---------------------------------------------------------------- mirror row
# dummy | MM | MB4..MB1 | MT10..MT1 | dummy, L 1, tops aligned, drains to the right;
# the two stacks are one diffusion each, their inner nodes left unwired
set YT 84.0
set ML 1
set row {
    dl 4.79 5.0 1
    mm 7.07 5.0 1
    mb 11.285 5.6 4
    mt 21.305 5.7 10
    dr 29.39 5.7 1
}
foreach {name x w nf} $row {
    mos $name sky130_fd_pr__nfet_01v8 $x [expr {$YT - $w / 2.0}] $w $ML $nf
    set D($name) [list $x [expr {$YT - $w / 2.0}] $w $nf]
}
proc rcol {name i} { lassign $::D($name) x y w nf; return [col $x $::ML $nf $i] }
# vss track: sources, dummies; drains up to the cascodes
set YVSS 79.8
set YDRN 83.4
foreach {name i} {dl 0 dl 1 mm 0 mb 0 mt 0 dr 0 dr 1} { via1 [rcol $name $i] $YVSS }
hm2 $YVSS 1.0 [expr {[rcol dr 1] + 0.2}]
foreach name {dl dr} c {0 1} {
    lassign $D($name) x y w nf
    dtie $x $y $w $ML $nf $c
}
# gate bars: vg over MM and MT, vref over MB
set YG [expr {$YT + 0.275}]
foreach {x nf} {7.07 1 11.285 4 21.305 10} {
    r m1 [expr {[fin $x $ML $nf 0] - 0.48}] [expr {$YG - 0.115}] \
         [expr {[fin $x $ML $nf [expr {$nf - 1}]] + 0.48}] [expr {$YG + 0.325}]
}
set YG [expr {$YG + 0.105}]

# ---------------------------------------------------------------- cascodes, bottoms at 86
set YC 86.0
set WCT 1.7
mos mc sky130_fd_pr__nfet_01v8 7.5 [expr {$YC + 2.5}] 5 0.5 4
set XCB 15.5
mos mcb sky130_fd_pr__nfet_01v8_lvt $XCB [expr {$YC + 2.5}] 5 0.5 8
mos mct sky130_fd_pr__nfet_01v8 27.5 [expr {$YC + $WCT / 2.0}] $WCT 0.35 1
# MC: sources nm, drains vg
foreach i {0 2 4} { via1 [col 7.5 0.5 4 $i] 86.6 }
foreach i {1 3} { via1 [col 7.5 0.5 4 $i] 90.4 }
hm2 86.6 5.77 9.23
hm2 90.4 6.55 10.7
set xnm [rcol mm 1]
via1 $xnm $YDRN
vm2 $xnm $YDRN 86.6
# MCB: sources nb, straight above MB1's drain; drains ibias
set xnb [rcol mb 4]
via1 $xnb $YDRN
vm2 $xnb $YDRN 86.6
foreach i {0 2 4 6 8} { via1 [col $XCB 0.5 8 $i] 86.6 }
foreach i {1 3 5 7} { via1 [col $XCB 0.5 8 $i] 90.4 }
hm2 86.6 [expr {[col $XCB 0.5 8 0] - 0.15}] [expr {[col $XCB 0.5 8 8] + 0.15}]
# MCT: source nt, drain itime
set xnt [rcol mt 10]
set xmct0 [col 27.5 0.35 1 0]
set xmct1 [col 27.5 0.35 1 1]
set ymct [expr {$YC + 0.6}]
via1 $xnt $YDRN
via1 $xmct0 $ymct
vm2 $xmct0 $YDRN $ymct
hm2 $YDRN $xmct0 $xnt
stack12 $xmct1 $ymct
# gates: MC on iref, MCT on vcasc, MCB on vref
set YVC 94.0
set YIR 97.0
gbar 7.5 [expr {$YC + 2.5}] 5 0.5 4 0 3
r m1 7.37 91.16 7.63 [expr {$YIR + 0.2}]
via1 7.5 $YIR
gbar 27.5 [expr {$YC + $WCT / 2.0}] $WCT 0.35 1 0 0 [expr {$YVC + 0.2}]
# MCT's bottom pad grown to the m1 minimum area
r m1 27.345 [expr {$YC - 0.6}] 27.655 [expr {$YC - 0.16}]
via1 27.5 $YVC
# MCB's bottom pads joined to the MB bar, its top pads up to a vref track at YCR
set YCR 92.5
r m1 [expr {[fin $XCB 0.5 8 0] - 0.23}] [expr {$YC - 0.39}] \
     [expr {[fin $XCB 0.5 8 7] + 0.23}] [expr {$YC - 0.16}]
r m1 13.07 [expr {$YG - 0.1}] 13.33 [expr {$YC - 0.16}]
gbar $XCB [expr {$YC + 2.5}] 5 0.5 8 0 7
r m1 [expr {$XCB - 0.13}] [expr {$YC + 5.16}] [expr {$XCB + 0.13}] [expr {$YCR + 0.2}]
via1 $XCB $YCR

# ---------------------------------------------------------------- R0 (iref to vg) and RL (iref to vcasc)
gen r0 sky130_fd_pr__res_high_po_0p35 4.5 [expr {$YIR + 7.0}] {l 12 nx 1}
gen rl sky130_fd_pr__res_high_po_0p35 16.5 [expr {$YVC + 1.5}] {l 1 nx 1}
rvia 4.5 $YIR
rvia 4.5 [expr {$YIR + 14.0}]
rvia 16.5 $YVC
rvia 16.5 $YIR
hm2 $YVC 16.35 27.65
hm2 $YIR 0.0 16.65

# ---------------------------------------------------------------- MSW: shared drain on vref
# its two gate pads sit at opposite ends (L 0.15), joined by an m1 loop on the right
set SX 31.0
set SY 114.0
mos msw sky130_fd_pr__nfet_01v8_lvt $SX $SY 2 0.15 2
set s0 [expr {$SX - 0.48}]
set s2 [expr {$SX + 0.48}]
via1 $s0 114.6
via1 $s2 114.6
r m2 [expr {$s0 - 0.16}] 114.45 [expr {$s2 + 0.16}] 114.75
via1 $SX 113.4
r m1 [expr {$SX - 0.385}] 112.61 32.36 112.84
r m1 32.0 112.61 32.36 115.39
r m1 [expr {$SX + 0.095}] 115.16 32.36 115.39
stack12 32.18 114.0

# device ring, tied to the vss track and the top rail
ptapring 2.2 76.2 33.4 121.4
stackli 2.2 $YVSS
m3pad 2.2 $YVSS
foreach x {8.0 27.0} { stackli $x 121.4; m3pad $x 121.4; via3 $x 121.4; r m4 [expr {$x - 0.3}] 121.2 [expr {$x + 0.3}] $H }

# ---------------------------------------------------------------- RF: RF1..RF32 in 34 strips, a dummy at each edge
# strip k centred at RX - 13.695 + 0.83 k, end contacts 32.25 um above and below RY
set RX 17.8
set RY 37.6
gen rf sky130_fd_pr__res_high_po_0p35 $RX $RY {l 62.5 nx 34 viagt 100 viagb 100}
proc sx {k} { expr {$::RX - 13.695 + 0.83 * $k} }
set rtop [expr {$RY + 32.25}]
set rbot [expr {$RY - 32.25}]
# dummies tied to the ring with li at both ends
foreach yc [list $rtop $rbot] {
    r li [expr {$RX - 14.52}] [expr {$yc - 0.6}] [expr {[sx 0] + 0.175}] [expr {$yc + 0.6}]
    r li [expr {[sx 33] - 0.175}] [expr {$yc - 0.6}] [expr {$RX + 14.52}] [expr {$yc + 0.6}]
}
# serpentine: 1-2 at the bottom, 2-3 at the top, ...; vg at the top of 1, vref at the top of 32
for {set k 1} {$k < 32} {incr k} {
    set yc [expr {$k % 2 ? $rbot : $rtop}]
    r m1 [expr {[sx $k] - 0.125}] [expr {$yc - 0.45}] [expr {[sx [expr {$k + 1}]] + 0.125}] [expr {$yc + 0.45}]
}
rvia [sx 1] $rtop
rvia [sx 32] $rtop
# ring to the bottom rail
r m1 [expr {$RX - 0.3}] [expr {$RY - 34.15}] [expr {$RX + 0.3}] [expr {$RY - 33.65}]
set y [expr {$RY - 33.9}]
stack12 $RX $y; m3pad $RX $y; via3 $RX $y
r m4 [expr {$RX - 0.3}] 0 [expr {$RX + 0.3}] [expr {$RY - 33.65}]

# ---------------------------------------------------------------- C1: 2 x 4 stacked MIM pairs of 28.4 um
# per unit: cap_mim_m3_1 (m3 vss, capm to m4 vref) under cap_mim_m3_2 (m4 vref, capm2 to m5 vss),
# both contacts 0.2 inside the cap; m3, m4 and m5 are whole plates; m3 and m5 reach the vss rails
set CU 28.4
set CS 1.2
set CX0 37.5
set CY0 4.0
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set x1 [expr {$CX0 + $i * ($CU + $CS)}]
        set y1 [expr {$CY0 + $j * ($CU + $CS)}]
        set x2 [expr {$x1 + $CU}]
        set y2 [expr {$y1 + $CU}]
        r mimcap $x1 $y1 $x2 $y2
        r mimcap2 $x1 $y1 $x2 $y2
        r mimcc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        r mim2cc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
}
set CX1 [expr {$CX0 + 2 * $CU + $CS}]
set CY1 [expr {$CY0 + 4 * $CU + 3 * $CS}]
# vref plate, reaching left to the vref stacks and right to the pin
r m4 34.5 [expr {$CY0 - 0.2}] [expr {$W - 0.5}] [expr {$CY1 + 0.2}]
# vss plates: m3 below, m5 above, each down to both rails
r m3 [expr {$CX0 - 0.2}] 0.5 [expr {$CX1 + 0.2}] [expr {$H - 0.5}]
r m5 [expr {$CX0 - 0.2}] 0.2 [expr {$CX1 + 0.2}] [expr {$H - 0.2}]
for {set x [expr {$CX0 + 1.0}]} {$x < $CX1 - 0.5} {set x [expr {$x + 3.0}]} {
    foreach y [list 1.2 [expr {$H - 1.2}]] {
        via3 $x $y
        cbox $x $y 1.18 1.18; sky130::via4_draw
    }
}

# ---------------------------------------------------------------- nets between the parts
# vg: R0 top, MC drains, MM and MT gate bars (m3 over the MB bar), MSW sources, RF1 top
set YVG 116.5
vm2 4.5 [expr {$YIR + 14.0}] $YVG
r m2 4.3 [expr {$YVG - 0.2}] [expr {$s0 + 0.15}] [expr {$YVG + 0.2}]
vm2 $s0 114.45 $YVG
set YRG [expr {$rtop + 1.0}]
vm3 10.5 [expr {$YRG - 0.2}] [expr {$YVG + 0.2}]
r m3 6.87 [expr {$YG - 0.2}] 16.2 [expr {$YG + 0.2}]
stack12 7.07 $YG
stack12 16.0 $YG
foreach y [list 90.4 $YVG $YRG] { via2 10.5 $y }
hm2 $YRG [expr {[sx 1] - 0.15}] 10.65
vm2 [sx 1] $rtop $YRG
# vref: MSW drain, MCB and MB gates, RF32 top up to the C1 plate
hm2 113.4 $SX 35.15
hm2 $rtop [expr {[sx 32] - 0.15}] 35.15
hm2 $YCR [expr {$XCB - 0.15}] 35.15
foreach y [list 113.4 $YCR $rtop] { via2 35.0 $y; m3pad 35.0 $y; via3 35.0 $y }
set YVR 84.0
via3 [expr {$W - 0.9}] $YVR
r m3 [expr {$W - 1.3}] [expr {$YVR - 0.4}] $W [expr {$YVR + 0.4}]
# ibias: m2 under C1 to the right edge
hm2 90.4 [expr {[col $XCB 0.5 8 1] - 0.15}] $W
# itime and fast: down in m3 between the device ring and RF, then m2 under C1
set YIT 73.6
set YFA 74.6
vm3 $xmct1 [expr {$YIT - 0.2}] [expr {$ymct + 0.2}]
via2 $xmct1 $YIT
hm2 $YIT [expr {$xmct1 - 0.2}] $W
vm3 32.18 [expr {$YFA - 0.2}] 114.2
via2 32.18 $YFA
hm2 $YFA 31.98 $W
# vcasc and vg up to the top edge
via2 20.0 $YVC
vm3 20.0 $YVC $H
via2 24.0 $YVG
vm3 24.0 $YVG $H

# ---------------------------------------------------------------- vss: rails, left trunk, ties
r m4 0 0 $W 2.4
r m4 0 [expr {$H - 2.4}] $W $H
r m4 0.5 0 1.5 $H
r m3 0.8 [expr {$YVSS - 0.2}] 1.2 [expr {$YVSS + 0.2}]
r m2 0.8 [expr {$YVSS - 0.2}] 1.2 [expr {$YVSS + 0.2}]
via2 1.0 $YVSS
m3pad 1.0 $YVSS
via3 1.0 $YVSS

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [dict get $::ports $name]
}
pin iref m2 0 [expr {$YIR - 0.15}] 0.5 [expr {$YIR + 0.15}]
pin vg m3 23.8 [expr {$H - 0.5}] 24.2 $H
pin vref m3 [expr {$W - 0.5}] [expr {$YVR - 0.4}] $W [expr {$YVR + 0.4}]
pin vcasc m3 19.8 [expr {$H - 0.5}] 20.2 $H
pin ibias m2 [expr {$W - 0.5}] 90.25 $W 90.55
pin itime m2 [expr {$W - 0.5}] [expr {$YIT - 0.15}] $W [expr {$YIT + 0.15}]
pin fast m2 [expr {$W - 0.5}] [expr {$YFA - 0.15}] $W [expr {$YFA + 0.15}]
pin vss m4 [expr {$W / 2.0 - 0.5}] 0 [expr {$W / 2.0 + 0.5}] 2.4

select top cell
gds write master.gds
quit -noprompt
