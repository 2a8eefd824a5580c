source [file join [file dirname [info script]] measure.tcl]

namespace eval loop {
    # the envelope is settled within this share of its final value
    variable settle_share 0.02
    # the final value is the mean over this span at the end of a case
    variable final_span 200e-9
    # a case still moving between the two halves of that span by more than this share
    # of its settling band (envelope) or of its step (integrator) is too short
    variable creep_share 0.1
    # the envelope is the largest |v| in windows of this width
    variable window 1e-9
    # the integrator's value before an edge is its mean over this span
    variable before_span 50e-9
    # an integrator step below this is too small to read an overshoot from
    variable step_min 2e-3
}

proc loop::read_cases {folder} {
    set path [file join $folder cases.txt]
    set cases {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 6 || [lindex $line 0] ni {steps restart}} {
            error "$path: bad line: $line"
        }
        foreach field [lrange $line 2 end] {
            if {![string is double -strict $field]} {
                error "$path: bad line: $line"
            }
        }
        dict set cases [lindex $line 0] [lrange $line 1 end]
    }
    if {![dict exists $cases steps]} {
        error "$path lists no steps case"
    }
    return $cases
}

# envelope between start and stop, as two lists
proc loop::peaks {envelope start stop} {
    variable window
    set times {}
    set values {}
    foreach {t peak} $envelope {
        if {$t >= $start && $t + $window <= $stop} {
            lappend times $t
            lappend values $peak
        }
    }
    if {[llength $times] < 4} {
        error "fewer than four envelope windows between $start and $stop s"
    }
    return [list $times $values]
}

proc loop::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# time after start from which the envelope stays within the share of final; the end of the record must be inside
proc loop::settling {times values start final} {
    variable settle_share
    variable final_span
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $settle_share * $final} {
            set last $t
        }
    }
    if {$last > [lindex $times end] - $final_span} {
        error [format "record too short: the envelope is still %.1f%% off at %.0f ns" \
            [expr {100.0 * abs([lindex $values end] - $final) / $final}] [expr {$last * 1e9}]]
    }
    return [expr {$last - $start}]
}

# loop response to one disturbance at edge, up to stop
proc loop::response {time integrator envelope edge stop} {
    variable final_span
    variable before_span
    variable step_min
    variable creep_share
    variable settle_share
    set initial [measure::average $time $integrator [expr {$edge - $before_span}] $edge]
    set final [measure::average $time $integrator [expr {$stop - $final_span}] $stop]
    set step [expr {$final - $initial}]
    set overshoot ""
    if {abs($step) >= $step_min} {
        set sign [expr {$step > 0 ? 1.0 : -1.0}]
        set beyond [expr {[measure::maximum $time [lmap v $integrator {expr {$sign * $v}}] $edge $stop] - $sign * $final}]
        set overshoot [expr {100.0 * max(0.0, $beyond) / abs($step)}]
    }

    lassign [peaks $envelope $edge $stop] times values
    set middle [expr {$stop - $final_span / 2}]
    lassign [peaks $envelope [expr {$stop - $final_span}] $stop] tail_times tail_values
    set level [mean $tail_values]
    if {$level <= 0} {
        error "no oscillation at the end of the case"
    }
    set earlier [mean [lindex [peaks $envelope [expr {$stop - $final_span}] $middle] 1]]
    set later [mean [lindex [peaks $envelope $middle $stop] 1]]
    if {abs($later - $earlier) > $creep_share * $settle_share * $level} {
        error [format "record too short: the envelope still moves by %.2f%% over the last %.0f ns" \
            [expr {100.0 * abs($later - $earlier) / $level}] [expr {$final_span * 1e9}]]
    }
    if {$overshoot ne ""} {
        set creep [expr {[measure::average $time $integrator $middle $stop] - [measure::average $time $integrator [expr {$stop - $final_span}] $middle]}]
        if {abs($creep) > $creep_share * abs($step)} {
            error [format "record too short: the integrator still moves by %.0f%% of its step over the last %.0f ns" \
                [expr {100.0 * abs($creep / $step)}] [expr {$final_span * 1e9}]]
        }
    }
    set deviation [tcl::mathfunc::max {*}[lmap v $values {expr {abs($v - $level) / $level}}]]
    return [dict create initial $initial final $final step $step overshoot $overshoot \
        level $level settle [settling $times $values $edge $level] deviation [expr {100.0 * $deviation}]]
}

