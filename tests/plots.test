package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases plots]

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

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# corners

test corners-known {the corners and supplies of the limits file, in its order} -body {
    plots::corners [file join $root signoff vco.limits.toml]
} -result {tt 1.8 ss_cold 1.62 ss_hot 1.62 ff_cold 1.98 ff_hot 1.98}

test corners-without-vdd {a corner without vdd fails} -body {
    plots::corners [file join $cases corner_without_vdd.toml]
} -returnCodes error -match glob -result {*without name or vdd*}

# model files

test plan-known {plan.txt gives each band's points sorted, in GHz as written} -body {
    set curves [plots::model_curves [file join $cases model tt]]
    list [dict keys $curves] [dict get $curves 0] [lindex [dict get $curves 7] end]
} -result {{0 1 2 3 4 5 6 7} {{0.40 2.1950} {0.90 2.1475} {1.40 2.1100}} {1.40 2.5440}}

test compare-transistor-column {markers take the transistor frequency, not the model's} -body {
    dict get [plots::model_markers [file join $cases model tt]] 7
} -result {{0.40 2.6185} {1.40 2.5517}}

test plan-short-row {a plan row with three fields fails} -body {
    plots::model_curves [file join $cases short_plan]
} -returnCodes error -match glob -result {*line 2: expected 4 fields}

test plan-band {a band outside 0 to 7 fails} -body {
    plots::model_curves [file join $cases band_out_of_range]
} -returnCodes error -match glob -result {*band 9 is not 0 to 7}

test plan-missing {a corner without plan.txt fails} -body {
    plots::model_curves [file join $cases model no_such_corner]
} -returnCodes error -match glob -result {missing*plan.txt}

# envelope over corners

test envelope-known {low and high come from either corner, in both orders} -body {
    set first {0 {{0.4 2.30} {1.4 2.20}}}
    set second {0 {{0.4 2.25} {1.4 2.26}}}
    list [plots::envelope [list a $first b $second]] [plots::envelope [list b $second a $first]]
} -result {{0 {{0.4 2.25 2.30} {1.4 2.20 2.26}}} {0 {{0.4 2.25 2.30} {1.4 2.20 2.26}}}}

test envelope-cases {the made-up model case spans ss_hot to ff_cold} -body {
    set curves {}
    foreach {corner supply} [plots::corners [file join $root signoff vco.limits.toml]] {
        dict set curves $corner [plots::model_curves [file join $cases model $corner]]
    }
    lindex [dict get [plots::envelope $curves] 0] 0
} -result {0.40 2.1100 2.2350}

test envelope-missing-point {a corner without one of the points fails} -body {
    plots::envelope {a {0 {{0.4 2.30} {1.4 2.20}}} b {0 {{0.4 2.25}}}}
} -returnCodes error -result {corner b has no point of band 0 at vtune 1.4}

# kvco

test kvco-segments {segment middles and slopes of one band, in MHz/V} -body {
    set rows {{0 0.4 2.45e9 1 {} {}} {0 0.9 2.42e9 1 -60e6 {}} {0 1.4 2.40e9 1 -40e6 {}} {7 0.4 2.70e9 1 {} {}} {7 1.4 2.60e9 1 -100e6 {}}}
    lmap segment [concat [plots::kvco_segments $rows 0] [plots::kvco_segments $rows 7]] {format "%.2f %.1f" {*}$segment}
} -result {{0.65 -60.0} {1.15 -40.0} {0.90 -100.0}}

test kvco-unsettled {an unsettled point fails the band's kvco} -body {
    plots::kvco_segments {{0 0.4 2.45e9 1 {} {}} {0 0.9 {} 1 {} {not settled}}} 0
} -returnCodes error -match glob -result {*did not settle}

test kvco-missing-band {a band that is not in the run fails} -body {
    plots::kvco_segments {{0 0.4 2.45e9 1 {} {}} {0 0.9 2.42e9 1 -60e6 {}}} 7
} -returnCodes error -match glob -result {band 7 has fewer*}

# start-up envelope

proc write_startup {path enable_rise {enable_fall ""}} {
    set time {}
    set differential {}
    set enable {}
    for {set i 0} {$i <= 25000} {incr i} {
        set t [expr {$i * 8e-12}]
        set amplitude [expr {$t < $enable_rise ? 0.0 : 0.6 * (1 - exp(-($t - $enable_rise) / 20e-9))}]
        lappend time $t
        lappend differential [expr {$amplitude * sin(2 * acos(-1) * 2.4e9 * $t)}]
        if {$enable_fall ne "" && $t < $enable_fall} {
            lappend enable 1.8
        } else {
            lappend enable [expr {$t < $enable_rise ? 0.0 : 1.8}]
        }
    }
    write_columns $path $time $differential $enable
}

proc first_above {envelope level} {
    foreach point $envelope {
        if {[lindex $point 1] >= $level} {
            return [lindex $point 0]
        }
    }
    return ""
}

test startup-known {tau 20 ns from a rising enable at 30 ns: 90% of 0.6 V after 46 ns} -body {
    set path [file join [makeDirectory startup_known] startup.dat]
    write_startup $path 30e-9
    set envelope [plots::startup_envelope $path 1.8]
    list [near [first_above $envelope 0.54] [expr {20 * log(10)}] 1.0] [near [lindex $envelope end 1] 0.6 0.01]
} -result {1 1}

test startup-rising-edge {time runs from the rising enable edge, not a falling one} -body {
    set path [file join [makeDirectory startup_edge] startup.dat]
    write_startup $path 30e-9 10e-9
    near [first_above [plots::startup_envelope $path 1.8] 0.54] [expr {20 * log(10)}] 1.0
} -result 1

test startup-missing {a corner without startup.dat fails} -body {
    plots::startup_envelope [file join $cases no_such startup.dat] 1.8
} -returnCodes error -match glob -result {missing waveform*}

test startup-short-row {a startup record with a short row fails} -body {
    plots::startup_envelope [file join [file dirname $cases] short_row.dat] 1.8
} -returnCodes error -match glob -result {*expected 4 fields*}

test plots-missing-root {the generator exits non-zero on a root without runs} -body {
    exec tclsh [file join $root scripts plots.tcl] [file join $cases no_such_root] [makeDirectory plots_output]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
