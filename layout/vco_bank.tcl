source [file join [file dirname [info script]] draw.tcl]

# horizontal resistor, gives its end contacts
proc resistor {name l x y} {
    device sky130_fd_pr__res_high_po_0p35 $name [list l $l] $x $y {{clockwise 90}}
    set reach [expr {$l / 2.0 + 1.0}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# single finger driver device
proc driver_device {kind name w x y left right} {
    device sky130_fd_pr__${kind}_01v8 $name [list w $w nf 1 l 0.15] $x $y
    set pad [expr {$w / 2.0 + 0.205}]
    rect m1 [expr {$x - 0.2}] [expr {$y + $pad}] [expr {$x + 0.2}] [expr {$y + 2.7}]
    via1 $x [expr {$y + 2.5}]
    rect m1 [expr {$x - 0.2}] [expr {$y - $pad - 0.3}] [expr {$x + 0.2}] [expr {$y - $pad}]
    rect m1 $left [expr {$y - 0.15}] [expr {$x - 0.105}] [expr {$y + 0.15}]
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}

# nand with en and inverter
proc draw_driver {bit x y} {
    set nx [expr {$x - 2.5}]
    set px [expr {$x + 2.5}]
    set rows [list $y [expr {$y + 6}] [expr {$y + 12}]]
    lassign $rows y0 y1 y2

    driver_device nfet xe${bit}n 2 $nx $y0 [expr {$x - 5.65}] [expr {$x - 0.8}]
    driver_device nfet xi${bit}n 2 $nx $y1 [expr {$x - 4.2}] [expr {$x - 0.8}]
    driver_device nfet xb${bit}n 1 $nx $y2 [expr {$x - 5.65}] [expr {$x - 0.8}]
    driver_device pfet xe${bit}p 2 $px $y0 [expr {$x + 0.8}] [expr {$x + 4.15}]
    driver_device pfet xi${bit}p 2 $px $y1 [expr {$x + 0.8}] [expr {$x + 4.15}]
    driver_device pfet xb${bit}p 2 $px $y2 [expr {$x + 0.8}] [expr {$x + 4.15}]

    # body ties
    foreach row $rows {
        rect viali [expr {$x - 3.375}] [expr {$row + 0.5}] [expr {$x - 3.205}] [expr {$row + 1.2}]
        rect m1 [expr {$x - 5.65}] [expr {$row + 0.44}] [expr {$x - 3.175}] [expr {$row + 1.26}]
        rect viali [expr {$x + 3.205}] [expr {$row + 0.5}] [expr {$x + 3.375}] [expr {$row + 1.2}]
        rect m1 [expr {$x + 3.175}] [expr {$row + 0.44}] [expr {$x + 4.15}] [expr {$row + 1.26}]
    }

    foreach row $rows {
        rect m2 [expr {$nx - 0.2}] [expr {$row + 2.3}] [expr {$px + 0.2}] [expr {$row + 2.7}]
    }

    # stack and gate
    rect m1 [expr {$x - 1.2}] $y0 [expr {$x - 0.8}] $y1
    rect m1 [expr {$x + 0.8}] $y0 [expr {$x + 1.2}] $y1
    via1 [expr {$x - 4.0}] $y1
    via1 [expr {$x + 1.0}] $y1
    rect m2 [expr {$x - 4.2}] [expr {$y1 - 0.2}] [expr {$x + 1.2}] [expr {$y1 + 0.2}]
    via1 $x $y1
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {$y2 + 2.5}]
    via1 $x [expr {$y2 + 2.5}]

    # drive
    via1 [expr {$x - 1.0}] $y2
    via1 [expr {$x + 1.0}] $y2
}

# folded divider, top down
proc draw_divider {bit right y} {
    set lengths {34.17 34.17 34.17 34.16 34.16 30.54 30.54 30.54 30.54 30.54 30.54 30.55}
    set ends {}
    set i 0
    foreach l $lengths {
        set name [expr {$i < 5 ? "xr${bit}t$i" : "xr${bit}b[expr {$i - 5}]"}]
        set centre [expr {$right - ($l + 5.82) / 2.0}]
        lappend ends [resistor $name $l $centre [expr {$y + 29 - 2.5 * $i}]]
        incr i
    }

    # series joins, alternating right and left
    for {set i 0} {$i < 11} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        set x [lindex $ends $i $side]
        rect m1 [expr {$x - 0.2}] [expr {$y + 29 - 2.5 * ($i + 1) - 0.125}] [expr {$x + 0.2}] [expr {$y + 29 - 2.5 * $i + 0.125}]
    }

    # ring ties
    rect li [expr {$right - 0.4}] $y [expr {$right}] [expr {$y + 30}]

    set pull [lindex $ends 4 1]
    via1 $pull [expr {$y + 17.75}]
    return [list $pull [lindex $ends 0 0] [lindex $ends 11 0]]
}

