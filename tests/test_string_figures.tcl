#!/usr/bin/env tclsh
# String bench figures against a hand calculation of the ladder
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sizes.tcl
source check/extracted.tcl
source tests/common.tcl

set work build/tests/string_figures
set cases tests/cases/string
set figures {inl_lsb inl_signed_max_lsb inl_signed_min_lsb lsb_mv out16_v zero_v}
set bits 5

# Take the sign-off configuration that lists rppd_string
set config signoff/primitives.toml
if {[info exists env(PIGTAIL_STRING_CONFIG)]} {set config $env(PIGTAIL_STRING_CONFIG)}

# Hand calculation

# A parameter of the rppd subcircuit, such as rzspec=35e-6
proc rppd_param {text pattern} {
    if {![regexp {\.subckt rppd .*?\.ends rppd} $text body]} {error "no rppd subcircuit"}
    if {![regexp "\\m$pattern" $body -> value] || ![string is double -strict $value]} {
        error "no number for '$pattern' in the rppd subcircuit"
    }
    return $value
}

# Gains of the ladder's sources at the output: term, b0 .. b(n-1). legs
# holds the n leg resistances, sections the n - 1 series ones (ohm). Each
# node takes the Thevenin source of the nodes below it through its section.
proc ladder_gains {term legs sections} {
    set n [llength $legs]
    if {$n < 2 || [llength $sections] != $n - 1} {
        error "ladder_gains: [llength $legs] legs need [expr {$n - 1}] sections, got [llength $sections]"
    }
    foreach r [concat [list $term] $legs $sections] {
        if {![string is double -strict $r] || $r <= 0} {error "ladder_gains: resistance '$r' is not a positive number"}
    }
    set g_term [expr {1.0 / $term}]
    set g_leg [expr {1.0 / [lindex $legs 0]}]
    set total [expr {$g_term + $g_leg}]
    set gains [list [expr {$g_term / $total}] [expr {$g_leg / $total}]]
    set source_r [expr {1.0 / $total}]
    for {set k 1} {$k < $n} {incr k} {
        set g_below [expr {1.0 / ($source_r + [lindex $sections [expr {$k - 1}]])}]
        set g_leg [expr {1.0 / [lindex $legs $k]}]
        set total [expr {$g_below + $g_leg}]
        set scaled {}
        foreach gain $gains {lappend scaled [expr {$gain * $g_below / $total}]}
        set gains [concat $scaled [list [expr {$g_leg / $total}]]]
        set source_r [expr {1.0 / $total}]
    }
    return $gains
}

# INL in LSB of the line through the end codes, from the bit gains
# (b0 first): {worst signed_max signed_min}
proc ladder_inl {bit_gains} {
    set n [llength $bit_gains]
    if {$n < 2} {error "ladder_inl: needs 2 bits or more, got $n"}
    set sum 0.0
    foreach gain $bit_gains {
        if {![string is double -strict $gain]} {error "ladder_inl: gain '$gain' is not a number"}
        set sum [expr {$sum + $gain}]
    }
    if {$sum <= 0} {error "ladder_inl: the gains add up to $sum"}
    set top [expr {(1 << $n) - 1}]
    set high 0.0
    set low 0.0
    for {set code 0} {$code <= $top} {incr code} {
        set out 0.0
        for {set k 0} {$k < $n} {incr k} {
            if {($code >> $k) & 1} {set out [expr {$out + [lindex $bit_gains $k]}]}
        }
        set departure [expr {$out * $top / $sum - $code}]
        set high [expr {max($high, $departure)}]
        set low [expr {min($low, $departure)}]
    }
    return [list [expr {max($high, -$low)}] $high $low]
}

# True when a figure is a number at or under its limit
proc at_most {value limit} {
    if {![string is double -strict $value]} {error "at_most: not a number: $value"}
    return [expr {$value <= $limit}]
}

