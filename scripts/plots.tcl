source [file join [file dirname [info script]] tune_table.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable band_colors {#440154 #46327e #365c8d #277f8e #1fa187 #4ac16d #a0da39 #e3c800}
    variable corner_colors {tt #000000 ss_cold #1f5fb4 ss_hot #8e44ad ff_cold #1a9641 ff_hot #d7301f}
    variable terminal {set terminal pngcairo size 800,500 font "DejaVu Sans,10" noenhanced}
    variable bin_ns 0.5
}

# corner names and supplies, in the order of the limits file
proc plots::corners {limits} {
    if {![file exists $limits]} {
        error "missing $limits"
    }
    set channel [open $limits r]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    set name ""
    set supply ""
    foreach line [concat $lines {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            if {$inside} {
                if {$name eq "" || ![string is double -strict $supply]} {
                    error "$limits: a corner without name or vdd"
                }
                lappend corners $name $supply
            }
            set inside [expr {$line eq {[[corner]]}}]
            set name ""
            set supply ""
            continue
        }
        if {$inside} {
            regexp {^name\s*=\s*"([^"]+)"} $line -> name
            regexp {^vdd\s*=\s*(\S+)} $line -> supply
        }
    }
    if {$corners eq ""} {
        error "$limits lists no corner"
    }
    return $corners
}

# rows of numbers, exactly count to a line
proc plots::read_rows {path count} {
    set text [measure::read_text $path]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != $count} {
            error "$path line $number: expected $count fields"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lappend rows $line
    }
    if {$rows eq ""} {
        error "$path holds no row"
    }
    return $rows
}

proc plots::check_band {path band} {
    if {![string is integer -strict $band] || $band < 0 || $band > 7} {
        error "$path: band $band is not 0 to 7"
    }
}

# plan.txt and compare.txt are written by the model bench in its run folder
proc plots::model_curves {folder} {
    set path [file join $folder plan.txt]
    set curves {}
    foreach row [read_rows $path 4] {
        lassign $row band tune frequency amplitude
        check_band $path $band
        dict lappend curves $band [list $tune $frequency]
    }
    return [sorted_curves $curves]
}

proc plots::model_markers {folder} {
    set path [file join $folder compare.txt]
    set markers {}
    foreach row [read_rows $path 5] {
        lassign $row band tune transistor model error
        check_band $path $band
        dict lappend markers $band [list $tune $transistor]
    }
    return [sorted_curves $markers]
}

proc plots::sorted_curves {curves} {
    set sorted {}
    foreach band [lsort -integer [dict keys $curves]] {
        dict set sorted $band [lsort -real -index 0 [dict get $curves $band]]
    }
    return $sorted
}

# lowest and highest frequency of each band and vtune over the corners
proc plots::envelope {curves_by_corner} {
    set first [lindex $curves_by_corner 1]
    set result {}
    dict for {band points} $first {
        set rows {}
        foreach point $points {
            lassign $point tune
            set low ""
            set high ""
            dict for {corner curves} $curves_by_corner {
                set frequency [curve_value $curves $band $tune $corner]
                if {$low eq "" || $frequency < $low} {
                    set low $frequency
                }
                if {$high eq "" || $frequency > $high} {
                    set high $frequency
                }
            }
            lappend rows [list $tune $low $high]
        }
        dict set result $band $rows
    }
    return $result
}

proc plots::curve_value {curves band tune corner} {
    if {[dict exists $curves $band]} {
        foreach point [dict get $curves $band] {
            if {abs([lindex $point 0] - $tune) < 1e-6} {
                return [lindex $point 1]
            }
        }
    }
    error "corner $corner has no point of band $band at vtune $tune"
}

