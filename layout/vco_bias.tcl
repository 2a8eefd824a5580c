namespace eval bias {
variable tracks {}
variable reach

# Buses that never overlap in height share a column. sense sits next to the rows on column 0,
# because its weak pull-up makes the start-up time follow its capacitance.
variable column {
    vss 0 vdd 0 pgate 1 pcas 2 ncas 3 ngate 4 mid1 4 degen 5 mid2 5
    rep_source 6 istr_mid 6 en 7 enb 8 sense 0 foot1 10 iref_mid 10
    foot2 11 rep_mid 11 vbn 12
}

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# generator device centred at x, y
proc device {type name x y params} {
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params {dict set p $key $value}
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) * 0.005}]
    set height [expr {($y2 - $y1) * 0.005}]
    move to [format %.3fum [expr {$x - $width / 2.0}]] [format %.3fum [expr {$y - $height / 2.0}]]
    select clear
    return [list $width $height]
}

# metal2 riser to the track above
proc connect {x y net} {
    variable channel
    variable reach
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
proc unit {type name nf w l x0 yc nets} {
    set size [device $type $name 0 $yc [list w $w l $l nf $nf guard 0]]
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
    variable channel {}
    variable tracks
    set track [expr {$y + 0.4}]
    foreach net $nets {
        dict set channel $net $track
        lappend tracks $track $net
        set track [expr {$track + 0.8}]
    }
    return [expr {$track + 0.2}]
}

# row over a tap strip, with its channel
proc row {prefix y units kinds nets} {
    variable tap
    variable width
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
    set x 0.0
    set index 0
    foreach {kind nf} $units {
        lassign [dict get $kinds $kind] type w l unit_nets
        set x [expr {$x + [unit $type $prefix[incr index] $nf $w $l $x $yc $unit_nets]}]
    }
    return $top
}

# resistor row
# Both heads are taken up past the body, so one channel above serves the row.
proc resistors {y list nets} {
    set longest [tcl::mathfunc::max {*}[lmap {name l a b} $list {set l}]]
    set yc [expr {$y + $longest / 2.0 + 3.0}]
    set top [channel [expr {$yc + $longest / 2.0 + 3.0}] $nets]
    set x 1.5
    foreach {name l upper lower} $list {
        device res_high_po_0p35 $name $x $yc [list w 1 wmax 1 l $l guard 0]
        set head [expr {($l - 0.16) / 2.0 + 1.08}]
        connect [expr {$x + 0.25}] [expr {$yc + $head}] $upper
        connect [expr {$x - 0.25}] [expr {$yc - $head}] $lower
        set x [expr {$x + 3.0}]
    }
    return $top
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

# ring ties where supply tracks cross
proc tie {net x y1 y2} {
    variable tracks
    foreach {track name} $tracks {
        if {$name eq $net && $track > $y1 && $track < $y2} {
            rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
            rect metal2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
            rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
            lappend ::bias::reach($track) $x
        }
    }
}

proc bus_x {net} {
    variable column
    return [expr {-3.0 - 1.2 * [dict get $column $net]}]
}

# tracks, metal4 buses and labels
proc wire {ports} {
    variable tracks
    variable reach
    variable column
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
        if {![dict exists $column $net] && ![info exists labelled($net)]} {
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
        box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$high - 0.4}]] \
            [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$high - 0.2}]]
        label $net c metal4
        if {$net in $ports} {port make}
    }
}

