package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts noise_post.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory noise_scratch]

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc write_pairs {path scale args} {
    set channel [open $path w]
    for {set i 0} {$i < [llength $scale]} {incr i} {
        set row {}
        foreach column $args {
            lappend row [lindex $scale $i] [lindex $column $i]
        }
        puts $channel $row
    }
    close $channel
}

# an oscillating run of 11 ns with constant group voltages
proc write_run {path frequency amplitude low mid high} {
    set time {}
    set values {}
    for {set i 0} {$i <= 2200} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend time $t
        lappend values [expr {$amplitude * sin(2 * $::pi * $frequency * $t)}]
    }
    set count [llength $time]
    write_pairs $path $time $values [lrepeat $count $low] [lrepeat $count $mid] [lrepeat $count $high]
}

# series R-L inductor and a core of a + b w^2 + jwC, on the deck's 81-point grid
proc write_ac {path inductance resistance flat slope capacitance} {
    set frequencies {}
    set columns {{} {} {} {}}
    for {set i 0} {$i < 81} {incr i} {
        set f [expr {1.6e9 + 20e6 * $i}]
        set omega [expr {2 * $::pi * $f}]
        set coil_re $resistance
        set coil_im [expr {$omega * $inductance}]
        set magnitude [expr {$coil_re * $coil_re + $coil_im * $coil_im}]
        set y_re [expr {$coil_re / $magnitude + $flat + $slope * $omega * $omega}]
        set y_im [expr {-$coil_im / $magnitude + $omega * $capacitance}]
        set magnitude [expr {$y_re * $y_re + $y_im * $y_im}]
        lappend frequencies $f
        lset columns 0 end+1 [expr {$y_re / $magnitude}]
        lset columns 1 end+1 [expr {-$y_im / $magnitude}]
        lset columns 2 end+1 $coil_re
        lset columns 3 end+1 $coil_im
    }
    write_pairs $path $frequencies {*}$columns
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc capture_output {command args} {
    rename ::puts ::noise_real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
        } else {
            ::noise_real_puts {*}$args
        }
    }
    set ::captured {}
    try {
        $command {*}$args
    } finally {
        rename ::puts {}
        rename ::noise_real_puts ::puts
    }
    return $::captured
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name && [lindex $line 1] eq "="} {
            return [lindex $line 2]
        }
    }
    error "no figure $name"
}

# interpolation and fit

test interpolate-known {2.5 between 20 and 40 reads 30} -body {
    noise::interpolate {1 2 3} {10 20 40} 2.5
} -result 30.0

test interpolate-outside {a point beyond the table fails} -body {
    noise::interpolate {1 2 3} {10 20 40} 3.5
} -returnCodes error -match glob -result {*outside*}

test fit-known {a flat -11 mS and 0.3 mS at 2.2 GHz come back apart} -body {
    set slope [expr {0.3e-3 / pow(2 * $pi * 2.2e9, 2)}]
    set frequencies {1.9e9 2.0e9 2.1e9 2.2e9 2.3e9 2.4e9 2.5e9}
    set values [lmap f $frequencies {expr {-11e-3 + $slope * pow(2 * $pi * $f, 2)}}]
    lassign [noise::fit_square $frequencies $values] flat fitted
    list [relative $flat -11e-3 1e-9] [relative $fitted $slope 1e-9]
} -result {1 1}

test fit-too-few {two points are not enough for the fit} -body {
    noise::fit_square {2.0e9 2.2e9} {1e-3 2e-3}
} -returnCodes error -match glob -result {*three or more*}

# tank

