# Budget predictions, trim figures and the study's report
# Source after sizing/measure.tcl and sizing/pick.tcl.

namespace eval predict {
    variable pi [expr {acos(-1)}]
}

# Mean, sample sigma and the worst (largest magnitude, signed) of a list
proc predict::spread {values} {
    set count [llength $values]
    if {$count < 2} {error "predict: a spread needs two values or more, got $count"}
    set sum 0.0
    set worst ""
    foreach value $values {
        if {![string is double -strict $value]} {error "predict: '$value' is not a number"}
        set sum [expr {$sum + $value}]
        if {$worst eq "" || abs($value) > abs($worst)} {set worst $value}
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst count $count]
}

# Fewest units whose shifts all lie within the allowed magnitude: shifts
# maps each candidate count to its list of shifts (one per corner). The
# largest count is the fallback when none fits. Returns the count and the
# worst shift of each candidate.
proc predict::fewest_within {shifts allowed} {
    if {[dict size $shifts] == 0} {error "predict: no candidate to choose from"}
    if {![string is double -strict $allowed] || $allowed < 0} {error "predict: allowed shift '$allowed' is not a magnitude"}
    set worst [dict create]
    foreach units [lsort -integer [dict keys $shifts]] {
        set values [dict get $shifts $units]
        if {[llength $values] == 0} {error "predict: candidate $units has no shift"}
        set largest 0.0
        foreach value $values {
            if {![string is double -strict $value]} {error "predict: shift '$value' of $units units is not a number"}
            set largest [expr {max($largest, abs($value))}]
        }
        dict set worst $units $largest
    }
    set counts [dict keys $worst]
    set chosen [lindex $counts end]
    foreach units $counts {
        if {[dict get $worst $units] <= $allowed} {set chosen $units; break}
    }
    return [list $chosen $worst]
}

# Divider of equal bars (top, middle, bottom) whose taps hold the R-2R
# ladder, with code 16 exactly at the control voltage; the smallest LSB at
# or above the floor, then the fewest bars
proc predict::dac_taps {vdd control max_bars lsb_floor_mv} {
    set best ""
    for {set total 3} {$total <= $max_bars} {incr total} {
        # Keep the middle even: the taps of a serpentine rppd string leave
        # it at the top for odd taps and at the bottom for even ones, and
        # the trim DAC's layout runs both taps out of the top
        for {set middle 2} {$middle <= $total - 2} {incr middle 2} {
            set bottom [expr {$control / $vdd * $total - $middle / 2.0}]
            if {abs($bottom - round($bottom)) > 1e-9} continue
            set bottom [expr {int(round($bottom))}]
            set top [expr {$total - $middle - $bottom}]
            if {$bottom < 1 || $top < 1} continue
            set lsb [expr {1000.0 * $vdd * $middle / (32.0 * $total)}]
            if {$lsb < $lsb_floor_mv} continue
            if {$best eq "" || $lsb < [dict get $best lsb_mv] - 1e-9} {
                set best [dict create top $top middle $middle bottom $bottom lsb_mv $lsb bars $total]
            }
        }
    }
    if {$best eq ""} {
        error "predict: no divider of $max_bars bars or fewer gives an LSB of $lsb_floor_mv mV or more"
    }
    return $best
}

# VB5 as a fraction of the control's full scale at a code, and back
proc predict::fraction_of {dac code} {
    set total [dict get $dac bars]
    set volts [expr {([dict get $dac bottom] + $code * [dict get $dac middle] / 32.0) / $total}]
    return [expr {$volts * 1.2 / 0.7}]
}

proc predict::code_of {dac fraction} {
    set total [dict get $dac bars]
    return [expr {($fraction * 0.7 / 1.2 * $total - [dict get $dac bottom]) * 32.0 / [dict get $dac middle]}]
}

