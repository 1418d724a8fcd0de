#!/usr/bin/env tclsh
# Net contribution study on planted netlists
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source sizing/parasitics.tcl
source tests/common.tcl

set cases tests/cases/parasitics
set work build/tests/parasitics
file delete -force $work
file mkdir $work $cases

# Write a planted run folder; each file says that this script writes it
proc plant {name deck cells} {
    global cases
    set folder [file join $cases $name]
    file mkdir $folder
    set note "* test input for tests/test_parasitics.tcl, which writes it on every run"
    set lines [split $deck \n]
    set deck [join [linsert $lines 1 $note] \n]
    foreach file {run.sp cells.spice .spiceinit} text [list $deck "$note\n$cells" "$note\nset num_threads=1\n"] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

# Run the study as a program on a planted folder: exit status and output
proc study {name cell args} {
    global cases work
    set code [catch {exec tclsh sizing/parasitics.tcl --run [file join $cases $name] $cell \
        --out [file join $work $name] {*}$args 2>@1} output]
    return [list $code $output]
}

# Rows of a study's CSV as dicts
proc table {name} {
    global work
    set handle [open [file join $work $name contributions.csv] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set header [csv::split [lindex $lines 0]]
    return [lmap line [lrange $lines 1 end] {
        set row {}
        foreach key $header value [csv::split $line] {dict set row $key $value}
        set row
    }]
}

# The row of one kind and target
proc row_of {rows kind target} {
    foreach row $rows {
        if {[dict get $row kind] eq $kind && [dict get $row target] eq $target} {return $row}
    }
    error "no row $kind $target"
}

# True when the rows run from the largest change of a figure down
proc sorted_down {rows figure} {
    set last Inf
    foreach row $rows {
        set size [expr {abs([dict get $row ${figure}_change])}]
        if {$size > $last} {return 0}
        set last $size
    }
    return 1
}

# Complex arithmetic on {re im}
proc c+ {x y} {list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]}
proc c* {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}
proc c/ {x y} {
    lassign $y c d
    set n [expr {$c * $c + $d * $d}]
    c* $x [list [expr {$c / $n}] [expr {-$d / $n}]]
}
proc cabs {x} {expr {hypot([lindex $x 0], [lindex $x 1])}}

# Planted values: source through rs into a; a couples to b through cc; b is
# loaded by rl and by cg to ground; each net has a piece resistor rp
set rs 1000.0
set rl 1000.0
set rp 1.0
set cc 1e-12
set cg 0.5e-12
set f 1e8
set deck_head "* planted coupling
.include cells.spice
Vin src 0 dc 0 ac 1
Rs src a [expr {$rs}]
Rl b 0 [expr {$rl}]
"
set deck_ac "ac lin 1 $f $f
let mag_a = mag(v(a))
let phase_a_deg = 180 / pi * cph(v(a))
let vb = mag(v(b))
"
set deck "$deck_head\nXdut a b planted\n.control\n${deck_ac}print mag_a phase_a_deg\n.endc\n.end\n"
set cells "* planted extraction
.subckt planted a b
Ra a a__1 $rp
Rb b__1 b $rp
Cw0 a__1 b__1 $cc
Cw1 b__1 0 $cg
.ends planted
"
plant coupling $deck $cells

# Hand calculation: v(a) over the source is Z / (rs + Z), with Z the path
# through a's piece and the coupling into b__1, where cg parallels b's piece
# and rl; without the coupling v(a) is 1
set w [expr {2 * acos(-1) * $f}]
set coupling [list 0.0 [expr {-1 / ($w * $cc)}]]
set tail [list [expr {$rp + $rl}] 0.0]
set load [c/ $tail [c+ {1.0 0.0} [c* $tail [list 0.0 [expr {$w * $cg}]]]]]
set z [c+ [c+ [list $rp 0.0] $coupling] $load]
set mag_a [cabs [c/ $z [c+ [list $rs 0.0] $z]]]
set expected [expr {1.0 - $mag_a}]

# Case 1: one known coupling
set cell [parasitics::read_cell $cases/coupling/cells.spice planted]
set pairs [parasitics::pair_totals $cell]
set nets [parasitics::net_totals $cell]
verdict [expr {[dict keys $pairs] eq {{a b}} && abs([dict get $pairs {a b}] - 1000) < 1e-6
    && abs([dict get $nets b c_ff] - 1500) < 1e-6}] coupling_totals \
    "(pairs $pairs, net b [format %.1f [dict get $nets b c_ff]] fF)"
lassign [study coupling planted --figures mag_a,phase_a_deg] code output
verdict [expr {!$code}] coupling_runs [expr {$code ? "($output)" : ""}]
if {!$code} {
    set rows [table coupling]
    set pair [row_of $rows delete_pair "a b"]
    set change [dict get $pair mag_a_change]
    verdict [expr {$change > 0 && abs($change / $expected - 1) < 0.1}] coupling_change \
        [format "(change of mag_a %.6g, hand %.6g)" $change $expected]
    verdict [expr {[dict get [lindex $rows 0] kind] ne "short_r" && [sorted_down $rows mag_a]}] coupling_sorted
}

# Case 2: two couplings of unequal size, in both orders in the netlist
set deck2 "$deck_head\nRlc c 0 [expr {$rl}]\nXdut a b c planted\n.control\n${deck_ac}print mag_a phase_a_deg\n.endc\n.end\n"
set large "Cw0 a__1 b__1 1e-12"
set small "Cw1 a__1 c 0.3e-12"
foreach order {large_first small_first} couplings [list [list $large $small] [list $small $large]] {
    plant $order $deck2 ".subckt planted a b c\nRa a a__1 $rp\nRb b__1 b $rp\n[join $couplings \n]\n.ends planted\n"
    lassign [study $order planted --figures mag_a] code output
    if {$code} {
        verdict 0 two_$order "($output)"
        continue
    }
    set rows [table $order]
    set kinds [lmap row $rows {if {[dict get $row kind] ne "delete_pair"} continue; dict get $row target}]
    set noted [string match "*net c has no resistor*" $output]
    verdict [expr {$kinds eq {{a b} {a c}} && [sorted_down $rows mag_a] && $noted}] two_$order "(pairs in order: $kinds)"
}
set small_row [dict create kind delete_pair target {a c} changes {mag_a 0.02}]
set large_row [dict create kind delete_pair target {a b} changes {mag_a -0.09}]
set first [lmap order [list [list $small_row $large_row] [list $large_row $small_row]] {
    dict get [lindex [parasitics::sort_rows $order mag_a] 0] target
}]
verdict [expr {$first eq {{a b} {a b}}}] sort_by_size "(first in each order: $first)"

# Case 3: missing, garbled and wrong inputs
plant no_netlist $deck $cells
file delete $cases/no_netlist/cells.spice
lassign [study no_netlist planted] code output
verdict [expr {$code && [string match "*no_netlist/cells.spice*missing*" $output]}] netlist_missing
plant garbled_line $deck [string map [list "Cw1 b__1 0" "Lw1 b__1 0"] $cells]
lassign [study garbled_line planted] code output
verdict [expr {$code && [string match "*garbled_line/cells.spice line 7*" $output]}] netlist_garbled_line
plant garbled_value $deck [string map [list "Cw0 a__1 b__1 $cc" "Cw0 a__1 b__1 1e-12x2"] $cells]
lassign [study garbled_value planted] code output
verdict [expr {$code && [string match "*Cw0*garbled_value/cells.spice*not a number*" $output]}] netlist_garbled_value
lassign [study coupling absent] code output
verdict [expr {$code && [string match "*no subcircuit absent in*coupling/cells.spice*" $output]}] cell_missing
plant continued $deck [string map [list "Cw0 a__1 b__1 $cc" "Cw0 a__1 b__1\n+ $cc"] $cells]
set cell [parasitics::read_cell $cases/continued/cells.spice planted]
verdict [expr {abs([dict get [parasitics::pair_totals $cell] {a b}] - 1000) < 1e-6
    && [parasitics::variant $cell none {}] eq [spice::read_file $cases/continued/cells.spice]}] netlist_continued

# Case 4: a variant that fails, prints an error or lacks a figure
set failing [dict create \
    variant_exit "print mag_a phase_a_deg\nif vb < 0.01\n  quit 3\nend" \
    variant_error "print mag_a phase_a_deg\nif vb < 0.01\n  echo Error: planted failure\nend" \
    variant_missing_figure "print mag_a\nif vb > 0.01\n  print phase_a_deg\nend"]
dict for {name control} $failing {
    plant $name "$deck_head\nXdut a b planted\n.control\n$deck_ac$control\n.endc\n.end\n" $cells
    lassign [study $name planted --figures mag_a,phase_a_deg] code output
    set named [regexp {runs/0\d\d_delete_} $output]
    set table_left [file exists [file join $work $name contributions.csv]]
    verdict [expr {$code && $named && !$table_left}] $name "([lindex [split $output \n] end-1])"
}

# Case 5: the net of a node
set names {outn__label2xt27 outn in__label1xn114 in vss vss a__b__c a OUTN__x outn net_n0_74_134_515 net_n0_74_134_515}
set wrong {}
foreach {node net} $names {
    if {[parasitics::net_of $node] ne $net} {lappend wrong "$node -> [parasitics::net_of $node]"}
}
verdict [expr {[llength $wrong] == 0}] net_of_node [expr {[llength $wrong] ? "($wrong)" : ""}]
verdict [fails {parasitics::net_of __x}] net_of_no_name
finish
