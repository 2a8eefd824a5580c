source [file join [file dirname [info script]] draw.tcl]

# Buses that never overlap in height share a column. sense sits next to the rows on column 0,
# because its weak pull-up makes the start-up time follow its capacitance.
set column {
    vss 0 vdd 0 pgate 1 pcas 2 ncas 3 ngate 4 mid1 4 degen 5 mid2 5
    vbs 6 istr_mid 6 en 7 enb 8 sense 0 foot1 10 iref_mid 10
    foot2 11 rep_mid 11 vbn 12
}

proc draw_bias {} {
    global tap width
    set tap {psubdiff psubdiffcont}
    set width 47.0
    cellname create vco_bias
    load vco_bias
    start_rows

    # loop and cascode resistors
    set y [resistor_row 1.5 {
        xrcasp 20 pgate pcas
        xrcasn 18 ncas ngate
        xrloop 11.1 degen vss
        xrrep 6.4 vbs vss
    } {pgate pcas ncas ngate degen vss vbs}]

    # loop pair, the 2x lvt device split about the 1x
    set kinds {
        W {nfet_01v8_lvt 8 2 {ngate foot2 degen}}
        N {nfet_01v8 8 2 {ngate foot1 vss}}
        D {nfet_01v8_lvt 8 2 vss}
    }
    set y [device_row xnl $y {D 1 W 1 N 1 W 1 D 1} $kinds {ngate foot1 foot2 degen vss}]

    # nmos cascodes, common centroid
    set kinds {
        A {nfet_01v8_lvt 8 0.5 {ncas ngate foot1}}
        B {nfet_01v8_lvt 8 0.5 {ncas pcas foot2}}
        D {nfet_01v8_lvt 8 0.5 vss}
    }
    set y [device_row xnc $y {D 1 B 1 A 1 B 1 D 1} $kinds {ncas pcas ngate foot1 foot2 vss}]

    # enable, off switches, start-up and the vbn replica
    set kinds {
        invn {nfet_01v8 0.5 0.15 {en enb vss}}
        offn {nfet_01v8 1 0.15 {enb ngate vss}}
        offv {nfet_01v8 1 0.15 {enb vbn vss}}
        senoff {nfet_01v8 0.42 0.15 {enb sense vss}}
        senn {nfet_01v8 1 2 {ngate sense vss}}
        kick {nfet_01v8 0.42 0.5 {sense pgate vss}}
        replica {nfet_01v8_lvt 5 0.15 {vbn vbn vbs}}
    }
    set y [device_row xns $y {senoff 1 kick 1 senn 1 invn 1 offn 1 offv 1 replica 1} $kinds \
        {en enb vss vbs ngate vbn pgate sense}]
    ring p -1.5 0 $width $y
    tie vss -1.2 0 $y

    # pmos region in one well
    set well_bottom [expr {$y + 2.0}]
    set y [expr {$well_bottom + 0.6}]
    set tap {nsubdiff nsubdiffcont}
    set kinds {
        invp {pfet_01v8 1 0.15 {en enb vdd}}
        offp {pfet_01v8 1 0.15 {en pgate vdd}}
        senp {pfet_01v8 0.42 4 {enb sense_top vdd}}
        senq {pfet_01v8 0.42 2 {ncas sense sense_top}}
    }
    set y [device_row xps $y {senq 1 senp 1 invp 1 offp 1} $kinds \
        {sense sense_top ncas pgate vdd en enb}]

    # iref and vbn outputs interleaved, cascodes in the same order
    set outputs {D 1 I 1 R 2 I 2 R 2 I 2 R 3 I 2 R 2 I 2 R 2 I 1 D 1}
    set kinds {
        I {pfet_01v8_lvt 16.96 0.75 {pcas iref iref_mid}}
        R {pfet_01v8_lvt 16.96 0.75 {pcas vbn rep_mid}}
        D {pfet_01v8_lvt 16.96 0.75 vdd}
    }
    set y [device_row xpoc $y $outputs $kinds {pcas iref vbn iref_mid rep_mid vdd}]
    set kinds {
        I {pfet_01v8_lvt 6.36 0.75 {pgate iref_mid vdd}}
        R {pfet_01v8_lvt 6.36 0.75 {pgate rep_mid vdd}}
        D {pfet_01v8_lvt 6.36 0.75 vdd}
    }
    set y [device_row xpo $y $outputs $kinds {pgate iref_mid rep_mid vdd}]

    # loop mirror common centroid, istr at the centre
    set mirror {D 1 A 2 B 2 S 2 B 2 A 2 D 1}
    set kinds {
        A {pfet_01v8_lvt 6 0.75 {pgate mid1 vdd}}
        B {pfet_01v8_lvt 6 0.75 {pgate mid2 vdd}}
        S {pfet_01v8_lvt 6 0.75 {pgate istr_mid vdd}}
        D {pfet_01v8_lvt 6 0.75 vdd}
    }
    set y [device_row xpm $y $mirror $kinds {pgate mid1 mid2 istr_mid vdd}]
    set kinds {
        A {pfet_01v8_lvt 16 0.75 {pcas ncas mid1}}
        B {pfet_01v8_lvt 16 0.75 {pcas pgate mid2}}
        S {pfet_01v8_lvt 16 0.75 {pcas istr istr_mid}}
        D {pfet_01v8_lvt 16 0.75 vdd}
    }
    set y [device_row xpc $y $mirror $kinds {pcas ncas pgate istr mid1 mid2 istr_mid vdd}]
    set y [expr {$y + 0.6}]
    ring n -1.5 $well_bottom $width $y
    rect nwell -1.9 [expr {$well_bottom - 0.4}] [expr {$width + 0.4}] [expr {$y + 0.4}]
    tie vdd -1.2 $well_bottom $y

    wire {en iref vbn vbs istr vdd vss}
}

draw_bias
write_gds vco_bias
quit -noprompt
