#!/usr/bin/env tclsh
# Layout bench figures against known cases and a hand calculation
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source check/extracted.tcl

source tests/common.tcl

set work build/tests/bench_figures

# Run a bench on an extracted cell at tt, with an edit of its text
proc bench_run {bench cell folder {edits {}}} {
    set header [join [list [spice::models tt] ".param vdd=1.2" ".include [file normalize build/extracted/$cell.spice]"] \n]
    set deck [string map $edits [spice::wrap_bench bench/$bench.sp $header]]
    return [spice::run $folder $deck {offset_signed_uv offset_uv cd_a_ff cd_b_ff cd_mismatch_pct}]
}

# Extract both cells as signoff does
puts "extracting quad_core and pair_load"
if {[catch {exec signoff extract signoff/primitives.toml quad_core pair_load 2>@1} message]} {
    verdict 0 extraction $message
    finish
}

# Offset: a copy with a known gate offset on one side
set known_uv 500.0
foreach {bench cell pins} {quad quad_core {outn outp in vref} pair pair_load {outp outn gp gn}} {
    puts "$bench: offset with $known_uv uV added to each gate in turn"
    set base [bench_run $bench $cell $work/${bench}_base]
    set base_uv [dict get $base offset_signed_uv]
    set instance "Xdut $pins"
    foreach side {a b} index {2 3} sign {-1 1} {
        set gate [lindex $pins $index]
        set moved "Xdut [lreplace $pins $index $index ${gate}_inner]"
        set known "Vknown ${gate}_inner $gate [expr {$known_uv * 1e-6}]"
        set edits [list $instance $moved "Vss vss 0 0" "Vss vss 0 0\n$known"]
        set run [bench_run $bench $cell $work/${bench}_known_$side $edits]
        set expected [expr {$base_uv + $sign * $known_uv}]
        set measured [dict get $run offset_signed_uv]
        verdict [extracted::agrees [expr {$measured - $base_uv}] [expr {$sign * $known_uv}] 0.05] \
            ${bench}_offset_known_$side "(measured [format %.1f $measured] uV, expected [format %.1f $expected] uV)"

        # Judged magnitude in the same run
        set judged [dict get $run offset_uv]
        verdict [extracted::agrees $judged [expr {abs($expected)}] 0.05] \
            ${bench}_offset_uv_known_$side "(judged offset_uv [format %.1f $judged] uV, expected [format %.1f [expr {abs($expected)}]] uV)"
    }
}

# Drain capacitance of the quad against the drawn areas and perimeters
puts "quad: drain capacitance from the extracted areas, perimeters and wiring"
set netlist [extracted::read build/extracted/quad_core.spice quad_core]

# Take the drains' reverse bias from the bench's output common mode
if {![regexp -line {^\.param vcm_out = \{(\S+) \* vdd\}$} [spice::read_file bench/quad.sp] -> fraction]} {
    verdict 0 quad_vcm_out_in_bench "(no .param vcm_out as a fraction of vdd in bench/quad.sp)"
    finish
}
set vr [expr {$fraction * 1.2}]
set hand_a [dict get [extracted::drain_cap $netlist outn $vr] total_ff]
set hand_b [dict get [extracted::drain_cap $netlist outp $vr] total_ff]
puts "hand: outn [format %.1f $hand_a] fF, outp [format %.1f $hand_b] fF"
set base [bench_run quad quad_core $work/quad_base]
verdict [extracted::agrees [dict get $base cd_a_ff] $hand_a 0.3] quad_cd_hand_a \
    "(bench [format %.1f [dict get $base cd_a_ff]] fF, hand [format %.1f $hand_a] fF)"
verdict [extracted::agrees [dict get $base cd_b_ff] $hand_b 0.3] quad_cd_hand_b \
    "(bench [format %.1f [dict get $base cd_b_ff]] fF, hand [format %.1f $hand_b] fF)"

# Mismatch with a known 10 fF on one drain, each side in turn
set added 10.0
foreach side {a b} net {outn outp} {
    set edits [list "Vss vss 0 0" "Vss vss 0 0\nCknown $net 0 ${added}f"]
    set run [bench_run quad quad_core $work/quad_cap_$side $edits]
    set ha [expr {$hand_a + ($side eq "a" ? $added : 0)}]
    set hb [expr {$hand_b + ($side eq "b" ? $added : 0)}]
    set hand_pct [expr {abs($ha - $hb) / (($ha + $hb) / 2) * 100}]
    set larger [expr {[dict get $run cd_a_ff] > [dict get $run cd_b_ff] ? "a" : "b"}]
    verdict [expr {[extracted::agrees [dict get $run cd_mismatch_pct] $hand_pct 0.3] && $larger eq $side}] \
        quad_cd_mismatch_known_$side \
        "(bench [format %.2f [dict get $run cd_mismatch_pct]] %, hand [format %.2f $hand_pct] %, larger side $larger)"
}
finish
