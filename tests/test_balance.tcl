#!/usr/bin/env tclsh
# Balun balance model against .ac
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/decks.tcl
source sizing/balance.tcl
source tests/common.tcl

set work build/tests/balance
set started [clock milliseconds]

# True when two complex lists agree to a tolerance
proc near {values expected {tolerance 1e-12}} {
    foreach value $values wanted $expected {
        if {[balance::magnitude [balance::subtract $value $wanted]] > $tolerance} {return 0}
    }
    return 1
}

# Errors of a comparison as text
proc errors {row} {
    return [format "%+.3f dB, %+.3f deg" [dict get $row ratio_error_db] [dict get $row phase_error_deg]]
}

# Solve the hand-solved 2x2: (1+j) x + 2 y = 1+3j, 3 x + (4-j) y = 4+4j
# has x = 1, y = j
puts "balance: complex solver"
set solution [balance::solve {{{1 1} {2 0}} {{3 0} {4 -1}}} {{1 3} {4 4}}]
verdict [near $solution {{1 0} {0 1}}] solver_hand_2x2 "(x = [lindex $solution 0], y = [lindex $solution 1])"

# Swap rows to reach a zero pivot: y = 2, x = 3
set solution [balance::solve {{{0 0} {1 0}} {{1 0} {0 0}}} {{2 0} {3 0}}]
verdict [near $solution {{3 0} {2 0}}] solver_pivot "(x = [lindex $solution 0], y = [lindex $solution 1])"
verdict [fails {balance::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {1 0}}}] solver_singular_fails

# Check the figures of hand-made outputs, across the wrap
set degrees [expr {acos(-1) / 180}]
set outp [list [expr {2 * cos(10 * $degrees)}] [expr {2 * sin(10 * $degrees)}]]
set figures [balance::figure $outp {-1 0}]
verdict [expr {abs([dict get $figures ratio_db] - 20 * log10(2)) < 1e-9
    && abs([dict get $figures phase_deg] - 10) < 1e-9}] figure_hand \
    "([format "%.4f dB, %.4f deg" [dict get $figures ratio_db] [dict get $figures phase_deg]])"
set outp [list [expr {cos(170 * $degrees)}] [expr {sin(170 * $degrees)}]]
set outn [list [expr {cos(-20 * $degrees)}] [expr {sin(-20 * $degrees)}]]
set figures [balance::figure $outp $outn]
verdict [expr {abs([dict get $figures phase_deg] - 10) < 1e-9}] figure_wrap \
    "([format %.4f [dict get $figures phase_deg]] deg, expected 10)"

# Copy the size table, so that the run sees one table even if the table
# is rewritten meanwhile
file delete -force $work
file mkdir $work
set sizes_file $work/sizes.tcl
file copy sizing/sizes.tcl $sizes_file

# Run the balun at tt
puts "balance: balun at tt in $work/balun"
if {[catch {
    set log [balance::run $work/balun $sizes_file]
    set point [balance::parse $log balun]
} message]} {
    verdict 0 balun_runs "([lindex [split $message \n] 0])"
    finish
}
verdict 1 balun_runs "([expr {[clock milliseconds] - $started}] ms so far)"

# Refuse a missing, doubled, NaN, garbled or negative op figure
puts "balance: edited logs"
if {![regexp -line {^gm_m4 = (\S+)$} $log line value]} {
    verdict 0 log_has_gm_m4
} else {
    foreach {name edited} [list \
        missing  [string map [list $line\n ""] $log] \
        doubled  [string map [list $line\n $line\n$line\n] $log] \
        nan      [string map [list $line "gm_m4 = nan"] $log] \
        garbled  [string map [list $line "gm_m4 = 1.7e-0x2"] $log] \
        negative [string map [list $line "gm_m4 = -$value"] $log]] {
        verdict [expr {$edited ne $log && [fails {balance::parse $edited $name}]}] parse_${name}_fails
    }
}

# Predict at tt
puts "balance: predictions against .ac"
set result [balance::predict $point]
set ac [dict get $result ac]
set extended [dict get $result extended]
set printed [dict get $result printed]
set reference [format ".ac %+.3f dB, %+.3f deg" [dict get $ac ratio_db] [dict get $ac phase_deg]]

# Hold the extended prediction to the limits
verdict [dict get $extended pass] extended_vs_ac \
    "($reference; extended off by [errors $extended]; printed (6), (7) off by [errors $printed])"

# Judge the printed equations at the same limits; a miss is a real result
verdict [dict get $printed pass] printed_vs_ac "(printed (6), (7) off by [errors $printed])"

# Exchange outp and outn in the prediction
set outputs [balance::nodal $point]
set swapped [balance::compare [balance::figure [dict get $outputs outn] [dict get $outputs outp]] $ac]
verdict [expr {![dict get $swapped pass]}] swapped_output_fails "(off by [errors $swapped])"

# Double gs, the tail's gds8 plus jw Cs as the architecture's Balun
# section defines it. The conductance alone is reported, not judged: at
# tt it moves the prediction by about 0.4 dB and 0.5 deg, inside the limits.
set doubled [balance::scaled [balance::scaled $point {devices m8 gds} 2] {cs} 2]
set outputs [balance::nodal $doubled]
set tail [balance::compare [balance::figure [dict get $outputs outp] [dict get $outputs outn]] $ac]
set outputs [balance::nodal [balance::scaled $point {devices m8 gds} 2]]
set conductance [balance::compare [balance::figure [dict get $outputs outp] [dict get $outputs outn]] $ac]
verdict [expr {![dict get $tail pass]}] doubled_gs_fails \
    "(gds8 and Cs doubled: off by [errors $tail]; gds8 alone: off by [errors $conductance])"

puts "balance: [expr {[clock milliseconds] - $started}] ms"
finish
