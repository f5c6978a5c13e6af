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

# draw_trim_dac, the trim ladder's own proc, goes here

draw_efp_quad
write_cell efp_quad
quit -noprompt
