source [file join [file dirname [info script]] measure.tcl]

namespace eval tuneport {
    variable groups {low mid high}
    # a channel that follows vtune by less than this at low frequency is clamped and does not tune there
    variable follow_min 0.1
}

proc tuneport::read_ports {folder} {
    set path [file join $folder ports.txt]
    set ports {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]} {
            error "$path: bad line: $line"
        }
        lappend ports $line
    }
    if {$ports eq ""} {
        error "$path lists no point"
    }
    return $ports
}

# first -3 dB point below the gain at the lowest frequency, interpolated in log frequency and dB
proc tuneport::pole {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "a pole needs matching lists of two or more points"
    }
    set reference [lindex $gains 0]
    if {$reference <= 0} {
        error "no transfer at [lindex $frequencies 0] Hz"
    }
    set target [expr {$reference / sqrt(2.0)}]
    set previous_f ""
    foreach f $frequencies g $gains {
        if {$f <= 0 || $g < 0} {
            error "bad point $f Hz, gain $g"
        }
        if {$previous_f ne "" && $f <= $previous_f} {
            error "frequencies must rise: $previous_f then $f"
        }
        if {$g <= $target} {
            if {$previous_f eq ""} {
                return $f
            }
            set x0 [expr {log10($previous_f)}]
            set x1 [expr {log10($f)}]
            set y0 [expr {20 * log10($previous_g / $reference)}]
            set y1 [expr {$g > 0 ? 20 * log10($g / $reference) : -400.0}]
            set x [expr {$x0 + ($x1 - $x0) * (-10 * log10(2.0) - $y0) / ($y1 - $y0)}]
            return [expr {pow(10, $x)}]
        }
        set previous_f $f
        set previous_g $g
    }
    return ""
}

# pole and low-frequency gain of each group at one tuning voltage; an empty pole lies above the sweep
proc tuneport::point {path} {
    variable groups
    lassign [measure::read_columns $path [llength $groups]] frequencies low mid high
    set result {}
    foreach group $groups gains [list $low $mid $high] {
        dict set result $group [list [lindex $gains 0] [pole $frequencies $gains]]
    }
    dict set result top [lindex $frequencies end]
    return $result
}

proc print_tuneport {folder} {
    set groups $tuneport::groups
    set lowest {}
    set clamped 0
    foreach port [lsort -real -index 0 [tuneport::read_ports $folder]] {
        lassign $port tune file
        set result [tuneport::point [file join $folder $file]]
        set top [dict get $result top]
        set words {}
        foreach group $groups {
            lassign [dict get $result $group] gain pole
            if {$gain < $tuneport::follow_min} {
                incr clamped
                lappend words [format "%s clamped (gain %.4f)" $group $gain]
                continue
            }
            if {$pole eq ""} {
                set pole $top
                lappend words [format "%s above %.0f MHz (gain %.3f)" $group [expr {$top / 1e6}] $gain]
            } else {
                lappend words [format "%s %.4g MHz (gain %.3f)" $group [expr {$pole / 1e6}] $gain]
            }
            if {![dict exists $lowest $group] || $pole < [dict get $lowest $group]} {
                dict set lowest $group $pole
            }
        }
        puts [format "vtune %.2f V  %s" $tune [join $words ",  "]]
    }
    if {$lowest eq ""} {
        error "no group follows vtune at any point"
    }
    foreach group $groups {
        if {[dict exists $lowest $group]} {
            puts [format "pole_%s_mhz = %.5g" $group [expr {[dict get $lowest $group] / 1e6}]]
        } else {
            puts "group $group is clamped at every point"
        }
    }
    puts "clamped_entries = $clamped"
    puts [format "pole_min_mhz = %.5g" [expr {[tcl::mathfunc::min {*}[dict values $lowest]] / 1e6}]]
}

measure::main [info script] print_tuneport
