#!/usr/bin/env tclsh
# Sizing study's own figures on made-up inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/decks.tcl
source sizing/measure.tcl
source sizing/pick.tcl
source sizing/predict.tcl
source sizing/limits.tcl
source tests/common.tcl

proc near {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}]
}

# Spread: the worst is the largest magnitude, with its sign, in either order
set spread [predict::spread {1.0 -3.0 2.0}]
verdict [near [dict get $spread worst] -3.0] spread_worst_negative
set spread [predict::spread {-3.0 1.0 3.5}]
verdict [near [dict get $spread worst] 3.5] spread_worst_positive_last
set spread [predict::spread {3.5 -3.0 1.0}]
verdict [near [dict get $spread worst] 3.5] spread_worst_positive_first

# Spread: hand calculation of mean and sample sigma of 1, 2, 3, 4
set spread [predict::spread {1 2 3 4}]
verdict [expr {[near [dict get $spread mean] 2.5] && [near [dict get $spread sigma] [expr {sqrt(5.0 / 3)}]]}] \
    spread_hand "(sigma [dict get $spread sigma])"
verdict [fails {predict::spread {1.0}}] spread_one_value
verdict [fails {predict::spread {1.0 abc}}] spread_garbled

# Trim DAC divider: the hand LSB of 2 bars in 24 at 1.2 V is 3.125 mV, and
# its code 16 sits at 0.7 V
set dac [predict::dac_taps 1.2 0.7 48 3.125]
verdict [expr {[dict get $dac top] == 9 && [dict get $dac middle] == 2 && [dict get $dac bottom] == 13}] \
    dac_floor_at_candidate "([dict filter $dac key top middle bottom])"
verdict [near [dict get $dac lsb_mv] 3.125] dac_lsb_hand
set volts [expr {1.2 * ([dict get $dac bottom] + 16 * [dict get $dac middle] / 32.0) / [dict get $dac bars]}]
verdict [near $volts 0.7] dac_code16_at_control "($volts V)"

# Trim DAC divider: a floor just past a candidate takes the next LSB up
set dac [predict::dac_taps 1.2 0.7 48 3.126]
verdict [expr {[dict get $dac lsb_mv] > 3.126}] dac_floor_just_past "([format %.3f [dict get $dac lsb_mv]] mV)"
verdict [fails {predict::dac_taps 1.2 0.7 12 30.0}] dac_floor_unreachable

# Trim DAC divider: an even middle only, so 3.62 mV takes 4 bars in 36
# (4.17 mV), not the 3 bars in 30 (3.75 mV) that an odd middle would give
set dac [predict::dac_taps 1.2 0.7 48 3.62]
verdict [expr {[dict get $dac middle] == 4 && [dict get $dac bars] == 36 && [near [dict get $dac lsb_mv] 4.1667 1e-4]}] \
    dac_middle_even "([dict filter $dac key top middle bottom])"

# Codes and fractions of the control's full scale
set dac [predict::dac_taps 1.2 0.7 48 3.125]
verdict [near [predict::fraction_of $dac 16] 1.0] dac_code16_fraction
verdict [near [predict::code_of $dac [predict::fraction_of $dac 7]] 7.0] dac_round_trip
verdict [expr {[predict::fraction_of $dac 17] > [predict::fraction_of $dac 16]}] dac_code_sense

# Best code: least gain, neighbours' greatest, in either order of a tie
lassign [predict::best_code {14 -28 15 -33 16 -40 17 -31 18 -27}] best highest
verdict [expr {$best == 16 && [near $highest -31]}] best_code_right_neighbour "($best, $highest)"
lassign [predict::best_code {14 -27 15 -31 16 -40 17 -33 18 -28}] best highest
verdict [expr {$best == 16 && [near $highest -31]}] best_code_left_neighbour "($best, $highest)"
lassign [predict::best_code {0 -40 1 -33 2 -30}] best highest
verdict [expr {$best == 0 && [near $highest -33]}] best_code_at_zero "($best, $highest)"
verdict [fails {predict::best_code {14 -40 15 -33 16 -30}}] best_code_at_edge
verdict [fails {predict::best_code {14 -40 15 nan 16 -30}}] best_code_garbled
verdict [fails {predict::best_code {14 -40 15 -33}}] best_code_too_few

