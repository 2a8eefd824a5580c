source [file join [file dirname [info script]] measure.tcl]

# average core current in the last 10 ns of each supply step
set tail_windows {{50e-9 60e-9 1.62} {110e-9 120e-9 1.80} {170e-9 180e-9 1.98}}

proc print_tail {folder} {
    global tail_windows
    lassign [measure::read_columns [file join $folder tail.dat] 2] time differential current
    set currents {}
    foreach window $tail_windows {
        lassign $window start stop supply
        set value [measure::average $time $current $start $stop]
        set swing [measure::peak_to_peak $time $differential $start $stop]
        puts [format "step %.2f V  tail %.4f mA  swing %.3f Vpp" $supply [expr {$value * 1e3}] $swing]
        lappend currents $value
    }
    set nominal [lindex $currents 1]
    if {$nominal <= 0} {
        error "no tail current at 1.80 V"
    }
    set spread [expr {[tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]}]
    puts [format "tail_ma = %.4f" [expr {$nominal * 1e3}]]
    puts [format "change_pct = %.3f" [expr {100.0 * $spread / $nominal}]]
}

measure::main [info script] print_tail
