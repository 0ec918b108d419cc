# bias_driver: the macro, the four drawn blocks placed and wired by hand; writes bias_driver.gds
# and the LEF abstract bias_driver.lef here, from the blocks' GDS in the same folder.
#
# Floorplan: master at the left; in the middle ota at the bottom and pdctl above it; fbnet at the
# right, mirrored so that its line pin faces pdctl's switches. ota's inputs and output and
# fbnet's fb and out plates all face the bottom channel, where fb runs alone on metal 2.
# Left gap: metal 3 tracks from master's pins to ota and pdctl. Right gap: pdctl's switches to
# fbnet, line up and out to the right edge. Supplies on metal 4: a vss ring at the edge over the
# substrate tap ring, a vdd rail inside its top side, and stripes from them where the blocks
# leave metal 4 free. The n-well ring on vdd runs up the right edge, which faces the delay line.
# Lower-left corner at (0, 0).
drc off
gds readonly true
foreach block {master ota fbnet pdctl} { gds read $block.gds }
load bias_driver
source [file join [file dirname [info script]] draw.tcl]
proc stack23 {x y} { via2 $x $y; via3 $x $y }
proc hm2 {y x1 x2} { r m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc vm3 {x y1 y2} { r m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }
proc hm4 {y x1 x2} { r m4 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] }
proc vm4 {x y1 y2} { r m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }

# ---------------------------------------------------------------- blocks
# local bounding boxes, from the block scripts
array set BB {
    master {0 0 98.5 126.0}
    ota    {-52.9 -8.6 113.96 60.955}
    pdctl  {0 0 167.0 128.765}
    fbnet  {-3.0 -0.21 45.86 216.175}
}
# a block's lower-left corner at (x, y); flip h mirrors it left to right
proc place {name x y {flip ""}} {
    box 0um 0um 0um 0um
    getcell $name
    if {$flip eq "h"} { sideways }
    move to [q $x]um [q $y]um
    set ::AT($name) [list $x $y $flip]
    select clear
}
# a block's local point in the macro
proc at {name lx ly} {
    lassign $::AT($name) x y flip
    lassign $::BB($name) bx1 by1 bx2 by2
    if {$flip eq "h"} { set gx [expr {$x + $bx2 - $lx}] } else { set gx [expr {$x + $lx - $bx1}] }
    return [list $gx [expr {$y + $ly - $by1}]]
}
proc ax {name lx} { lindex [at $name $lx 0] 0 }
proc ay {name ly} { lindex [at $name 0 $ly] 1 }

set EDGE 3.0
set EDGER 6.0
set CH 12.0
set GAPL 11.5
set GAPR 5.5
place master $EDGE $EDGE
set XC [expr {$EDGE + 98.5 + $GAPL}]
place ota $XC $CH
set YP [expr {[ay ota 60.955] + 6.0}]
place pdctl $XC $YP
set XF [expr {$XC + 167.0 + $GAPR}]
place fbnet $XF $CH h
set W [expr {[ax fbnet -3.0] + $EDGER}]
set H [expr {[ay fbnet 216.175] + 6.5}]

set yi [ay master 97.0]

