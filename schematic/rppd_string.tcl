# Schematic of rppd_string
source [file join [file dirname [info script]] netlist.tcl]

# R-2R legs of five bits: 2R is one unit, R two units in parallel
set bits 5
set nodes {}
for {set k 0} {$k < $bits} {incr k} {
    lappend nodes [expr {$k == $bits - 1 ? "out" : "n$k"}]
}

# Termination and one leg per bit
set body [list [rppd RT [lindex $nodes 0] term vss rladder]]
for {set k 0} {$k < $bits} {incr k} {
    lappend body [rppd RL$k [lindex $nodes $k] b$k vss rladder]
}

# Series sections between neighbouring nodes
for {set k 0} {$k < $bits - 1} {incr k} {
    foreach half {A B} {
        lappend body [rppd RS$k$half [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]] vss rladder]
    }
}
subckt rppd_string "term b0 b1 b2 b3 b4 out vss" $body
