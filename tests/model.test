package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory model_scratch]
set pi [expr {acos(-1)}]

proc near {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

proc samples {omega stop step body} {
    set time {}
    set values {}
    for {set n 0} {$n * $step <= $stop} {incr n} {
        set t [expr {$n * $step}]
        lappend time $t
        lappend values [apply [list t $body] $t]
    }
    return [list $time $values]
}

# fundamental and admittance

test fit-fundamental {sine and cosine weights over a window that is not a whole number of periods} -body {
    set omega [expr {2 * $pi * 2.4e9}]
    lassign [samples $omega 5e-9 4e-12 "expr {0.3 + 0.5 * sin($omega * \$t) - 0.2 * cos($omega * \$t)}"] time values
    lassign [fit::fundamental $time $values $omega 1.03e-9 4.71e-9] a b
    list [near $a 0.5 1e-6] [near $b -0.2 1e-6]
} -result {1 1}

test fit-admittance {i = G v + C dv/dt gives back a negative G and C} -body {
    set omega [expr {2 * $pi * 2.4e9}]
    lassign [fit::admittance {0.5 0.0} [list [expr {-5e-3 * 0.5}] [expr {2.5e-12 * $omega * 0.5}]] $omega] g c
    list [near $g -5e-3 1e-9] [near $c 2.5e-12 1e-9]
} -result {1 1}

test fit-admittance-phase {a drive in cosine gives the same G and C} -body {
    set omega [expr {2 * $pi * 2.2e9}]
    lassign [fit::admittance {0.0 1.0} [list [expr {-2.0e-12 * $omega}] 3e-3] $omega] g c
    list [near $g 3e-3 1e-9] [near $c 2.0e-12 1e-9]
} -result {1 1}

test fit-harmonics {a third harmonic of 1 mA on 1 V weighs 3/8 uS^2, and the fundamental nothing} -body {
    set omega [expr {2 * $pi * 2.4e9}]
    lassign [samples $omega 5e-9 2e-12 "expr {3e-3 * sin($omega * \$t) + 1e-3 * cos(3 * $omega * \$t)}"] time values
    set stop [expr {10 * 2 * $pi / $omega}]
    format %.4f [expr {[fit::harmonic_weight $time $values $omega 0 $stop 1.0] * 1e6}]
} -result {0.3750}

test fit-short-window {a window with too few samples fails} -body {
    fit::fundamental {0 1e-12 2e-12} {0 1 0} 1e10 0 2e-12
} -returnCodes error -match glob -result {fewer than 16 samples*}

# staircase record

proc write_staircase {path levels conductance capacitance {stop_scale 1.0}} {
    set omega [expr {2 * acos(-1) * 2.4e9}]
    set channel [open $path w]
    set step 8e-9
    set stop [expr {[llength $levels] * $step * $stop_scale}]
    for {set n 0} {$n * 4e-12 <= $stop + 1e-15} {incr n} {
        set t [expr {$n * 4e-12}]
        # each step starts just after the window of the one before ends
        set k [expr {min(int(($t - 0.5e-9) / $step), [llength $levels] - 1)}]
        set k [expr {max($k, 0)}]
        set a [lindex $levels $k]
        set v [expr {$a * sin($omega * $t)}]
        set i [expr {[lindex $conductance $k] * $v + [lindex $capacitance $k] * $a * $omega * cos($omega * $t)}]
        puts $channel "$t $v $t $i $t 1.2"
    }
    close $channel
}

test fit-staircase {each step gives its amplitude, G and C} -body {
    set path [file join $::scratch stair.dat]
    write_staircase $path {0.1 1.0 1.9} {-10e-3 -5e-3 1e-3} {2.5e-12 2.6e-12 2.8e-12}
    set levels [fit::staircase $path [expr {2 * $pi * 2.4e9}] 8e-9 3 10]
    lmap level $levels {
        lassign $level amplitude g c cm
        format "%.3f %.2f %.3f %.2f" $amplitude [expr {$g * 1e3}] [expr {$c * 1e12}] $cm
    }
} -result {{0.100 -10.00 2.500 1.20} {1.000 -5.00 2.600 1.20} {1.900 1.00 2.800 1.20}}

test fit-staircase-short {a record that stops before its last step fails} -body {
    set path [file join $::scratch short.dat]
    write_staircase $path {0.1 1.0 1.9} {-10e-3 -5e-3 1e-3} {2.5e-12 2.6e-12 2.8e-12} 0.6
    fit::staircase $path [expr {2 * $pi * 2.4e9}] 8e-9 3 10
} -returnCodes error -match glob -result {*before its last step}

test fit-staircase-garbled {a garbled record fails} -body {
    fit::staircase [file join $::cases garbled.dat] 1e10 8e-9 3 10
} -returnCodes error -match glob -result {*}

# inductor

# substrate loss grows as the square of frequency, g is its value at 2.4 GHz
proc inductor_impedance {frequency l r c g} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set denominator [expr {$r * $r + ($omega * $l) ** 2}]
    set yr [expr {$r / $denominator + $g * ($frequency / 2.4e9) ** 2}]
    set yi [expr {-$omega * $l / $denominator + $omega * $c}]
    set magnitude [expr {$yr * $yr + $yi * $yi}]
    return [list [expr {$yr / $magnitude}] [expr {-$yi / $magnitude}]]
}

