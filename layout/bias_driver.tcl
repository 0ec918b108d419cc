# bias_driver: the macro, the four drawn blocks placed and wired by hand; writes bias_driver.gds
# and the LEF abstract bias_driver.lef here, from the blocks' GDS in the same folder.
#
# Floorplan: master at the left; in the middle ota at the bottom and pdctl above it; fbnet at the
# right, mirrored so that its line pin faces pdctl's switches. ota's inputs and output and
# fbnet's fb and out plates all face the bottom channel, where fb runs alone on metal 2.
# Left gap: metal 3 tracks from master's pins to ota and pdctl. Right gap: pdctl's switches to
# fbnet, line up and out to the right edge. Supplies: metal 5, vss along the bottom edge,
# vdd along the top edge, each with one riser to the blocks' metal 4 rails; a substrate tap ring
# at the edge. Lower-left corner at (0, 0).

drc off
gds readonly true
foreach block {master ota fbnet pdctl} { gds read $block.gds }
load bias_driver
source [file join [file dirname [info script]] draw.tcl]
proc via4 {x y} { cbox $x $y 1.2 1.2; sky130::via4_draw }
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
set W [expr {[ax fbnet -3.0] + $EDGE}]
set H [expr {[ay fbnet 216.175] + 6.5}]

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
foreach net {itime fast} lm {73.6 74.6} lp {89.92 52.27} {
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
vm3 $T(pd) 0 [expr {$YPD + 0.2}]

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
lassign [at ota 47.8 -5.75] xo yo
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
set YLINE [expr {[ay fbnet 216.175] + 3.0}]
vm3 $XLINE [expr {$yp - 0.2}] [expr {$YLINE + 0.2}]
set yl [ay fbnet 137.4]
via2 $XLINE $yl
hm2 $yl [expr {$XLINE - 0.2}] [expr {$XF + 0.5}]
via2 $XLINE $YLINE
hm2 $YLINE [expr {$XLINE - 0.2}] $W
# sense: fbnet's pin out to the right edge
set ys [ay fbnet 1.65]
r m2 [expr {$W - 3.5}] [expr {$ys - 0.2}] $W [expr {$ys + 0.2}]

# ---------------------------------------------------------------- supplies
# substrate tap ring at the edge
box [q 1.0]um [q 1.0]um [q [expr {$W - 1.0}]]um [q [expr {$H - 1.0}]]um
sky130::subconn_guard_draw
# vss: metal 5 along the bottom, onto master's bottom rail, a riser to ota's and pdctl's rails,
# the ring through li-to-m5 stacks, fbnet's tie on metal 1 up to the ring
r m5 0 0 $W 5.0
foreach lx {10.0 25.0} { via4 [ax master $lx] [ay master 1.2] }
set XVSS [ax ota 58.0]
r m5 [expr {$XVSS - 0.8}] 0 [expr {$XVSS + 0.8}] [expr {[ay pdctl 0.8] + 0.72}]
via4 $XVSS [ay ota -7.5]
via4 $XVSS [ay pdctl 0.8]
foreach x [list 2.0 [expr {$W - 2.0}]] {
    mcon $x 1.0
    r m1 [expr {$x - 0.3}] 0.7 [expr {$x + 0.3}] 1.3
    via1 $x 1.0; via2 $x 1.0
    r m3 [expr {$x - 0.3}] 0.7 [expr {$x + 0.3}] 1.3
    cbox $x 1.7 1.2 1.4; paint m4
    via3 $x 1.0
    via4 $x 2.0
}
lassign [at fbnet 0.21 215.88] xt yt
r m1 [expr {$xt - 0.3}] [expr {$yt - 0.3}] [expr {$xt + 0.3}] [expr {$H - 1.0}]
mcon $xt [expr {$H - 1.0}]
# vdd: metal 5 along the top, a riser down to pdctl's and ota's rails
r m5 0 [expr {$H - 5.0}] $W $H
set XVDD [ax pdctl 2.0]
r m5 [expr {$XVDD - 0.8}] [expr {[ay ota 60.5] - 0.72}] [expr {$XVDD + 0.8}] $H
via4 $XVDD [ay pdctl 127.965]
via4 $XVDD [ay ota 60.5]

# ---------------------------------------------------------------- pins
proc pin {name layer x1 y1 x2 y2 use class} {
    r $layer $x1 $y1 $x2 $y2
    label $name FreeSans 1 0 0 0 c $layer
    select area label
    set n [expr {[incr ::PORT]}]
    port make $n
    port $n use $use
    port $n class $class
    select clear
}
set PORT 0
pin vdd m5 [expr {$XVDD - 0.8}] [expr {$H - 1.6}] [expr {$XVDD + 0.8}] $H power inout
pin vss m5 [expr {$XVSS - 0.8}] 0 [expr {$XVSS + 0.8}] 1.6 ground inout
set yi [ay master 97.0]
r m2 0 [expr {$yi - 0.15}] [expr {$EDGE + 0.4}] [expr {$yi + 0.15}]
pin iref m2 0 [expr {$yi - 0.15}] 0.4 [expr {$yi + 0.15}] signal input
pin pd m3 [expr {$T(pd) - 0.2}] 0 [expr {$T(pd) + 0.2}] 0.4 signal input
pin line m2 [expr {$W - 0.4}] [expr {$YLINE - 0.15}] $W [expr {$YLINE + 0.15}] signal output
pin sense m2 [expr {$W - 0.4}] [expr {$ys - 0.2}] $W [expr {$ys + 0.2}] signal input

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
