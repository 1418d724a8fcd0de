#!/usr/bin/env tclsh
# DAC bench against a hand-solved ladder
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
set work [file join $root build tests dac_bench]
file delete -force $work
file mkdir $work

set vdd 1.2
set section 10e3
set bar 20e3
set gate 100.0
set legs {t 0 1 2 3 4}
set figures {dnl_lsb inl_lsb vb5_mid_v switch_ratio_pct}

# Allowed gap to the hand value: 0.2% of it for DNL, INL and the switch
# ratio, but no less than 1e-4 in their units, and 10 uV for vb5 at code
# 16. Both sides solve the same linear network, so the gaps seen are
# rounding; a doubled figure or a step of wrong sign is far outside.
set share {dnl_lsb 0.002 inl_lsb 0.002 vb5_mid_v 0 switch_ratio_pct 0.002}
set floor {dnl_lsb 1e-4 inl_lsb 1e-4 vb5_mid_v 1e-5 switch_ratio_pct 1e-4}

# Leg and gate resistances, gates on th and on tl: nominal, with some
# legs changed
proc ladder {{bars {}} {gates {}} {sides {}}} {
    global legs bar gate
    set values [dict create]
    foreach leg $legs {
        dict set values bar$leg [expr {[dict exists $bars $leg] ? [dict get $bars $leg] : $bar}]
        foreach side {high low} {
            set value [expr {[dict exists $gates $leg] ? [dict get $gates $leg] : $gate}]
            if {[dict exists $sides $side$leg]} {set value [dict get $sides $side$leg]}
            dict set values $side$leg $value
        }
    }
    return $values
}

# Stand-in cell: ideal taps, resistor ladder, each gate a resistor to a
# source that follows th or tl by its bit. A gate whose two sides differ
# is a current source that sets its resistance by the bit.
proc stand_in {values} {
    global section
    set lines [list ".subckt trim_dac code0 code1 code2 code3 code4 vb5 vdd vss" \
        "Eth th vss vdd vss {15 / 24}" "Etl tl vss vdd vss {13 / 24}" \
        "RT n0 legt [dict get $values bart]" "RGT legt pickt [dict get $values lowt]" \
        "BPT pickt vss V = v(tl, vss)"]
    set nodes {n0 n1 n2 n3 vb5}
    for {set k 0} {$k < 5} {incr k} {
        set node [lindex $nodes $k]
        set bit "v(code$k, vss) > v(vdd, vss) / 2"
        set high [dict get $values high$k]
        set low [dict get $values low$k]
        lappend lines "RL$k $node leg$k [dict get $values bar$k]" \
            "BP$k pick$k vss V = $bit ? v(th, vss) : v(tl, vss)"
        if {$high == $low} {
            lappend lines "RG$k leg$k pick$k $high"
        } else {
            lappend lines "BG$k leg$k pick$k I = v(leg$k, pick$k) / ($bit ? $high : $low)"
        }
        if {$k < 4} {lappend lines "RS$k $node [lindex $nodes [expr {$k + 1}]] $section"}
    }
    lappend lines ".ends trim_dac"
    return [join $lines \n]
}

# Solve the ladder's five nodes for one code; returns vb5
proc solve {values code} {
    global vdd section
    set high [expr {15.0 / 24 * $vdd}]
    set low [expr {13.0 / 24 * $vdd}]
    for {set i 0} {$i < 5} {incr i} {
        for {set j 0} {$j <= 5} {incr j} {set a($i,$j) 0.0}
    }

    # stamp legs, termination and sections
    for {set k 0} {$k < 5} {incr k} {
        set side [expr {($code >> $k) & 1 ? "high" : "low"}]
        set g [expr {1.0 / ([dict get $values bar$k] + [dict get $values $side$k])}]
        set source [expr {$side eq "high" ? $high : $low}]
        set a($k,$k) [expr {$a($k,$k) + $g}]
        set a($k,5) [expr {$a($k,5) + $g * $source}]
    }
    set g [expr {1.0 / ([dict get $values bart] + [dict get $values lowt])}]
    set a(0,0) [expr {$a(0,0) + $g}]
    set a(0,5) [expr {$a(0,5) + $g * $low}]
    for {set k 0} {$k < 4} {incr k} {
        set g [expr {1.0 / $section}]
        set next [expr {$k + 1}]
        set a($k,$k) [expr {$a($k,$k) + $g}]
        set a($next,$next) [expr {$a($next,$next) + $g}]
        set a($k,$next) [expr {$a($k,$next) - $g}]
        set a($next,$k) [expr {$a($next,$k) - $g}]
    }

    # eliminate, then substitute back
    for {set p 0} {$p < 5} {incr p} {
        for {set i [expr {$p + 1}]} {$i < 5} {incr i} {
            set factor [expr {$a($i,$p) / $a($p,$p)}]
            for {set j $p} {$j <= 5} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($p,$j)}]
            }
        }
    }
    for {set i 4} {$i >= 0} {incr i -1} {
        set sum $a($i,5)
        for {set j [expr {$i + 1}]} {$j < 5} {incr j} {
            set sum [expr {$sum - $a($i,$j) * $v($j)}]
        }
        set v($i) [expr {$sum / $a($i,$i)}]
    }
    return $v(4)
}