proc draw {} {
    variable tap {psubdiff psubdiffcont}
    variable width 47.0
    cellname create vco_bias
    load vco_bias

    # loop and cascode resistors
    set y [resistors 1.5 {
        xrcasp 20 pgate pcas
        xrcasn 18 ncas ngate
        xrloop 11.1 degen vss
        xrrep 5.6 rep_source vss
    } {pgate pcas ncas ngate degen vss rep_source}]

    # loop pair, the 2x lvt device split about the 1x
    set kinds {
        W {nfet_01v8_lvt 8 2 {ngate foot2 degen}}
        N {nfet_01v8 8 2 {ngate foot1 vss}}
        D {nfet_01v8_lvt 8 2 vss}
    }
    set y [row xnl $y {D 1 W 1 N 1 W 1 D 1} $kinds {ngate foot1 foot2 degen vss}]

    # nmos cascodes, common centroid
    set kinds {
        A {nfet_01v8_lvt 8 0.5 {ncas ngate foot1}}
        B {nfet_01v8_lvt 8 0.5 {ncas pcas foot2}}
        D {nfet_01v8_lvt 8 0.5 vss}
    }
    set y [row xnc $y {D 1 B 1 A 1 B 1 D 1} $kinds {ncas pcas ngate foot1 foot2 vss}]

    # enable, off switches, start-up and the vbn replica
    set kinds {
        invn {nfet_01v8 0.5 0.15 {en enb vss}}
        offn {nfet_01v8 1 0.15 {enb ngate vss}}
        offv {nfet_01v8 1 0.15 {enb vbn vss}}
        senoff {nfet_01v8 0.42 0.15 {enb sense vss}}
        senn {nfet_01v8 1 2 {ngate sense vss}}
        kick {nfet_01v8 0.42 0.5 {sense pgate vss}}
        replica {nfet_01v8_lvt 5 0.15 {vbn vbn rep_source}}
    }
    set y [row xns $y {senoff 1 kick 1 senn 1 invn 1 offn 1 offv 1 replica 1} $kinds \
        {en enb vss rep_source ngate vbn pgate sense}]
    ring p -1.5 0 $width $y
    tie vss -1.2 0 $y

    # pmos region in one well
    set well_bottom [expr {$y + 2.0}]
    set y [expr {$well_bottom + 0.6}]
    set tap {nsubdiff nsubdiffcont}
    set kinds {
        invp {pfet_01v8 1 0.15 {en enb vdd}}
        offp {pfet_01v8 1 0.15 {en pgate vdd}}
        senp {pfet_01v8 0.42 4 {enb sense_top vdd}}
        senq {pfet_01v8 0.42 2 {ncas sense sense_top}}
    }
    set y [row xps $y {senq 1 senp 1 invp 1 offp 1} $kinds \
        {sense sense_top ncas pgate vdd en enb}]

    # iref and vbn outputs interleaved, cascodes in the same order
    set outputs {D 1 I 1 R 2 I 2 R 2 I 2 R 3 I 2 R 2 I 2 R 2 I 1 D 1}
    set kinds {
        I {pfet_01v8_lvt 16.96 0.75 {pcas iref iref_mid}}
        R {pfet_01v8_lvt 16.96 0.75 {pcas vbn rep_mid}}
        D {pfet_01v8_lvt 16.96 0.75 vdd}
    }
    set y [row xpoc $y $outputs $kinds {pcas iref vbn iref_mid rep_mid vdd}]
    set kinds {
        I {pfet_01v8_lvt 6.36 0.75 {pgate iref_mid vdd}}
        R {pfet_01v8_lvt 6.36 0.75 {pgate rep_mid vdd}}
        D {pfet_01v8_lvt 6.36 0.75 vdd}
    }
    set y [row xpo $y $outputs $kinds {pgate iref_mid rep_mid vdd}]

    # loop mirror common centroid, istr at the centre
    set mirror {D 1 A 2 B 2 S 2 B 2 A 2 D 1}
    set kinds {
        A {pfet_01v8_lvt 6 0.75 {pgate mid1 vdd}}
        B {pfet_01v8_lvt 6 0.75 {pgate mid2 vdd}}
        S {pfet_01v8_lvt 6 0.75 {pgate istr_mid vdd}}
        D {pfet_01v8_lvt 6 0.75 vdd}
    }
    set y [row xpm $y $mirror $kinds {pgate mid1 mid2 istr_mid vdd}]
    set kinds {
        A {pfet_01v8_lvt 16 0.75 {pcas ncas mid1}}
        B {pfet_01v8_lvt 16 0.75 {pcas pgate mid2}}
        S {pfet_01v8_lvt 16 0.75 {pcas istr istr_mid}}
        D {pfet_01v8_lvt 16 0.75 vdd}
    }
    set y [row xpc $y $mirror $kinds {pcas ncas pgate istr mid1 mid2 istr_mid vdd}]
    set y [expr {$y + 0.6}]
    ring n -1.5 $well_bottom $width $y
    rect nwell -1.9 [expr {$well_bottom - 0.4}] [expr {$width + 0.4}] [expr {$y + 0.4}]
    tie vdd -1.2 $well_bottom $y

    wire {en iref vbn istr vdd vss}
}
}

bias::draw
load vco_bias
file mkdir build/layout
gds write build/layout/vco_bias.gds
quit -noprompt
