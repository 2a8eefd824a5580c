package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts tune_post.tcl]
source [file join $root scripts startup_post.tcl]
source [file join $root scripts tail_post.tcl]
source [file join $root scripts bias_post.tcl]
source [file join $root scripts bandstep_post.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory measure_scratch]

proc sine {frequency amplitude stop {step 2e-12}} {
    set time {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend time $t
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $frequency * $t)}]
    }
    return [list $time $values]
}

proc write_columns {path args} {
    set channel [open $path w]
    set time [lindex $args 0]
    set count [llength $time]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column [lrange $args 1 end] {
            lappend row [lindex $time $i] [lindex $column $i]
        }
        puts $channel $row
    }
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# frequency

test frequency-known {2.4 GHz sine reads 2.4 GHz, not twice or half} -body {
    lassign [sine 2.4e9 0.5 20e-9] time values
    near [measure::settled_frequency $time $values] 2.4e9 1e5
} -result 1

test frequency-not-settled {a drift of 2 MHz between windows fails the point} -body {
    set time {}
    set values {}
    set phase 0.0
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 2e-12}]
        set frequency [expr {$t < 15e-9 ? 2.400e9 : 2.402e9}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * 2e-12}]
        lappend time $t
        lappend values [expr {sin($phase)}]
    }
    measure::settled_frequency $time $values
} -returnCodes error -match glob -result {not settled*}

test frequency-too-short {a record shorter than two windows fails} -body {
    lassign [sine 2.4e9 0.5 6e-9] time values
    measure::settled_frequency $time $values
} -returnCodes error -match glob -result {record shorter*}

test crossings-rising-only {falling crossings are not counted} -body {
    measure::rising_crossings {0 1 2 3 4} {1 -1 1 -1 1}
} -result {1.5 3.5}

# amplitude and averages

test swing-known {peak to peak of a 0.5 V sine is 1.0 V} -body {
    lassign [sine 2.4e9 0.5 10e-9] time values
    near [measure::peak_to_peak $time $values 0 10e-9] 1.0 1e-3
} -result 1

test average-ramp {average of a ramp over its second half} -body {
    measure::average {0 1 2 3 4} {0 1 2 3 4} 2 4
} -result 3.0

test average-empty {an empty window fails} -body {
    measure::average {0 1 2} {0 1 2} 5 6
} -returnCodes error -match glob -result {no samples*}

test deviation-either-sign {the largest distance from a reference, below or above it} -body {
    list [measure::largest_deviation {0 1 2 3} {0.60 0.62 0.55 0.60} 0.6 0 3] [measure::largest_deviation {0 1 2 3} {0.60 0.55 0.62 0.60} 0.6 0 3]
} -result {0.04999999999999993 0.04999999999999993}

test deviation-empty {a window without samples fails} -body {
    measure::largest_deviation {0 1 2} {0 1 2} 0 5 6
} -returnCodes error -match glob -result {no samples*}

test amplitudes-stopped {1 ns windows of a sine that stops for 3 ns read its amplitude, then zero, then its amplitude} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend time $t
        lappend values [expr {($t >= 3e-9 && $t < 6e-9 ? 0.0 : 0.5) * sin(2 * acos(-1) * 2.4e9 * $t)}]
    }
    set result {}
    foreach {begin amplitude} [measure::amplitudes $time $values 1e-9] {
        lappend result [expr {round($amplitude * 100) / 100.0}]
    }
    set result
} -result {0.5 0.5 0.5 0.0 0.0 0.0 0.5 0.5}

test t90-to-given {t90 against a given final amplitude, not the record's own} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 50000} {incr i} {
        set t [expr {$i * 4e-12}]
        set envelope [expr {$t < 20e-9 ? 0.0 : 1.0 * (1 - exp(-($t - 20e-9) / 20e-9))}]
        lappend time $t
        lappend values [expr {$envelope * sin(2 * acos(-1) * 2.4e9 * $t)}]
    }
    list [near [measure::t90_to $time $values 20e-9 0.5] [expr {-20e-9 * log(1 - 0.45)}] 0.3e-9] \
        [near [measure::t90_to $time $values 20e-9 1.0] [expr {20e-9 * log(10)}] 0.3e-9]
} -result {1 1}

# kvco

test kvco-ratio-known {slopes -200, -120, -80, -40 MHz/V give 5} -body {
    near [measure::kvco_ratio {0.4 0.65 0.9 1.15 1.4} {2.500e9 2.450e9 2.420e9 2.400e9 2.390e9}] 5.0 1e-9
} -result 1

