#!/usr/bin/env tclsh
# Mirror bench figures against drawn ratios and known currents
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sizes.tcl
source check/extracted.tcl

source tests/common.tcl

set work build/tests/mirror_figures
set figures {tail_gain bias_gain tail_error_pct bias_error_pct tail_node_v}
set cells {mirror_tail mirror_bias_p quad_core}

# Run the mirror bench on the extracted cells at tt, with an edit of its text
proc bench_run {folder {edits {}}} {
    global figures cells
    set lines [list [spice::models tt] ".param vdd=1.2"]
    foreach cell $cells {
        lappend lines ".include [file normalize build/extracted/$cell.spice]"
    }
    set bench [spice::wrap_bench bench/mirror.sp [join $lines \n]]
    foreach {old new} $edits {
        if {[string first $old $bench] < 0} {error "bench/mirror.sp has no line '$old' to edit"}
    }
    set deck [string map $edits $bench]
    return [spice::run $folder $deck $figures ratio_error_pct]
}

# Drawn ratios in the bench and in the size table
set bench_text [spice::read_file bench/mirror.sp]
foreach {name output reference} {tail m8 m9 bias m13 m12} {
    set drawn [expr {double([dict get $sizes $output units]) / [dict get $sizes $reference units]}]
    set found [regexp "\\.param ${name}_ratio = (\\d+)" $bench_text -> written]
    verdict [expr {$found && $written == $drawn}] ${name}_ratio_in_bench "(bench [expr {$found ? $written : "none"}], size table $drawn)"
    set ratio($name) $drawn
}

# Current into the bias mirror, as the bench sets it
if {![regexp -line {^\.param bias_ref = (\S+)$} $bench_text -> written]} {
    verdict 0 bias_ref_in_bench "(no .param bias_ref in bench/mirror.sp)"
    finish
}
set bias_ref [extracted::number $written]

# Extract the cells as signoff does
puts "extracting $cells"
if {[catch {exec signoff extract signoff/primitives.toml {*}$cells 2>@1} message]} {
    verdict 0 extraction $message
    finish
}

# Gain at equal drain voltages against the drawn unit counts: the tail
# output is held at its diode's voltage in place of the quad
puts "mirror: tail output held at the reference's voltage"
set held [list \
    "Xquad outn outp in vref tail_node vss quad_core" "Ehold tail_node 0 tail_ref 0 1" \
    "Baux vdd tail_node" "* Baux vdd tail_node"]
set equal [bench_run $work/equal $held]
foreach name {tail bias} {
    set gain [dict get $equal ${name}_gain]
    verdict [expr {abs($gain / $ratio($name) - 1) < 0.05}] ${name}_gain_drawn \
        "(bench [format %.3f $gain], drawn $ratio($name))"
}

# Judged figure and error with 1 % of the output current sunk beside each
# output; the tail meter then carries more, the bias meter less. The same
# current is fed into the tail node, so that the quad's share stays put.
# Each mirror's input is its measured current in the base run.
puts "mirror: known 1 % currents beside each output"
set base [bench_run $work/base]
set tail_input [expr {[dict get $base bias_gain] * $bias_ref}]
foreach name {tail bias} index {0 1} output {tail_out bias_out} reference [list $tail_input $bias_ref] sign {1 -1} {
    set extra [expr {0.01 * $ratio($name) * $reference}]
    set known "Iknown $output 0 $extra"
    if {$name eq "tail"} {append known "\nIfeed vdd tail_node $extra"}
    set run [bench_run $work/known_$name [list "Vss vss 0 0" "Vss vss 0 0\n$known"]]
    set shift [expr {[dict get $run ${name}_error_pct] - [dict get $base ${name}_error_pct]}]
    verdict [expr {abs($shift - $sign * 1.0) < 0.05}] ${name}_error_known \
        "(shift [format %.3f $shift] %, expected [expr {$sign * 1.0}] %)"
    set judged [lindex [dict get $run ratio_error_pct] $index]
    set expected [expr {abs([dict get $base ${name}_error_pct] + $sign * 1.0)}]
    verdict [expr {abs($judged - $expected) < 0.05}] ${name}_ratio_error_known \
        "(judged ratio_error_pct [format %.3f $judged] %, expected [format %.3f $expected] %)"
}

# Tail node within the range that the quad puts it in
set tail_node [dict get $base tail_node_v]
verdict [expr {$tail_node > 0.15 && $tail_node < 0.35}] tail_node_range \
    "(tail node [format %.3f $tail_node] V)"

# Tail ratio at the tail node, as the bench judges it
set error [lindex [dict get $base ratio_error_pct] 0]
verdict [expr {$error <= 1.0}] tail_ratio_at_tail_node \
    "(tail output at [format %.3f $tail_node] V: error [format %.2f $error] %, limit 1 %)"

# Source drop from the same run, through the bench's own script
puts "mirror: source drop of the base run"
set cellfiles [join [lmap cell $cells {file normalize build/extracted/$cell.spice}] ,]
if {[catch {exec tclsh check/source_drop.tcl -dir $work/base -deck deck.sp -cells $cellfiles xtail:vss xbias:vdd} output]} {
    verdict 0 source_drop_runs $output
} else {
    set drops [regexp -all -inline -line {^source_drop_mv = (\S+)$} $output]
    verdict [expr {[llength $drops] == 4}] source_drop_runs "([string map {\n " "} $output])"
}
finish
