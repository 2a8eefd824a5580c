source [file join [file dirname [info script]] measure.tcl]

# a bias that ends below 50 ua has not started, and counts as the whole record
proc start_time {time current start} {
    if {[lindex $current end] < 50e-6} {
        puts [format "no start within %.1f ns" [expr {([lindex $time end] - $start) * 1e9}]]
        return [expr {[lindex $time end] - $start}]
    }
    return [measure::settle_time $time $current $start 0.1]
}

# power-up is timed from the supply at 90%, enable from the en pin at half supply
proc print_bias {folder supply} {
    lassign [measure::read_columns [file join $folder bias.dat] 4] time current enable rail kick
    set powered [measure::edge_time $time $rail [expr {0.9 * $supply}]]
    set falling [measure::edge_time $time [lmap v $enable {expr {-$v}}] [expr {-0.5 * $supply}]]
    # the power-up record ends 1 ns before en starts to fall
    set leaving [measure::edge_time $time [lmap v $enable {expr {-$v}}] [expr {-0.95 * $supply}]]
    lassign [measure::window $time $current $powered [expr {$leaving - 1e-9}]] first_time first_current
    set power_up [start_time $first_time $first_current $powered]

    lassign [measure::window $time $enable $falling [lindex $time end]] after_time after_enable
    set rising [measure::edge_time $after_time $after_enable [expr {0.5 * $supply}]]
    lassign [measure::window $time $current $rising [lindex $time end]] second_time second_current
    set enable_up [start_time $second_time $second_current $rising]

    # start-up device gate once each start is over, 20 ns before en falls and at the end
    set released [list [measure::maximum $time $kick [expr {$leaving - 21e-9}] [expr {$leaving - 1e-9}]] [measure::maximum $time $kick [expr {[lindex $time end] - 20e-9}] [lindex $time end]]]

    puts [format "bias_ma = %.4f" [expr {[lindex $current end] * 1e3}]]
    puts [format "kick_gate_v = %.4f" [tcl::mathfunc::max {*}$released]]
    puts [format "t_power_ns = %.3f" [expr {$power_up * 1e9}]]
    puts [format "t_enable_ns = %.3f" [expr {$enable_up * 1e9}]]
    puts [format "t_start_ns = %.3f" [expr {max($power_up, $enable_up) * 1e9}]]
}

measure::main [info script] print_bias SIGNOFF_VDD
