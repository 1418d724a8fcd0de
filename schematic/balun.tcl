# Schematic of balun
source [file join [file dirname [info script]] netlist.tcl]

# Main pair and auxiliary pair on the tail node s
set body [list \
    [mos M4 outn in s vss m4] \
    [mos M6 outp vref s vss m6] \
    [mos M5 vdd vref s vss m5] \
    [mos M7 vdd in s vss m7]]

# Tail mirror: the reference current enters the replica of the main
# device, whose gate sits at the reference common mode and whose drain
# gives the mirror gate nb; M9 under it sits at the tail node's voltage
lappend body [mos MR nb vref y vss mrep] [mos M9 y nb vss vss m9] [mos M8 s nb vss vss m8]

# Active-inductor loads with their gate resistors
lappend body [mos M10 vdd gp outp vss m10] [mos M11 vdd gn outn vss m11]
set body [concat $body [rppd_series RDP gp vdd vss rd4] [rppd_series RDN gn vdd vss rd4]]

# Gate-source capacitor of each load, top plate on the gate
set body [concat $body [cmim CGP gp outp cg [dict get $sizes cg units]] \
    [cmim CGN gn outn cg [dict get $sizes cg units]]]

# Mirror gate decoupling
set body [concat $body [cmim CNB nb vss cnb [dict get $sizes cnb units]]]

# Tail node capacitance, where the study asks for one
if {[dict get $sizes cs units] > 0} {
    set body [concat $body [cmim CS s vss cs [dict get $sizes cs units]]]
}

subckt balun "in vref outp outn nb vdd vss" $body
