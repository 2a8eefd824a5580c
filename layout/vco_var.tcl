source [file join [file dirname [info script]] draw.tcl]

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
    put $cell $name $x $y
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
proc var_probes {} {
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

    set varactor [part sky130_fd_pr__pfet_01v8 w 4 nf 24 l 0.25 topc 0]
    set coupling [part sky130_fd_pr__cap_mim_m3_1 w 10.12 l 10.12]
    set bias_res [part sky130_fd_pr__res_high_po_0p35 l 15.13]
    load vco_var

    # varactor rows, unit 1 nearest the vss rail
    for {set n 1} {$n <= 7} {incr n} {
        set y0 [expr {4.0 + ($n - 1) * $pitch}]
        set yc [expr {$y0 + 12.0}]
        set gate_bias [expr {$n <= 2 ? "tap3" : ($n <= 5 ? "tap1" : "tap5")}]
        set chan_bias [expr {$n <= 2 ? "feed" : ($n <= 5 ? "tclamp" : "vtune")}]

        put $varactor xm${n}p -27 $yc
        put $varactor xm${n}n 27 $yc h
        put $coupling xc${n}pg -11.73 [expr {$y0 + 18}] h
        put $coupling xc${n}nc -11.73 [expr {$y0 + 6}] h
        put $coupling xc${n}ng 11.73 [expr {$y0 + 18}]
        put $coupling xc${n}pc 11.73 [expr {$y0 + 6}]
        put $bias_res xr${n}pg -38 $yc
        put $bias_res xr${n}pc -41 $yc
        put $bias_res xr${n}ng 38 $yc h
        put $bias_res xr${n}nc 41 $yc h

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
        set cell [part sky130_fd_pr__res_high_po_0p35 l $length]
        load vco_var
        put $cell $name $x $string_y 90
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
    set nmos [part sky130_fd_pr__nfet_01v8 w 5 nf 2 l 0.5 botc 0]
    set pmos [part sky130_fd_pr__pfet_01v8 w 4 nf 2 l 0.5 botc 0]
    set follower [part sky130_fd_pr__pfet_01v8_lvt w 2 nf 2 l 0.5 botc 0]
    set clamp [part sky130_fd_pr__pfet_01v8 w 4 nf 2 l 0.15]
    set hold_source [part sky130_fd_pr__pfet_01v8 w 1 nf 1 l 2 viagr 100]
    set native [part sky130_fd_pr__nfet_03v3_nvt w 4 nf 1 l 0.5 botc 0 viagl 100]
    set sink [part sky130_fd_pr__nfet_01v8 w 0.42 nf 1 l 16 botc 0 viagb 100]
    load vco_var
    foreach {name cell x strip_low pad_low source drain gate} [list \
        xmd $nmos -68 -2.655 2.505 vss istr istr \
        xmm $nmos -63 -2.655 2.505 vss mirror istr \
        xpd $pmos -58 -2.18 2.025 vdd mirror mirror \
        xpm $pmos -46 -2.18 2.025 vdd feed mirror \
        xsf $follower -37 -1.18 1.025 feed vss vtune] {
        put $cell $name $x $row_y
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
    put $hold_source xhsrc $x $row_y
    rect metal1 [expr {$x + 1.03}] [expr {$row_y - 0.4}] [expr {$x + 1.83}] [expr {$row_y + 0.4}]
    stub [expr {$x + 1.55}] [expr {$x + 1.85}] [expr {$row_y - 1.2}] vdd
    stub [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$row_y - 0.8}] mirror
    rect metal1 [expr {$x - 1.3}] [expr {$row_y - 0.5}] [expr {$x - 1.0}] [expr {$row_y + 0.5}]
    rect via1 [expr {$x - 1.28}] [expr {$row_y - 0.15}] [expr {$x - 1.02}] [expr {$row_y + 0.15}]
    rect metal2 [expr {$x - 1.4}] [expr {$row_y - 0.25}] [expr {$x - 0.9}] [expr {$hold_y + 0.2}]

    # native follower, ring on vss
    set x $pass_x
    set y 191.5
    put $native xpass $x $y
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
    put $sink xsink1 $x1 $y 90
    put $sink xsink2 $x2 $y 270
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
    set decap [part sky130_fd_pr__cap_mim_m3_1 w 15 l 15]
    load vco_var
    set decap_y 203.0
    foreach {name x net} {xdistr -45.5 istr xdfeed -27 feed xdtap3 27 tap3 xdtap5 45.5 tap5} {
        set side [expr {$x < 0 ? -1 : 1}]
        put $decap $name $x $decap_y [expr {$side < 0 ? "h" : ""}]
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
        pin $name $layer $x1 $y1 $x2 $y2
    }
    select clear
}

draw_var
