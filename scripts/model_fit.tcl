source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable harmonics 9
}

# sine and cosine weights of one frequency, by least squares with an offset
proc fit::fundamental {time values omega start stop} {
    set n 0
    foreach name {ss sc s1 cc c1 vs vc v1} {
        set $name 0.0
    }
    foreach t $time v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        set s [expr {sin($omega * $t)}]
        set c [expr {cos($omega * $t)}]
        set ss [expr {$ss + $s * $s}]
        set sc [expr {$sc + $s * $c}]
        set s1 [expr {$s1 + $s}]
        set cc [expr {$cc + $c * $c}]
        set c1 [expr {$c1 + $c}]
        set vs [expr {$vs + $v * $s}]
        set vc [expr {$vc + $v * $c}]
        set v1 [expr {$v1 + $v}]
        incr n
    }
    if {$n < 16} {
        error "fewer than 16 samples between $start and $stop s"
    }
    lassign [solve3 [list $ss $sc $s1 $sc $cc $c1 $s1 $c1 $n] [list $vs $vc $v1]] a b
    return [list $a $b]
}

# 3 by 3 linear system, row-major, by Cramer's rule
proc fit::solve3 {m r} {
    lassign $m a b c d e f g h i
    set det [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
    if {abs($det) < 1e-30 * (abs($a) + abs($e) + abs($i)) ** 3} {
        error "singular fit: the window holds too little of a period"
    }
    lassign $r p q s
    set x [expr {($p * ($e * $i - $f * $h) - $b * ($q * $i - $f * $s) + $c * ($q * $h - $e * $s)) / $det}]
    set y [expr {($a * ($q * $i - $f * $s) - $p * ($d * $i - $f * $g) + $c * ($d * $s - $q * $g)) / $det}]
    set z [expr {($a * ($e * $s - $q * $h) - $b * ($d * $s - $q * $g) + $p * ($d * $h - $e * $g)) / $det}]
    return [list $x $y $z]
}

# admittance of a port from its voltage and current weights: {G C}
proc fit::admittance {voltage current omega} {
    lassign $voltage va vb
    lassign $current ia ib
    # a sin + b cos has the phasor b - j a
    set vr $vb
    set vi [expr {-$va}]
    set ir $ib
    set ii [expr {-$ia}]
    set magnitude [expr {$vr * $vr + $vi * $vi}]
    if {$magnitude == 0} {
        error "no drive voltage"
    }
    set g [expr {($ir * $vr + $ii * $vi) / $magnitude}]
    set b [expr {($ii * $vr - $ir * $vi) / $magnitude}]
    return [list $g [expr {$b / $omega}]]
}

# reactive weight of the harmonic currents, sum of n/(n^2-1) |I_n|^2 / A^2
proc fit::harmonic_weight {time values omega start stop amplitude} {
    variable harmonics
    set sum 0.0
    for {set n 2} {$n <= $harmonics} {incr n} {
        lassign [fundamental $time $values [expr {$n * $omega}] $start $stop] a b
        set sum [expr {$sum + $n / ($n * $n - 1.0) * ($a * $a + $b * $b)}]
    }
    return [expr {$sum / ($amplitude * $amplitude)}]
}

# one staircase record: a list of {amplitude G C common_mode harmonic_weight}, one per step
proc fit::staircase {path omega step_s steps periods} {
    lassign [measure::read_columns $path 3] time voltage current common
    set stop [lindex $time end]
    if {$stop < $steps * $step_s * 0.999} {
        error "$path ends at $stop s, before its last step"
    }
    set span [expr {$periods * 2 * acos(-1) / $omega}]
    set levels {}
    for {set k 1} {$k <= $steps} {incr k} {
        set end [expr {$k * $step_s}]
        set start [expr {$end - $span}]
        lassign [measure::window $time $voltage $start $end] times window_v
        lassign [measure::window $time $current $start $end] - window_i
        set v [fundamental $times $window_v $omega $start $end]
        set i [fundamental $times $window_i $omega $start $end]
        lassign [admittance $v $i $omega] g c
        set cm [measure::average $time $common $start $end]
        set amplitude [expr {hypot([lindex $v 0], [lindex $v 1])}]
        set weight [harmonic_weight $times $window_i $omega $start $end $amplitude]
        lappend levels [list $amplitude $g $c $cm $weight]
    }
    return $levels
}

# inductor: L and R_s at a low frequency, its own C and shunt loss at the fit frequency
proc fit::inductor {low_hz z_low fit_hz z_fit} {
    lassign $z_low real_low imag_low
    lassign $z_fit real_fit imag_fit
    set pi [expr {acos(-1)}]
    set inductance [expr {$imag_low / (2 * $pi * $low_hz)}]
    set resistance $real_low
    if {$inductance <= 0 || $resistance <= 0} {
        error "inductor run gives L $inductance and R $resistance"
    }
    set omega [expr {2 * $pi * $fit_hz}]
    set magnitude [expr {$real_fit ** 2 + $imag_fit ** 2}]
    set g_total [expr {$real_fit / $magnitude}]
    set b_total [expr {-$imag_fit / $magnitude}]
    set series [expr {$resistance ** 2 + ($omega * $inductance) ** 2}]
    set capacitance [expr {($b_total + $omega * $inductance / $series) / $omega}]
    set shunt [expr {$g_total - $resistance / $series}]
    return [list $inductance $resistance $capacitance $shunt $omega]
}

# key value lines as a dict; every value must be a number
proc fit::read_values {path names} {
    set text [measure::read_text $path]
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] < 2} {
            error "$path: bad line: $line"
        }
        set key [lindex $line 0]
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "$path: not a number in: $line"
            }
        }
        dict set values $key [lrange $line 1 end]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