# start from the floor: the first envelope window at 90% of the regulated amplitude, and the settling to it
proc loop::restart {time differential regulated} {
    variable window
    set envelope [measure::amplitudes $time $differential $window]
    lassign [peaks $envelope [lindex $time 0] [lindex $time end]] times values
    set reached ""
    foreach t $times v $values {
        if {$v >= 0.9 * $regulated} {
            set reached $t
            break
        }
    }
    if {$reached eq ""} {
        return [dict create restarted 0 time [expr {[lindex $time end] - [lindex $time 0]}]]
    }
    return [dict create restarted 1 time [expr {$reached - [lindex $time 0]}] times $times values $values]
}

proc print_loopstep {folder} {
    set cases [loop::read_cases $folder]

    lassign [dict get $cases steps] file supply_edge band_edge settled slope
    if {$settled < 0} {
        error "no settled integrator voltage for band 0 at this corner"
    }
    if {!($supply_edge < $band_edge)} {
        error "the supply step must come before the band change"
    }
    lassign [measure::read_columns [file join $folder $file] 4] time differential integrator rail pin
    set envelope [measure::amplitudes $time $differential $loop::window]
    lassign [loop::peaks $envelope [expr {$supply_edge - $loop::before_span}] $supply_edge] before_times before_values
    set regulated [loop::mean $before_values]

    # the band case is left out where the record ends before it, as in the short deck
    set stop_time [lindex $time end]
    set names {supply}
    set edges [list $supply_edge]
    set stops [list [expr {min($band_edge, $stop_time)}]]
    if {$band_edge < $stop_time} {
        lappend names band
        lappend edges $band_edge
        lappend stops $stop_time
    } else {
        puts "band case outside this record"
    }

    set overshoots {}
    set settlings {}
    set deviations {}
    set problems {}
    foreach name $names edge $edges stop $stops {
        if {[catch {loop::response $time $integrator $envelope $edge $stop} result]} {
            puts "$name: $result"
            lappend problems "$name: $result"
            continue
        }
        dict with result {
            set words [format "%s: integrator %.4f to %.4f V, envelope settles in %.1f ns to %.4f V, largest deviation %.2f%%" \
                $name $initial $final [expr {$settle * 1e9}] $level $deviation]
            if {$overshoot eq ""} {
                append words [format ", step of %.2f mV too small for an overshoot" [expr {$step * 1e3}]]
            } else {
                append words [format ", overshoot %.2f%% of the step" $overshoot]
                lappend overshoots $overshoot
                puts [format "overshoot_%s_pct = %.3f" $name $overshoot]
            }
            puts $words
            puts [format "settle_%s_ns = %.1f" $name [expr {$settle * 1e9}]]
            puts [format "deviation_%s_pct = %.3f" $name $deviation]
            lappend settlings $settle
            lappend deviations $deviation
        }
    }
    puts [format "regulated_v = %.4f" $regulated]
    if {$problems eq ""} {
        if {$overshoots eq ""} {
            puts "overshoot not measured: no case moved the integrator by 2 mV"
        } else {
            puts [format "overshoot_pct = %.3f" [tcl::mathfunc::max {*}$overshoots]]
        }
        puts [format "deviation_pct = %.3f" [tcl::mathfunc::max {*}$deviations]]
        puts [format "settle_ns = %.1f" [expr {[tcl::mathfunc::max {*}$settlings] * 1e9}]]
    }
    print_restart $folder $cases $regulated
    if {$problems ne ""} {
        error "loop response not measured: [join $problems {; }]"
    }
}

# start from the floor, where this corner runs it
proc print_restart {folder cases regulated} {
    if {![dict exists $cases restart]} {
        puts "no restart case at this corner"
        return
    }
    lassign [dict get $cases restart] file
    lassign [measure::read_columns [file join $folder $file] 2] time differential integrator
    set result [loop::restart $time $differential $regulated]
    puts "restarted = [dict get $result restarted]"
    puts [format "restart_ns = %.1f" [expr {[dict get $result time] * 1e9}]]
    if {[dict get $result restarted]} {
        set settle [loop::settling [dict get $result times] [dict get $result values] [lindex $time 0] $regulated]
        puts [format "restart_settle_ns = %.1f" [expr {$settle * 1e9}]]
    }
}

measure::main [info script] print_loopstep
