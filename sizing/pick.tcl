# First sizes from the operating-point tables
# Source after sizing/ngspice.tcl and sizing/tables.tcl. pick::sizes takes
# the targets and the tt tables and returns the size dict and the design
# figures that the budgets predict from.

namespace eval pick {}

# Round to an even count of at least 2
proc pick::even {value} {
    set count [expr {2 * round($value / 2.0)}]
    return [expr {max(2, $count)}]
}

# Round to a whole count of at least 1
proc pick::whole {value} {
    return [expr {max(1, round($value))}]
}

# Resistance of one rppd bar and capacitance of one cap_cmim unit at a
# passive corner (typ, bcs, wcs), from the kit's models; rppd is read at
# two lengths for its sheet and head terms
proc pick::passives {work bar_widths cunit {corner typ}} {
    set lines [list "* passives" ".lib cornerRES.lib res_$corner" ".lib cornerCAP.lib cap_$corner"]
    set names {}
    foreach width $bar_widths {
        foreach length {5 20} {
            set tag [string map {. p} "r_${width}_$length"]
            lappend lines "V$tag $tag 0 1" \
                [format "X$tag $tag 0 0 rppd w=%ge-6 l=%ge-6 m=1 b=0" $width $length]
            lappend names $tag
        }
    }
    lappend lines "Vcap top 0 dc 0 ac 1" \
        [format "Xcap top 0 cap_cmim w=%ge-6 l=%ge-6" [dict get $cunit w] [dict get $cunit l]] \
        ".control" "op"
    foreach tag $names {lappend lines "let $tag = -1 / i(v$tag)" "print $tag"}
    lappend lines "ac lin 1 1e9 1e9" \
        "let cunit_ff = abs(imag(i(vcap))) / (2 * pi * 1e9) * 1e15" \
        "print cunit_ff" ".endc" ".end"
    set figures [spice::run [file join $work passives] [join $lines \n] [concat $names cunit_ff]]

    # Sheet and head terms of each bar width
    set result [dict create cunit_ff [dict get $figures cunit_ff]]
    foreach width $bar_widths {
        set short [dict get $figures [string map {. p} "r_${width}_5"]]
        set long [dict get $figures [string map {. p} "r_${width}_20"]]
        set per_um [expr {($long - $short) / 15.0}]
        dict set result rppd $width [list per_um $per_um head [expr {$short - 5 * $per_um}]]
    }
    return $result
}

# Bar length (um, 0.1 um grid) for a resistance
proc pick::bar_length {passives width ohms} {
    set terms [dict get $passives rppd $width]
    set length [expr {($ohms - [dict get $terms head]) / [dict get $terms per_um]}]
    if {$length < 0.5} {error "pick: $ohms ohm needs an rppd bar shorter than 0.5 um at w $width"}
    return [expr {round($length * 10) / 10.0}]
}

proc pick::bar_ohms {passives width length} {
    set terms [dict get $passives rppd $width]
    return [expr {[dict get $terms head] + $length * [dict get $terms per_um]}]
}

