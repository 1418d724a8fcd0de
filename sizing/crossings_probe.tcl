#!/usr/bin/env tclsh
# Crossing probe of a V-to-I bias device
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl

# One NMOS with an rppd source resistor, gate ratiometric at 0.7 V for 1.2 V
set device {w 10.0 l 0.5 ng 2}
set resistor {w 1.0 l 9.0}
set work build/sizing/crossings_probe

# Conditions: name mos res temp vdd
set conditions {
    tt_27_1v20          tt typ  27  1.20
    ss_85_1v20          ss wcs  85  1.20
    ff_m40_1v20         ff bcs -40  1.20
    ss_m40_1v20         ss wcs -40  1.20
    ss_m40_1v14         ss wcs -40  1.14
    ff_85_1v20          ff bcs  85  1.20
    ff_85_1v14          ff bcs  85  1.14
    ss_bcs_m40_1v14     ss bcs -40  1.14
    ff_wcs_85_1v20      ff wcs  85  1.20
}

# Write the deck of one condition
proc deck {mos res temp vdd} {
    global device resistor
    return [join [list \
        "* V-to-I probe" \
        ".lib cornerMOSlv.lib mos_$mos" \
        ".lib cornerRES.lib res_$res" \
        ".temp $temp" \
        "Vdd vdd 0 $vdd" \
        "Vg g 0 [expr {0.7 / 1.2 * $vdd}]" \
        [format "XM1 vdd g src 0 sg13_lv_nmos w=%gu l=%gu ng=%d" \
            [dict get $device w] [dict get $device l] [dict get $device ng]] \
        [format "XR1 src 0 0 rppd w=%ge-6 l=%ge-6 m=1 b=0" \
            [dict get $resistor w] [dict get $resistor l]] \
        ".control" \
        "op" \
        "let id_ua = -i(vdd) * 1e6" \
        "let vsrc_v = v(src)" \
        "let rsrc_ohm = v(src) / (-i(vdd))" \
        "print id_ua vsrc_v rsrc_ohm" \
        ".endc" \
        ".end"] \n]
}

# Run every condition and print the table
puts [format "%-18s %8s %8s %8s %9s" condition id_uA vs_V r_ohm vs_tt_pct]
set reference ""
foreach {name mos res temp vdd} $conditions {
    set run [spice::run $work/$name [deck $mos $res $temp $vdd] {id_ua vsrc_v rsrc_ohm}]
    set id [dict get $run id_ua]
    if {$reference eq ""} {set reference $id}
    puts [format "%-18s %8.1f %8.3f %8.0f %+9.1f" $name $id [dict get $run vsrc_v] \
        [dict get $run rsrc_ohm] [expr {($id / $reference - 1) * 100}]]
}
