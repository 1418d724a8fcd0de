#!/usr/bin/env tclsh
# Own check helpers on good, garbled and boundary inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source check/extracted.tcl

set status 0
set count 0
set cases tests/cases/checks

proc expect {name ok} {
    global status count
    incr count
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name"
    if {!$ok} {set status 1}
}

# True when the script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# Figures printed by ngspice
set log "offset_uv = 1.5e+01\ncd_mismatch_pct = 5.77e-01\n"
expect figures_read [expr {[dict get [spice::parse_figures $log {offset_uv cd_mismatch_pct} log] offset_uv] == 15.0}]
expect figures_missing [fails {spice::parse_figures $log {offset_uv cd_a_ff} log}]
expect figures_garbled [fails {spice::parse_figures "offset_uv = nan(0x1)\n" {offset_uv} log}]
expect figures_twice [fails {spice::parse_figures "offset_uv = 1\noffset_uv = 2\n" {offset_uv} log}]
set twice [spice::parse_figures "ratio_error_pct = 2\nratio_error_pct = 1\n" {} log ratio_error_pct]
expect figures_repeated_in_order [expr {[dict get $twice ratio_error_pct] eq {2 1}}]
expect figures_repeated_missing [fails {spice::parse_figures "offset_uv = 1\n" {offset_uv} log ratio_error_pct}]
expect figures_nan [fails {spice::parse_figures "offset_uv = nan\n" {offset_uv} log}]
expect figures_infinite [fails {spice::parse_figures "offset_uv = -inf\n" {offset_uv} log}]
expect figures_repeated_garbled [fails {spice::parse_figures "ratio_error_pct = 1\nratio_error_pct = nan\n" {} log ratio_error_pct}]

# Extracted netlists
set netlist [extracted::read $cases/good.spice pairnet]
expect netlist_read [expr {[llength [dict get $netlist devices]] == 2 && [llength [dict get $netlist capacitors]] == 3}]
expect netlist_missing [fails {extracted::read $cases/absent.spice pairnet}]
expect netlist_garbled [fails {extracted::read $cases/garbled.spice pairnet}]
expect netlist_stray_line [fails {extracted::read $cases/stray.spice pairnet}]
expect netlist_wrong_cell [fails {extracted::read $cases/good.spice quad_core}]

# Hand calculation: a net's pieces count, both orders of the two drains
set a [extracted::drain_cap $netlist da 0.0]
set b [extracted::drain_cap $netlist db 0.0]
expect drain_wiring_a [expr {abs([dict get $a wiring_ff] - 2.5) < 1e-9}]
expect drain_wiring_b [expr {abs([dict get $b wiring_ff] - 3.0) < 1e-9}]
expect drain_b_larger [expr {[dict get $b total_ff] > [dict get $a total_ff]}]
expect drain_no_terminal [fails {extracted::drain_cap $netlist nonet 0.0}]

# Agreement just inside and just past the tolerance, on both sides
expect agrees_inside_high [extracted::agrees 129.9 100 0.3]
expect agrees_past_high [expr {![extracted::agrees 130.1 100 0.3]}]
expect agrees_inside_low [extracted::agrees 70.1 100 0.3]
expect agrees_past_low [expr {![extracted::agrees 69.9 100 0.3]}]
expect agrees_sign [expr {![extracted::agrees -100 100 0.3]}]
expect agrees_garbled [fails {extracted::agrees abc 100 0.3}]
puts "CASES $count"
exit $status
