namespace eval gm {
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc place {type name xc yc params {shift 0}} {
    set p [sky130::${type}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {($x2 - $x1) * 0.0025}]
    set dy [expr {($y2 - $y1) * 0.0025}]
    move to [format %.3fum [expr {$xc - $dx}]] [format %.3fum [expr {$yc + $shift - $dy}]]
    select clear
}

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

# tap ring inside the box
proc ring {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set sides [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] \
        [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + 0.6}] $y2] \
        [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        foreach layer [list $diff locali metal1] {rect $layer $a $b $c $d}
    }
    foreach side $sides {
        lassign $side a b c d
        foreach layer [list $cont mcon] {
            rect $layer [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        }
    }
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
    place $dev $name [expr {$x0 + 0.8 + $nf * $pitch / 2.0}] $yc \
        [concat [list w $w l $l nf $nf guard 0] $extra]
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
    place sky130_fd_pr__pfet_01v8_lvt $name [expr {$x0 + 0.8 + $nf * $pitch / 2.0}] $yc \
        [list w 5 l 0.35 nf $nf guard 0 topc $up botc [expr {!$up}] viadrn $cover viasrc 10] \
        [expr {$s * 0.095}]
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
    set tail_units {D 2 T 11 T 11 T 11 R 1 T 11 R 1 T 11 T 11 T 11 D 2}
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
    place sky130_fd_pr__cap_mim_m3_1 xcc2 -16 $ycc {w 11.2 l 11.2}
    place sky130_fd_pr__cap_mim_m3_1 xcc1 16 $ycc {w 11.2 l 11.2}
    select cell xcc1
    sideways
    select clear
    place sky130_fd_pr__res_high_po_0p35 xrb2 -27 $ycc {l 13.1}
    place sky130_fd_pr__res_high_po_0p35 xrb1 27 $ycc {l 13.1}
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
    place sky130_fd_pr__res_high_po_0p35 xrf 32 $ycc {l 3.45}
    place sky130_fd_pr__cap_mim_m3_1 xcf 44 $ycc {w 12.1 l 12.1}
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
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
}
}

namespace eval var {
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# paint a shape and its mirror about the tank axis
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

proc device {generator args} {
    load var_parts
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    box 0 0 0 0
    magic::gencell sky130::$generator part {*}$parameters
    set name [cellname list children var_parts]
    select cell part
    delete
    return $name
}

proc place {cell name x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# m1 stub from a terminal down or up to a bias track, with its via1
proc stub {x1 x2 from track} {
    set y [track_y $track]
    if {$from > $y} {
        rect metal1 $x1 [expr {$y - 0.25}] $x2 $from
    } else {
        rect metal1 $x1 $from $x2 [expr {$y + 0.25}]
    }
    set xc [expr {($x1 + $x2) / 2.0}]
    rect via1 [expr {$xc - 0.13}] [expr {$y - 0.15}] [expr {$xc + 0.13}] [expr {$y + 0.15}]
}

# tied pfet, drain to vss and gate to istr
# the gates alternate sides at this length, so a metal2 loop on the left joins them
proc place_tied {cell name x y} {
    place $cell $name $x $y
    foreach side {-1 1} {
        set inner [expr {$x + $side * 0.365}]
        set outer [expr {$x + $side * 1.165}]
        rect metal1 [expr {min($inner, $outer)}] [expr {$y - 1.86}] [expr {max($inner, $outer)}] [expr {$y + 1.86}]
        set ring [expr {$x + $side * 1.05}]
        rect mcon [expr {$ring - 0.085}] [expr {$y - 1.8}] [expr {$ring + 0.085}] [expr {$y + 1.8}]
    }
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.5}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.4}] [expr {$x + 0.13}] [expr {$y + 0.4}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 2.1}] [expr {$y + 0.4}]
    rect via1 [expr {$x + 1.77}] [expr {$y - 0.4}] [expr {$x + 2.03}] [expr {$y + 0.4}]
    stub [expr {$x + 1.75}] [expr {$x + 2.05}] [expr {$y + 0.5}] vss
    stub [expr {$x - 0.385}] [expr {$x - 0.095}] [expr {$y - 2.205}] istr
    rect via1 [expr {$x - 0.37}] [expr {$y - 2.7}] [expr {$x - 0.11}] [expr {$y - 2.44}]
    rect metal1 [expr {$x + 0.05}] [expr {$y + 2.205}] [expr {$x + 0.43}] [expr {$y + 2.7}]
    rect via1 [expr {$x + 0.11}] [expr {$y + 2.3}] [expr {$x + 0.37}] [expr {$y + 2.6}]
    set loop [expr {$x - 1.9}]
    rect metal2 $loop [expr {$y + 2.25}] [expr {$x + 0.43}] [expr {$y + 2.65}]
    rect metal2 $loop [expr {$y - 2.75}] [expr {$loop + 0.4}] [expr {$y + 2.65}]
    rect metal2 $loop [expr {$y - 2.75}] [expr {$x - 0.07}] [expr {$y - 2.35}]
}

