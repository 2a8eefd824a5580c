source [file join [file dirname [info script]] model_fit.tcl]

namespace eval bench {
    variable fit_hz 2.4e9
    variable low_hz 100e6
    variable levels {0.1 0.4 0.7 1.0 1.3 1.6 1.9 2.2}
    variable step_ns 8
    variable loop_levels {0.3 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.6}
    variable loop_step_ns 30
    variable periods 10
    variable tunes {0.2 0.4 0.525 0.65 0.775 0.9 1.025 1.15 1.275 1.4 1.6}
    variable bit_tune 0.9
    variable supply_step 0.1
    variable tune_points {0.4 0.65 0.9 1.15 1.4}
    variable band_points {0.4 1.4}
    variable tail_coarse {0 0.2 0.3}
    variable tail_fine {0.32 0.98 0.02}
    variable corners {tt 0 ss_cold 1 ss_hot 2 ff_cold 3 ff_hot 4}
}

# the settled-start tables of the regulated benches, for a point of band code
proc bench::settled_start {code} {
    global root
    return "set code = $code\n.include [file join $root benches settled_start.inc]\n"
}

# a deck fails on a non-zero exit or an error line in its log
proc bench::spice {folder name text} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp << "" > $log 2>@1} message]
    cd $here
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {$status} {
        error "ngspice $name.sp failed: $message"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command} $line]} {
            error "ngspice $name.sp: $line"
        }
    }
}

proc bench::head {title} {
    global env
    return "$title\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
}

# inductor alone, driven across p and n
proc bench::inductor_deck {} {
    variable fit_hz
    variable low_hz
    append text [head "model block: inductor"] {
xind p n ct 0 vco_ind
iin n p dc 0 ac 1

.control
set num_threads=1
} "ac lin 1 $low_hz $low_hz\n" {let zr = real(v(p) - v(n))
let zi = imag(v(p) - v(n))
echo "low $&zr $&zi" > inductor.txt
} "ac lin 1 $fit_hz $fit_hz\n" {let zr = real(v(p) - v(n))
let zi = imag(v(p) - v(n))
echo "fit $&zr $&zi" >> inductor.txt
.endc
.end
}
    return $text
}

