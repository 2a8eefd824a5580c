source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable offset 1e6
    variable bands {0 7}
    variable groups {low mid high}
    variable pairs {lowmid {low mid} lowhigh {low high} midhigh {mid high}}
    variable window 10e-9
    variable fit_span 0.15
}

proc noise::kelvin {celsius} {
    if {![string is double -strict $celsius]} {
        error "temperature is not a number: $celsius"
    }
    return [expr {$celsius + 273.15}]
}

# linear interpolation in an ascending table
proc noise::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs matching lists of two or more points"
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x1 <= $x0} {
            error "interpolation table is not ascending at $x1"
        }
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
}

# least squares of g = a + b w^2: a flat conductance and a series R-C loss
proc noise::fit_square {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $frequencies] < 3} {
        error "the fit needs three or more points"
    }
    set count [llength $frequencies]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach f $frequencies g $values {
        set x [expr {pow(2 * acos(-1) * $f, 2)}]
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $g}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $g}]
    }
    set determinant [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$determinant <= 0} {
        error "the fit points are all at one frequency"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $determinant}]
    set flat [expr {($sum_y - $slope * $sum_x) / $count}]
    return [list $flat $slope]
}

# tank loss and Q at f0 from the whole tank's and the inductor's impedance
proc noise::tank {table f0} {
    variable fit_span
    lassign $table frequencies tank_re tank_im coil_re coil_im
    set coil_g {}
    set coil_l {}
    set coil_q {}
    set core_g {}
    foreach f $frequencies tr $tank_re ti $tank_im cr $coil_re ci $coil_im {
        set tank_mag [expr {$tr * $tr + $ti * $ti}]
        set coil_mag [expr {$cr * $cr + $ci * $ci}]
        if {$tank_mag <= 0 || $coil_mag <= 0 || $cr <= 0} {
            error "impedance at [expr {$f / 1e9}] GHz is zero or has no loss"
        }
        lappend coil_g [expr {$cr / $coil_mag}]
        lappend coil_l [expr {$ci / (2 * acos(-1) * $f)}]
        lappend coil_q [expr {$ci / $cr}]
        lappend core_g [expr {$tr / $tank_mag - $cr / $coil_mag}]
    }

    set near_f {}
    set near_g {}
    foreach f $frequencies g $core_g {
        if {abs($f - $f0) <= $fit_span * $f0} {
            lappend near_f $f
            lappend near_g $g
        }
    }
    lassign [fit_square $near_f $near_g] flat slope

    set omega [expr {2 * acos(-1) * $f0}]
    set conductance [interpolate $frequencies $coil_g $f0]
    set inductance [interpolate $frequencies $coil_l $f0]
    set series [expr {$slope * $omega * $omega}]
    set loss [expr {$conductance + $series}]
    if {$loss <= 0 || $inductance <= 0} {
        error "no tank loss or inductance at [expr {$f0 / 1e9}] GHz"
    }
    set resistance [expr {1.0 / $loss}]
    return [dict create \
        inductance $inductance \
        coil_q [interpolate $frequencies $coil_q $f0] \
        coil_g $conductance \
        series_g $series \
        flat_g $flat \
        rp $resistance \
        q [expr {$resistance / ($omega * $inductance)}]]
}

# noise current density into the tank over that of R_p alone
proc noise::factor {density resistance kelvin} {
    variable boltzmann
    if {$density <= 0 || $resistance <= 0} {
        error "noise density and R_p must be positive"
    }
    return [expr {$density * $density * $resistance / (4 * $boltzmann * $kelvin)}]
}

proc noise::leeson {factor kelvin power f0 q} {
    variable boltzmann
    variable offset
    if {$factor <= 0 || $power <= 0 || $q <= 0} {
        error "Leeson needs a positive noise factor, power and Q"
    }
    set ratio [expr {$f0 / (2 * $q * $offset)}]
    return [expr {10 * log10(2 * $boltzmann * $kelvin * $factor / $power * $ratio * $ratio)}]
}

proc noise::power_sum {args} {
    set total 0.0
    foreach level $args {
        set total [expr {$total + pow(10, $level / 10.0)}]
    }
    return [expr {10 * log10($total)}]
}

