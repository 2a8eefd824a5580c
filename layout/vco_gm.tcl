source [file join [file dirname [info script]] draw.tcl]

# strip drop to metal2 or metal3
proc drop {x y top} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.31}] [expr {$x + 0.13}] [expr {$y + 0.01}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.31}] [expr {$x + 0.14}] [expr {$y + 0.315}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.28}] [expr {$x + 0.13}] [expr {$y - 0.02}]
    if {$top eq "metal3"} {
        rect metal3 [expr {$x - 0.165}] [expr {$y - 0.035}] [expr {$x + 0.165}] [expr {$y + 0.295}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.01}] [expr {$x + 0.14}] [expr {$y + 0.27}]
    }
}

# via stack from metal1
proc climb {x y top} {
    set metals {metal1 metal2 metal3 metal4}
    set vias {via1 via2 via3}
    for {set i 0} {[lindex $metals $i] ne $top} {incr i} {
        rect [lindex $metals $i] [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}]
        set yv [expr {$y - 0.6 + 0.6 * $i}]
        rect [lindex $vias $i] [expr {$x - 0.16}] [expr {$yv - 0.16}] [expr {$x + 0.16}] [expr {$yv + 0.16}]
    }
    rect $top [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] [expr {$y + 0.9}]
}

# line up to the tank strip
proc tank {x y {dir 1}} {
    rect via3 [expr {$x - 0.5}] [expr {$y - 0.2}] [expr {$x + 0.5}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.75}] [expr {$y - 0.35 * $dir}] [expr {$x + 0.75}] [expr {$y + 1.75 * $dir}]
    rect via4 [expr {$x - 0.6}] [expr {$y + 0.45 * $dir}] [expr {$x + 0.6}] [expr {$y + 1.65 * $dir}]
}

# split lines cross at the axis
proc crossover {ya yb xl xr} {
    rect metal3 $xl [expr {$ya - 0.3}] 0.3 [expr {$ya + 0.3}]
    rect metal3 -0.3 [expr {$yb - 0.3}] $xr [expr {$yb + 0.3}]
    rect metal3 -0.3 [expr {$ya - 0.3}] 0.3 [expr {$yb + 0.3}]
    rect metal3 $xl [expr {$yb - 0.3}] -0.7 [expr {$yb + 0.3}]
    rect metal3 0.7 [expr {$ya - 0.3}] $xr [expr {$ya + 0.3}]
    rect metal4 -1.5 [expr {$yb - 0.3}] 0.3 [expr {$yb + 0.3}]
    rect metal4 -0.3 [expr {$ya - 0.3}] 0.3 [expr {$yb + 0.3}]
    rect metal4 -0.3 [expr {$ya - 0.3}] 1.5 [expr {$ya + 0.3}]
    rect via3 -1.4 [expr {$yb - 0.2}] -0.9 [expr {$yb + 0.2}]
    rect via3 0.9 [expr {$ya - 0.2}] 1.4 [expr {$ya + 0.2}]
}

# one generator unit with gate ring
proc unit {dev name nf w l pitch x0 yc nets levels extra} {
    if {$nets ne "dummy"} {
        set drain [lindex $nets 1]
        if {[llength [dict get $levels $drain]] > 2} {
            lappend extra viasrc [lindex [dict get $levels $drain] 2]
        }
    }
    device $dev $name [concat [list w $w l $l nf $nf guard 0] $extra] \
        [expr {$x0 + 0.8 + $nf * $pitch / 2.0}] $yc
    set xa [expr {$x0 + 0.35}]
    set xb [expr {$x0 + 1.25 + $nf * $pitch}]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    rect metal1 [expr {$xa - 0.15}] [expr {$top + 0.15}] [expr {$xb + 0.15}] [expr {$top + 0.45}]
    rect metal1 [expr {$xa - 0.15}] [expr {$bottom - 0.45}] [expr {$xb + 0.15}] [expr {$bottom - 0.15}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.45}] [expr {$x + 0.15}] [expr {$top + 0.45}]
    }

    # dummies are shorted whole
    if {$nets eq "dummy"} {
        rect metal1 $xa [expr {$bottom - 0.45}] $xb [expr {$top + 0.45}]
        return
    }

    lassign $nets gate drain source
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 ? $drain : $source}]
        lassign [dict get $levels $net] y layer
        set x [expr {$x0 + 0.8 + $i * $pitch}]
        drop $x [expr {$yc + $y}] $layer
        lappend ::reach($yc,$net) $x
    }
    lassign [dict get $levels $gate] y layer
    foreach x [list $xa $xb] {drop $x [expr {$yc + $y}] $layer}
}

