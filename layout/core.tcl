# run from the repository's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

drc off
set output build/layout
file mkdir $output

# coordinates in um, on the 5 nm grid
proc um {value} {
    return [format %.3fum $value]
}

proc area {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    area $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    area $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc mcon {x y} {
    area mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# the kit's generators draw at the origin, so each device is drawn once into a cell of its own,
# placed by its origin, and flattened into the block before it is wired
proc device_cell {cell name parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${name}_draw [dict merge [sky130::${name}_defaults] $parameters]
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc write_cell {name} {
    global output
    select top cell
    puts "$name: [box width] x [box height] internal units"
    gds write $output/$name.gds
    save $output/$name.mag
}

proc draw_trim_dac {} {
    device_cell trim_dac_string sky130_fd_pr__res_high_po_5p73 {w 5.73 l 8.5 nx 33 guard 1}
    device_cell trim_dac_ladder sky130_fd_pr__res_high_po_0p69 {w 0.69 l 425.6 nx 24 guard 1}
    device_cell trim_dac_switch sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 1 guard 1 botc 0}
    device_cell trim_dac_inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1}
    device_cell trim_dac_inverter_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1}

    load trim_dac_placed -silent

    # string: one row of 33 units, dummies at both ends, turned clockwise so that it stands
    # beside the ladder; unit j is centred at y = 422.415 - 6.21 j with pads on the right
    # (x 48.385 to 50.43) and on the left (x 37.89 to 39.935), and its guard ring runs at
    # x 37.18 to 37.35 and 50.97 to 51.14, up to y 425.93
    place trim_dac_string 44.16 323.055 90

    # ladder: one row of 24 units at x = 1.545 + 1.17 i, dummies at both ends
    place trim_dac_ladder 15.0 216.0

    # switch row: MT, then ML and MH of each leg; inverters above MH
    set row 447.5
    set nfet_row 456.0
    set pfet_row 460.0
    place trim_dac_switch 2.0 $row
    for {set k 0} {$k < 7} {incr k} {
        set ml [expr {6.0 + 7.0 * $k}]
        place trim_dac_switch $ml $row
        place trim_dac_switch [expr {$ml + 2.51}] $row
        place trim_dac_inverter_n [expr {$ml + 2.51}] $nfet_row
        place trim_dac_inverter_p [expr {$ml + 2.51}] $pfet_row
    }
    flatten trim_dac
    load trim_dac

    set unit {}
    for {set i 0} {$i < 24} {incr i} {
        lappend unit [expr {1.545 + 1.17 * $i}]
    }

    # ladder straps between neighbouring pads
    foreach pair {{2 3} {6 7} {8 9} {12 13} {14 15} {18 19} {20 21}} {
        lassign $pair a b
        area metal1 [expr {[lindex $unit $a] - 0.295}] 428.745 [expr {[lindex $unit $b] + 0.295}] 430.85
    }
    foreach pair {{1 2} {3 4} {5 6} {9 10} {11 12} {15 16} {17 18} {21 22}} {
        lassign $pair a b
        area metal1 [expr {[lindex $unit $a] - 0.295}] 1.15 [expr {[lindex $unit $b] + 0.295}] 3.255
    }

    # series nodes that skip over a leg end, in metal2
    foreach pair {{3 5} {9 11} {15 17}} {
        lassign $pair a b
        foreach i $pair {
            vwire metal1 [lindex $unit $i] 430.5 433.0 0.3
            via1 [lindex $unit $i] 433.0
        }
        hwire metal2 [lindex $unit $a] [lindex $unit $b] 433.0 0.3
    }
    foreach pair {{6 8} {12 14} {18 20}} {
        lassign $pair a b
        foreach i $pair {
            vwire metal1 [lindex $unit $i] 1.5 -1.5 0.3
            via1 [lindex $unit $i] -1.5
        }
        hwire metal2 [lindex $unit $a] [lindex $unit $b] -1.5 0.3
    }

    # odd legs end at the bottom and climb beside the ladder
    foreach {i x y} {7 31.0 -3.5 13 32.0 -5.0 19 33.0 -6.5} {
        vwire metal1 [lindex $unit $i] 1.5 $y 0.3
        via1 [lindex $unit $i] $y
        hwire metal2 [lindex $unit $i] $x $y 0.3
        via1 $x $y
    }

    # switch gates and guard rings; the switch cell has no lower gate contact
    set low [expr {$row - 3.13}]
    set gate [expr {$row + 2.505}]
    set jog {term 439.6 0 438.8 1 437.2 2 435.6 3 436.4 4 434.8 5 434.0 6 438.0}
    set ladder_end {term 2.715 0 6.225 1 31.0 2 13.245 3 32.0 4 20.265 5 33.0 6 27.285}

    # leg ends meet the switches through one metal2 jog each
    foreach {leg x} $ladder_end {
        set y [dict get $jog $leg]
        if {$x < 30.0} {
            vwire metal1 $x 430.5 $y 0.3
        } else {
            vwire metal1 $x [dict get {31.0 -3.5 32.0 -5.0 33.0 -6.5} $x] $y 0.3
        }
        via1 $x $y
    }
    # rails under the switch row: vh, vl, vss
    hwire metal2 0.2 52.5 441.0 0.4
    hwire metal2 0.2 52.5 442.0 0.4
    hwire metal2 -1.3 52.5 443.0 0.4

    # MT from vl to the termination
    hwire metal1 0.5 1.895 $row 0.23
    vwire metal1 0.5 $row 442.0 0.3
    via1 0.5 442.0
    hwire metal1 2.105 3.5 $row 0.23
    vwire metal1 3.5 $row 439.6 0.3
    via1 3.5 439.6
    hwire metal2 2.715 3.5 439.6 0.3
    mcon 2.5 $low
    vwire metal1 2.5 [expr {$low + 0.145}] 443.0 0.3
    via1 2.5 443.0

    for {set k 0} {$k < 7} {incr k} {
        set ml [expr {6.0 + 7.0 * $k}]
        set mh [expr {$ml + 2.51}]
        set bridge [expr {$ml + 1.255}]

        # vl side, leg bridge, vh side
        hwire metal1 [expr {$ml - 1.65}] [expr {$ml - 0.105}] $row 0.23
        vwire metal1 [expr {$ml - 1.5}] $row 442.0 0.3
        via1 [expr {$ml - 1.5}] 442.0
        hwire metal1 [expr {$ml + 0.105}] [expr {$mh - 0.105}] $row 0.23
        set y [dict get $jog $k]
        vwire metal1 $bridge $row $y 0.3
        via1 $bridge $y
        hwire metal2 [dict get $ladder_end $k] $bridge $y 0.3
        hwire metal1 [expr {$mh + 0.105}] [expr {$mh + 1.65}] $row 0.23
        vwire metal1 [expr {$mh + 1.5}] $row 441.0 0.3
        via1 [expr {$mh + 1.5}] 441.0

        # guard rings to vss
        foreach x [list [expr {$ml + 0.5}] [expr {$mh + 0.5}]] {
            mcon $x $low
            vwire metal1 $x [expr {$low + 0.145}] 443.0 0.3
            via1 $x 443.0
        }
    }

    # inverters above the switches, one per bit, on the column of MH
    for {set k 0} {$k < 7} {incr k} {
        set ml [expr {6.0 + 7.0 * $k}]
        set x [expr {$ml + 2.51}]

        # bit: MH gate, both inverter gates, port at the top
        vwire metal1 $x $gate [expr {$nfet_row - 0.41}] 0.29
        vwire metal1 $x [expr {$nfet_row + 0.41}] [expr {$pfet_row - 0.705}] 0.29
        vwire metal1 $x [expr {$pfet_row + 0.705}] 464.5 0.29

        # complement: both drains on the left, down a jog to the ML gate
        hwire metal1 [expr {$x - 1.65}] [expr {$x - 0.105}] $nfet_row 0.23
        hwire metal1 [expr {$x - 1.65}] [expr {$x - 0.105}] $pfet_row 0.23
        vwire metal1 [expr {$x - 1.5}] 452.5 [expr {$pfet_row + 0.115}] 0.3
        via1 [expr {$x - 1.5}] 452.5
        hwire metal2 $ml [expr {$x - 1.5}] 452.5 0.3
        via1 $ml 452.5
        vwire metal1 $ml $gate 452.5 0.29

        # sources on the right; each crosses its own guard ring, which is tied there
        hwire metal1 [expr {$x + 0.105}] [expr {$x + 1.65}] $nfet_row 0.23
        mcon [expr {$x + 0.79}] $nfet_row
        vwire metal1 [expr {$x + 1.5}] $nfet_row 453.5 0.3
        via1 [expr {$x + 1.5}] 453.5
        hwire metal1 [expr {$x + 0.105}] [expr {$x + 1.65}] $pfet_row 0.23
        mcon [expr {$x + 0.79}] $pfet_row
        vwire metal1 [expr {$x + 1.5}] $pfet_row 463.0 0.3
        via1 [expr {$x + 1.5}] 463.0
    }
    hwire metal2 -1.3 52.5 453.5 0.4
    hwire metal2 0.0 52.5 463.0 0.4

    # MT gate at vdd
    vwire metal1 2.0 $gate 463.0 0.29
    via1 2.0 463.0

    # vss down the left side: ladder dummies and guard ring
    vwire metal1 -1.0 -2.0 453.5 0.3
    via1 -1.0 443.0
    via1 -1.0 453.5
    foreach y {2.2 429.8} {
        area metal1 -1.15 [expr {$y - 0.3}] 1.84 [expr {$y + 0.3}]
        mcon 0.635 $y
        area metal1 28.16 [expr {$y - 0.3}] 29.6 [expr {$y + 0.3}]
        mcon 29.365 $y
    }
    foreach y {100.0 200.0 300.0} {
        area metal1 -1.15 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]
        mcon 0.635 $y
    }

    # string: straps of the snake, left for odd nodes and right for even ones
    set string {}
    for {set j 0} {$j < 33} {incr j} {
        lappend string [expr {422.415 - 6.21 * $j}]
    }
    for {set node 1} {$node < 31} {incr node} {
        set upper [lindex $string $node]
        set lower [lindex $string [expr {$node + 1}]]
        if {$node % 2} {
            area metal1 37.89 [expr {$lower - 2.845}] 39.935 [expr {$upper + 2.845}]
        } else {
            area metal1 48.385 [expr {$lower - 2.845}] 50.43 [expr {$upper + 2.845}]
        }
    }

    # vh and vl to their rails
    foreach {node x rail} {1 34.0 441.0 3 36.3 442.0} {
        set y [expr {([lindex $string $node] + [lindex $string [expr {$node + 1}]]) / 2.0}]
        via1 38.9 $y
        hwire metal2 $x 38.9 $y 0.3
        via1 $x $y
        vwire metal1 $x $y $rail 0.3
        via1 $x $rail
    }

    # string dummies and its vss end go to the guard ring, which is tied to the vss rail
    foreach j {0 31 32} {
        set y [lindex $string $j]
        area metal1 37.1 [expr {$y - 0.3}] 39.0 [expr {$y + 0.3}]
        mcon 37.265 $y
    }
    foreach j {0 32} {
        set y [lindex $string $j]
        area metal1 49.0 [expr {$y - 0.3}] 51.22 [expr {$y + 0.3}]
        mcon 51.055 $y
    }
    mcon 41.0 425.845
    vwire metal1 41.0 425.7 443.0 0.3
    via1 41.0 443.0

    # ports, in the order of the schematic
    for {set k 0} {$k < 7} {incr k} {
        pin b$k metal1 [expr {8.51 + 7.0 * $k}] 464.3
    }
    area metal1 50.4 [expr {[lindex $string 1] - 0.3}] 51.0 [expr {[lindex $string 1] + 0.3}]
    pin vref metal1 50.7 [lindex $string 1]
    pin out metal1 [expr {([lindex $unit 20] + [lindex $unit 21]) / 2.0}] 429.8
    pin mid metal1 49.4 [expr {([lindex $string 2] + [lindex $string 3]) / 2.0}]
    pin vdd metal2 25.0 463.0
    pin vss metal2 25.0 443.0
}

draw_trim_dac
write_cell trim_dac
quit -noprompt