# core, bias and divider loads under a staircase drive with a floating common mode
proc bench::core_deck {runs corner_index levels step_ns} {
    global root
    variable fit_hz
    set corners {}
    set k 0
    foreach level $levels {
        if {$k == 0} {
            lappend corners 0 $level
        } else {
            lappend corners [expr {$k * $step_ns}]n [lindex $levels [expr {$k - 1}]] [expr {$k * $step_ns + 1}]n $level
        }
        incr k
    }
    lappend corners [expr {$k * $step_ns}]n [lindex $levels end]
    set stop [expr {$k * $step_ns}]n
    append text [head "model block: core under a sinusoidal drive"] {.param vt=0.9 b0=0 b1=0 b2=0 extra=0 vint0=0
.ic v(xcore.xamp.vint)={vint0}
.ic v(xcore.xamp.lowflag)=0
xcore outp outn vtune band0 band1 band2 en aac iref vbn vbs istr vdd 0 vco_core
xbias en iref vbn vbs istr vdd 0 vco_bias
vsup vdd 0 {vdd + extra}
raac vdd aac 1k
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
vtsrc vtsrc 0 {vt}
rtune vtsrc vtune 10k
ctune vtune 0 10p
ren vdd en 1k
vb0 b0src 0 {b0 * vdd}
rb0 b0src band0 1k
vb1 b1src 0 {b1 * vdd}
rb1 b1src band1 1k
vb2 b2src 0 {b2 * vdd}
rb2 b2src band2 1k

* drive amplitude steps; the common mode floats as it does across the inductor
} "vamp amp 0 pwl([join $corners { }])\n" \
"bdp outp cm v = v(amp) / 2 * sin(2 * pi * $fit_hz * time)\n" \
"bdn cm outn v = v(amp) / 2 * sin(2 * pi * $fit_hz * time)\n" {

* runs start at band 0's settled integrator, so a bit's table is the bank alone,
* and the current run at band 7's, for the pairs' capacitance at a lower tail
.control
set num_threads=1
save v(outp) v(outn) v(cm) bdp#branch bdn#branch v(xcore.xamp.vint)
} ".include [file join $root benches integrator_ic.inc]\n" "set corner_index = $corner_index\n"
    foreach run $runs {
        lassign $run label code tune extra start
        if {$start eq ""} {
            set start 0
        }
        append text "alterparam vt = $tune\n"
        foreach bit {0 1 2} {
            append text "alterparam b$bit = [expr {($code >> $bit) & 1}]\n"
        }
        append text "alterparam extra = $extra\n" [settled_start $start] "reset\n" "tran 8p $stop 0 8p\n" "linearize\n" \
            "let vd = v(outp) - v(outn)\n" "let id = -(bdp#branch + bdn#branch) / 2\n" "let cm = v(cm)\n" \
            "wrdata stair_$label.dat vd id cm\n" "wrdata loop_$label.dat v(xcore.xamp.vint)\n" "destroy all\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# bias start: core supply current after en rises
proc bench::bias_deck {} {
    append text [head "model block: bias start"] {xcore outp outn vtune 0 0 0 en aac iref vbn vbs istr vcore 0 vco_core
xbias en iref vbn vbs istr vbias 0 vco_bias
raac vcore aac 1k
vcore vcore 0 {vdd}
vbias vbias 0 {vdd}
xload1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xload2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k
ctune vtune 0 10p
ven ensrc 0 pwl(0 0 10n 0 11n {vdd})
ren ensrc en 1k

.control
set num_threads=1
save vcore#branch v(en)
tran 0.1n 200n 0 0.1n
let icore = -vcore#branch
let enable = v(en)
wrdata bias.dat icore enable
.endc
.end
}
    return $text
}

# core current with the integrator held, and with aac low, at the operating point
proc bench::tail_deck {vdd} {
    variable tail_coarse
    variable tail_fine
    append text [head "model block: tail against the integrator"] {.param regulate=1 hold=0
xcore outp outn vtune 0 0 0 en aac iref vbn vbs istr vcore 0 vco_core
xbias en iref vbn vbs istr vbias 0 vco_bias
xind outp outn ct 0 vco_ind
vcore vcore 0 {vdd}
vbias vbias 0 {vdd}
ren vbias en 1k
vaac aacsrc 0 {regulate * vdd}
raac aacsrc aac 1k
vtsrc vtsrc 0 0.9
rtune vtsrc vtune 10k

* characterisation only: the integrator node is forced from outside
vhold xcore.xamp.vint 0 {hold}

.control
set num_threads=1
}
    # the tail falls steeply around the settled points, so the table is fine there
    lassign $tail_fine first last spacing
    set levels $tail_coarse
    for {set step 0} {$first + $step * $spacing <= $last + 1e-9} {incr step} {
        lappend levels [expr {$first + $step * $spacing}]
    }
    lappend levels 1.0 $vdd
    foreach level $levels {
        set level [format %.4f $level]
        append text "alterparam hold = $level\n" "reset\n" "op\n" "let icore = -vcore#branch\n" \
            "echo \"$level \$&icore\" >> tail.txt\n"
    }
    append text "alterparam hold = 0\n" "alterparam regulate = 0\n" "reset\n" "op\n" "let icore = -vcore#branch\n" \
        "let stop = v(xcore.xamp.stopmid)\n" "echo \"open \$&icore\" > open.txt\n" "echo \"stop \$&stop\" >> open.txt\n" \
        ".endc\n.end\n"
    return $text
}

# the transistor transients, one per distinct point
# an 8 ps step reads about 0.08% below the tune bench's 4 ps, and halves the bench
proc bench::transient_deck {points} {
    global root
    append text [head "model transistors: tune and bands points"] \
        ".include \"[file join $root cells vco.spice]\"\n" \
        ".param vt=0.9 rail=0 enable=1 regulate=1 rsource=10k b0=0 b1=0 b2=0\n" \
        ".include \"[file join $root benches vco_fixture.spice]\"\n" \
        ".include \"[file join $root benches integrator_start.spice]\"\n" {
.control
set num_threads=1
} ".include [file join $root benches integrator_ic.inc]\n" ".include [file join $root benches corner_index.inc]\n" \
        "save v(outp) v(outn)\n"
    foreach point $points {
        lassign $point code tune
        append text "alterparam vt = $tune\n"
        foreach bit {0 1 2} {
            append text "alterparam b$bit = [expr {($code >> $bit) & 1}]\n"
        }
        append text [settled_start $code] "reset\n" "tran 8p 80n 65n 8p\n" "let vd = v(outp) - v(outn)\n" "wrdata tran_${code}_$tune.dat vd\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# time from the en edge until the core current holds 90% of its final value
proc bench::bias_delay {path} {
    lassign [measure::read_columns $path 2] time current enable
    set stop [lindex $time end]
    set final [measure::average $time $current [expr {$stop - 20e-9}] $stop]
    if {$final < 1e-3} {
        error "$path: the core draws [expr {$final * 1e3}] mA at the end, so the bias never started"
    }
    set edge [measure::edge_time $time $enable [expr {[tcl::mathfunc::max {*}$enable] / 2}]]
    return [list [measure::settle_time $time $current $edge 0.1] $final]
}

proc bench::run {folder corner vdd temperature} {
    global root
    variable fit_hz
    variable low_hz
    variable levels
    variable step_ns
    variable periods
    variable tunes
    variable bit_tune
    variable supply_step
    variable tune_points
    variable band_points
    variable loop_levels
    variable loop_step_ns

    # inductor
    spice $folder inductor [inductor_deck]
    set values [fit::read_values [file join $folder inductor.txt] {low fit}]
    lassign [fit::inductor $low_hz [dict get $values low] $fit_hz [dict get $values fit]] inductance resistance c_inductor g_substrate omega_fit

    # core under drive
    set runs {}
    foreach tune $tunes {
        lappend runs [list tune_$tune 0 $tune 0]
    }
    foreach bit {0 1 2} {
        lappend runs [list bit$bit [expr {1 << $bit}] $bit_tune 0]
    }
    lappend runs [list supply 0 $bit_tune $supply_step]
    lappend runs [list current 0 $bit_tune 0 7]
    variable corners
    if {![dict exists $corners $corner]} {
        error "no settled-start entry for corner $corner"
    }
    spice $folder core [core_deck $runs [dict get $corners $corner] $levels $step_ns]
    set steps [llength $levels]
    foreach run $runs {
        set label [lindex $run 0]
        set table($label) [fit::staircase [file join $folder stair_$label.dat] $omega_fit [expr {$step_ns * 1e-9}] $steps $periods]
    }
    set core [lmap tune $tunes {set table(tune_$tune)}]
    set reference $table(tune_$bit_tune)
    set bits {}
    foreach bit {0 1 2} {
        lappend bits [lmap on $table(bit$bit) off $reference {
            list [lindex $off 0] [expr {[lindex $on 1] - [lindex $off 1]}] [expr {[lindex $on 2] - [lindex $off 2]}] \
                0 [expr {[lindex $on 4] - [lindex $off 4]}]
        }]
    }
    set supply [lmap up $table(supply) base $reference {
        list [lindex $base 0] [expr {([lindex $up 1] - [lindex $base 1]) / $supply_step}] [expr {([lindex $up 2] - [lindex $base 2]) / $supply_step}] \
            0 [expr {([lindex $up 4] - [lindex $base 4]) / $supply_step}]
    }]
    set common [lindex $reference 3 3]

    # integrator slope against a drive held long enough for the detector's hold to follow
    spice $folder detector [core_deck [list [list detector 0 $bit_tune 0]] [dict get $corners $corner] $loop_levels $loop_step_ns]
    lassign [fit::loop_rates [file join $folder loop_detector.dat] [expr {$loop_step_ns * 1e-9}] [llength $loop_levels]] vint_fit rates

    # tail against the integrator
    spice $folder tail [tail_deck $vdd]
    set tail [fit::read_tail [file join $folder tail.txt]]
    set open [fit::read_values [file join $folder open.txt] {open stop}]
    set i_open [dict get $open open]
    set vint_stop [dict get $open stop]

    # tables per ampere of tail, from the run started at band 7's integrator voltage
    lassign [measure::read_columns [file join $folder loop_current.dat] 1] - start_current
    set step_current [expr {[fit::tail_at $tail [lindex $start_current 0]] - [fit::tail_at $tail $vint_fit]}]
    if {abs($step_current) < 1e-5} {
        error "the current run moved the tail by only [expr {$step_current * 1e6}] uA"
    }
    set current [lmap low $table(current) base $reference {
        list [lindex $base 0] 0 [expr {([lindex $low 2] - [lindex $base 2]) / $step_current}] \
            0 [expr {([lindex $low 4] - [lindex $base 4]) / $step_current}]
    }]

    # bias start
    spice $folder bias [bias_deck]
    lassign [bias_delay [file join $folder bias.dat]] t_bias i_core

    # fitted package
    set c_mid [expr {[lindex $reference 3 2] + $c_inductor}]
    set scalars [list VDD_FIT $vdd L_DIFF $inductance R_SERIES $resistance C_INDUCTOR $c_inductor \
        G_SUBSTRATE $g_substrate OMEGA_FIT $omega_fit V_COMMON $common T_BIAS $t_bias \
        A_NOISE [fit::noise_amplitude $temperature $c_mid] VINT_FIT $vint_fit VINT_STOP $vint_stop VINT_TOP [lindex $tail end 0] \
        I_TAIL_OPEN $i_open]
    set channel [open [file join $folder vco_fit.sv] w]
    puts -nonewline $channel [fit::package $corner $scalars $tunes $levels $core $bits $supply $tail $loop_levels $rates $current]
    close $channel

    # model at the compared points and over the band plan
    set compared {}
    foreach code {0 7} {
        foreach tune $tune_points {
            lappend compared [list $code $tune]
        }
    }
    for {set code 0} {$code < 8} {incr code} {
        foreach tune $band_points {
            if {[list $code $tune] ni $compared} {
                lappend compared [list $code $tune]
            }
        }
    }
    set channel [open [file join $folder model_points.txt] w]
    foreach point $compared {
        puts $channel "compare $point"
    }
    for {set code 0} {$code < 8} {incr code} {
        for {set step 0} {$step <= 20} {incr step} {
            puts $channel [format "plan %d %.2f" $code [expr {0.4 + 0.05 * $step}]]
        }
    }
    close $channel
    set sources [list [file join $folder vco_fit.sv] {*}[lmap name {vco vco_meter vco_model_run} {file join $root model $name.sv}]]
    exec iverilog -g2012 -o [file join $folder model.vvp] {*}$sources 2>@1
    exec sh -c "cd '$folder' && vvp -n model.vvp > model.log 2>&1"
    set model {}
    set plan {}
    foreach point [fit::read_model [file join $folder model.log]] {
        lassign $point kind code tune hertz swing
        if {$kind eq "compare"} {
            dict set model [list $code [format %g $tune]] $hertz
        } else {
            lappend plan [format "%d %.2f %.6f %.4f" $code $tune [expr {$hertz / 1e9}] $swing]
        }
    }
    set channel [open [file join $folder plan.txt] w]
    puts $channel [join $plan \n]
    close $channel

    # transistors
    spice $folder transients [transient_deck $compared]
    set measured {}
    foreach point $compared {
        lassign $point code tune
        lassign [measure::read_columns [file join $folder tran_${code}_$tune.dat] 1] time vd
        dict set measured [list $code [format %g $tune]] [measure::settled_frequency $time $vd]
    }

    # agreement
    set tune_set {}
    foreach code {0 7} {
        foreach tune $tune_points {
            set key [list $code [format %g $tune]]
            lappend tune_set $key [dict get $measured $key]
        }
    }
    set band_set {}
    for {set code 0} {$code < 8} {incr code} {
        foreach tune $band_points {
            set key [list $code [format %g $tune]]
            lappend band_set $key [dict get $measured $key]
        }
    }
    lassign [fit::compare $tune_set $model] tune_worst tune_rows
    lassign [fit::compare $band_set $model] band_worst band_rows
    set channel [open [file join $folder compare.txt] w]
    foreach row [concat $tune_rows $band_rows] {
        lassign $row code tune transistor predicted error
        set line [format "%d %.2f %.6f %.6f %+.3f" $code $tune [expr {$transistor / 1e9}] [expr {$predicted / 1e9}] $error]
        puts $channel $line
        puts "point $line"
    }
    close $channel
    puts [format "l_diff_nh = %.4f" [expr {$inductance * 1e9}]]
    puts [format "r_series_ohm = %.4f" $resistance]
    puts [format "core_current_ma = %.4f" [expr {$i_core * 1e3}]]
    puts [format "bias_delay_ns = %.3f" [expr {$t_bias * 1e9}]]
    set crossing [fit::zero_crossing $loop_levels $rates]
    if {$crossing ne ""} {
        puts [format "set_point_vpp = %.4f" [expr {2 * $crossing}]]
    } else {
        puts "set_point_vpp not measured: the integrator slope keeps one sign over the drive levels"
    }
    puts [format "tail_open_ma = %.4f" [expr {$i_open * 1e3}]]
    puts [format "error_tune_max_pct = %.4f" $tune_worst]
    puts [format "error_bands_max_pct = %.4f" $band_worst]
    puts [format "error_max_pct = %.4f" [expr {max($tune_worst, $band_worst)}]]
}

proc bench::main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            puts stderr "$name is not set"
            exit 2
        }
    }
    set root [pwd]
    if {[catch {run $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main
}