# Tuning range as the specification defines it: the null from a sweep of
# VB5, the codes around it, the best code and the least range over it and
# its two neighbours
proc predict::range {work condition sizes_file dac gain_max_db {seed ""}} {
    set coarse {0.90 0.92 0.94 0.96 0.98 1.00 1.02 1.04 1.06 1.08 1.10}
    set null [measure::null_of [measure::tile_sweep $work $condition $coarse $sizes_file $seed]]
    set centre [expr {int(round([code_of $dac $null]))}]
    set codes {}
    for {set code [expr {$centre - 3}]} {$code <= $centre + 3} {incr code} {
        if {$code >= 0 && $code <= 31} {lappend codes $code}
    }
    set fractions {}
    foreach code $codes {lappend fractions [format %.6f [fraction_of $dac $code]]}
    set points [measure::tile_sweep [file join $work codes] $condition $fractions $sizes_file $seed]

    # Best code and its neighbours
    set worse [dict create]
    foreach code $codes point $points {dict set worse $code [lindex $point 3]}
    lassign [best_code $worse] best highest
    return [dict create null_fraction $null null_code [code_of $dac $null] best_code $best \
        best_fraction [fraction_of $dac $best] min_gain_db [dict get $worse $best] \
        range_db [expr {$gain_max_db - $highest}]]
}

# Best code of a dict code -> worse-output gain (dB): the least gain, and
# the greatest gain over it and its neighbours that the dict holds. A best
# code at the edge of the codes tried, other than 0 or 31, is refused,
# since the sweep may have missed a lower one.
proc predict::best_code {worse} {
    set codes [lsort -integer [dict keys $worse]]
    if {[llength $codes] < 3} {error "predict: a best code needs three codes or more, got [llength $codes]"}
    foreach code $codes {
        set gain [dict get $worse $code]
        if {![string is double -strict $gain] || [regexp -nocase {nan|inf} $gain]} {
            error "predict: gain at code $code is not a number: $gain"
        }
    }
    set best [lindex $codes 0]
    foreach code $codes {
        if {[dict get $worse $code] < [dict get $worse $best]} {set best $code}
    }
    if {($best == [lindex $codes 0] && $best > 0) || ($best == [lindex $codes end] && $best < 31)} {
        error "predict: the best code $best is at the edge of the codes tried ($codes)"
    }
    set highest [dict get $worse $best]
    foreach code [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {[dict exists $worse $code]} {set highest [expr {max($highest, [dict get $worse $code])}]}
    }
    return [list $best $highest]
}

# Supply current of the tile at minimum gain, at a VB5 fraction
proc predict::idd_min {work condition sizes_file fraction} {
    set deck [decks::tile $condition $fraction 1.0 "op\nlet idd_min_ma = -i(vdd) * 1000\nprint idd_min_ma" $sizes_file]
    return [dict get [spice::run [file join $work idd_$condition] $deck idd_min_ma] idd_min_ma]
}

# Change of balun A's gm4 with VB5 at minimum gain, in % per mV
proc predict::sensitivity {work condition sizes_file} {
    set step_mv 5.0
    set scale [decks::control $condition 1.0]
    set fractions [list [expr {1 - $step_mv / 1000 / $scale}] 1.0 [expr {1 + $step_mv / 1000 / $scale}]]
    set control [join [list \
        "foreach fraction $fractions" \
        "  let vb = \$fraction * $scale" \
        "  alter vvb5 dc = \$&vb" \
        "  op" \
        "  let gm4 = [decks::op x1.xa.xm4 gm]" \
        "  echo point \$fraction \$&gm4" \
        "end"] \n]
    set folder [file join $work sensitivity_$condition]
    spice::run $folder [decks::tile $condition 1.0 1.0 $control $sizes_file] {}
    set values {}
    foreach line [split [spice::read_file [file join $folder run.log]] \n] {
        if {[regexp {^point \S+ (\S+)\s*$} $line -> gm]} {lappend values $gm}
    }
    if {[llength $values] != 3} {error "predict: $folder gave [llength $values] of 3 gm points"}
    lassign $values down middle up
    return [expr {100 * ($up - $down) / $middle / (2 * $step_mv)}]
}

