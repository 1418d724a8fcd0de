#!/usr/bin/env tclsh
# Tile bench logic against a known stand-in
# bench/tile.sp picks the best code, the worse output and the least range
# over the best code and its neighbours inside ngspice. Here it runs on a
# stand-in tile whose trim DAC and gains are set by formula, and every
# figure is held against the same formula worked out below.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
set work [file join $root build tests tile_bench]
file delete -force $work
file mkdir $work
set frequency 1e9
set cload 270e-15

# Stand-in tile: an ideal DAC from the bits to VB5, with one step made
# uneven if asked, and each output the input times a gain set by vctrl and
# the code that VB5 stands for, behind a resistor into the bench's load.
# The supply current rises 10 uA a code, so that a bench which leaves the
# wrong code on the bits reads the wrong current.
proc stand_in {p n {dac {}}} {
    set uneven [dict merge {step 0 extra 0} $dac]
    set lines [list ".subckt vva_tile in outp outn vctrl trim0 trim1 trim2 trim3 trim4 vdd vss" \
        ".param vfull = {0.7 * vdd / 1.2}" \
        ".param tap_low = {13 / 24 * vdd}" \
        ".param tap_step = {2 / 24 * vdd / 32}"]
    set bits [lmap k {0 1 2 3 4} {format "%d * (v(trim%d) > vdd / 2)" [expr {1 << $k}] $k}]
    lappend lines "Bcode code 0 V = [join $bits { + }]"
    dict with uneven {
        lappend lines "Bdac vb5 0 V = tap_low + tap_step * (v(code) + $extra * (v(code) > $step - 0.5))"
    }
    foreach side {p n} sign {"" -} values [list $p $n] {
        dict with values {
            lappend lines "B$side x$side 0 V = ${sign}v(in) * ((1 - v(vctrl) / vfull) * $gmax\
                + v(vctrl) / vfull * ($floor + $slope * abs((v(vb5) - tap_low) / tap_step - $null)))"
            lappend lines "R$side x$side out$side $r"
        }
    }
    lappend lines "Bdd vdd vss I = v(vdd) / 240 + 10u * (v(vb5) - tap_low) / tap_step" ".ends vva_tile"
    return [join $lines \n]
}

# Run the bench on a stand-in; returns its printed figures
proc run_bench {name subckt} {
    global work
    return [bench_on_stand_in tile.sp [file join $work $name] $subckt]
}

# Figures of the same stand-in by formula
proc expected {p n {dac {}}} {
    global frequency cload
    set pi [expr {acos(-1)}]
    foreach side {p n} values [list $p $n] {
        set r [dict get $values r]
        set h($side) [expr {1 / hypot(1, 2 * $pi * $frequency * $r * $cload)}]
        set angle($side) [expr {atan(2 * $pi * $frequency * $r * $cload) * 180 / $pi}]
        set bw($side) [expr {1 / (2 * $pi * $r * $cload) / 1e9}]
    }

    # Place each code's VB5 in steps of the ideal DAC
    set uneven [dict merge {step 0 extra 0} $dac]
    set vdd 1.2
    set tap_low [expr {13.0 / 24 * $vdd}]
    set tap_step [expr {2.0 / 24 * $vdd / 32}]
    for {set code 0} {$code <= 31} {incr code} {
        set position($code) [expr {$code + ($code >= [dict get $uneven step] ? [dict get $uneven extra] : 0)}]
        set level($code) [expr {$tap_low + $tap_step * $position($code)}]
    }

    # Take the largest departure of one step from the mean step
    set mean [expr {($level(31) - $level(0)) / 31}]
    set dnl 0
    for {set code 1} {$code <= 31} {incr code} {
        set dnl [expr {max($dnl, abs(($level($code) - $level([expr {$code - 1}])) / $mean - 1))}]
    }

    # Pick the best code and the least range around it
    set best -1
    for {set code 0} {$code <= 31} {incr code} {
        foreach side {p n} values [list $p $n] {
            dict with values {
                set minimum [expr {$floor + $slope * abs($position($code) - $null)}]
                set low($side) [expr {20 * log10($minimum * $h($side))}]
                set span($side) [expr {20 * log10($gmax / $minimum)}]
            }
        }
        set worse($code) [expr {max($low(p), $low(n))}]
        set range($code) [expr {min($span(p), $span(n))}]
        if {$best < 0 || $worse($code) < $worse($best)} {set best $code}
    }
    set least $range($best)
    foreach code [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$code >= 0 && $code <= 31} {set least [expr {min($least, $range($code))}]}
    }

    set gain [expr {min(20 * log10([dict get $p gmax] * $h(p)), 20 * log10([dict get $n gmax] * $h(n)))}]
    return [dict create trim_code $best best_code $best range_db $least range_uncal_db $range(16) \
        trim_dnl_lsb $dnl gain_max_db $gain bw_ghz [expr {min($bw(p), $bw(n))}] \
        phase_error_deg [expr {abs($angle(n) - $angle(p))}] \
        idd_min_gain_ma [expr {5.0 + 0.01 * $position($best)}]]
}

