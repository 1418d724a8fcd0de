#!/usr/bin/env tclsh
# Capacitor bench figures against a hand calculation of the units
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sizes.tcl
source check/extracted.tcl
source tests/common.tcl

set work build/tests/cmim_figures
set figures {ratio_error_pct ratio_signed_pct unit_ff section_ff coupling_pf}

# Group sizes of the test cell from the size table
set coupling_units [dict get $sizes ccouple units]
set unit_units [dict get $sizes cratio a]
set section_units [dict get $sizes cratio b]

# Hand calculation

# Capacitance of one cap_cmim (F): area and perimeter terms of the kit's model
proc cmim_unit {area_cap edge_cap w l} {
    foreach value [list $area_cap $edge_cap $w $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "cmim_unit: '$value' is not a positive number"
        }
    }
    return [expr {$area_cap * $w * $l + $edge_cap * 2 * ($w + $l)}]
}

# A parameter of the kit's cmim_core model, such as CJSW=40E-18
proc cmim_param {text name} {
    if {![regexp -nocase "\\.model\\s+cmim_core\\s+C\\s*\\((\[^)\]*)\\)" $text -> body]} {
        error "no cmim_core model"
    }
    if {![regexp -nocase "\\m$name=(\\S+)" $body -> value] || ![string is double -strict $value]} {
        error "no number for $name in the cmim_core model"
    }
    return $value
}

# Own procedures on known and broken inputs
puts "hand calculation procedures on known inputs"
set known [cmim_unit 1.5e-15 40e-18 5.0 5.0]
verdict [expr {abs($known - 38.3e-15) < 1e-20}] unit_known "([format %.2f [expr {$known * 1e15}]] fF)"
verdict [fails {cmim_unit 1.5e-15 40e-18 5.0 x}] unit_garbled ""
verdict [fails {cmim_unit 1.5e-15 40e-18 0 5.0}] unit_zero ""
set sample ".model cmim_core C (TC1=3.6E-6 TNOM=27 CJ=cap_carea CJSW=40E-18)"
verdict [expr {[cmim_param $sample CJSW] == 40e-18}] model_param ""
verdict [fails {cmim_param $sample CJ}] model_param_not_number ""
verdict [fails {cmim_param ".model other C (CJSW=40E-18)" CJSW}] model_missing ""

# Calculate the unit at tt: the kit scales its model to w and l in um
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set area_cap [spice::kit_param [spice::read_file $kit/cornerCAP.lib] cap_typ cap_carea]
set edge_cap [cmim_param [spice::read_file $kit/capacitors_mod.lib] CJSW]
set w [dict get $sizes cunit w]
set l [dict get $sizes cunit l]
set unit_hand [expr {[cmim_unit $area_cap $edge_cap $w $l] * 1e15}]
puts "hand: unit [format %.2f $unit_hand] fF ($area_cap F/um2 over $w x $l um, [expr {$edge_cap * 1e18}] aF/um of edge)"

# Extract the cell as signoff does
puts "extracting cmim_array with signoff/primitives.toml"
if {[catch {exec signoff extract signoff/primitives.toml cmim_array 2>@1} message]} {
    verdict 0 extraction $message
    finish
}