test fit-inductor {L, R_s, C and shunt G of a known tank come back} -body {
    set low [inductor_impedance 100e6 2e-9 3.7 33e-15 0.4e-3]
    set high [inductor_impedance 2.4e9 2e-9 3.7 33e-15 0.4e-3]
    lassign [fit::inductor 100e6 $low 2.4e9 $high] l r c g omega
    list [near $l 2e-9 0.002] [near $r 3.7 0.02] [near $c 33e-15 0.02] [near $g 0.4e-3 0.05] [near $omega [expr {2 * $pi * 2.4e9}] 1e-12]
} -result {1 1 1 1 1}

test fit-inductor-sign {a capacitive reading at the low frequency fails} -body {
    fit::inductor 100e6 {3.7 -1.2} 2.4e9 {3.8 30.6}
} -returnCodes error -match glob -result {inductor run gives L*}

# files

test fit-values-missing {a missing value file fails} -body {
    fit::read_values [file join $::scratch none.txt] {low fit}
} -returnCodes error -match glob -result {missing *}

test fit-values-garbled {a word where a number belongs fails} -body {
    set path [file join $::scratch values.txt]
    set channel [open $path w]
    puts $channel "low 3.69 1.25\nfit 3.81 nan-ish"
    close $channel
    fit::read_values $path {low fit}
} -returnCodes error -match glob -result {*not a number*}

test fit-values-absent {a value that the run did not write fails} -body {
    set path [file join $::scratch values.txt]
    set channel [open $path w]
    puts $channel "low 3.69 1.25"
    close $channel
    fit::read_values $path {low fit}
} -returnCodes error -match glob -result {*has no fit}

test fit-model-read {the model's points are read with their kind} -body {
    fit::read_model [file join $::cases model_points.log]
} -result {{compare 0 0.4000 2.2459000e+09 9.90000e-01 3.12000e-01} {plan 7 1.4000 2.5689000e+09 1.24000e+00 2.87000e-01}}

test fit-model-garbled {a garbled model line fails} -body {
    fit::read_model [file join $::cases model_garbled.log]
} -returnCodes error -match glob -result {*bad line*}

test fit-model-still {a point where the model does not oscillate fails} -body {
    set path [file join $::scratch still.log]
    set channel [open $path w]
    puts $channel "point compare 3 0.9000 0.0000000e+00 0.00000e+00 0.00000e+00"
    close $channel
    fit::read_model $path
} -returnCodes error -match glob -result {*does not oscillate*}

test fit-model-missing {a missing model log fails} -body {
    fit::read_model [file join $::scratch none.log]
} -returnCodes error -match glob -result {missing *}

