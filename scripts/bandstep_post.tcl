source [file join [file dirname [info script]] measure.tcl]

# drift allowed over the last hold_ns of a record, as a share of the settling band
set hold_ns 300.0
set drift_share 0.2

# time from the band pins' edge until the frequency stays within settle_mhz of its final value
proc band_settling {time differential pin threshold direction} {
    global hold_ns drift_share
    set band [expr {$measure::settle_mhz * 1e6}]
    set sense [expr {$direction eq "up" ? "rising" : "falling"}]
    set edge [measure::edge_time $time $pin $threshold $sense]
    set crossings [measure::rising_crossings $time $differential]
    set width [expr {$measure::window_ns * 1e-9}]
    set before [measure::frequency $crossings [expr {$edge - $width}] $edge]

    set windows [measure::window_frequencies $crossings $edge [lindex $time end]]
    set count [expr {[llength $windows] / 2}]
    set back [expr {int(round($hold_ns * 1e-9 / $width))}]
    if {$count < $back + 2} {
        error [format "record too short: %d windows after the edge, %d needed" $count [expr {$back + 2}]]
    }
    set frequencies [lmap {begin frequency} $windows {set frequency}]
    set final [expr {([lindex $frequencies end] + [lindex $frequencies end-1]) / 2.0}]
    if {($direction eq "up") != ($final > $before) || abs($final - $before) < 2 * $band} {
        error [format "band step %s moved the frequency from %.3f to %.3f MHz" $direction [expr {$before / 1e6}] [expr {$final / 1e6}]]
    }

    # the drift over the last hold_ns stands for what is still to come, so it narrows the band
    set last [expr {$count - 1 - $back}]
    set earlier [expr {([lindex $frequencies $last] + [lindex $frequencies $last-1]) / 2.0}]
    set drift [expr {abs($final - $earlier)}]
    if {$drift > $drift_share * $band} {
        error [format "record too short: %.3f MHz of drift in the last %.0f ns" [expr {$drift / 1e6}] $hold_ns]
    }
    set settled ""
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $frequencies $i] - $final) > $band - $drift} {
            break
        }
        set settled [lindex $windows [expr {2 * $i}]]
    }
    if {$settled eq "" || [lindex $time end] - $settled < $hold_ns * 1e-9} {
        error [format "record too short: the final %.3f MHz was not held for %.0f ns" [expr {$final / 1e6}] $hold_ns]
    }
    return [list [expr {$settled - $edge}] $before $final $drift]
}

proc print_bandstep {folder supply} {
    set threshold [expr {$supply / 2.0}]
    set settling {}
    set problems {}
    foreach direction {up down} {
        if {[catch {
            lassign [measure::read_columns [file join $folder bandstep_$direction.dat] 2] time differential pin
            band_settling $time $differential $pin $threshold $direction
        } result]} {
            puts "step $direction failed: $result"
            lappend problems $direction
            continue
        }
        lassign $result delay before final drift
        puts [format "step %s  %.3f to %.3f MHz  settled after %.1f ns  drift %.3f MHz at the end" $direction [expr {$before / 1e6}] [expr {$final / 1e6}] [expr {$delay * 1e9}] [expr {$drift / 1e6}]]
        puts [format "settle_%s_ns = %.1f" $direction [expr {$delay * 1e9}]]
        puts [format "f_final_%s_mhz = %.3f" $direction [expr {$final / 1e6}]]
        lappend settling [expr {$delay * 1e9}]
    }
    if {$problems ne ""} {
        error "band settling not measured: step $problems failed"
    }
    puts [format "settle_max_ns = %.1f" [tcl::mathfunc::max {*}$settling]]
}

measure::main [info script] print_bandstep SIGNOFF_VDD
