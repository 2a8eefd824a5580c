source [file join [file dirname [info script]] measure.tcl]

# figures of the tune, bands, rails and edges benches from the files that the deck wrote
# each point lists band, vtune, file, the integrator's settled voltage and the frequency slope (Hz/V) against it
proc read_points {folder} {
    set path [file join $folder points.txt]
    set points {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 5 || ![string is integer -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 3]] || ![string is double -strict [lindex $line 4]]} {
            error "$path: bad line: $line"
        }
        lappend points $line
    }
    if {$points eq ""} {
        error "$path lists no point"
    }
    return $points
}

# largest distance of the integrator from its settled voltage over the record, and that distance in Hz
proc integrator_drift {time integrator settled slope} {
    if {$settled < 0} {
        error "no settled integrator voltage for this corner and band"
    }
    set excursion [measure::largest_deviation $time $integrator $settled [lindex $time 0] [lindex $time end]]
    return [list $excursion [expr {abs($excursion * $slope)}]]
}

proc measure_point {folder file settled slope} {
    lassign [measure::read_columns [file join $folder $file] 6] time differential supply stress rail tune_current integrator
    set stop [lindex $time end]
    set begin [expr {$stop - 2 * $measure::window_ns * 1e-9}]
    set swing [measure::peak_to_peak $time $differential $begin $stop]
    set current [expr {-[measure::average $time $supply $begin $stop]}]
    set peak [measure::maximum $time $stress $begin $stop]
    set ripple [measure::peak_to_peak $time $rail $begin $stop]
    set leak [expr {abs([measure::average $time $tune_current $begin $stop])}]
    set figures [list $swing $current $peak $ripple $leak]
    if {[catch {integrator_drift $time $integrator $settled $slope} drift]} {
        return [list "" {*}$figures "" $drift]
    }
    lassign $drift excursion drift_hz
    if {[catch {measure::settled_frequency $time $differential} frequency]} {
        return [list "" {*}$figures $drift_hz $frequency]
    }
    if {$drift_hz > $measure::settle_mhz * 1e6} {
        return [list "" {*}$figures $drift_hz [format "integrator drift %.2f mV, %.3f MHz" [expr {$excursion * 1e3}] [expr {$drift_hz / 1e6}]]]
    }
    return [list $frequency {*}$figures $drift_hz ""]
}

proc tune_figures {folder} {
    set results {}
    set failed 0
    foreach point [read_points $folder] {
        lassign $point band tune file settled slope
        lassign [measure_point $folder $file $settled $slope] frequency swing current peak ripple leak drift problem
        set drift_text [expr {$drift eq "" ? "" : [format "  drift %.3f MHz" [expr {$drift / 1e6}]]}]
        if {$problem ne ""} {
            incr failed
            puts [format "point band %d vtune %.2f V failed: %s" $band $tune $problem]
        } else {
            puts [format "point band %d vtune %.2f V  %.4f GHz  %.3f Vpp  %.3f mA%s" $band $tune [expr {$frequency / 1e9}] $swing [expr {$current * 1e3}] $drift_text]
        }
        dict lappend results $band [list $tune $frequency $swing $current $peak $ripple $leak $drift]
    }
    return [list $results $failed]
}

proc band_curve {points} {
    set ordered [lsort -real -index 0 $points]
    set tunes {}
    set frequencies {}
    foreach point $ordered {
        if {[lindex $point 1] eq ""} {
            return ""
        }
        lappend tunes [lindex $point 0]
        lappend frequencies [lindex $point 1]
    }
    return [list $tunes $frequencies]
}

# smallest and largest differential swing over a bench's points
proc print_swing_range {swings} {
    puts [format "swing_min_vpp = %.4f" [tcl::mathfunc::min {*}$swings]]
    puts [format "swing_max_vpp = %.4f" [tcl::mathfunc::max {*}$swings]]
}