# model output: point KIND BAND VTUNE HZ AMPLITUDE
proc fit::read_model {path} {
    set text [measure::read_text $path]
    set points {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        if {[llength $line] != 7} {
            error "$path: bad line: $line"
        }
        lassign $line - kind band tune hertz swing control
        if {$kind ni {compare plan} || ![string is integer -strict $band] || ![string is double -strict $tune]
            || ![string is double -strict $hertz] || ![string is double -strict $swing] || ![string is double -strict $control]} {
            error "$path: bad line: $line"
        }
        if {$hertz <= 0} {
            error "$path: the model does not oscillate at band $band, vtune $tune V"
        }
        lappend points [list $kind $band $tune $hertz $swing $control]
    }
    if {$points eq ""} {
        error "$path holds no point"
    }
    return $points
}

# signed error in percent of each transistor point, and the worst magnitude
proc fit::compare {transistor model} {
    set rows {}
    set worst ""
    foreach {key hertz} $transistor {
        if {![dict exists $model $key]} {
            error "the model has no point $key"
        }
        set error [expr {100.0 * ([dict get $model $key] - $hertz) / $hertz}]
        lappend rows [list {*}$key $hertz [dict get $model $key] $error]
        if {$worst eq "" || abs($error) > $worst} {
            set worst [expr {abs($error)}]
        }
    }
    if {$worst eq ""} {
        error "no transistor point to compare"
    }
    return [list $worst $rows]
}

# rms thermal noise of the tank, where the envelope starts
proc fit::noise_amplitude {temperature_c capacitance} {
    variable boltzmann
    return [expr {sqrt($boltzmann * ($temperature_c + 273.15) / $capacitance)}]
}

# one column of every amplitude step, run after run
proc fit::staircase_column {runs column} {
    set values {}
    foreach run $runs {
        foreach level $run {
            lappend values [lindex $level $column]
        }
    }
    return $values
}

# least-squares slope of a waveform between two times
proc fit::slope {time values start stop} {
    lassign [measure::window $time $values $start $stop] times window
    set n [llength $times]
    if {$n < 8} {
        error "fewer than 8 samples between $start and $stop s"
    }
    set mean_t [expr {[tcl::mathop::+ {*}$times] / $n}]
    set mean_v [expr {[tcl::mathop::+ {*}$window] / $n}]
    set num 0.0
    set den 0.0
    foreach t $times v $window {
        set num [expr {$num + ($t - $mean_t) * ($v - $mean_v)}]
        set den [expr {$den + ($t - $mean_t) ** 2}]
    }
    return [expr {$num / $den}]
}