test tank-known {2 nH with Q 8 and a 0.3 mS series loss: R_p and Q of the tank} -body {
    set f0 2.2093e9
    set omega [expr {2 * $pi * $f0}]
    set resistance [expr {2 * $pi * 2.4e9 * 2e-9 / 8}]
    set slope [expr {0.3e-3 / pow($omega, 2)}]
    set path [file join $scratch tank_ac.dat]
    write_ac $path 2e-9 $resistance -11e-3 $slope 2.6e-12
    set table [measure::read_columns $path 4]
    set tank [noise::tank $table $f0]
    set coil [expr {$resistance / ($resistance * $resistance + pow($omega * 2e-9, 2))}]
    set expected [expr {1.0 / ($coil + 0.3e-3)}]
    list [relative [dict get $tank rp] $expected 1e-3] \
        [relative [dict get $tank q] [expr {$expected / ($omega * 2e-9)}] 1e-3] \
        [relative [dict get $tank series_g] 0.3e-3 1e-6] \
        [relative [dict get $tank coil_q] [expr {$omega * 2e-9 / $resistance}] 1e-6]
} -result {1 1 1 1}

test tank-no-loss {an inductor without loss fails} -body {
    set path [file join $scratch lossless_ac.dat]
    write_ac $path 2e-9 0.0 -11e-3 0.0 2.6e-12
    noise::tank [measure::read_columns $path 4] 2.2e9
} -returnCodes error -match glob -result {*no loss*}

# noise factor and Leeson

test factor-known {twice the density of R_p alone in power is F = 2} -body {
    set density [expr {sqrt(2 * 4 * $boltzmann * 300.0 / 200.0)}]
    relative [noise::factor $density 200.0 300.0] 2.0 1e-9
} -result 1

test leeson-known {F 2, 300 K, 1 mW, 2.4 GHz, Q 10 at 1 MHz is -126.22 dBc/Hz} -body {
    near [noise::leeson 2.0 300.0 1e-3 2.4e9 10.0] -126.224 0.01
} -result 1

test leeson-q {doubling Q lowers the level by 6.02 dB} -body {
    set low [noise::leeson 2.0 300.0 1e-3 2.4e9 10.0]
    set high [noise::leeson 2.0 300.0 1e-3 2.4e9 20.0]
    near [expr {$low - $high}] 6.0206 1e-3
} -result 1

test leeson-zero-power {no signal power fails} -body {
    noise::leeson 2.0 300.0 0.0 2.4e9 10.0
} -returnCodes error -match glob -result {*positive*}

test power-sum-equal {two equal levels add to 3.01 dB more} -body {
    near [noise::power_sum -120.0 -120.0] -116.990 1e-3
} -result 1

test power-sum-order {unequal levels give the same sum in both orders} -body {
    list [near [noise::power_sum -110.0 -120.0] -109.586 1e-3] [near [noise::power_sum -120.0 -110.0] -109.586 1e-3]
} -result {1 1}

# frequency noise of correlated groups

test covariance-correlated {equal sensitivities add correlated groups in amplitude} -body {
    set matrix [noise::covariance {low 1e-7 mid 1e-7 high 1e-7 lowmid 0.0 lowhigh 0.0 midhigh 0.0}]
    relative [noise::frequency_noise {1e6 1e6 0.0} $matrix] 0.04 1e-9
} -result 1

test covariance-opposite {opposite sensitivities cancel a fully correlated source} -body {
    set matrix [noise::covariance {low 1e-7 mid 1e-7 high 1e-7 lowmid 0.0 lowhigh 0.0 midhigh 0.0}]
    noise::frequency_noise {1e6 -1e6 0.0} $matrix
} -returnCodes error -match glob -result {*not positive*}

test covariance-independent {independent groups add in power} -body {
    set difference [expr {sqrt(2) * 1e-7}]
    set matrix [noise::covariance [list low 1e-7 mid 1e-7 high 1e-7 lowmid $difference lowhigh $difference midhigh $difference]]
    relative [noise::frequency_noise {1e7 2e7 5e6} $matrix] 5.25 1e-6
} -result 1

test covariance-missing {a missing difference density fails} -body {
    noise::covariance {low 1e-7 mid 1e-7 high 1e-7 lowmid 0.0 lowhigh 0.0}
} -returnCodes error -match glob -result {no noise density for midhigh}

test tune-level-known {2 Hz^2/Hz at 1 MHz is -120 dBc/Hz} -body {
    near [noise::tune_level 2.0] -120.0 1e-9
} -result 1