# Hand figures of one ladder
proc hand {values} {
    for {set code 0} {$code < 32} {incr code} {set level($code) [solve $values $code]}
    set lsb [expr {($level(31) - $level(0)) / 31}]
    set dnl 0.0
    set inl 0.0
    for {set code 0} {$code < 32} {incr code} {
        if {$code > 0} {
            set dnl [expr {max($dnl, abs(($level($code) - $level([expr {$code - 1}])) / $lsb - 1))}]
        }
        set inl [expr {max($inl, abs(($level($code) - $level(0) - $code * $lsb) / $lsb))}]
    }
    set ratio [expr {[dict get $values lowt] / [dict get $values bart]}]
    for {set k 0} {$k < 5} {incr k} {
        foreach side {high low} {
            set ratio [expr {max($ratio, [dict get $values $side$k] / [dict get $values bar$k])}]
        }
    }
    return [dict create dnl_lsb $dnl inl_lsb $inl vb5_mid_v $level(16) switch_ratio_pct [expr {100 * $ratio}]]
}

# Run the bench on a stand-in; returns its printed figures, and error when
# ngspice reported one
proc run_bench {name subckt} {
    global work vdd
    puts "-- $name: running bench/dac.sp"
    set start [clock milliseconds]
    set found [bench_on_stand_in dac.sp [file join $work $name] $subckt $vdd]
    puts [format "-- %s: ngspice took %.2f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $found
}

# Hold one stand-in's printed figures against the hand ones; returns
# whether they hold, the detail and the figures
proc compare {name values} {
    global figures share floor
    set got [run_bench $name [stand_in $values]]
    set want [hand $values]
    if {[dict exists $got error]} {
        return [list 0 "ngspice reported an error" $got]
    }
    foreach key $figures {
        if {![dict exists $got $key]} {
            return [list 0 "printed no $key" $got]
        }
        set expected [dict get $want $key]
        set allowed [expr {max([dict get $share $key] * abs($expected), [dict get $floor $key])}]
        if {abs([dict get $got $key] - $expected) > $allowed} {
            return [list 0 [format "%s %.6g, hand %.6g" $key [dict get $got $key] $expected] $got]
        }
    }
    return [list 1 [join [lmap key $figures {format "%s %.5g (hand %.5g)" $key [dict get $got $key] [dict get $want $key]}] ", "] $got]
}
proc check {name values} {
    lassign [compare $name $values] ok detail
    verdict $ok $name $detail
}

# Hand solution with ideal gates: every code on its line
puts "-- hand_ladder: solving the ideal ladder in Tcl"
set ideal [ladder {} {t 0 0 0 1 0 2 0 3 0 4 0}]
set worst 0.0
for {set code 0} {$code < 32} {incr code} {
    set line [expr {13.0 / 24 * $vdd + $code * 2.0 / 24 * $vdd / 32}]
    set worst [expr {max($worst, abs([solve $ideal $code] - $line))}]
}
verdict [expr {$worst < 1e-12}] hand_ladder [format "largest gap to tl + code / 32 (th - tl) %.2g V" $worst]

# Nominal ladder: mid-code level
check vb5_mid [ladder]

# Leg 3 off by 10%, each way
check leg3_larger [ladder [list 3 [expr {1.1 * $bar}]]]
check leg3_smaller [ladder [list 3 [expr {0.9 * $bar}]]]

# MSB leg sized for a hand DNL just over and just under half an LSB
proc msb_for {target} {
    global bar
    set low 1.0
    set high 1.5
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [hand [ladder [list 4 [expr {$middle * $bar}]]]] dnl_lsb] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$low * $bar}]
}
foreach {name target over} {dnl_over_half 0.52 1 dnl_under_half 0.48 0} {
    set values [ladder [list 4 [msb_for $target]]]
    puts [format "-- %s: MSB leg %.1f ohm, hand DNL %.4f LSB" $name [dict get $values bar4] [dict get [hand $values] dnl_lsb]]
    lassign [compare $name $values] ok detail got
    set side [expr {[dict exists $got dnl_lsb] && ([dict get $got dnl_lsb] > 0.5) == $over}]
    verdict [expr {$ok && $side}] $name $detail
}

# Two gates weaker than the rest, in both orders, and the termination's
check switch_leg1_worst [ladder {} {1 600 4 400}]
check switch_leg4_worst [ladder {} {1 400 4 600}]
check switch_termination_worst [ladder {} {t 500 2 300}]

# One gate weaker on one side only, each side
check switch_th_side_worst [ladder {} {} {high2 700 low3 300}]
check switch_tl_side_worst [ladder {} {} {high3 300 low2 700}]

# A missing cell, an undriven vb5 and an operating point that fails
# mid-sweep must void the run: an ngspice error, or a figure left out
proc voided {name found} {
    global figures
    set missing [lmap key $figures {expr {[dict exists $found $key] ? [continue] : $key}}]
    set error [dict exists $found error]
    set detail [expr {$error ? "ngspice error" : "no ngspice error"}]
    verdict [expr {$error || [llength $missing] > 0}] $name "$detail, missing figures {$missing}"
}
voided missing_stand_in [run_bench missing_stand_in ""]

# Leave vb5 on the filter capacitor alone, as a cut ladder would
set cut [string map {"RS3 n3 vb5" "RS3 n3 top" "RL4 vb5" "RL4 top"} [stand_in [ladder]]]
set cut [string map {".ends trim_dac" "CF vb5 vss 1p\n.ends trim_dac"} $cut]
voided undriven_vb5 [run_bench undriven_vb5 $cut]

# Fail the operating point at code 21 alone: ln of a negative number there
set bits "v(code0, vss) * ($vdd - v(code1, vss)) * v(code2, vss) * ($vdd - v(code3, vss)) * v(code4, vss) / $vdd^5"
set garbled [string map [list ".ends trim_dac" "BBAD bad vss V = ln(0.5 - $bits)\nRBAD bad vss 1k\n.ends trim_dac"] [stand_in [ladder]]]
voided garbled_sweep [run_bench garbled_sweep $garbled]
finish