# kvco in MHz/V at the middle of each tuning segment of one band
proc plots::kvco_segments {rows band} {
    set segments {}
    set previous ""
    foreach row $rows {
        lassign $row row_band tune frequency swing kvco problem
        if {$row_band != $band} {
            continue
        }
        if {$frequency eq ""} {
            error "band $band at vtune $tune did not settle"
        }
        if {$previous ne ""} {
            lappend segments [list [expr {($previous + $tune) / 2.0}] [expr {$kvco / 1e6}]]
        }
        set previous $tune
    }
    if {[llength $segments] < 1} {
        error "band $band has fewer than two tuning points"
    }
    return $segments
}

# largest differential peak in each bin, time in ns from the enable edge
proc plots::startup_envelope {path supply} {
    variable bin_ns
    lassign [measure::read_columns $path 2] time differential enable
    set edge [measure::edge_time $time $enable [expr {$supply / 2.0}]]
    set bins {}
    foreach {t peak} [measure::envelope $time $differential] {
        set bin [expr {int(floor(($t - $edge) * 1e9 / $bin_ns))}]
        if {![dict exists $bins $bin] || $peak > [dict get $bins $bin]} {
            dict set bins $bin $peak
        }
    }
    set result {}
    foreach bin [lsort -integer [dict keys $bins]] {
        lappend result [list [expr {($bin + 0.5) * $bin_ns}] [dict get $bins $bin]]
    }
    return $result
}

# gnuplot

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

proc plots::check_size {png} {
    if {![file exists $png] || [file size $png] == 0} {
        error "no image written to $png"
    }
    if {[file size $png] > 150000} {
        error "$png is [file size $png] bytes, more than 150 kB"
    }
}

# the shared terminal, the settings and data of one figure, then its plot list
proc plots::draw {png script plots} {
    variable terminal
    gnuplot "$terminal\nset output '$png'\n${script}plot [join $plots ", \\\n    "]\n"
    check_size $png
}

proc plots::frequency_plot {spec corners png} {
    variable band_colors
    set curves_by_corner {}
    foreach {corner supply} $corners {
        dict set curves_by_corner $corner [model_curves [file join $spec model $corner]]
    }
    set markers [model_markers [file join $spec model tt]]
    set tt [dict get $curves_by_corner tt]
    set envelope [envelope $curves_by_corner]

    set script ""
    set plots {}
    dict for {band points} $tt {
        set color [lindex $band_colors $band]
        append script [datablock line$band $points]
        append script [datablock envelope$band [dict get $envelope $band]]
        lappend plots "\$envelope$band using 1:2:3 with filledcurves fillcolor '$color' fillstyle transparent solid 0.15 noborder notitle"
        lappend plots "\$line$band using 1:2 with lines linewidth 2 linecolor '$color' title 'band $band'"
    }
    dict for {band points} $markers {
        append script [datablock markers$band $points]
        lappend plots "\$markers$band using 1:2 with points pointtype 7 pointsize 0.7 linecolor '[lindex $band_colors $band]' notitle"
    }
    lappend plots "NaN with filledcurves fillcolor 'gray' fillstyle transparent solid 0.3 noborder title 'range over [expr {[llength $corners] / 2}] corners'"
    lappend plots "NaN with points pointtype 7 pointsize 0.7 linecolor 'black' title 'transistor points'"
    append script "set title 'Frequency against vtune at tt (model, transistor points as markers)'\n"
    append script "set xlabel 'vtune (V)'\nset ylabel 'frequency (GHz)'\n"
    append script "set grid\nset key outside right top Left reverse samplen 2\nset xrange \[0.35:1.45\]\n"
    draw $png $script $plots
}

