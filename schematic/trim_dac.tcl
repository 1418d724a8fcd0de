# Schematic of trim_dac
# The 5-bit trim DAC that sets VB5: an rppd divider from vdd with two taps,
# an R-2R ladder of rppd bars between them, one transmission gate per leg
# and side, two inverters per bit, and a cap_cmim filter on VB5.
source [file join [file dirname [info script]] netlist.tcl]

set bits 5
set taps [dict get $sizes dac_taps]
set top [dict get $taps top]
set middle [dict get $taps middle]
set total [expr {$top + $middle + [dict get $taps bottom]}]

# Divider of equal bars from vdd: the high tap th after the top bars, the
# low tap tl after the middle ones
set body {}
set from vdd
for {set i 1} {$i <= $total} {incr i} {
    if {$i == $top} {
        set to th
    } elseif {$i == $top + $middle} {
        set to tl
    } elseif {$i == $total} {
        set to vss
    } else {
        set to d$i
    }
    lappend body [rppd RD$i $from $to vss rdivider]
    set from $to
}

# R-2R ladder: 2R is one bar, R two bars in parallel; the termination leg
# legt and the LSB leg leg0 hang on n0, the MSB leg leg4 on vb5
proc node {k} {
    global bits
    return [expr {$k == $bits - 1 ? "vb5" : "n$k"}]
}
lappend body [rppd RT n0 legt vss rladder]
for {set k 0} {$k < $bits} {incr k} {
    lappend body [rppd RL$k [node $k] leg$k vss rladder]
    if {$k < $bits - 1} {
        lappend body [rppd RS${k}A [node $k] [node [expr {$k + 1}]] vss rladder]
        lappend body [rppd RS${k}B [node $k] [node [expr {$k + 1}]] vss rladder]
    }
}

# Bit inverters and transmission gates, each gate's NMOS and PMOS halves
set body [concat $body [switch_half nmos $bits min msn] [switch_half pmos $bits mip msp]]

# Filter from VB5 to vss
set body [concat $body [cmim CF vb5 vss cunit [dict get $sizes cfilter units]]]

subckt trim_dac "code0 code1 code2 code3 code4 vb5 vdd vss" $body