# gate ring and channel sheet of every unit, for probe labels in the core
proc probes {} {
    set result {}
    for {set n 1} {$n <= 7} {incr n} {
        set yc [expr {16.0 + ($n - 1) * 24.0}]
        foreach {x side} {-27.0 p 27.0 n} {
            lappend result gate$n$side metal1 $x [expr {$yc + 2.48}]
            lappend result chan$n$side metal2 $x $yc
        }
    }
    return $result
}

proc track_y {net} {
    set order {vss tap3 tap5 istr feed vtune mirror vdd tclamp tap1}
    return [expr {177.0 + 1.2 * [lsearch $order $net]}]
}

proc draw_var {} {
    set half 70.0
    set top 215.0
    set pitch 24.0
    set buses {vtune -47.0 feed -48.6 tap3 -50.2 vss -51.8 tap5 -53.4 tclamp -55.0 tap1 -56.6}

    set varactor [device sky130_fd_pr__pfet_01v8 w 4 nf 24 l 0.25 topc 0]
    set coupling [device sky130_fd_pr__cap_mim_m3_1 w 10.12 l 10.12]
    set bias_res [device sky130_fd_pr__res_high_po_0p35 l 15.13]
    load vco_var

    # varactor rows, unit 1 nearest the vss rail
    for {set n 1} {$n <= 7} {incr n} {
        set y0 [expr {4.0 + ($n - 1) * $pitch}]
        set yc [expr {$y0 + 12.0}]
        set gate_bias [expr {$n <= 2 ? "tap3" : ($n <= 5 ? "tap1" : "tap5")}]
        set chan_bias [expr {$n <= 2 ? "feed" : ($n <= 5 ? "tclamp" : "vtune")}]

        place $varactor xm${n}p -27 $yc
        place $varactor xm${n}n 27 $yc h
        place $coupling xc${n}pg -11.73 [expr {$y0 + 18}] h
        place $coupling xc${n}nc -11.73 [expr {$y0 + 6}] h
        place $coupling xc${n}ng 11.73 [expr {$y0 + 18}]
        place $coupling xc${n}pc 11.73 [expr {$y0 + 6}]
        place $bias_res xr${n}pg -38 $yc
        place $bias_res xr${n}pc -41 $yc
        place $bias_res xr${n}ng 38 $yc h
        place $bias_res xr${n}nc 41 $yc h

        # channel sheet over every source and drain strip
        both metal2 -33.61 [expr {$yc - 1.85}] -20.39 [expr {$yc + 1.85}]
        for {set j 0} {$j <= 24} {incr j} {
            set x [expr {-27 - 6.48 + 0.54 * $j}]
            both metal1 [expr {$x - 0.15}] [expr {$yc - 1.8}] [expr {$x + 0.15}] [expr {$yc + 1.8}]
            both via1 [expr {$x - 0.13}] [expr {$yc - 1.7}] [expr {$x + 0.13}] [expr {$yc + 1.7}]
        }

        # well ring tied to the channel
        foreach side {-1 1} {
            set inner [expr {-27 + $side * 6.33}]
            set outer [expr {-27 + $side * 7.165}]
            both metal1 [expr {min($inner, $outer)}] [expr {$yc - 1.86}] [expr {max($inner, $outer)}] [expr {$yc + 1.86}]
            set x [expr {-27 + $side * 7.05}]
            both mcon [expr {$x - 0.085}] [expr {$yc - 1.8}] [expr {$x + 0.085}] [expr {$yc + 1.8}]
        }

        # gate ring around the unit
        both metal1 -35.05 [expr {$yc + 2.205}] -18.95 [expr {$yc + 2.75}]
        both metal1 -35.05 [expr {$yc - 2.75}] -18.95 [expr {$yc - 2.205}]
        both metal1 -35.05 [expr {$yc - 2.75}] -34.45 [expr {$yc + 2.75}]
        both metal1 -19.55 [expr {$yc - 2.75}] -18.95 [expr {$yc + 2.75}]

        # gate to its coupling mim
        both metal3 -19.6 [expr {$y0 + 13.0}] -17.6 [expr {$y0 + 14.0}]
        both via2 -19.5 [expr {$y0 + 13.1}] -19.0 [expr {$y0 + 13.9}]
        both metal2 -19.6 [expr {$y0 + 13.0}] -18.9 [expr {$y0 + 14.0}]
        both via1 -19.5 [expr {$y0 + 13.1}] -19.0 [expr {$y0 + 13.9}]

        # gate to its bias resistor
        both metal1 -35.05 [expr {$yc + 2.75}] -34.45 [expr {$y0 + 21.0}]
        both metal1 -38.125 [expr {$y0 + 20.4}] -34.45 [expr {$y0 + 21.0}]

        # channel to its bias resistor
        both metal1 -41.16 [expr {$y0 + 19.6}] -40.84 [expr {$y0 + 21.5}]
        both via1 -41.13 [expr {$y0 + 19.8}] -40.87 [expr {$y0 + 21.3}]
        both metal2 -41.3 [expr {$y0 + 11.5}] -40.7 [expr {$y0 + 21.5}]
        both metal2 -41.3 [expr {$y0 + 11.5}] -33.5 [expr {$y0 + 12.5}]

        # resistor heads to the bias buses
        set gate_x [dict get $buses $gate_bias]
        set chan_x [dict get $buses $chan_bias]
        both metal1 -38.125 [expr {$y0 + 0.3}] -37.875 [expr {$y0 + 4.0}]
        both metal1 [expr {$gate_x - 0.4}] [expr {$y0 + 0.3}] -37.875 [expr {$y0 + 0.8}]
        both via1 [expr {$gate_x - 0.15}] [expr {$y0 + 0.4}] [expr {$gate_x + 0.15}] [expr {$y0 + 0.7}]
        both metal1 [expr {$chan_x - 0.4}] [expr {$y0 + 3.2}] -40.875 [expr {$y0 + 3.7}]
        both via1 [expr {$chan_x - 0.15}] [expr {$y0 + 3.3}] [expr {$chan_x + 0.15}] [expr {$y0 + 3.6}]

        # tank side of the coupling mims
        foreach yc_mim [list [expr {$y0 + 6}] [expr {$y0 + 18}]] {
            both metal4 -15.8 [expr {$yc_mim - 4.7}] -6.2 [expr {$yc_mim + 4.7}]
            both via4 -15.4 [expr {$yc_mim - 4.2}] -6.6 [expr {$yc_mim + 4.2}]
        }

        # channel crossover, each side feeds the far unit
        foreach side {-1 1} y [list [expr {$y0 + 8.0}] [expr {$y0 + 6.0}]] {
            set tab_in [expr {$side * 5.9}]
            set tab_out [expr {$side * 4.6}]
            rect metal3 [expr {min($tab_in, $tab_out)}] [expr {$y - 0.5}] [expr {max($tab_in, $tab_out)}] [expr {$y + 0.5}]
            set x [expr {$side * 5.15}]
            rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            set start [expr {$side * 5.45}]
            set end [expr {-$side * 21.0}]
            rect metal2 [expr {min($start, $end)}] [expr {$y - 0.3}] [expr {max($start, $end)}] [expr {$y + 0.3}]
            set jog [expr {-$side * 20.5}]
            rect metal2 [expr {min($jog, $end)}] [expr {$y - 0.3}] [expr {max($jog, $end)}] [expr {$y0 + 11.0}]
        }
    }

    # bias buses up the sides
    dict for {net x} $buses {
        set bottom [expr {$net eq "vss" ? 0.0 : 3.5}]
        set upper [expr {$net eq "vss" ? [track_y vss] : 176.3}]
        both metal2 [expr {$x - 0.4}] $bottom [expr {$x + 0.4}] $upper
        if {$net ne "vss"} {
            foreach side {-1 1} {
                set xs [expr {$side * $x}]
                rect via1 [expr {$xs - 0.13}] 175.8 [expr {$xs + 0.13}] 176.1
                stub [expr {$xs - 0.15}] [expr {$xs + 0.15}] 175.7 $net
            }
        }
    }

    # bias tracks
    # tclamp and tap1 sit above the vdd track, so they stop short of the vdd riser at x 67.5
    foreach net {vss tap3 tap5 istr feed vtune mirror vdd tclamp tap1} {
        set y [track_y $net]
        set left [expr {$net in {istr vtune} ? -$half : -69.0}]
        set right [expr {$net in {tclamp tap1} ? 66.0 : 69.0}]
        rect metal2 $left [expr {$y - 0.25}] $right [expr {$y + 0.25}]
    }
    rect metal2 67.5 [track_y vdd] 68.5 $top

    # gate bias string
    # the right head of xrd lies under the follower's feed stub, so it gets no
    # stub of its own and is strapped to the tap1 head of xrc instead
    set string_y 174.5
    set heads {}
    foreach {name length x left right} {
        xrd 3.6 -46.515 vss -
        xrc 27.63 -24.3 tap1 tap3
        xrb 26.27 9.25 tap3 tap5
        xra 9.36 33.7 tap5 istr
    } {
        set cell [device sky130_fd_pr__res_high_po_0p35 l $length]
        load vco_var
        place $cell $name $x $string_y 90
        set head [expr {($length - 0.16) / 2 + 1.08}]
        dict set heads $name [list [expr {$x - $head}] [expr {$x + $head}]]
        foreach end [dict get $heads $name] net [list $left $right] {
            if {$net ne "-"} {
                stub [expr {$end - 0.15}] [expr {$end + 0.15}] [expr {$string_y - 0.1}] $net
            }
        }
    }
    rect metal1 [lindex [dict get $heads xrd] 1] [expr {$string_y - 0.1}] \
        [lindex [dict get $heads xrc] 0] [expr {$string_y + 0.1}]

    # feed mirror, follower, clamps and tuning hold
    set row_y 191.0
    set nmos [device sky130_fd_pr__nfet_01v8 w 5 nf 2 l 0.5 botc 0]
    set pmos [device sky130_fd_pr__pfet_01v8 w 4 nf 2 l 0.5 botc 0]
    set follower [device sky130_fd_pr__pfet_01v8_lvt w 2 nf 2 l 0.5 botc 0]
    set clamp [device sky130_fd_pr__pfet_01v8 w 4 nf 2 l 0.15]
    set hold_source [device sky130_fd_pr__pfet_01v8 w 1 nf 1 l 2 viagr 100]
    set native [device sky130_fd_pr__nfet_03v3_nvt w 4 nf 1 l 0.5 botc 0 viagl 100]
    set sink [device sky130_fd_pr__nfet_01v8 w 0.42 nf 1 l 16 botc 0 viagb 100]
    load vco_var
    foreach {name cell x strip_low pad_low source drain gate} [list \
        xmd $nmos -68 -2.655 2.505 vss istr istr \
        xmm $nmos -63 -2.655 2.505 vss mirror istr \
        xpd $pmos -58 -2.18 2.025 vdd mirror mirror \
        xpm $pmos -46 -2.18 2.025 vdd feed mirror \
        xsf $follower -37 -1.18 1.025 feed vss vtune] {
        place $cell $name $x $row_y
        set low [expr {$row_y + $strip_low}]
        set y1 [expr {$low + 0.4}]
        set y2 [expr {$row_y + $pad_low - 0.5}]
        foreach side {-1 1} {
            set inner [expr {$x + $side * 0.675}]
            set outer [expr {$x + $side * 1.475}]
            rect metal1 [expr {min($inner, $outer)}] $y1 [expr {max($inner, $outer)}] $y2
            set ring [expr {$x + $side * 1.36}]
            rect mcon [expr {$ring - 0.085}] [expr {$y1 + 0.06}] [expr {$ring + 0.085}] [expr {$y2 - 0.06}]
            set strip [expr {$x + $side * 0.79}]
            stub [expr {$strip - 0.15}] [expr {$strip + 0.15}] [expr {$low + 0.2}] $source
        }
        stub [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$low + 0.2}] $drain
        set pad_y [expr {$row_y + $pad_low}]
        rect metal1 [expr {$x - 0.625}] $pad_y [expr {$x + 2.1}] [expr {$pad_y + 0.48}]
        stub [expr {$x + 1.8}] [expr {$x + 2.1}] [expr {$pad_y + 0.48}] $gate
    }

    # clamp and hold pfets, each in a well tied to its outer strips
    place_tied $clamp xcl -28.0 $row_y
    stub -29.165 -28.865 [expr {$row_y - 1.86}] feed
    set hold_x 19.5
    place_tied $clamp xhold $hold_x $row_y

    # hold net on metal2 above the bias rows
    set hold_y 194.8
    set pass_x 64.6
    set x [expr {$hold_x - 1.015}]
    rect metal1 [expr {$x - 0.15}] [expr {$row_y + 1.86}] [expr {$x + 0.15}] [expr {$hold_y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$hold_y - 0.15}] [expr {$x + 0.13}] [expr {$hold_y + 0.15}]
    rect metal2 [expr {$x - 0.2}] [expr {$hold_y - 0.2}] [expr {$pass_x + 0.2}] [expr {$hold_y + 0.2}]

    # hold source, well and source on vdd
    set x 38.0
    place $hold_source xhsrc $x $row_y
    rect metal1 [expr {$x + 1.03}] [expr {$row_y - 0.4}] [expr {$x + 1.83}] [expr {$row_y + 0.4}]
    stub [expr {$x + 1.55}] [expr {$x + 1.85}] [expr {$row_y - 1.2}] vdd
    stub [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$row_y - 0.8}] mirror
    rect metal1 [expr {$x - 1.3}] [expr {$row_y - 0.5}] [expr {$x - 1.0}] [expr {$row_y + 0.5}]
    rect via1 [expr {$x - 1.28}] [expr {$row_y - 0.15}] [expr {$x - 1.02}] [expr {$row_y + 0.15}]
    rect metal2 [expr {$x - 1.4}] [expr {$row_y - 0.25}] [expr {$x - 0.9}] [expr {$hold_y + 0.2}]

    # native follower, ring on vss
    set x $pass_x
    set y 191.5
    place $native xpass $x $y
    stub [expr {$x - 1.21}] [expr {$x - 0.91}] [expr {$y - 2.5}] vss
    stub [expr {$x - 0.55}] [expr {$x - 0.25}] [expr {$y - 2.0}] tclamp
    stub [expr {$x + 0.28}] [expr {$x + 0.58}] [expr {$y - 2.0}] vtune
    rect metal1 [expr {$x - 0.15}] [expr {$y + 2.0}] [expr {$x + 0.15}] [expr {$y + 2.8}]
    rect via1 [expr {$x - 0.13}] [expr {$y + 2.35}] [expr {$x + 0.13}] [expr {$y + 2.65}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + 2.25}] [expr {$x + 0.2}] [expr {$hold_y + 0.2}]

    # long-channel sink, upright, gates facing each other
    set y 198.5
    set x1 58.3
    set x2 61.3
    place $sink xsink1 $x1 $y 90
    place $sink xsink2 $x2 $y 270
    stub [expr {$x1 - 0.99}] [expr {$x1 - 0.69}] [expr {$y - 8.5}] vss
    stub [expr {$x1 - 0.365}] [expr {$x1 + 0.055}] [expr {$y - 8.03}] tclamp
    stub [expr {$x2 - 0.055}] [expr {$x2 + 0.365}] [expr {$y - 8.03}] vss
    stub [expr {$x2 + 0.69}] [expr {$x2 + 0.99}] [expr {$y - 8.5}] vss
    rect metal1 [expr {$x1 + 0.215}] [expr {$y - 9.8}] [expr {$x1 + 0.445}] [expr {$y - 7.9}]
    rect metal1 [expr {$x2 - 0.445}] [expr {$y - 9.8}] [expr {$x2 - 0.215}] [expr {$y - 7.9}]
    rect metal1 [expr {$x1 + 0.215}] [expr {$y - 9.8}] [expr {$x2 - 0.215}] [expr {$y - 9.5}]
    set x [expr {($x1 + $x2) / 2.0}]
    stub [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y - 9.65}] istr
    rect metal1 [expr {$x1 - 0.365}] [expr {$y + 8.0}] [expr {$x1 + 0.055}] [expr {$y + 9.4}]
    rect metal1 [expr {$x2 - 0.055}] [expr {$y + 8.0}] [expr {$x2 + 0.365}] [expr {$y + 9.4}]
    rect metal1 [expr {$x1 - 0.365}] [expr {$y + 9.1}] [expr {$x2 + 0.365}] [expr {$y + 9.4}]

    # bias decoupling, bottom plates to vss
    set decap [device sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
    load vco_var
    set decap_y 203.0
    foreach {name x net} {xdistr -45.5 istr xdfeed -27 feed xdtap3 27 tap3 xdtap5 45.5 tap5} {
        set side [expr {$x < 0 ? -1 : 1}]
        place $decap $name $x $decap_y [expr {$side < 0 ? "h" : ""}]
        foreach {cell_x1 cell_x2 target} [list -3.0 -2.0 $net 5.0 6.1 vss] {
            set a [expr {$x + $side * $cell_x1}]
            set b [expr {$x + $side * $cell_x2}]
            set x1 [expr {min($a, $b)}]
            set x2 [expr {max($a, $b)}]
            set ylo [expr {$decap_y - 9.7}]
            set yhi [expr {$decap_y - 8.9}]
            if {$target eq "vss"} {
                rect metal3 $x1 $ylo $x2 [expr {$decap_y - 7.6}]
            } else {
                rect metal4 $x1 $ylo $x2 [expr {$decap_y - 7.2}]
                rect metal3 $x1 $ylo $x2 $yhi
                rect via3 [expr {$x1 + 0.1}] [expr {$ylo + 0.1}] [expr {$x2 - 0.1}] [expr {$yhi - 0.1}]
            }
            rect metal2 $x1 $ylo $x2 $yhi
            rect via2 [expr {$x1 + 0.05}] [expr {$ylo + 0.05}] [expr {$x1 + 0.45}] [expr {$yhi - 0.05}]
            rect via1 [expr {$x2 - 0.45}] [expr {$ylo + 0.1}] [expr {$x2 - 0.05}] [expr {$yhi - 0.1}]
            rect metal1 [expr {$x2 - 0.5}] $ylo $x2 $yhi
            stub [expr {$x2 - 0.4}] [expr {$x2 - 0.1}] $ylo $target
        }
    }

    # supply rails and tank bus
    rect metal2 -$half 0 $half 3.0
    rect metal2 -$half [expr {$top - 3.0}] $half $top
    rect metal5 -16 0 -6 $top
    rect metal5 6 0 16 $top

    # ports
    foreach {name layer x1 y1 x2 y2} [list \
        outp metal5 -16 0 -6 $top \
        outn metal5 6 0 16 $top \
        vss metal2 -$half 0 $half 3.0 \
        vdd metal2 -$half [expr {$top - 3.0}] $half $top \
        istr metal2 -$half [expr {[track_y istr] - 0.25}] -66 [expr {[track_y istr] + 0.25}] \
        vtune metal2 -$half [expr {[track_y vtune] - 0.25}] -66 [expr {[track_y vtune] + 0.25}]] {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    select clear
}
}