# Drawn units in the extracted netlist by plate nets, each of the size
# table's w and l; a unit with both plates on vss is a dummy
set units [dict create]
set sized 0
set total 0
foreach line [split [spice::read_file build/extracted/cmim_array.spice] \n] {
    if {![regexp {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> top bottom params]} continue
    incr total
    dict incr units "$top $bottom"
    if {[regexp {\ml=(\S+)} $params -> el] && [regexp {\mw=(\S+)} $params -> wi]
            && abs([extracted::number $el] - $l * 1e-6) < 1e-9 && abs([extracted::number $wi] - $w * 1e-6) < 1e-9} {
        incr sized
    }
}
set counted {}
foreach plates {{gate in} {a_top a_bot} {b_top b_bot} {vss vss}} {
    lappend counted [expr {[dict exists $units $plates] ? [dict get $units $plates] : 0}]
}
lassign $counted coupling_drawn unit_drawn section_drawn dummies_drawn
verdict [expr {$coupling_drawn == $coupling_units && $unit_drawn == $unit_units
        && $section_drawn == $section_units && $dummies_drawn > 0
        && $coupling_drawn + $unit_drawn + $section_drawn + $dummies_drawn == $total && $sized == $total}] extracted_units \
    "($total cap_cmim: $coupling_drawn, $unit_drawn and $section_drawn on the groups' plates, $dummies_drawn dummies, $sized of the size table's w and l; size table $coupling_units, $unit_units and $section_units)"

# Drawn ratio in the bench and in the size table
set found [regexp {set section_ratio = (\d+)} [spice::read_file bench/cmim.sp] -> written]
set ratio [expr {double($section_units) / $unit_units}]
verdict [expr {$found && $written == $ratio}] ratio_in_bench "(bench [expr {$found ? $written : "none"}], size table $ratio)"

# Run a deck on the extracted cell at tt, with an edit of its text
proc deck_run {folder {edits {}}} {
    global figures
    set header [join [list [spice::models tt] ".param vdd=1.2" ".include [file normalize build/extracted/cmim_array.spice]"] \n]
    return [spice::run $folder [string map $edits [spice::wrap_bench bench/cmim.sp $header]] $figures]
}

# Base figures against the hand calculation
puts "cmim: bench on the drawn array"
set base [deck_run $work/base]
set unit [dict get $base unit_ff]
set section [dict get $base section_ff]
verdict [extracted::agrees $unit [expr {$unit_units * $unit_hand}] 0.05] unit_hand \
    "(bench [format %.3f $unit] fF, hand [format %.3f [expr {$unit_units * $unit_hand}]] fF)"
verdict [extracted::agrees $section [expr {$section_units * $unit_hand}] 0.05] section_hand \
    "(bench [format %.3f $section] fF, hand [format %.3f [expr {$section_units * $unit_hand}]] fF)"
verdict [extracted::agrees [dict get $base coupling_pf] [expr {$coupling_units * $unit_hand / 1000}] 0.05] coupling_hand \
    "(bench [format %.4f [dict get $base coupling_pf]] pF, hand [format %.4f [expr {$coupling_units * $unit_hand / 1000}]] pF)"
set ratio_hand [expr {($section / ($ratio * $unit) - 1) * 100}]
verdict [expr {abs([dict get $base ratio_signed_pct] - $ratio_hand) < 1e-3
        && abs([dict get $base ratio_error_pct] - abs($ratio_hand)) < 1e-3}] ratio_from_sections \
    "(bench [format %.4f [dict get $base ratio_signed_pct]] %, from its own sections [format %.4f $ratio_hand] %)"

# Known capacitance added across one section at a time: the sign must follow
foreach {group plates} {b {b_top b_bot} a {a_top a_bot}} {
    set added [expr {0.02 * $section_units * $unit_hand}]
    puts "cmim: [format %.3f $added] fF added across section $group"
    set edit [list "Vb_bot b_bot 0 0" "Vb_bot b_bot 0 0\nCknown [join $plates { }] [format %.6g [expr {$added * 1e-15}]]"]
    set run [deck_run $work/known_$group $edit]
    if {$group eq "b"} {
        set expected [expr {(($section + $added) / ($ratio * $unit) - 1) * 100}]
    } else {
        set expected [expr {($section / ($ratio * ($unit + $added)) - 1) * 100}]
    }
    verdict [expr {abs([dict get $run ratio_signed_pct] - $expected) < 0.01}] known_$group \
        "(bench [format %.4f [dict get $run ratio_signed_pct]] %, hand [format %.4f $expected] %)"
}

# A bench that no longer prints its figure must fail
set edit [list "print ratio_error_pct\n" ""]
verdict [fails {deck_run $work/unprinted $edit}] figure_missing ""
finish