# group covariances at the offset from the densities of each group and of each difference
proc noise::covariance {densities} {
    variable groups
    variable pairs
    foreach name [concat $groups [dict keys $pairs]] {
        if {![dict exists $densities $name]} {
            error "no noise density for $name"
        }
    }
    set matrix {}
    foreach first $groups {
        set row {}
        foreach second $groups {
            set a [dict get $densities $first]
            if {$first eq $second} {
                lappend row [expr {$a * $a}]
                continue
            }
            set b [dict get $densities $second]
            dict for {pair members} $pairs {
                if {$members eq [list $first $second] || $members eq [list $second $first]} {
                    set d [dict get $densities $pair]
                }
            }
            lappend row [expr {($a * $a + $b * $b - $d * $d) / 2.0}]
        }
        lappend matrix $row
    }
    return $matrix
}

# frequency noise in Hz^2/Hz from the group sensitivities (Hz/V) and covariances
proc noise::frequency_noise {sensitivities matrix} {
    set total 0.0
    foreach k_row $sensitivities row $matrix {
        foreach k_column $sensitivities value $row {
            set total [expr {$total + $k_row * $k_column * $value}]
        }
    }
    if {$total <= 0} {
        error "frequency noise is not positive ($total)"
    }
    return $total
}

proc noise::tune_level {frequency_noise} {
    variable offset
    return [expr {10 * log10($frequency_noise / (2 * $offset * $offset))}]
}

proc noise::read_densities {path} {
    set text [measure::read_text $path]
    set densities {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string match u* [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$path: bad line: $line"
        }
        dict set densities [string range [lindex $line 0] 1 end] [lindex $line 1]
    }
    return $densities
}

# frequency, amplitude and group voltages over the last window of one oscillating run
proc noise::run_figures {path} {
    variable window
    lassign [measure::read_columns $path 4] time differential low mid high
    set stop [lindex $time end]
    set start [expr {$stop - $window}]
    if {$start < [lindex $time 0]} {
        error "$path: record shorter than one window"
    }
    set crossings [measure::rising_crossings $time $differential]
    set figures [dict create \
        frequency [measure::frequency $crossings $start $stop] \
        amplitude [expr {[measure::peak_to_peak $time $differential $start $stop] / 2.0}]]
    foreach name {low mid high} values [list $low $mid $high] {
        dict set figures $name [measure::average $time $values $start $stop]
    }
    return $figures
}

# Hz per volt of gate minus channel, per unit, from runs with each group's offset raised and lowered
proc noise::sensitivities {runs} {
    variable groups
    if {[llength $runs] != 2 * [llength $groups]} {
        error "expected [expr {2 * [llength $groups]}] offset runs, got [llength $runs]"
    }
    set result {}
    foreach group $groups {raised lowered} $runs {
        set step [expr {[dict get $raised $group] - [dict get $lowered $group]}]
        if {$step < 1e-3} {
            error "the $group offsets moved their group by [format %.2g $step] V"
        }
        lappend result [expr {([dict get $raised frequency] - [dict get $lowered frequency]) / $step}]
    }
    return $result
}

proc noise::read_resistor {path} {
    set fields [string trim [measure::read_text $path]]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
        error "$path: expected output and input-referred density"
    }
    return $fields
}

# measured noise power of a lone resistor over 4kTR, R from its own transfer
proc noise::resistor_ratio {density referred kelvin} {
    variable boltzmann
    if {$density <= 0 || $referred <= 0} {
        error "resistor noise is zero"
    }
    set resistance [expr {$density / $referred}]
    return [expr {$density * $density / (4 * $boltzmann * $kelvin * $resistance)}]
}

# integrator start and slope, detector balance, noise density at 1 MHz, and the two held runs
proc noise::read_loop {path} {
    set lines {}
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 4} {
        error "$path: expected 4 lines, got [llength $lines]"
    }
    lassign $lines settled density first second
    if {[llength $settled] != 3 || [llength $density] != 1 || [llength $first] != 2 || [llength $second] != 2} {
        error "$path: bad layout"
    }
    foreach field [concat $settled $density [lindex $first 0] [lindex $second 0]] {
        if {![string is double -strict $field]} {
            error "$path: not a number: $field"
        }
    }
    lassign $settled voltage slope balance
    if {$voltage < 0} {
        error "no settled integrator voltage for this corner and band"
    }
    if {$balance < 0} {
        error "the detector did not balance at the operating point"
    }
    return [dict create settled $voltage balance $balance density $density held [list $first $second]]
}