# Small-signal model of one output node at maximum gain: balun A's signal
# current into two loads at half current (A's and B's) and the whole node
# capacitance, behind the coupling divider and the 50 ohm source
proc predict::gain_model {model frequency} {
    variable pi
    set w [expr {2 * $pi * $frequency}]
    dict with model {}

    # Load admittance (gm + jwCgs)(G + jwCgd) / (G + jw(Cgs + Cgd)) + gmb
    # + gds, one load with its gate on RD4 (G = 1/RD4) and its Cgd to vdd
    set conductance [expr {1.0 / $rd4}]
    set top_re [expr {$gm_load * $conductance - $w * $cgs_load * $w * $cgd_load}]
    set top_im [expr {$gm_load * $w * $cgd_load + $w * $cgs_load * $conductance}]
    set bottom_re $conductance
    set bottom_im [expr {$w * ($cgs_load + $cgd_load)}]
    set magnitude [expr {$bottom_re ** 2 + $bottom_im ** 2}]
    set load_re [expr {($top_re * $bottom_re + $top_im * $bottom_im) / $magnitude + $gmb_load + $gds_load}]
    set load_im [expr {($top_im * $bottom_re - $top_re * $bottom_im) / $magnitude}]

    # Node: two loads, the on device's drain conductance, the capacitance
    set node_re [expr {2 * $load_re + $gds_main}]
    set node_im [expr {2 * $load_im + $w * $cnode}]

    # Input: coupling divider and the source's pole on the gate capacitance
    set divider [expr {$cc / ($cc + $cin)}]
    set source [expr {1 / hypot(1, $w * 50 * $cin)}]
    return [expr {$divider * $source * $gm4 / 2 / hypot($node_re, $node_im)}]
}

# Upper -3 dB frequency of the model against its passband peak
proc predict::bandwidth_model {model} {
    set peak 0
    set points {}
    for {set k 0} {$k <= 400} {incr k} {
        set frequency [expr {1e7 * pow(10, $k / 100.0)}]
        set gain [gain_model $model $frequency]
        lappend points $frequency $gain
        set peak [expr {max($peak, $gain)}]
    }
    set edge ""
    foreach {frequency gain} $points {
        if {$gain >= $peak / sqrt(2)} {set edge $frequency}
    }
    return $edge
}

