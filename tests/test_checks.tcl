#!/usr/bin/env tclsh
# Own check helpers on good, garbled and boundary inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source check/extracted.tcl
source tests/common.tcl

set cases tests/cases/checks

# Figures printed by ngspice
set log "offset_uv = 1.5e+01\ncd_mismatch_pct = 5.77e-01\n"
verdict [expr {[dict get [spice::parse_figures $log {offset_uv cd_mismatch_pct} log] offset_uv] == 15.0}] figures_read
verdict [fails {spice::parse_figures $log {offset_uv cd_a_ff} log}] figures_missing
verdict [fails {spice::parse_figures "offset_uv = nan(0x1)\n" {offset_uv} log}] figures_garbled
verdict [fails {spice::parse_figures "offset_uv = 1\noffset_uv = 2\n" {offset_uv} log}] figures_twice
set twice [spice::parse_figures "ratio_error_pct = 2\nratio_error_pct = 1\n" {} log ratio_error_pct]
verdict [expr {[dict get $twice ratio_error_pct] eq {2 1}}] figures_repeated_in_order
verdict [fails {spice::parse_figures "offset_uv = 1\n" {offset_uv} log ratio_error_pct}] figures_repeated_missing
verdict [fails {spice::parse_figures "offset_uv = nan\n" {offset_uv} log}] figures_nan
verdict [fails {spice::parse_figures "offset_uv = -inf\n" {offset_uv} log}] figures_infinite
verdict [fails {spice::parse_figures "ratio_error_pct = 1\nratio_error_pct = nan\n" {} log ratio_error_pct}] figures_repeated_garbled

# Extracted netlists
set netlist [extracted::read $cases/good.spice pairnet]
verdict [expr {[llength [dict get $netlist devices]] == 2 && [llength [dict get $netlist capacitors]] == 3}] netlist_read
verdict [fails {extracted::read $cases/absent.spice pairnet}] netlist_missing
verdict [fails {extracted::read $cases/garbled.spice pairnet}] netlist_garbled
verdict [fails {extracted::read $cases/stray.spice pairnet}] netlist_stray_line
verdict [fails {extracted::read $cases/good.spice quad_core}] netlist_wrong_cell

# Hand calculation: a net's pieces count, both orders of the two drains
set a [extracted::drain_cap $netlist da 0.0]
set b [extracted::drain_cap $netlist db 0.0]
verdict [expr {abs([dict get $a wiring_ff] - 2.5) < 1e-9}] drain_wiring_a
verdict [expr {abs([dict get $b wiring_ff] - 3.0) < 1e-9}] drain_wiring_b
verdict [expr {[dict get $b total_ff] > [dict get $a total_ff]}] drain_b_larger
verdict [fails {extracted::drain_cap $netlist nonet 0.0}] drain_no_terminal

# Agreement just inside and just past the tolerance, on both sides
verdict [extracted::agrees 129.9 100 0.3] agrees_inside_high
verdict [expr {![extracted::agrees 130.1 100 0.3]}] agrees_past_high
verdict [extracted::agrees 70.1 100 0.3] agrees_inside_low
verdict [expr {![extracted::agrees 69.9 100 0.3]}] agrees_past_low
verdict [expr {![extracted::agrees -100 100 0.3]}] agrees_sign
verdict [fails {extracted::agrees abc 100 0.3}] agrees_garbled
finish
