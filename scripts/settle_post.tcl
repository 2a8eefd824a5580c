source [file join [file dirname [info script]] measure.tcl]

namespace eval settle {
    # an entry is taken once its free run has converged and the check run's integrator moves
    # by less than this over the record of a tune point
    variable drift_max_mhz 0.125
    # the record of a tune point, which the check run repeats from the settled voltage
    variable record {65e-9 80e-9}
}

proc settle::read_list {folder} {
    set path [file join $folder points.txt]
    set entries {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        lassign $line code start found file held
        if {[llength $line] != 5 || ![string is integer -strict $code] || $code < 0 || $code > 11
            || ![string is double -strict $start] || $found ni {0 1}} {
            error "$path: bad line: $line"
        }
        lappend entries $line
    }
    if {$entries eq ""} {
        error "$path lists no band"
    }
    return $entries
}

# held voltage, current into the integrator and file of each held run
proc settle::held_runs {folder name} {
    set path [file join $folder $name]
    set runs {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        lassign $line hold detected file
        if {[llength $line] != 3 || ![string is double -strict $hold] || ![string is double -strict $detected]} {
            error "$path: bad line: $line"
        }
        if {abs($detected) >= 9} {
            error "$path: the current at $hold V was not measured"
        }
        lappend runs [list $hold $detected $file]
    }
    if {[llength $runs] < 2} {
        error "$path: fewer than two held runs"
    }
    return $runs
}

# frequency slope against the integrator voltage, from the two held runs either side of the start
proc settle::slope {folder runs} {
    if {[llength $runs] != 2} {
        error "expected two held runs for the slope, got [llength $runs]"
    }
    lassign [lsort -real -index 0 $runs] first second
    lassign $first hold_a current_a file_a
    lassign $second hold_b current_b file_b
    if {$hold_a == $hold_b} {
        error "held voltage $hold_a listed twice"
    }
    set frequencies {}
    # both held runs still creep the same way by a few tenths of a MHz, so the last 10 ns serve
    # without the two-window test
    foreach file [list $file_a $file_b] {
        lassign [measure::read_columns [file join $folder $file] 1] time differential
        set stop [lindex $time end]
        lappend frequencies [measure::frequency [measure::rising_crossings $time $differential] [expr {$stop - 2 * $measure::window_ns * 1e-9}] $stop]
    }
    lassign $frequencies f_a f_b
    return [expr {($f_b - $f_a) / ($hold_b - $hold_a)}]
}

# the free run's three means and the settled voltage extrapolated from them
proc settle::free_means {path} {
    set fields [string trim [measure::read_text $path]]
    if {[llength $fields] != 4} {
        error "$path: expected three means and the settled voltage"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: not a number: $field"
        }
    }
    if {[tcl::mathfunc::min {*}[lrange $fields 0 2]] < 0} {
        error "$path: a mean of the free run was not measured"
    }
    return $fields
}

# the check run from the settled voltage: the start-up dip (the record's mean less the settled
# voltage), and the integrator's move over the record
proc settle::check_run {path settled} {
    variable record
    lassign $record begin end
    lassign [measure::read_columns $path 2] time differential integrator
    if {[lindex $time end] < $end} {
        error "$path: the check run ends before the record"
    }
    set width [expr {$measure::window_ns * 1e-9}]
    set mean [measure::average $time $integrator $begin $end]
    set move [expr {[measure::average $time $integrator [expr {$end - $width}] $end] - [measure::average $time $integrator $begin [expr {$begin + $width}]]}]

    # a check run whose two windows disagree still gives its dip, and marks the entry not settled
    set steady [expr {![catch {measure::settled_frequency $time $differential $end} frequency]}]
    if {!$steady} {
        puts "$path: $frequency"
        set frequency 0.0
    }
    return [dict create \
        dip [expr {$mean - $settled}] \
        move $move \
        steady $steady \
        frequency $frequency \
        swing [measure::peak_to_peak $time $differential [expr {$end - 2 * $width}] $end]]
}

# an exponential approach through three equally spaced means, or none
proc settle::converged {means settled} {
    lassign $means first second third
    set curve [expr {$first + $third - 2 * $second}]
    if {abs($third - $settled) < 1e-9} {
        return [expr {abs($third - $second) < 1e-4}]
    }
    if {abs($curve) < 1e-12} {
        return 0
    }
    set ratio [expr {($third - $second) / ($second - $first)}]
    set limit [expr {($first * $third - $second * $second) / $curve}]
    return [expr {$ratio > 0 && $ratio < 1 && abs($limit - $settled) < 1e-4}]
}

# settled voltage, start voltage, slope and check of every band in one run folder
proc settle::entries {folder} {
    variable drift_max_mhz
    set result {}
    foreach entry [lsort -integer -index 0 [read_list $folder]] {
        lassign $entry code settled found file held
        if {!$found} {
            error "band $code: no held voltage brackets the settled one"
        }
        set slope [slope $folder [held_runs $folder $held]]
        set means [free_means [file join $folder settle_${code}_free.txt]]
        if {abs([lindex $means 3] - $settled) > 1e-6} {
            error "band $code: the check run started at $settled V, not at the settled [lindex $means 3] V"
        }
        set run [check_run [file join $folder $file] $settled]
        set move_mhz [expr {abs([dict get $run move] * $slope) / 1e6}]
        dict set run code $code
        dict set run settled $settled
        dict set run start [expr {$settled - [dict get $run dip]}]
        dict set run means [lrange $means 0 2]
        dict set run slope $slope
        dict set run move_mhz $move_mhz
        dict set run converged [converged [lrange $means 0 2] $settled]
        dict set run ok [expr {[dict get $run converged] && [dict get $run steady] && $move_mhz <= $drift_max_mhz}]
        lappend result $run
    }
    return $result
}

proc print_settle {folder} {
    set unsettled 0
    set moves {}
    foreach run [settle::entries $folder] {
        dict with run {
            puts [format "band %d  free run %.4f %.4f %.4f V%s, settled %.4f V, start %.4f V (dip %+.2f mV), record moves %+.2f mV (%.3f MHz)  %.1f MHz/V  %.4f GHz  %.3f Vpp" \
                $code {*}$means [expr {$converged ? "" : " (not converged)"}] $settled $start [expr {$dip * 1e3}] [expr {$move * 1e3}] $move_mhz \
                [expr {$slope / 1e6}] [expr {$frequency / 1e9}] $swing]
            puts [format "vint_band%d_v = %.4f" $code $settled]
            puts [format "slope_band%d_mhz_per_v = %.2f" $code [expr {$slope / 1e6}]]
            if {!$ok} {
                incr unsettled
            }
            lappend moves $move_mhz
        }
    }
    puts [format "record_move_max_mhz = %.4f" [tcl::mathfunc::max {*}$moves]]
    puts "unsettled_bands = $unsettled"
}

measure::main [info script] print_settle