# units left to right
proc row {dev prefix units x0 yc w l pitch nets levels {extra {}}} {
    set x $x0
    foreach {kind nf} $units {
        set net [expr {$kind eq "D" ? "dummy" : [dict get $nets $kind]}]
        unit $dev $prefix$::unit_count $nf $w $l $pitch $x $yc $net $levels $extra
        incr ::unit_count
        set x [expr {$x + $nf * $pitch + 1.6}]
    }
}

# pmos unit, gate row on one end only
# Sources run straight out of the other end to the ring. B units are built upside down,
# so outp keeps below the row centre and outn above it and the two never share a track.
proc pmos_unit {name x0 yc up ring_low ring_high wide} {
    set nf 20
    set pitch 0.64
    set s [expr {$up ? 1 : -1}]
    set cover [lindex {-25 +25} $up]

    # With one gate contact the cell box is no longer centred on the diffusion; shift it back.
    device sky130_fd_pr__pfet_01v8_lvt $name \
        [list w 5 l 0.35 nf $nf guard 0 topc $up botc [expr {!$up}] viadrn $cover viasrc 10] \
        [expr {$x0 + 0.8 + $nf * $pitch / 2.0}] [expr {$yc + $s * 0.095}]
    set xa [expr {$x0 + 0.35}]
    set xb [expr {$x0 + 1.25 + $nf * $pitch}]

    # gate row, widened outwards where it carries tank current
    set thick [expr {$wide ? 0.8 : 0.3}]
    set row [expr {$yc + $s * (2.65 + $thick / 2.0)}]
    rect metal1 [expr {$xa - 0.15}] [expr {$row - $thick / 2.0}] [expr {$xb + 0.15}] [expr {$row + $thick / 2.0}]

    # drains to the collector, sources to the ring
    set ring [expr {$up ? $ring_low + 0.6 : $ring_high - 0.6}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.8 + $i * $pitch}]
        if {$i % 2} {
            drop $x $yc metal2
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$yc - $s * 1.6}] [expr {$x + 0.13}] $ring
        }
    }
    rect metal2 [expr {$xa - 0.15}] [expr {$yc - 0.2}] [expr {$xb + 0.15}] [expr {$yc + 0.2}]
    return [list $xa $xb $row $thick]
}

# tank lines of one row, swapping levels at the axis
proc tank_lines {yc levels left_upper left_lower ymid} {
    set upper [expr {$yc + [lindex [dict get $levels $left_upper] 0] + 0.13}]
    set lower [expr {$yc + [lindex [dict get $levels $left_lower] 0]}]
    set ymid [expr {$yc + $ymid}]
    set xs_upper [lsort -real $::reach($yc,$left_upper)]
    set xs_lower [lsort -real $::reach($yc,$left_lower)]

    # upper net: metal3 on the left, metal2 on the right
    rect metal3 [expr {[lindex $xs_upper 0] - 0.165}] [expr {$upper - 0.2}] -0.3 [expr {$upper + 0.2}]
    rect metal3 -0.6 [expr {$lower - 0.25}] -0.3 [expr {$upper + 0.2}]
    rect metal3 -0.65 [expr {$lower - 0.25}] -0.25 [expr {$lower + 0.2}]
    rect via2 -0.59 [expr {$lower - 0.14}] -0.31 [expr {$lower + 0.14}]
    rect metal2 -0.6 [expr {$lower - 0.2}] [expr {[lindex $xs_upper end] + 0.14}] [expr {$lower + 0.2}]

    # lower net: metal2 on the left, over metal4 to metal3 on the right
    rect metal2 [expr {[lindex $xs_lower 0] - 0.14}] [expr {$lower - 0.2}] -1.0 [expr {$lower + 0.2}]
    rect metal2 -1.5 [expr {$lower - 0.25}] -1.0 [expr {$lower + 0.25}]
    rect via2 -1.39 [expr {$lower - 0.14}] -1.11 [expr {$lower + 0.14}]
    rect metal3 -1.5 [expr {$lower - 0.25}] -1.0 [expr {$lower + 0.25}]
    rect via3 -1.41 [expr {$lower - 0.16}] -1.09 [expr {$lower + 0.16}]
    rect metal4 -1.55 [expr {$lower - 0.3}] -0.95 [expr {$ymid + 0.15}]
    rect metal4 -1.55 [expr {$ymid - 0.15}] 0.75 [expr {$ymid + 0.15}]
    rect metal4 0.15 [expr {$ymid - 0.15}] 0.75 [expr {$upper + 0.3}]
    rect via3 0.29 [expr {$upper - 0.16}] 0.61 [expr {$upper + 0.16}]
    rect metal3 0.2 [expr {$upper - 0.25}] 0.7 [expr {$upper + 0.25}]
    rect metal3 0.2 [expr {$upper - 0.2}] [expr {[lindex $xs_lower end] + 0.165}] [expr {$upper + 0.2}]
}

