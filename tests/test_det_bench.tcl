#!/usr/bin/env tclsh
# Detector bench against square-law stand-ins
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
set work [file join $root build tests det_bench]
file delete -force $work
file mkdir $work

# Bench drive, read from the deck so that the hand values follow it
set handle [open [file join $root bench det.sp]]
set deck [read $handle]
close $handle
foreach name {lsb tstep} {
    if {![regexp -line "^\\.param $name = (\\S+)\\s*$" $deck -> value]} {
        puts "FAIL read_$name the bench has no .param $name"
        finish
    }
    set $name [string map {m e-3 n e-9} $value]
}

# Drive against the sizing study's table at tt in doc/sizing.md, which
# make sizing prints; the deck types the same numbers
proc study_drive {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\| tt \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \+ ([0-9.]+)j \|$} $text -> cm lsb_mv re im]} {
        error "no tt row in the residual table of $path"
    }
    return [list $cm [expr {$lsb_mv * 1e-3}] $re [expr {$im / (2 * acos(-1) * 1e9)}]]
}
lassign [study_drive [file join $root doc sizing.md]] study_cm study_lsb study_rout study_lout
foreach name {cm rout lout} {
    regexp -line "^\\.param $name = (\\S+)\\s*$" $deck -> $name
}
set lout [string map {n e-9} $lout]
verdict [expr {abs($cm - $study_cm) < 1e-3 && abs($lsb - $study_lsb) < 1e-6 && abs($rout - $study_rout) < 0.05 \
    && abs($lout - $study_lout) < 0.01 * $study_lout}] drive_matches_study \
    "(deck cm $cm lsb $lsb rout $rout lout $lout; study $study_cm $study_lsb $study_rout $study_lout)"
set garbled [file join $work garbled.md]
set handle [open $garbled w]
puts $handle "| tt | 0.654 | half | 43.6 + 6.0j |"
close $handle
verdict [fails {study_drive $garbled}] drive_table_garbled

# Stand-in detector: det_out = 0.4 V + gain times the mean square of the
# differential input, through a 2 ns filter, clipped at top where given.
# A clipped one filters three times at 2 ns, buffered, so that its ripple
# does not move the clipped level.
proc detector {gain {top 10}} {
    set filter [list "Rfilter square mean 1k" "Cfilter mean vss 2p"]
    if {$top < 10} {
        set filter [list "Rfirst square first 1k" "Cfirst first vss 2p" \
            "Efirst firstb vss first vss 1" "Rsecond firstb second 1k" "Csecond second vss 2p" \
            "Esecond secondb vss second vss 1" "Rfilter secondb mean 1k" "Cfilter mean vss 2p"]
    }
    return [join [concat \
        [list ".subckt detector outp outn det_en det_out vdd vss" \
            "Bsquare square vss V = $gain * (v(outp) - v(outn)) * (v(outp) - v(outn))"] \
        $filter \
        [list "Bout det_out vss V = min(0.4 + v(mean, vss), $top)" ".ends detector"]] \n]
}

# Stand-in hold: an ideal switch onto 1 pF, with a leak and an offset
# added on the held side
proc hold {{leak 0} {offset 0}} {
    return [join [list \
        ".subckt track_hold det_out sample det_held vdd vss" \
        "Sswitch det_out cap sample vss switch" \
        ".model switch sw vt=0.6 ron=100 roff=1e15" \
        "Chold cap vss 1p" \
        "Ileak cap vss $leak" \
        "Eheld raw vss cap vss 1" \
        "Voffset det_held raw $offset" \
        ".ends track_hold"] \n]
}

proc run {name subckts} {
    global work
    return [bench_on_stand_in det.sp [file join $work $name] [join $subckts \n]]
}

proc near {figures key expected tolerance} {
    if {![dict exists $figures $key]} {return 0}
    return [expr {abs([dict get $figures $key] - $expected) <= $tolerance}]
}

# Hand values: a mean square of (lsb u)^2 / 2 gives gain lsb^2 (1.5^2 - 0.5^2) / 2
set gain 1e4
set step [expr {$gain * $lsb * $lsb * 1.0 * 1000}]
puts "-- step of the stand-in: $step mV"

# Square law, rising with the residual
set base [run base [list [detector $gain] [hold]]]
verdict [near $base step2_mv $step [expr {0.02 * $step}]] step2_hand \
    "([expr {[dict exists $base step2_mv] ? [dict get $base step2_mv] : "none"}] mV against $step)"
verdict [near $base range_fall_mv $step [expr {0.03 * $step}]] range_fall_last_step \
    "([expr {[dict exists $base range_fall_mv] ? [dict get $base range_fall_mv] : "none"}] mV)"
# The hold samples det_out with the stand-in's 2 GHz ripple on it
verdict [near $base pedestal_mv 0 0.15] pedestal_ideal
verdict [near $base droop_mv 0 0.01] droop_ideal

# Settling of a 2 ns filter to a quarter step: 2 ns ln 4
verdict [near $base settle_ns [expr {2 * log(4)}] 0.3] settle_hand \
    "([expr {[dict exists $base settle_ns] ? [dict get $base settle_ns] : "none"}] ns)"

# Twice the gain reads twice the step
set double [run double [list [detector [expr {2 * $gain}]] [hold]]]
verdict [near $double step2_mv [expr {2 * $step}] [expr {0.04 * $step}]] step2_double

# A falling output reads as a negative step
set inverted [run inverted [list [detector -$gain] [hold]]]
verdict [expr {[dict exists $inverted step2_mv] && [dict get $inverted step2_mv] < 0}] step2_sense

# Least fall at the top: a clip just under the first level
set top_level [expr {0.4 + $gain * pow(16.5 * $lsb, 2) / 2}]
set below [expr {0.4 + $gain * pow(15.5 * $lsb, 2) / 2}]
set clip [expr {$below + 0.0005}]
set clipped [run clipped [list [detector $gain $clip] [hold]]]
verdict [near $clipped range_fall_mv 0.5 0.05] range_fall_first_step \
    "([expr {[dict exists $clipped range_fall_mv] ? [dict get $clipped range_fall_mv] : "none"}] mV)"

# Pedestal and droop from the stand-in's offset and leak
set offset 0.3e-3
set leak 2e-9
set holding [run holding [list [detector $gain] [hold $leak $offset]]]
set plain [expr {[dict exists $base pedestal_mv] ? [dict get $base pedestal_mv] : 0}]
verdict [near $holding pedestal_mv [expr {$plain + $offset * 1000}] 0.02] pedestal_hand \
    "([expr {[dict exists $holding pedestal_mv] ? [dict get $holding pedestal_mv] : "none"}] mV)"
set droop [expr {$leak / 1e-12 * ($tstep - 3e-9) * 1000}]
verdict [near $holding droop_mv $droop [expr {0.05 * $droop}]] droop_hand \
    "([expr {[dict exists $holding droop_mv] ? [dict get $holding droop_mv] : "none"}] mV against $droop)"

# A stand-in hold without its held port: the run must fail
set broken [run broken [list [detector $gain] \
    ".subckt track_hold det_out sample vdd vss\nC1 det_out vss 1p\n.ends track_hold"]]
verdict [expr {[dict exists $broken error] || ![dict exists $broken step2_mv]}] missing_port

finish