# Predictions of the budgets at tt from the tables and the first sizes
proc predict::all {targets tables passives sizes design work} {
    variable pi
    set tt [dict get $tables tt]
    set short [dict get $tt nmos_l0.13]
    set vdd [dict get $targets vdd]
    set vs [dict get $targets guess vs]
    set vout [dict get $targets guess vout]
    set frequency [dict get $targets frequency]
    set result [dict create]

    # Stack: common mode, tail node, output
    set cm [dict get $targets cm_bars]
    set vcm [expr {$vdd * [dict get $cm bottom] / double([dict get $cm top] + [dict get $cm bottom])}]
    dict set result vs_v [expr {$vcm - [dict get $design vgs_main]}]
    dict set result vout_v [expr {$vdd - [dict get $design vgs_load]}]
    dict set result tail_margin_v [expr {$vcm - [dict get $design vgs_main] - [dict get $design vdsat_tail]}]

    # Loads at half current, as at maximum gain
    set load [dict get $sizes m10]
    set width_load [expr {[dict get $load w] * [dict get $load nf] * [dict get $load units]}]
    set half [expr {[dict get $design i4] / 2}]
    set vds_load [expr {$vdd - $vout}]
    set vsb_load [expr {min($vout, 0.6)}]
    set vgs_half [tables::solve_vgs $short id_per_um [expr {$half / $width_load * 1e6}] $vds_load $vsb_load]
    set gm_load [expr {[tables::at $short gm_id $vgs_half $vds_load $vsb_load] * $half}]

    # Node capacitance: load, allowance, drains of M4 and M6, load sources
    set width_main [dict get $design width_main]
    set cdb_main [tables::at $short cdb_per_um_ff [dict get $design vgs_main] [expr {$vout - $vs}] $vs]
    set cgd_main [tables::at $short cgd_per_um_ff [dict get $design vgs_main] [expr {$vout - $vs}] $vs]
    set cdb_load [tables::at $short cdb_per_um_ff $vgs_half $vds_load $vsb_load]
    set cnode [expr {$decks::load + $decks::allowance \
        + 2e-15 * ($cdb_main + $cgd_main) * $width_main + 2e-15 * $cdb_load * $width_load}]
    set cc [expr {[dict get $sizes ccouple units] * [dict get $passives cunit_ff] * 1e-15}]
    set rd4 [pick::bar_ohms $passives [dict get $sizes rd4 w] [dict get $sizes rd4 l]]
    set model [dict create \
        gm4 [dict get $design gm4] \
        gds_main [expr {[tables::at $short gds_id [dict get $design vgs_main] [expr {$vout - $vs}] $vs] * [dict get $design i4]}] \
        gm_load $gm_load \
        gmb_load [expr {$gm_load * [tables::at $short gmb_gm $vgs_half $vds_load $vsb_load]}] \
        gds_load [expr {[tables::at $short gds_id $vgs_half $vds_load $vsb_load] * $half}] \
        cgs_load [expr {1e-15 * ([tables::at $short cgg_per_um_ff $vgs_half $vds_load $vsb_load] \
            - [tables::at $short cgd_per_um_ff $vgs_half $vds_load $vsb_load]) * $width_load}] \
        cgd_load [expr {1e-15 * [tables::at $short cgd_per_um_ff $vgs_half $vds_load $vsb_load] * $width_load}] \
        rd4 $rd4 cnode $cnode cc $cc cin [dict get $design cin]]
    dict set result cnode_ff [expr {$cnode * 1e15}]
    dict set result model $model
    dict set result gain_max_db [expr {20 * log10([gain_model $model $frequency])}]
    dict set result bw_ghz [expr {[bandwidth_model $model] / 1e9}]
    dict set result loss_db [expr {-20 * log10($cc / ($cc + [dict get $design cin]))}]

    # Off balun's feedthrough: its M4's Cgd against balun A's signal current
    set off [expr {2 * $pi * $frequency * [dict get $design cgd_per_um] * $width_main}]
    dict set result off_balun_deg [expr {atan(2 * $off / [dict get $design gm4]) * 180 / $pi}]

    # Supply current at ff: the V-to-I current from the ff table and the
    # rppd at its fast corner, scaled up by the mirrors
    set fast [pick::passives [file join $work passives_ff] [list [dict get $sizes rvi w] [dict get $sizes rcm_top w]] \
        [dict get $targets cunit] bcs]
    set middle [dict get $tables ff nmos_l0.5]
    set vtoi [dict get $sizes mvi]
    set width_vi [expr {[dict get $vtoi w] * [dict get $vtoi nf] * [dict get $vtoi units]}]
    set rvi [pick::bar_ohms $fast [dict get $sizes rvi w] [dict get $sizes rvi l]]
    set control [dict get $targets control]
    set current [dict get $design ivi]
    for {set pass 0} {$pass < 20} {incr pass} {
        set vsrc [expr {$current * $rvi}]
        set vgs_vi [tables::solve_vgs $middle id_per_um [expr {$current / $width_vi * 1e6}] 0.4 [expr {min($vsrc, 0.6)}]]
        set current [expr {0.5 * $current + 0.5 * ($control - $vgs_vi) / $rvi}]
    }
    set bias [dict get $targets bias_ratio]
    set per_balun [expr {$current * (1 + $bias + $bias * [dict get $targets tail_ratio])}]
    set cm_bars [expr {[dict get $sizes rcm_top bars] + [dict get $sizes rcm_bottom bars]}]
    set divider [expr {$vdd / ($cm_bars * [pick::bar_ohms $fast [dict get $sizes rcm_top w] [dict get $sizes rcm_top l]])}]
    dict set result idd_min_ff_ma [expr {(2 * $per_balun + $divider) * 1000}]

    # Trim sensitivity: VB5 to the V-to-I current, the current to gm4
    set vgs_tt [tables::solve_vgs [dict get $tt nmos_l0.5] id_per_um \
        [expr {[dict get $design ivi] / $width_vi * 1e6}] 0.4 [dict get $design vsrc]]
    set gm_vi [expr {[tables::at [dict get $tt nmos_l0.5] gm_id $vgs_tt 0.4 [dict get $design vsrc]] * [dict get $design ivi]}]
    set rvi_tt [pick::bar_ohms $passives [dict get $sizes rvi w] [dict get $sizes rvi l]]
    set per_volt [expr {1 / ([dict get $design ivi] * ($rvi_tt + 1 / $gm_vi))}]
    set vgs [dict get $design vgs_main]
    set step 0.005
    set up [tables::at $short gm_id [expr {$vgs + $step}] [expr {$vout - $vs}] $vs]
    set down [tables::at $short gm_id [expr {$vgs - $step}] [expr {$vout - $vs}] $vs]
    set density_up [tables::at $short id_per_um [expr {$vgs + $step}] [expr {$vout - $vs}] $vs]
    set density_down [tables::at $short id_per_um [expr {$vgs - $step}] [expr {$vout - $vs}] $vs]
    set exponent [expr {1 + log($up / $down) / log($density_up / $density_down)}]
    dict set result sensitivity_pct_per_mv [expr {100 * $exponent * $per_volt / 1000}]
    return $result
}

