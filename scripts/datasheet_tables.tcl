source [file join [file dirname [info script]] measure.tcl]

namespace eval sheet {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

# a printed figure of a bench at a corner, from its logs
proc sheet::figure {root bench corner name} {
    set folder [file join $root $bench $corner]
    set logs [glob -nocomplain -directory $folder post.log command.log run.log]
    if {$logs eq ""} {
        error "no log in $folder"
    }
    foreach log $logs {
        foreach line [split [measure::read_text $log] \n] {
            if {[regexp "^\\s*(?:\\w+\\.)?$name\\s*=\\s*(\\S+)" $line -> value] && [string is double -strict $value]} {
                return $value
            }
        }
    }
    error "$folder prints no $name"
}

# the point lines of a tune or bands run: band vtune GHz Vpp mA
proc sheet::points {root bench corner} {
    set path [file join $root $bench $corner post.log]
    set points {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^point band (\d+) vtune (\S+) V\s+(\S+) GHz\s+(\S+) Vpp\s+(\S+) mA} $line -> band tune ghz vpp ma]} {
            lappend points [list $band $tune $ghz $vpp $ma]
        } elseif {[string match "point band *" $line]} {
            error "$path: unsettled or unreadable point: $line"
        }
    }
    if {$points eq ""} {
        error "$path lists no point"
    }
    return $points
}

proc sheet::table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set marker "   * - "
        foreach cell $row {
            lappend lines "$marker$cell"
            set marker "     - "
        }
    }
    return [join $lines \n]\n
}

proc sheet::band_ranges {root} {
    variable corners
    set rows {}
    for {set band 0} {$band < 8} {incr band} {
        set row [list $band]
        foreach corner $corners {
            set low ""
            set high ""
            foreach point [points $root bands $corner] {
                lassign $point b tune ghz
                if {$b == $band && $tune == 1.4} {
                    set low $ghz
                }
                if {$b == $band && $tune == 0.4} {
                    set high $ghz
                }
            }
            if {$low eq "" || $high eq ""} {
                error "bands at $corner lacks band $band at 0.4 or 1.4 V"
            }
            lappend row [format "%.3f to %.3f" $low $high]
        }
        lappend rows $row
    }
    return [table "Band ranges in GHz, vtune 1.4 to 0.4 V" [linsert $corners 0 Band] $rows]
}

proc sheet::kvco {root} {
    variable corners
    set rows {}
    foreach band {0 7} {
        set columns {}
        foreach corner $corners {
            set tunes {}
            set frequencies {}
            foreach point [points $root tune $corner] {
                lassign $point b tune ghz
                if {$b == $band} {
                    lappend tunes $tune
                    lappend frequencies [expr {$ghz * 1e3}]
                }
            }
            lappend columns [measure::kvco_slopes $tunes $frequencies]
        }
        for {set index 0} {$index < [llength $tunes] - 1} {incr index} {
            set row [list $band [format "%.2f to %.2f" [lindex $tunes $index] [lindex $tunes $index+1]]]
            foreach slopes $columns {
                lappend row [format "%.0f" [lindex $slopes $index]]
            }
            lappend rows $row
        }
    }
    return [table "KVCO in MHz/V by tuning segment" [list Band "vtune (V)" {*}$corners] $rows]
}

proc sheet::swing {root} {
    variable corners
    set rows {}
    foreach band {0 7} {
        set row [list "swing, band $band (Vpp)"]
        foreach corner $corners {
            set swings {}
            foreach point [points $root tune $corner] {
                if {[lindex $point 0] == $band} {
                    lappend swings [lindex $point 3]
                }
            }
            lappend row [format "%.2f to %.2f" [tcl::mathfunc::min {*}$swings] [tcl::mathfunc::max {*}$swings]]
        }
        lappend rows $row
    }
    return $rows
}

