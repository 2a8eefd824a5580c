namespace eval measure {
    variable window_ns 5.0
    variable settle_mhz 0.5
    variable kvco_fail 999
}

# entry point of a bench script run by signoff after its deck
proc measure::main {script command args} {
    global argv0 env
    if {![info exists argv0] || [file normalize $argv0] ne [file normalize $script]} {
        return
    }
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set values {}
    foreach name $args {
        if {![info exists env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
        lappend values $env($name)
    }
    $command $folder {*}$values
}

# whole text of a file; a missing file fails
proc measure::read_text {path} {
    if {![file exists $path]} {
        error "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# waveform files

proc measure::read_columns {path count} {
    if {![file exists $path]} {
        error "missing waveform file $path"
    }
    set text [read_text $path]

    set time {}
    for {set i 0} {$i < $count} {incr i} {
        set column($i) {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        # wrdata writes a time column before every vector
        if {[llength $line] != 2 * $count} {
            error "$path line $number: expected [expr {2 * $count}] fields, got [llength $line]"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: not a number: $field"
            }
        }
        lappend time [lindex $line 0]
        for {set i 0} {$i < $count} {incr i} {
            lappend column($i) [lindex $line [expr {2 * $i + 1}]]
        }
    }
    if {[llength $time] < 3} {
        error "$path: too few samples ([llength $time])"
    }
    set result [list $time]
    for {set i 0} {$i < $count} {incr i} {
        lappend result $column($i)
    }
    return $result
}

# crossings and frequency

proc measure::rising_crossings {time values} {
    set result {}
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$previous_v < 0 && $v >= 0} {
            lappend result [expr {$previous_t + ($t - $previous_t) * double(0 - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

proc measure::frequency {crossings start stop} {
    set inside {}
    foreach t $crossings {
        if {$t >= $start && $t <= $stop} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 3} {
        error "fewer than three rising crossings between $start and $stop s"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# frequency of the last two windows before stop; a point whose windows differ is not settled
proc measure::settled_frequency {time values {stop ""}} {
    variable window_ns
    variable settle_mhz
    if {$stop eq ""} {
        set stop [lindex $time end]
    } elseif {$stop > [lindex $time end]} {
        error "record ends before [format %.3g $stop] s"
    }
    set middle [expr {$stop - $window_ns * 1e-9}]
    set start [expr {$stop - 2 * $window_ns * 1e-9}]
    if {$start < [lindex $time 0]} {
        error "record shorter than two windows"
    }
    set crossings [rising_crossings $time $values]
    set first [frequency $crossings $start $middle]
    set second [frequency $crossings $middle $stop]
    if {abs($first - $second) > $settle_mhz * 1e6} {
        error [format "not settled: %.3f and %.3f MHz in consecutive windows" [expr {$first / 1e6}] [expr {$second / 1e6}]]
    }
    return [expr {($first + $second) / 2.0}]
}

# frequency in consecutive windows from start to stop, as a list of window start and frequency
proc measure::window_frequencies {crossings start stop} {
    variable window_ns
    set width [expr {$window_ns * 1e-9}]
    set result {}
    for {set i 0} {$start + ($i + 1) * $width <= $stop} {incr i} {
        set begin [expr {$start + $i * $width}]
        lappend result $begin [frequency $crossings $begin [expr {$begin + $width}]]
    }
    return $result
}

# amplitude and averages

proc measure::peak_to_peak {time values start stop} {
    set low {}
    set high {}
    foreach t $time v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$low eq "" || $v < $low} {
            set low $v
        }
        if {$high eq "" || $v > $high} {
            set high $v
        }
    }
    if {$low eq ""} {
        error "no samples between $start and $stop s"
    }
    return [expr {$high - $low}]
}

proc measure::maximum {time values start stop} {
    set high ""
    foreach t $time v $values {
        if {$t >= $start && $t <= $stop && ($high eq "" || $v > $high)} {
            set high $v
        }
    }
    if {$high eq ""} {
        error "no samples between $start and $stop s"
    }
    return $high
}

# largest distance of values from a reference between start and stop
proc measure::largest_deviation {time values reference start stop} {
    set largest ""
    foreach t $time v $values {
        if {$t >= $start && $t <= $stop && ($largest eq "" || abs($v - $reference) > $largest)} {
            set largest [expr {abs($v - $reference)}]
        }
    }
    if {$largest eq ""} {
        error "no samples between $start and $stop s"
    }
    return $largest
}

proc measure::average {time values start stop} {
    set area 0.0
    set span 0.0
    set previous_t ""
    foreach t $time v $values {
        if {$previous_t ne "" && $previous_t >= $start && $t <= $stop} {
            set area [expr {$area + ($t - $previous_t) * ($v + $previous_v) / 2.0}]
            set span [expr {$span + $t - $previous_t}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$span <= 0} {
        error "no samples between $start and $stop s"
    }
    return [expr {$area / $span}]
}

# kvco over the tuning points, ordered by tuning voltage
proc measure::kvco_slopes {tunes frequencies} {
    if {[llength $tunes] != [llength $frequencies] || [llength $tunes] < 2} {
        error "kvco needs matching lists of two or more points"
    }
    set slopes {}
    foreach v0 [lrange $tunes 0 end-1] v1 [lrange $tunes 1 end] f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$v1 <= $v0} {
            error "tuning voltages must rise: $v0 then $v1"
        }
        lappend slopes [expr {($f1 - $f0) / ($v1 - $v0)}]
    }
    return $slopes
}

# KVCO is negative; a segment of the wrong sign or zero returns kvco_fail
proc measure::kvco_ratio {tunes frequencies} {
    variable kvco_fail
    set slopes [kvco_slopes $tunes $frequencies]
    foreach slope $slopes {
        if {$slope >= 0} {
            return $kvco_fail
        }
    }
    set magnitudes [lmap slope $slopes {expr {abs($slope)}}]
    return [expr {[tcl::mathfunc::max {*}$magnitudes] / [tcl::mathfunc::min {*}$magnitudes]}]
}

# start-up: time from enable to 90% of the final amplitude
proc measure::envelope {time values} {
    # one peak of |v| per half cycle, between zero crossings
    set peaks {}
    set peak 0.0
    set peak_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t $time v $values {
        if {($v >= 0) != ($previous_v >= 0)} {
            lappend peaks $peak_t $peak
            set peak 0.0
        }
        if {abs($v) > $peak} {
            set peak [expr {abs($v)}]
            set peak_t $t
        }
        set previous_v $v
    }
    return $peaks
}

# mean of the envelope's peaks from start to stop, or to the end
proc measure::final_amplitude {time values start {stop ""}} {
    set final {}
    foreach {t peak} [envelope $time $values] {
        if {$t >= $start && ($stop eq "" || $t <= $stop)} {
            lappend final $peak
        }
    }
    if {[llength $final] < 4} {
        error "fewer than four peaks after $start s"
    }
    return [expr {[tcl::mathop::+ {*}$final] / [llength $final]}]
}

# largest |v| in each window of the given width, as a list of window start and amplitude
# unlike the envelope's peaks, a window of a stopped core reads near zero
proc measure::amplitudes {time values width} {
    set result {}
    set begin [lindex $time 0]
    set largest 0.0
    foreach t $time v $values {
        while {$t >= $begin + $width} {
            lappend result $begin $largest
            set begin [expr {$begin + $width}]
            set largest 0.0
        }
        if {abs($v) > $largest} {
            set largest [expr {abs($v)}]
        }
    }
    return $result
}

# smallest peak-to-peak swing over the windows after the first one that reaches rise,
# as the swing and the start of its window; a trailing part window is left out
proc measure::swing_after_rise {time values start width rise} {
    set risen 0
    set smallest ""
    set smallest_t ""
    set begin $start
    set low ""
    set high ""
    foreach t $time v $values {
        if {$t < $start} {
            continue
        }
        while {$t >= $begin + $width} {
            if {$low ne ""} {
                set swing [expr {$high - $low}]
                if {$risen && ($smallest eq "" || $swing < $smallest)} {
                    set smallest $swing
                    set smallest_t $begin
                }
                if {$swing >= $rise} {
                    set risen 1
                }
            }
            set begin [expr {$begin + $width}]
            set low ""
            set high ""
        }
        if {$low eq "" || $v < $low} {
            set low $v
        }
        if {$high eq "" || $v > $high} {
            set high $v
        }
    }
    if {!$risen} {
        error "the swing never reached $rise"
    }
    if {$smallest eq ""} {
        error "no whole window after the first rise"
    }
    return [list $smallest $smallest_t]
}

# time from enable until the envelope first reaches 90% of a given final amplitude
proc measure::t90_to {time values enable final_amplitude} {
    if {$final_amplitude <= 0} {
        error "final amplitude is not positive"
    }
    foreach {t peak} [envelope $time $values] {
        if {$t > $enable && $peak >= 0.9 * $final_amplitude} {
            return [expr {$t - $enable}]
        }
    }
    error "amplitude never reached 90% of its final value"
}

proc measure::t90 {time values enable final_start} {
    set final_amplitude [final_amplitude $time $values $final_start]
    return [list [t90_to $time $values $enable $final_amplitude] $final_amplitude]
}

# time of the first edge of a pin waveform through threshold, rising or falling
proc measure::edge_time {time values threshold {sense rising}} {
    if {$sense ni {rising falling}} {
        error "unknown edge $sense"
    }
    set sign [expr {$sense eq "rising" ? 1.0 : -1.0}]
    set previous_t [lindex $time 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$sign * ($previous_v - $threshold) < 0 && $sign * ($v - $threshold) >= 0} {
            return [expr {$previous_t + ($t - $previous_t) * double($threshold - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "no $sense edge through $threshold"
}

proc measure::window {time values start stop} {
    set times {}
    set kept {}
    foreach t $time v $values {
        if {$t >= $start && $t <= $stop} {
            lappend times $t
            lappend kept $v
        }
    }
    if {[llength $times] < 2} {
        error "fewer than two samples between $start and $stop s"
    }
    return [list $times $kept]
}

# first time after start from which values stay within a share of their final value
proc measure::settle_time {time values start share} {
    set final [lindex $values end]
    if {$final == 0} {
        error "final value is zero"
    }
    set entered ""
    foreach t $time v $values {
        if {$t < $start} {
            continue
        }
        if {abs($v - $final) <= $share * abs($final)} {
            if {$entered eq ""} {
                set entered $t
            }
        } else {
            set entered ""
        }
    }
    if {$entered eq ""} {
        error "never settled"
    }
    return [expr {$entered - $start}]
}
