package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc device_lines {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

test merge-fingers {three fingers on g1 become one device of 15 um and three fingers} -body {
    set lines [device_lines [merge_netlist [read_case fingers.spice]]]
    lsearch -inline $lines {* g1 *l=0.15 *}
} -result {Xm1 d g1 s b sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=0.5 as=1000.5 pd=3 ps=2003}

test merge-turned {a finger turned round adds its source area to the drain} -body {
    set text "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15\nX1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=10 w=5 l=0.15\n.ends"
    lindex [device_lines [merge_netlist $text]] 0
} -result {Xm1 d g s b sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=6 as=5 pd=14 ps=14}

test merge-keeps-apart {another gate or another length stays a device of its own} -body {
    set lines [device_lines [merge_netlist [read_case fingers.spice]]]
    list [llength $lines] [llength [lsearch -all $lines {* g2 *}]] [llength [lsearch -all $lines {*l=0.5 *}]]
} -result {4 1 1}

test merge-passes-others {capacitors and mims pass through unchanged} -body {
    set text [merge_netlist [read_case fingers.spice]]
    list [regexp -line {^X5 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10$} $text] [regexp -line {^C0 d s 1.5e-15$} $text] [regexp -line {^\.ends pair$} $text]
} -result {1 1 1}

test merge-number-suffix {scale suffixes are read} -body {
    list [spice_number 2k] [spice_number 1.5meg] [spice_number 3u] [spice_number 0.25]
} -result {2000.0 1500000.0 3e-6 0.25}

test merge-names {inner nets get their schematic names, ports and plain nets stay} -body {
    set text "X0 xbank_xcell1_left xbank_gate0 net_2_5 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15\n.ends"
    lindex [device_lines [merge_netlist $text]] 0
} -result {Xm1 xbank.xcell1.left xbank.gate0 net_2_5 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=2 pd=4 ps=6}

test merge-amp-names {the amplitude loop's probed nets get their schematic names} -body {
    set text "X0 xamp_vint xamp_vpeak xamp_vset vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=1\nC0 xamp_vfloor vss 1e-15\n.ends"
    set merged [merge_netlist $text]
    list [lindex [device_lines $merged] 0] [regexp -line {^C0 xamp.vfloor vss 1e-15$} $merged]
} -result {{Xm1 xamp.vint xamp.vpeak xamp.vset vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=1 as=2 pd=4 ps=6} 1}

test merge-garbled {a parameter that is no number fails} -body {
    merge_netlist [read_case fingers_garbled.spice]
} -returnCodes error -match glob -result {line 2: as: no number: wide}

test merge-no-ends {a netlist cut short fails} -body {
    merge_netlist "X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15"
} -returnCodes error -match glob -result {no .ends line}

test merge-missing-file {a missing extraction fails} -body {
    merge_file [file join $cases no_such.spice] [file join [temporaryDirectory] merged.spice]
} -returnCodes error -match glob -result {missing extracted netlist*}

cleanupTests
