package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts settle_table.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# a sine at frequency from first to stop in 5 ps steps; the integrator starts at start, dips by dip
# in its first 10 ns and then moves by move in a straight line from 65 to 80 ns
proc write_run {path frequency {start ""} {dip 0.0} {move 0.0} {first 0.0} {stop 12e-9}} {
    set channel [open $path w]
    for {set i 0} {$first + $i * 5e-12 <= $stop + 1e-15} {incr i} {
        set t [expr {$first + $i * 5e-12}]
        set row [list $t [expr {0.6 * sin(2 * acos(-1) * $frequency * $t)}]]
        if {$start ne ""} {
            set ramp [expr {min(1.0, max(0.0, ($t - 65e-9) / 15e-9))}]
            lappend row $t [expr {$start + $dip * min(1.0, $t / 10e-9) + $move * $ramp}]
        }
        puts $channel $row
    }
    close $channel
}

# one band settled at 0.65 V with 400 MHz/V; its check run dips by 1 mV and then moves by move (V)
# over the record, which reads as two thirds of move between the record's first and last 5 ns
proc write_band {folder code {move 0.0003} {settled 0.65} {means {0.640 0.645 0.6475}}} {
    set low [expr {$settled - 0.01}]
    set high [expr {$settled + 0.01}]
    write_run [file join $folder settle_${code}_fine0.dat] [expr {2.36e9 - 4e6}]
    write_run [file join $folder settle_${code}_fine1.dat] [expr {2.36e9 + 4e6}]
    write_text [file join $folder settle_${code}_fine.txt] "\n$low 1e-7 settle_${code}_fine0.dat\n$high -1e-7 settle_${code}_fine1.dat"
    write_text [file join $folder settle_${code}_free.txt] "$means $settled"
    write_run [file join $folder settle_$code.dat] 2.36e9 $settled -0.001 $move 50e-9 80e-9
    set channel [open [file join $folder points.txt] a]
    puts $channel "$code $settled 1 settle_$code.dat settle_${code}_fine.txt"
    close $channel
}

proc write_corner {folder index} {
    write_text [file join $folder corner.txt] $index
    write_text [file join $folder cells.spice] "* The cells of bench settle"
}

proc capture_output {command args} {
    rename ::puts ::settle_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::settle_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        $command {*}$args
    } finally {
        rename ::puts {}
        rename ::settle_real_puts ::puts
    }
    return $::captured
}

test settle-known {8 MHz over 20 mV is 400 MHz/V, a 0.2 mV move is 0.08 MHz, and a 0.85 mV dip starts 0.85 mV higher} -body {
    set folder [makeDirectory settle_known]
    write_band $folder 0
    set text [capture_output print_settle $folder]
    regexp {slope_band0_mhz_per_v = ([0-9.]+)} $text -> slope
    regexp {record_move_max_mhz = ([0-9.]+)} $text -> move
    set run [lindex [settle::entries $folder] 0]
    list [regexp {vint_band0_v = 0.6500} $text] [near $slope 400.0 0.05] [near $move 0.08 0.0005] [regexp {unsettled_bands = 0} $text] \
        [near [dict get $run start] 0.65085 0.00002] [dict get $run converged]
} -result {1 1 1 1 1 1}

test settle-not-converged {a free run that still moves without an exponential approach is not taken} -body {
    set folder [makeDirectory settle_not_converged]
    write_band $folder 0 0.0001 0.6475 {0.6425 0.645 0.6475}
    set text [capture_output print_settle $folder]
    list [regexp {not converged} $text] [regexp {unsettled_bands = 1} $text]
} -result {1 1}

test settle-check-unsteady {a check run whose two windows differ by 2 MHz keeps its entry and marks it not settled} -body {
    set folder [makeDirectory settle_unsteady]
    write_band $folder 0
    # the last 5 ns run 2 MHz faster than the 5 ns before them
    set path [file join $folder settle_0.dat]
    set channel [open $path w]
    set phase 0.0
    for {set i 0} {50e-9 + $i * 5e-12 <= 80e-9 + 1e-15} {incr i} {
        set t [expr {50e-9 + $i * 5e-12}]
        set frequency [expr {$t < 75e-9 ? 2.36e9 : 2.362e9}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * 5e-12}]
        puts $channel [list $t [expr {0.6 * sin($phase)}] $t 0.649]
    }
    close $channel
    set text [capture_output print_settle $folder]
    set run [lindex [settle::entries $folder] 0]
    list [dict get $run steady] [dict get $run ok] [regexp {unsettled_bands = 1} $text] [regexp {vint_band0_v = 0.6500} $text]
} -result {0 0 1 1}

test settle-either-order {the larger drift is found in either band, whatever its sign} -body {
    set first [makeDirectory settle_first]
    write_band $first 0 -0.00075
    write_band $first 7 0.00015
    set second [makeDirectory settle_second]
    write_band $second 0 0.00015
    write_band $second 7 -0.00075
    set result {}
    foreach folder [list $first $second] {
        set text [capture_output print_settle $folder]
        regexp {record_move_max_mhz = ([0-9.]+)} $text -> move
        lappend result [near $move 0.2 0.0005] [regexp {unsettled_bands = 1} $text]
    }
    set result
} -result {1 1 1 1}

test settle-bad-means {a free-run mean that was not measured fails} -body {
    set folder [makeDirectory settle_bad_means]
    write_band $folder 0
    write_text [file join $folder settle_0_free.txt] "0.640 -1 0.6475 0.65"
    settle::entries $folder
} -returnCodes error -match glob -result {*was not measured}