test kvco-ratio-reversed {the same slopes in the other order give 5} -body {
    near [measure::kvco_ratio {0.4 0.65 0.9 1.15 1.4} {2.500e9 2.490e9 2.470e9 2.440e9 2.390e9}] 5.0 1e-9
} -result 1

test kvco-wrong-sign {a rising segment fails the ratio} -body {
    measure::kvco_ratio {0.4 0.65 0.9} {2.50e9 2.49e9 2.495e9}
} -result 999

test kvco-zero {a flat segment fails the ratio} -body {
    measure::kvco_ratio {0.4 0.65 0.9} {2.50e9 2.50e9 2.49e9}
} -result 999

test kvco-order {tuning voltages out of order fail} -body {
    measure::kvco_slopes {0.9 0.4} {2.4e9 2.5e9}
} -returnCodes error -match glob -result {tuning voltages must rise*}

# start-up

# 1 GHz sine, 20 ps samples, whose amplitude follows a command of time
proc stepped_sine {stop amplitude} {
    set time {}
    set values {}
    for {set i 0} {$i * 20e-12 <= $stop} {incr i} {
        set t [expr {$i * 20e-12}]
        lappend time $t
        lappend values [expr {[apply $amplitude $t] * sin(2 * acos(-1) * 1e9 * $t)}]
    }
    return [list $time $values]
}

test swing-after-rise-known {a dip from 1.0 to 0.6 Vpp between 200 and 300 ns reads 0.6 Vpp from 200 ns} -body {
    lassign [stepped_sine 500e-9 {t {expr {$t >= 200e-9 && $t < 300e-9 ? 0.3 : 0.5}}}] time values
    lassign [measure::swing_after_rise $time $values 0 20e-9 0.8] swing at
    list [near $swing 0.6 0.002] [near $at 200e-9 1e-12]
} -result {1 1}

test swing-after-rise-early {windows before the first rise are left out} -body {
    lassign [stepped_sine 500e-9 {t {expr {$t < 100e-9 ? 0.2 : 0.5}}}] time values
    near [lindex [measure::swing_after_rise $time $values 0 20e-9 0.8] 0] 1.0 0.002
} -result 1

test swing-after-rise-never {a swing that never reaches the rise fails} -body {
    lassign [stepped_sine 500e-9 {t {expr {0.3}}}] time values
    measure::swing_after_rise $time $values 0 20e-9 0.8
} -returnCodes error -result {the swing never reached 0.8}

test t90-known {exponential settling with tau 20 ns reaches 90% after 46 ns} -body {
    set time {}
    set values {}
    set enable 20e-9
    for {set i 0} {$i <= 100000} {incr i} {
        set t [expr {$i * 4e-12}]
        set envelope [expr {$t < $enable ? 0.0 : 0.6 * (1 - exp(-($t - $enable) / 20e-9))}]
        lappend time $t
        lappend values [expr {$envelope * sin(2 * acos(-1) * 2.4e9 * $t)}]
    }
    lassign [measure::t90 $time $values $enable 350e-9] delay amplitude
    list [near $delay [expr {20e-9 * log(10)}] 0.5e-9] [near $amplitude 0.6 2e-3]
} -result {1 1}

test t90-never {an amplitude that collapses never reaches 90% after enable} -body {
    measure::t90 {0 1 2 3 4 5 6 7 8 9} {0 0 0 0 0 0.1 -0.1 0.1 -0.1 0.1} 10 4
} -returnCodes error -match glob -result {*}

test edge-rising {the enable edge is the rising one at half supply} -body {
    measure::edge_time {0 1 2 3 4} {1.8 0 0 1.8 1.8} 0.9
} -result 2.5

test settle-time {a step that overshoots settles when it stays within 10%} -body {
    measure::settle_time {0 1 2 3 4 5} {0 1.5 0.8 1.05 1.0 1.0} 0 0.1
} -result 3

# files

test file-missing {a missing waveform fails} -body {
    measure::read_columns [file join $cases no_such.dat] 1
} -returnCodes error -match glob -result {missing waveform*}

test file-garbled {a field that is no number fails} -body {
    measure::read_columns [file join $cases garbled.dat] 1
} -returnCodes error -match glob -result {*not a number*}

