set here [file dirname [info script]]
foreach block {gm var bank decap amp} {
    source [file join $here vco_$block.tcl]
}

# stack the blocks about the tank axis, gm next to the inductor ports
proc draw_core {} {
    set gap 4.0
    set half 130.0
    # The amplitude loop sits below the bank, off the tank bus. Stacked on the bus, its height
    # would add about 0.15 fF of bus capacitance per um to each tank node.
    set order {vco_decap vco_amp vco_bank vco_var vco_gm}
    set pins [list vco_gm {iref vbn} vco_var {vtune istr} vco_bank {band0 band1 band2 en} vco_decap {} \
        vco_amp $::amp_pinned]
    set shifts [dict create vco_amp $::amp_axis]
    # instance names as in the schematic, so probes of inner nets find them
    set instances {vco_gm xgm vco_var xvar vco_bank xbank vco_decap xdecap vco_amp xamp}
    set rails {}
    foreach cell $order {
        dict set sizes $cell [bounds $cell]
    }

    cellname create vco_core
    load vco_core
    set y 0.0
    set tank_bottom ""
    foreach cell $order {
        lassign [dict get $sizes $cell] x1 y1 x2 y2
        set shift [expr {[dict exists $shifts $cell] ? [dict get $shifts $cell] : 0.0}]
        set x1 [expr {$x1 - $shift}]
        set x2 [expr {$x2 - $shift}]
        box 0um 0um 0um 0um
        getcell $cell
        identify [dict get $instances $cell]
        set origin_y [expr {$y - $y1}]
        move to ${x1}um ${origin_y}um
        select clear
        lappend rails $cell $y [expr {$y + $y2 - $y1}] $x1 $x2
        dict set origins $cell $origin_y
        if {$cell eq "vco_amp"} {
            set tank_bottom [expr {$y + $y2 - $y1}]
        }
        set y [expr {$y + $y2 - $y1 + $gap}]
    }
    set top [expr {$y - $gap}]
    set tank_top [expr {$top + 6.0}]

    # probe labels of the varactor nets, in the top cell where extraction keeps them
    foreach {name layer x y} [var_probes] {
        tag xvar_$name $layer $x [expr {$y + [dict get $origins vco_var]}]
    }
    foreach {name layer x y} $::amp_points {
        tag xamp_$name $layer [expr {$x - $::amp_axis}] [expr {$y + [dict get $origins vco_amp]}]
    }

    # tank bus, gaps filled and carried to the inductor ports
    foreach {x1 x2} {-16 -6 6 16} {
        rect metal5 $x1 $tank_bottom $x2 $tank_top
    }
    pin outp metal5 -16 [expr {$tank_top - 4}] -6 $tank_top
    pin outn metal5 6 [expr {$tank_top - 4}] 16 $tank_top

    # supply straps on metal3, rails carried out on metal2
    set strap_bottom 0.0
    foreach side {-1 1} {
        set vss_x [expr {$side * ($half - 4.0)}]
        set vdd_x [expr {$side * ($half - 10.0)}]
        rect metal3 [expr {$vss_x - 2.5}] $strap_bottom [expr {$vss_x + 2.5}] $top
        rect metal3 [expr {$vdd_x - 2.5}] $strap_bottom [expr {$vdd_x + 2.5}] $top
        foreach {cell bottom upper x1 x2} $rails {
            set edge [expr {$side < 0 ? $x1 : $x2}]
            foreach {net ya yb strap} [list vss $bottom [expr {$bottom + 3}] $vss_x vdd [expr {$upper - 3}] $upper $vdd_x] {
                set reach [expr {$side * ($half - 1.0)}]
                rect metal2 [expr {min($edge, $reach)}] $ya [expr {max($edge, $reach)}] $yb
                rect via2 [expr {$strap - 2.0}] [expr {$ya + 0.5}] [expr {$strap + 2.0}] [expr {$yb - 0.5}]
            }
        }
    }
    pin vss metal3 [expr {-$half + 1.5}] 0 [expr {-$half + 6.5}] 4
    pin vdd metal3 [expr {-$half + 7.5}] 0 [expr {-$half + 12.5}] 4

    # block pins carried to the left edge
    # A net that two blocks share is pinned once and joined on metal4 next to the straps.
    set joins {en -116.4 istr -113.0 iref -111.6 vbn -110.2}
    foreach {cell bottom upper x1 x2} $rails {
        foreach name [dict get $pins $cell] {
            set found [pin_box $cell $name $bottom]
            load vco_core
            if {$found eq ""} {
                error "no pin $name in $cell"
            }
            lassign $found py1 py2
            if {![info exists pinned($name)]} {
                pin $name metal2 [expr {-$half}] $py1 $x1 $py2
                set pinned($name) [expr {($py1 + $py2) / 2.0}]
                continue
            }
            set x [dict get $joins $name]
            rect metal2 [expr {$x - 0.3}] $py1 $x1 $py2
            set y [expr {($py1 + $py2) / 2.0}]
            foreach end [list $y $pinned($name)] {
                rect metal3 [expr {$x - 0.3}] [expr {$end - 0.3}] [expr {$x + 0.3}] [expr {$end + 0.3}]
                rect via2 [expr {$x - 0.14}] [expr {$end - 0.14}] [expr {$x + 0.14}] [expr {$end + 0.14}]
                rect via3 [expr {$x - 0.16}] [expr {$end - 0.16}] [expr {$x + 0.16}] [expr {$end + 0.16}]
            }
            rect metal4 [expr {$x - 0.3}] [expr {min($y, $pinned($name)) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $pinned($name)) + 0.3}]
        }
    }
}

# a block's met2 pin at its left edge, in core coordinates
proc pin_box {cell name bottom} {
    load $cell
    select top cell
    set low [lindex [box values] 1]
    if {[catch {findlabel $name}]} {
        return ""
    }
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$bottom + ($y1 - $low) / 200.0}] [expr {$bottom + ($y2 - $low) / 200.0}]]
}

draw_core
write_gds vco_core
quit -noprompt