namespace eval bank {
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# cut with both metals around it
proc via {cut lower upper x y w h} {
    rect $lower [expr {$x - $w/2 - 0.1}] [expr {$y - $h/2 - 0.1}] [expr {$x + $w/2 + 0.1}] [expr {$y + $h/2 + 0.1}]
    rect $upper [expr {$x - $w/2 - 0.1}] [expr {$y - $h/2 - 0.1}] [expr {$x + $w/2 + 0.1}] [expr {$y + $h/2 + 0.1}]
    rect $cut [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc via1 {x y {w 0.26} {h 0.26}} { via via1 m1 m2 $x $y $w $h }
proc via2 {x y {w 0.28} {h 0.28}} { via via2 m2 m3 $x $y $w $h }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device centred on x y
# Centring halves the device box, so its size must be an even number of grid steps; hence the odd resistor splits.
proc device {type name params x y {orient {}}} {
    box 0um 0um 0um 0um
    set p [sky130::${type}_defaults]
    foreach {key value} $params { dict set p $key $value }
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    foreach step $orient { eval $step }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 400.0}]um [expr {$y - ($y2 - $y1) / 400.0}]um
    select clear
}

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
    device sky130_fd_pr__cap_mim_m3_1 xcp$index {w 11.85 l 11.85} -12.5 $centre
    device sky130_fd_pr__cap_mim_m3_1 xcn$index {w 11.85 l 11.85} 12.5 $centre sideways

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
    box 53.3um [expr {$centre - 0.2}]um 53.7um [expr {$centre + 0.2}]um
    paint viali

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

proc draw_decap {} {
    cellname create vco_decap
    load vco_decap
    set half 58
    set height 56
    pin vss m2 -$half 0 $half 3
    pin vdd m2 -$half [expr {$height - 3}] $half $height

    set index 1
    foreach x {-29 29} {
        for {set row 0} {$row < 6} {incr row} {
            set y [expr {8 + 8 * $row}]
            device sky130_fd_pr__nfet_01v8 xdec$index {w 5 nf 40 l 1} $x $y
            incr index

            # source and drain fingers to vss
            for {set i 0} {$i <= 40} {incr i} {
                via1 [expr {$x + ($i - 20) * 1.29}] $y 0.26 2.0
            }
            rect m2 [expr {$x - 26.0}] [expr {$y - 1.5}] [expr {$x + 28.4}] [expr {$y + 1.5}]
            rect viali [expr {$x + 26.285}] [expr {$y - 1.0}] [expr {$x + 26.455}] [expr {$y + 1.0}]
            rect m1 [expr {$x + 26.2}] [expr {$y - 1.1}] [expr {$x + 27.6}] [expr {$y + 1.1}]
            via1 [expr {$x + 27.3}] $y 0.26 1.5
            via2 [expr {$x + 28.0}] $y 0.28 1.0

            # gate to vdd
            rect m1 [expr {$x - 27.2}] [expr {$y + 2.66}] [expr {$x + 25.7}] [expr {$y + 2.89}]
            rect m1 [expr {$x - 27.2}] [expr {$y - 2.89}] [expr {$x + 25.7}] [expr {$y - 2.66}]
            rect m1 [expr {$x - 27.2}] [expr {$y - 2.89}] [expr {$x - 26.8}] [expr {$y + 2.89}]
            via1 [expr {$x - 27.0}] $y 0.26 1.0
            rect m2 [expr {$x - 28.2}] [expr {$y - 0.7}] [expr {$x - 26.8}] [expr {$y + 0.7}]
            via2 [expr {$x - 27.8}] $y 0.28 1.0
        }

        # column spines
        rect m3 [expr {$x + 27.6}] 0.5 [expr {$x + 28.4}] 48
        via2 [expr {$x + 28.0}] 1.5 0.28 1.5
        rect m3 [expr {$x - 28.2}] 8 [expr {$x - 27.4}] [expr {$height - 0.5}]
        via2 [expr {$x - 27.8}] [expr {$height - 1.5}] 0.28 1.5
    }
}
}