# one row per printed figure: label, bench, name, format
proc sheet::figures {root entries} {
    variable corners
    set rows {}
    foreach {label bench name form} $entries {
        set row [list $label]
        foreach corner $corners {
            lappend row [format $form [figure $root $bench $corner $name]]
        }
        lappend rows $row
    }
    return $rows
}

proc sheet::agreement {root} {
    set rows {}
    foreach line [split [string trim [measure::read_text [file join $root model tt compare.txt]]] \n] {
        if {[llength $line] != 5} {
            error "model/tt/compare.txt: bad line: $line"
        }
        lassign $line band tune transistor model error
        set row [list $band $tune $transistor $model $error]
        if {$row ni $rows} {
            lappend rows $row
        }
    }
    return [table "Model against transistors at tt" {Band {vtune (V)} {Transistors (GHz)} {Model (GHz)} {Error (%)}} $rows]
}

proc sheet::write {folder name root text} {
    set channel [open [file join $folder $name.rst] w]
    puts $channel ".. generated by scripts/datasheet_tables.tcl from the run folders of $root; do not edit\n"
    puts -nonewline $channel $text
    close $channel
}

# make settling leaves one run folder per corner
proc sheet::settling {root} {
    variable corners
    set rows {}
    foreach {label name form} {
        "000 to 111 (ns)" settle_up_ns %.0f
        "111 to 000 (ns)" settle_down_ns %.0f
        "band 7, final (MHz)" f_final_up_mhz %.1f
        "band 0, final (MHz)" f_final_down_mhz %.1f
    } {
        set row [list $label]
        foreach corner $corners {
            lappend row [format $form [figure [file join $root $corner spec] bandstep $corner $name]]
        }
        lappend rows $row
    }
    return [table "Band settling to 0.5 MHz" [linsert $corners 0 Step] $rows]
}

proc sheet::main {root folder settling} {
    variable corners
    set ranges [band_ranges $root]
    set slopes [kvco $root]
    set rows [swing $root]
    lappend rows {*}[figures $root {
        "supply current, worst point (mA)" tune idd_max_ma %.2f
        "tail current at 1.62 V (mA)" tail tail_1v62_ma %.3f
        "tail current at 1.80 V (mA)" tail tail_ma %.3f
        "tail current at 1.98 V (mA)" tail tail_1v98_ma %.3f
        "tail change over 1.62 to 1.98 V (%)" tail change_pct %.2f
        "frequency pushing (MHz/V)" tail pushing_mhz_per_v %.1f
        "start-up to 90% (ns)" startup t90_ns %.1f
        "bias start (ns)" bias t_start_ns %.1f
        "supply current, en low (uA)" off idd_off_ua %.2g
        "DC current into vtune (uA)" tune vtune_current_max_ua %.3f
        "ripple at vdd (mVpp)" tune ripple_max_mv %.1f
        "phase noise at 1 MHz, estimate (dBc/Hz)" noise pn_1mhz_dbc %.1f
        "tank part of the estimate (dBc/Hz)" noise pn_tank_dbc %.1f
        "tuning part of the estimate (dBc/Hz)" noise pn_tune_dbc %.1f
        "loop part of the estimate (dBc/Hz)" noise pn_loop_dbc %.1f
        "set point of the model (Vpp)" model set_point_vpp %.3f
        "model error, worst point (%)" model error_max_pct %.2f
    }]
    set summary [table "Figures by corner" [linsert $corners 0 Figure] $rows]
    set model [agreement $root]
    set steps [settling $settling]

    # every table is built before any file is written
    file mkdir $folder
    write $folder band_ranges $root $ranges
    write $folder kvco $root $slopes
    write $folder corners $root $summary
    write $folder agreement $root $model
    write $folder settling $settling $steps
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff/vco/spec"}]
    set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/tables"}]
    set settling [expr {[llength $argv] > 2 ? [lindex $argv 2] : "build/settling"}]
    if {[catch {sheet::main $root $folder $settling} message]} {
        puts stderr "datasheet tables: $message"
        exit 1
    }
}
