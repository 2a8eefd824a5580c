package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_tables.tcl]
set scratch [makeDirectory sheet_scratch]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

test sheet-figure {a figure is read with or without a plot prefix} -body {
    write_file [file join $::scratch runs tail tt post.log] "tail_ma = 3.96\nchange_pct = 5.26\n"
    write_file [file join $::scratch runs gm tt run.log] "const.g_gm_ms = -12.149\n"
    list [sheet::figure [file join $::scratch runs] tail tt change_pct] [sheet::figure [file join $::scratch runs] gm tt g_gm_ms]
} -result {5.26 -12.149}

test sheet-figure-missing {a figure that the run did not print fails} -body {
    sheet::figure [file join $::scratch runs] tail tt pushing_mhz_per_v
} -returnCodes error -match glob -result {*prints no pushing_mhz_per_v}

test sheet-figure-no-log {a bench folder without logs fails} -body {
    file mkdir [file join $::scratch runs off tt]
    sheet::figure [file join $::scratch runs] off tt idd_off_ua
} -returnCodes error -match glob -result {no log in *}

test sheet-points-unsettled {an unsettled point fails} -body {
    write_file [file join $::scratch runs tune ss_hot post.log] "point band 0 vtune 0.40 V  2.1619 GHz  0.981 Vpp  3.540 mA\npoint band 0 vtune 0.65 V failed: not settled\n"
    sheet::points [file join $::scratch runs] tune ss_hot
} -returnCodes error -match glob -result {*unsettled or unreadable point*}

test sheet-band-range {the range runs from the 1.4 V point to the 0.4 V point, whatever the line order} -body {
    set text ""
    foreach corner $sheet::corners {
        set lines {}
        for {set band 0} {$band < 8} {incr band} {
            lappend lines [format "point band %d vtune 0.40 V  %.4f GHz  2.0 Vpp  4.0 mA" $band [expr {2.3 + 0.05 * $band}]]
            lappend lines [format "point band %d vtune 1.40 V  %.4f GHz  2.0 Vpp  4.0 mA" $band [expr {2.2 + 0.05 * $band}]]
        }
        if {$corner eq "ss_hot"} {
            set lines [lreverse $lines]
        }
        write_file [file join $::scratch runs bands $corner post.log] [join $lines \n]\n
    }
    set table [sheet::band_ranges [file join $::scratch runs]]
    list [regexp -all {2\.250 to 2\.350} $table] [regexp -all {2\.350 to 2\.250} $table]
} -result {5 0}

cleanupTests