# Markdown report of the study
proc predict::report {targets report predicted spread dac sensitivity low_supply halved sizes crossings} {
    set corners [dict keys $report]
    set lines {}
    lappend lines "# Sizing study report" "" \
        "Written by sizing/study.tcl (make sizing). Schematic of one balun with its bias cell and the input network, and of the two-balun tile with VB5 from an ideal source, at 1 GHz with [format %.0f [expr {($decks::load + $decks::allowance) * 1e15}]] fF on each output." ""

    # Sizes
    lappend lines "## Sizes" "" "| Entry | Value |" "|---|---|"
    foreach key [dict keys $sizes] {lappend lines "| $key | [dict get $sizes $key] |"}
    lappend lines ""

    # Budgets
    lappend lines "## Budgets" "" "| Budget | Value | [join $corners { | }] | Closes |" "|---|---|[string repeat ---| [llength $corners]]---|"
    # Label, group, figure, sense, budget, and the corner the budget names
    set rows {
        "single-ended maximum gain, dB" tile gain_max_db min max_gain_db tt
        "coupling loss, dB" tile loss_db max coupling_loss_db all
        "bandwidth at maximum gain, GHz" tile bw_ghz min bandwidth_ss_ghz ss
        "balun alone, phase error, deg" balun phase_deg abs phase_error_deg all
        "tile at maximum gain, phase error, deg" tile phase_deg abs phase_error_deg all
        "balun amplitude imbalance, dB" balun imbalance_db abs imbalance_db all
        "balun current, mA" balun idd_ma max balun_current_ma tt
        "tail current, mA" balun tail_ma none tail_current tt
        "load VGS with body effect, V" balun vgs_load_v none - all
        "main device VDS, V" balun vds_main_v none - all
        "tail node (M8's VDS), V" balun vs_v none - all
        "tail node over M8's saturation voltage, V" balun tail_margin_v min tail_margin_v ss
        "output over M4's drain need, V" balun output_margin_v min output_margin_v ss
        "gds/ID of M8, 1/V" balun gds_id_tail max gds_id_tail all
        "gm/ID of M4 and M6" balun gmid_main none - all
        "gm/ID of M5 and M7" balun gmid_aux none - all
        "gm/ID of M10 and M11" balun gmid_load none - all
        "tail mirror over its ratio, %" balun mirror_error_pct none - all
    }
    foreach {label group key sense budget where} $rows {
        set limit [expr {$budget eq "tail_current" ? [dict get $targets tail_current] * 1000
            : $budget eq "-" ? "" : [dict get $targets budget $budget]}]
        set cells {}
        set closes 1
        foreach corner $corners {
            set value [dict get $report $corner $group $key]
            lappend cells [format %.3g $value]
            if {$where ne "all" && $where ne $corner} continue
            switch $sense {
                min {if {$value < $limit} {set closes 0}}
                max {if {$value > $limit} {set closes 0}}
                abs {if {abs($value) > $limit} {set closes 0}}
            }
        }
        set bound [expr {$limit eq "" ? "-" : [dict get {min ">= " max "<= " abs "<= " none "target "} $sense]}]
        set scope [expr {$where eq "all" ? "" : " at $where"}]
        lappend lines "| $label | $bound$limit$scope | [join $cells { | }] | [expr {$sense eq "none" ? "-" : $closes ? "yes" : "no"}] |"
    }
    set cells {}
    foreach corner $corners {lappend cells [format %.3g [dict get $report $corner idd]]}
    set ff [dict get $report ff idd]
    lappend lines "| supply current at minimum gain, mA (baluns, bias and divider) | <= [dict get $targets budget supply_current_ff_ma] at ff | [join $cells { | }] | [expr {$ff <= [dict get $targets budget supply_current_ff_ma] ? "yes" : "no"}] |"
    set cells {}
    foreach corner $corners {lappend cells [format %.3g [dict get $report $corner range range_db]]}
    lappend lines "| tuning range, dB (best code and neighbours) | >= [dict get $targets spec tuning_range_db] | [join $cells { | }] | - |"
    set cells {}
    foreach corner $corners {lappend cells [dict get $report $corner range best_code]}
    lappend lines "| best code | [dict get $targets spec code_low] to [dict get $targets spec code_high] | [join $cells { | }] | - |" ""

    # Predictions against simulation at tt
    lappend lines "## Predictions at tt" "" "| Figure | Predicted | Simulated |" "|---|---|---|"
    set tt [dict get $report tt]
    set pairs [list \
        "tail node, V" [dict get $predicted vs_v] [dict get $tt balun vs_v] \
        "output common mode, V" [dict get $predicted vout_v] [dict get $tt balun vout_v] \
        "tail node over M8's saturation voltage, V" [dict get $predicted tail_margin_v] [dict get $tt balun tail_margin_v] \
        "maximum gain, dB" [dict get $predicted gain_max_db] [dict get $tt tile gain_max_db] \
        "bandwidth, GHz" [dict get $predicted bw_ghz] [dict get $tt tile bw_ghz] \
        "coupling loss, dB" [dict get $predicted loss_db] [dict get $tt tile loss_db] \
        "off balun's phase term (tile less balun), deg" [dict get $predicted off_balun_deg] \
            [expr {[dict get $tt tile phase_deg] - [dict get $tt balun phase_deg]}] \
        "supply current at minimum gain at ff, mA" [dict get $predicted idd_min_ff_ma] [dict get $report ff idd] \
        "trim sensitivity, balun A's gm4 at minimum gain, %/mV" [dict get $predicted sensitivity_pct_per_mv] $sensitivity]
    foreach {label first second} $pairs {
        lappend lines [format "| %s | %.3g | %.3g |" $label $first $second]
    }
    lappend lines "" [format "Output node capacitance besides the load, predicted: %.0f fF." \
        [expr {[dict get $predicted cnode_ff] - $decks::load * 1e15}]] ""

    # Trim DAC
    lappend lines "## Trim DAC" "" "| Figure | Value |" "|---|---|" \
        [format "| null offset over %d mismatch samples at tt, mean | %+.2f mV |" [dict get $spread count] [dict get $spread mean]] \
        [format "| null offset, sigma | %.2f mV |" [dict get $spread sigma]] \
        [format "| null offset, worst sample | %+.2f mV |" [dict get $spread worst]] \
        [format "| LSB | %.3f mV |" [dict get $dac lsb_mv]] \
        [format "| span (32 LSB) | %.1f mV |" [expr {32 * [dict get $dac lsb_mv]}]] \
        [format "| divider bars, top, middle, bottom | %d, %d, %d |" [dict get $dac top] [dict get $dac middle] [dict get $dac bottom]] \
        [format "| six sigma | %.1f codes |" [expr {6 * [dict get $spread sigma] / [dict get $dac lsb_mv]}]]
    foreach corner [dict keys $low_supply] {
        lappend lines [format "| null at %s, 1.14 V, ratiometric controls | code %.2f |" $corner [dict get $low_supply $corner]]
    }
    lappend lines ""

    # Crossings
    set names [dict keys $crossings]
    lappend lines "## Crossings" "" "| Figure | [join $names { | }] |" "|---|[string repeat ---| [llength $names]]"
    foreach {label group key} {
        "balun current, mA" balun idd_ma
        "tail node over M8's saturation voltage, V" balun tail_margin_v
        "output over M4's drain need, V" balun output_margin_v
        "replica over its saturation voltage, V" balun replica_margin_v
        "gm/ID of M5 and M7" balun gmid_aux
        "gm/ID of M10 and M11" balun gmid_load
        "balun alone, phase error, deg" balun phase_deg
        "maximum gain, dB" tile gain_max_db
        "bandwidth, GHz" tile bw_ghz
        "tile at maximum gain, phase error, deg" tile phase_deg
    } {
        set cells {}
        foreach name $names {lappend cells [format %.3g [dict get $crossings $name $group $key]]}
        lappend lines "| $label | [join $cells { | }] |"
    }
    lappend lines ""

    # Crossed pair at half width
    lappend lines "## Crossed pair at half width" "" "| Corner | Range, full width | Range, half width | Best code, half width |" "|---|---|---|---|"
    foreach corner $corners {
        lappend lines [format "| %s | %.2f dB | %.2f dB | %d |" $corner [dict get $report $corner range range_db] \
            [dict get $halved $corner range_db] [dict get $halved $corner best_code]]
    }
    return [join $lines \n]
}