proc span {units pitch} {
    set total 0.0
    foreach {kind nf} $units {set total [expr {$total + $nf * $pitch + 1.6}]}
    return $total
}

proc swap {levels pairs} {
    set result {}
    dict for {net value} $levels {
        set other [expr {[dict exists $pairs $net] ? [dict get $pairs $net] : $net}]
        dict set result $other $value
    }
    return $result
}

proc draw_gm {} {
    cellname create vco_gm
    load vco_gm
    set ::unit_count 0
    array unset ::reach
    set half 55.0
    set gap 1.5
    set mirror {A B B A outp outn outn outp gaten1 gaten2 gaten2 gaten1}

    # vertical plan
    set yct 9.6
    set ycn 21.05
    set ycc 35.6
    set ycp 52.1
    set height 60.1

    # tail and reference
    set tail_units {D 2 T 11 T 11 T 11 T 9 R 1 T 9 T 11 T 11 T 11 D 2}
    set tail_nets {T {tailgate tail vss} R {iref iref vss}}
    set tail_levels {vss {-3.5 metal2} iref {-1.5 metal3} tailgate {0.5 metal3} tail {3.0 metal3}}
    set tail_half [expr {[span $tail_units 0.79] / 2.0}]
    row sky130_fd_pr__nfet_01v8 mt $tail_units -$tail_half $yct 11 0.5 0.79 $tail_nets $tail_levels
    foreach {net y} {iref -1.5 tailgate 0.5 tail 3.0} {
        rect metal3 -$tail_half [expr {$yct + $y - 0.3}] $tail_half [expr {$yct + $y + 0.3}]
    }
    set tail_ring [expr {$tail_half + 1.1}]
    rect metal2 -$tail_ring [expr {$yct - 3.8}] $tail_ring [expr {$yct - 3.2}]
    ring p -$tail_ring 2.0 $tail_ring 17.1

    # nmos pair, common centroid
    set pair_nets {A {gaten1 outp tail} B {gaten2 outn tail}}
    set left {outp {1.95 metal3 -22} outn {0.9 metal2 -38} gaten1 {-1.0 metal3} gaten2 {0.0 metal3} tail {-2.0 metal2}}
    set units {D 2 A 4 B 4 B 4 A 4}

    # The generator calls the even strips drains, so viadrn sizes the metal of our source strips
    # and each drain level carries its own viasrc. Source metal stays low and drain metal high.
    set cover {viadrn +20}
    set nmos_half [expr {[span $units 0.48] + $gap}]
    row sky130_fd_pr__nfet_01v8_lvt mn $units -$nmos_half $ycn 5 0.15 0.48 $pair_nets $left $cover
    set units {B 4 A 4 A 4 B 4 D 2}
    row sky130_fd_pr__nfet_01v8_lvt mn $units $gap $ycn 5 0.15 0.48 $pair_nets [swap $left $mirror] $cover
    crossover [expr {$ycn - 1.0}] $ycn -$nmos_half $nmos_half
    tank_lines $ycn $left outp outn 1.45
    set nmos_ring [expr {$nmos_half + 1.1}]
    ring p -$nmos_ring 16.5 $nmos_ring 25.6

    # pmos pair, common centroid
    set pmos_half [expr {[span {D 2 A 20 B 20 B 20} 0.64] + $gap}]
    set pmos_ring [expr {$pmos_half + 1.1}]
    set ring_low [expr {$ycp - 5.6}]
    set ring_high [expr {$ycp + 5.6}]
    set units {}
    foreach {kinds x} [list {D 2 A 20 B 20 B 20} -$pmos_half {A 20 A 20 B 20 D 2} $gap] {
        foreach {kind nf} $kinds {
            set name mp$::unit_count
            incr ::unit_count
            if {$kind eq "D"} {
                unit sky130_fd_pr__pfet_01v8_lvt $name $nf 5 0.35 0.64 $x $ycp dummy {} {}
            } else {
                # the lone unit of its kind in each half needs no wide row
                set wide [expr {($kind eq "A") == ($x > 0)}]
                lappend units [pmos_unit $name $x $ycp [expr {$kind eq "A"}] $ring_low $ring_high $wide]
            }
            set x [expr {$x + $nf * 0.64 + 1.6}]
        }
    }

    # joints between units, outp below the middle and outn above
    for {set k 1} {$k < [llength $units]} {incr k} {
        lassign [lindex $units [expr {$k - 1}]] - left_end left_row left_thick
        lassign [lindex $units $k] right_start - right_row right_thick
        set middle [expr {($left_end + $right_start) / 2.0}]
        if {$left_row == $right_row} {
            rect metal2 $left_end [expr {$ycp - 0.2}] $right_start [expr {$ycp + 0.2}]
            rect metal1 $left_end [expr {$left_row - $left_thick / 2.0}] $right_start [expr {$left_row + $left_thick / 2.0}]
            continue
        }

        # left collector to the right row, left row to the right collector
        foreach x [list [expr {$middle - 0.3}] [expr {$middle + 0.3}]] \
                collector_end [list $left_end $right_start] row_end [list $right_start $left_end] \
                row [list $right_row $left_row] thick [list $right_thick $left_thick] {
            set reach [expr {$x + ($x - $middle) / 2.0}]
            rect metal2 $collector_end [expr {$ycp - 0.2}] $x [expr {$ycp + 0.2}]
            rect metal1 $row_end [expr {$row - $thick / 2.0}] $reach [expr {$row + $thick / 2.0}]
            rect metal2 [expr {$x - 0.15}] [expr {min($row, $ycp) - 0.2}] [expr {$x + 0.15}] [expr {max($row, $ycp) + 0.2}]
            rect metal1 [expr {$x - 0.15}] [expr {$row - 0.25}] [expr {$x + 0.15}] [expr {$row + 0.25}]
            rect via1 [expr {$x - 0.13}] [expr {$row - 0.13}] [expr {$x + 0.13}] [expr {$row + 0.13}]
        }
    }

    ring n -$pmos_ring $ring_low $pmos_ring $ring_high
    rect nwell [expr {-$pmos_ring - 0.4}] [expr {$ring_low - 0.4}] [expr {$pmos_ring + 0.4}] [expr {$ring_high + 0.4}]

    # dummies and source tracks to the rings
    foreach {edge ring_x yc} [list $tail_half $tail_ring $yct $nmos_half $nmos_ring $ycn \
            $pmos_half $pmos_ring $ycp] {
        foreach sign {-1 1} {
            rect metal1 [expr {$sign * ($edge - 0.5)}] [expr {$yc - 1.0}] [expr {$sign * ($ring_x - 0.3)}] [expr {$yc + 1.0}]
        }
    }
    foreach sign {-1 1} {
        set x [expr {$sign * ($tail_ring - 0.3)}]
        set y [expr {$yct - 3.5}]
        rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # supply rails
    rect metal2 -$half 0 $half 3.0
    rect metal2 -$half [expr {$height - 3.0}] $half $height
    rect via1 -$tail_ring 2.15 $tail_ring 2.45
    rect via1 -$pmos_ring [expr {$ring_high - 0.45}] $pmos_ring [expr {$ring_high - 0.15}]

    # tank strips
    rect metal5 -16 0 -6 $height
    rect metal5 6 0 16 $height

    # ties, nmos lines and two points on each pmos gate row
    foreach sign {-1 1} {
        set x [expr {$sign * 11}]
        set y [expr {$ycn + 2.08}]
        rect metal3 [expr {$x - 0.65}] [expr {$y - 0.3}] [expr {$x + 0.65}] [expr {$y + 0.3}]
        tank $x $y
        foreach offset {4 -4} {
            set x [expr {$sign * (11 + $offset)}]
            set y [expr {$ycp + $sign * 3.05}]
            foreach layer {metal2 metal3} {
                rect $layer [expr {$x - 0.65}] [expr {$y - 0.3}] [expr {$x + 0.65}] [expr {$y + 0.3}]
            }
            rect via1 [expr {$x - 0.5}] [expr {$y - 0.13}] [expr {$x + 0.5}] [expr {$y + 0.13}]
            rect via2 [expr {$x - 0.5}] [expr {$y - 0.14}] [expr {$x + 0.5}] [expr {$y + 0.14}]
            tank $x $y $sign
        }
    }

    # tail from the mirror to the pair sources
    rect metal2 -25.3 [expr {$ycn - 2.3}] 25.3 [expr {$ycn - 1.7}]
    foreach sign {-1 1} {
        set x [expr {$sign * 25}]
        rect metal3 [expr {$x - 0.3}] [expr {$yct + 2.7}] [expr {$x + 0.3}] [expr {$ycn - 1.7}]
        rect via2 [expr {$x - 0.2}] [expr {$ycn - 2.2}] [expr {$x + 0.2}] [expr {$ycn - 1.8}]
    }

    # coupling caps and gate bias, mirrored
    device sky130_fd_pr__cap_mim_m3_1 xcc2 {w 11.2 l 11.2} -16 $ycc
    device sky130_fd_pr__cap_mim_m3_1 xcc1 {w 11.2 l 11.2} 16 $ycc
    select cell xcc1
    sideways
    select clear
    device sky130_fd_pr__res_high_po_0p35 xrb2 {l 13.1} -27 $ycc
    device sky130_fd_pr__res_high_po_0p35 xrb1 {l 13.1} 27 $ycc
    foreach sign {-1 1} {
        set bar [expr {$sign * 24.5}]
        set res [expr {$sign * 27}]
        rect metal3 [expr {$sign * $nmos_half}] [expr {$ycn - 0.3}] [expr {$bar + 0.3 * $sign}] [expr {$ycn + 0.3}]
        rect metal3 [expr {$bar - 0.3}] [expr {$ycn - 0.3}] [expr {$bar + 0.3}] [expr {$ycc + 0.5}]
        climb $res [expr {$ycc - 7.55}] metal3
        rect metal3 $res [expr {$ycc - 7.85}] $bar [expr {$ycc - 7.25}]
        rect metal4 [expr {$sign * 21.8}] [expr {$ycc - 0.5}] [expr {$sign * 24.8}] [expr {$ycc + 0.5}]
        rect via3 [expr {$bar - 0.25}] [expr {$ycc - 0.3}] [expr {$bar + 0.25}] [expr {$ycc + 0.3}]
        # bottom plate contact under the strip
        set contact [expr {$sign * 9.32}]
        rect metal4 [expr {$contact - 0.65}] [expr {$ycc - 0.75}] [expr {$contact + 0.65}] [expr {$ycc + 0.75}]
        rect via4 [expr {$contact - 0.6}] [expr {$ycc - 0.6}] [expr {$contact + 0.6}] [expr {$ycc + 0.6}]
        climb $res [expr {$ycc + 7.55}] metal2
    }
    rect metal2 -$half [expr {$ycc + 7.25}] 27.3 [expr {$ycc + 7.85}]

    # tail gate filter
    device sky130_fd_pr__res_high_po_0p35 xrf {l 3.45} 32 $ycc
    device sky130_fd_pr__cap_mim_m3_1 xcf {w 12.1 l 12.1} 44 $ycc
    climb 32 [expr {$ycc - 2.725}] metal4
    climb 32 [expr {$ycc + 2.725}] metal4
    rect metal4 31.7 [expr {$yct - 1.8}] 32.3 [expr {$ycc - 2.725}]
    rect via3 31.8 [expr {$yct - 1.7}] 32.2 [expr {$yct - 1.3}]
    rect metal4 37.7 [expr {$yct + 0.2}] 38.3 [expr {$ycc + 3.025}]
    rect via3 37.8 [expr {$yct + 0.3}] 38.2 [expr {$yct + 0.7}]
    rect metal4 31.7 [expr {$ycc + 2.425}] 38.3 [expr {$ycc + 3.025}]
    rect metal3 50.5 [expr {$ycc - 0.5}] 54.5 [expr {$ycc + 0.5}]
    rect metal3 53.5 0.3 54.5 [expr {$ycc + 0.5}]
    rect via2 53.6 0.6 54.4 2.4

    # iref out to the left edge
    rect metal3 -53.8 [expr {$yct - 1.8}] -$tail_half [expr {$yct - 1.2}]
    rect via2 -53.7 [expr {$yct - 1.7}] -53.3 [expr {$yct - 1.3}]

    # ports
    foreach {name layer x1 y1 x2 y2} [list \
            outp metal5 -16 0 -6 $height \
            outn metal5 6 0 16 $height \
            iref metal2 -$half [expr {$yct - 1.8}] -53.2 [expr {$yct - 1.2}] \
            vbn metal2 -$half [expr {$ycc + 7.25}] -53.2 [expr {$ycc + 7.85}] \
            vdd metal2 -$half [expr {$height - 3.0}] $half $height \
            vss metal2 -$half 0 $half 3.0] {
        pin $name $layer $x1 $y1 $x2 $y2
    }
}

draw_gm