# amplitude, frequency, integrator current and detector input over the last window of a held run
proc noise::held_figures {path} {
    variable window
    lassign [measure::read_columns $path 3] time differential current detect
    set stop [lindex $time end]
    set start [expr {$stop - $window}]
    if {$start < [lindex $time 0]} {
        error "$path: record shorter than one window"
    }
    return [dict create \
        amplitude [expr {[measure::peak_to_peak $time $differential $start $stop] / 2.0}] \
        frequency [measure::frequency [measure::rising_crossings $time $differential] $start $stop] \
        current [measure::average $time $current $start $stop] \
        detect [measure::average $time $detect $start $stop]]
}

# the loop's share of the phase noise at the offset
# the noise current into the integrator is referred to the amplitude by the held runs' current per
# volt of amplitude, passed by the closed loop 1 / (1 + jf/fc) with fc = g / (2 pi C) (g from the held
# runs, C from the node's impedance), and turned into frequency by the held runs' slope
proc noise::loop_level {impedance density voltages runs} {
    variable offset
    lassign $impedance resistance reactance
    lassign $voltages low high
    lassign $runs first second
    if {$high <= $low} {
        error "held voltages must rise: $low then $high"
    }
    set magnitude [expr {hypot($resistance, $reactance)}]
    if {$magnitude <= 0 || $reactance >= 0} {
        error "the integrator node shows no capacitance"
    }
    set omega [expr {2 * acos(-1) * $offset}]
    set capacitance [expr {-$reactance / ($magnitude * $magnitude) / $omega}]
    set current_noise [expr {$density / $magnitude}]
    set amplitude_step [expr {[dict get $second amplitude] - [dict get $first amplitude]}]
    if {abs($amplitude_step) < 1e-4} {
        error [format "the held runs moved the amplitude by %.2g V" $amplitude_step]
    }
    set per_amplitude [expr {([dict get $second current] - [dict get $first current]) / $amplitude_step}]
    set per_integrator [expr {abs(([dict get $second current] - [dict get $first current]) / ($high - $low))}]
    set sensitivity [expr {([dict get $second frequency] - [dict get $first frequency]) / $amplitude_step}]
    if {$per_amplitude == 0 || $per_integrator == 0} {
        error "the held runs show no integrator current step"
    }
    set crossover [expr {$per_integrator / (2 * acos(-1) * $capacitance)}]
    set transfer [expr {1.0 / sqrt(1 + pow($offset / $crossover, 2))}]
    set amplitude_noise [expr {$current_noise / abs($per_amplitude)}]
    set frequency_noise [expr {pow($sensitivity * $amplitude_noise * $transfer, 2)}]
    if {$frequency_noise <= 0} {
        error "the loop shows no frequency noise"
    }
    return [dict create level [tune_level $frequency_noise] capacitance $capacitance crossover $crossover \
        transfer $transfer amplitude_noise $amplitude_noise sensitivity $sensitivity]
}

proc noise::loop_part {folder band} {
    set loop [read_loop [file join $folder band${band}_loop.txt]]
    lassign [measure::read_columns [file join $folder band${band}_zint.dat] 2] frequencies resistance reactance
    if {[llength $frequencies] != 3} {
        error "band $band: expected the integrator impedance at three frequencies"
    }
    set runs {}
    set voltages {}
    foreach held [lsort -real -index 0 [dict get $loop held]] {
        lappend voltages [lindex $held 0]
        lappend runs [held_figures [file join $folder [lindex $held 1]]]
    }
    return [loop_level [list [lindex $resistance 1] [lindex $reactance 1]] [dict get $loop density] $voltages $runs]
}

