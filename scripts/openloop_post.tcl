source [file join [file dirname [info script]] measure.tcl]

namespace eval openloop {
    # below this share of the envelope before a toggle the core counts as stopped
    variable stopped_share 0.1
    variable before_span 20e-9
    variable window 1e-9
}

# smallest envelope window from edge to stop over the mean envelope just before edge
proc openloop::toggle_ratio {envelope edge stop} {
    variable before_span
    set before {}
    set smallest ""
    set count 0
    foreach {t peak} $envelope {
        if {$t >= $edge - $before_span && $t < $edge} {
            lappend before $peak
        } elseif {$t >= $edge && $t <= $stop} {
            incr count
            if {$smallest eq "" || $peak < $smallest} {
                set smallest $peak
            }
        }
    }
    if {[llength $before] < 4} {
        error "no oscillation before the toggle at [format %.0f [expr {$edge * 1e9}]] ns"
    }
    if {$count < 4} {
        return 0.0
    }
    return [expr {$smallest / ([tcl::mathop::+ {*}$before] / double([llength $before]))}]
}

proc print_openloop {folder supply} {
    lassign [measure::read_columns [file join $folder openloop.dat] 4] time differential current enable mode
    set half [expr {$supply / 2.0}]
    set enabled [measure::edge_time $time $enable $half]
    set regulated [measure::edge_time $time $mode $half]
    lassign [measure::window $time $mode $regulated [lindex $time end]] after_time after_mode
    set released [measure::edge_time $after_time $after_mode $half falling]

    # open-loop figures just before aac rises
    set amplitude [measure::final_amplitude $time $differential [expr {$regulated - 50e-9}] $regulated]
    set delay [measure::t90_to $time $differential $enabled $amplitude]
    set begin [expr {$regulated - 2 * $measure::window_ns * 1e-9}]
    set swing [measure::peak_to_peak $time $differential $begin $regulated]
    set supply_current [expr {-[measure::average $time $current $begin $regulated]}]
    if {[catch {measure::settled_frequency $time $differential $regulated} frequency]} {
        puts "open loop: amplitude [format %.4f $amplitude] V, frequency $frequency"
    } else {
        puts [format "open loop: %.4f GHz, amplitude %.4f V" [expr {$frequency / 1e9}] $amplitude]
    }
    puts [format "swing_vpp = %.4f" $swing]
    puts [format "idd_ma = %.4f" [expr {$supply_current * 1e3}]]
    puts [format "t90_ns = %.3f" [expr {$delay * 1e9}]]

    # aac toggled both ways while running
    set envelope [measure::amplitudes $time $differential $openloop::window]
    set up [openloop::toggle_ratio $envelope $regulated $released]
    set down [openloop::toggle_ratio $envelope $released [lindex $time end]]
    puts [format "aac rising: smallest envelope %.3f of the one before; aac falling: %.3f" $up $down]
    set ratio [expr {min($up, $down)}]
    puts [format "toggle_ratio_min = %.4f" $ratio]
    puts "oscillating = [expr {$ratio >= $openloop::stopped_share ? 1 : 0}]"
}

measure::main [info script] print_openloop SIGNOFF_VDD