# Own procedures on known and broken inputs
puts "hand calculation procedures on known inputs"
set ideal [ladder_gains 2.0 {2.0 2.0 2.0 2.0 2.0} {1.0 1.0 1.0 1.0}]
set binary 1
foreach gain $ideal expected {0.03125 0.03125 0.0625 0.125 0.25 0.5} {
    if {abs($gain - $expected) > 1e-12} {set binary 0}
}
verdict $binary gains_ideal_binary "([join $ideal { }])"
verdict [expr {[lindex [ladder_inl {1 2 4 8 16}] 0] < 1e-12}] inl_ideal_zero ""
lassign [ladder_inl {1 2 4 8 15}] worst high low
verdict [expr {abs($worst - 15.0 / 30) < 1e-12 && $high > 0 && abs($low) < abs($high) + 1e-12 && abs($high - $worst) < 1e-12}] \
    inl_msb_weak "(worst $worst, high $high, low $low)"
lassign [ladder_inl {1 2 4 8 17}] worst high low
verdict [expr {abs($worst - 15.0 / 32) < 1e-12 && abs($low + $worst) < 1e-12}] \
    inl_msb_strong "(worst $worst, high $high, low $low)"
verdict [fails {ladder_gains 2 {2 2 2} {1}}] gains_section_missing ""
verdict [fails {ladder_gains 2 {2 2 x} {1 1}}] gains_garbled ""
verdict [fails {ladder_gains 2 {2 0 2} {1 1}}] gains_zero ""
verdict [fails {ladder_inl {1 2 abc}}] inl_garbled ""
verdict [fails {ladder_inl {1}}] inl_one_bit ""
verdict [at_most 0.00999 0.01] at_most_inside ""
verdict [expr {![at_most 0.01001 0.01]}] at_most_past ""
verdict [fails {at_most nan(0x1) 0.01}] at_most_garbled ""
set sample ".LIB res_typ\n  .param rsh_rppd  = 260.0\n.ENDL res_typ\n.LIB res_bcs\n  .param rsh_rppd  = 234.0\n.ENDL res_bcs\n"
verdict [expr {[spice::kit_param $sample res_typ rsh_rppd] == 260.0}] kit_param_section ""
verdict [fails {spice::kit_param $sample res_wcs rsh_rppd}] kit_param_missing ""
verdict [fails {spice::kit_param ".LIB res_typ\n.param rsh_rppd = abc\n.ENDL" res_typ rsh_rppd}] kit_param_garbled ""

# Calculate the unit resistance from the kit's sheet resistance and the size table
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set rsh [spice::kit_param [spice::read_file $kit/cornerRES.lib] res_typ rsh_rppd]
set models [spice::read_file $kit/resistors_mod.lib]
set rzspec [rppd_param $models {rzspec=(\S+)}]
set width_growth [rppd_param $models {weff=w\+(\S+)}]
set w [expr {[dict get $sizes rladder w] * 1e-6}]
set l [expr {[dict get $sizes rladder l] * 1e-6}]
set unit_hand [expr {$rsh * $l / ($w + $width_growth) + 2 * $rzspec / $w}]
puts "hand: unit bar [format %.1f $unit_hand] ohm (sheet $rsh ohm, heads [format %.1f [expr {$rzspec / $w}]] ohm each)"

# Extract the cell as signoff does
puts "extracting rppd_string with $config"
if {[catch {exec signoff extract $config rppd_string 2>@1} message]} {
    verdict 0 extraction $message
    finish
}

# Drawn bars in the extracted netlist: every unit and both dummies
set bars 0
set sized 0
foreach line [split [spice::read_file build/extracted/rppd_string.spice] \n] {
    if {![regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$} $line -> params]} continue
    incr bars
    if {[regexp {\ml=(\S+)} $params -> el] && [regexp {\mw=(\S+)} $params -> wi]
            && abs([extracted::number $el] - $l) < 1e-9 && abs([extracted::number $wi] - $w) < 1e-9} {
        incr sized
    }
}
set drawn [expr {1 + $bits + 2 * ($bits - 1) + 2}]
verdict [expr {$bars == $drawn && $sized == $drawn}] extracted_bars \
    "($bars rppd, $sized of the size table's w and l, drawn $drawn)"