proc noise::band {folder band kelvin} {
    set runs {}
    foreach run {0 1 2 3 4 5 6} {
        lappend runs [run_figures [file join $folder band${band}_run$run.dat]]
    }
    set reference [lindex $runs 0]
    set f0 [dict get $reference frequency]
    set amplitude [dict get $reference amplitude]

    set table [measure::read_columns [file join $folder band${band}_ac.dat] 4]
    set tank [tank $table $f0]
    set resistance [dict get $tank rp]
    set q [dict get $tank q]

    lassign [measure::read_columns [file join $folder band${band}_rf.dat] 1] frequencies densities
    set factor [factor [interpolate $frequencies $densities $f0] $resistance $kelvin]
    set power [expr {$amplitude * $amplitude / (2 * $resistance)}]
    set tank_level [leeson $factor $kelvin $power $f0 $q]

    set sensitivities [sensitivities [lrange $runs 1 end]]
    set matrix [covariance [read_densities [file join $folder band${band}_lf.txt]]]
    set tune_level [tune_level [frequency_noise $sensitivities $matrix]]
    set groups {}
    foreach k $sensitivities row $matrix index {0 1 2} {
        lappend groups [tune_level [expr {$k * $k * [lindex $row $index]}]]
    }

    set loop [loop_part $folder $band]
    set loop_level [dict get $loop level]

    return [dict create band $band f0 $f0 amplitude $amplitude rp $resistance q $q \
        coil_q [dict get $tank coil_q] series_g [dict get $tank series_g] factor $factor \
        tank_level $tank_level tune_level $tune_level loop_level $loop_level loop $loop \
        total [power_sum $tank_level $tune_level $loop_level] \
        sensitivities $sensitivities group_levels $groups]
}

# the band with the highest phase noise; the first listed wins a tie
proc noise::worst {results} {
    if {$results eq ""} {
        error "no band to compare"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result total] > [dict get $worst total]} {
            set worst $result
        }
    }
    return $worst
}

proc noise::print_band {result prefix} {
    puts [format "%spn_1mhz_dbc = %.2f" $prefix [dict get $result total]]
    puts [format "%spn_tank_dbc = %.2f" $prefix [dict get $result tank_level]]
    puts [format "%spn_tune_dbc = %.2f" $prefix [dict get $result tune_level]]
    puts [format "%spn_loop_dbc = %.2f" $prefix [dict get $result loop_level]]
    puts [format "%sq_tank = %.3f" $prefix [dict get $result q]]
    puts [format "%snoise_factor = %.3f" $prefix [dict get $result factor]]
    puts [format "%sf0_ghz = %.5f" $prefix [expr {[dict get $result f0] / 1e9}]]
    puts [format "%samplitude_v = %.4f" $prefix [dict get $result amplitude]]
    puts [format "%srp_ohm = %.1f" $prefix [dict get $result rp]]
}

proc print_noise {folder temperature} {
    set kelvin [noise::kelvin $temperature]
    set results {}
    foreach band $noise::bands {
        set result [noise::band $folder $band $kelvin]
        lappend results $result
        lassign [dict get $result sensitivities] low mid high
        lassign [dict get $result group_levels] low_level mid_level high_level
        puts [format "band %d: inductor Q %.2f, series loss %.3f mS, gate sensitivity per unit %.2f %.2f %.2f MHz/V (low mid high), groups alone %.1f %.1f %.1f dBc/Hz" \
            $band [dict get $result coil_q] [expr {[dict get $result series_g] * 1e3}] \
            [expr {$low / 1e6}] [expr {$mid / 1e6}] [expr {$high / 1e6}] $low_level $mid_level $high_level]
        set loop [dict get $result loop]
        puts [format "band %d loop: integrator %.2f pF, crossover %.1f kHz, transfer at 1 MHz %.4f, amplitude noise %.3g V/rtHz, %.1f MHz/V of amplitude" \
            $band [expr {[dict get $loop capacitance] * 1e12}] [expr {[dict get $loop crossover] / 1e3}] [dict get $loop transfer] \
            [dict get $loop amplitude_noise] [expr {[dict get $loop sensitivity] / 1e6}]]
        noise::print_band $result "band${band}_"
    }

    set worst [noise::worst $results]
    puts "worst_band = [dict get $worst band]"
    noise::print_band $worst ""

    lassign [noise::read_resistor [file join $folder resistor.txt]] density referred
    puts [format "resistor_noise_ratio = %.4f" [noise::resistor_ratio $density $referred $kelvin]]
}

measure::main [info script] print_noise SIGNOFF_TEMP
