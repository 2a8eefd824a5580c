proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# a shape and its mirror about the tank axis
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# cut with both metals around it
proc via {cut lower upper x y w h} {
    rect $lower [expr {$x - $w/2 - 0.1}] [expr {$y - $h/2 - 0.1}] [expr {$x + $w/2 + 0.1}] [expr {$y + $h/2 + 0.1}]
    rect $upper [expr {$x - $w/2 - 0.1}] [expr {$y - $h/2 - 0.1}] [expr {$x + $w/2 + 0.1}] [expr {$y + $h/2 + 0.1}]
    rect $cut [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc via1 {x y {w 0.26} {h 0.26}} {via via1 metal1 metal2 $x $y $w $h}
proc via2 {x y {w 0.28} {h 0.28}} {via via2 metal2 metal3 $x $y $w $h}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# probe label in the top cell, where flattening keeps it
proc tag {name layer x y} {
    box values {*}[lmap v [list [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]] {format %.3fum $v}]
    label $name c $layer
}

# kit device centred on x y, gives its size in um
# Centring halves the device box, so a box of an odd number of grid steps lands off grid.
proc device {type name params x y {orient {}}} {
    set p [sky130::${type}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$p
    select cell $name
    foreach step $orient {eval $step}
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) * 0.0025}]] [format %.3fum [expr {$y - ($y2 - $y1) * 0.0025}]]
    select clear
    return [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
}

# generated cell for repeated placement, made in a scratch cell
proc part {type args} {
    load parts
    set p [sky130::${type}_defaults]
    foreach {key value} $args {dict set p $key $value}
    box 0 0 0 0
    magic::gencell sky130::$type part {*}$p
    set name [cellname list children parts]
    select cell part
    delete
    return $name
}

proc put {cell name x y {orient ""}} {
    getcell $cell {*}$orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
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

# rows of devices with a channel of metal3 tracks above each, joined by metal4 buses at the left
# The caller sets column (net to bus index), tap (diffusion and contact of the row straps) and width.
proc start_rows {} {
    global tracks reach
    set tracks {}
    array unset reach
}

# metal2 riser to the track above
proc connect {x y net} {
    global channel reach
    if {![dict exists $channel $net]} {
        error "no track for $net"
    }
    set track [dict get $channel $net]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$track + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    lappend reach($track) $x
}

# unit with its gate ring
# A net list of one name makes a dummy, shorted whole and tied to that net.
proc row_unit {type name nf w l x0 yc nets} {
    set size [device sky130_fd_pr__$type $name [list w $w l $l nf $nf guard 0] 0 $yc]
    set well [expr {[string match pfet* $type] ? 0.36 : 0.0}]
    set pitch [expr {([lindex $size 0] - 0.29 - $well) / $nf}]
    select cell $name
    move e [format %.3fum [expr {$x0 + 0.8 + $nf * $pitch / 2.0}]]
    select clear

    set xa [expr {$x0 + 0.35}]
    set xb [expr {$x0 + 1.25 + $nf * $pitch}]
    set top [expr {$yc + $w / 2.0}]
    set bottom [expr {$yc - $w / 2.0}]
    rect metal1 [expr {$xa - 0.15}] [expr {$top + 0.15}] [expr {$xb + 0.15}] [expr {$top + 0.45}]
    rect metal1 [expr {$xa - 0.15}] [expr {$bottom - 0.45}] [expr {$xb + 0.15}] [expr {$bottom - 0.15}]
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - 0.15}] [expr {$bottom - 0.45}] [expr {$x + 0.15}] [expr {$top + 0.45}]
    }

    if {[llength $nets] == 1} {
        rect metal1 $xa [expr {$bottom - 0.45}] $xb [expr {$top + 0.45}]
        connect $xa $yc $nets
    } else {
        lassign $nets gate drain source
        for {set i 0} {$i <= $nf} {incr i} {
            connect [expr {$x0 + 0.8 + $i * $pitch}] $yc [expr {$i % 2 ? $drain : $source}]
        }
        connect $xa $yc $gate
    }
    return [expr {$nf * $pitch + 1.6}]
}

