package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tuneport_post.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# one tuning point: single poles for the three groups on the deck's grid, 10 points a decade from 10 Hz
proc write_port {folder tune poles {gains {1.0 1.0 1.0}}} {
    set name tuneport_$tune.dat
    set channel [open [file join $folder $name] w]
    for {set i 0} {$i <= 90} {incr i} {
        set f [expr {10.0 * pow(10, $i / 10.0)}]
        set row {}
        foreach pole $poles gain $gains {
            lappend row $f [expr {$gain / sqrt(1 + pow($f / $pole, 2))}]
        }
        puts $channel $row
    }
    close $channel
    set channel [open [file join $folder ports.txt] a]
    puts $channel "$tune $name"
    close $channel
}

proc capture_output {command args} {
    rename ::puts ::tuneport_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::tuneport_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        $command {*}$args
    } finally {
        rename ::puts {}
        rename ::tuneport_real_puts ::puts
    }
    return $::captured
}

proc figure {text name} {
    if {![regexp "$name = (\[-0-9.e+\]+)" $text -> value]} {
        return ""
    }
    return $value
}

test pole-known {a single pole at 1 MHz reads 1 MHz, not 2 or 0.5} -body {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 90} {incr i} {
        set f [expr {10.0 * pow(10, $i / 10.0)}]
        lappend frequencies $f
        lappend gains [expr {0.5 / sqrt(1 + pow($f / 1e6, 2))}]
    }
    near [tuneport::pole $frequencies $gains] 1e6 0.03
} -result 1

test pole-above-sweep {a flat transfer has no pole inside the sweep} -body {
    tuneport::pole {10 100 1000} {1.0 1.0 0.99}
} -result {}

test pole-falling-order {frequencies out of order fail} -body {
    tuneport::pole {10 1000 100} {1.0 0.9 0.5}
} -returnCodes error -match glob -result {frequencies must rise*}

test tuneport-known {the lowest pole over groups and points, with each group's own} -body {
    set folder [makeDirectory tuneport_known]
    write_port $folder 0.4 {8e6 30e6 40e6}
    write_port $folder 1.4 {20e6 0.05e6 35e6}
    set text [capture_output print_tuneport $folder]
    list [near [figure $text pole_min_mhz] 0.05 0.03] [near [figure $text pole_low_mhz] 8 0.03] \
        [near [figure $text pole_mid_mhz] 0.05 0.03] [near [figure $text pole_high_mhz] 35 0.03]
} -result {1 1 1 1}

test tuneport-either-order {the lowest pole is found at the first point as well as at the last} -body {
    set first [makeDirectory tuneport_first]
    write_port $first 0.4 {0.2e6 30e6 40e6}
    write_port $first 1.4 {20e6 3e6 35e6}
    set second [makeDirectory tuneport_second]
    write_port $second 0.4 {20e6 3e6 35e6}
    write_port $second 1.4 {0.2e6 30e6 40e6}
    list [near [figure [capture_output print_tuneport $first] pole_min_mhz] 0.2 0.03] \
        [near [figure [capture_output print_tuneport $second] pole_min_mhz] 0.2 0.03]
} -result {1 1}

test tuneport-clamped {a group that follows vtune by less than 10% is printed as clamped and not counted} -body {
    set folder [makeDirectory tuneport_clamped]
    write_port $folder 0.4 {8e6 30e6 40e6}
    write_port $folder 1.4 {0.01e6 0.05e6 35e6} {0.001 0.5 1.0}
    set text [capture_output print_tuneport $folder]
    list [regexp {vtune 1.40 V  low clamped} $text] [figure $text clamped_entries] [near [figure $text pole_low_mhz] 8 0.03] [near [figure $text pole_min_mhz] 0.05 0.03]
} -result {1 1 1 1}

test tuneport-flat {a group with no pole in the sweep counts at the sweep's top} -body {
    set folder [makeDirectory tuneport_flat]
    write_port $folder 0.9 {1e12 1e12 1e12}
    set text [capture_output print_tuneport $folder]
    list [regexp {above 10000 MHz} $text] [near [figure $text pole_min_mhz] 1e4 1e-6]
} -result {1 1}

test tuneport-all-clamped {no group following vtune anywhere fails} -body {
    set folder [makeDirectory tuneport_all_clamped]
    write_port $folder 0.9 {1e6 1e6 1e6} {0.01 0.01 0.01}
    capture_output print_tuneport $folder
} -returnCodes error -match glob -result {no group follows vtune*}

test tuneport-missing-list {a folder without its list fails} -body {
    print_tuneport [makeDirectory tuneport_empty]
} -returnCodes error -match glob -result {missing*ports.txt}

test tuneport-garbled-list {a garbled list fails} -body {
    set folder [makeDirectory tuneport_garbled_list]
    file copy -force [file join $cases tuneport_bad_ports.txt] [file join $folder ports.txt]
    print_tuneport $folder
} -returnCodes error -match glob -result {*bad line*}

test tuneport-garbled-record {a record with a cut row fails} -body {
    set folder [makeDirectory tuneport_garbled_record]
    file copy -force [file join $cases tuneport_cut_row.dat] [file join $folder tuneport_0.4.dat]
    set channel [open [file join $folder ports.txt] w]
    puts $channel "0.4 tuneport_0.4.dat"
    close $channel
    print_tuneport $folder
} -returnCodes error -match glob -result {*expected 6 fields*}

cleanupTests