# Run a deck on the extracted cell at tt, with an edit of its text
proc deck_run {deck folder names {edits {}}} {
    set header [join [list [spice::models tt] ".param vdd=1.2" ".include [file normalize build/extracted/rppd_string.spice]"] \n]
    return [spice::run $folder [string map $edits [spice::wrap_bench $deck $header]] $names]
}

# Unit resistance: the termination and the LSB leg in series
puts "unit: resistance from b0 to term, every other leg open"
set unit [dict get [deck_run $cases/unit_resistance.sp $work/unit unit_ohm] unit_ohm]
verdict [extracted::agrees $unit $unit_hand 0.02] unit_resistance_hand \
    "(simulated [format %.1f $unit] ohm, hand [format %.1f $unit_hand] ohm)"

# Base INL: the hand calculation of equal units gives none
puts "string: INL of the drawn ladder"
set base [deck_run bench/string.sp $work/base $figures]
# one 32nd of the 0.12 V between the references at vdd 1.2 V
set lsb_hand [expr {0.12 / 32 * 1000}]
verdict [at_most [dict get $base inl_lsb] 0.01] inl_base_hand \
    "(bench [format %.5f [dict get $base inl_lsb]] LSB, hand 0)"
verdict [extracted::agrees [dict get $base lsb_mv] $lsb_hand 0.01] lsb_hand \
    "(bench [format %.4f [dict get $base lsb_mv]] mV, hand [format %.4f $lsb_hand] mV)"

# INL with a known resistance added in series with one leg at a time
set unit_legs [lrepeat $bits $unit_hand]
set unit_sections [lrepeat [expr {$bits - 1}] [expr {$unit_hand / 2}]]
foreach {leg source fraction} {b4 Bb4 0.02 b0 Bb0 0.10 term Vterm 0.10} {
    set added [expr {$fraction * $unit_hand}]
    puts "string: [format %.1f $added] ohm added to leg $leg"
    set legs $unit_legs
    set term $unit_hand
    if {$leg eq "term"} {
        set term [expr {$term + $added}]
    } else {
        set k [string range $leg 1 end]
        lset legs $k [expr {[lindex $legs $k] + $added}]
    }
    lassign [ladder_inl [lrange [ladder_gains $term $legs $unit_sections] 1 end]] hand hand_high hand_low

    # the MSB leg has a closed form: 240 x / (31 + 15 x) LSB
    if {$leg eq "b4"} {
        set closed [expr {240 * $fraction / (31 + 15 * $fraction)}]
        verdict [expr {abs($closed - $hand) < 1e-9}] inl_msb_closed_form \
            "(closed form [format %.5f $closed] LSB, ladder gains [format %.5f $hand] LSB)"
    }
    set edits [list "$source $leg 0" "Rknown ${leg}_source $leg $added\n$source ${leg}_source 0"]
    set run [deck_run bench/string.sp $work/known_$leg $figures $edits]
    set measured [dict get $run inl_lsb]
    set signs_agree [expr {[extracted::agrees [dict get $run inl_signed_max_lsb] $hand_high 0.05]
        && [extracted::agrees [dict get $run inl_signed_min_lsb] $hand_low 0.05]}]
    verdict [expr {[extracted::agrees $measured $hand 0.05] && $signs_agree}] inl_known_$leg \
        "(bench [format %.4f $measured] LSB from [format %.4f [dict get $run inl_signed_min_lsb]] to [format %.4f [dict get $run inl_signed_max_lsb]], hand [format %.4f $hand] LSB from [format %.4f $hand_low] to [format %.4f $hand_high])"
}
finish