# ---------------------------------------------------------------- left gap: master to ota and pdctl
# one metal 3 track a net, metal 2 across
set XM [expr {$EDGE + 98.5}]
set T(vref) [expr {$XM + 1.5}]
set T(pd) [expr {$XM + 3.0}]
set T(ibias) [expr {$XM + 4.5}]
set T(en) [expr {$XM + 6.0}]
set T(itime) [expr {$XM + 7.5}]
set T(fast) [expr {$XM + 9.0}]
# a master pin on metal 2 at local height ly, to its track
proc frommaster {net ly {layer m2}} {
    set y [ay master $ly]
    if {$layer eq "m3"} { via2 [expr {$::XM - 0.25}] $y }
    hm2 $y [expr {$::XM - 0.4}] [expr {$::T($net) + 0.2}]
    via2 $::T($net) $y
    return $y
}
# vref: master's right edge to ota's non-inverting input, through the bottom channel
set y1 [frommaster vref 84.0 m3]
set YVREF [expr {$CH - 3.0}]
vm3 $T(vref) [expr {$YVREF - 0.2}] [expr {$y1 + 0.2}]
set YVREFTOP [expr {$y1 + 0.4}]
via2 $T(vref) $YVREF
lassign [at ota -3.0 -8.3] xinp yinp
hm2 $YVREF [expr {$T(vref) - 0.2}] [expr {$xinp + 0.2}]
via2 $xinp $YVREF
vm3 $xinp [expr {$YVREF - 0.2}] [ay ota -8.2]
# ibias: down the track, then metal 4 into ota to its pin
set y1 [frommaster ibias 90.4]
lassign [at ota -33.5 33.5] xib yib
vm3 $T(ibias) [expr {$yib - 0.2}] [expr {$y1 + 0.2}]
via3 $T(ibias) $yib
hm4 $yib [expr {$T(ibias) - 0.3}] [expr {$xib + 0.3}]
via3 $xib $yib
# itime and fast: master to pdctl's left edge
foreach net {itime fast} lm {73.6 74.6} lp {96.925 54.375} {
    set y1 [frommaster $net $lm]
    lassign [at pdctl 0.2 $lp] xp yp
    vm3 $T($net) [expr {min($y1, $yp) - 0.2}] [expr {max($y1, $yp) + 0.2}]
    via2 $T($net) $yp
    hm2 $yp [expr {$T($net) - 0.2}] [expr {$XC + 0.4}]
}
# en: pdctl's top edge, over to its track, down to ota's left edge
lassign [at pdctl 3.2 128.765] xen yen
set YEN [expr {$yen + 3.0}]
vm3 $xen [expr {$yen - 0.4}] [expr {$YEN + 0.2}]
via2 $xen $YEN
hm2 $YEN [expr {$T(en) - 0.2}] [expr {$xen + 0.2}]
via2 $T(en) $YEN
set yoen [ay ota 36.4]
vm3 $T(en) [expr {$yoen - 0.2}] [expr {$YEN + 0.2}]
via2 $T(en) $yoen
hm2 $yoen [expr {$T(en) - 0.2}] [expr {$XC + 0.4}]
# pd: pdctl's bottom edge, between ota and pdctl, down its track to the bottom edge
lassign [at pdctl 6.2 0.0] xpd ypd
set YPD [expr {$ypd - 3.0}]
vm3 $xpd [expr {$YPD - 0.2}] [expr {$ypd + 0.4}]
via2 $xpd $YPD
hm2 $YPD [expr {$T(pd) - 0.2}] [expr {$xpd + 0.2}]
via2 $T(pd) $YPD
vm3 $T(pd) 2.8 [expr {$YPD + 0.2}]
via2 $T(pd) 3.0

# ---------------------------------------------------------------- bottom channel: fb and out
# fb: ota's inverting input to the CF top plate, alone on metal 2
set YFB [expr {$CH - 5.5}]
lassign [at ota 3.0 -8.3] xinn yinn
vm3 $xinn [expr {$YFB - 0.2}] [ay ota -8.2]
via2 $xinn $YFB
set xfb [ax fbnet 21.68]
hm2 $YFB [expr {$xinn - 0.2}] [expr {$xfb + 0.3}]
stack23 $xfb $YFB
cbox $xfb $YFB 0.6 0.6; paint m3
vm4 $xfb [expr {$YFB - 0.3}] [ay fbnet 1.5]
# out: ota's output under its vss rail, on metal 4 to the CF bottom-plate strip
set YOUT [expr {$CH - 2.0}]
lassign [at ota 31.0 -5.75] xo yo
via3 $xo $yo
vm3 $xo [expr {$YOUT - 0.2}] [expr {$yo + 0.2}]
via3 $xo $YOUT
set xstrip [ax fbnet 37.375]
hm4 $YOUT [expr {$xo - 0.3}] [expr {$xstrip + 0.26}]
r m4 [expr {$xstrip - 0.26}] [expr {$YOUT - 0.3}] [expr {$xstrip + 0.26}] [ay fbnet 2.0]

