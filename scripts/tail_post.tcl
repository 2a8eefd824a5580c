source [file join [file dirname [info script]] measure.tcl]

# average core current and frequency in the last 10 ns of each supply step
set tail_windows {{50e-9 60e-9 1.62} {110e-9 120e-9 1.80} {170e-9 180e-9 1.98}}

proc print_tail {folder} {
    global tail_windows
    lassign [measure::read_columns [file join $folder tail.dat] 2] time differential current
    set currents {}
    set supplies {}
    set frequencies {}
    foreach window $tail_windows {
        lassign $window start stop supply
        set value [measure::average $time $current $start $stop]
        set swing [measure::peak_to_peak $time $differential $start $stop]
        set frequency [measure::settled_frequency $time $differential $stop]
        puts [format "step %.2f V  tail %.4f mA  swing %.3f Vpp  %.3f MHz" $supply [expr {$value * 1e3}] $swing [expr {$frequency / 1e6}]]
        lappend currents $value
        lappend supplies $supply
        lappend frequencies $frequency
    }
    set nominal [lindex $currents 1]
    if {$nominal <= 0} {
        error "no tail current at 1.80 V"
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    puts [format "tail_ma = %.4f" [expr {$nominal * 1e3}]]
    puts [format "change_pct = %.3f" [expr {100.0 * $spread / $nominal}]]

    foreach supply $supplies value $currents frequency $frequencies {
        set step [string map {. v} [format %.2f $supply]]
        puts [format "tail_%s_ma = %.4f" $step [expr {$value * 1e3}]]
        puts [format "f_%s_mhz = %.3f" $step [expr {$frequency / 1e6}]]
    }
    set pushing [expr {([lindex $frequencies end] - [lindex $frequencies 0]) / ([lindex $supplies end] - [lindex $supplies 0]) / 1e6}]
    puts [format "pushing_mhz_per_v = %.3f" $pushing]
}

measure::main [info script] print_tail