# stack the blocks about the tank axis, gm next to the inductor ports
proc core_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc core_pin {name layer x1 y1 x2 y2} {
    core_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc block_size {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc draw_core {} {
    set gap 4.0
    set half 130.0
    set order {vco_decap vco_bank vco_var vco_gm}
    set pins {vco_gm {iref vbn} vco_var {vtune istr} vco_bank {band0 band1 band2 en} vco_decap {}}
    # instance names as in the schematic, so probes of inner nets find them
    set instances {vco_gm xgm vco_var xvar vco_bank xbank vco_decap xdecap}
    set rails {}
    foreach cell $order {
        dict set sizes $cell [block_size $cell]
    }

    cellname create vco_core
    load vco_core
    set y 0.0
    set tank_bottom ""
    foreach cell $order {
        lassign [dict get $sizes $cell] x1 y1 x2 y2
        box 0um 0um 0um 0um
        getcell $cell
        identify [dict get $instances $cell]
        set origin_y [expr {$y - $y1}]
        move to ${x1}um ${origin_y}um
        select clear
        lappend rails $cell $y [expr {$y + $y2 - $y1}] $x1 $x2
        dict set origins $cell $origin_y
        if {$cell ne "vco_decap" && $tank_bottom eq ""} {
            set tank_bottom $y
        }
        set y [expr {$y + $y2 - $y1 + $gap}]
    }
    set top [expr {$y - $gap}]
    set tank_top [expr {$top + 6.0}]

    # probe labels of the varactor nets, in the top cell where extraction keeps them
    foreach {name layer x y} [var::probes] {
        set y [expr {$y + [dict get $origins vco_var]}]
        box values [format %.3fum [expr {$x - 0.05}]] [format %.3fum [expr {$y - 0.05}]] [format %.3fum [expr {$x + 0.05}]] [format %.3fum [expr {$y + 0.05}]]
        label xvar_$name c $layer
    }

    # tank bus, gaps filled and carried to the inductor ports
    foreach {x1 x2} {-16 -6 6 16} {
        core_rect metal5 $x1 $tank_bottom $x2 $tank_top
    }
    core_pin outp metal5 -16 [expr {$tank_top - 4}] -6 $tank_top
    core_pin outn metal5 6 [expr {$tank_top - 4}] 16 $tank_top

    # supply straps on metal3, rails carried out on metal2
    set strap_bottom 0.0
    foreach side {-1 1} {
        set vss_x [expr {$side * ($half - 4.0)}]
        set vdd_x [expr {$side * ($half - 10.0)}]
        core_rect metal3 [expr {$vss_x - 2.5}] $strap_bottom [expr {$vss_x + 2.5}] $top
        core_rect metal3 [expr {$vdd_x - 2.5}] $strap_bottom [expr {$vdd_x + 2.5}] $top
        foreach {cell bottom upper x1 x2} $rails {
            set edge [expr {$side < 0 ? $x1 : $x2}]
            foreach {net ya yb strap} [list vss $bottom [expr {$bottom + 3}] $vss_x vdd [expr {$upper - 3}] $upper $vdd_x] {
                set reach [expr {$side * ($half - 1.0)}]
                core_rect metal2 [expr {min($edge, $reach)}] $ya [expr {max($edge, $reach)}] $yb
                box [expr {$strap - 2.0}]um [expr {$ya + 0.5}]um [expr {$strap + 2.0}]um [expr {$yb - 0.5}]um
                paint via2
            }
        }
    }
    core_pin vss metal3 [expr {-$half + 1.5}] 0 [expr {-$half + 6.5}] 4
    core_pin vdd metal3 [expr {-$half + 7.5}] 0 [expr {-$half + 12.5}] 4

    # block pins carried to the left edge
    foreach {cell bottom upper x1 x2} $rails {
        foreach name [dict get $pins $cell] {
            set found [pin_box $cell $name $bottom]
            load vco_core
            if {$found eq ""} {
                error "no pin $name in $cell"
            }
            lassign $found py1 py2
            core_pin $name metal2 [expr {-$half}] $py1 $x1 $py2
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

gm::draw_gm
var::draw_var
bank::draw_bank
bank::draw_decap
draw_core
load vco_core
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
