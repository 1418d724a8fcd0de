# Generator refusal cases
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
fconfigure stdout -buffering line

# Load the library and the size table
lappend auto_path [file join $root layout lib]
package require pigtail
source [file join $root sizing sizes.tcl]
source [file join $root layout parts.tcl]
set table $sizes
set cases 0

proc verdict {ok name detail} {
    global cases
    incr cases
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name $detail"
}

# Name the device letter of the unit at row r, place i, or give ""
proc unit_letter {r i} {
    foreach letter {A B R O D} {
        select clear
        if {![catch {select cell u${r}_$i$letter} found] && $found ne ""} {
            return $letter
        }
    }
    return ""
}

# Count the units of a drawn array by device letter, from the names that
# place_row gives them, dummies left out
proc drawn_units {cell} {
    load $cell
    set counts [dict create]
    for {set r 0} {[unit_letter $r 0] ne ""} {incr r} {
        for {set i 0} {[set letter [unit_letter $r $i]] ne ""} {incr i} {
            if {$letter ne "D"} {dict incr counts $letter}
        }
    }
    select clear
    return $counts
}

# Count the bars of a drawn rppd string, dummies left out
proc drawn_bars {cell} {
    load $cell
    set bars 0
    for {set i 1} {1} {incr i} {
        select clear
        if {[catch {select cell r$i} found] || $found eq ""} break
        incr bars
    }
    select clear
    return [dict create bar $bars]
}

# Count the units of a drawn cap_cmim array by group letter, from the names
# that cmim_array gives them (c<row>_<column><letter>), the dummy ring left out
proc drawn_caps {cell} {
    load $cell
    set letters [split ABCDEFGHIJKLMNOPQRSTUVWXYZabcdefghijklmnopqrstuvwxyz ""]
    set rows {}
    for {set j 0} {1} {incr j} {
        set row {}
        for {set i 0} {1} {incr i} {
            set found ""
            foreach letter $letters {
                select clear
                if {![catch {select cell c${j}_$i$letter} hit] && $hit ne ""} {
                    set found $letter
                    break
                }
            }
            if {$found eq ""} break
            lappend row $found
        }
        if {[llength $row] == 0} break
        lappend rows $row
    }
    select clear

    # drop the outer rows and columns, where the dummy ring is
    set counts [dict create]
    foreach row [lrange $rows 1 end-1] {
        foreach letter [lrange $row 1 end-1] {dict incr counts $letter}
    }
    return $counts
}