# comparison

test fit-compare-worst {the worst magnitude wins, a low model point first} -body {
    set transistor [list {0 0.4} 2.0e9 {7 0.4} 2.5e9]
    set model [dict create {0 0.4} 1.97e9 {7 0.4} 2.51e9]
    lassign [fit::compare $transistor $model] worst rows
    list [format %.3f $worst] [format %.3f [lindex $rows 0 end]] [format %.3f [lindex $rows 1 end]]
} -result {1.500 -1.500 0.400}

test fit-compare-worst-last {the worst magnitude wins, a high model point last} -body {
    set transistor [list {0 0.4} 2.0e9 {7 0.4} 2.5e9]
    set model [dict create {0 0.4} 2.002e9 {7 0.4} 2.55e9]
    lassign [fit::compare $transistor $model] worst rows
    format %.3f $worst
} -result {2.000}

test fit-compare-missing {a transistor point the model did not run fails} -body {
    fit::compare [list {3 0.9} 2.3e9] [dict create {0 0.4} 2.2e9]
} -returnCodes error -match glob -result {the model has no point*}

test fit-compare-empty {no transistor point fails} -body {
    fit::compare {} {}
} -returnCodes error -result {no transistor point to compare}

# package and start

test fit-noise {kT/C at 27 C on 1 pF} -body {
    format %.2f [expr {[fit::noise_amplitude 26.85 1e-12] * 1e6}]
} -result {64.36}

test fit-package-order {table entries are placed row by row} -body {
    set core {{{0.1 -1e-3 1e-12 1.2 0} {1.0 -2e-3 2e-12 1.2 0}} {{0.1 -3e-3 3e-12 1.2 0} {1.0 -4e-3 4e-12 1.2 7e-6}}}
    set bits {{{0.1 0 5e-14 0 0} {1.0 0 6e-14 0 0}} {{0.1 0 7e-14 0 0} {1.0 0 8e-14 0 0}} {{0.1 0 9e-14 0 0} {1.0 0 1e-13 0 0}}}
    set supply {{0.1 0 1e-14 0 0} {1.0 0 2e-14 0 0}}
    set text [fit::package tt {L_DIFF 2e-9} {0.4 1.4} {0.1 1.0} $core $bits $supply]
    set start [string first "function automatic real core_c" $text]
    set core_c [string range $text $start [string first endfunction $text $start]]
    set start [string first "function automatic real bit_c" $text]
    set bit_c [string range $text $start [string first endfunction $text $start]]
    set start [string first "function automatic real core_h" $text]
    set core_h [string range $text $start [string first endfunction $text $start]]
    list [regexp {2: return 3e-12;} $core_c] [regexp {i \* 2 \+ j} $core_c] [regexp {5: return 1e-13;} $bit_c] [regexp {L_DIFF = 2e-09;} $text] [regexp {3: return 7e-06;} $core_h]
} -result {1 1 1 1 1}

test fit-package-loop {tail and integrator tables follow the amplitude ones} -body {
    set text [fit::package tt {VINT_FIT 0.5} {0.4} {0.1 1.0} {{{0.1 0 0 0 0} {1.0 0 0 0 0}}} {{} {} {}} {} {{0 6e-3} {0.9 1e-3}} {0.6 0.8} {-2e5 3e5}]
    list [regexp {TAIL_POINTS = 2;} $text] [regexp {1: return 0.9;} $text] [regexp {LOOP_POINTS = 2;} $text] \
        [regexp {function automatic real loop_amp\(input int n\);\s+case \(n\)\s+0: return 0.6;} $text] \
        [regexp {function automatic real loop_rate\(input int n\);\s+case \(n\)\s+0: return -200000;\s+1: return 300000;} $text]
} -result {1 1 1 1 1}

