# Drawing primitives that the layout scripts share: boxes snapped to the 5 nm grid, and single
# vias centred on a point. Sourced by each script after it loads its cell.

snap internal
set sw 0.005

proc q {v} { return [format %.3f [expr {round($v / $::sw) * $::sw}]] }
proc r {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc cbox {x y w h} {
    box [q [expr {$x - $w / 2.0}]]um [q [expr {$y - $h / 2.0}]]um \
        [q [expr {$x + $w / 2.0}]]um [q [expr {$y + $h / 2.0}]]um
}
proc mcon {x y} { cbox $x $y 0.17 0.17; sky130::mcon_draw }
proc via1 {x y} { cbox $x $y 0.26 0.26; sky130::via1_draw }
proc via2 {x y} { cbox $x $y 0.28 0.28; sky130::via2_draw }
proc via3 {x y} { cbox $x $y 0.32 0.32; sky130::via3_draw }