# tracks above a row, bottom up
proc channel {y nets} {
    global channel tracks
    set channel {}
    set track [expr {$y + 0.4}]
    foreach net $nets {
        dict set channel $net $track
        lappend tracks $track $net
        set track [expr {$track + 0.8}]
    }
    return [expr {$track + 0.2}]
}

# row over a tap strip, with its channel
proc device_row {prefix y units kinds nets {start 0.0}} {
    global tap width
    foreach layer [list [lindex $tap 0] locali metal1] {
        rect $layer -1.5 [expr {$y + 0.3}] $width [expr {$y + 0.9}]
    }
    foreach layer [list [lindex $tap 1] mcon] {
        rect $layer -1.285 [expr {$y + 0.515}] [expr {$width - 0.215}] [expr {$y + 0.685}]
    }
    set y [expr {$y + 1.2}]
    set height 0.0
    foreach {kind nf} $units {
        set height [expr {max($height, [lindex [dict get $kinds $kind] 1])}]
    }
    set yc [expr {$y + $height / 2.0 + 1.0}]
    set top [channel [expr {$yc + $height / 2.0 + 1.0}] $nets]
    set x $start
    set index 0
    foreach {kind nf} $units {
        lassign [dict get $kinds $kind] type w l unit_nets
        set x [expr {$x + [row_unit $type $prefix[incr index] $nf $w $l $x $yc $unit_nets]}]
    }
    set ::row_end $x
    return $top
}

# resistor row
# Both heads are taken up past the body, so one channel above serves the row.
proc resistor_row {y list nets {params {w 1 wmax 1}}} {
    set longest [tcl::mathfunc::max {*}[lmap {name l a b} $list {set l}]]
    set yc [expr {$y + $longest / 2.0 + 3.0}]
    set top [channel [expr {$yc + $longest / 2.0 + 3.0}] $nets]
    set x 1.5
    foreach {name l upper lower} $list {
        device sky130_fd_pr__res_high_po_0p35 $name [concat $params [list l $l guard 0]] $x $yc
        set head [expr {($l - 0.16) / 2.0 + 1.08}]
        connect [expr {$x + 0.25}] [expr {$yc + $head}] $upper
        connect [expr {$x - 0.25}] [expr {$yc - $head}] $lower
        set x [expr {$x + 3.0}]
    }
    return $top
}

# ring ties where supply tracks cross
proc tie {net x y1 y2} {
    global tracks
    foreach {track name} $tracks {
        if {$name eq $net && $track > $y1 && $track < $y2} {
            rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
            rect metal2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
            rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
            lappend ::reach($track) $x
        }
    }
}

proc bus_x {net} {
    global column strap
    if {[info exists strap] && [dict exists $strap $net]} {
        return [dict get $strap $net]
    }
    return [expr {-3.0 - 1.2 * [dict get $column $net]}]
}

# tracks, metal4 buses and labels, none on the quiet nets
proc wire {ports {quiet {}}} {
    global tracks reach column
    set spans {}
    foreach {track net} $tracks {
        set xs $reach($track)
        if {[dict exists $column $net]} {
            set x [bus_x $net]
            lappend xs $x
            dict lappend spans $net $track
            rect via3 [expr {$x - 0.16}] [expr {$track - 0.16}] [expr {$x + 0.16}] [expr {$track + 0.16}]
        }
        set left [tcl::mathfunc::min {*}$xs]
        set right [expr {max([tcl::mathfunc::max {*}$xs], $left + 0.6)}]
        rect metal3 [expr {$left - 0.2}] [expr {$track - 0.2}] [expr {$right + 0.2}] [expr {$track + 0.2}]
        if {![dict exists $column $net] && ![info exists labelled($net)] && $net ni $quiet} {
            set labelled($net) 1
            box values [format %.3fum [expr {$left - 0.1}]] [format %.3fum [expr {$track - 0.1}]] \
                [format %.3fum [expr {$left + 0.1}]] [format %.3fum [expr {$track + 0.1}]]
            label $net c metal3
            if {$net in $ports} {port make}
        }
    }
    dict for {net ys} $spans {
        set x [bus_x $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal4 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
        if {$net in $quiet} continue
        box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$high - 0.4}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$high - 0.2}]]
        label $net c metal4
        if {$net in $ports} {port make}
    }
}

# cell bounding box in um
proc bounds {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

proc write_gds {cell} {
    load $cell
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
