#!/usr/bin/env tclsh
# Baluns bench logic against a known stand-in
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
set work [file join $root build tests baluns_bench]
file delete -force $work
file mkdir $work
set cload 270e-15
set pi [expr {acos(-1)}]

# Stand-in cells. The input network passes in to g. The bias cell turns
# its control into ib, 1 at the full 0.7 V (ratiometric) and 0 at 0 V. A
# balun drives each output through an RC pole of its own (rp, cp on outp;
# rn, cn on outn), a unit buffer and a 1 kohm resistor, scaled by nb, so
# that an off balun holds its outputs at 0 V through 1 kohm.
proc stand_in {p n} {
    set lines [list \
        ".subckt input_bias in g vcm vdd vss" "Eg g 0 in 0 1" "Vcm vcm 0 0.8" ".ends input_bias" \
        ".subckt bias ctrl ib vdd vss" "Bib ib 0 V = v(ctrl) / (0.7 * v(vdd) / 1.2)" ".ends bias" \
        ".subckt balun in vref outp outn nb vdd vss"]
    foreach side {p n} values [list $p $n] sign {"" -} {
        dict with values {
            lappend lines "B$side x$side 0 V = ${sign}$gain * v(in) * v(nb)" \
                "R${side}1 x$side y$side $r" "C${side}1 y$side 0 $c" \
                "E${side}2 z$side 0 y$side 0 1" "R${side}2 z$side out$side 1k"
        }
    }
    lappend lines ".ends balun"
    return [join $lines \n]
}

# Figures of the same stand-in by formula: balun A drives each tile output
# through its own pole and 1 kohm, balun B holds it through 1 kohm, and the
# output carries the bench's load
proc expected {p n} {
    global cload pi
    set rout 500.0
    foreach side {p n} values [list $p $n] {
        set inner($side) [expr {1 / (2 * $pi * [dict get $values r] * [dict get $values c])}]
        set outer($side) [expr {1 / (2 * $pi * $rout * $cload)}]
        set half($side) [expr {[dict get $values gain] / 2.0}]

        # Two real poles: |H|^2 halves where (1 + x/a)(1 + x/b) = 2, x = f^2
        set a [expr {$inner($side) ** 2}]
        set b [expr {$outer($side) ** 2}]
        set x [expr {(-(1 / $a + 1 / $b) + sqrt((1 / $a + 1 / $b) ** 2 + 4 / ($a * $b))) / (2 / ($a * $b))}]
        set bw($side) [expr {sqrt($x) / 1e9}]
        set h($side) [expr {$half($side) / sqrt((1 + (1e9 / $inner($side)) ** 2) * (1 + (1e9 / $outer($side)) ** 2))}]
        set lag($side) [expr {(atan(1e9 / $inner($side)) + atan(1e9 / $outer($side))) * 180 / $pi}]
    }
    set signed [expr {$lag(n) - $lag(p)}]
    return [dict create gain_max_db [expr {min(20 * log10($h(p)), 20 * log10($h(n)))}] \
        bw_ghz [expr {min($bw(p), $bw(n))}] phase_signed_deg $signed phase_error_deg [expr {abs($signed)}] \
        imbalance_db [expr {20 * log10($h(p) / $h(n))}]]
}

# Hold one case's figures against the formula
proc check {name p n} {
    global work
    set got [bench_on_stand_in baluns.sp [file join $work $name] [stand_in $p $n]]
    set want [expected $p $n]
    if {[dict exists $got error]} {
        verdict 0 $name "ngspice reported an error"
        return
    }
    set tolerance {gain_max_db 0.01 bw_ghz 0.02 phase_signed_deg 0.02 phase_error_deg 0.02 imbalance_db 0.01}
    dict for {key value} $want {
        if {![dict exists $got $key]} {
            verdict 0 $name "printed no $key"
            return
        }
        set allowed [expr {[dict get $tolerance $key] * max(1, abs($value))}]
        if {abs([dict get $got $key] - $value) > $allowed} {
            verdict 0 $name "$key [dict get $got $key], expected [format %.4f $value]"
            return
        }
    }
    verdict 1 $name [join [lmap key [dict keys $want] {format "%s %.4g" $key [dict get $got $key]}]]
}

# Outputs that differ in gain and in their pole, in both orders
set fast {gain 1.2 r 100 c 0.4e-12}
set slow {gain 1.0 r 100 c 0.7e-12}
check outp_worse $slow $fast
check outn_worse $fast $slow

# Gain worse on one output, bandwidth worse on the other
check gain_p_bandwidth_n {gain 0.9 r 100 c 0.4e-12} {gain 1.1 r 100 c 0.7e-12}

# A missing cell and an undriven output must void the run: an ngspice
# error, or a figure left out
proc voided {figures} {
    if {[dict exists $figures error]} {return 1}
    foreach key {gain_max_db bw_ghz phase_error_deg} {
        if {![dict exists $figures $key]} {return 1}
    }
    return 0
}
set cells [stand_in $fast $slow]
set figures [bench_on_stand_in baluns.sp [file join $work missing_bias] \
    [regsub {\.subckt bias .*?\.ends bias} $cells ""]]
verdict [voided $figures] missing_bias "printed [dict keys $figures]"
set figures [bench_on_stand_in baluns.sp [file join $work undriven_output] \
    [string map {"Rp2 zp outp 1k" "Rp2 zp nowhere 1k"} $cells]]
verdict [voided $figures] undriven_output "printed [dict keys $figures]"
finish
