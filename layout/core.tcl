file mkdir build/layout
cd build/layout
snap internal

# drawing helpers, all coordinates in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y width height} {
    box [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]] \
        [um [expr {$x + $width / 2.0}]] [um [expr {$y + $height / 2.0}]]
    sky130::${kind}_draw
}

proc stack {x y width height} {
    foreach level {1 2 3} {
        via via$level $x $y $width $height
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc leaf {name device parameters} {
    cellname create $name
    load $name
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
    save $name
}

proc place {cell x y {orient ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# metal that lands on a bus of the caller's bus table runs on past the far end of the bus's
# group, so that every member of a group crosses the same buses in full
proc land {layer x width from net via_size} {
    upvar bus bus group group
    lassign [dict get $group $net] low high
    set end [expr {$from > $high ? $low - 1.5 : $high + 1.5}]
    rect $layer [expr {$x - $width / 2.0}] $from [expr {$x + $width / 2.0}] $end
    via [expr {$layer eq "m2" ? "via2" : "via3"}] $x [dict get $bus $net] $via_size $via_size
}

proc write_cell {name} {
    load $name
    save $name
    gds write $name
}

proc tap_ring {x1 y1 x2 y2} {
    set w 0.34
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                      [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        box [um $a] [um $b] [um $c] [um $d]
        sky130::subconn_draw
        box [um $a] [um $b] [um $c] [um $d]
        sky130::mcon_draw
    }
}

# a finger group of a switch, every stripe strapped on metal2 and the gate pads joined on metal1
# round the left side, where the gate leaves upwards
proc finger_group {name width fingers} {
    leaf ${name}_device sky130_fd_pr__nfet_01v8 [list w $width l 0.15 nf $fingers guard 0]
    cellname create $name
    load $name
    place ${name}_device 0 0
    set pad [expr {$width / 2.0 + 0.275}]
    set last [expr {($fingers - 1) * 0.24 + 0.145}]
    # via1 painted bare on the stripes: the kit's via helper widens metal1 past the stripe pitch
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set x [expr {($stripe - $fingers / 2.0) * 0.48}]
        foreach layer {m1 m2} {
            rect $layer [expr {$x - 0.13}] [expr {0.09 - $width / 2.0}] [expr {$x + 0.13}] [expr {$width / 2.0 - 0.09}]
        }
        rect via1 [expr {$x - 0.13}] [expr {0.15 - $width / 2.0}] [expr {$x + 0.13}] [expr {$width / 2.0 - 0.15}]
    }
    rect m1 -1.4 [expr {$pad - 0.115}] $last [expr {$pad + 0.115}]
    rect m1 -1.4 [expr {-$pad - 0.115}] $last [expr {-$pad + 0.115}]
    rect m1 -1.4 [expr {-$pad - 0.115}] -1.17 [expr {$pad + 0.115}]
    via via1 -1.285 $pad 0.26 0.26
    save $name
}

proc hwire {layer x1 x2 y width} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pin_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc draw_efp_quad {} {
    set cell efp_quad

    # leaf devices
    leaf ${cell}_cm_lo sky130_fd_pr__cap_mim_m3_1 {w 29.4 l 29.4}
    leaf ${cell}_cm_hi sky130_fd_pr__cap_mim_m3_2 {w 29.4 l 29.4}

    # the units of cm are stacked, so the side contacts go: the lower one would sit under the
    # upper plate, and the upper one would put cm on metal5 beside the vss plate
    load ${cell}_cm_lo
    box 14.5um -16um 16.5um 16um
    erase via3
    erase m4
    rect m3 14.5 -14.9 15.63 14.9
    save ${cell}_cm_lo
    load ${cell}_cm_hi
    box 14.4um -16um 17um 16um
    erase via4
    erase m5
    rect m4 14.4 -15.1 16.445 15.1
    save ${cell}_cm_hi

    finger_group ${cell}_sw_a 7 3
    finger_group ${cell}_sw_b 4.17 3
    leaf ${cell}_dummy_device sky130_fd_pr__nfet_01v8 {w 7 l 0.15 nf 2 guard 0}
    cellname create ${cell}_dummy
    load ${cell}_dummy
    place ${cell}_dummy_device 0 0
    rect m1 -0.7 -3.95 0.7 3.95
    save ${cell}_dummy
    leaf ${cell}_rm sky130_fd_pr__res_high_po_5p73 {l 1.9 nx 16 guard 1}
    leaf ${cell}_rbias sky130_fd_pr__res_high_po_0p35 {l 80 nx 4 guard 1}
    leaf ${cell}_cap_a sky130_fd_pr__cap_mim_m3_1 {w 13.5 l 13.5}
    leaf ${cell}_cap_b sky130_fd_pr__cap_mim_m3_1 {w 11.7 l 11.7}

    cellname create $cell
    load $cell

    # horizontal buses on metal3, reached by metal2 from below and metal4 from above; vss shields
    # bound each group, so that mirror pairs (pp and nn, np and pn) see the same neighbours
    set bus [dict create]
    set group [dict create]
    set shields {}
    foreach {y reach nets} {
        210.0 80.0 {bias_b_lop bias_b_lon}
        226.0 48.5 {cm_nn cm_pn cm_np cm_pp}
        247.5 51.25 {vss anode_np anode_pp anode_nn anode_pn vss}
        277.5 51.25 {vss bbp bbn vss rfp rfn}
        295.5 80.0 {vss gate_b_np gate_b_pp gate_b_nn gate_b_pn vss gate_a_np gate_a_pp gate_a_nn gate_a_pn vss lop lon}
    } {
        set run {}
        foreach net [concat $nets end] {
            if {$net eq "vss" || $net eq "end"} {
                foreach member $run {
                    dict set group $member [list [dict get $bus [lindex $run 0]] [dict get $bus [lindex $run end]]]
                }
                set run {}
                if {$net eq "end"} {
                    break
                }
                lappend shields $y
            } else {
                dict set bus $net $y
                lappend run $net
            }
            rect m3 -$reach [expr {$y - 1.0}] $reach [expr {$y + 1.0}]
            if {![string match cm_* $net]} {
                label $net c m3
            }
            set y [expr {$y + 3.0}]
        }
    }

    # switches: sixteen slots for each set, set a and set b alternating, the right half a mirror
    # image of the left with pp and nn, np and pn exchanged; each switch's four groups share one
    # centroid on the axis
    set paths {pp np nn pn nn pn pp np pn nn np pp np pp pn nn}
    set band 270.0
    tap_ring -49.2 [expr {$band - 5.2}] 49.2 [expr {$band + 5.2}]
    for {set slot 0} {$slot < 34} {incr slot} {
        set x [expr {-46.2 + 2.8 * $slot}]
        set side [expr {$slot < 17 ? 1 : -1}]
        set orient [expr {$slot < 17 ? "" : "h"}]
        if {$slot == 0 || $slot == 33} {
            place ${cell}_dummy $x $band $orient
            rect m1 [expr {-48.86 * $side}] [expr {$band - 0.5}] [expr {$x + 0.5 * $side}] [expr {$band + 0.5}]
            continue
        }
        set position [expr {$slot - 1}]
        if {$slot <= 16} {
            set kind [expr {$position % 2 ? "b" : "a"}]
            set path [lindex $paths [expr {$position / 2}]]
        } else {
            set kind [expr {$position % 2 ? "a" : "b"}]
            set path [lindex $paths [expr {8 + ($position - 16) / 2}]]
        }
        place ${cell}_sw_$kind $x $band $orient
        set half [expr {$kind eq "a" ? 3.5 : 2.085}]
        if {$kind eq "a"} {
            set upper [expr {[string index $path 0] eq "p" ? "rfp" : "rfn"}]
        } else {
            set upper [expr {[string index $path 1] eq "p" ? "bbp" : "bbn"}]
        }
        foreach stripe {0 1 2 3} {
            set sx [expr {$x + $side * ($stripe - 1.5) * 0.48}]
            if {$stripe % 2} {
                land m2 $sx 0.26 [expr {$band + $half - 0.3}] $upper 0.28
            } else {
                land m2 $sx 0.26 [expr {$band - $half + 0.3}] anode_$path 0.28
            }
        }
        land m2 [expr {$x - 1.285 * $side}] 0.26 [expr {$band + $half + 0.275}] gate_${kind}_$path 0.28
    }

    # rm: one row of sixteen units in the same order, a-node above and cm below
    set rm_row 241.0
    place ${cell}_rm 0 $rm_row
    for {set unit 0} {$unit < 16} {incr unit} {
        set x [expr {-46.575 + 6.21 * $unit}]
        set path [lindex $paths $unit]
        stack $x [expr {$rm_row + 1.95}] 1.0 1.2
        land m4 $x 1.0 [expr {$rm_row + 1.95}] anode_$path 0.8
        via via1 $x [expr {$rm_row - 1.95}] 1.0 1.2
        land m2 $x 1.0 [expr {$rm_row - 1.95}] cm_$path 0.8
    }

    # gate bias resistors, a block of four on each side with the gate end on top
    set resistor_row 284.0
    foreach {side orient names} {-1 "" {pp_a np_a pp_b np_b} 1 h {nn_a pn_a nn_b pn_b}} {
        set centre [expr {78.0 * $side}]
        place ${cell}_rbias $centre $resistor_row $orient
        foreach name $names offset {-1.245 -0.415 0.415 1.245} {
            lassign [split $name _] path kind
            set x [expr {$centre - $side * $offset}]
            via via1 $x [expr {$resistor_row + 41.0}] 0.26 1.5
            land m2 $x 0.26 [expr {$resistor_row + 41.0}] gate_${kind}_$path 0.28
            set bottom [expr {$resistor_row - 41.0}]
            via via1 $x $bottom 0.26 1.5
            if {$kind eq "a"} {
                set port [dict get {pp bias_p_lop np bias_p_lon nn bias_n_lop pn bias_n_lon} $path]
                pin $port m2 [expr {$x - 0.13}] [expr {$bottom - 0.5}] [expr {$x + 0.13}] [expr {$bottom + 0.5}]
            } else {
                land m2 $x 0.26 $bottom [dict get {pp bias_b_lon nn bias_b_lon np bias_b_lop pn bias_b_lop} $path] 0.28
            }
        }

        # guard ring to the vss sheet
        set ring [expr {$centre + $side * 1.985}]
        box [um [expr {$ring - 0.085}]] [um [expr {$resistor_row - 10.0}]] [um [expr {$ring + 0.085}]] [um [expr {$resistor_row + 10.0}]]
        sky130::mcon_draw
        via via1 $ring $resistor_row 0.26 0.26
        rect m2 [expr {$ring - 0.13}] $resistor_row [expr {$ring + 0.13}] 206.5
        via via2 $ring 206.5 0.28 0.28
    }

    # gate coupling caps in a row above the buses, metal4 down to the gate bus and, from the side
    # contact of the lower plate, to the lo bus
    set cap_row 341.0
    foreach {name x lo} {a_pp -14 lop a_np -32 lon b_pp -50 lon b_np -66 lop \
                          a_nn 14 lop a_pn 32 lon b_nn 50 lon b_pn 66 lop} {
        lassign [split $name _] kind path
        set side [expr {$x < 0 ? 1 : -1}]
        place ${cell}_cap_$kind $x $cap_row [expr {$x < 0 ? "" : "h"}]
        set plate_bottom [expr {$cap_row - ($kind eq "a" ? 6.555 : 5.655)}]
        set strip [expr {$x + $side * ($kind eq "a" ? 7.42 : 6.52)}]
        set strip_bottom [expr {$cap_row - ($kind eq "a" ? 6.89 : 5.99)}]
        land m4 [expr {$x - 3.0 * $side}] 1.0 $plate_bottom gate_${kind}_$path 0.6
        land m4 $strip 0.48 $strip_bottom $lo 0.4
    }

    # rf nodes come in on the axis
    foreach {net x} {rfp -2.0 rfn 2.0} {
        land m4 $x 2.0 349.0 $net 1.6
        pin $net m4 [expr {$x - 1.0}] 347.0 [expr {$x + 1.0}] 349.0
    }

    # vss: tap rings and shields to the sheet
    foreach side {-1 1} {
        set drop [expr {51.0 * $side}]
        rect m1 [expr {48.86 * $side}] [expr {$band - 0.25}] [expr {51.25 * $side}] [expr {$band + 0.25}]
        box [um [expr {50.005 * $side - 0.085}]] [um [expr {$rm_row - 2.0}]] [um [expr {50.005 * $side + 0.085}]] [um [expr {$rm_row + 2.0}]]
        sky130::mcon_draw
        rect m1 [expr {49.92 * $side}] [expr {$rm_row - 0.25}] [expr {51.25 * $side}] [expr {$rm_row + 0.25}]
        via via1 $drop $band 0.5 0.5
        via via1 $drop $rm_row 0.5 0.5
        rect m2 [expr {$drop - 0.25}] 206.5 [expr {$drop + 0.25}] [lindex $shields end]
        foreach y [concat 206.5 $shields] {
            via via2 $drop $y 0.5 0.5
        }
    }

    # cm field: four arrays of 4 x 6 stacked units, pp and nn on top, np and pn below, the right
    # half a mirror image of the left; each array is fed at its inner corner from the centre channel
    set pitch_x 35.0
    set pitch_y 33.0
    set quadrants {pp -1 1 nn 1 1 np -1 -1 pn 1 -1}
    foreach {path side half} $quadrants {
        for {set column 0} {$column < 4} {incr column} {
            set xc [expr {$side * (27.0 + $pitch_x * $column)}]
            for {set row 0} {$row < 6} {incr row} {
                set yc [expr {$half * (21.5 + $pitch_y * $row)}]
                if {$side < 0} {
                    place ${cell}_cm_lo [expr {$xc + 0.73}] $yc
                    place ${cell}_cm_hi [expr {$xc - 1.345}] $yc h
                } else {
                    place ${cell}_cm_lo [expr {$xc - 0.73}] $yc h
                    place ${cell}_cm_hi [expr {$xc + 1.345}] $yc
                }

                # metal4 cm plate joined down the column, metal5 vss plate likewise
                set plate_left [expr {$xc + $side * 17.79}]
                set plate_right [expr {$xc - $side * 15.1}]
                if {$row < 5} {
                    set gap [expr {$yc + $half * 16.5}]
                    rect m4 $plate_left [expr {$gap - 1.5}] $plate_right [expr {$gap + 1.5}]
                    rect m5 [expr {$xc - 14.0}] [expr {$gap - 2.0}] [expr {$xc + 14.0}] [expr {$gap + 2.0}]
                } else {
                    rect m5 [expr {$xc - 14.0}] [expr {$yc + $half * 14.0}] [expr {$xc + 14.0}] [expr {$half * 208.0}]
                }
                if {$row == 0} {
                    rect m4 $plate_left [expr {$half * 4.5}] $plate_right [expr {$half * 6.6}]
                }
            }
        }

        # inner bus of the array and its feed up the centre channel
        set feed [expr {$side * ([lsearch {pp np pn nn} $path] % 3 == 0 ? 8.25 : 2.75)}]
        rect m4 [expr {$side * 149.79}] [expr {$half * 3.0}] [expr {$feed - $side * 2.0}] [expr {$half * 5.4}]
        land m4 $feed 4.0 [expr {$half * 3.0}] cm_$path 1.2
    }

    # vss: metal3 sheet under the field, metal5 bus round it, tied at the edges
    rect m3 -156.0 -208.0 156.0 208.0
    rect m5 -156.0 204.0 156.0 208.0
    rect m5 -156.0 -208.0 156.0 -204.0
    foreach side {-1 1} {
        rect m5 [expr {$side * 151.0}] -208.0 [expr {$side * 156.0}] 208.0
        for {set y -180.0} {$y <= 180.0} {set y [expr {$y + 40.0}]} {
            rect m4 [expr {$side * 152.0}] [expr {$y - 1.5}] [expr {$side * 155.0}] [expr {$y + 1.5}]
            via via3 [expr {$side * 153.5}] $y 2.0 2.0
            via via4 [expr {$side * 153.5}] $y 1.5 1.5
        }
    }
    pin vss m3 -156.0 -208.0 -150.0 -200.0
}

proc draw_trim_dac {} {
    leaf trim_dac_string sky130_fd_pr__res_high_po_5p73 {w 5.73 l 8.5 nx 33 guard 1}
    leaf trim_dac_half sky130_fd_pr__res_high_po_5p73 {w 5.73 l 1.65 nx 2 guard 0}

    # units 2 and 3 of the string are the short half-span resistors: the kit's row is drawn whole
    # and those two are redrawn in place on the same pitch and axis, inside the same guard ring
    load trim_dac_string
    box values [um -90.045] [um -6.4] [um -77.625] [um 6.4]
    foreach layer {ppres xpc viali metal1} {
        erase $layer
    }
    place trim_dac_half -83.835 0
    save trim_dac_string

    leaf trim_dac_ladder sky130_fd_pr__res_high_po_0p69 {w 0.69 l 425.6 nx 24 guard 1}
    leaf trim_dac_switch sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 1 guard 1 botc 0}
    leaf trim_dac_inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 1}
    leaf trim_dac_inverter_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 nf 1 guard 1}

    # bypass units, stacked and trimmed as the quad's cm units
    leaf trim_dac_bypass_lo sky130_fd_pr__cap_mim_m3_1 {w 29.4 l 29.4}
    leaf trim_dac_bypass_hi sky130_fd_pr__cap_mim_m3_2 {w 29.4 l 29.4}
    load trim_dac_bypass_lo
    box 14.5um -16um 16.5um 16um
    erase via3
    erase m4
    rect m3 14.5 -14.9 15.63 14.9
    save trim_dac_bypass_lo
    load trim_dac_bypass_hi
    box 14.4um -16um 17um 16um
    erase via4
    erase m5
    rect m4 14.4 -15.1 16.445 15.1
    save trim_dac_bypass_hi

    load trim_dac_placed -silent

    # string: one row of 33 units, dummies at both ends, turned clockwise so that it stands
    # beside the ladder; unit j is centred at y = 422.415 - 6.21 j with pads on the right
    # (x 48.385 to 50.43) and on the left (x 37.89 to 39.935), those of units 2 and 3 at
    # x 44.96 to 47.005 and 41.315 to 43.36, and its guard ring runs at x 37.18 to 37.35 and
    # 50.97 to 51.14, up to y 425.93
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

    # bypass field over the ladder: mid's 4 x 6 stacked units at the bottom, fed from a bus below,
    # and out's above, fed from a bus on top. The units stay instances, because flattened their
    # via arrays make the cell twenty times larger.
    foreach {net direction bus_y} {mid 1 -6.0 out -1 425.0} {
        for {set column 0} {$column < 4} {incr column} {
            set xc [expr {16.0 + 35.0 * $column}]
            for {set level 0} {$level < 6} {incr level} {
                set yc [expr {$bus_y + $direction * (21.5 + 33.0 * $level)}]
                place trim_dac_bypass_lo [expr {$xc - 0.73}] $yc h
                place trim_dac_bypass_hi [expr {$xc + 1.345}] $yc
            }
        }
    }

    set unit {}
    for {set i 0} {$i < 24} {incr i} {
        lappend unit [expr {1.545 + 1.17 * $i}]
    }

    # ladder straps between neighbouring pads
    foreach pair {{2 3} {6 7} {8 9} {12 13} {14 15} {18 19} {20 21}} {
        lassign $pair a b
        rect metal1 [expr {[lindex $unit $a] - 0.295}] 428.745 [expr {[lindex $unit $b] + 0.295}] 430.85
    }
    foreach pair {{1 2} {3 4} {5 6} {9 10} {11 12} {15 16} {17 18} {21 22}} {
        lassign $pair a b
        rect metal1 [expr {[lindex $unit $a] - 0.295}] 1.15 [expr {[lindex $unit $b] + 0.295}] 3.255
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
        rect metal1 -1.15 [expr {$y - 0.3}] 1.84 [expr {$y + 0.3}]
        mcon 0.635 $y
        rect metal1 28.16 [expr {$y - 0.3}] 29.6 [expr {$y + 0.3}]
        mcon 29.365 $y
    }
    foreach y {100.0 200.0 300.0} {
        rect metal1 -1.15 [expr {$y - 0.3}] 0.8 [expr {$y + 0.3}]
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
        if {$node == 2} {
            rect metal1 44.96 [expr {$lower - 2.845}] 47.005 [expr {$upper + 2.845}]
        } elseif {$node % 2} {
            rect metal1 37.89 [expr {$lower - 2.845}] 39.935 [expr {$upper + 2.845}]
        } else {
            rect metal1 48.385 [expr {$lower - 2.845}] 50.43 [expr {$upper + 2.845}]
        }
    }

    # vh and vl reach the left pads of the short units across the free end of their row
    foreach j {2 3} {
        set y [lindex $string $j]
        rect metal1 37.89 [expr {$y - 2.845}] 43.36 [expr {$y + 2.845}]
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
        rect metal1 37.1 [expr {$y - 0.3}] 39.0 [expr {$y + 0.3}]
        mcon 37.265 $y
    }
    foreach j {0 32} {
        set y [lindex $string $j]
        rect metal1 49.0 [expr {$y - 0.3}] 51.22 [expr {$y + 0.3}]
        mcon 51.055 $y
    }
    mcon 41.0 425.845
    vwire metal1 41.0 425.7 443.0 0.3
    via1 41.0 443.0

    # bypass plates: metal4 joined down each column and to the array's bus, metal5 to vss
    foreach {net direction bus_y} {mid 1 -6.0 out -1 425.0} {
        for {set column 0} {$column < 4} {incr column} {
            set xc [expr {16.0 + 35.0 * $column}]
            for {set level 0} {$level < 6} {incr level} {
                set yc [expr {$bus_y + $direction * (21.5 + 33.0 * $level)}]
                if {$level < 5} {
                    set gap [expr {$yc + $direction * 16.5}]
                    rect m4 [expr {$xc - 15.1}] [expr {$gap - 1.5}] [expr {$xc + 17.79}] [expr {$gap + 1.5}]
                    rect m5 [expr {$xc - 14.0}] [expr {$gap - 2.0}] [expr {$xc + 14.0}] [expr {$gap + 2.0}]
                } else {
                    rect m5 [expr {$xc - 14.0}] [expr {$yc + $direction * 14.0}] [expr {$xc + 14.0}] [expr {$bus_y + $direction * 208.0}]
                }
                if {$level == 0} {
                    rect m4 [expr {$xc - 15.1}] [expr {$bus_y + $direction * 4.5}] [expr {$xc + 17.79}] [expr {$bus_y + $direction * 6.6}]
                }
            }
        }
        rect m4 -4.6 [expr {$bus_y + $direction * 3.0}] 138.79 [expr {$bus_y + $direction * 5.4}]
        rect m5 0.5 [expr {$bus_y + $direction * 204.0}] 146.0 [expr {$bus_y + $direction * 208.0}]
    }

    # bypass vss: metal3 sheet under both arrays, metal5 strip at the right edge tied to it, and the
    # sheet to the vss rail
    rect m3 -1.0 -6.0 146.0 425.0
    rect m5 141.0 -6.0 146.0 425.0
    for {set y 20.0} {$y <= 400.0} {set y [expr {$y + 40.0}]} {
        rect m4 142.0 [expr {$y - 1.5}] 145.0 [expr {$y + 1.5}]
        via via3 143.5 $y 2.0 2.0
        via via4 143.5 $y 1.5 1.5
    }
    rect m3 49.5 424.0 51.0 443.5
    via via2 50.25 443.0 0.5 0.5

    # out up to its bus at the pin; mid left on metal2 past the sheet, then down to its bus
    set out_x [expr {([lindex $unit 20] + [lindex $unit 21]) / 2.0}]
    via via1 $out_x 429.8 0.5 0.5
    via via2 $out_x 429.8 0.5 0.5
    via via3 $out_x 429.8 1.2 1.2
    vwire m4 $out_x 419.6 430.4 1.2
    set mid_y [expr {([lindex $string 2] + [lindex $string 3]) / 2.0}]
    via via1 46.0 $mid_y 0.5 0.5
    hwire metal2 -4.0 46.0 $mid_y 0.5
    via via2 -4.0 $mid_y 0.5 0.5
    via via3 -4.0 $mid_y 1.2 1.2
    vwire m4 -4.0 -3.0 [expr {$mid_y + 0.6}] 1.2

    # ports, in the order of the schematic
    for {set k 0} {$k < 7} {incr k} {
        pin_at b$k metal1 [expr {8.51 + 7.0 * $k}] 464.3
    }
    rect metal1 50.4 [expr {[lindex $string 1] - 0.3}] 51.0 [expr {[lindex $string 1] + 0.3}]
    pin_at vref metal1 50.7 [lindex $string 1]
    pin_at out metal1 [expr {([lindex $unit 20] + [lindex $unit 21]) / 2.0}] 429.8
    pin_at mid metal1 46.0 [expr {([lindex $string 2] + [lindex $string 3]) / 2.0}]
    pin_at vdd metal2 25.0 463.0
    pin_at vss metal2 25.0 443.0
}


draw_efp_quad
write_cell efp_quad
draw_trim_dac
write_cell trim_dac
quit -noprompt