# Hold one case's figures against the formula, and trim_dnl_lsb against a
# hand value where one is given
proc check {name p n {dac {}} {hand {}}} {
    set got [run_bench $name [stand_in $p $n $dac]]
    set want [expected $p $n $dac]
    if {$hand ne ""} {
        if {abs([dict get $want trim_dnl_lsb] - $hand) > 1e-9} {
            verdict 0 $name "formula gives trim_dnl_lsb [dict get $want trim_dnl_lsb], by hand $hand"
            return
        }
        dict set want trim_dnl_lsb $hand
    }
    set tolerance {trim_code 0 best_code 0 range_db 0.01 range_uncal_db 0.01 trim_dnl_lsb 0.005 \
        gain_max_db 0.01 bw_ghz 0.02 phase_error_deg 0.02 idd_min_gain_ma 0.001}
    dict for {key value} $want {
        if {![dict exists $got $key]} {
            verdict 0 $name "printed no $key"
            return
        }
        set allowed [expr {[dict get $tolerance $key] * max(1, abs($value))}]
        if {abs([dict get $got $key] - $value) > $allowed + 1e-9} {
            verdict 0 $name "$key [dict get $got $key], expected [format %.4f $value]"
            return
        }
    }
    if {[dict exists $got error]} {
        verdict 0 $name "ngspice reported an error"
        return
    }
    verdict 1 $name [join [lmap key {trim_code best_code range_db trim_dnl_lsb gain_max_db bw_ghz phase_error_deg idd_min_gain_ma} \
        {format "%s %.4g" $key [dict get $got $key]}]]
}

# Divider fractions typed in the benches: none in the tile bench, whose
# taps now live only in the trim DAC cell, and the size table's common
# mode in the balun bench
source [file join $root sizing sizes.tcl]
proc bench_text {name} {
    global root
    set f [open [file join $root bench $name]]
    set text [read $f]
    close $f
    return $text
}
proc fractions_in {text pattern} {
    return [lsort -unique [regexp -all -inline -- $pattern $text]]
}

# Mask decimals first, so that 0.7 * vdd / 1.2 does not read as 7 / 1
set found [fractions_in [regsub -all {\d*\.\d+} [bench_text tile.sp] x] {\m\d+\s*/\s*\d+\M}]
verdict [expr {$found eq ""}] tile_bench_taps "bench fractions {$found}, none expected"
set common [dict get $sizes rcm_bottom bars]
set common_total [expr {$common + [dict get $sizes rcm_top bars]}]
set found [fractions_in [bench_text balun.sp] {\m\d+ / \d+\M}]
verdict [expr {$found eq [list "$common / $common_total"]}] balun_bench_common_mode \
    "bench fractions {$found}, size table $common / $common_total of vdd"

# Outputs that differ, in both orders
set one {gmax 0.60 floor 0.002 slope 0.012 null 10.3 r 200}
set two {gmax 0.58 floor 0.001 slope 0.010 null 10.8 r 230}
check outputs_p_n $one $two
check outputs_n_p $two $one

# Best code at each end, where one neighbour is missing
check null_at_0 [dict merge $one {null 0.2}] [dict merge $two {null 0.4}]
check null_at_31 [dict merge $one {null 30.9}] [dict merge $two {null 31.6}]

# Range set by a neighbour, not by the best code
check neighbour_sets_range [dict merge $one {null 20.5 slope 0.001}] [dict merge $two {null 20.5 slope 0.03}]

# One uneven step, into code 11: of 1 + e LSB, the mean step is
# (31 + e) / 31 LSB, so that step departs by 30 e / (31 + e) and each other
# one by e / (31 + e)
check uneven_step_larger $one $two {step 11 extra 0.6} [expr {30 * 0.6 / 31.6}]
check uneven_step_smaller $one $two {step 11 extra -0.35} [expr {30 * 0.35 / 30.65}]

# A missing tile and an undriven output must void the run: an ngspice
# error, or a figure left out
proc voided {figures} {
    if {[dict exists $figures error]} {return 1}
    foreach key {trim_code best_code range_db range_uncal_db trim_dnl_lsb gain_max_db bw_ghz phase_error_deg idd_min_gain_ma} {
        if {![dict exists $figures $key]} {return 1}
    }
    return 0
}
set figures [run_bench missing_tile ""]
verdict [voided $figures] missing_tile "printed [dict keys $figures]"
set broken [string map {"Rp xp outp 200" "Rp xp nowhere 200"} [stand_in $one $two]]
set figures [run_bench undriven_output $broken]
verdict [voided $figures] undriven_output "printed [dict keys $figures]"
finish