test file-short-row {a row with missing fields fails} -body {
    measure::read_columns [file join $cases short_row.dat] 2
} -returnCodes error -match glob -result {*expected 4 fields*}

test points-garbled {a garbled points list fails} -body {
    file copy -force [file join $cases bad_points.txt] [file join $scratch points.txt]
    read_points $scratch
} -returnCodes error -match glob -result {*bad line*}

# bench figures

proc capture_output {command args} {
    set buffer {}
    rename ::puts ::measure_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::measure_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        $command {*}$args
    } finally {
        rename ::puts {}
        rename ::measure_real_puts ::puts
    }
    return $::captured
}


# two points of a band; the integrator starts at 0.6 V and moves by drift (V) in a straight line over the record
proc write_band {folder band highest lowest {stress {1.2 1.2}} {drift {0 0}} {slope -200e6} {swings {0.4 0.4}}} {
    set channel [open [file join $folder points.txt] a]
    foreach tune {0.4 1.4} frequency [list $highest $lowest] peak $stress move $drift amplitude $swings {
        lassign [sine $frequency $amplitude 20e-9] time values
        set supply [lmap t $time {expr {-3.0e-3}}]
        set oxide [lmap t $time {expr {$peak * abs(sin(2 * acos(-1) * 2.4e9 * $t))}}]
        set rail [lmap t $time {expr {1.8 + 0.02 * sin(2 * acos(-1) * 4.8e9 * $t)}}]
        set leak [lmap t $time {expr {$tune > 1.0 ? -2.5e-6 : 0.0}}]
        set integrator [lmap t $time {expr {0.6 + $move * $t / 20e-9}}]
        set name tune_${band}_$tune.dat
        write_columns [file join $folder $name] $time $values $supply $oxide $rail $leak $integrator
        puts $channel "$band $tune $name 0.6 $slope"
    }
    close $channel
}

test bands-overlap {band 0 tops at 2.35 GHz and band 1 starts at 2.34 GHz: 10 MHz} -body {
    set folder [makeDirectory overlap_positive]
    write_band $folder 0 2.35e9 2.30e9
    write_band $folder 1 2.39e9 2.34e9
    lindex [split [string trim [capture_output print_bands $folder]] \n] end
} -result {overlap_min_mhz = 10.000}

test bands-overlap-value {overlap is positive when bands overlap and negative with a gap} -body {
    set folder [makeDirectory overlap_both]
    write_band $folder 0 2.35e9 2.30e9
    write_band $folder 1 2.39e9 2.34e9
    write_band $folder 2 2.45e9 2.40e9
    set lines [split [string trim [capture_output print_bands $folder]] \n]
    lindex $lines end
} -result {overlap_min_mhz = -10.000}

test tune-figures {tune prints the lowest and highest frequency and the supply current} -body {
    set folder [makeDirectory tune_figures]
    write_band $folder 0 2.35e9 2.30e9
    write_band $folder 7 2.70e9 2.62e9
    set text [capture_output print_tune $folder]
    list [regexp {f_min_ghz = 2.3000} $text] [regexp {f_max_ghz = 2.7000} $text] [regexp {idd_max_ma = 3.0000} $text] [regexp {swing_min_vpp = 0.80} $text] [regexp {ripple_max_mv = 40.0} $text] [regexp {vtune_current_max_ua = 2.5000} $text]
} -result {1 1 1 1 1 1}

test rails-no-kvco {rail points print the summary and no kvco ratio} -body {
    set folder [makeDirectory rails_points]
    write_band $folder 0 2.35e9 2.30e9 {1.95 1.20}
    write_band $folder 7 2.70e9 2.62e9 {1.10 1.30}
    set text [capture_output print_points $folder]
    list [regexp {vox_max_v = 1.95} $text] [regexp {failed_points = 0} $text] [regexp {kvco} $text]
} -result {1 1 0}

test tune-oxide {the largest oxide voltage over the points, wherever it is} -body {
    set first [makeDirectory oxide_first]
    write_band $first 0 2.35e9 2.30e9 {1.95 1.20}
    write_band $first 7 2.70e9 2.62e9 {1.10 1.30}
    set second [makeDirectory oxide_second]
    write_band $second 0 2.35e9 2.30e9 {1.20 1.10}
    write_band $second 7 2.70e9 2.62e9 {1.30 1.95}
    list [regexp {vox_max_v = 1.95} [capture_output print_tune $first]] [regexp {vox_max_v = 1.95} [capture_output print_tune $second]]
} -result {1 1}