# ---------------------------------------------------------------- right gap: pdctl's switches
set XP [expr {$XC + 167.0}]
set XFB2 [expr {$XP + 1.0}]
set XLINE [expr {$XP + 5.0}]
# fb: up from the channel to pdctl's CF short
set yp [ay pdctl 47.58]
via2 $XFB2 $YFB
vm3 $XFB2 [expr {$YFB - 0.2}] [expr {$yp + 0.2}]
via2 $XFB2 $yp
hm2 $yp [expr {$XP - 0.4}] [expr {$XFB2 + 0.2}]
# out: pdctl's clamp and bypass into fbnet, onto the CF bottom plate
set yp [ay pdctl 3.8]
hm2 $yp [expr {$XP - 0.4}] [ax fbnet 37.28]
via2 [ax fbnet 37.28] $yp
# line: pdctl's bypass, fbnet's Riso end, over fbnet to the right edge
set yp [ay pdctl 16.43]
hm2 $yp [expr {$XP - 0.4}] [expr {$XLINE + 0.2}]
via2 $XLINE $yp
set YLINE [expr {[ay fbnet 216.175] + 1.2}]
vm3 $XLINE [expr {$yp - 0.2}] [expr {$YLINE + 0.2}]
set yl [ay fbnet 137.4]
via2 $XLINE $yl
hm2 $yl [expr {$XLINE - 0.2}] [expr {$XF + 0.5}]
r m3 [expr {$XLINE - 0.2}] [expr {$YLINE - 0.2}] $W [expr {$YLINE + 0.2}]
# vss shield between fb and line where they run side by side, onto the vss stripe above line
set XSH [expr {$XP + 3.0}]
set ysh1 [expr {[ay pdctl 16.43] - 0.6}]
set ysh2 [expr {[ay pdctl 47.58] + 0.6}]
r m3 [expr {$XSH - 0.15}] $ysh1 [expr {$XSH + 0.15}] $ysh2
r m3 [expr {$XSH - 0.15}] [expr {$ysh2 - 0.4}] [expr {$XSH + 1.0}] $ysh2
via3 [expr {$XSH + 0.8}] [expr {$ysh2 - 0.2}]
# sense: fbnet's pin out to the right edge
set ys [ay fbnet 1.65]
set xs [expr {[ax fbnet -3.0] + 0.5}]
r m2 [expr {$xs - 1.0}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
via2 $xs $ys
r m3 [expr {$xs - 0.2}] [expr {$ys - 0.2}] $W [expr {$ys + 0.2}]

# ---------------------------------------------------------------- supplies
# Metal 4 only: a chip's grid reaches the pins through its metal 5, and the blocks' own metal 5
# (master's and pdctl's stacked MIMs) obstructs x 40 to 278, so the pins stand left and right
# of it. The vss ring covers the outline's edge on metal 4, the vdd rail runs inside its top side.
set RING 1.8
set YVDD [expr {$H - $RING - 0.8}]
set YVDD1 [expr {$YVDD - 1.6}]
set YVSSTOP [expr {$YVDD1 - 0.8}]
r m4 0 0 $W $RING
r m4 0 [expr {$H - $RING}] $W $H
r m4 0 0 $RING $H
r m4 [expr {$W - $RING}] 0 $W $H
r m4 [expr {$RING + 0.8}] $YVDD1 [expr {$W - $RING - 0.8}] $YVDD
set PINS(vss) [list [list 0 0 $RING $H] [list [expr {$W - $RING}] 0 $W $H]]
set PINS(vdd) {}
proc stripe {net x w y1 y2} {
    set rect [list [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2]
    r m4 {*}$rect
    lappend ::PINS($net) $rect
}

# master: both vss rails from the left side of the ring
foreach ly {0.4 124.0} {
    r m4 [expr {$RING - 0.1}] [ay master $ly] [ax master 0.6] [ay master [expr {$ly + 1.6}]]
}
# over master: vdd stripes down from the rail, vss stripes up from master's top rail
set YMT [ay master 126.0]
foreach {net x} {vdd 9.0 vss 18.0 vdd 27.0 vss 36.0} {
    if {$net eq "vdd"} {
        stripe vdd $x 1.6 [expr {$YMT + 2.0}] $YVDD
    } else {
        stripe vss $x 1.6 [expr {$YMT - 2.0}] $YVSSTOP
    }
}

# left gap: vss up from the ring to ota's vss rail, vdd down from the rail to ota's and pdctl's
# vdd rails, split at ibias' metal 4 crossing
set XG [expr {$XC - 1.2}]
lassign [at ota -51.5 -7.5] xov yov
r m4 [expr {$XG - 0.8}] 0 [expr {$XG + 0.8}] [expr {$yib - 0.7}]
r m4 [expr {$XG + 0.6}] [expr {$yov - 0.3}] $xov [expr {$yov + 0.3}]
lassign [at ota -51.5 60.5] xod yod
r m4 [expr {$XG - 0.8}] [expr {$yib + 0.7}] [expr {$XG + 0.8}] $YVDD
r m4 [expr {$XG + 0.6}] [expr {$yod - 0.3}] $xod [expr {$yod + 0.3}]
r m4 [expr {$XG + 0.6}] [ay pdctl 127.165] [ax pdctl 0.6] [ay pdctl 128.765]

# right gap: vss over line's track, into pdctl's vss rail; under out's metal 4 to the ring
set XRG [expr {$XP + 4.4}]
stripe vss $XRG 2.0 [expr {$YOUT + 0.7}] $YVSSTOP
r m4 [ax pdctl 166.4] [ay pdctl 0.0] $XRG [ay pdctl 1.6]
set XJ [expr {$XRG - 0.6}]
via3 $XJ [expr {$YOUT + 1.2}]
vm3 $XJ [expr {$RING / 2.0 - 0.2}] [expr {$YOUT + 1.4}]
via3 $XJ [expr {$RING / 2.0}]

# vss over RF, and a vss track between vref and pd up the left gap
stripe vss [ax fbnet 3.7] 2.0 0 $YVSSTOP
set XVT [expr {($T(vref) + $T(pd)) / 2.0}]
via3 $XVT [expr {$RING / 2.0}]
r m3 [expr {$XVT - 0.15}] [expr {$RING / 2.0}] [expr {$XVT + 0.15}] $YVREFTOP

# a metal 1 to metal 4 stack of two cuts, along a ring's side
proc tie {x y dir} {
    foreach d {-0.35 0.35} {
        if {$dir eq "x"} { set cx [expr {$x + $d}]; set cy $y } else { set cx $x; set cy [expr {$y + $d}] }
        via1 $cx $cy; via2 $cx $cy; via3 $cx $cy
    }
    if {$dir eq "x"} { cbox $x $y 1.3 0.6 } else { cbox $x $y 0.6 1.3 }
    paint m2
    paint m3
}
# positions every PITCH along a side from a to b, none within 2.5 um of a point in keep
proc along {a b pitch keep} {
    set out {}
    for {set v [expr {$a + $pitch / 2.0}]} {$v < $b} {set v [expr {$v + $pitch}]} {
        set clear 1
        foreach k $keep { if {abs($v - $k) < 2.5} { set clear 0 } }
        if {$clear} { lappend out $v }
    }
    return $out
}

# substrate tap ring under the vss ring: li and metal 1 over it, mcon every 2 um, a stack to
# metal 4 every 10 um; the corners' stacks carry metal 2 and 3 to the outline's corners
set D [expr {$RING / 2.0}]
box [q $D]um [q $D]um [q [expr {$W - $D}]]um [q [expr {$H - $D}]]um
sky130::subconn_guard_draw
foreach layer {li m1} {
    r $layer 0 0 $W $RING
    r $layer 0 [expr {$H - $RING}] $W $H
    r $layer 0 0 $RING $H
    r $layer [expr {$W - $RING}] 0 $W $H
}
foreach x [along $D [expr {$W - $D}] 2.0 {}] { mcon $x $D; mcon $x [expr {$H - $D}] }
foreach y [along $D [expr {$H - $D}] 2.0 {}] { mcon $D $y; mcon [expr {$W - $D}] $y }
foreach x [along 10.0 [expr {$W - 10.0}] 10.0 [list $T(pd) $XVT $XJ]] {
    tie $x $D x
    tie $x [expr {$H - $D}] x
}
foreach y [along 10.0 [expr {$H - 10.0}] 10.0 [list $yi]] { tie $D $y y }
foreach y [along 10.0 [expr {$H - 10.0}] 10.0 [list $ys $YLINE]] { tie [expr {$W - $D}] $y y }
foreach {x y} [list $D $D $D [expr {$H - $D}] [expr {$W - $D}] $D [expr {$W - $D}] [expr {$H - $D}]] {
    tie $x $y x
    cbox $x $y $RING $RING
    paint m2
    paint m3
}
# fbnet's rings: metal 1 up to the ring
lassign [at fbnet 0.21 215.88] xt yt
r m1 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$H - $D}]

