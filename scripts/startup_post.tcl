source [file join [file dirname [info script]] measure.tcl]

namespace eval startup {
    # the swing row's limit, which also marks the first rise
    variable rise_vpp 0.8
    variable window 20e-9
}

# free runs listed by the deck, as name and file
proc startup::free_runs {folder} {
    set path [file join $folder free_runs.txt]
    set runs {}
    foreach line [split [string trim [measure::read_text $path]] \n] {
        if {[llength $line] != 2} {
            error "$path: bad line '$line'"
        }
        lappend runs {*}$line
    }
    if {$runs eq ""} {
        error "$path lists no run"
    }
    return $runs
}

# t90 from enable (half supply at the en pin) to 90% of the regulated amplitude of the settled run
proc print_startup {folder supply} {
    set path [file join $folder settled.txt]
    set fields [string trim [measure::read_text $path]]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
        error "$path: expected the integrator's settled voltage and slope"
    }
    lassign $fields settled slope
    if {$settled < 0} {
        error "no settled integrator voltage for band 0 at this corner"
    }
    lassign [measure::read_columns [file join $folder startup_settled.dat] 2] settled_time settled_differential settled_integrator
    set drift [measure::largest_deviation $settled_time $settled_integrator $settled [lindex $settled_time 0] [lindex $settled_time end]]
    puts [format "settled run: integrator within %.2f mV (%.3f MHz) of its settled %.4f V" [expr {$drift * 1e3}] [expr {abs($drift * $slope) / 1e6}] $settled]
    set settled_start [expr {[lindex $settled_time end] - 20e-9}]
    set regulated [measure::final_amplitude $settled_time $settled_differential $settled_start]

    lassign [measure::read_columns [file join $folder startup.dat] 2] time differential enable
    set edge [measure::edge_time $time $enable [expr {$supply / 2.0}]]
    set delay [measure::t90_to $time $differential $edge $regulated]
    # half the swing of the last window, which also reads a core that has stopped
    set stop [lindex $time end]
    set end_amplitude [expr {[measure::peak_to_peak $time $differential [expr {$stop - $startup::window}] $stop] / 2.0}]
    set largest [measure::maximum $time [lmap v $differential {expr {abs($v)}}] $edge [lindex $time end]]

    lassign [measure::read_columns [file join $folder startup_stress.dat] 5] stress_time varactor switch nmos pmos integrator
    set groups {}
    foreach name {varactor switch nmos pmos} values [list $varactor $switch $nmos $pmos] {
        dict set groups $name [measure::maximum $stress_time $values [lindex $stress_time 0] [lindex $stress_time end]]
    }
    set stress_max [tcl::mathfunc::max {*}[dict values $groups]]

    puts [format "amplitude_final_v = %.4f" $regulated]
    puts [format "amplitude_end_v = %.4f" $end_amplitude]
    puts [format "overshoot_pct = %.2f" [expr {100.0 * ($largest - $regulated) / $regulated}]]
    puts [format "t90_ns = %.3f" [expr {$delay * 1e9}]]
    dict for {name value} $groups {
        puts [format "stress_%s_v = %.4f" $name $value]
    }
    puts [format "stress_max_v = %.4f" $stress_max]

    # smallest swing after the first rise in every free run
    set smallest ""
    foreach {name file} [startup::free_runs $folder] {
        if {$file eq "startup.dat"} {
            lassign [list $time $differential $enable] run_time run_differential run_enable
        } else {
            lassign [measure::read_columns [file join $folder $file] 2] run_time run_differential run_enable
        }
        set run_edge [measure::edge_time $run_time $run_enable [expr {$supply / 2.0}]]
        lassign [measure::swing_after_rise $run_time $run_differential $run_edge $startup::window $startup::rise_vpp] swing at
        set run_stop [lindex $run_time end]
        set end_swing [measure::peak_to_peak $run_time $run_differential [expr {$run_stop - $startup::window}] $run_stop]
        puts [format "free run %s: smallest swing %.4f Vpp in the window from %.0f ns after en, %.4f Vpp at the end" \
            $name $swing [expr {($at - $run_edge) * 1e9}] $end_swing]
        puts [format "%s_swing_min_vpp = %.4f" $name $swing]
        puts [format "%s_swing_end_vpp = %.4f" $name $end_swing]
        if {$smallest eq "" || $swing < $smallest} {
            set smallest $swing
        }
    }
    puts [format "swing_free_min_vpp = %.4f" $smallest]
}

measure::main [info script] print_startup SIGNOFF_VDD
