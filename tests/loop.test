package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loopstep_post.tcl]
source [file join $root scripts openloop_post.tcl]
source [file join $root scripts startup_post.tcl]
source [file join $root scripts settle_table.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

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

proc write_text {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc capture_output {command args} {
    rename ::puts ::loop_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::loop_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        $command {*}$args
    } finally {
        rename ::puts {}
        rename ::loop_real_puts ::puts
    }
    return $::captured
}

proc figure {text name} {
    if {![regexp "(?:^|\n)$name = (\[-0-9.e+\]+)" $text -> value]} {
        return ""
    }
    return $value
}

# a 1 GHz oscillation whose envelope and integrator follow two commands of time, 20 ps samples
proc write_record {path stop envelope integrator {extra {}}} {
    set time {}
    set differential {}
    set control {}
    set others [lrepeat [llength $extra] {}]
    for {set i 0} {$i * 20e-12 <= $stop} {incr i} {
        set t [expr {$i * 20e-12}]
        lappend time $t
        lappend differential [expr {[apply $envelope $t] * sin(2 * acos(-1) * 1e9 * $t + 0.3)}]
        lappend control [apply $integrator $t]
        set k 0
        foreach command $extra {
            lset others $k end+1 [apply $command $t]
            incr k
        }
    }
    write_columns $path $time $differential $control {*}$others
}

# loopstep: supply step at 100 ns, band change at 700 ns, end at 1300 ns
# the integrator jumps by step plus overshoot and falls back to step 60 ns later
proc loop_integrator {edge step overshoot} {
    list t [format {expr {$t < %g ? 0.0 : ($t < %g ? %g : %g)}} $edge [expr {$edge + 60e-9}] [expr {$step * (1 + $overshoot)}] $step]
}

proc write_loopstep {folder supply_step supply_overshoot band_step band_overshoot {tau 60e-9} {restart_at 300e-9}} {
    set supply [loop_integrator 100e-9 $supply_step $supply_overshoot]
    set band [loop_integrator 700e-9 $band_step $band_overshoot]
    set integrator [list t "expr {0.6 + \[apply [list $supply] \$t\] + \[apply [list $band] \$t\]}"]
    set envelope [list t [format {expr {0.75 * (1 + ($t < 100e-9 ? 0.0 : 0.1 * exp(-($t - 100e-9) / %g)) + ($t < 700e-9 ? 0.0 : -0.1 * exp(-($t - 700e-9) / %g)))}} $tau $tau]]
    set flat {t {expr {1.8}}}
    write_record [file join $folder steps.dat] 1300e-9 $envelope $integrator [list $flat $flat]
    set growth [list t [format {expr {$t < %g ? 0.0 : 0.75 * (1 - exp(-($t - %g) / 20e-9))}} $restart_at $restart_at]]
    write_record [file join $folder restart.dat] 1000e-9 $growth {t {expr {1.8 - $t * 1e6}}}
    write_text [file join $folder cases.txt] "steps steps.dat 100e-9 700e-9 0.6 -200e6\nrestart restart.dat 0 0 1.8 0"
}

test loopstep-known {8% overshoot of a 20 mV step, tau 60 ns envelope: settles 2% in 97 ns} -body {
    set folder [makeDirectory loopstep_known]
    write_loopstep $folder 0.02 0.08 -0.03 0.03
    set text [capture_output print_loopstep $folder]
    list [near [figure $text overshoot_supply_pct] 8.0 0.05] [near [figure $text overshoot_band_pct] 3.0 0.05] \
        [near [figure $text overshoot_pct] 8.0 0.05] [near [figure $text settle_supply_ns] [expr {60 * log(5)}] 1.0] \
        [near [figure $text regulated_v] 0.75 0.002]
} -result {1 1 1 1 1}

test loopstep-supply-only {a record that ends before the band change reads the supply case and its deviation} -body {
    set folder [makeDirectory loopstep_supply_only]
    set integrator [list t "expr {0.6 + \[apply [list [loop_integrator 100e-9 0.001 0.5]] \$t\]}"]
    set envelope {t {expr {0.75 * (1 + ($t < 100e-9 ? 0.0 : 0.1 * exp(-($t - 100e-9) / 60e-9)))}}}
    set flat {t {expr {1.8}}}
    write_record [file join $folder steps.dat] 1100e-9 $envelope $integrator [list $flat $flat]
    write_text [file join $folder cases.txt] "steps steps.dat 100e-9 1100e-9 0.6 -200e6"
    set text [capture_output print_loopstep $folder]
    list [regexp {band case outside this record} $text] [figure $text overshoot_pct] [near [figure $text deviation_pct] 10.0 0.3] \
        [regexp {overshoot not measured} $text]
} -result {1 {} 1 1}

test loopstep-either-order {the larger overshoot is taken from either case} -body {
    set folder [makeDirectory loopstep_order]
    write_loopstep $folder 0.02 0.03 -0.03 0.08
    near [figure [capture_output print_loopstep $folder] overshoot_pct] 8.0 0.05
} -result 1

test loopstep-small-step {an integrator step below 2 mV reads no overshoot and says so} -body {
    set folder [makeDirectory loopstep_small]
    write_loopstep $folder 0.001 0.5 -0.03 0.04
    set text [capture_output print_loopstep $folder]
    list [figure $text overshoot_supply_pct] [near [figure $text overshoot_pct] 4.0 0.05] [regexp {too small for an overshoot} $text]
} -result {{} 1 1}

test loopstep-restart {growth from 300 ns with tau 20 ns reaches 90% after 346 ns} -body {
    set folder [makeDirectory loopstep_restart]
    write_loopstep $folder 0.02 0.05 -0.03 0.05
    set text [capture_output print_loopstep $folder]
    list [figure $text restarted] [near [figure $text restart_ns] [expr {300 + 20 * log(10)}] 1.0]
} -result {1 1}

test loopstep-no-restart {a core that never restarts prints restarted 0} -body {
    set folder [makeDirectory loopstep_no_restart]
    write_loopstep $folder 0.02 0.05 -0.03 0.05 100e-9 2000e-9
    set text [capture_output print_loopstep $folder]
    list [figure $text restarted] [figure $text restart_ns]
} -result {0 1000.0}

test loopstep-restart-elsewhere {a corner without the restart case prints no restart figure} -body {
    set folder [makeDirectory loopstep_restart_elsewhere]
    write_loopstep $folder 0.02 0.05 -0.03 0.05
    write_text [file join $folder cases.txt] "steps steps.dat 100e-9 700e-9 0.6 -200e6"
    set text [capture_output print_loopstep $folder]
    list [figure $text restarted] [regexp {no restart case} $text] [near [figure $text overshoot_pct] 5.0 0.05]
} -result {{} 1 1}

test loopstep-short {an envelope still moving at the end of a case fails} -body {
    set folder [makeDirectory loopstep_short]
    write_loopstep $folder 0.02 0.05 -0.03 0.05 400e-9
    capture_output print_loopstep $folder
} -returnCodes error -match glob -result {loop response not measured: supply: record too short*}

test loopstep-short-restart {a short case still prints the restart before it fails} -body {
    set folder [makeDirectory loopstep_short_restart]
    write_loopstep $folder 0.02 0.05 -0.03 0.05 400e-9
    set code [catch {capture_output print_loopstep $folder}]
    list $code [figure $::captured restarted] [figure $::captured overshoot_pct]
} -result {1 1 {}}

test loopstep-garbled {a garbled case list fails} -body {
    set folder [makeDirectory loopstep_garbled]
    write_loopstep $folder 0.02 0.05 -0.03 0.05
    file copy -force [file join $cases loopstep_bad_cases.txt] [file join $folder cases.txt]
    print_loopstep $folder
} -returnCodes error -match glob -result {*bad line*}

test loopstep-missing-record {a listed record that is missing fails} -body {
    set folder [makeDirectory loopstep_missing]
    write_text [file join $folder cases.txt] "steps steps.dat 100e-9 700e-9 0.6 -200e6\nrestart restart.dat 0 0 1.8 0"
    print_loopstep $folder
} -returnCodes error -match glob -result {missing waveform*}

test loopstep-no-entry {no settled start voltage fails} -body {
    set folder [makeDirectory loopstep_no_entry]
    write_loopstep $folder 0.02 0.05 -0.03 0.05
    write_text [file join $folder cases.txt] "steps steps.dat 100e-9 700e-9 -1 0\nrestart restart.dat 0 0 1.8 0"
    print_loopstep $folder
} -returnCodes error -match glob -result {no settled integrator voltage*}

# openloop: en at 20 ns, aac up at 300 ns and down at 800 ns, end at 1200 ns
proc write_openloop {folder up_dip down_dip {stop 1200e-9}} {
    set envelope [list t [format {expr {$t < 20e-9 ? 0.0 : (0.8 * (1 - exp(-($t - 20e-9) / 30e-9))) * ($t > 350e-9 && $t < 400e-9 ? %g : 1.0) * ($t > 850e-9 && $t < 900e-9 ? %g : 1.0)}} $up_dip $down_dip]]
    set current {t {expr {-4.0e-3}}}
    set enable {t {expr {$t < 20e-9 ? 0.0 : 1.8}}}
    set mode {t {expr {$t < 300e-9 || $t >= 800e-9 ? 0.0 : 1.8}}}
    write_record [file join $folder openloop.dat] $stop $envelope $current [list $enable $mode]
}

test openloop-known {swing 1.6 Vpp, 4 mA, t90 69 ns and a dip to 0.6 after aac rises} -body {
    set folder [makeDirectory openloop_known]
    write_openloop $folder 0.6 0.8
    set text [capture_output print_openloop $folder 1.8]
    list [near [figure $text swing_vpp] 1.6 0.005] [near [figure $text idd_ma] 4.0 1e-6] \
        [near [figure $text t90_ns] [expr {30 * log(10)}] 1.0] [near [figure $text toggle_ratio_min] 0.6 0.01] [figure $text oscillating]
} -result {1 1 1 1 1}

test openloop-either-toggle {the deeper dip is taken after either toggle} -body {
    set folder [makeDirectory openloop_down]
    write_openloop $folder 0.8 0.6
    near [figure [capture_output print_openloop $folder 1.8] toggle_ratio_min] 0.6 0.01
} -result 1

test openloop-stopped {a core that stops after the toggle prints oscillating 0} -body {
    set folder [makeDirectory openloop_stopped]
    write_openloop $folder 0.0 1.0
    set text [capture_output print_openloop $folder 1.8]
    list [figure $text oscillating] [near [figure $text toggle_ratio_min] 0.0 1e-9]
} -result {0 1}

test openloop-garbled {a cut row fails} -body {
    set folder [makeDirectory openloop_garbled]
    file copy -force [file join $cases openloop_cut_row.dat] [file join $folder openloop.dat]
    print_openloop $folder 1.8
} -returnCodes error -match glob -result {*expected 8 fields*}

# startup: open-loop growth to 1.0 V with tau 20 ns from en at 20 ns, regulated amplitude 0.6 V
proc write_startup {folder {regulated 0.6} {start 0.65} {pmos 1.3}} {
    set envelope {t {expr {$t < 20e-9 ? 0.0 : 1.0 * (1 - exp(-($t - 20e-9) / 20e-9))}}}
    set enable {t {expr {$t < 20e-9 ? 0.0 : 1.8}}}
    write_record [file join $folder startup.dat] 400e-9 $envelope $enable
    set stress {t {expr {$t > 150e-9 && $t < 151e-9 ? 1.91 : 1.2}}}
    write_record [file join $folder stress.tmp] 400e-9 $stress {t {expr {0.6}}}
    # the stress file holds the stress itself, not a sine of it
    set channel [open [file join $folder stress.tmp] r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set out [open [file join $folder startup_stress.dat] w]
    foreach row $rows {
        set t [lindex $row 0]
        set value [apply $stress $t]
        puts $out [list $t 1.1 $t 0.9 $t $value $t $pmos $t 0.6]
    }
    close $out
    write_record [file join $folder startup_settled.dat] 120e-9 [list t "expr {$regulated}"] {t {expr {0.65}}}
    write_text [file join $folder settled.txt] "$start -200e6"
    write_text [file join $folder free_runs.txt] "band0 startup.dat"
}

# a free run whose envelope rises to 0.8 V at en (20 ns) and dips to depth between 200 and 260 ns
proc write_free_run {path depth} {
    set envelope [list t [format {expr {$t < 20e-9 ? 0.0 : ($t > 200e-9 && $t < 260e-9 ? %g : 0.8)}} $depth]]
    write_record $path 400e-9 $envelope {t {expr {$t < 20e-9 ? 0.0 : 1.8}}}
}

test startup-regulated {t90 against the regulated 0.6 V: 90% is 0.54 V, reached after 15.5 ns} -body {
    set folder [makeDirectory startup_regulated]
    write_startup $folder
    set text [capture_output print_startup $folder 1.8]
    list [near [figure $text t90_ns] [expr {-20 * log(1 - 0.54)}] 0.6] [near [figure $text amplitude_final_v] 0.6 0.002] \
        [near [figure $text stress_max_v] 1.91 1e-6] [near [figure $text amplitude_end_v] 1.0 0.002] \
        [near [figure $text stress_nmos_v] 1.91 1e-6] [near [figure $text stress_pmos_v] 1.3 1e-6]
} -result {1 1 1 1 1 1}

test startup-stress-order {the largest group is taken whichever it is} -body {
    set folder [makeDirectory startup_stress_order]
    write_startup $folder 0.6 0.65 1.96
    set text [capture_output print_startup $folder 1.8]
    list [near [figure $text stress_max_v] 1.96 1e-6] [near [figure $text stress_nmos_v] 1.91 1e-6]
} -result {1 1}

test startup-higher {a regulated amplitude of 0.9 V reads t90 of 33 ns, so the reference matters} -body {
    set folder [makeDirectory startup_higher]
    write_startup $folder 0.9
    near [figure [capture_output print_startup $folder 1.8] t90_ns] [expr {-20 * log(1 - 0.81)}] 0.6
} -result 1

test startup-no-entry {no settled start voltage for band 0 fails} -body {
    set folder [makeDirectory startup_no_entry]
    write_startup $folder 0.6 -1
    print_startup $folder 1.8
} -returnCodes error -match glob -result {no settled integrator voltage*}

test startup-missing-settled {a missing settled run fails} -body {
    set folder [makeDirectory startup_missing]
    write_startup $folder
    file delete [file join $folder startup_settled.dat]
    print_startup $folder 1.8
} -returnCodes error -match glob -result {missing waveform*}

test startup-free-dip {a dip to 0.2 V of envelope after the rise reads 0.4 Vpp, and the end 1.6 Vpp} -body {
    set folder [makeDirectory startup_free_dip]
    write_startup $folder
    write_free_run [file join $folder startup.dat] 0.2
    set text [capture_output print_startup $folder 1.8]
    list [near [figure $text swing_free_min_vpp] 0.4 0.01] [near [figure $text band0_swing_end_vpp] 1.6 0.01]
} -result {1 1}

test startup-free-both-orders {the deeper dip of two free runs is taken whichever run has it} -body {
    set first [makeDirectory startup_free_first]
    write_startup $first
    write_free_run [file join $first startup.dat] 0.3
    write_free_run [file join $first startup_band7.dat] 0.6
    write_text [file join $first free_runs.txt] "band0 startup.dat\nband7 startup_band7.dat"
    set second [makeDirectory startup_free_second]
    write_startup $second
    write_free_run [file join $second startup.dat] 0.6
    write_free_run [file join $second startup_band7.dat] 0.3
    write_text [file join $second free_runs.txt] "band0 startup.dat\nband7 startup_band7.dat"
    set one [capture_output print_startup $first 1.8]
    set two [capture_output print_startup $second 1.8]
    list [near [figure $one swing_free_min_vpp] 0.6 0.01] [near [figure $two swing_free_min_vpp] 0.6 0.01] \
        [near [figure $one band7_swing_min_vpp] 1.2 0.01] [near [figure $two band7_swing_min_vpp] 0.6 0.01]
} -result {1 1 1 1}

test startup-free-never {a free run that never reaches 0.8 Vpp fails} -body {
    set folder [makeDirectory startup_free_never]
    write_startup $folder
    write_record [file join $folder startup_band7.dat] 400e-9 {t {expr {0.3}}} {t {expr {$t < 20e-9 ? 0.0 : 1.8}}}
    write_text [file join $folder free_runs.txt] "band0 startup.dat\nband7 startup_band7.dat"
    print_startup $folder 1.8
} -returnCodes error -match glob -result {the swing never reached 0.8}

test startup-free-missing {a listed free run that is missing fails} -body {
    set folder [makeDirectory startup_free_missing]
    write_startup $folder
    write_text [file join $folder free_runs.txt] "band0 startup.dat\nband7 startup_band7.dat"
    print_startup $folder 1.8
} -returnCodes error -match glob -result {missing waveform*}

test startup-free-garbled {a garbled list of free runs fails} -body {
    set folder [makeDirectory startup_free_garbled]
    write_startup $folder
    write_text [file join $folder free_runs.txt] "band0"
    print_startup $folder 1.8
} -returnCodes error -match glob -result {*bad line*}

test startup-garbled-stress {a garbled stress record fails} -body {
    set folder [makeDirectory startup_garbled]
    write_startup $folder
    file copy -force [file join $cases startup_stress_garbled.dat] [file join $folder startup_stress.dat]
    print_startup $folder 1.8
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
