source [file join [file dirname [info script]] draw.tcl]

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

draw_decap