# n-well ring on vdd up the right edge: n-tap in n-well, strapped like the tap ring, under a
# vdd stripe
set XN [expr {$W - 4.6}]
set YN1 3.0
set YN2 [expr {$YVSSTOP - 1.0}]
r nwell [expr {$XN - 1.1}] $YN1 [expr {$XN + 1.1}] $YN2
r li [expr {$XN - 0.3}] [expr {$YN1 + 0.6}] [expr {$XN + 0.3}] [expr {$YN2 - 0.6}]
r nsd [expr {$XN - 0.2}] [expr {$YN1 + 0.6}] [expr {$XN + 0.2}] [expr {$YN2 - 0.6}]
r nsc [expr {$XN - 0.085}] [expr {$YN1 + 0.8}] [expr {$XN + 0.085}] [expr {$YN2 - 0.8}]
r m1 [expr {$XN - 0.4}] [expr {$YN1 + 0.6}] [expr {$XN + 0.4}] [expr {$YN2 - 0.6}]
foreach y [along [expr {$YN1 + 1.0}] [expr {$YN2 - 1.0}] 2.0 {}] { mcon $XN $y }
foreach y [along [expr {$YN1 + 1.0}] [expr {$YN2 - 1.0}] 10.0 [list $ys $YLINE]] { tie $XN $y y }
stripe vdd $XN 1.6 $YN1 $YVDD

