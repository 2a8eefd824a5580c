package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -tmpdir /tmp/vco_tests -verbose e
file mkdir /tmp/vco_tests

# a listed miss is printed and does not fail the run
set known {}
set listing [file join [file dirname [info script]] known_misses.txt]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set unlisted {}
foreach file [lsort [glob -directory [file dirname [info script]] *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    regexp {Passed\s+(\d+)} $output -> count
    incr passed $count
    foreach {all name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        incr failed
        if {$name ni $known} {
            lappend unlisted $name
        } else {
            puts "listed miss: $name"
        }
    }
}
puts "measurement tests: $passed passed, $failed failed"
if {$unlisted ne ""} {
    puts "unlisted failures: $unlisted"
    exit 1
}