test bands-stress {off-state stress comes from odd codes and on-state from even ones} -body {
    set folder [makeDirectory bands_stress]
    write_band $folder 0 2.35e9 2.30e9 {1.50 1.70}
    write_band $folder 1 2.39e9 2.34e9 {1.90 1.40}
    write_band $folder 2 2.45e9 2.38e9 {1.20 1.60}
    write_band $folder 3 2.50e9 2.43e9 {1.30 1.95}
    set text [capture_output print_bands $folder]
    list [regexp {vgd_off_max_v = 1.95} $text] [regexp {vgd_on_max_v = 1.70} $text]
} -result {1 1}

test bands-swing {the bands print the smallest and largest swing over their points} -body {
    set folder [makeDirectory bands_swing]
    write_band $folder 0 2.35e9 2.30e9
    write_band $folder 1 2.39e9 2.34e9
    set text [capture_output print_bands $folder]
    list [regexp {swing_min_vpp = 0.80} $text] [regexp {swing_max_vpp = 0.80} $text]
} -result {1 1}

test tune-failed-point {a point that does not settle is counted and its band has no ratio} -body {
    set folder [makeDirectory tune_failed]
    write_band $folder 0 2.35e9 2.30e9
    write_band $folder 7 2.70e9 2.62e9
    set time {}
    set values {}
    set phase 0.0
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 2e-12}]
        set phase [expr {$phase + 2 * acos(-1) * ($t < 15e-9 ? 2.70e9 : 2.71e9) * 2e-12}]
        lappend time $t
        lappend values [expr {sin($phase)}]
    }
    set flat [lmap t $time {expr {0.0}}]
    set integrator [lmap t $time {expr {0.6}}]
    write_columns [file join $folder tune_7_0.4.dat] $time $values $flat $flat $flat $flat $integrator
    set text [capture_output print_tune $folder]
    list [regexp {failed_points = 1} $text] [regexp {kvco_ratio_high =} $text] [regexp {kvco_ratio_low =} $text]
} -result {1 0 1}

# integrator drift

test drift-known {2 mV at 200 MHz/V is 0.4 MHz and passes, 3 mV is 0.6 MHz and fails} -body {
    set folder [makeDirectory drift_known]
    write_band $folder 0 2.35e9 2.30e9 {1.2 1.2} {0.002 -0.003}
    set text [capture_output print_points $folder]
    list [regexp {failed_points = 1} $text] [regexp {drift_max_mhz = 0.6000} $text] \
        [regexp {band 0 vtune 0.40 V  2.3500 GHz.*drift 0.400 MHz} $text] \
        [regexp {band 0 vtune 1.40 V failed: integrator drift 3.00 mV, 0.600 MHz} $text]
} -result {1 1 1 1}

test drift-either-order {the larger drift is taken wherever it is, whatever its sign} -body {
    set first [makeDirectory drift_first]
    write_band $first 0 2.35e9 2.30e9 {1.2 1.2} {-0.001 0.0005}
    write_band $first 7 2.70e9 2.62e9 {1.2 1.2} {0.0002 0.0}
    set second [makeDirectory drift_second]
    write_band $second 0 2.35e9 2.30e9 {1.2 1.2} {0.0002 0.0}
    write_band $second 7 2.70e9 2.62e9 {1.2 1.2} {0.0005 -0.001}
    list [regexp {drift_max_mhz = 0.2000} [capture_output print_points $first]] [regexp {drift_max_mhz = 0.2000} [capture_output print_points $second]]
} -result {1 1}

test drift-slope-sign {a positive slope converts the drift the same way} -body {
    set folder [makeDirectory drift_slope_sign]
    write_band $folder 0 2.35e9 2.30e9 {1.2 1.2} {0.002 0.0} 200e6
    regexp {drift_max_mhz = 0.4000} [capture_output print_points $folder]
} -result 1

test drift-no-entry {a point with no settled start voltage fails} -body {
    set folder [makeDirectory drift_no_entry]
    write_band $folder 0 2.35e9 2.30e9
    set channel [open [file join $folder points.txt] w]
    puts $channel "0 0.4 tune_0_0.4.dat -1 0"
    puts $channel "0 1.4 tune_0_1.4.dat 0.6 -200e6"
    close $channel
    set text [capture_output print_points $folder]
    list [regexp {failed_points = 1} $text] [regexp {vtune 0.40 V failed: no settled integrator voltage} $text]
} -result {1 1}