# ---------------------------------------------------------------- pins
# a pin's label covers each of its rectangles, so that the LEF pin is the whole metal
proc pin {name layer rects use class} {
    set n [incr ::PORT]
    foreach rect $rects {
        r $layer {*}$rect
        label $name FreeSans 1 0 0 0 c $layer
        select area label
        port make $n
        port $n use $use
        port $n class $class
        select clear
    }
}
set PORT 0
pin vdd m4 $PINS(vdd) power inout
pin vss m4 $PINS(vss) ground inout
# signal pins on the layer whose direction crosses their edge: metal 3 at the sides, 2 at the bottom
r m2 2.2 [expr {$yi - 0.15}] [expr {$EDGE + 0.4}] [expr {$yi + 0.15}]
via2 2.45 $yi
pin iref m3 [list [list 0 [expr {$yi - 0.2}] 2.65 [expr {$yi + 0.2}]]] analog input
pin pd m2 [list [list [expr {$T(pd) - 0.2}] 0 [expr {$T(pd) + 0.2}] 3.2]] signal input
pin line m3 [list [list [expr {$W - 0.4}] [expr {$YLINE - 0.2}] $W [expr {$YLINE + 0.2}]]] analog output
pin sense m3 [list [list [expr {$W - 0.4}] [expr {$ys - 0.2}] $W [expr {$ys + 0.2}]]] analog input

# ---------------------------------------------------------------- outline and outputs
box 0um 0um [q $W]um [q $H]um
property FIXED_BBOX [box values]
select top cell
foreach use [cellname list childinst bias_driver] {
    select cell $use
    puts "$use [box values]"
}
select clear
puts [format "bias_driver: %.2f x %.2f um, %.0f um2" $W $H [expr {$W * $H}]]
gds write bias_driver.gds
lef write bias_driver -hide
quit -noprompt
