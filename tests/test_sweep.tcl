#!/usr/bin/env tclsh
# Operating-point tables against hand figures and bad inputs
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/ngspice.tcl
source sizing/sweep.tcl
source tests/common.tcl

set work build/tests/sweep
set cases tests/cases/sweep
file delete -force $work
file mkdir $work

# Relative difference
proc deviation {value reference} {
    return [expr {abs($value / $reference - 1)}]
}

# Error message of a script, or "" when it passes
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return ""
}

# One short sweep: nmos L 0.13 um at tt on a reduced grid
set grid {vgs {0.30 0.70 0.02} vds {0.3 0.6} vsb {0 0.3}}
set status [catch {sweep::table nmos 0.13 tt $work/tables $grid $work/runs} path]
verdict [expr {!$status}] sweep_runs [expr {$status ? "($path)" : ""}]
if {$status} finish
set table [tables::load $path]
set sizes [list [llength [dict get $table vgs]] [llength [dict get $table vds]] [llength [dict get $table vsb]]]
verdict [expr {$sizes eq {21 2 2}}] sweep_grid "(VGS, VDS, VSB points $sizes)"

# Current rises with VGS on every line
set falls {}
foreach vds [dict get $table vds] {
    foreach vsb [dict get $table vsb] {
        set last 0.0
        foreach vgs [dict get $table vgs] {
            set id [tables::at $table id_per_um $vgs $vds $vsb]
            if {$id <= $last} {lappend falls "$vgs/$vds/$vsb"}
            set last $id
        }
    }
}
verdict [expr {[llength $falls] == 0}] id_rises_with_vgs [expr {[llength $falls] ? "(falls at $falls)" : ""}]

# gm/ID between 0 and 1/UT at 27 C
set limit [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]
set outside {}
foreach row [dict values [dict get $table data]] {
    set gm_id [lindex $row [dict get $table index gm_id]]
    if {$gm_id <= 0 || $gm_id >= $limit} {lappend outside $gm_id}
}
verdict [expr {[llength $outside] == 0}] gm_id_below_thermal_limit \
    [format "(limit %.1f 1/V%s)" $limit [expr {[llength $outside] ? ", outside: $outside" : ""}]]

# Hand calculation: gm/ID from the slope of ln(id) between two VGS points
set low [tables::at $table id_per_um 0.48 0.6 0]
set high [tables::at $table id_per_um 0.50 0.6 0]
set slope [expr {log($high / $low) / 0.02}]
set reported [expr {0.5 * ([tables::at $table gm_id 0.48 0.6 0] + [tables::at $table gm_id 0.50 0.6 0])}]
verdict [expr {[deviation $reported $slope] < 0.05}] gm_id_hand \
    [format "(table %.3f, from id %.3f 1/V)" $reported $slope]

# ft from the table's own gm, id and Cgg
set ft [expr {[tables::at $table gm_id 0.5 0.6 0] * [tables::at $table id_per_um 0.5 0.6 0] * 1e-6 \
    / (2 * acos(-1) * [tables::at $table cgg_per_um_ff 0.5 0.6 0] * 1e-15) / 1e9}]
verdict [expr {[deviation [tables::at $table ft_ghz 0.5 0.6 0] $ft] < 1e-3}] ft_from_columns \
    [format "(table %.3f GHz, from gm and Cgg %.3f GHz)" [tables::at $table ft_ghz 0.5 0.6 0] $ft]

# Capacitances by an .ac run: gate driven, then drain driven
set deck [join [list \
    "* capacitances of one point by ac" \
    ".lib cornerMOSlv.lib mos_tt" \
    ".temp 27" \
    [format "XM1 d g 0 b sg13_lv_nmos w=%gu l=0.13u ng=%d %s" $sweep::width $sweep::fingers $sweep::form] \
    "Vd d 0 0.6" \
    "Vg g 0 0.5 ac 1" \
    "Vb b 0 0" \
    ".control" \
    "ac lin 1 1e6 1e6" \
    "let cgg_ff = -imag(i(vg)) / (2 * pi * 1e6) * 1e15" \
    "print cgg_ff" \
    "alter vg ac = 0" \
    "alter vd ac = 1" \
    "ac lin 1 1e6 1e6" \
    "let cgd_ff = imag(i(vg)) / (2 * pi * 1e6) * 1e15" \
    "let cdb_ff = imag(i(vb)) / (2 * pi * 1e6) * 1e15" \
    "print cgd_ff" \
    "print cdb_ff" \
    ".endc" \
    ".end" \
] \n]
set measured [spice::run $work/ac $deck {cgg_ff cgd_ff cdb_ff}]
foreach {name column} {cgd_ff cgd_per_um_ff cgg_ff cgg_per_um_ff cdb_ff cdb_per_um_ff} {
    set value [expr {$sweep::width * [tables::at $table $column 0.5 0.6 0]}]
    set probe [dict get $measured $name]
    verdict [expr {[deviation $value $probe] < 0.02}] ${name}_against_ac \
        [format "(table %.4f fF, ac %.4f fF)" $value $probe]
}