# integrator slope over the second half of each drive step
proc fit::loop_rates {path step_s steps} {
    lassign [measure::read_columns $path 1] time control
    set stop [lindex $time end]
    if {$stop < $steps * $step_s * 0.999} {
        error "$path ends at $stop s, before its last step"
    }
    set rates {}
    for {set k 1} {$k <= $steps} {incr k} {
        set end [expr {$k * $step_s}]
        lappend rates [slope $time $control [expr {$end - $step_s / 2}] $end]
    }
    return [list [lindex $control 0] $rates]
}

# first level where a rising table of values crosses zero, linearly, or empty
proc fit::zero_crossing {levels values} {
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] u [lrange $values 0 end-1] w [lrange $values 1 end] {
        if {$u < 0 && $w >= 0} {
            return [expr {$a + ($b - $a) * (0.0 - $u) / ($w - $u)}]
        }
    }
    return ""
}

# tail current at an integrator voltage, linear between table points, held at the ends
proc fit::tail_at {table level} {
    if {$level <= [lindex $table 0 0]} {
        return [lindex $table 0 1]
    }
    foreach low [lrange $table 0 end-1] high [lrange $table 1 end] {
        lassign $low v0 i0
        lassign $high v1 i1
        if {$level < $v1} {
            return [expr {$i0 + ($i1 - $i0) * ($level - $v0) / ($v1 - $v0)}]
        }
    }
    return [lindex $table end 1]
}

# integrator voltage and core current, one pair a line, rising in voltage
proc fit::read_tail {path} {
    set table {}
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$path line $number: bad line: $line"
        }
        if {$table ne "" && [lindex $line 0] <= [lindex $table end 0]} {
            error "$path line $number: integrator voltage does not rise"
        }
        lappend table $line
    }
    if {[llength $table] < 2} {
        error "$path holds fewer than two points"
    }
    return $table
}

# the package of fitted tables, in SystemVerilog
proc fit::package {corner scalars tunes amplitudes core bits supply {tail {}} {loop_levels {}} {rates {}} {current {}}} {
    set lines [list "// generated by scripts/model_bench.tcl from the block runs at corner $corner" "package vco_fit;"]
    foreach {name value} $scalars {
        lappend lines [format "  localparam real %s = %.9g;" $name $value]
    }
    lappend lines [format "  localparam int TUNE_POINTS = %d;" [llength $tunes]]
    lappend lines [format "  localparam int AMP_POINTS = %d;" [llength $amplitudes]]
    lappend lines {*}[case_function tune_point {i} $tunes]
    lappend lines {*}[case_function amp_point {j} $amplitudes]
    set count [llength $amplitudes]
    foreach {name column} {core_c 2 core_g 1 core_h 4} {
        lappend lines {*}[case_function $name {i j} [staircase_column $core $column] $count]
    }
    foreach {name column} {bit_c 2 bit_g 1 bit_h 4} {
        lappend lines {*}[case_function $name {k j} [staircase_column $bits $column] $count]
    }
    foreach {name column} {supply_c 2 supply_g 1 supply_h 4} {
        lappend lines {*}[case_function $name {j} [lmap level $supply {lindex $level $column}]]
    }
    foreach {name column} {current_c 2 current_g 1 current_h 4} {
        lappend lines {*}[case_function $name {j} [lmap level $current {lindex $level $column}]]
    }
    lappend lines "" [format "  localparam int TAIL_POINTS = %d;" [llength $tail]]
    lappend lines {*}[case_function tail_vint {m} [lmap point $tail {lindex $point 0}]]
    lappend lines {*}[case_function tail_current {m} [lmap point $tail {lindex $point 1}]]
    lappend lines [format "  localparam int LOOP_POINTS = %d;" [llength $loop_levels]]
    lappend lines {*}[case_function loop_amp {n} $loop_levels]
    lappend lines {*}[case_function loop_rate {n} $rates]
    lappend lines "endpackage"
    return [join $lines \n]\n
}

proc fit::case_function {name arguments values {count 1}} {
    set ports [join [lmap argument $arguments {string cat "input int " $argument}] ", "]
    set index [expr {[llength $arguments] == 1 ? [lindex $arguments 0] : "[lindex $arguments 0] * $count + [lindex $arguments 1]"}]
    set lines [list "" "  function automatic real $name\($ports\);" "    case ($index)"]
    set position 0
    foreach value $values {
        lappend lines [format "      %d: return %.9g;" $position $value]
        incr position
    }
    lappend lines "      default: return 0.0;" "    endcase" "  endfunction"
    return $lines
}