test settle-wrong-start {a check run that did not start at the settled voltage fails} -body {
    set folder [makeDirectory settle_wrong_start]
    write_band $folder 0
    write_text [file join $folder settle_0_free.txt] "0.640 0.645 0.6475 0.66"
    settle::entries $folder
} -returnCodes error -match glob -result {*not at the settled*}

test settle-garbled {a garbled band list fails} -body {
    set folder [makeDirectory settle_garbled]
    file copy -force [file join $cases settle_bad_points.txt] [file join $folder points.txt]
    settle::read_list $folder
} -returnCodes error -match glob -result {*bad line*}

test settle-missing-fine {a missing held run fails} -body {
    set folder [makeDirectory settle_missing_fine]
    write_band $folder 0
    file delete [file join $folder settle_0_fine1.dat]
    settle::entries $folder
} -returnCodes error -match glob -result {missing waveform*}

test table-known {tt band 0 and ss_hot band 7 land at entries 0 and 23} -body {
    set tt [makeDirectory tt]
    write_corner $tt 0
    write_band $tt 0
    set hot [makeDirectory ss_hot]
    write_corner $hot 2
    write_band $hot 7 0.0003 0.8123 {0.8023 0.8073 0.8098}
    lassign [settle::table [list $tt $hot]] text unsettled
    regexp {compose vint_table values ([^\n]*)} $text -> starts
    regexp {compose vint_settled_table values ([^\n]*)} $text -> voltages
    regexp {compose vint_slope_table values ([^\n]*)} $text -> slopes
    set starts [string map {( "" ) ""} $starts]
    set voltages [string map {( "" ) ""} $voltages]
    set slopes [string map {( "" ) ""} $slopes]
    list [string match "* generated by scripts/settle_table.tcl*" $text] [llength $voltages] [lindex $voltages 0] [lindex $voltages 23] \
        [lindex $voltages 1] [lindex $starts 0] [lindex $starts 23] [expr {round([lindex $slopes 23] / 1e6)}] $unsettled
} -result {1 180 0.65000 0.81230 -1 0.65085 0.81315 400 {}}

test table-rail-points {the rails bench's points, codes 8 to 11, land after every corner's band codes} -body {
    set tt [makeDirectory tt_only_code_9.0]
    write_corner $tt 0
    write_band $tt 9 0.0003 0.7010 {0.6910 0.6960 0.6985}
    set hot [makeDirectory ss_hot_only_code_10.0]
    write_corner $hot 2
    write_band $hot 10 0.0003 0.6020 {0.5920 0.5970 0.5995}
    lassign [settle::table [list $tt $hot]] text unsettled
    regexp {let rail_entry_base = ([0-9]+)} $text -> base
    regexp {compose vint_settled_table values ([^\n]*)} $text -> voltages
    set voltages [string map {( "" ) ""} $voltages]
    list $base [lindex $voltages [expr {$base + 1}]] [lindex $voltages [expr {$base + 10}]] [lindex $voltages 9] \
        [regexp {band 0 at vtune vdd \(code 9\)} $text] [regexp {band 7 at vtune 0 V \(code 10\)} $text]
} -result {120 0.70100 0.60200 -1 1 1}

test table-negative {a missing entry and a negative slope stay apart from the value before them} -body {
    set folder [makeDirectory ss_cold]
    write_corner $folder 1
    write_band $folder 0
    set text [lindex [settle::table [list $folder]] 0]
    regexp {compose vint_slope_table values ([^\n]*)} $text -> slopes
    regexp {compose vint_table values ([^\n]*)} $text -> starts
    list [lrange $starts 7 9] [string match {(4*e+08)} [lindex $slopes 8]]
} -result {{(-1) (0.65085) (-1)} 1}

test table-unsettled {an unsettled entry is written and listed} -body {
    set folder [makeDirectory ff_cold]
    write_corner $folder 3
    write_band $folder 0 0.0015
    lassign [settle::table [list $folder]] text unsettled
    list [llength $unsettled] [lindex $unsettled 0] [regexp {not settled} $text]
} -result {1 {ff_cold band 0} 1}

test table-wrong-folder {a folder whose name is not its corner fails} -body {
    set folder [makeDirectory ff_hot]
    write_corner $folder 0
    write_band $folder 0
    settle::table [list $folder]
} -returnCodes error -match glob -result {*corner index 0 is tt, not ff_hot}

test table-one-code {runs of one band code each join into one corner, and a foreign folder name fails} -body {
    set zero [makeDirectory tt_only_code_0.0]
    write_corner $zero 0
    write_band $zero 0
    set seven [makeDirectory tt_only_code_7.0]
    write_corner $seven 0
    write_band $seven 7
    lassign [settle::table [list $zero $seven]] text unsettled
    regexp {compose vint_settled_table values ([^\n]*)} $text -> voltages
    set voltages [string map {( "" ) ""} $voltages]
    set wrong [makeDirectory ss_hot_only_code_0.0]
    write_corner $wrong 0
    write_band $wrong 0
    list [lindex $voltages 0] [lindex $voltages 7] [catch {settle::table [list $wrong]} message] [string match "*is tt, not ss_hot_only_code_0.0" $message]
} -result {0.65000 0.65000 1 1}

test table-twice {the same corner given twice fails} -body {
    set folder [makeDirectory sf]
    write_corner $folder 11
    write_band $folder 0
    settle::table [list $folder $folder]
} -returnCodes error -match glob -result {corner sf band * given twice}

test table-garbled-corner {a garbled corner index fails} -body {
    set folder [makeDirectory fs]
    write_text [file join $folder corner.txt] "twelve"
    settle::table [list $folder]
} -returnCodes error -match glob -result {*unknown corner index*}

cleanupTests