# Interpolation a quarter of the way between two VGS points, rising and falling
foreach {column order} {id_per_um rising gm_id falling} {
    set first [tables::at $table $column 0.48 0.6 0]
    set second [tables::at $table $column 0.50 0.6 0]
    set value [tables::at $table $column 0.485 0.6 0]
    set hand [expr {0.75 * $first + 0.25 * $second}]
    set right [expr {$order eq "rising" ? $second > $first : $second < $first}]
    verdict [expr {$right && abs($value - $hand) <= 1e-9 * abs($hand)}] interpolate_vgs_$order \
        [format "(%s %.6g between %.6g and %.6g, hand %.6g)" $column $value $first $second $hand]
}

# Interpolation across VDS and VSB, both orders
foreach {name vds vsb first_point second_point} {
    vds_up   0.375 0   {0.5 0.3 0} {0.5 0.6 0}
    vds_down 0.525 0   {0.5 0.6 0} {0.5 0.3 0}
    vsb_up   0.6 0.075 {0.5 0.6 0} {0.5 0.6 0.3}
    vsb_down 0.6 0.225 {0.5 0.6 0.3} {0.5 0.6 0}
} {
    set first [tables::at $table id_per_um {*}$first_point]
    set second [tables::at $table id_per_um {*}$second_point]
    set value [tables::at $table id_per_um 0.5 $vds $vsb]
    set hand [expr {0.75 * $first + 0.25 * $second}]
    verdict [expr {$first != $second && abs($value - $hand) <= 1e-9 * abs($hand)}] interpolate_$name \
        [format "(%.6g, hand %.6g)" $value $hand]
}

# Hand table: id = 10 vgs + 100 vds + 1000 vsb + 10000 vgs vds vsb
set good [tables::load $cases/good.csv]
set value [tables::at $good id_per_um 0.3 0.2 0.15]
verdict [expr {abs($value - 263.0) < 1e-9}] interpolate_hand_table "(263 by hand, table [format %.9g $value])"
set value [tables::at $good gm_id 0.55 0.1 0]
verdict [expr {abs($value - 8.0) < 1e-9}] interpolate_hand_falling "(8 by hand, table [format %.9g $value])"

# Points at and past the grid's edges
verdict [expr {![fails {tables::at $table id_per_um 0.70 0.6 0.3}]}] edge_point_inside
foreach {name point} {
    past_vgs_high {0.72 0.6 0}
    past_vgs_low  {0.28 0.6 0}
    past_vds_high {0.5 0.65 0}
    past_vds_low  {0.5 0.2 0}
    past_vsb_high {0.5 0.6 0.35}
    past_vsb_low  {0.5 0.6 -0.05}
} {
    verdict [fails {tables::at $table id_per_um {*}$point}] $name
}
verdict [fails {tables::at $table no_such_column 0.5 0.6 0}] unknown_column

# Solving for VGS
foreach {column target vds vsb} {
    gm_id     14.3 0.6 0
    id_per_um 5.0  0.45 0.15
} {
    if {[catch {
        set vgs [tables::solve_vgs $table $column $target $vds $vsb]
        set value [tables::at $table $column $vgs $vds $vsb]
    } message]} {
        verdict 0 solve_${column} "($message)"
        continue
    }
    verdict [expr {abs($value / $target - 1) < 1e-6}] solve_${column} \
        [format "(VGS %.5f V gives %.6g, target %g)" $vgs $value $target]
}
if {[catch {tables::solve_vgs $good id_per_um 263 0.2 0.15} vgs]} {
    verdict 0 solve_hand_table "($vgs)"
} else {
    verdict [expr {abs($vgs - 0.3) < 1e-9}] solve_hand_table "(0.3 V by hand, solved [format %.9g $vgs])"
}