# Fewest decoupling units within the allowed shift, worst corner of each
lassign [predict::fewest_within {8 {-0.081 -0.076 -0.086} 16 {-0.075 -0.070 -0.080} 32 {-0.066 -0.061 -0.071}} 0.085] chosen
verdict [expr {$chosen == 16}] fewest_worst_corner_last "($chosen units)"
lassign [predict::fewest_within {32 {-0.071 -0.061} 8 {-0.086 -0.081} 16 {-0.080 -0.075}} 0.085] chosen
verdict [expr {$chosen == 16}] fewest_other_order "($chosen units)"
lassign [predict::fewest_within {8 {0.086 -0.02} 16 {0.02 -0.086}} 0.086] chosen
verdict [expr {$chosen == 8}] fewest_at_the_limit "($chosen units)"
lassign [predict::fewest_within {8 {0.0861} 16 {0.0862}} 0.086] chosen worst
verdict [expr {$chosen == 16 && [near [dict get $worst 16] 0.0862]}] fewest_none_fits "($chosen units)"
verdict [fails {predict::fewest_within {} 0.1}] fewest_no_candidate
verdict [fails {predict::fewest_within {8 {0.01 abc}} 0.1}] fewest_garbled
verdict [fails {predict::fewest_within {8 {}} 0.1}] fewest_empty_candidate

# Tuning range by hand: maximum gain -4 dB, neighbour at -31 dB
set range [expr {-4.0 - [lindex [predict::best_code {14 -28 15 -33 16 -40 17 -31 18 -27}] 1]}]
verdict [near $range 27.0] range_hand "($range dB)"

# Null of a residual that falls linearly through zero at 1.013
set points {}
foreach fraction {0.98 1.00 1.02 1.04} {
    set along [expr {1.013 - $fraction}]
    lappend points [list $fraction [expr {0.6 * $along}] [expr {0.8 * $along}] -30]
}
verdict [near [measure::null_of $points] 1.013 1e-6] null_linear "([measure::null_of $points])"
set falling {}
foreach point $points {
    lassign $point fraction re im worse
    lappend falling [list $fraction [expr {-$re}] [expr {-$im}] $worse]
}
verdict [near [measure::null_of $falling] 1.013 1e-6] null_other_sense
verdict [fails {measure::null_of {{0.98 0.1 0.0 -30} {1.0 0.05 0.0 -30}}}] null_no_crossing
verdict [fails {measure::null_of {{0.98 0.0 0.0 -30} {1.0 -0.05 0.0 -30}}}] null_zero_reference

# Gain model by hand at low frequency: gm4 / 2 over two loads and gds4
set model {gm4 10e-3 gds_main 1e-3 gm_load 5e-3 gmb_load 1e-3 gds_load 0.5e-3
    cgs_load 0 cgd_load 0 rd4 4000 cnode 0 cc 1e-12 cin 0}
set gain [predict::gain_model $model 1.0]
verdict [near $gain [expr {5e-3 / 14e-3}] 1e-6] gain_model_hand "($gain)"
dict set model cin 1e-12
verdict [near [predict::gain_model $model 1.0] [expr {0.5 * 5e-3 / 14e-3}] 1e-6] gain_model_divider

# Least residual per LSB among the locked corners, in both orders, and
# bad inputs
set drives {tt {lsb_mv 0.550} ss {lsb_mv 0.551} ff {lsb_mv 0.566}}
verdict [expr {[predict::least_drive $drives {tt ss ff}] eq "tt"}] least_drive_first
verdict [expr {[predict::least_drive $drives {ff ss tt}] eq "tt"}] least_drive_last
verdict [expr {[predict::least_drive {tt {lsb_mv 0.5501} ss {lsb_mv 0.5500}} {tt ss}] eq "ss"}] least_drive_close
verdict [fails {predict::least_drive $drives {tt nokit}}] least_drive_missing
verdict [fails {predict::least_drive {tt {lsb_mv nan}} {tt}}] least_drive_garbled
verdict [fails {predict::least_drive {tt {lsb_mv 0}} {tt}}] least_drive_zero
verdict [fails {predict::least_drive $drives {}}] least_drive_none

# rppd bar length from its sheet and head terms, and back
set passives {rppd {0.5 {per_um 520.0 head 70.0}}}
verdict [near [pick::bar_length $passives 0.5 4230] 8.0] bar_length_hand
verdict [near [pick::bar_ohms $passives 0.5 8.0] 4230.0] bar_ohms_hand
verdict [fails {pick::bar_length $passives 0.5 100}] bar_too_short

# Limits rows: the locked file, both bounds of one row, and bad inputs
set rows tests/cases/limits/rows.toml
verdict [near [limits::bound signoff/vva.limits.toml tuning_range min] 20] limits_locked_range
verdict [expr {[near [limits::bound $rows headroom min] 2] && [near [limits::bound $rows headroom max] 29]}] limits_both_bounds
verdict [near [limits::bound $rows gain min] -6] limits_negative
verdict [fails {limits::bound $rows gain max}] limits_missing_bound
verdict [fails {limits::bound $rows nosuchrow min}] limits_missing_row
verdict [fails {limits::bound $rows garbled max}] limits_garbled
verdict [fails {limits::bound $rows twice max}] limits_row_twice
verdict [fails {limits::bound tests/cases/limits/absent.toml gain min}] limits_missing_file

finish