# lsb cell on the axis
proc draw_cell {index centre} {
    set bottom [expr {$centre - 7.25}]
    # Switch metal covers three quarters of each strip from its exit end, so source and drain metal face over half the finger.
    # Less cover cuts coupling further but adds li spreading resistance, about 0.5 ohm at this setting.
    device sky130_fd_pr__nfet_01v8 xsw$index {w 6 nf 18 l 0.15 viadrn -75 viasrc +75} 0 $centre
    device sky130_fd_pr__cap_mim_m3_1 xcp$index {w 12.7 l 12.7} -12.925 $centre
    device sky130_fd_pr__cap_mim_m3_1 xcn$index {w 12.7 l 12.7} 12.925 $centre sideways

    # switch strips: even up to left, odd down to right
    for {set i 0} {$i <= 18} {incr i} {
        set x [expr {($i - 9) * 0.48}]
        set side [expr {$i % 2 == 0 ? 1 : -1}]
        set near [expr {$centre + 1.7 * $side}]
        set far [expr {$centre + 2.75 * $side}]
        set exit [expr {$centre + 3.6 * $side}]
        rect m1 [expr {$x - 0.13}] [expr {min($near, $far) - 0.03}] [expr {$x + 0.13}] [expr {max($near, $far) + 0.03}]
        rect via1 [expr {$x - 0.13}] [expr {min($near, $far)}] [expr {$x + 0.13}] [expr {max($near, $far)}]
        rect m2 [expr {$x - 0.13}] [expr {min($near, $exit)}] [expr {$x + 0.13}] [expr {max($near, $exit)}]
    }

    # plate straps around the switch
    foreach side {-1 1} {
        set y [expr {$centre - 1.5 * $side}]
        rect m2 [expr {-4.6 * $side}] [expr {$centre - 4.6 * $side}] [expr {5.4 * $side}] [expr {$centre - 3.6 * $side}]
        rect m2 [expr {4.6 * $side}] [expr {$centre - 4.6 * $side}] [expr {5.4 * $side}] [expr {$centre - 0.2 * $side}]
        rect m2 [expr {4.6 * $side}] [expr {$centre - 2.8 * $side}] [expr {7.0 * $side}] [expr {$centre - 0.2 * $side}]
        via2 [expr {6.6 * $side}] $y 0.6 2.2
        rect m2 [expr {6.2 * $side}] [expr {$centre - 2.0 * $side}] [expr {22.6 * $side}] [expr {$centre - 1.2 * $side}]
    }

    # switch gate
    rect m1 -5.7 [expr {$centre + 3.16}] 4.3 [expr {$centre + 3.39}]
    rect m1 -5.7 [expr {$centre - 3.39}] 4.3 [expr {$centre - 3.16}]
    rect m1 -5.7 [expr {$centre - 3.39}] -5.3 [expr {$bottom + 14.2}]
    via1 -5.5 [expr {$bottom + 13.95}]

    # plate bias resistors, folded in two
    foreach side {-1 1} {
        set x [expr {36.4 * $side}]
        set outer [expr {50.58 * $side}]
        set inner [expr {22.22 * $side}]
        resistor xpull${index}a$side 26.36 $x [expr {$centre + 1.6 * $side * -1}]
        resistor xpull${index}b$side 26.35 $x [expr {$centre - 1.6 * $side * -1}]
        rect m1 [expr {$outer - 0.2}] [expr {$centre - 1.725}] [expr {$outer + 0.2}] [expr {$centre + 1.725}]
        via1 $inner [expr {$centre - 1.6 * $side}]
        rect li [expr {52.14 * $side}] [expr {$centre - 2.43}] [expr {52.6 * $side}] [expr {$centre + 2.43}]
    }
    via1 -22.22 [expr {$centre - 1.6}]
    rect m2 -22.45 [expr {$bottom + 0.35}] -21.99 [expr {$centre - 1.6}]
    rect m1 20.0 [expr {$centre + 1.45}] 22.3 [expr {$centre + 1.75}]
    rect m1 20.0 [expr {$bottom + 0.35}] 20.4 [expr {$centre + 1.75}]
    via1 20.2 [expr {$bottom + 0.55}]

    # substrate ties
    rect li -62.7 [expr {$centre - 0.3}] -4.9 [expr {$centre + 0.3}]
    rect li 4.9 [expr {$centre - 0.3}] 54.0 [expr {$centre + 0.3}]
    rect viali 53.3 [expr {$centre - 0.2}] 53.7 [expr {$centre + 0.2}]

    # tank
    foreach side {-1 1} {
        rect m4 [expr {15.6 * $side}] [expr {$centre - 5.1}] [expr {7.9 * $side}] [expr {$centre + 5.1}]
        rect via4 [expr {15.5 * $side}] [expr {$centre - 5.0}] [expr {8.0 * $side}] [expr {$centre + 5.0}]
    }
}

