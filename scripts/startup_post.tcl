source [file join [file dirname [info script]] measure.tcl]

# t90 from enable (half supply at the en pin) to 90% of the final amplitude
proc print_startup {folder supply} {
    lassign [measure::read_columns [file join $folder startup.dat] 2] time differential enable
    set edge [measure::edge_time $time $enable [expr {$supply / 2.0}]]
    set final_start [expr {[lindex $time end] - 50e-9}]
    lassign [measure::t90 $time $differential $edge $final_start] delay amplitude
    puts [format "amplitude_final_v = %.4f" $amplitude]
    puts [format "t90_ns = %.3f" [expr {$delay * 1e9}]]
}

measure::main [info script] print_startup SIGNOFF_VDD