# Condition with the least residual per LSB among those given, from a dict
# of condition -> detector_drive figures; the detector's bench takes it, so
# that its two-unit step is judged at the weakest drive
proc predict::least_drive {drives conditions} {
    set least ""
    foreach condition $conditions {
        if {![dict exists $drives $condition lsb_mv]} {
            error "predict: no residual per LSB for $condition"
        }
        set value [dict get $drives $condition lsb_mv]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "predict: residual per LSB for $condition is not a positive number: '$value'"
        }
        if {$least eq "" || $value < [dict get $drives $least lsb_mv]} {set least $condition}
    }
    if {$least eq ""} {error "predict: no condition to pick the least residual from"}
    return $least
}

# Report lines of the detector's drive at each condition
proc predict::drive_lines {drives least} {
    set lines [list "## Residual at the detector" "" \
        "| Condition | Output common mode, V | Residual per LSB, mV | Output impedance at 1 GHz, ohm |" \
        "|---|---|---|---|"]
    dict for {condition figures} $drives {
        lappend lines [format "| %s | %.3f | %.3f | %.1f %+.1fj |" $condition \
            [dict get $figures cm_v] [dict get $figures lsb_mv] \
            [dict get $figures zout_re] [dict get $figures zout_im]]
    }
    lappend lines "" "The detector's bench takes the least residual per LSB of the locked corners ($least)." ""
    return $lines
}
