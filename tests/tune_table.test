package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts tune_table.tcl]
set cases [file join $root tests cases]

proc write_columns {path args} {
    set channel [open $path w]
    set time [lindex $args 0]
    for {set i 0} {$i < [llength $time]} {incr i} {
        set row {}
        foreach column [lrange $args 1 end] {
            lappend row [lindex $time $i] [lindex $column $i]
        }
        puts $channel $row
    }
    close $channel
}

# one tune point: a sine of the given frequency and swing, flat side columns
proc write_point {folder band tune frequency {swing 1.0}} {
    set time {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {65e-9 + $i * 2e-12}]
        lappend time $t
        lappend values [expr {$swing / 2.0 * sin(2 * acos(-1) * $frequency * $t)}]
    }
    set flat [lmap t $time {expr {0.0}}]
    set name tune_${band}_$tune.dat
    write_columns [file join $folder $name] $time $values $flat $flat $flat $flat $flat
    set channel [open [file join $folder points.txt] a]
    puts $channel "$band $tune $name 0.0 -200e6"
    close $channel
}

proc capture_output {command args} {
    rename ::puts ::plots_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::plots_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        set result [$command {*}$args]
    } finally {
        rename ::puts {}
        rename ::plots_real_puts ::puts
    }
    return [list $::captured $result]
}

test table-known {2.45, 2.42 and 2.40 GHz at 0.4, 0.9 and 1.4 V give -60 and -40 MHz/V} -body {
    set folder [makeDirectory table_known]
    write_point $folder 0 1.4 2.40e9
    write_point $folder 0 0.4 2.45e9 0.8
    write_point $folder 0 0.9 2.42e9
    set rows [tune_rows $folder]
    set result {}
    foreach row $rows {
        lassign $row band tune frequency swing kvco
        lappend result $tune [format %.3f [expr {$frequency / 1e9}]] [format %.2f $swing] [expr {$kvco eq "" ? "-" : [format %.1f [expr {$kvco / 1e6}]]}]
    }
    set result
} -result {0.4 2.450 0.80 - 0.9 2.420 1.00 -60.0 1.4 2.400 1.00 -40.0}

test table-bands-apart {the first point of each band has no slope from the band below} -body {
    set folder [makeDirectory table_bands]
    write_point $folder 7 0.4 2.70e9
    write_point $folder 0 0.4 2.30e9
    write_point $folder 7 1.4 2.60e9
    write_point $folder 0 1.4 2.20e9
    lmap row [tune_rows $folder] {list [lindex $row 0] [lindex $row 1] [expr {[lindex $row 4] eq "" ? "-" : round([lindex $row 4] / 1e6)}]}
} -result {{0 0.4 -} {0 1.4 -100} {7 0.4 -} {7 1.4 -100}}

test table-printed {the table prints GHz, Vpp and MHz/V} -body {
    set folder [makeDirectory table_printed]
    write_point $folder 0 0.4 2.45e9 0.8
    write_point $folder 0 0.9 2.42e9
    lassign [capture_output print_tune_table $folder] text failed
    list $failed [regexp {0\s+0\.90\s+2\.4200\s+1\.000\s+-60\.0} $text]
} -result {0 1}

test table-unsettled {a drifting point prints as unsettled and is counted} -body {
    set folder [makeDirectory table_unsettled]
    write_point $folder 0 0.4 2.45e9
    set time {}
    set values {}
    set phase 0.0
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {65e-9 + $i * 2e-12}]
        set phase [expr {$phase + 2 * acos(-1) * ($t < 80e-9 ? 2.40e9 : 2.41e9) * 2e-12}]
        lappend time $t
        lappend values [expr {sin($phase)}]
    }
    set flat [lmap t $time {expr {0.0}}]
    write_columns [file join $folder tune_0_0.9.dat] $time $values $flat $flat $flat $flat $flat
    set channel [open [file join $folder points.txt] a]
    puts $channel "0 0.9 tune_0_0.9.dat 0.0 -200e6"
    close $channel
    lassign [capture_output print_tune_table $folder] text failed
    list $failed [regexp {0\.90\s+unsettled} $text]
} -result {1 1}

test table-missing-folder {the script exits non-zero without a run folder} -body {
    exec tclsh [file join $root scripts tune_table.tcl] [file join $cases no_such_run]
} -returnCodes error -match glob -result {*missing*points.txt*}

test table-missing-point {a listed point without its waveform fails} -body {
    set folder [makeDirectory table_missing_point]
    write_point $folder 0 0.4 2.45e9
    set channel [open [file join $folder points.txt] a]
    puts $channel "0 0.9 tune_0_0.9.dat 0.0 -200e6"
    close $channel
    tune_rows $folder
} -returnCodes error -match glob -result {missing waveform*}

cleanupTests