test drift-old-points {a points list without start voltage and slope fails} -body {
    set folder [makeDirectory drift_old_points]
    write_band $folder 0 2.35e9 2.30e9
    set channel [open [file join $folder points.txt] w]
    puts $channel "0 0.4 tune_0_0.4.dat"
    close $channel
    read_points $folder
} -returnCodes error -match glob -result {*bad line*}

test drift-no-integrator {a record without the integrator column fails} -body {
    set folder [makeDirectory drift_no_column]
    lassign [sine 2.4e9 0.4 20e-9] time values
    write_columns [file join $folder tune_0_0.4.dat] $time $values $values $values $values $values
    measure_point $folder tune_0_0.4.dat 0.6 -200e6
} -returnCodes error -match glob -result {*expected 12 fields*}

test swing-bounds {the smallest and largest swing over the points, in either order} -body {
    set first [makeDirectory swing_first]
    write_band $first 0 2.35e9 2.30e9 {1.2 1.2} {0 0} -200e6 {0.55 0.9}
    write_band $first 7 2.70e9 2.62e9 {1.2 1.2} {0 0} -200e6 {0.7 0.8}
    set second [makeDirectory swing_second]
    write_band $second 0 2.35e9 2.30e9 {1.2 1.2} {0 0} -200e6 {0.8 0.7}
    write_band $second 7 2.70e9 2.62e9 {1.2 1.2} {0 0} -200e6 {0.9 0.55}
    set result {}
    foreach folder [list $first $second] {
        set text [capture_output print_points $folder]
        lappend result [regexp {swing_min_vpp = 1.100} $text] [regexp {swing_max_vpp = 1.800} $text]
    }
    set result
} -result {1 1 1 1}

test tail-change {1.9, 2.0 and 2.1 mA over the steps is a 10% change} -body {
    set folder [makeDirectory tail_change]
    set time {}
    set differential {}
    set current {}
    for {set i 0} {$i <= 3600} {incr i} {
        set t [expr {$i * 50e-12}]
        lappend time $t
        lappend differential [expr {0.5 * sin(2 * acos(-1) * 2.4e9 * $t)}]
        lappend current [expr {$t < 60.5e-9 ? 1.9e-3 : ($t < 120.5e-9 ? 2.0e-3 : 2.1e-3)}]
    }
    write_columns [file join $folder tail.dat] $time $differential $current
    set text [capture_output print_tail $folder]
    regexp {change_pct = ([0-9.]+)} $text -> value
    near $value 10.0 0.01
} -result 1

test tail-steps {the low and high steps are printed in their own order} -body {
    set folder [makeDirectory tail_steps]
    set time {}
    set differential {}
    set current {}
    for {set i 0} {$i <= 3600} {incr i} {
        set t [expr {$i * 50e-12}]
        lappend time $t
        lappend differential [expr {0.5 * sin(2 * acos(-1) * 2.4e9 * $t)}]
        lappend current [expr {$t < 60.5e-9 ? 2.1e-3 : ($t < 120.5e-9 ? 2.0e-3 : 1.8e-3)}]
    }
    write_columns [file join $folder tail.dat] $time $differential $current
    set text [capture_output print_tail $folder]
    regexp {tail_1v62_ma = ([0-9.]+)} $text -> low
    regexp {tail_1v98_ma = ([0-9.]+)} $text -> high
    list [near $low 2.1 0.001] [near $high 1.8 0.001]
} -result {1 1}

