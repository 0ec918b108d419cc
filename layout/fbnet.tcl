# fbnet: Riso, RF and CF, drawn with the kit's device generators; writes fbnet.gds here

drc off
load fbnet

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ports in the schematic's order
set ports {out 1 line 2 sense 3 fb 4 vss 5}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [dict get $::ports $name]
}

# one cut of each via from metal 2 up to metal 4, centred at x y
proc stack_m2_m4 {x y} {
    foreach {layer half} {m2 0.4 via2 0.3 m3 0.4 via3 0.3 m4 0.4} {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# via1 on the end contact of strip x0, centred at y
proc strip_via {x0 y} {
    rect m1 $x0 [expr {$y - 0.3}] [expr {$x0 + 0.35}] [expr {$y + 0.3}]
    rect via1 [expr {$x0 + 0.045}] [expr {$y - 0.13}] [expr {$x0 + 0.305}] [expr {$y + 0.13}]
    rect m2 [expr {$x0 + 0.015}] [expr {$y - 0.2}] [expr {$x0 + 0.335}] [expr {$y + 0.2}]
}

proc resistor_array {name x y length strips} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}[dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list l $length nx $strips viagt 100]]
}

# Strip k of an array placed at x y, as the generator draws it: poly from x + 0.565 + 0.83 k,
# 0.35 wide, end contacts centred 1.65 um inside each end, guard ring 0.17 wide outside.
proc strip_x {x k} { expr {$x + 0.565 + 0.83 * $k} }
proc bottom_y {y} { expr {$y + 1.65} }
proc top_y {y length} { expr {$y + $length + 3.64} }
proc ring_right {x strips} { expr {$x + 0.83 * $strips + 0.735} }
proc ring_top {y length} { expr {$y + $length + 5.375} }

# dummy strip k tied to the guard ring at both ends
proc tie_dummy {x y length k side} {
    set x0 [strip_x $x $k]
    if {$side eq "left"} {
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x0 + 0.35}]
    } else {
        set x1 $x0
        set x2 [expr {$x0 + 1.13}]
    }
    foreach yc [list [bottom_y $y] [top_y $y $length]] {
        rect li $x1 [expr {$yc - 0.6}] $x2 [expr {$yc + 0.6}]
    }
}

# RF: 210 kOhm segments in one array, a dummy strip at each edge
set rf_segments 6
set rf_length 210
set rf_strips [expr {$rf_segments + 2}]
set rf_x 0
set rf_y 0
resistor_array rf $rf_x $rf_y $rf_length $rf_strips
tie_dummy $rf_x $rf_y $rf_length 0 left
tie_dummy $rf_x $rf_y $rf_length [expr {$rf_strips - 1}] right

# serpentine in metal 1, from fb at the bottom of the last strip towards sense
for {set k 1} {$k < $rf_segments} {incr k} {
    set x1 [expr {[strip_x $rf_x $k] + 0.05}]
    set x2 [expr {[strip_x $rf_x [expr {$k + 1}]] + 0.3}]
    if {($rf_segments - $k) % 2} {
        set yc [top_y $rf_y $rf_length]
    } else {
        set yc [bottom_y $rf_y]
    }
    rect m1 $x1 [expr {$yc - 0.45}] $x2 [expr {$yc + 0.45}]
}
if {$rf_segments % 2} {
    set sense_y [top_y $rf_y $rf_length]
} else {
    set sense_y [bottom_y $rf_y]
}