# Hand table's vth peaks at 0.4 V: one crossing at the peak, two below it
set message [message_of {set vgs [tables::solve_vgs $good vth 0.5 0.1 0]}]
verdict [expr {$message eq "" && abs($vgs - 0.4) < 1e-9}] solve_at_grid_point "($message[expr {$message eq "" ? "VGS $vgs" : ""}])"
set message [message_of {tables::solve_vgs $good vth 0.45 0.1 0}]
verdict [string match "*more than once*" $message] solve_two_crossings "($message)"

# Targets outside a line's range
foreach {name column target} {
    solve_gm_id_above gm_id 60
    solve_gm_id_below gm_id 1
    solve_id_above    id_per_um 1e6
} {
    set message [message_of {tables::solve_vgs $table $column $target 0.6 0}]
    verdict [string match "*outside the range*" $message] $name "($message)"
}

# Bad table files, each refused for its own reason
set empty $work/empty.csv
close [open $empty w]
verdict [expr {![fails {tables::load $cases/good.csv}]}] good_file_loads
foreach {name bad reason} [list \
    missing_file $cases/absent.csv "no table file" \
    empty_file $empty "is empty" \
    header_only $cases/header_only.csv "has no rows" \
    garbled_number $cases/garbled.csv "not a number: '1O'" \
    nan_number $cases/nan.csv "not a number: 'nan'" \
    inf_number $cases/inf.csv "not a number: 'inf'" \
    overflow_number $cases/overflow.csv "not a number: '1e999'" \
    wrong_column_count $cases/short_row.csv "has 12 fields" \
    missing_column $cases/no_column.csv "has no column cdb_per_um_ff" \
    grid_hole $cases/hole.csv "no row at vgs 0.4, vds 0.3, vsb 0.3" \
    cut_between_blocks $cases/block_cut.csv "lacks the closing line" \
    closing_count_wrong $cases/count_wrong.csv "holds 12 rows, its closing line says 13"] {
    set message [message_of {tables::load $bad}]
    verdict [expr {[string first $reason $message] >= 0}] $name "($message)"
}

# A swept table cut in the middle of a line
set text [spice::read_file $path]
set handle [open $work/truncated.csv w]
puts -nonewline $handle [string range $text 0 [expr {[string length $text] / 2 + 7}]]
close $handle
set message [message_of {tables::load $work/truncated.csv}]
verdict [string match "*lacks the closing line*" $message] truncated_table "($message)"

# Broken copies of one sweep's output
set output [spice::read_file $work/runs/nmos_l0.13_tt/sweep_1.txt]
set lines [split [string trim $output] \n]
set points [sweep::vgs_points [sweep::grid_of $grid]]
set edits [list \
    sweep_output_nan [lreplace $lines 1 1 [regsub {\S+\s*$} [lindex $lines 1] nan]] "holds 'nan'" \
    sweep_output_inf [lreplace $lines 2 2 [regsub {\S+\s*$} [lindex $lines 2] -inf]] "holds '-inf'" \
    sweep_output_field_missing [lreplace $lines 1 1 [regsub {\S+\s*$} [lindex $lines 1] ""]] "has 14 fields" \
    sweep_output_point_missing [lrange $lines 0 end-1] "holds 20 VGS points"]
verdict [expr {![fails {sweep::convert [sweep::read_sweep $work/runs/nmos_l0.13_tt/sweep_1.txt] nmos 0.3 0 $points sweep_1}]}] sweep_output_reads
foreach {name broken reason} $edits {
    set handle [open $work/$name.txt w]
    puts $handle [join $broken \n]
    close $handle
    set message [message_of {sweep::convert [sweep::read_sweep $work/$name.txt] nmos 0.3 0 $points $name}]
    verdict [expr {[string first $reason $message] >= 0}] $name "($message)"
}

# Sweep requests it must refuse
verdict [fails {sweep::deck bogus 0.13 tt [sweep::grid_of]}] sweep_unknown_device
verdict [fails {sweep::deck nmos 0.13 xx [sweep::grid_of]}] sweep_unknown_corner
verdict [fails {sweep::vgs_points [sweep::grid_of {vgs {0.2 1.21 0.02}}]}] sweep_uneven_vgs
verdict [fails {sweep::grid_of {vds {}}}] sweep_empty_vds
finish
