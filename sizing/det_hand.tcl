# Hand calculation of the detector's two-unit step
# Source this file; it defines the namespace det_hand.

namespace eval det_hand {}

# Two-unit step, mV, from the operating point at tt: the rectifier pair's
# second derivative (A/V^2, one device), the preamplifier's differential
# gain at the tone, the residual per LSB (V), and the gain stage's
# transimpedance (ohm) from the pair's current to det_out. Each rectifier
# device sees half the amplitude, so the pair on a fixed source gains
# I'' A^2 / 8 of current; the caller's transimpedance holds the share that
# the shared sink hands on.
proc det_hand::step2_mv {second gain lsb transimpedance} {
    foreach {name value} [list second $second gain $gain lsb $lsb transimpedance $transimpedance] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "det_hand: $name must be a positive number, got '$value'"
        }
    }
    set unit [expr {$lsb * $gain}]
    set pair [expr {$second / 8.0 * $unit * $unit * 2.0}]
    return [expr {$pair * $transimpedance * 1000}]
}
# True when the bench's step agrees with the hand value in sign and within
# share of it
proc det_hand::agrees {bench hand share} {
    foreach {name value} [list bench $bench hand $hand share $share] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "det_hand: $name is not a number: '$value'"
        }
    }
    if {$hand <= 0} {error "det_hand: the hand step must be a rise, got $hand"}
    return [expr {$bench > 0 && abs($bench - $hand) <= $share * $hand}]
}