test densities-garbled {a density that is no number fails} -body {
    noise::read_densities [file join $cases noise_lf_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test densities-missing {a density file without a difference fails in the covariance} -body {
    noise::covariance [noise::read_densities [file join $cases noise_lf_short.txt]]
} -returnCodes error -match glob -result {no noise density for lowhigh}

# oscillating runs

test run-known {2.4 GHz at 0.8 V peak with fixed group voltages} -body {
    set path [file join $scratch run_known.dat]
    write_run $path 2.4e9 0.8 -4.0 -5.5 -1.25
    set figures [noise::run_figures $path]
    list [near [dict get $figures frequency] 2.4e9 1e5] [near [dict get $figures amplitude] 0.8 2e-3] \
        [near [dict get $figures low] -4.0 1e-9] [near [dict get $figures mid] -5.5 1e-9] [near [dict get $figures high] -1.25 1e-9]
} -result {1 1 1 1 1}

test sensitivity-known {1 MHz over 0.1 V is 10 MHz/V, and a falling group keeps its sign} -body {
    set runs {}
    foreach {low mid high frequency} {
        0.05 0 0 2.4005e9  -0.05 0 0 2.3995e9
        0 0.05 0 2.4010e9  0 -0.05 0 2.3990e9
        0 0 0.05 2.3998e9  0 0 -0.05 2.4002e9
    } {
        lappend runs [dict create low $low mid $mid high $high frequency $frequency]
    }
    lmap k [noise::sensitivities $runs] {expr {round($k / 1e5) / 10.0}}
} -result {10.0 20.0 -4.0}

test sensitivity-stuck {an offset that does not move its group fails} -body {
    set still [dict create low 0 mid 0 high 0 frequency 2.4e9]
    noise::sensitivities [lrepeat 6 $still]
} -returnCodes error -match glob -result {the low offsets moved*}

test worst-both-orders {the band with the higher level is the worst in either order} -body {
    set quiet [dict create band 0 total -115.0]
    set loud [dict create band 7 total -111.0]
    list [dict get [noise::worst [list $quiet $loud]] band] [dict get [noise::worst [list $loud $quiet]] band]
} -result {7 7}

test resistor-known {a resistor at 4kTR reads 1, and at twice that reads 2} -body {
    set density [expr {sqrt(4 * $boltzmann * 300.0 * 16e3)}]
    list [near [noise::resistor_ratio $density [expr {$density / 16e3}] 300.0] 1.0 1e-9] \
        [near [noise::resistor_ratio [expr {$density * sqrt(2)}] [expr {$density * sqrt(2) / 16e3}] 300.0] 2.0 1e-9]
} -result {1 1}

test resistor-garbled {a garbled resistor file fails} -body {
    noise::read_resistor [file join $cases noise_resistor_garbled.txt]
} -returnCodes error -match glob -result {*expected output*}

# the whole bench

# a held run of 11 ns: sine, integrator current and detector input
proc write_held {path frequency amplitude current} {
    set time {}
    set values {}
    for {set i 0} {$i <= 2200} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend time $t
        lappend values [expr {$amplitude * sin(2 * $::pi * $frequency * $t)}]
    }
    set count [llength $time]
    write_pairs $path $time $values [lrepeat $count $current] [lrepeat $count 0.0]
}

# loop files of one band: 100 ohm with 8 pF at the integrator, 2 pA/rtHz into it, and held runs at
# 0.645 and 0.655 V with 0.60 and 0.66 V of amplitude, -0.05 and -0.15 uA, f0 and f0 - 3 MHz
# crossover 1e-5 / (2 pi 8 pF) = 198.9 kHz, transfer 0.1951, amplitude noise 1.2 uV/rtHz, -50 MHz/V
proc write_loop {folder band f0 {order {0 1}}} {
    set omega [expr {2 * $::pi * 1e6}]
    set conductance 0.01
    set susceptance [expr {$omega * 8e-12}]
    set magnitude [expr {$conductance * $conductance + $susceptance * $susceptance}]
    set resistance [expr {$conductance / $magnitude}]
    set reactance [expr {-$susceptance / $magnitude}]
    write_pairs [file join $folder band${band}_zint.dat] {0.9e6 1e6 1.1e6} [lrepeat 3 $resistance] [lrepeat 3 $reactance]
    set density [expr {2e-12 * hypot($resistance, $reactance)}]
    write_held [file join $folder band${band}_held0.dat] $f0 0.60 -0.05e-6
    write_held [file join $folder band${band}_held1.dat] [expr {$f0 - 3e6}] 0.66 -0.15e-6
    set held [list "0.645 band${band}_held0.dat" "0.655 band${band}_held1.dat"]
    write_text [file join $folder band${band}_loop.txt] "0.65 300e6 12.5\n$density\n[lindex $held [lindex $order 0]]\n[lindex $held [lindex $order 1]]\n"
    return [expr {10 * log10(pow(50e6 * 1.2e-6 / sqrt(1 + pow(1e6 * 2 * $::pi * 8e-12 / 1e-5, 2)), 2) / 2e12)}]
}

proc write_band {folder band f0 amplitude factor sensitivities density} {
    global boltzmann pi
    set omega [expr {2 * $pi * $f0}]
    set resistance [expr {2 * $pi * 2.4e9 * 2e-9 / 8}]
    set slope [expr {0.3e-3 / pow($omega, 2)}]
    write_ac [file join $folder band${band}_ac.dat] 2e-9 $resistance -11e-3 $slope 2.6e-12
    set coil [expr {$resistance / ($resistance * $resistance + pow($omega * 2e-9, 2))}]
    set tank_resistance [expr {1.0 / ($coil + 0.3e-3)}]
    set noise_density [expr {sqrt($factor * 4 * $boltzmann * 300.15 / $tank_resistance)}]
    set frequencies {}
    for {set i 0} {$i < 81} {incr i} {
        lappend frequencies [expr {1.6e9 + 20e6 * $i}]
    }
    write_pairs [file join $folder band${band}_rf.dat] $frequencies [lrepeat 81 $noise_density]

    write_run [file join $folder band${band}_run0.dat] $f0 $amplitude 0 0 0
    set run 1
    foreach k $sensitivities index {0 1 2} {
        foreach sign {1 -1} {
            set offsets {0 0 0}
            lset offsets $index [expr {$sign * 0.05}]
            write_run [file join $folder band${band}_run$run.dat] [expr {$f0 + $sign * 0.05 * $k}] $amplitude {*}$offsets
            incr run
        }
    }

    set difference [expr {sqrt(2) * $density}]
    write_text [file join $folder band${band}_lf.txt] "\nulow $density\numid $density\nuhigh $density\nulowmid $difference\nulowhigh $difference\numidhigh $difference\n"

    set power [expr {$amplitude * $amplitude / (2 * $tank_resistance)}]
    set q [expr {$tank_resistance / ($omega * 2e-9)}]
    set tank_level [expr {10 * log10(2 * $boltzmann * 300.15 * $factor / $power * pow($f0 / (2 * $q * 1e6), 2))}]
    set frequency_noise 0.0
    foreach k $sensitivities {
        set frequency_noise [expr {$frequency_noise + $k * $k * $density * $density}]
    }
    set tune_level [expr {10 * log10($frequency_noise / 2e12)}]
    set loop_level [write_loop $folder $band $f0]
    return [list $tank_level $tune_level $loop_level]
}

test bench-known {two synthetic bands: the worse one and its two parts are printed} -body {
    set folder [makeDirectory bench_known]
    lassign [write_band $folder 0 2.2e9 1.0 4.0 {1e7 1e7 2e6} 2e-7] tank0 tune0 loop0
    lassign [write_band $folder 7 2.6e9 1.25 6.0 {1.5e7 1.5e7 4e6} 2e-7] tank7 tune7 loop7
    set text "[expr {sqrt(4 * $boltzmann * 300.15 * 16e3)}] [expr {sqrt(4 * $boltzmann * 300.15 * 16e3) / 16e3}]\n"
    write_text [file join $folder resistor.txt] $text
    set output [capture_output print_noise $folder 27]
    list [figure $output worst_band] \
        [near [figure $output pn_tank_dbc] $tank7 0.02] \
        [near [figure $output pn_tune_dbc] $tune7 0.02] \
        [near [figure $output pn_1mhz_dbc] [noise::power_sum $tank7 $tune7 $loop7] 0.02] \
        [near [figure $output pn_loop_dbc] $loop7 0.02] \
        [near [figure $output band0_pn_tune_dbc] $tune0 0.02] \
        [near [figure $output noise_factor] 6.0 0.01] \
        [near [figure $output amplitude_v] 1.25 0.002] \
        [near [figure $output resistor_noise_ratio] 1.0 1e-3]
} -result {7 1 1 1 1 1 1 1 1}

# loop part

test loop-known {2 pA/rtHz, 1.67 uA/V of amplitude, 199 kHz crossover and -50 MHz/V give -101.6 dBc/Hz} -body {
    set folder [makeDirectory loop_known]
    set expected [write_loop $folder 0 2.4e9]
    set loop [noise::loop_part $folder 0]
    list [near [dict get $loop level] $expected 0.02] [near [dict get $loop level] -101.64 0.05] \
        [relative [dict get $loop crossover] 198.94e3 1e-3] [relative [dict get $loop capacitance] 8e-12 1e-6] \
        [relative [dict get $loop sensitivity] -50e6 1e-3]
} -result {1 1 1 1 1}

test loop-order {held runs listed in either order give the same level} -body {
    set first [makeDirectory loop_first]
    write_loop $first 0 2.4e9 {0 1}
    set second [makeDirectory loop_second]
    write_loop $second 0 2.4e9 {1 0}
    near [dict get [noise::loop_part $first 0] level] [dict get [noise::loop_part $second 0] level] 1e-9
} -result 1

test loop-unbalanced {a detector that never balanced fails} -body {
    set folder [makeDirectory loop_unbalanced]
    write_loop $folder 0 2.4e9
    set text [measure::read_text [file join $folder band0_loop.txt]]
    write_text [file join $folder band0_loop.txt] [string map {"0.65 300e6 12.5" "0.65 300e6 -1"} $text]
    noise::loop_part $folder 0
} -returnCodes error -match glob -result {the detector did not balance*}

test loop-no-entry {no settled integrator voltage fails} -body {
    set folder [makeDirectory loop_no_entry]
    write_loop $folder 0 2.4e9
    set text [measure::read_text [file join $folder band0_loop.txt]]
    write_text [file join $folder band0_loop.txt] [string map {"0.65 300e6 12.5" "-1 0 12.5"} $text]
    noise::loop_part $folder 0
} -returnCodes error -match glob -result {no settled integrator voltage*}

test loop-garbled {a garbled loop file fails} -body {
    set folder [makeDirectory loop_garbled]
    write_loop $folder 0 2.4e9
    file copy -force [file join $cases noise_loop_garbled.txt] [file join $folder band0_loop.txt]
    noise::loop_part $folder 0
} -returnCodes error -match glob -result {*not a number*}

test bench-missing-band {a band whose files are missing fails the bench} -body {
    set folder [makeDirectory bench_missing]
    write_band $folder 0 2.2e9 1.0 4.0 {1e7 1e7 2e6} 2e-7
    capture_output print_noise $folder 27
} -returnCodes error -match glob -result {missing waveform*band7_run0.dat}

test bench-exit {the script exits non-zero on an empty folder} -body {
    set folder [makeDirectory bench_empty]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_TEMP) 27
    try {
        exec tclsh [file join $root scripts noise_post.tcl]
    } finally {
        unset env(SIGNOFF_DIR) env(SIGNOFF_TEMP)
    }
} -returnCodes error -match glob -result {*missing*}

test bench-no-temperature {a garbled temperature fails} -body {
    noise::kelvin hot
} -returnCodes error -match glob -result {temperature is not a number*}

cleanupTests