# figures common to every oscillating bench
proc print_summary {results failed} {
    set frequencies {}
    set swings {}
    set currents {}
    set peaks {}
    set ripples {}
    set leaks {}
    set drifts {}
    dict for {band points} $results {
        foreach point $points {
            if {[lindex $point 1] ne ""} {
                lappend frequencies [lindex $point 1]
            }
            lappend swings [lindex $point 2]
            lappend currents [lindex $point 3]
            lappend peaks [lindex $point 4]
            lappend ripples [lindex $point 5]
            lappend leaks [lindex $point 6]
            if {[lindex $point 7] ne ""} {
                lappend drifts [lindex $point 7]
            }
        }
    }
    puts "failed_points = $failed"
    if {$frequencies ne ""} {
        puts [format "f_min_ghz = %.5f" [expr {[tcl::mathfunc::min {*}$frequencies] / 1e9}]]
        puts [format "f_max_ghz = %.5f" [expr {[tcl::mathfunc::max {*}$frequencies] / 1e9}]]
    }
    if {$drifts ne ""} {
        puts [format "drift_max_mhz = %.4f" [expr {[tcl::mathfunc::max {*}$drifts] / 1e6}]]
    }
    print_swing_range $swings
    puts [format "idd_max_ma = %.4f" [expr {[tcl::mathfunc::max {*}$currents] * 1e3}]]
    puts [format "vox_max_v = %.4f" [tcl::mathfunc::max {*}$peaks]]
    puts [format "ripple_max_mv = %.3f" [expr {[tcl::mathfunc::max {*}$ripples] * 1e3}]]
    puts [format "vtune_current_max_ua = %.4f" [expr {[tcl::mathfunc::max {*}$leaks] * 1e6}]]
}

proc print_tune {folder} {
    lassign [tune_figures $folder] results failed
    print_summary $results $failed
    set bands [lsort -integer [dict keys $results]]
    foreach {name band} [list kvco_ratio_low [lindex $bands 0] kvco_ratio_high [lindex $bands end]] {
        set curve [band_curve [dict get $results $band]]
        if {$curve eq ""} {
            puts "$name not measured: a point of band $band failed"
            continue
        }
        puts [format "%s = %.4f" $name [measure::kvco_ratio {*}$curve]]
    }
}

# rail and corner-edge points have no kvco
proc print_points {folder} {
    lassign [tune_figures $folder] results failed
    print_summary $results $failed
}

# adjacent bands overlap when band k at its highest frequency is above band k+1 at its lowest
proc print_bands {folder} {
    lassign [tune_figures $folder] results failed
    puts "failed_points = $failed"
    # the probed switch is bit 0, on in even band codes (band 0 has every switch on)
    set off {}
    set on {}
    set swings {}
    dict for {band points} $results {
        foreach point $points {
            if {$band % 2 == 1} {
                lappend off [lindex $point 4]
            } else {
                lappend on [lindex $point 4]
            }
            lappend swings [lindex $point 2]
        }
    }
    if {$off ne ""} {
        puts [format "vgd_off_max_v = %.4f" [tcl::mathfunc::max {*}$off]]
    }
    if {$on ne ""} {
        puts [format "vgd_on_max_v = %.4f" [tcl::mathfunc::max {*}$on]]
    }
    if {$swings ne ""} {
        print_swing_range $swings
    }
    set bands [lsort -integer [dict keys $results]]
    set overlaps {}
    foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
        set low_curve [band_curve [dict get $results $lower]]
        set high_curve [band_curve [dict get $results $upper]]
        if {$low_curve eq "" || $high_curve eq ""} {
            puts "overlap of bands $lower and $upper not measured"
            return
        }
        set top_of_lower [tcl::mathfunc::max {*}[lindex $low_curve 1]]
        set bottom_of_upper [tcl::mathfunc::min {*}[lindex $high_curve 1]]
        lappend overlaps [expr {($top_of_lower - $bottom_of_upper) / 1e6}]
    }
    puts [format "overlap_min_mhz = %.3f" [tcl::mathfunc::min {*}$overlaps]]
}

proc print_bench {folder} {
    global argv
    switch -- [lindex $argv 0] {
        tune {print_tune $folder}
        bands {print_bands $folder}
        rails - edges {print_points $folder}
        default {
            puts stderr "usage: tune_post.tcl tune|bands|rails|edges"
            exit 2
        }
    }
}

measure::main [info script] print_bench