test fit-slope-sign {a falling ramp reads its negative slope, a rising one its positive} -body {
    set time {}
    set falling {}
    set rising {}
    for {set n 0} {$n <= 40} {incr n} {
        lappend time [expr {$n * 1e-9}]
        lappend falling [expr {0.8 - 2e6 * $n * 1e-9}]
        lappend rising [expr {0.1 + 5e5 * $n * 1e-9}]
    }
    list [format %.3g [fit::slope $time $falling 10e-9 30e-9]] [format %.3g [fit::slope $time $rising 10e-9 30e-9]]
} -result {-2e+06 5e+05}

test fit-loop-rates {each step's second half gives its own slope} -body {
    set path [file join $::scratch loop.dat]
    set channel [open $path w]
    for {set n 0} {$n <= 160} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set v [expr {$t < 8e-9 ? 0.6 - 1e6 * $t : 0.592 + 3e6 * ($t - 8e-9)}]
        puts $channel "$t $v"
    }
    close $channel
    lassign [fit::loop_rates $path 8e-9 2] start rates
    list [format %.3f $start] [lmap rate $rates {format %.3g $rate}]
} -result {0.600 {-1e+06 3e+06}}

test fit-loop-short {a record that stops before its last step fails} -body {
    set path [file join $::scratch loop_short.dat]
    set channel [open $path w]
    for {set n 0} {$n <= 50} {incr n} {
        puts $channel "[expr {$n * 0.1e-9}] 0.6"
    }
    close $channel
    fit::loop_rates $path 8e-9 2
} -returnCodes error -match glob -result {*before its last step}

test fit-zero-crossing {the set point falls between the levels whose slopes change sign} -body {
    list [format %.3f [fit::zero_crossing {0.6 0.8 1.0} {-3e5 -1e5 3e5}]] [fit::zero_crossing {0.6 0.8} {2e5 3e5}] \
        [format %.3f [fit::zero_crossing {0.6 0.8 1.0} {-3e5 1e5 3e5}]]
} -result {0.850 {} 0.750}

test fit-tail-at {the tail table interpolates and holds at its ends} -body {
    set table {{0 6e-3} {0.5 3e-3} {1.0 1e-3}}
    lmap level {-0.2 0.25 0.75 1.5} {format %.2g [fit::tail_at $table $level]}
} -result {0.006 0.0045 0.002 0.001}

test fit-tail-read {the tail table reads in order} -body {
    set path [file join $::scratch tail.txt]
    set channel [open $path w]
    puts $channel "0 6.1e-3\n0.9 1.2e-3"
    close $channel
    fit::read_tail $path
} -result {{0 6.1e-3} {0.9 1.2e-3}}

test fit-tail-garbled {a garbled or falling tail table fails} -body {
    set path [file join $::scratch tail_bad.txt]
    set channel [open $path w]
    puts $channel "0.9 1.2e-3\n0 6.1e-3"
    close $channel
    set falling [catch {fit::read_tail $path} message]
    set channel [open $path w]
    puts $channel "0 6.1e-3\n0.9 ma"
    close $channel
    set garbled [catch {fit::read_tail $path} other]
    list $falling [string match "*does not rise" $message] $garbled [string match "*bad line*" $other]
} -result {1 1 1 1}

proc write_bias {path final} {
    set channel [open $path w]
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set enable [expr {$t < 10e-9 ? 0.0 : 1.8}]
        set current [expr {$t < 10e-9 ? 0.0 : $final * (1 - exp(-($t - 10e-9) / 20e-9))}]
        puts $channel "$t $current $t $enable"
    }
    close $channel
}

test bench-bias-delay {an exponential start of 20 ns holds 90% after 46 ns} -body {
    set path [file join $::scratch bias.dat]
    write_bias $path 4e-3
    lassign [bench::bias_delay $path] delay final
    list [format %.0f [expr {$delay * 1e9}]] [format %.2f [expr {$final * 1e3}]]
} -result {46 4.00}

test bench-bias-dead {a bias that never starts fails} -body {
    set path [file join $::scratch dead.dat]
    write_bias $path 1e-6
    bench::bias_delay $path
} -returnCodes error -match glob -result {*never started}

cleanupTests
