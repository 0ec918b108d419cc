# place_check: the macro's LEF placed in a small floorplan, the flow's stock sky130hd grid built
# over it, and its signal pins routed to IO pins, as a chip team would. Run from the project's
# root by make place-check; writes its database and figures.txt in $PLACE_DIR.

set ROOT [file normalize [file join [file dirname [info script]] ..]]
set LIB $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set PLATFORM $env(FLOW_HOME)/platforms/sky130hd
set OUT [file normalize $env(PLACE_DIR)]

# floorplan, um: the feed-through's pins face each other across the macro's middle
set DIE 600.0
set MARGIN 10.0
set MACRO_AT {130.0 180.0}
set CROSS_Y 300.0
set ROUTED {li1 met1 met2 met3 met4}

# a step that fails ends the check before any figure is written
proc step {name script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "place_check: $name failed: $message"
        exit 1
    }
}
set FIGURES {}
proc figure {name value} { lappend ::FIGURES "$name = $value" }

# rectangles as {layer x1 y1 x2 y2} in database units
proc overlaps {a b} {
    lassign $a la ax1 ay1 ax2 ay2
    lassign $b lb bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}
proc touches {a b} {
    lassign $a la ax1 ay1 ax2 ay2
    lassign $b lb bx1 by1 bx2 by2
    expr {$la eq $lb && $ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}
proc rect {layer box} {
    list [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]
}
# every segment and via rectangle of a net's routed wire
proc wire_rects {net} {
    set rects {}
    set wire [$net getWire]
    if {$wire eq "NULL"} { return $rects }
    set paths [odb::dbWirePathItr]
    $paths begin $wire
    set path [odb::dbWirePath]
    set item [odb::dbWirePathShape]
    while {[$paths getNextPath $path]} {
        while {[$paths getNextShape $item]} {
            set shape [$item cget -shape]
            if {![$shape isVia]} {
                lappend rects [rect [$shape getTechLayer] $shape]
                continue
            }
            set via [$shape getTechVia]
            if {$via eq "NULL"} { set via [$shape getVia] }
            lassign [$shape getViaXY] x y
            foreach box [$via getBoxes] {
                lassign [rect [$box getTechLayer] $box] l x1 y1 x2 y2
                lappend rects [list $l [expr {$x + $x1}] [expr {$y + $y1}] \
                    [expr {$x + $x2}] [expr {$y + $y2}]]
            }
        }
    }
    return $rects
}
proc iterm_rects {iterm} {
    set rects {}
    foreach shape [$iterm getGeometries] { lappend rects [rect {*}$shape] }
    return $rects
}
proc bterm_rects {bterm} {
    set rects {}
    foreach bpin [$bterm getBPins] {
        foreach box [$bpin getBoxes] { lappend rects [rect [$box getTechLayer] $box] }
    }
    return $rects
}
proc supply {net} { expr {[$net getSigType] in {POWER GROUND}} }

# ---------------------------------------------------------------- design
step read {
    read_lef $LIB/techlef/sky130_fd_sc_hd__nom.tlef
    read_lef $LIB/lef/sky130_fd_sc_hd.lef
    read_lef $ROOT/build/layout/bias_driver.lef
    read_verilog $ROOT/tests/cases/place_top.v
    link_design place_top
}
set block [ord::get_db_block]

step floorplan {
    initialize_floorplan -die_area [list 0 0 $DIE $DIE] -site unithd \
        -core_area [list $MARGIN $MARGIN [expr {$DIE - $MARGIN}] [expr {$DIE - $MARGIN}]]
    source $PLATFORM/make_tracks.tcl
    place_inst -name u_bias -location $MACRO_AT -status FIRM
}
set macro [$block findInst u_bias]
set box [$macro getBBox]
set outline [list - [$box xMin] [$box yMin] [$box xMax] [$box yMax]]

step pins {
    place_pin -pin_name cross_west -layer met3 -location [list 0 $CROSS_Y] -pin_size {0.3 0.3} \
        -force_to_die_boundary
    place_pin -pin_name cross_east -layer met3 -location [list $DIE $CROSS_Y] -pin_size {0.3 0.3} \
        -force_to_die_boundary
    place_pins -hor_layers met3 -ver_layers met2
}

# ---------------------------------------------------------------- grid
step pdn {
    source $PLATFORM/pdn.tcl
    pdngen
}

# check_power_grid fails on a net with any unreached shape or instance pin, and lists each one
set unconnected 0
foreach name {VDD VSS} {
    set report $OUT/unconnected_$name.rpt
    file delete $report
    if {[catch {check_power_grid -net $name -error_file $report} message]} {
        if {![string match *PSM-0069* $message] || ![file exists $report]} {
            puts stderr "place_check: check_power_grid $name failed: $message"
            exit 1
        }
        set found [regexp -all -line {^violation type:} [exec cat $report]]
        if {$found == 0} {
            puts stderr "place_check: $name reported unconnected, but $report lists nothing"
            exit 1
        }
        incr unconnected $found
    } elseif {$message != 1} {
        puts stderr "place_check: check_power_grid $name returned '$message'"
        exit 1
    }
}
figure unconnected_supply $unconnected

# met4-to-met5 vias that the grid dropped on the macro's supply pins
foreach name {VDD VSS} {
    set vias 0
    foreach swire [[$block findNet $name] getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia]} { continue }
            set via [$box getTechVia]
            if {$via eq "NULL"} { set via [$box getBlockVia] }
            if {[[$via getBottomLayer] getName] ne "met4"} { continue }
            if {[overlaps [rect [$via getBottomLayer] $box] $outline]} { incr vias }
        }
    }
    figure grid_vias_[string tolower $name] $vias
}

# ---------------------------------------------------------------- route
step route {
    set_thread_count 2
    global_route
    detailed_route -output_drc $OUT/route_drc.rpt
}
figure route_violations [detailed_route_num_drvs]

# a terminal is routed when a wire of its net lands on one of its pin shapes
set unrouted 0
set crossings 0
foreach net [$block getNets] {
    if {[supply $net]} { continue }
    set wires [wire_rects $net]
    set pins {}
    set terminals {}
    foreach iterm [$net getITerms] {
        set rects [iterm_rects $iterm]
        lappend terminals $rects
        if {[$iterm getInst] eq $macro} { lappend pins {*}$rects }
    }
    foreach bterm [$net getBTerms] { lappend terminals [bterm_rects $bterm] }
    foreach rects $terminals {
        set reached 0
        foreach pin $rects {
            foreach wire $wires { if {[touches $wire $pin]} { set reached 1; break } }
            if {$reached} { break }
        }
        if {!$reached} { incr unrouted }
    }
    # a wire inside the outline crosses the macro, unless it lies over the net's own macro pin
    foreach wire $wires {
        if {[lindex $wire 0] ni $ROUTED || ![overlaps $wire $outline]} { continue }
        set own 0
        foreach pin $pins { if {[overlaps $wire $pin]} { set own 1; break } }
        if {!$own} { incr crossings }
    }
}
figure unrouted_pins $unrouted
figure macro_crossings $crossings

write_db $OUT/place_check.odb
set file [open $OUT/figures.txt w]
puts $file [join $FIGURES \n]
close $file
puts [join $FIGURES \n]