# Pass when the script raises an error whose message holds every piece
proc refused {name pieces script} {
    set code [catch {uplevel #0 $script} message]
    if {$code != 1} {
        verdict 0 $name "was not refused"
        return
    }
    foreach piece $pieces {
        if {[string first $piece $message] < 0} {
            verdict 0 $name "message lacks '$piece': $message"
            return
        }
    }
    verdict 1 $name "refused: $message"
}

# Pass when the script draws the cell with the unit counts given
proc drawn {name cell counter expected script} {
    if {[catch {uplevel #0 $script} message]} {
        verdict 0 $name "refused: $message"
        return
    }
    set counts [$counter $cell]
    foreach {letter count} $expected {
        set got [expr {[dict exists $counts $letter] ? [dict get $counts $letter] : 0}]
        if {$got != $count} {
            verdict 0 $name "drew $counts, expected $expected"
            return
        }
    }
    if {[dict size $counts] != [dict size $expected]} {
        verdict 0 $name "drew $counts, expected $expected"
        return
    }
    verdict 1 $name "drew $counts"
}

# Build a generator's parameters from one size-table entry
proc unit_of {device args} {
    global table
    return [dict merge [dict get $table $device] $args]
}

# Run a cell script against a changed size table
proc cell_with {cell changes} {
    global table sizes
    set sizes $table
    foreach {device key value} $changes {dict set sizes $device $key $value}
    set code [catch {uplevel #0 [list source [file join $::root layout cells $cell.tcl]]} message]
    set sizes $table
    return -code $code $message
}

set pair_nets {A {g in d outn s s} B {g vref d outp s s}}
set mirror_nets {ref ref out out source vss}

# Quad units
refused quad_units_3 {pigtail::quad units 3} {
    pigtail::quad [unit_of m4 name quad_3 units 3 nets $pair_nets]
}
drawn quad_units_4 quad_4 drawn_units {A 4 B 4} {
    pigtail::quad [unit_of m4 name quad_4 units 4 nets $pair_nets]
}
refused quad_core_m4_m6_3 {pigtail::quad units 3} {
    cell_with quad_core {m4 units 3 m6 units 3}
}

# Quad of two unit counts, as M5 and M7 of the balun
refused quad_units_b_5 {pigtail::quad units_b must be even 5} {
    pigtail::quad [unit_of m5 name quad_b_5 units_a 4 units_b 5 nets $pair_nets]
}
drawn quad_units_4_10 quad_4_10 drawn_units {A 4 B 10} {
    pigtail::quad [unit_of m5 name quad_4_10 units_a 4 units_b 10 nets $pair_nets]
}
drawn quad_units_10_4 quad_10_4 drawn_units {A 10 B 4} {
    pigtail::quad [unit_of m5 name quad_10_4 units_a 10 units_b 4 nets $pair_nets]
}
refused balun_m7_11 {pigtail::quad units_b must be even 11} {
    cell_with balun {m7 units 11}
}

# Rows of one device
refused device_rows_per_row_3 {pigtail::device_rows per_row must divide units (8) 3} {
    pigtail::device_rows [unit_of m8 name rows_8_3 units 8 per_row 3 nets {g nb d s s vss}]
}
drawn device_rows_8_4 rows_8_4 drawn_units {A 8} {
    pigtail::device_rows [unit_of m8 name rows_8_4 units 8 per_row 4 nets {g nb d s s vss}]
}
refused device_rows_units_0 {pigtail::device_rows units must be a whole number} {
    pigtail::device_rows [unit_of m8 name rows_0 units 0 nets {g nb d s s vss}]
}

# Mirror counts
refused mirror_6_over_4 {pigtail::mirror out_units 6 ref_units 4} {
    pigtail::mirror [unit_of m8 name mirror_6_4 ref_units 4 out_units 6 nets $mirror_nets]
}
drawn mirror_8_over_4 mirror_8_4 drawn_units {R 4 O 8} {
    pigtail::mirror [unit_of m8 name mirror_8_4 ref_units 4 out_units 8 nets $mirror_nets]
}
refused mirror_3_over_1 {pigtail::mirror ref_units 1 out_units 3 both odd} {
    pigtail::mirror [unit_of m8 name mirror_3_1 ref_units 1 out_units 3 nets $mirror_nets]
}
drawn mirror_8_over_1 mirror_8_1 drawn_units {R 1 O 8} {
    pigtail::mirror [unit_of m8 name mirror_8_1 ref_units 1 out_units 8 nets $mirror_nets]
}
refused mirror_ratio_9 {pigtail::mirror out_units 18 ref_units 2 1 to 8} {
    pigtail::mirror [unit_of m8 name mirror_18_2 ref_units 2 out_units 18 nets $mirror_nets]
}
drawn mirror_ratio_8 mirror_16_2 drawn_units {R 2 O 16} {
    pigtail::mirror [unit_of m8 name mirror_16_2 ref_units 2 out_units 16 nets $mirror_nets]
}
refused mirror_ratio_key {pigtail::mirror ratio} {
    pigtail::mirror [unit_of m8 name mirror_ratio ratio 8 ref_units 1 nets $mirror_nets]
}
refused mirror_tail_m8_3 {pigtail::mirror out_units 3 not a whole multiple ref_units 2} {
    cell_with mirror_tail {m8 units 3}
}
refused mirror_tail_m8_18 {pigtail::mirror row_count 2 does not divide out_units 18} {
    cell_with mirror_tail {m9 units 3 m8 units 18}
}

# Mirror rows and the replica's gate net
drawn mirror_two_rows mirror_rows_2 drawn_units {R 2 O 16} {
    pigtail::mirror [unit_of m8 name mirror_rows_2 ref_units 2 out_units 16 row_count 2 \
        nets {ref y out s source vss gate nb}]
}
refused mirror_rows_3 {pigtail::mirror row_count 3 does not divide ref_units 2} {
    pigtail::mirror [unit_of m8 name mirror_rows_3 ref_units 2 out_units 16 row_count 3 nets $mirror_nets]
}
refused mirror_rows_odd {pigtail::mirror ref_units 1 out_units 3 in a row both odd} {
    pigtail::mirror [unit_of m8 name mirror_rows_odd ref_units 2 out_units 6 row_count 2 nets $mirror_nets]
}
refused mirror_rows_0 {pigtail::mirror row_count '0'} {
    pigtail::mirror [unit_of m8 name mirror_rows_0 ref_units 2 out_units 16 row_count 0 nets $mirror_nets]
}
refused mirror_no_source {pigtail::mirror nets needs source} {
    pigtail::mirror [unit_of m8 name mirror_no_source ref_units 1 out_units 8 nets {ref y out s gate nb}]
}
refused mirror_tail_m9_4_m8_6 {pigtail::mirror out_units 6 ref_units 4} {
    cell_with mirror_tail {m9 units 4 m8 units 6}
}

# A pin tied to its part's ring must leave across it on Metal2
set tie_part {instance tie ring {kind sub net vss width 0.6 outer {0 0 10 10}}}
refused tie_pin_metal3 {pigtail::tie_pin_to_ring t0 tie must leave north or south on Metal2} {
    pigtail::tie_pin_to_ring $tie_part {t0 metal3 h 2 0 3 1}
}
refused tie_pin_inside {pigtail::tie_pin_to_ring t0 tie does not cross its ring} {
    pigtail::tie_pin_to_ring $tie_part {t0 metal2 s 2 1 3 8}
}

# A plate's rises need room inside the part's device span
refused plate_xs_narrow {pigtail::plate_xs part narrow narrower than twice the inset 2.0} {
    pigtail::plate_xs {instance narrow span {-1.5 1.5}} 2.0
}

# Unit width and length
refused w_below_kit_minimum {pigtail::quad w 0.145 kit's minimum} {
    pigtail::quad [unit_of m4 name quad_w_0145 w 0.145 nets $pair_nets]
}
refused w_dogbone {pigtail::quad w 0.295 dogbone} {
    pigtail::quad [unit_of m4 name quad_w_0295 w 0.295 nets $pair_nets]
}
refused w_below_minimum {pigtail::quad w 0.43 Metal1 area} {
    pigtail::quad [unit_of m4 name quad_w_043 w 0.43 nets $pair_nets]
}
drawn w_at_minimum quad_w_0435 drawn_units {A 2 B 2} {
    pigtail::quad [unit_of m4 name quad_w_0435 w 0.435 nets $pair_nets]
}
refused w_off_grid {pigtail::mirror w 5.002 grid} {
    pigtail::mirror [unit_of m8 name mirror_w_5002 w 5.002 ref_units 1 out_units 2 nets $mirror_nets]
}
refused l_below_minimum {pigtail::cc_pair l 0.125 kit's minimum} {
    pigtail::cc_pair [unit_of m10 name pair_l_0125 l 0.125 nets $pair_nets]
}
drawn l_at_minimum pair_l_013 drawn_units {A 2 B 2} {
    pigtail::cc_pair [unit_of m10 name pair_l_013 l 0.13 nets $pair_nets]
}
refused l_off_grid {pigtail::quad l 0.132 grid} {
    pigtail::quad [unit_of m4 name quad_l_0132 l 0.132 nets $pair_nets]
}
refused nf_odd {pigtail::quad nf 3} {
    pigtail::quad [unit_of m4 name quad_nf_3 nf 3 nets $pair_nets]
}
refused nf_fraction {pigtail::mirror nf 2.5} {
    pigtail::mirror [unit_of m8 name mirror_nf_25 nf 2.5 ref_units 1 out_units 2 nets $mirror_nets]
}

# Unit counts
refused units_0 {pigtail::cc_pair units '0'} {
    pigtail::cc_pair [unit_of m10 name pair_units_0 units 0 nets $pair_nets]
}
refused units_2.5 {pigtail::quad units '2.5'} {
    pigtail::quad [unit_of m4 name quad_units_25 units 2.5 nets $pair_nets]
}
refused ref_units_0 {pigtail::mirror ref_units '0'} {
    pigtail::mirror [unit_of m8 name mirror_ref_0 ref_units 0 out_units 8 nets $mirror_nets]
}
refused table_units_2.5 {pigtail::common_unit m4 units '2.5'} {
    cell_with quad_core {m4 units 2.5 m6 units 2.5}
}

# Pair rows
refused pair_units_3 {pigtail::cc_pair units 3} {
    pigtail::cc_pair [unit_of m10 name pair_units_3 units 3 nets $pair_nets]
}
refused pair_per_row_4_of_6 {pigtail::cc_pair per_row 4} {
    pigtail::cc_pair [unit_of m10 name pair_6_4 units 6 per_row 4 nets $pair_nets]
}
drawn pair_per_row_2_of_6 pair_6_2 drawn_units {A 6 B 6} {
    pigtail::cc_pair [unit_of m10 name pair_6_2 units 6 per_row 2 nets $pair_nets]
}

# Rppd bars
refused rppd_w_below_minimum {pigtail::rppd_string w 0.495 kit's minimum} {
    pigtail::rppd_string {name rppd_w_0495 w 0.495 l 10.0 mode string units 2}
}
drawn rppd_w_at_minimum rppd_w_050 drawn_bars {bar 2} {
    pigtail::rppd_string {name rppd_w_050 w 0.5 l 10.0 mode string units 2}
}
refused rppd_l_below_minimum {pigtail::rppd_string l 0.495 kit's minimum} {
    pigtail::rppd_string {name rppd_l_0495 w 1.0 l 0.495 mode string units 2}
}
refused rppd_l_off_grid {pigtail::rppd_string l 10.003 grid} {
    pigtail::rppd_string {name rppd_l_10003 w 1.0 l 10.003 mode string units 2}
}
refused rppd_units_0 {pigtail::rppd_string units '0'} {
    pigtail::rppd_string {name rppd_units_0 w 1.0 l 10.0 mode string units 0}
}
refused rppd_bits_1 {pigtail::rppd_string bits '1'} {
    pigtail::rppd_string {name rppd_bits_1 w 1.0 l 10.0 mode ladder bits 1}
}
drawn rppd_ladder_5_bits rppd_bits_5 drawn_bars {bar 14} {
    pigtail::rppd_string {name rppd_bits_5 w 1.0 l 10.0 mode ladder bits 5}
}
refused rppd_list_empty {pigtail::rppd_string mode list needs at least one bar} {
    pigtail::rppd_string {name rppd_list_empty w 1.0 l 10.0 mode list bar_nets {}}
}
refused rppd_list_no_bottom {pigtail::rppd_string listed bar needs top and bottom} {
    pigtail::rppd_string {name rppd_list_top w 1.0 l 10.0 mode list bar_nets {{top a}}}
}
refused rppd_list_apart {pigtail: net a has ends on the top side that are not neighbours} {
    pigtail::rppd_string {name rppd_list_apart w 1.0 l 10.0 mode list
        bar_nets {{top a bottom b} {top c bottom d} {top a bottom e}}}
}
drawn rppd_list_3_bars rppd_list_3 drawn_bars {bar 3} {
    pigtail::rppd_string {name rppd_list_3 w 1.0 l 10.0 mode list
        bar_nets {{top a bottom b} {top c bottom d} {top e bottom f}}}
}

# Cap_cmim arrays
set cunit [dict get $table cunit]
refused cmim_w_below_minimum {pigtail::cmim_array w 3.915 below 3.92 um TopMetal1 space} {
    pigtail::cmim_array [dict merge $cunit {name cmim_w_3915 w 3.915 map {ab}}]
}
drawn cmim_w_at_minimum cmim_w_392 drawn_caps {a 1 b 1} {
    pigtail::cmim_array [dict merge $cunit {name cmim_w_392 w 3.92 map {ab}}]
}
refused cmim_l_below_minimum {pigtail::cmim_array l 2.035 below 2.04 um TopMetal1 width} {
    pigtail::cmim_array [dict merge $cunit {name cmim_l_2035 l 2.035 map {ab}}]
}
drawn cmim_l_at_minimum cmim_l_204 drawn_caps {a 1 b 1} {
    pigtail::cmim_array [dict merge $cunit {name cmim_l_204 l 2.04 map {ab}}]
}
refused cmim_l_above_maximum {pigtail::cmim_array l 30.005 kit's maximum} {
    pigtail::cmim_array [dict merge $cunit {name cmim_l_30005 l 30.005 map {ab}}]
}
refused cmim_w_off_grid {pigtail::cmim_array w 5.002 grid} {
    pigtail::cmim_array [dict merge $cunit {name cmim_w_5002 w 5.002 map {ab}}]
}
refused cmim_rows_differ {pigtail::cmim_array rows differ} {
    pigtail::cmim_array [dict merge $cunit {name cmim_rows map {ab a}}]
}
refused cmim_map_digit {pigtail::cmim_array '1'} {
    pigtail::cmim_array [dict merge $cunit {name cmim_digit map {a1}}]
}
refused cmim_map_dummies_only {pigtail::cmim_array no active unit} {
    pigtail::cmim_array [dict merge $cunit {name cmim_dummies map {DD}}]
}
refused cmim_nets_absent_group {pigtail::cmim_array group c} {
    pigtail::cmim_array [dict merge $cunit {name cmim_absent map {ab} nets {c {top x bot y}}}]
}
refused cmim_net_twice {pigtail::cmim_array net x used twice} {
    pigtail::cmim_array [dict merge $cunit {name cmim_twice map {ab} nets {a {top x bot y} b {top x bot z}}}]
}
refused cmim_map_counts {pigtail::cmim_array 6 units of group b asks for 5} {
    pigtail::cmim_array [dict merge $cunit {name cmim_counts map {bab bDb bab} units {a 2 b 5}}]
}
refused cmim_map_group_absent {pigtail::cmim_array 0 units of group c asks for 1} {
    pigtail::cmim_array [dict merge $cunit {name cmim_counts_c map {bab bDb bab} units {a 2 b 6 c 1}}]
}
refused cmim_test_cell_ratio {cmim_array ratioed section one a unit inside four b units} {
    cell_with cmim_array {cratio a 2}
}
drawn cmim_test_cell_coupling cmim_array drawn_caps {c 126 a 1 b 4 D 4} {
    cell_with cmim_array {ccouple units 126}
}
refused cmim_both_plates_dummy {pigtail::cmim_array group c both plates on the dummy net vss} {
    pigtail::cmim_array [dict merge $cunit {name cmim_both_vss map {cc} nets {c {top vss bot vss}}}]
}
drawn cmim_plate_on_dummy_net cmim_plate_vss drawn_caps {c 2} {
    pigtail::cmim_array [dict merge $cunit {name cmim_plate_vss map {cc} nets {c {top s bot vss}}}]
}
drawn cmim_ratio_map cmim_ratio drawn_caps {a 2 b 6 D 1} {
    pigtail::cmim_array [dict merge $cunit {name cmim_ratio map {bab bDb bab}}]
}

# Switch rows
set switch_unit [dict merge [dict remove [dict get $table msn] units] {switch_units 2 inverter_units 1}]
refused switch_leg_twice {pigtail::switch_row leg 0 is listed twice} {
    pigtail::switch_row [dict merge $switch_unit {name switch_twice rows {{t 0} {0 1}}}]
}
refused switch_leg_name {pigtail::switch_row a leg is a bit number or t, got 'x'} {
    pigtail::switch_row [dict merge $switch_unit {name switch_name rows {{t x}}}]
}
refused switch_units_zero {pigtail::switch_row switch_units must be a whole number} {
    pigtail::switch_row [dict merge $switch_unit {name switch_zero switch_units 0 rows {{t 0}}}]
}
refused switch_empty_row {pigtail::switch_row a row has no legs} {
    pigtail::switch_row [dict merge $switch_unit {name switch_empty rows {{t 0} {}}}]
}
refused switch_mixed_units {pigtail: msn and mip differ in type} {
    pigtail::table_switch_row $table msn mip {name switch_mixed rows {{t 0}}}
}

# Hold switches
set hold_unit [dict merge [dict remove [dict get $table hsn] units] {switch_units 8 inverter_units 2}]
refused hold_switch_units_odd {pigtail::hold_switch switch_units must be even 7} {
    pigtail::hold_switch [dict merge $hold_unit {name hold_odd switch_units 7}]
}
refused hold_switch_inverter_zero {pigtail::hold_switch inverter_units must be a whole number} {
    pigtail::hold_switch [dict merge $hold_unit {name hold_zero inverter_units 0}]
}
refused hold_switch_dummy_not_half {pigtail::table_hold_switch hdn has 3 units, not half} {
    cell_with track_hold {hdn units 3}
}

# Rows of a cap_cmim group
refused cmim_rows_unfilled {pigtail::cmim_rows 12 units do not fill rows of 8} {
    pigtail::cmim_rows c 12 8
}
verdict [expr {[pigtail::cmim_rows c 16 8] eq {cccccccc cccccccc} && [pigtail::cmim_rows c 3 8] eq {ccc}}] \
    cmim_rows_filled "([pigtail::cmim_rows c 16 8]; [pigtail::cmim_rows c 3 8])"

# Units of one size with and without source strips are separate cells,
# since only the plain one has its source columns narrowed
set strip_unit [pigtail::unit_cell nmos 2.0 1.0 1 0 1]
set plain_unit [pigtail::unit_cell nmos 2.0 1.0 1 0 0]
verdict [expr {$strip_unit ne $plain_unit}] unit_strips_own_cell "($strip_unit against $plain_unit)"

puts "refusals: finished $cases cases"
quit -noprompt
