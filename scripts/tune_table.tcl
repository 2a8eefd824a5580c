source [file join [file dirname [info script]] tune_post.tcl]

# band, vtune, frequency, swing, kvco of the segment ending at the point, problem
proc tune_rows {folder} {
    set points [lsort -integer -index 0 [lsort -real -index 1 [read_points $folder]]]
    set rows {}
    set previous {}
    foreach point $points {
        lassign $point band tune file settled slope
        lassign [measure_point $folder $file $settled $slope] frequency swing current peak ripple leak drift problem
        set kvco ""
        if {$previous ne "" && [lindex $previous 0] == $band} {
            lassign $previous previous_band previous_tune previous_frequency
            if {$tune == $previous_tune} {
                error "band $band lists vtune $tune twice"
            }
            if {$frequency ne "" && $previous_frequency ne ""} {
                set kvco [expr {($frequency - $previous_frequency) / ($tune - $previous_tune)}]
            }
        }
        lappend rows [list $band $tune $frequency $swing $kvco $problem]
        set previous [list $band $tune $frequency]
    }
    return $rows
}

# prints the table and returns the number of unsettled points
proc print_tune_table {folder} {
    puts [format "%4s  %9s  %9s  %11s  %12s" band "vtune (V)" "f (GHz)" "swing (Vpp)" "KVCO (MHz/V)"]
    set failed 0
    foreach row [tune_rows $folder] {
        lassign $row band tune frequency swing kvco problem
        set frequency_text unsettled
        if {$frequency ne ""} {
            set frequency_text [format %.4f [expr {$frequency / 1e9}]]
        }
        set kvco_text ""
        if {$kvco ne ""} {
            set kvco_text [format %.1f [expr {$kvco / 1e6}]]
        }
        puts [format "%4d  %9.2f  %9s  %11.3f  %12s" $band $tune $frequency_text $swing $kvco_text]
        if {$problem ne ""} {
            incr failed
            puts stderr "band $band vtune $tune: $problem"
        }
    }
    puts "KVCO is the slope from the band's previous point."
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/tune_table.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {print_tune_table [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    if {$result > 0} {
        puts stderr "$result points did not settle"
        exit 1
    }
}
