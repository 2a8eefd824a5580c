# Magic extracts every finger of a transistor as its own device. Fingers that share
# all four nets and their length are joined back into one device with nf fingers,
# which simulates several times faster and changes no size or capacitance.

# spice number with an optional scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "no number: $text"
    }
    set scale [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

proc merge_key {fields} {
    lassign $fields name drain gate source body model
    set params [dict create]
    foreach field [lrange $fields 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $field -> key value]} {
            error "not a parameter: $field"
        }
        dict set params $key $value
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "$name has no $key"
        }
    }
    # drain and source are interchangeable
    set ends [lsort [list $drain $source]]
    return [list [list $model $gate $body {*}$ends [dict get $params l]] $drain $source $params]
}

# inner nets come out of the extraction as x1_n; give them the schematic's
# hierarchical name x1.n, so a probe written for the schematic finds them
proc schematic_names {line} {
    set fields [regexp -all -inline {\S+} $line]
    set renamed [lmap field $fields {
        expr {[regexp {^x[a-z0-9]+(_[a-z0-9]+)+$} $field] ? [string map {_ .} $field] : $field}
    }]
    return [join $renamed " "]
}

proc merge_netlist {text} {
    set order {}
    set devices [dict create]
    set head {}
    set tail {}
    set others {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^[*.]} $line]} {
            set line [schematic_names $line]
        }
        if {[regexp {^\+} $line]} {
            error "line $number: continuation lines are not handled"
        }
        if {[regexp -nocase {^x\S*\s+(\S+\s+){4}sky130_fd_pr__[np]fet} $line]} {
            if {[catch {merge_key [regexp -all -inline {\S+} $line]} result]} {
                error "line $number: $result"
            }
            lassign $result key drain source params
            if {![dict exists $devices $key]} {
                lappend order $key
                dict set devices $key [list $drain $source [dict create w 0 ad 0 as 0 pd 0 ps 0] 0]
            }
            lassign [dict get $devices $key] first_drain first_source sums count
            # a finger turned round adds its drain to the first finger's source
            set swap [expr {$drain ne $first_drain}]
            foreach key_name {w ad as pd ps} {
                if {[catch {spice_number [dict get $params $key_name]} value]} {
                    error "line $number: $key_name: $value"
                }
                set target $key_name
                if {$swap && $key_name in {ad as pd ps}} {
                    set target [string map {ad as as ad pd ps ps pd} $key_name]
                }
                dict set sums $target [expr {[dict get $sums $target] + $value}]
            }
            dict set devices $key [list $first_drain $first_source $sums [incr count]]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            lappend tail $line
        } elseif {$order eq "" && $others eq ""} {
            lappend head $line
        } else {
            lappend others $line
        }
    }
    if {$tail eq ""} {
        error "no .ends line"
    }
    set lines $head
    set index 0
    foreach key $order {
        lassign $key model gate body
        lassign [dict get $devices $key] drain source sums count
        set length [lindex $key end]
        lappend lines [format "Xm%d %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [incr index] $drain $gate $source $body $model [dict get $sums w] $length $count \
            [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps]]
    }
    return [join [concat $lines $others $tail] \n]
}

proc merge_file {source target} {
    if {![file exists $source]} {
        error "missing extracted netlist $source"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set merged [merge_netlist $text]
    set channel [open $target w]
    puts $channel $merged
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    merge_file {*}$argv
}