proc draw_bank {} {
    cellname create vco_bank
    load vco_bank
    set half 115
    set height 109.5
    set driver -107.5

    # supplies and tank bus
    pin vss m2 -$half 0 $half 3
    pin vdd m2 -$half [expr {$height - 3}] $half $height
    pin outp m5 -16 0 -6 $height
    pin outn m5 6 0 16 $height

    # bits 0, 1 and 2 share one centroid
    set order {2 1 2 0 2 1 2}
    for {set row 0} {$row < 7} {incr row} {
        set bit [lindex $order $row]
        set bottom [expr {4 + 14.5 * $row}]
        draw_cell $row [expr {$bottom + 7.25}]
        lappend taps(gate$bit) [list -5.3 [expr {$bottom + 13.95}]]
        lappend taps(pull$bit) [list 20.4 [expr {$bottom + 0.55}]]
    }
    rect m1 53.1 0.5 53.9 [expr {4 + 14.5 * 6 + 7.5}]
    via1 53.5 1.5 0.6 1.2

    # drivers and dividers, one band per bit
    for {set bit 0} {$bit < 3} {incr bit} {
        set base [expr {4 + 31 * $bit}]
        draw_driver $bit $driver [expr {$base + 4}]
        lassign [draw_divider $bit -62.3 $base] pull drive ground
        lappend taps(gate$bit) [list [expr {$driver + 2.7}] [expr {$base + 18.5}]]
        lappend taps(pull$bit) [list $pull [expr {$base + 17.75}]]

        # drive up to the divider top
        rect m2 [expr {$driver - 1.2}] [expr {$base + 15.8}] [expr {$drive + 0.25}] [expr {$base + 16.2}]
        via2 $drive [expr {$base + 16}]
        rect m3 [expr {$drive - 0.25}] [expr {$base + 16}] [expr {$drive + 0.25}] [expr {$base + 29}]
        via2 $drive [expr {$base + 29}]
        via1 $drive [expr {$base + 29}]

        # divider foot
        via1 $ground [expr {$base + 1.5}]
        via1 [expr {$driver - 5.5}] [expr {$base + 1.5}]
        rect m2 [expr {$driver - 5.5}] [expr {$base + 1.3}] $ground [expr {$base + 1.7}]

        # inputs
        pin band$bit m2 -$half [expr {$base + 12.3}] [expr {$driver + 2.7}] [expr {$base + 12.7}]
        rect m2 -114.5 [expr {$base + 6.3}] [expr {$driver + 2.7}] [expr {$base + 6.7}]
        via2 -114.25 [expr {$base + 6.5}]
    }
    rect m3 -114.5 10.5 -114.0 72.5
    pin en m2 -$half 10.3 -114.5 10.7
    rect m1 [expr {$driver - 5.65}] 1.0 [expr {$driver - 5.35}] 96
    via1 [expr {$driver - 5.5}] 1.5
    rect m1 [expr {$driver + 3.85}] 8 [expr {$driver + 4.15}] [expr {$height - 1}]
    via1 [expr {$driver + 4.0}] [expr {$height - 1.5}]

    # gate and pull buses
    set bus {gate0 -55 gate1 -56.2 gate2 -57.4 pull0 -58.6 pull1 -59.8 pull2 -61.0}
    foreach {net x} $bus {
        set ys {}
        foreach tap $taps($net) {
            lassign $tap end y
            rect m2 [expr {min($x, $end) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $end) + 0.2}] [expr {$y + 0.2}]
            via2 $x $y
            lappend ys $y
        }
        rect m3 [expr {$x - 0.25}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.25}] [tcl::mathfunc::max {*}$ys]
    }
}

draw_bank
