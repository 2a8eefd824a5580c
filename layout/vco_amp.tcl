source [file join [file dirname [info script]] draw.tcl]

set amp_ports {iref vbn vbs en aac}
set amp_probes {vint vpeak vfloor vset vgb gatep gaten lowflag}

# metal2 riser from a metal3 point to its track
proc lift {x y net} {
    global channel reach
    set track [dict get $channel $net]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$track + 0.24}]
    rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
    lappend reach($track) $x
}

# metal4 to metal3 pad
proc drop_pad {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# mim row, both plates taken up to the channel above
# Pads keep 1.3 um from every plate, the spacing that capm.11 and capm.2b ask of unrelated metal3.
proc mim_row {y list nets} {
    set tallest [tcl::mathfunc::max {*}[lmap {name w l a b} $list {set l}]]
    set yc [expr {$y + $tallest / 2.0 + 1.4}]
    set plate [expr {$yc + $tallest / 2.0 + 0.2}]
    set top [channel [expr {$plate + 2.3}] $nets]
    set x 0.0
    foreach {name w l upper lower} $list {
        set half [expr {($w + 1.86) / 2.0}]
        set cx [expr {$x + $half}]
        device sky130_fd_pr__cap_mim_m3_1 $name [list w $w l $l] $cx $yc
        set edge [expr {$yc + $l / 2.0 + 0.2}]

        # top plate up through metal4
        set xt [expr {$cx - $half + 0.2 + $w / 2.0}]
        set pad [expr {$plate + 1.6}]
        rect metal4 [expr {$xt - 0.3}] [expr {$yc + $l / 2.0 - 0.195}] [expr {$xt + 0.3}] [expr {$pad + 0.3}]
        drop_pad $xt $pad
        lift $xt $pad $upper

        # bottom plate from its own edge
        set xb [expr {$cx + $half - 0.3}]
        rect metal3 [expr {$xb - 0.2}] [expr {$edge - 0.2}] [expr {$xb + 0.2}] [expr {$edge + 0.65}]
        lift $xb [expr {$edge + 0.4}] $lower
        set x [expr {$x + 2.0 * $half + 1.5}]
    }
    return $top
}

# horizontal resistors in lines, heads up to the channel above
# Each entry gives its line, name, length, end nets and centre.
proc resistor_place {y count placements nets} {
    set pitch 2.5
    set top [channel [expr {$y + $count * $pitch + 0.5}] $nets]
    foreach {line name l left right xc} $placements {
        set yc [expr {$y + 1.25 + $line * $pitch}]
        device sky130_fd_pr__res_high_po_0p35 $name [list l $l guard 0] $xc $yc {{clockwise 90}}
        set head [expr {$l / 2.0 + 1.0}]
        connect [expr {$xc - $head}] $yc $left
        connect [expr {$xc + $head}] $yc $right
    }
    return $top
}

# resistors packed left to right, each line starting a little further in
proc resistor_lines {y lines nets} {
    set placements {}
    set index 0
    foreach line $lines {
        set x [expr {1.0 + 0.7 * $index}]
        foreach {name l left right} $line {
            set xc [expr {$x + $l / 2.0 + 2.3}]
            lappend placements $index $name $l $left $right $xc
            set x [expr {$xc + $l / 2.0 + 4.3}]
        }
        incr index
    }
    return [resistor_place $y [llength $lines] $placements $nets]
}

# coupling mims about the tank axis, the replica's between them
# The gate is the top plate. Its metal4 leaves downwards to a pad clear of the plate,
# and the bottom plate's own metal4 strip is carried out to a via4 under its tank strip.
proc coupling {y w axis} {
    global channel reach
    set half [expr {($w + 1.86) / 2.0}]
    set yc [expr {$y + 2.5 + $w / 2.0 + 0.2}]
    set low [expr {$yc - $w / 2.0 + 0.195}]
    foreach {name offset gate plate} {xcdp -11.0 gatep outp xcdr 0.0 gaterep vss xcdn 11.0 gaten outn} {
        set side [expr {$offset < 0 ? -1 : 1}]
        set cx [expr {$axis + $offset}]
        device sky130_fd_pr__cap_mim_m3_1 $name [list w $w l $w] $cx $yc [expr {$side < 0 ? "sideways" : ""}]
        set xt [expr {$cx - $side * ($half - 0.2 - $w / 2.0)}]
        rect metal4 [expr {$xt - 0.3}] [expr {$y + 0.6}] [expr {$xt + 0.3}] $low
        drop_pad $xt [expr {$y + 0.9}]
        set track [dict get $channel $gate]
        rect metal3 [expr {$xt - 0.2}] [expr {$track - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.9}]
        lappend reach($track) $xt

        # The replica's plate reaches vss over the last dummy's riser, above the channel,
        # because a tab down to the vss track would cross the replica's own gate track.
        set strip [expr {$cx + $side * ($half - 0.02)}]
        if {$plate eq "vss"} {
            set track [dict get $channel vss]
            set riser [tcl::mathfunc::max {*}$reach($track)]
            set x [expr {$cx + $side * ($half - 0.3)}]
            set ride [expr {$y + 0.3}]
            rect metal3 [expr {$x - 0.2}] [expr {$ride - 0.2}] [expr {$x + 0.2}] [expr {$yc - $w / 2.0}]
            rect via2 [expr {$x - 0.14}] [expr {$ride - 0.14}] [expr {$x + 0.14}] [expr {$ride + 0.14}]
            rect metal2 [expr {$x - 0.2}] [expr {$ride - 0.2}] [expr {$riser + 0.14}] [expr {$ride + 0.2}]
            rect metal2 [expr {$riser - 0.14}] $track [expr {$riser + 0.14}] [expr {$ride + 0.2}]
            continue
        }
        set outer [expr {$strip + $side * 1.5}]
        rect metal4 [expr {min($strip, $outer)}] [expr {$yc - 0.65}] [expr {max($strip, $outer)}] [expr {$yc + 0.65}]
        rect via4 [expr {min($strip, $outer) + 0.05}] [expr {$yc - 0.6}] [expr {max($strip, $outer) - 0.05}] [expr {$yc + 0.6}]
    }
    set ::coupling_bottom [expr {$yc - 1.0}]
    return [expr {$yc + $w / 2.0 + 0.2}]
}

# a bus for every net that leaves its channel
# Supplies and ports run the block's height. Other buses share a column where their spans
# do not overlap, which keeps the block's left edge clear of the core's pin joins.
proc amp_columns {} {
    global column tracks amp_ports
    set count {}
    foreach {track net} $tracks {dict incr count $net}
    set column {}
    foreach net [concat {vss vdd} $amp_ports] {
        if {$net in $tracks} {dict set column $net [dict size $column]}
    }
    set fixed [dict size $column]
    set spans {}
    dict for {net n} $count {
        if {$n > 1 && ![dict exists $column $net]} {lappend spans [concat $net [track_span $net]]}
    }
    set tops {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set index 0
        while {$index < [llength $tops] && [lindex $tops $index] > $low - 1.0} {incr index}
        dict set column $net [expr {$fixed + $index}]
        if {$index < [llength $tops]} {lset tops $index $high} else {lappend tops $high}
    }
}

# x of the leftmost bus column
proc amp_left {} {
    global column
    return [bus_x [lindex [lsort -integer -stride 2 -index 1 $column] end-1]]
}

# lowest and highest track of a net
proc track_span {net} {
    global tracks
    set ys {}
    foreach {track name} $tracks {
        if {$name eq $net} {lappend ys $track}
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# metal2 to metal4 at a bus
proc stack {x y} {
    drop_pad $x $y
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# supply rails, each bus dropped onto its own
proc amp_rails {left right height} {
    foreach {net y1 y2 end} [list vss 0 3.0 0 vdd [expr {$height - 3.0}] $height 1] {
        pin $net metal2 $left $y1 $right $y2
        set x [bus_x $net]
        set y [expr {($y1 + $y2) / 2.0}]
        stack $x $y
        set far [lindex [track_span $net] $end]
        rect metal4 [expr {$x - 0.3}] [expr {min($y, $far) - 0.3}] [expr {$x + 0.3}] [expr {max($y, $far) + 0.3}]
    }
}

# ports on metal2 at the left edge, below the rows
proc amp_pins {left} {
    global amp_ports amp_pinned tracks
    set amp_pinned {}
    set y 4.0
    foreach net $amp_ports {
        if {$net ni $tracks} continue
        lappend amp_pinned $net
        set x [bus_x $net]
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [lindex [track_span $net] 0]
        stack $x $y
        pin $net metal2 $left [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        set y [expr {$y + 0.8}]
    }
}

# probe points of the loop's inner nets
proc amp_probe_points {} {
    global tracks reach column amp_probes
    set result {}
    foreach net $amp_probes {
        set y [lindex [track_span $net] 0]
        if {[dict exists $column $net]} {
            lappend result $net metal4 [bus_x $net] $y
        } else {
            lappend result $net metal3 [tcl::mathfunc::min {*}$reach($y)] $y
        }
    }
    return $result
}

proc draw_amp {} {
    global tap width column amp_axis amp_points
    set width 176.0
    cellname create vco_amp
    load vco_amp
    start_rows

    # integrator, set-point filter, detector holds and the restart delay
    # The generator stops at 30 um a side, so the integrator is nine units and the filter two.
    set y 7.8
    foreach {first last line} {
        1 5 {xholdpk 16 16 vpeak vss xholdfl 16 16 vfloor vss xlowdelay 8 8 lowflag vss}
        6 9 {xcset1 22.63 22.63 vset vfloor xcset2 22.63 22.63 vset vfloor}
    } {
        set units {}
        for {set k $first} {$k <= $last} {incr k} {
            lappend units xcint$k 23.33 23.33 vint vss
        }
        set nets [lsort -unique [concat vint vss {*}[lmap {name w l a b} $line {list $a $b}]]]
        set y [mim_row $y [concat $units $line] $nets]
    }

    # pmos region in one well: bias mirror, input, clamp and window pairs interdigitated, steering mirror, mode logic
    set well_bottom [expr {$y + 0.4}]
    set y [expr {$well_bottom + 0.6}]
    set tap {nsubdiff nsubdiffcont}
    set kinds {
        mirror_dummy {pfet_01v8 2 1 vdd}
        clamp_tail {pfet_01v8 2 1 {pbias cltail vdd}}
        gate_bias {pfet_01v8 2 1 {pbias vgb vdd}}
        tail_peak {pfet_01v8 2 1 {pbias otapeak vdd}}
        bias_diode {pfet_01v8 2 1 {pbias pbias vdd}}
        nbias_source {pfet_01v8 2 1 {pbias nbias vdd}}
        tail_set {pfet_01v8 2 1 {pbias otaset vdd}}
        kick_source {pfet_01v8 2 1 {pbias presrc vdd}}
        high_tail {pfet_01v8 2 1 {pbias hightail vdd}}
        low_tail {pfet_01v8 2 1 {pbias lowtail vdd}}
        stop_source {pfet_01v8 1 1 {pbias stoptop vdd}}
        input_dummy {pfet_01v8_lvt 1 2 vdd}
        input_peak {pfet_01v8_lvt 1 2 {vpeak otamir otapeak}}
        input_set {pfet_01v8_lvt 1 2 {vset vint otaset}}
        clamp_peak {pfet_01v8_lvt 1 0.5 {vpeak vss cltail}}
        clamp_set {pfet_01v8_lvt 1 0.5 {vclamp clampd cltail}}
        window_dummy {pfet_01v8_lvt 2 1 vdd}
        high_peak {pfet_01v8_lvt 2 1 {vpeak vss hightail}}
        high_ref {pfet_01v8_lvt 2 1 {vhigh highflag hightail}}
        low_peak {pfet_01v8_lvt 2 1 {vpeak lowflag lowtail}}
        low_ref {pfet_01v8_lvt 2 1 {vlow vss lowtail}}
        steer_dummy {pfet_01v8 2 1 vdd}
        copy_tail {pfet_01v8 2 1 {master gatea vdd}}
        master {pfet_01v8 2 1 {master master vdd}}
        copy_replica {pfet_01v8 2 1 {master gateb vdd}}
        boost_diode {pfet_01v8 2 1 {boostd boostd vdd}}
        boost {pfet_01v8 2 1 {boostd vint vdd}}
        kick_switch {pfet_01v8 1 0.15 {aacb preon presrc}}
        aac_inverter {pfet_01v8 0.84 0.15 {aac aacb vdd}}
        hold_aac {pfet_01v8 0.84 0.15 {aac hold vdd}}
        hold_en {pfet_01v8 0.84 0.15 {en hold vdd}}
        enable_inverter {pfet_01v8 0.84 0.15 {en enb vdd}}
        pbias_off {pfet_01v8 0.42 0.15 {en pbias vdd}}
    }
    set units {
        mirror_dummy 1 clamp_tail 1 gate_bias 1 tail_peak 1 bias_diode 3 nbias_source 1
        bias_diode 3 tail_set 1 gate_bias 1 mirror_dummy 1 kick_source 8 high_tail 2 low_tail 1
        stop_source 1 mirror_dummy 1
        input_dummy 1 input_peak 1 input_set 2 input_peak 1 input_dummy 1
        clamp_peak 1 clamp_set 2 clamp_peak 1 input_dummy 1
        window_dummy 1 high_peak 1 high_ref 2 high_peak 1 window_dummy 1
        low_peak 1 low_ref 2 low_peak 1 window_dummy 1
        steer_dummy 1 copy_tail 1 master 1 copy_replica 1 copy_tail 1 master 1 copy_replica 1
        copy_tail 1 master 1 copy_replica 1 boost_diode 1 boost 1 steer_dummy 1
        kick_switch 1 aac_inverter 1 hold_aac 1 hold_en 1 enable_inverter 1 pbias_off 1
    }
    set y [device_row xp $y $units $kinds {
        pbias cltail vgb vclamp otapeak otaset presrc hightail lowtail stoptop nbias vpeak otamir
        vset vint vss clampd vhigh highflag vlow lowflag master gatea gateb boostd preon aac aacb
        en enb hold vdd
    }]
    set y [expr {$y + 0.6}]
    ring n -1.5 $well_bottom $width $y
    rect nwell -1.9 [expr {$well_bottom - 0.4}] [expr {$width + 0.4}] [expr {$y + 0.4}]
    tie vdd -1.2 $well_bottom $y

    # gate bias, set point and window taps, transconductor and master degeneration
    # The long resistors are drawn as segments in series, because they would not fit the row whole.
    set ring_bottom [expr {$y + 2.0}]
    set tap {psubdiff psubdiffcont}
    set y [resistor_lines [expr {$ring_bottom + 1.0}] {
        {xrgate1 140 vgr vgrmid}
        {xrgate2 140 vgrmid vss}
        {xrtop1 90.8 vgb vtopmid}
        {xrtop2 90.8 vtopmid vclamp}
        {xrclamp1 71 vclamp vclampmid}
        {xrclamp2 71 vclampmid vhigh}
        {xrhigh 10 vhigh vset xrlow 30 vset vlow xrfloor 23 vlow vfloor}
        {xrota 40 otapeak otaset xrmaster 10 degen limit}
    } {otapeak otaset vgr vgrmid vss vgb vtopmid vclamp vclampmid vhigh vset vlow vfloor degen limit}]

    # tail and replica steering with their diodes inside, shares of the reference diode, clamp output
    # The reference copy is two fingers of 9.1 um. One 18.2 um finger made the row so tall that
    # the middle of the 10 um fingers fell out of the 15 um tap reach (LU.2).
    set kinds {
        steer_dummy {nfet_01v8 10 0.5 vss}
        steer_tail {nfet_01v8 8 0.25 {gatea branch vss}}
        diode_tail {nfet_01v8 6 0.25 {gatea gatea vss}}
        steer_replica {nfet_01v8 8.8 0.25 {gateb branchrep vbs}}
        diode_replica {nfet_01v8 6.6 0.25 {gateb gateb vbs}}
        share {nfet_01v8 15.4 0.5 {iref iref branch}}
        open_loop {nfet_01v8 13 0.5 {iref halfmid vss}}
        copy_share {nfet_01v8 9.1 0.5 {iref pbias branch}}
        open_switch {nfet_01v8 10 0.15 {aacb iref halfmid}}
        clamp_out {nfet_01v8 10 0.5 {clampd iref vss}}
        tail_off {nfet_01v8 1 0.15 {hold gatea vss}}
        replica_off {nfet_01v8 1 0.15 {hold gateb vbs}}
    }
    set units {
        steer_dummy 1 steer_tail 6 diode_tail 1 steer_tail 6 steer_dummy 1
        steer_replica 6 diode_replica 1 steer_replica 6 steer_dummy 1
        share 6 open_loop 1 share 7 copy_share 2 steer_dummy 1
        open_switch 1 steer_dummy 1 clamp_out 8 steer_dummy 1 tail_off 1 replica_off 1 steer_dummy 1
    }
    set y [device_row xna $y $units $kinds {gatea branch gateb branchrep vbs iref halfmid pbias aacb clampd hold vss}]

    # replica shares, nbias mirror with the two sinks in one centroid, loads, master, stop and mode logic
    set kinds {
        replica_dummy {nfet_01v8_lvt 5 0.15 vss}
        share_replica {nfet_01v8_lvt 7 0.15 {vbn vbn branchrep}}
        open_replica {nfet_01v8_lvt 6 0.15 {vbn halfrep vbs}}
        replica_switch {nfet_01v8 10 0.15 {aacb vbn halfrep}}
        sink_dummy {nfet_01v8 1 0.5 vss}
        high_load {nfet_01v8 1 0.5 {nbias highflag vss}}
        low_load {nfet_01v8 1 0.5 {nbias lowflag vss}}
        boost_sink {nfet_01v8 1 0.5 {nbias boostsink vss}}
        restart {nfet_01v8 1 0.5 {nbias restart vss}}
        limit {nfet_01v8 1 0.5 {nbias limit vss}}
        sink_floor {nfet_01v8 1 0.5 {nbias vfloor vss}}
        sink_peak {nfet_01v8 1 0.5 {nbias vpeak vss}}
        nbias_diode {nfet_01v8 1 0.5 {nbias nbias vss}}
        copy_diode {nfet_01v8 2 1.2 {iref pbias vss}}
        copy_clamp {nfet_01v8 7.3 0.5 {clampd pbias vss}}
        copy_switch {nfet_01v8 1 0.15 {aacb pbias copyhalf}}
        copy_half {nfet_01v8 1.2 0.5 {iref copyhalf vss}}
        load_dummy {nfet_01v8 1 2 vss}
        load_diode {nfet_01v8 1 2 {otamir otamir vss}}
        load_out {nfet_01v8 1 2 {otamir vint vss}}
        clamp_diode {nfet_01v8 1 0.5 {clampd clampd vss}}
        clamp_off {nfet_01v8 0.42 0.15 {aacb clampd vss}}
        master {nfet_01v8_lvt 4 1 {vint master degen}}
        wake {nfet_01v8_lvt 6.5 1 {stopmid stopmid vss}}
        stop_replica {nfet_01v8 4 0.5 {stoptop stoptop stopmid}}
        stop {nfet_01v8 2 0.5 {stoptop preon vint}}
        high_switch {nfet_01v8 1 0.15 {highflag boostd boostsink}}
        low_off {nfet_01v8 1 0.15 {hold lowflag vss}}
        low_switch {nfet_01v8 1 0.15 {lowflag vint restart}}
        clear {nfet_01v8 1 0.15 {hold vint vss}}
        aac_inverter {nfet_01v8 0.42 0.15 {aac aacb vss}}
        hold_aac {nfet_01v8 0.84 0.15 {aac hold holdmid}}
        hold_en {nfet_01v8 0.84 0.15 {en holdmid vss}}
        enable_inverter {nfet_01v8 0.42 0.15 {en enb vss}}
        iref_off {nfet_01v8 0.42 0.15 {enb iref vss}}
    }
    set units {
        replica_dummy 1 share_replica 6 open_replica 1 share_replica 7 replica_dummy 1 replica_switch 1
        sink_dummy 1 high_load 2 sink_floor 2 sink_peak 1 sink_floor 1 sink_peak 1 sink_floor 2 low_load 1 nbias_diode 2
        boost_sink 4 restart 8 limit 24 sink_dummy 1
        copy_diode 1 copy_clamp 1 copy_switch 1 copy_half 1 load_dummy 1 load_diode 1 load_out 1 load_dummy 1
        clamp_diode 1 clamp_off 1 master 1 wake 4 stop_replica 2 stop 1 high_switch 1 low_switch 1 low_off 1
        clear 1 aac_inverter 1 hold_aac 1 hold_en 1 enable_inverter 1 iref_off 1
    }
    set y [device_row xnb $y $units $kinds {
        vbn branchrep halfrep vbs aacb nbias highflag lowflag boostsink restart limit vfloor vpeak iref pbias
        copyhalf otamir vint clampd master degen stopmid stoptop preon boostd hold aac holdmid en enb vss
    }]

    # followers, replica and gate diode in one common centroid under the coupling mims,
    # their gate resistors mirrored about the axis below them
    # The row's span is needed before it is drawn, so the generator's 0.59 um strip pitch at
    # l 0.3 is written out and checked against the drawn row.
    set kinds {
        follower_p {nfet_01v8 1 0.3 {gatep vdd vpeak}}
        follower_n {nfet_01v8 1 0.3 {gaten vdd vpeak}}
        replica {nfet_01v8 1 0.3 {gaterep vdd vfloor}}
        gate_diode {nfet_01v8 1 0.3 {vgb vgb vgr}}
        dummy {nfet_01v8 1 0.3 vss}
    }
    set units {dummy 1 follower_p 1 replica 1 gate_diode 1 replica 1 follower_n 1 dummy 1}
    set start 60.0
    set span 0.0
    foreach {kind nf} $units {set span [expr {$span + $nf * 0.59 + 1.6}]}
    set amp_axis [expr {$start + $span / 2.0}]
    set y [resistor_place $y 2 [list \
        0 xrdp 43 vgb gatep [expr {$amp_axis - 24.8}] \
        0 xrdn 43 vgb gaten [expr {$amp_axis + 24.8}] \
        1 xrdr 43 vgb gaterep $amp_axis] {vgb gatep gaterep gaten}]
    set y [device_row xnf $y $units $kinds {vdd vpeak vfloor vgb vgr gaten vss gaterep gatep} $start]
    if {abs($::row_end - $start - $span) > 0.01} {
        error "detector row spans [expr {$::row_end - $start}] um, not $span"
    }
    ring p -1.5 $ring_bottom $width $y
    tie vss -1.2 $ring_bottom $y
    set y [coupling $y 2 $amp_axis]

    set height [expr {$y + 4.0}]
    amp_columns

    # The detector gates join their two channels by a strap beside the followers, not by a
    # bus at the block's edge, because a bus's wiring would divide down their coupling MIMs.
    set gates [list gatep [expr {$amp_axis - 3.3}] gaterep $amp_axis gaten [expr {$amp_axis + 3.3}]]
    foreach {net x} $gates {dict unset column $net}
    set left [expr {[amp_left] - 1.3}]
    foreach {net x} $gates {
        dict set column $net local
        dict set ::strap $net $x
    }
    set right [expr {$width + 1.5}]
    set amp_points [amp_probe_points]
    wire {} $::amp_ports
    amp_rails $left $right $height
    amp_pins $left

    # tank strips from the coupling mims to the block's top edge
    foreach side {-1 1} name {outp outn} {
        set x1 [expr {$amp_axis + $side * 6.0}]
        set x2 [expr {$amp_axis + $side * 16.0}]
        pin $name metal5 [expr {min($x1, $x2)}] $::coupling_bottom [expr {max($x1, $x2)}] $height
    }
}

draw_amp