# CF: one column of MIM units right of RF, bottom plate (metal 3) on out, top plate on fb.
# The generator joins the bottom plates in a metal 4 strip along the column's right edge, and
# the top plates in metal 4 that reaches 134.6 um below the first unit's lower left corner.
set fb_y 1.3
set cf_x [expr {[ring_right $rf_x $rf_strips] + 3.2}]
set cf_y [expr {$fb_y + 134.55}]
box ${cf_x}um ${cf_y}um ${cf_x}um ${cf_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf {*}[dict merge \
    [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 25.2 l 25.2 nx 1 ny 6}]
set out_x1 [expr {$cf_x + 26.54}]
set out_x2 [expr {$cf_x + 27.06}]
set fb_tick [expr {$cf_x + 13.06}]

# fb: last RF strip to the top plates, under the column and 1.2 um clear of its metal 3
set fb_strip [strip_x $rf_x $rf_segments]
set fb_stack [expr {[ring_right $rf_x $rf_strips] + 1.4}]
strip_via $fb_strip $fb_y
rect m2 [expr {$fb_strip + 0.015}] [expr {$fb_y - 0.2}] $fb_stack [expr {$fb_y + 0.2}]
stack_m2_m4 $fb_stack $fb_y
rect m4 $fb_stack [expr {$fb_y - 0.4}] $fb_tick [expr {$fb_y + 0.4}]
pin fb m4 $fb_stack [expr {$fb_y - 0.4}] [expr {$fb_stack + 0.4}] [expr {$fb_y + 0.4}]

# sense: first RF strip out to the left edge
set sense_strip [strip_x $rf_x 1]
strip_via $sense_strip $sense_y
rect m2 -3 [expr {$sense_y - 0.2}] [expr {$sense_strip + 0.335}] [expr {$sense_y + 0.2}]
pin sense m2 -3 [expr {$sense_y - 0.2}] -2.5 [expr {$sense_y + 0.2}]

# Riso: one strip between two dummies, right of CF, its out stack below the strip's top end
set riso_length 11.07
set riso_x [expr {$out_x2 + 3}]
set riso_y [expr {$cf_y - 0.1}]
resistor_array riso $riso_x $riso_y $riso_length 3
tie_dummy $riso_x $riso_y $riso_length 0 left
tie_dummy $riso_x $riso_y $riso_length 2 right
set riso_strip [strip_x $riso_x 1]
set riso_right [ring_right $riso_x 3]

# out: top of Riso up to a stack, across to the bottom-plate strip
set out_stack_x [expr {$riso_strip + 0.175}]
set out_stack_y [expr {$riso_y + 25.8}]
strip_via $riso_strip [top_y $riso_y $riso_length]
rect m2 [expr {$riso_strip + 0.015}] [top_y $riso_y $riso_length] [expr {$riso_strip + 0.335}] $out_stack_y
stack_m2_m4 $out_stack_x $out_stack_y
rect m4 $out_x1 [expr {$out_stack_y - 0.4}] $out_stack_x [expr {$out_stack_y + 0.4}]
pin out m4 $out_x1 80 $out_x2 81

# line: bottom of Riso out to the right edge
set line_y [bottom_y $riso_y]
set edge [expr {$riso_right + 2}]
strip_via $riso_strip $line_y
rect m2 [expr {$riso_strip + 0.015}] [expr {$line_y - 0.2}] $edge [expr {$line_y + 0.2}]
pin line m2 [expr {$edge - 0.5}] [expr {$line_y - 0.2}] $edge [expr {$line_y + 0.2}]

# vss: the guard rings are the substrate ties; metal 1 joins their top sides
set rf_top [ring_top $rf_y $rf_length]
set riso_top [ring_top $riso_y $riso_length]
set vss_x [expr {$riso_right - 0.6}]
rect m1 [expr {$rf_x - 0.085}] [expr {$rf_top - 0.17}] [ring_right $rf_x $rf_strips] [expr {$rf_top + 0.8}]
rect m1 [expr {$rf_x - 0.085}] [expr {$rf_top + 0.2}] $riso_right [expr {$rf_top + 0.8}]
rect m1 $vss_x [expr {$riso_top - 0.17}] $riso_right [expr {$rf_top + 0.8}]
pin vss m1 [expr {$rf_x - 0.085}] [expr {$rf_top + 0.2}] [expr {$rf_x + 0.5}] [expr {$rf_top + 0.8}]

select top cell
gds write fbnet.gds
quit -noprompt
