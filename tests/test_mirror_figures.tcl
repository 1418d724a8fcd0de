#!/usr/bin/env tclsh
# Mirror bench figures against drawn ratios and known currents
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sizes.tcl
source check/extracted.tcl

source tests/common.tcl

set work build/tests/mirror_figures
set figures {tail_gain bias_gain tail_error_pct bias_error_pct tail_node_v m9_drain_v mirror_gate_v replica_margin_mv}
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

# Probe device of the replica's size, as the size table gives it
set mrep [dict get $sizes mrep]
set fingers [expr {[dict get $mrep nf] * [dict get $mrep units]}]
set probe [format "Xprobe probe_d probe_g probe_s 0 sg13_lv_nmos w=%gu l=%gu ng=%d" \
    [expr {[dict get $mrep w] * $fingers}] [dict get $mrep l] $fingers]
verdict [expr {[string first $probe $bench_text] >= 0}] probe_size_in_bench "(size table: $probe)"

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
# output is held at M9's drain voltage in place of the quad
puts "mirror: tail output held at M9's drain voltage"
proc held_at {offset} {
    return [list \
        "Xquad outn outp vcm vcm tail_node vss quad_core" "Ehold tail_node hold_ref y 0 1\nVhold hold_ref 0 $offset" \
        "Baux vdd tail_node" "* Baux vdd tail_node"]
}
set held [held_at 0]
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

# Hand check of the ratio error: M8's current rises by gds/ID times its
# drain's rise over M9's, less gm/ID times its source's, each the mean over
# the fingers of the voltages at their terminals in the extracted netlist.
# gds/ID and gm/ID come from one operating point of M8's size at the
# measured bias. With M8's drain port 20 mV above and below M9's, half the
# difference of the two errors is the gds term alone, whose sign and size
# the bench must give within a quarter.
proc m8_point {vgs vds} {
    global sizes work
    set m8 [dict get $sizes m8]
    set fingers [expr {[dict get $m8 nf] * [dict get $m8 units]}]
    set deck [join [list "* M8 at the mirror's bias" [spice::models tt] \
        "Vg g 0 $vgs" "Vd d 0 $vds" \
        [format "XM8 d g 0 0 sg13_lv_nmos w=%gu l=%gu ng=%d" [expr {[dict get $m8 w] * $fingers}] [dict get $m8 l] $fingers] \
        ".control" "op" \
        "let gds_id = @n.xm8.nsg13_lv_nmos\[gds\] / @n.xm8.nsg13_lv_nmos\[ids\]" \
        "let gm_id = @n.xm8.nsg13_lv_nmos\[gm\] / @n.xm8.nsg13_lv_nmos\[ids\]" \
        "print gds_id gm_id" ".endc" ".end"] \n]
    return [spice::run $work/m8_point $deck {gds_id gm_id}]
}
# Mean drain and source voltages of the fingers of M8 (drain s) and M9
# (drain y), from a run's node voltages; the terminal on vss is the source
proc terminal_means {folder} {
    set netlist [extracted::read build/extracted/mirror_tail.spice mirror_tail]
    set volts [dict create]
    foreach line [split [spice::read_file [file join $folder nodes.txt]] \n] {
        if {[regexp {^\s*xtail\.(\S+)\s*=\s*(\S+)} $line -> node value]} {dict set volts $node $value}
    }
    set sums [dict create]
    foreach device [dict get $netlist devices] {
        if {![extracted::on_net [dict get $device g] nb]} continue
        set d [dict get $device d]
        set s [dict get $device s]
        if {[extracted::on_net $d vss]} {lassign [list $s $d] d s}
        foreach net {s y} {
            if {[extracted::on_net $d $net]} {
                if {![dict exists $sums $net]} {dict set sums $net {drain 0.0 source 0.0 count 0}}
                foreach key {drain source} node [list $d $s] {
                    if {![dict exists $volts $node]} {error "no voltage for xtail.$node in $folder"}
                    dict set sums $net $key [expr {[dict get $sums $net $key] + [dict get $volts $node]}]
                }
                dict set sums $net count [expr {[dict get $sums $net count] + 1}]
            }
        }
    }
    foreach net {s y} {
        if {![dict exists $sums $net count]} {error "no finger of drain $net in the extracted mirror_tail"}
    }
    return [dict map {net entry} $sums {
        dict create drain [expr {[dict get $entry drain] / [dict get $entry count]}] \
            source [expr {[dict get $entry source] / [dict get $entry count]}]
    }]
}
set point [m8_point [dict get $base mirror_gate_v] [dict get $base m9_drain_v]]
set gds_id [dict get $point gds_id]
puts [format "mirror: M8 at VGS %.4f V, VDS %.4f V: gds/ID %.3f /V, gm/ID %.2f /V" \
    [dict get $base mirror_gate_v] [dict get $base m9_drain_v] $gds_id [dict get $point gm_id]]
set above [bench_run $work/held_above [held_at 0.02]]
set below [bench_run $work/held_below [held_at -0.02]]
set measured [expr {([dict get $above tail_error_pct] - [dict get $below tail_error_pct]) / 2}]
set hand [expr {$gds_id * 0.02 * 100}]
verdict [expr {$hand > 0 && abs($measured / $hand - 1) < 0.25}] tail_error_hand_20mv \
    "(bench [format %+.3f $measured] %, hand gds/ID x 20 mV [format %+.3f $hand] %)"
set means [terminal_means $work/base]
set drain_mv [expr {([dict get $means s drain] - [dict get $means y drain]) * 1000}]
set source_mv [expr {([dict get $means s source] - [dict get $means y source]) * 1000}]
set hand_base [expr {($gds_id * $drain_mv - [dict get $point gm_id] * $source_mv) / 10.0}]
verdict [expr {abs([dict get $base tail_error_pct] - $hand_base) < 0.1}] tail_error_hand_base \
    [format "(bench %+.3f %%, hand from M8's drains %+.2f mV and sources %+.3f mV over M9's: %+.3f %%)" \
        [dict get $base tail_error_pct] $drain_mv $source_mv $hand_base]

# The probe's saturation voltage against the replica's own, on the
# schematic of mirror_tail, where the replica is one named device
puts "mirror: probe against the replica on the schematic test cell"
set lines [list [spice::models tt] ".param vdd=1.2" \
    ".include [file normalize build/schematic/mirror_tail.spice]" \
    ".include [file normalize build/extracted/mirror_bias_p.spice]" \
    ".include [file normalize build/extracted/quad_core.spice]"]
set deck [spice::wrap_bench bench/mirror.sp [join $lines \n]]
set prints "let replica_vdss_mv = @n.xtail.xmr.nsg13_lv_nmos\[vdss\] * 1000\nlet probe_vdss_mv = @n.xprobe.nsg13_lv_nmos\[vdss\] * 1000\nprint replica_vdss_mv probe_vdss_mv\nprint tail_gain"
set run [spice::run $work/probe [string map [list "print tail_gain" $prints] $deck] \
    {replica_vdss_mv probe_vdss_mv} ratio_error_pct]
set gap [expr {[dict get $run probe_vdss_mv] - [dict get $run replica_vdss_mv]}]
verdict [expr {abs($gap) < 0.5}] probe_against_replica \
    [format "(probe %.2f mV, replica %.2f mV)" [dict get $run probe_vdss_mv] [dict get $run replica_vdss_mv]]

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
