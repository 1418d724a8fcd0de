# Schematic netlist helpers
# Each schematic script sources this file and the size table, then prints
# one SPICE subcircuit on stdout.

set root [file normalize [file join [file dirname [info script]] ..]]

# Read the size table, or a candidate table that the sizing study names
if {[info exists env(PIGTAIL_SIZES)]} {
    source $env(PIGTAIL_SIZES)
} else {
    source [file join $root sizing sizes.tcl]
}

# One transistor of the size table, all units merged into one device
proc mos {name drain gate source bulk device} {
    global sizes
    set size [dict get $sizes $device]
    foreach key {nf units} {
        if {![regexp {^[1-9][0-9]*$} [dict get $size $key]]} {
            error "schematic: $device $key must be a whole number of 1 or more, got '[dict get $size $key]'"
        }
    }
    set model [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos} [dict get $size type]]
    set fingers [expr {[dict get $size nf] * [dict get $size units]}]
    set width [expr {[dict get $size w] * $fingers}]
    return [format "X%s %s %s %s %s %s w=%gu l=%gu ng=%d m=1" \
        $name $drain $gate $source $bulk $model $width [dict get $size l] $fingers]
}

proc subckt {name ports body} {
    puts "* $name, written from sizing/sizes.tcl by schematic/$name.tcl"
    puts ".subckt $name $ports"
    foreach line $body {puts $line}
    puts ".ends $name"
}

# One unit rppd bar of the size table, in the form of the kit's symbol
proc rppd {name plus minus bulk device} {
    global sizes
    set size [dict get $sizes $device]
    return [format "X%s %s %s %s rppd w=%ge-6 l=%ge-6 m=1 b=0" \
        $name $plus $minus $bulk [dict get $size w] [dict get $size l]]
}

# Units of a cap_cmim of the size table, one instance each, top plate first
proc cmim {name top bottom device units} {
    global sizes
    if {![regexp {^[1-9][0-9]*$} $units]} {
        error "schematic: $name units must be a whole number of 1 or more, got '$units'"
    }
    set size [dict get $sizes $device]
    set lines {}
    for {set i 1} {$i <= $units} {incr i} {
        lappend lines [format "X%s%d %s %s cap_cmim w=%ge-6 l=%ge-6" \
            $name $i $top $bottom [dict get $size w] [dict get $size l]]
    }
    return $lines
}

# Bars of a size table resistor in series from plus to minus, one instance
# each; the size table gives the bar and the count
proc rppd_series {name plus minus bulk device} {
    global sizes
    set bars [dict get $sizes $device bars]
    if {![regexp {^[1-9][0-9]*$} $bars]} {
        error "schematic: $device bars must be a whole number of 1 or more, got '$bars'"
    }
    set lines {}
    set from $plus
    for {set i 1} {$i <= $bars} {incr i} {
        set to [expr {$i == $bars ? $minus : "${name}_$i"}]
        lappend lines [rppd $name$i $from $to $bulk $device]
        set from $to
    }
    return $lines
}

# One type's halves of an R-2R DAC's transmission gates and the two
# inverters of each bit, as pigtail::switch_row draws them: bit k's
# inverters give bn$k and bp$k, a set bit joins leg$k to th, and the
# termination legt is held on tl
proc switch_half {type bits inverter switch} {
    set nmos [expr {$type eq "nmos"}]
    set prefix [expr {$nmos ? "MN" : "MP"}]
    set rail [expr {$nmos ? "vss" : "vdd"}]
    set supply [expr {$nmos ? "vdd" : "vss"}]
    set lines {}
    for {set k 0} {$k < $bits} {incr k} {
        set on_high [expr {$nmos ? "bp$k" : "bn$k"}]
        set on_low [expr {$nmos ? "bn$k" : "bp$k"}]
        lappend lines [mos ${prefix}A$k bn$k code$k $rail $rail $inverter] \
            [mos ${prefix}B$k bp$k bn$k $rail $rail $inverter] \
            [mos ${prefix}H$k leg$k $on_high th $rail $switch] \
            [mos ${prefix}L$k leg$k $on_low tl $rail $switch]
    }
    lappend lines [mos ${prefix}HT legt $rail th $rail $switch] [mos ${prefix}LT legt $supply tl $rail $switch]
    return $lines
}
