#!/usr/bin/env tclsh
# Sizing study of the balun and its bias cell
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/tables.tcl
source sizing/sweep.tcl
source sizing/decks.tcl
source sizing/measure.tcl
source sizing/pick.tcl
source sizing/predict.tcl
source sizing/gmid_check.tcl
source sizing/limits.tcl
source sizing/targets.tcl

# Read the rows that the study prints and sizes against
set limits_file [dict get $targets limits_file]
dict set targets spec [dict create \
    gmid_min $gmid::limit \
    tuning_range_db [limits::bound $limits_file tuning_range min] \
    code_low [limits::bound $limits_file trim_headroom min] \
    code_high [limits::bound $limits_file trim_headroom max]]

set work build/sizing/study
set tables_out build/sizing/tables
set corners {tt ss ff}
set started [clock seconds]
file mkdir $work

proc say {text} {
    global started
    puts [format "study %4d s: %s" [expr {[clock seconds] - $started}] $text]
    flush stdout
}

# Write a size dict as a Tcl size table
proc write_sizes {path sizes {header ""}} {
    set lines [list "# Balun size table"]
    if {$header ne ""} {lappend lines {*}[split $header \n]}
    lappend lines "" "set sizes \[dict create\]"
    foreach key [dict keys $sizes] {
        lappend lines "dict set sizes $key {[dict get $sizes $key]}"
    }
    set text [join $lines \n]\n

    # Leave an unchanged table alone, so that make sees no new size table
    if {[file exists $path] && [spice::read_file $path] eq $text} return
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# Change one device's entry in a size dict and write it as a candidate
proc candidate {sizes name changes} {
    global work
    foreach {key value} $changes {
        dict set sizes {*}$key $value
    }
    set path [file join $work candidates $name.tcl]
    file mkdir [file dirname $path]
    write_sizes $path $sizes "# Candidate of sizing/study.tcl"
    return [list $sizes $path]
}

# Sweep the devices
say "sweeping sg13_lv_nmos and sg13_lv_pmos at [join [dict keys $sweep::corners] {, }]"
sweep::all $tables_out [file join $work sweep]

# Load the tables by device, length and corner
set tables [dict create]
foreach {device length} $sweep::tables {
    foreach corner $corners {
        dict set tables $corner ${device}_l[format %g $length] \
            [tables::load [file join $tables_out [sweep::name $device $length $corner].csv]]
    }
}

# Measure the passives
say "measuring rppd bars and the cap_cmim unit"
set widths [lsort -unique [list [dict get $targets bars rd4 w] [dict get $targets bars rvi w] \
    [dict get $targets bars cm w] [dict get $targets bars rbias w]]]
set passives [pick::passives $work $widths [dict get $targets cunit]]

# Pick the first sizes from the tt tables
say "picking sizes from the tt tables"
lassign [pick::sizes $targets [dict get $tables tt] $passives] sizes design
foreach key {vgs_main gmid_main gds_id_tail gs aux_ratio i4 rd4_ohms ivi vsrc cin cref} {
    say [format "  %-12s %.4g" $key [dict get $design $key]]
}

# Balance the amplitudes with M7's unit count, then centre the phase with
# Cs, then balance again with that Cs
proc pick_m7 {sizes} {
    global targets work
    set best ""
    foreach units [dict get $targets aux_ratio_units] {
        lassign [candidate $sizes m7_$units [list {m7 units} $units]] trial path
        set figures [measure::balun [file join $work m7_$units] tt $path]
        set imbalance [expr {abs([dict get $figures imbalance_db])}]
        say [format "  M7 %d units: imbalance %+.3f dB, phase %+.2f deg" $units \
            [dict get $figures imbalance_db] [dict get $figures phase_deg]]
        if {$best eq "" || $imbalance < [lindex $best 1]} {set best [list $units $imbalance]}
    }
    dict set sizes m7 units [lindex $best 0]
    return $sizes
}

proc pick_cs {sizes} {
    global targets work corners
    set best ""
    foreach units [dict get $targets cs_units] {
        lassign [candidate $sizes cs_$units [list {cs units} $units]] trial path
        set worst 0
        set text ""
        foreach corner $corners {
            set balun [dict get [measure::balun [file join $work cs_$units] $corner $path] phase_deg]
            set tile [dict get [measure::tile_max [file join $work cs_$units] $corner $path] phase_deg]
            set worst [expr {max($worst, abs($balun), abs($tile))}]
            append text [format " %s %+.2f/%+.2f" $corner $balun $tile]
        }
        say [format "  Cs %2d units: balun/tile phase%s, worst %.2f deg" $units $text $worst]
        if {$best eq "" || $worst < [lindex $best 1]} {set best [list $units $worst]}
    }
    dict set sizes cs units [lindex $best 0]
    return $sizes
}

# Set the tail current with the V-to-I resistor, scaled by the measured
# current, since the source voltage barely moves
proc pick_tail {sizes} {
    global targets work passives
    for {set pass 1} {$pass <= 3} {incr pass} {
        lassign [candidate $sizes tail_$pass {}] sizes path
        set figures [measure::balun [file join $work tail_$pass] tt $path]
        set ohms [expr {[pick::bar_ohms $passives [dict get $sizes rvi w] [dict get $sizes rvi l]] \
            * [dict get $figures tail_ma] / ([dict get $targets tail_current] * 1000)}]
        set length [pick::bar_length $passives [dict get $sizes rvi w] $ohms]
        say [format "  tail %.3f mA with rvi %.1f um; next %.1f um" [dict get $figures tail_ma] \
            [dict get $sizes rvi l] $length]
        dict set sizes rvi l $length
    }
    return $sizes
}

# Gate resistor of the loads: the most gain at tt that keeps the ss
# bandwidth budget
proc pick_rd4 {sizes} {
    global targets work
    set best ""
    foreach length [dict get $targets rd4_lengths] {
        lassign [candidate $sizes rd4_$length [list {rd4 l} $length]] trial path
        set gain [dict get [measure::tile_max [file join $work rd4_$length] tt $path] gain_max_db]
        set bandwidth [dict get [measure::tile_max [file join $work rd4_$length] ss $path] bw_ghz]
        say [format "  RD4 %4.1f um: gain %.2f dB at tt, bandwidth %.2f GHz at ss" $length $gain $bandwidth]
        set fits [expr {$bandwidth >= [dict get $targets budget bandwidth_ss_ghz] * [dict get $targets rd4_bandwidth_margin]}]
        if {$best eq "" || ($fits && ![lindex $best 2]) || ($fits == [lindex $best 2] && $gain > [lindex $best 1])} {
            set best [list $length $gain $fits]
        }
    }
    dict set sizes rd4 l [lindex $best 0]
    return $sizes
}

# Coupling capacitor from the simulated input capacitance, worst corner
proc pick_cc {sizes} {
    global targets work corners passives
    lassign [candidate $sizes cc {}] sizes path
    set cunit [expr {[dict get $passives cunit_ff] * 1e-15}]
    set cc [expr {[dict get $sizes ccouple units] * $cunit}]
    set cin 0
    foreach corner $corners {
        set loss [dict get [measure::tile_max [file join $work cc] $corner $path] loss_db]
        set cin [expr {max($cin, $cc * (pow(10, $loss / 20.0) - 1))}]
    }
    set aim [expr {pow(10, [dict get $targets coupling_aim_db] / 20.0) - 1}]
    set units [expr {int(ceil($cin / $aim / $cunit))}]
    say [format "  input capacitance %.0f fF at worst; %d units for %.2f dB" [expr {$cin * 1e15}] \
        $units [dict get $targets coupling_aim_db]]
    dict set sizes ccouple units $units
    return $sizes
}

# Mirror gate decoupling: the fewest units at which the wiring's coupling
# from s to nb moves the imbalance by at most a share of the budget
proc pick_cnb {sizes} {
    global targets work corners
    set allowed [expr {[dict get $targets nb_ripple_share] * [dict get $targets budget imbalance_db]}]
    set coupling [list "Cnb_wiring xa.s nba [dict get $targets nb_coupling_ff]f"]
    set shifts [dict create]
    foreach units [lsort -integer [dict get $targets cnb_units]] {
        lassign [candidate $sizes cnb_$units [list {cnb units} $units]] trial path
        foreach corner $corners {
            set bare [dict get [measure::balun [file join $work cnb_$units] $corner $path] imbalance_db]
            set coupled [dict get [measure::balun [file join $work cnb_${units}_coupled] $corner $path $coupling] imbalance_db]
            dict lappend shifts $units [expr {$coupled - $bare}]
        }
        say [format "  nb decoupling %3d units: the wiring's %g fF moves the imbalance %s dB at %s" $units \
            [dict get $targets nb_coupling_ff] [join [lmap shift [dict get $shifts $units] {format %+.3f $shift}] /] [join $corners /]]
    }
    lassign [predict::fewest_within $shifts $allowed] chosen worst
    say [format "  %d units, the fewest that keep the shift within %.3f dB" $chosen $allowed]
    dict set sizes cnb units $chosen
    return $sizes
}

# Each choice is made with the others in place, so the phase and the
# amplitude are chosen again after RD4
say "setting the tail current"
set sizes [pick_tail $sizes]
say "sizing the coupling capacitor"
set sizes [pick_cc $sizes]
say "decoupling the mirror gate"
set sizes [pick_cnb $sizes]
say "balancing amplitudes with M7"
set sizes [pick_m7 $sizes]
say "centring the phase with Cs"
set sizes [pick_cs $sizes]
say "choosing RD4"
set sizes [pick_rd4 $sizes]
say "centring the phase again"
set sizes [pick_cs $sizes]
say "balancing amplitudes again"
set sizes [pick_m7 $sizes]

# Take the choices made on the extracted baluns over the schematic's
say "taking the choices made on the extracted baluns"
dict for {device entry} [dict get $targets extracted] {
    dict for {key value} $entry {
        say [format "  %s %s: %s on the schematic, %s on the extracted cells" $device $key \
            [dict get $sizes $device $key] $value]
        dict set sizes $device $key $value
    }
}
lassign [candidate $sizes chosen {}] sizes chosen

# Spread of the null over mismatch, for the trim DAC
say "finding the null of [dict get $targets samples] mismatch samples at tt"
set fractions {0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10}
set full_scale_mv [expr {[dict get $targets control] * 1000}]
set nulls {}
for {set seed 1} {$seed <= [dict get $targets samples]} {incr seed} {
    set points [measure::tile_sweep [file join $work mismatch] tt $fractions $chosen $seed]
    lappend nulls [expr {([measure::null_of $points] - 1) * $full_scale_mv}]
}
set spread [predict::spread $nulls]
say [format "  null offset: mean %+.2f mV, sigma %.2f mV, worst %+.2f mV" \
    [dict get $spread mean] [dict get $spread sigma] [dict get $spread worst]]

# Trim DAC from the spread
set room [expr {min(16 - [dict get $targets spec code_low], [dict get $targets spec code_high] - 16)}]
set lsb_floor [expr {6 * [dict get $spread sigma] / $room * [dict get $targets dac_lsb_margin]}]
set dac [predict::dac_taps [dict get $targets vdd] [dict get $targets control] \
    [dict get $targets dac_max_bars] $lsb_floor]
dict set sizes dac_taps [dict filter $dac key top middle bottom]
say [format "  LSB floor %.2f mV (six sigma over %d codes, margin %.2f); taps %s give %.3f mV" \
    $lsb_floor $room [dict get $targets dac_lsb_margin] [dict get $sizes dac_taps] [dict get $dac lsb_mv]]

# Write the size table
set header [join [list \
    "# Written by sizing/study.tcl (make sizing) from sizing/targets.tcl and the" \
    "# kit's operating-point tables. Rerun the study instead of editing." \
    "#" \
    "# A transistor is units of nf fingers of width w and length l (um), so its" \
    "# total width is w * nf * units. An rppd resistor is bars in series of" \
    "# width w and length l (um). A cap_cmim is units of cunit, except cs (the" \
    "# tail capacitor) and cg (the gate-source capacitor of each load), which" \
    "# give their own unit. dac_taps gives the trim DAC's divider in equal bars" \
    "# of rdivider from vdd down; msn, msp, min and mip are its switch halves" \
    "# and bit inverters, cfilter its filter."] \n]
write_sizes sizing/sizes.tcl $sizes $header
say "wrote sizing/sizes.tcl"

# Budgets at every corner on the written table
set report [dict create]
foreach corner $corners {
    say "budgets at $corner"
    dict set report $corner balun [measure::balun [file join $work budget] $corner sizing/sizes.tcl]
    dict set report $corner tile [measure::tile_max [file join $work budget] $corner sizing/sizes.tcl]
    dict set report $corner range [predict::range [file join $work budget] $corner sizing/sizes.tcl \
        $dac [dict get $report $corner tile gain_max_db]]
    dict set report $corner idd [predict::idd_min [file join $work budget] $corner sizing/sizes.tcl \
        [dict get $report $corner range best_fraction]]
}

# The same at the crossings of the specification's ranges, outside the
# locked corners
set crossings [dict create]
foreach condition {ss_cold ff_hot ss_bcs ff_wcs} {
    say "crossing $condition"
    dict set crossings $condition balun [measure::balun [file join $work crossing] $condition sizing/sizes.tcl]
    dict set crossings $condition tile [measure::tile_max [file join $work crossing] $condition sizing/sizes.tcl]
}

# Predictions held against the simulations
say "predicting from the tables"
set predicted [predict::all $targets $tables $passives $sizes $design $work]

# Trim sensitivity and the null at 1.14 V with ratiometric controls
say "trim sensitivity and the null at 1.14 V"
set sensitivity [predict::sensitivity [file join $work trim] tt sizing/sizes.tcl]
set low_supply [dict create]
foreach corner {ss_cold ff_hot} {
    set points [measure::tile_sweep [file join $work supply] $corner $fractions sizing/sizes.tcl]
    dict set low_supply $corner [predict::code_of $dac [measure::null_of $points]]
}

# The tile's drive of the detector: common mode, residual per LSB for the
# 100 mV calibration tone, and output impedance
say "residual at the detector"
set drives [dict create]
foreach condition {tt ss ff ss_cold ff_hot} {
    dict set drives $condition [measure::detector_drive [file join $work drive] $condition \
        [expr {[dict get $dac lsb_mv] / 1000.0}] 0.1 sizing/sizes.tcl]
}
set least_drive [predict::least_drive $drives $corners]

# Crossed pair at half width
say "crossed pair at half width"
set halved [dict create]
lassign [candidate $sizes halved [list {m5 w} [expr {[dict get $sizes m5 w] / 2.0}] \
    {m7 w} [expr {[dict get $sizes m7 w] / 2.0}]]] trial halved_path
foreach corner $corners {
    set max [measure::tile_max [file join $work halved] $corner $halved_path]
    dict set halved $corner [predict::range [file join $work halved] $corner $halved_path $dac \
        [dict get $max gain_max_db]]
}

# Report
set text [predict::report $targets $report $predicted $spread $dac $sensitivity $low_supply $halved $sizes $crossings]
append text \n [join [predict::drive_lines $drives $least_drive] \n]
set handle [open build/sizing/report.md w]
puts $handle $text
close $handle
puts $text
say "report written to build/sizing/report.md"