test bias-start {power-up with tau 10 ns and enable with tau 20 ns: t_start is 46 ns} -body {
    set folder [makeDirectory bias_start]
    set time {}
    set current {}
    set enable {}
    set rail {}
    set kick {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 100e-12}]
        set supply [expr {$t < 100e-9 ? 1.8 * $t / 100e-9 : 1.8}]
        set pin [expr {$t < 100e-9 ? $supply : ($t < 300e-9 ? 1.8 : ($t < 300.5e-9 ? 1.8 - 1.8 * ($t - 300e-9) / 0.5e-9 : ($t < 400e-9 ? 0.0 : 1.8)))}]
        if {$t < 90e-9} {
            set value 0.0
        } elseif {$t < 300e-9} {
            set value [expr {0.3e-3 * (1 - exp(-($t - 90e-9) / 10e-9))}]
        } elseif {$t < 400e-9} {
            set value 0.0
        } else {
            set value [expr {0.3e-3 * (1 - exp(-($t - 400e-9) / 20e-9))}]
        }
        lappend time $t
        lappend current $value
        lappend enable $pin
        lappend rail $supply
        lappend kick [expr {($t > 90e-9 && $t < 110e-9) || ($t > 400e-9 && $t < 420e-9) ? 0.9 : ($t > 580e-9 ? 0.02 : 0.01)}]
    }
    write_columns [file join $folder bias.dat] $time $current $enable $rail $kick
    set text [capture_output print_bias $folder 1.8]
    regexp {t_power_ns = ([0-9.]+)} $text -> power
    regexp {t_start_ns = ([0-9.]+)} $text -> start
    regexp {kick_gate_v = ([0-9.]+)} $text -> kick
    list [near $power [expr {10 * log(10)}] 0.2] [near $start [expr {20 * log(10)}] 0.2] $kick
} -result {1 1 0.0200}

test bias-kick-held {a start-up gate still high before en falls is reported} -body {
    set folder [makeDirectory bias_kick_held]
    set time {}
    set current {}
    set enable {}
    set rail {}
    set kick {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 100e-12}]
        set supply [expr {$t < 100e-9 ? 1.8 * $t / 100e-9 : 1.8}]
        set pin [expr {$t < 100e-9 ? $supply : ($t < 300e-9 ? 1.8 : ($t < 300.5e-9 ? 1.8 - 1.8 * ($t - 300e-9) / 0.5e-9 : ($t < 400e-9 ? 0.0 : 1.8)))}]
        set value [expr {$t < 90e-9 || ($t >= 300e-9 && $t < 400e-9) ? 0.0 : 0.3e-3}]
        lappend time $t
        lappend current $value
        lappend enable $pin
        lappend rail $supply
        lappend kick [expr {$t > 250e-9 && $t < 300e-9 ? 0.7 : 0.0}]
    }
    write_columns [file join $folder bias.dat] $time $current $enable $rail $kick
    regexp {kick_gate_v = ([0-9.]+)} [capture_output print_bias $folder 1.8] -> held
    set held
} -result {0.7000}

test bias-no-start {a bias that stays near zero after enable counts as the whole record} -body {
    set folder [makeDirectory bias_no_start]
    set time {}
    set current {}
    set enable {}
    set rail {}
    set kick {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 100e-12}]
        set supply [expr {$t < 100e-9 ? 1.8 * $t / 100e-9 : 1.8}]
        set pin [expr {$t < 100e-9 ? $supply : ($t < 300e-9 ? 1.8 : ($t < 300.5e-9 ? 1.8 - 1.8 * ($t - 300e-9) / 0.5e-9 : ($t < 400e-9 ? 0.0 : 1.8)))}]
        lappend time $t
        lappend current [expr {$t < 90e-9 || ($t >= 300e-9 && $t < 400e-9) ? 0.0 : ($t < 300e-9 ? 0.3e-3 : 1e-12)}]
        lappend enable $pin
        lappend rail $supply
        lappend kick 0.0
    }
    write_columns [file join $folder bias.dat] $time $current $enable $rail $kick
    regexp {t_start_ns = ([0-9.]+)} [capture_output print_bias $folder 1.8] -> start
    expr {$start > 190}
} -result 1

test bias-missing {a bias record without the supply column fails} -body {
    set folder [makeDirectory bias_missing]
    write_columns [file join $folder bias.dat] {0 1e-9 2e-9} {0 1 2} {0 1 2}
    print_bias $folder 1.8
} -returnCodes error -match glob -result {*expected 8 fields*}

