#!/usr/bin/env tclsh
# Mirror bench figures against drawn ratios and known currents
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sizes.tcl

set work build/tests/mirror_figures
set status 0
set figures {tail_gain bias_gain tail_error_pct bias_error_pct}

proc verdict {ok name detail} {
    global status
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name $detail"
    if {!$ok} {set status 1}
}

# Run the mirror bench on the extracted cells at tt, with an edit of its text
proc bench_run {folder {edits {}}} {
    global figures
    set header [join [list [spice::models tt] ".param vdd=1.2" \
        ".include [file normalize build/extracted/mirror_tail.spice]" \
        ".include [file normalize build/extracted/mirror_bias_p.spice]"] \n]
    set deck [string map $edits [spice::wrap_bench bench/mirror.sp $header]]
    return [spice::run $folder $deck $figures]
}

# Drawn ratios in the bench and in the size table
set bench_text [spice::read_file bench/mirror.sp]
foreach {name output reference} {tail m8 m9 bias m13 m12} {
    set drawn [expr {[dict get $sizes $output units] / [dict get $sizes $reference units]}]
    set found [regexp "\\.param ${name}_ratio = (\\d+)" $bench_text -> written]
    verdict [expr {$found && $written == $drawn}] ${name}_ratio_in_bench "(bench [expr {$found ? $written : "none"}], size table $drawn)"
    set ratio($name) $drawn
}

# Extract both mirrors as signoff does
puts "extracting mirror_tail and mirror_bias_p"
if {[catch {exec signoff extract signoff/primitives.toml mirror_tail mirror_bias_p 2>@1} message]} {
    puts "FAIL extraction $message"
    exit 1
}

# Current gain against the drawn unit counts
set base [bench_run $work/base]
foreach name {tail bias} {
    set gain [dict get $base ${name}_gain]
    verdict [expr {abs($gain / $ratio($name) - 1) < 0.05}] ${name}_gain_drawn \
        "(bench [format %.3f $gain], drawn $ratio($name))"
}

# Error with 1 % of the output current sunk beside each output; the NMOS
# output then draws more from its holding source, the PMOS output less
foreach name {tail bias} reference {250e-6 125e-6} sign {1 -1} {
    set extra [expr {0.01 * $ratio($name) * $reference}]
    set edits [list "Vss vss 0 0" "Vss vss 0 0\nIknown ${name}_out 0 $extra"]
    set run [bench_run $work/known_$name $edits]
    set shift [expr {[dict get $run ${name}_error_pct] - [dict get $base ${name}_error_pct]}]
    verdict [expr {abs($shift - $sign * 1.0) < 0.05}] ${name}_error_known \
        "(shift [format %.3f $shift] %, expected [expr {$sign * 1.0}] %)"
}

# Tail ratio with the output held at the tail node of the balun rather than
# at the reference's voltage. 0.24 V is the top of the tail-node range that
# the design review's first finding works out; the sizing study will replace it.
set tail_node 0.24
set holder "Etail tail_out 0 tail_ref 0 1"
if {[string first $holder $bench_text] < 0} {
    verdict 0 tail_ratio_at_tail_node "(bench/mirror.sp has no line '$holder' to move)"
} else {
    set edits [list $holder "Etail tail_out 0 tail_node 0 1\nVtail_node tail_node 0 $tail_node"]
    set run [bench_run $work/tail_node $edits]
    set error [dict get $run tail_error_pct]
    verdict [expr {abs($error) <= 1.0}] tail_ratio_at_tail_node \
        "(tail output at $tail_node V: error [format %.2f $error] %, limit 1 %)"
}
exit $status
