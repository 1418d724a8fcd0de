#!/usr/bin/env tclsh
# Balun gm/ID check against a hand calculation and bad inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/decks.tcl
source sizing/gmid_check.tcl
source tests/common.tcl

set cases tests/cases/gmid
set work build/tests/gmid

# Every device well above the limit but one
proc devices_with {device value} {
    set values [dict create m4 20 m5 20 m6 20 m7 20 m10 20 m11 20]
    dict set values $device $value
    return $values
}

# Limit just past and just short, and exactly at it
verdict [expr {![dict get [gmid::check [devices_with m7 13.99] 14] pass]}] check_below_limit
verdict [dict get [gmid::check [devices_with m7 14.01] 14] pass] check_above_limit
verdict [expr {![dict get [gmid::check [devices_with m10 14] 14] pass]}] check_at_limit
verdict [fails {gmid::check [devices_with m4 nan] 14}] check_nan
verdict [fails {gmid::check {} 14}] check_empty

# Least of two, in both orders
foreach {name values} {least_first {m5 15.5 m11 18.2} least_second {m11 18.2 m5 15.5}} {
    set result [gmid::check $values 14]
    verdict [expr {[dict get $result least_device] eq "m5" && [dict get $result least_value] == 15.5}] \
        $name "([dict get $result least_device] [dict get $result least_value])"
}

# Figures of made-up ngspice logs
set good [gmid::read [spice::read_file $cases/good.txt] good]
verdict [expr {[dict keys $good] eq {m4 m5 m6 m7 m10 m11} && [dict get $good m10] == 14.27719}] read_good
foreach name {missing garbled nan infinite twice} {
    set log [spice::read_file $cases/$name.txt]
    verdict [fails {gmid::read $log $name}] read_$name
}

# Snapshot of the size table, so that the deck and the hand calculation
# see one table even if the table is rewritten meanwhile
file delete -force $work
file mkdir $work
set sizes_file $work/sizes.tcl
file copy sizing/sizes.tcl $sizes_file

# Run the balun at tt
puts "running the balun at tt in $work/balun"
set started [clock milliseconds]
set ran [expr {![catch {gmid::run $work/balun $sizes_file} log]}]
if {$ran} {
    set values [gmid::read $log balun]
    set result [gmid::check $values $gmid::limit]
    set table [join [lmap {device value} $values {format "%s %.2f" $device $value}] ", "]
    verdict [expr {[dict size $values] == 6}] balun_runs "($table, [expr {[clock milliseconds] - $started}] ms)"
    verdict [dict get $result pass] balun_above_14 \
        "(least [dict get $result least_device] [format %.3f [dict get $result least_value]])"
} else {
    verdict 0 balun_runs "([lindex [split $log \n] 0])"
    verdict 0 balun_above_14 "(no run)"
}

# Lone sg13_lv_nmos at M4's bias, gate 5 mV either side
proc lone_deck {size point} {
    set fingers [expr {[dict get $size nf] * [dict get $size units]}]
    set device [format "sg13_lv_nmos w=%gu l=%gu ng=%d m=1" \
        [expr {[dict get $size w] * $fingers}] [dict get $size l] $fingers]
    set vgs [dict get $point vgs]
    set lines [list "* lone m4 at the balun's operating point" [decks::header tt]]
    lappend lines "Vb b 0 [format %.9g [expr {-[dict get $point vsb]}]]"
    foreach {name step} {low -0.005 mid 0 high 0.005} {
        lappend lines "Vd$name d$name 0 [format %.9g [dict get $point vds]]"
        lappend lines "Vg$name g$name 0 [format %.9g [expr {$vgs + $step}]]"
        lappend lines "X$name d$name g$name 0 b $device"
    }
    lappend lines .control op \
        "let id_low = -i(vdlow)" "let id_mid = -i(vdmid)" "let id_high = -i(vdhigh)" \
        "print id_low id_mid id_high" .endc .end
    return [join $lines \n]
}

# Hand calculation of M4's gm/ID from the current and the gate voltage
if {$ran} {
    source $sizes_file
    set point [gmid::bias $log m4 balun]
    set lone [spice::run $work/lone [lone_deck [dict get $sizes m4] $point] {id_low id_mid id_high}]
    set id_mid [dict get $lone id_mid]
    set hand [expr {([dict get $lone id_high] - [dict get $lone id_low]) / 0.010 / $id_mid}]
    set model [dict get $values m4]
    verdict [expr {abs($id_mid / [dict get $point ids] - 1) < 0.01}] hand_m4_current \
        [format "(lone %.4g A, balun %.4g A at VGS %.4f V, VDS %.4f V, VSB %.4f V)" \
            $id_mid [dict get $point ids] [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
    verdict [expr {abs($hand / $model - 1) < 0.02}] hand_m4_gmid \
        [format "(hand %.3f, model %.3f, %+.2f %%)" $hand $model [expr {($hand / $model - 1) * 100}]]
} else {
    verdict 0 hand_m4_current "(no balun run)"
    verdict 0 hand_m4_gmid "(no balun run)"
}
finish