test entry-missing-supply {a start-up script run without its supply fails} -body {
    set saved [array get ::env]
    unset -nocomplain ::env(SIGNOFF_VDD)
    set ::env(SIGNOFF_DIR) [makeDirectory entry_missing]
    try {
        exec tclsh [file join $root scripts startup_post.tcl]
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_VDD is not set*}

test entry-missing-record {a tail script run on an empty folder fails} -body {
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) [makeDirectory entry_empty]
    try {
        exec tclsh [file join $root scripts tail_post.tcl]
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*missing waveform*}

# pushing

proc write_tail {path frequencies {stop 180e-9} {drift 0.0}} {
    set time {}
    set differential {}
    set current {}
    set phase 0.0
    set step 10e-12
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set index [expr {$t < 60.5e-9 ? 0 : ($t < 120.5e-9 ? 1 : 2)}]
        set frequency [expr {[lindex $frequencies $index] + $drift * $t / 1e-9}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        lappend time $t
        lappend differential [expr {0.8 * sin($phase)}]
        lappend current [expr {$index == 0 ? 3.9e-3 : ($index == 1 ? 4.0e-3 : 4.1e-3)}]
    }
    write_columns $path $time $differential $current
}

test tail-pushing {2210, 2206 and 2202 MHz at 1.62, 1.80 and 1.98 V give -22.22 MHz/V} -body {
    set folder [makeDirectory tail_pushing]
    write_tail [file join $folder tail.dat] {2.210e9 2.206e9 2.202e9}
    set text [capture_output print_tail $folder]
    regexp {pushing_mhz_per_v = (-?[0-9.]+)} $text -> slope
    regexp {f_1v62_mhz = ([0-9.]+)} $text -> low
    regexp {f_1v98_mhz = ([0-9.]+)} $text -> high
    list [near $slope -22.222 0.02] [near $low 2210.0 0.005] [near $high 2202.0 0.005]
} -result {1 1 1}

test tail-pushing-sign {a frequency that rises with the supply gives a positive slope} -body {
    set folder [makeDirectory tail_pushing_sign]
    write_tail [file join $folder tail.dat] {2.202e9 2.206e9 2.210e9}
    regexp {pushing_mhz_per_v = (-?[0-9.]+)} [capture_output print_tail $folder] -> slope
    near $slope 22.222 0.02
} -result 1

test tail-short {a record that stops inside the last window fails} -body {
    set folder [makeDirectory tail_short]
    write_tail [file join $folder tail.dat] {2.210e9 2.206e9 2.202e9} 177e-9
    capture_output print_tail $folder
} -returnCodes error -match glob -result {record ends before*}

test tail-drifting {a frequency still moving 0.2 MHz per ns is not settled} -body {
    set folder [makeDirectory tail_drifting]
    write_tail [file join $folder tail.dat] {2.210e9 2.206e9 2.202e9} 180e-9 0.2e6
    capture_output print_tail $folder
} -returnCodes error -match glob -result {not settled*}

test tail-garbled {a garbled tail record fails} -body {
    set folder [makeDirectory tail_garbled]
    file copy -force [file join $cases short_row.dat] [file join $folder tail.dat]
    print_tail $folder
} -returnCodes error -match glob -result {*expected 4 fields*}

# band settling

# band pin edge at 60.5 ns, frequency from start to final with an exponential of tau after it
proc write_step {path direction start final tau {stop 1060e-9}} {
    set time {}
    set differential {}
    set pin {}
    set phase 0.0
    set step 10e-12
    set edge 60.5e-9
    for {set i 0} {50e-9 + $i * $step <= $stop} {incr i} {
        set t [expr {50e-9 + $i * $step}]
        if {$t < $edge} {
            set frequency $start
        } else {
            set frequency [expr {$final + 20e6 * ($start < $final ? -1 : 1) * exp(-($t - $edge) / $tau)}]
        }
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        set ramp [expr {min(1.0, max(0.0, ($t - 60e-9) / 1e-9))}]
        lappend time $t
        lappend differential [expr {0.8 * sin($phase)}]
        lappend pin [expr {1.8 * ($direction eq "up" ? $ramp : 1.0 - $ramp)}]
    }
    write_columns $path $time $differential $pin
}

proc settle_figures {text} {
    regexp {settle_up_ns = ([0-9.]+)} $text -> up
    regexp {settle_down_ns = ([0-9.]+)} $text -> down
    regexp {settle_max_ns = ([0-9.]+)} $text -> worst
    regexp {f_final_up_mhz = ([0-9.]+)} $text -> high
    regexp {f_final_down_mhz = ([0-9.]+)} $text -> low
    list $up $down $worst $high $low
}

# within 0.5 MHz of a 20 MHz exponential after tau ln 40, rounded up to a 5 ns window
test bandstep-known {tau 100 ns up and 60 ns down settle after 370 and 220 ns} -body {
    set folder [makeDirectory bandstep_known]
    write_step [file join $folder bandstep_up.dat] up 2.21e9 2.62e9 100e-9
    write_step [file join $folder bandstep_down.dat] down 2.62e9 2.21e9 60e-9
    lassign [settle_figures [capture_output print_bandstep $folder 1.8]] up down worst high low
    list [near $up 370 6] [near $down 220 6] [near $worst 370 6] [near $high 2620.0 0.05] [near $low 2210.0 0.05]
} -result {1 1 1 1 1}

test bandstep-worst-down {the slower step sets settle_max, in either direction} -body {
    set folder [makeDirectory bandstep_worst_down]
    write_step [file join $folder bandstep_up.dat] up 2.21e9 2.62e9 60e-9
    write_step [file join $folder bandstep_down.dat] down 2.62e9 2.21e9 100e-9
    lassign [settle_figures [capture_output print_bandstep $folder 1.8]] up down worst
    list [near $up 220 6] [near $down 370 6] [near $worst 370 6]
} -result {1 1 1}

# true settling 480 ns; 0.09 MHz of drift in the last 300 ns narrows the band, which reads 500 ns
test bandstep-creeping {a record that still creeps reads longer settling, never shorter} -body {
    set folder [makeDirectory bandstep_creeping]
    write_step [file join $folder bandstep_up.dat] up 2.21e9 2.62e9 130e-9
    lassign [measure::read_columns [file join $folder bandstep_up.dat] 2] time differential pin
    lassign [band_settling $time $differential $pin 0.9 up] delay before final drift
    list [near [expr {$delay * 1e9}] 500 3] [near [expr {$drift / 1e6}] 0.089 0.005]
} -result {1 1}

test bandstep-short {a record that ends while the frequency still drifts fails} -body {
    set folder [makeDirectory bandstep_short]
    write_step [file join $folder bandstep_up.dat] up 2.21e9 2.62e9 100e-9 660e-9
    lassign [measure::read_columns [file join $folder bandstep_up.dat] 2] time differential pin
    band_settling $time $differential $pin 0.9 up
} -returnCodes error -match glob -result {record too short*}

test bandstep-short-figure {a short record in one direction leaves no settle_max} -body {
    set folder [makeDirectory bandstep_short_figure]
    write_step [file join $folder bandstep_up.dat] up 2.21e9 2.62e9 100e-9
    write_step [file join $folder bandstep_down.dat] down 2.62e9 2.21e9 60e-9 420e-9
    set code [catch {capture_output print_bandstep $folder 1.8} message]
    list $code [regexp {settle_max_ns} $::captured] [regexp {step down failed: record too short} $::captured]
} -result {1 0 1}

test bandstep-swapped {a down record whose frequency rises fails} -body {
    set folder [makeDirectory bandstep_swapped]
    write_step [file join $folder bandstep_down.dat] down 2.21e9 2.62e9 60e-9
    lassign [measure::read_columns [file join $folder bandstep_down.dat] 2] time differential pin
    band_settling $time $differential $pin 0.9 down
} -returnCodes error -match glob -result {band step down moved*}

test bandstep-wrong-edge {an up record with a falling pin fails} -body {
    set folder [makeDirectory bandstep_wrong_edge]
    write_step [file join $folder bandstep_up.dat] down 2.21e9 2.62e9 60e-9
    lassign [measure::read_columns [file join $folder bandstep_up.dat] 2] time differential pin
    band_settling $time $differential $pin 0.9 up
} -returnCodes error -match glob -result {no rising edge*}

test bandstep-garbled {the script exits non-zero on garbled records} -body {
    set folder [makeDirectory bandstep_garbled]
    file copy -force [file join $cases bandstep_cut_row.dat] [file join $folder bandstep_up.dat]
    file copy -force [file join $cases bandstep_bad_number.dat] [file join $folder bandstep_down.dat]
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    try {
        exec tclsh [file join $root scripts bandstep_post.tcl]
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*expected 4 fields*not a number*band settling not measured*}

test edge-falling {a falling edge is found at half supply, a rising one is not taken} -body {
    measure::edge_time {0 1 2 3 4} {0 1.8 1.8 0 0} 0.9 falling
} -result 2.5

test window-frequencies {consecutive 5 ns windows of a 2.4 GHz sine} -body {
    lassign [sine 2.4e9 0.5 20e-9] time values
    set windows [measure::window_frequencies [measure::rising_crossings $time $values] 0 20e-9]
    list [llength $windows] [near [lindex $windows 1] 2.4e9 1e5] [near [lindex $windows 6] 15e-9 1e-15]
} -result {8 1 1}

cleanupTests