proc plots::kvco_plot {spec corners png} {
    variable corner_colors
    set script ""
    set plots {}
    foreach {corner supply} $corners {
        set rows [tune_rows [file join $spec tune $corner]]
        set color [dict get $corner_colors $corner]
        foreach band {0 7} dash {1 2} point {7 5} {
            append script [datablock kvco_${corner}_$band [kvco_segments $rows $band]]
            lappend plots "\$kvco_${corner}_$band using 1:2 with linespoints linewidth 2 dashtype $dash pointtype $point linecolor '$color' notitle"
        }
        lappend plots "NaN with lines linewidth 2 linecolor '$color' title '$corner'"
    }
    lappend plots "NaN with linespoints linewidth 2 dashtype 1 pointtype 7 linecolor 'gray40' title 'band 0'"
    lappend plots "NaN with linespoints linewidth 2 dashtype 2 pointtype 5 linecolor 'gray40' title 'band 7'"
    append script "set title 'KVCO against vtune, bands 0 and 7 (tune bench, extracted core)'\n"
    append script "set xlabel 'vtune, middle of the segment (V)'\nset ylabel 'KVCO (MHz/V)'\n"
    append script "set grid\nset key outside right top Left reverse samplen 2\nset xrange \[0.4:1.4\]\n"
    draw $png $script $plots
}

proc plots::startup_plot {spec corners png} {
    variable corner_colors
    set script ""
    set plots {}
    foreach {corner supply} $corners {
        set path [file join $spec startup $corner startup.dat]
        append script [datablock startup_$corner [startup_envelope $path $supply]]
        lappend plots "\$startup_$corner using 1:2 with lines linewidth 1.5 linecolor '[dict get $corner_colors $corner]' title '$corner'"
    }
    append script "set title 'Start-up after enable, band 0 at vtune 0.9 V (startup bench, extracted core)'\n"
    append script "set xlabel 'time after enable (ns)'\nset ylabel 'differential amplitude, peak (V)'\n"
    append script "set grid\nset key right bottom\nset xrange \[-10:*\]\nset yrange \[0:*\]\n"
    draw $png $script $plots
}

proc plots::layout_plot {gds work png} {
    variable root
    global env
    if {![file exists $gds]} {
        error "missing $gds"
    }
    set lyp [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]
    set image [file join $work layout.png]
    set boxes [exec klayout -zz -rd gds=$gds -rd lyp=$lyp -rd png=$image -rd width=520 -r [file join $root scripts layout_image.py]]
    set lines [split [string trim $boxes] \n]
    lassign [lindex $lines 0] width height
    lassign [lindex $lines 1] top left bottom right upper
    if {![string is integer -strict $height] || ![string is double -strict $upper]} {
        error "klayout gave no image size or bounding box: $boxes"
    }

    set script "set terminal pngcairo size 560,820 font 'DejaVu Sans,10' noenhanced\nset output '$png'\n"
    append script "set title '$top, drawn layout'\nset xlabel 'x (um)'\nset ylabel 'y (um)'\n"
    append script "set size ratio -1\nset xrange \[$left:$right\]\nset yrange \[$bottom:$upper\]\nset tics out nomirror\nset rmargin 12\n"
    foreach line [lrange $lines 2 end] {
        lassign $line name x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        append script "set label '$name' at $right,$y left offset 1,0 front\n"
    }
    set dx [expr {($right - $left) / double($width)}]
    set dy [expr {($upper - $bottom) / double($height)}]
    append script "plot '$image' binary filetype=png dx=$dx dy=$dy origin=($left,$bottom) with rgbimage notitle\n"
    gnuplot $script
    check_size $png
}

proc plots::main {spec output} {
    variable root
    set work [file join $root build plots]
    file mkdir $work $output
    set corners [corners [file join $root signoff vco.limits.toml]]
    frequency_plot $spec $corners [file join $output frequency.png]
    kvco_plot $spec $corners [file join $output kvco.png]
    startup_plot $spec $corners [file join $output startup.png]
    layout_plot [file join $root build layout vco_core.gds] $work [file join $output layout.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/plots.tcl \[RUN_ROOT \[OUTPUT\]\]"
        exit 2
    }
    set spec [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/vco/spec"}]
    set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/plots"}]
    if {[catch {plots::main $spec $output} message]} {
        puts stderr $message
        exit 1
    }
}