# Sizes from the targets and the tt tables
proc pick::sizes {targets tables passives} {
    set vdd [dict get $targets vdd]
    set frequency [dict get $targets frequency]
    set gmid [expr {[dict get $targets spec gmid_min] + [dict get $targets gmid_margin]}]
    set vs [dict get $targets guess vs]
    set vout [dict get $targets guess vout]
    set itail [dict get $targets tail_current]
    set units [dict get $targets units]
    set short [dict get $tables nmos_l0.13]
    set design [dict create]

    # Read the auxiliary pair's bias off the gm/ID target at its VDS
    set vds_aux [expr {$vdd - $vs}]
    set vgs [tables::solve_vgs $short gm_id $gmid $vds_aux $vs]
    set density_aux [tables::at $short id_per_um $vgs $vds_aux $vs]
    set n_aux [expr {1 + [tables::at $short gmb_gm $vgs $vds_aux $vs]}]

    # Main pair at the same VGS and its own VDS
    set vds_main [expr {$vout - $vs}]
    set density_main [tables::at $short id_per_um $vgs $vds_main $vs]
    set gmid_main [tables::at $short gm_id $vgs $vds_main $vs]
    dict set design vgs_main $vgs
    dict set design gmid_main $gmid_main
    dict set design gmid_aux $gmid

    # Tail at its own gm/ID on the tail node
    set tail [dict get $units tail]
    set long [dict get $tables nmos_l[format %g [dict get $tail l]]]
    set vgs_tail [tables::solve_vgs $long gm_id [dict get $tail gmid] $vs 0]
    set density_tail [tables::at $long id_per_um $vgs_tail $vs 0]
    set gds_id_tail [tables::at $long gds_id $vgs_tail $vs 0]
    set vdsat_tail [tables::at $long vdsat $vgs_tail $vs 0]
    set gs [expr {$gds_id_tail * $itail}]
    dict set design gds_id_tail $gds_id_tail
    dict set design vdsat_tail $vdsat_tail
    dict set design gs $gs

    # Auxiliary pair: M5 at its unit, M7 larger by the tail conductance
    set aux [dict get $units aux]
    set width_m5 [expr {[dict get $aux w] * [dict get $aux nf] * [dict get $aux units]}]
    set i5 [expr {$density_aux * 1e-6 * $width_m5}]
    set gm5 [expr {$gmid * $i5}]
    set ratio [expr {1 + $gs / ($n_aux * $gm5)}]
    set units_m7 [whole [expr {[dict get $aux units] * $ratio}]]
    set i7 [expr {$i5 * $units_m7 / double([dict get $aux units])}]
    dict set design aux_ratio $ratio

    # Main pair carries the rest of the tail
    set i4 [expr {($itail - $i5 - $i7) / 2}]
    set main [dict get $units main]
    set nf_main [even [expr {$i4 / ($density_main * 1e-6) / ([dict get $main w] * [dict get $main units])}]]
    set width_main [expr {[dict get $main w] * $nf_main * [dict get $main units]}]
    dict set design i4 $i4
    dict set design gm4 [expr {$gmid_main * $i4}]

    # Loads at the main device's current, held above the gm/ID target
    set load [dict get $units load]
    set vds_load [expr {$vdd - $vout}]
    set vsb_load [expr {min($vout, 0.6)}]
    set vgs_load [tables::solve_vgs $short gm_id $gmid $vds_load $vsb_load]
    set density_load [tables::at $short id_per_um $vgs_load $vds_load $vsb_load]
    set nf_load [even [expr {$i4 / ($density_load * 1e-6) / ([dict get $load w] * [dict get $load units])}]]
    set width_load [expr {[dict get $load w] * $nf_load * [dict get $load units]}]
    set cgg_load [expr {[tables::at $short cgg_per_um_ff $vgs_load $vds_load $vsb_load] * $width_load * 1e-15}]
    dict set design vgs_load $vgs_load
    dict set design cgg_load $cgg_load

    # Gate resistor of the load, for its zero at a fraction of the signal
    set zero [expr {[dict get $targets load_zero] * $frequency}]
    set rd4_ohms [expr {1 / (2 * acos(-1) * $zero * $cgg_load)}]
    set rd4_width [dict get $targets bars rd4 w]
    dict set design rd4_ohms $rd4_ohms

    # Tail mirror and the replica of the main device
    set nf_tail [even [expr {$itail / ($density_tail * 1e-6) / ([dict get $tail w] * [dict get $tail units])}]]
    set i9 [expr {$itail / [dict get $targets tail_ratio]}]
    set replica [dict get $units replica]

    # The replica sits at M4's VGS on the tail node, but its drain is M9's
    # gate, so it runs at M9's VGS less the tail node; it takes the density
    # that gives M4's VGS at that VDS, so that M9's drain meets the tail node
    set vds_replica [expr {$vgs_tail - $vs}]
    set density_replica [tables::at $short id_per_um $vgs $vds_replica $vs]
    set nf_replica [even [expr {$i9 / ($density_replica * 1e-6) / ([dict get $replica w] * [dict get $replica units])}]]
    dict set design vds_replica $vds_replica

    # V-to-I device: its source sits at the control less its VGS
    set vtoi [dict get $units vtoi]
    set middle [dict get $tables nmos_l[format %g [dict get $vtoi l]]]
    set ivi [expr {$i9 / [dict get $targets bias_ratio]}]
    set vsrc [dict get $targets guess vsrc]
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs_vi [tables::solve_vgs $middle gm_id [dict get $vtoi gmid] 0.4 $vsrc]
        set vsrc [expr {[dict get $targets control] - $vgs_vi}]
    }
    set density_vi [tables::at $middle id_per_um $vgs_vi 0.4 $vsrc]
    set nf_vi [even [expr {$ivi / ($density_vi * 1e-6) / ([dict get $vtoi w] * [dict get $vtoi units])}]]
    set rvi_width [dict get $targets bars rvi w]
    set rvi_length [bar_length $passives $rvi_width [expr {$vsrc / $ivi}]]
    dict set design ivi $ivi
    dict set design vsrc $vsrc

    # PMOS mirror of the bias cell: its output sits at the mirror gate nb,
    # M9's VGS, so M12 takes the VSG that gives its diode the same VSD
    set pmirror [dict get $units pmirror]
    set ptable [dict get $tables pmos_l[format %g [dict get $pmirror l]]]
    set vgs_p [expr {$vdd - $vgs_tail}]
    set density_p [tables::at $ptable id_per_um $vgs_p $vgs_p 0]
    dict set design vsg_mirror $vgs_p
    dict set design gmid_mirror [tables::at $ptable gm_id $vgs_p $vgs_p 0]
    set nf_p [even [expr {$ivi / ($density_p * 1e-6) / ([dict get $pmirror w] * [dict get $pmirror units])}]]

    # Gate capacitance on the input and on the reference; M4's Cgd counts
    # once more for the output swing, at the gain budget
    set cgg_main [tables::at $short cgg_per_um_ff $vgs $vds_main $vs]
    set cgg_aux [tables::at $short cgg_per_um_ff $vgs $vds_aux $vs]
    set cgd_main [tables::at $short cgd_per_um_ff $vgs $vds_main $vs]
    set cgg_off [tables::at $short cgg_per_um_ff 0.2 $vds_main 0.6]
    set width_m7 [expr {$width_m5 * $units_m7 / double([dict get $aux units])}]
    set miller [expr {pow(10, [dict get $targets budget max_gain_db] / 20.0)}]
    set cin [expr {1e-15 * (($cgg_main + $miller * $cgd_main) * $width_main + $cgg_aux * $width_m7 \
        + $cgg_off * ($width_main + $width_m7))}]
    set cref [expr {2e-15 * ($cgg_main * $width_main + $cgg_aux * $width_m5)}]
    set cunit [expr {[dict get $passives cunit_ff] * 1e-15}]
    set loss [expr {pow(10, -[dict get $targets budget coupling_loss_db] / 20.0)}]
    set couple_units [expr {int(ceil($cin / (1 / $loss - 1) / $cunit))}]
    set ripple [dict get $targets vref_ripple]
    set dec_units [expr {int(ceil($cref * (1 / $ripple - 1) / $cunit))}]
    dict set design cin $cin
    dict set design cref $cref
    dict set design cgd_per_um [expr {$cgd_main * 1e-15}]
    dict set design width_main $width_main

    # Write the size dict
    set sizes [dict create]
    foreach device {m4 m6} {
        dict set sizes $device [list type nmos w [dict get $main w] l [dict get $main l] nf $nf_main units [dict get $main units]]
    }
    dict set sizes m5 [list type nmos w [dict get $aux w] l [dict get $aux l] nf [dict get $aux nf] units [dict get $aux units]]
    dict set sizes m7 [list type nmos w [dict get $aux w] l [dict get $aux l] nf [dict get $aux nf] units $units_m7]
    foreach device {m10 m11} {
        dict set sizes $device [list type nmos w [dict get $load w] l [dict get $load l] nf $nf_load units [dict get $load units]]
    }
    dict set sizes rd4 [list w $rd4_width l [bar_length $passives $rd4_width $rd4_ohms] bars 1]
    dict set sizes m8 [list type nmos w [dict get $tail w] l [dict get $tail l] nf $nf_tail units [dict get $tail units]]
    dict set sizes m9 [list type nmos w [dict get $tail w] l [dict get $tail l] nf $nf_tail \
        units [expr {[dict get $tail units] / [dict get $targets tail_ratio]}]]
    dict set sizes mrep [list type nmos w [dict get $replica w] l [dict get $replica l] nf $nf_replica units [dict get $replica units]]
    dict set sizes mvi [list type nmos w [dict get $vtoi w] l [dict get $vtoi l] nf $nf_vi units [dict get $vtoi units]]
    dict set sizes rvi [list w $rvi_width l $rvi_length bars 1]
    dict set sizes m12 [list type pmos w [dict get $pmirror w] l [dict get $pmirror l] nf $nf_p units [dict get $pmirror units]]
    dict set sizes m13 [list type pmos w [dict get $pmirror w] l [dict get $pmirror l] nf $nf_p \
        units [expr {[dict get $pmirror units] * [dict get $targets bias_ratio]}]]
    set cm [dict get $targets bars cm]
    dict set sizes rcm_top [list w [dict get $cm w] l [dict get $cm l] bars [dict get $targets cm_bars top]]
    dict set sizes rcm_bottom [list w [dict get $cm w] l [dict get $cm l] bars [dict get $targets cm_bars bottom]]
    set rbias [dict get $targets bars rbias]
    dict set sizes rbias [list w [dict get $rbias w] l [dict get $rbias l] bars 1]
    set rladder [dict get $targets bars rladder]
    dict set sizes rladder [list w [dict get $rladder w] l [dict get $rladder l]]
    set rdivider [dict get $targets bars rdivider]
    dict set sizes rdivider [list w [dict get $rdivider w] l [dict get $rdivider l]]
    set dac [dict get $targets trim_dac]
    foreach {device half} {msn switch_n msp switch_p} type {nmos pmos} {
        set unit [dict get $dac $half]
        dict set sizes $device [list type $type w [dict get $unit w] l [dict get $unit l] \
            nf [dict get $unit nf] units [dict get $unit units]]
        dict set sizes [string map {ms mi} $device] [list type $type w [dict get $unit w] \
            l [dict get $unit l] nf [dict get $unit nf] units [dict get $dac inverter_units]]
    }
    dict set sizes cfilter [list units [dict get $dac filter_units]]
    dict set sizes cunit [dict get $targets cunit]
    dict set sizes ccouple [list units $couple_units]
    dict set sizes cdec [list units $dec_units]
    dict set sizes cs [list units 0 w [dict get $targets cunit w] l [dict get $targets cunit l]]
    dict set sizes cnb [list units [lindex [dict get $targets cnb_units] end] \
        w [dict get $targets cunit w] l [dict get $targets cunit l]]
    dict set sizes cg [dict get $targets load_gate_cap]
    dict set sizes cratio [dict get $targets cratio]

    # Detector and track-and-hold sizes as the targets give them
    foreach group {detector track_hold} {
        if {![dict exists $targets $group]} continue
        dict for {device entry} [dict get $targets $group] {dict set sizes $device $entry}
    }
    return [list $sizes $design]
}
