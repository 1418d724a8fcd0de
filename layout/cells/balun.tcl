# Cell balun: one active balun of the tile
set route {}

# Draw the parts: the tail mirror with its replica as the test cell
# mirror_tail draws them
draw_tail_mirror $sizes $parts balun_tail

pigtail::table_quad $sizes m5 m7 [dict merge [dict get $parts aux] {
    name balun_aux
    nets {
        A {g vref d vdd s s}
        B {g in   d vdd s s}
    }
}]
pigtail::guard_ring {name balun_aux}

pigtail::table_quad $sizes m4 m6 [dict merge [dict get $parts main] {
    name balun_main
    nets {
        A {g in   d outn s s}
        B {g vref d outp s s}
    }
}]
pigtail::guard_ring {name balun_main}

# The load's source is the output, so it takes the inner (drain-side) columns
set load [pigtail::common_unit $sizes {m10 m11} {type w l nf units}]
pigtail::cc_pair [dict merge $load [dict get $parts load] {
    name balun_load
    nets {
        A {g gp d outp s vdd}
        B {g gn d outn s vdd}
    }
}]
pigtail::guard_ring {name balun_load}

# RD4 of each load, gn end on the left and gp end on the right, vdd between
set bars [dict get $sizes rd4 bars]
pigtail::rppd_string [dict merge [dict get $sizes rd4] [list name balun_rd4 mode string units [expr {2 * $bars}]]]
pigtail::guard_ring {name balun_rd4}

# Mirror gate decoupling, top plate on nb, in rows of at most eight units
set cnb_units [dict get $sizes cnb units]
pigtail::cmim_array [dict merge [dict filter [dict get $sizes cnb] key w l] [list \
    name balun_cnb map [pigtail::cmim_rows c $cnb_units 8] \
    nets {c {top nb bot vss}} units [list c $cnb_units]]]
pigtail::guard_ring {name balun_cnb}
set parts {{balun_cnb cnb}}

# Tail node capacitance, in units of its own size
set cs_units [dict get $sizes cs units]
if {$cs_units > 0} {
    pigtail::cmim_array [dict merge [dict filter [dict get $sizes cs] key w l] [list \
        name balun_cs map [list [string repeat c $cs_units]] \
        nets {c {top s bot vss}} units [list c $cs_units]]]
    pigtail::guard_ring {name balun_cs}
    lappend parts {balun_cs cs}
}
lappend parts {balun_tail_array tail} {balun_aux aux} {balun_tail_replica replica} {balun_main main} {balun_load load}

# Gate-source capacitor of each load, top plate on the gate
set cg_units [dict get $sizes cg units]
foreach side {n p} {
    pigtail::cmim_array [dict merge [dict filter [dict get $sizes cg] key w l] [list \
        name balun_cg$side map [list [string repeat g $cg_units]] \
        nets [list g [list top g$side bot out$side]] units [list g $cg_units]]]
    pigtail::guard_ring [list name balun_cg$side]
}

# Stack the parts and tie their substrate rings together
pigtail::new_cell balun
set placed [pigtail::stack_parts balun $parts $route]
foreach part $placed {set part_of([dict get $part instance]) $part}
pigtail::bridge_stack $placed {-6.0 6.0} $route

# Place the gate-source capacitors side by side over the loads, the n one
# as drawn and the p one mirrored, so that each top plate leaves towards
# its gate bus and each bottom plate towards its output spine; RD4 goes
# above them
set gap [dict get [pigtail::compose_params $route] part_gap]
set spread 2.4
set load_top [lindex [dict get $part_of(load) extent] 3]
set clear [expr {$spread + [dict get [pigtail::compose_params $route] pad_w] / 2.0 + 0.9}]
lassign [pigtail::cell_extent balun_cgn] x1 y1 x2 y2
set cg(n) [pigtail::place_part balun balun_cgn cgn [pigtail::snap [expr {-$clear - $x2}]] \
    [pigtail::snap [expr {$load_top + $gap - $y1}]]]
lassign [pigtail::cell_extent balun_cgp] x1 y1 x2 y2
set cg(p) [pigtail::place_part balun balun_cgp cgp [pigtail::snap [expr {$clear + $x2}]] \
    [pigtail::snap [expr {$load_top + $gap - $y1}]] h]
foreach side {n p} x {-6.0 6.0} {
    pigtail::bridge_rings $part_of(load) $cg($side) [list $x] $route
}
set cg_top [lindex [dict get $cg(n) extent] 3]
lassign [pigtail::cell_extent balun_rd4] x1 y1 x2 y2
set rd4 [pigtail::place_part balun balun_rd4 rd4 0 [pigtail::snap [expr {$cg_top + $gap - $y1}]]]
lappend placed $cg(n) $cg(p) $rd4
set tail $part_of(tail)
set replica $part_of(replica)
set aux $part_of(aux)
set main $part_of(main)
set load $part_of(load)

# Tail node: a Metal5 plate from the auxiliary pair's source tracks to
# the main pair's lower one, risen at many points, because a few ohms
# between the pairs' sources upsets their balance at 1 GHz. M8, a current
# source, and Cs join it on a bus.
set main_s [lindex [lsort -real -index 4 [pigtail::part_pins $main s]] 0]
set plate [pigtail::plate_xs $aux 1.2]
pigtail::spine $plate [concat [pigtail::part_pins $aux s] [list $main_s]] $route

# Ground: a Metal5 plate over the tail mirror's array, as in mirror_tail
set ground [tail_ground $tail $route]

# Outputs: one spine on each side of the axis, drawn alike, from the main
# pair's drain tracks over the loads to the gate-source capacitors' bottom
# plate tracks, which are run on Metal4 to under the spine
set ys {}
foreach net {outn outp} {
    foreach part [list $main $load] {
        foreach pin [pigtail::part_pins $part $net] {
            lappend ys [expr {([lindex $pin 4] + [lindex $pin 6]) / 2.0}]
        }
    }
}
set half [expr {[dict get [pigtail::compose_params $route] pad_w] / 2.0}]
set low [expr {[tcl::mathfunc::min {*}$ys] - $half}]
foreach net {outn outp} x [list -$spread $spread] side {n p} {
    set pin [lindex [pigtail::part_pins $cg($side) $net] 0]
    lassign $pin name layer exit px1 py1 px2 py2
    set reach [expr {$x < 0 ? $x + $half + 0.1 : $x - $half - 0.1}]
    if {$x < 0} {set px2 $reach} else {set px1 $reach}
    pigtail::rect metal4 $px1 $py1 $px2 $py2
    set high [expr {($py1 + $py2) / 2.0 + $half}]
    pigtail::spine $x [concat [pigtail::part_pins $main $net] [pigtail::part_pins $load $net] \
        [list [list $name $layer $exit $px1 $py1 $px2 $py2]]] $route $low $high
    pigtail::label_box $net metal5 [list [expr {$x - $half}] [expr {$high - 0.6}] [expr {$x + $half}] $high]
}

# Load gates to their RD4 ends, one on each side
set top_tap t[expr {2 * $bars}]
set middle_tap t$bars
set gn_bus [pigtail::bus $placed left 0 [concat [pigtail::part_pins $load gn] \
    [pigtail::part_pins $cg(n) gn] [pigtail::part_pins $rd4 t0]] $route]
set gp_bus [pigtail::bus $placed right 0 [concat [pigtail::part_pins $load gp] \
    [pigtail::part_pins $cg(p) gp] [pigtail::part_pins $rd4 $top_tap]] $route]

# Gate buses and the supply
set in_bus [pigtail::bus $placed left 1 [concat [pigtail::part_pins $main in] [pigtail::part_pins $aux in]] $route]
set vref_bus [pigtail::bus $placed right 1 [concat [pigtail::part_pins $main vref] \
    [pigtail::part_pins $replica vref] [pigtail::part_pins $aux vref]] $route]
set vdd_bus [pigtail::bus $placed right 2 [concat [pigtail::part_pins $aux vdd] \
    [pigtail::part_pins $load vdd] [pigtail::part_pins $rd4 $middle_tap]] $route]

# Mirror gate: the array's gates, the replica's drain and the decoupling
set nb_bus [pigtail::bus $placed left 2 [concat [pigtail::part_pins $part_of(cnb) nb] \
    [pigtail::part_pins $tail nb] [pigtail::part_pins $replica nb]] $route]

# M9's drain to the replica's source
pigtail::bus $placed right 3 [concat [pigtail::part_pins $tail y] [pigtail::part_pins $replica y]] $route

# M8's drain and the tail capacitor to the plate, at the auxiliary pair's
# lower source track
set aux_s [lindex [lsort -real -index 4 [pigtail::part_pins $aux s]] 0]
set s_pins [concat [pigtail::part_pins $tail s] [list $aux_s]]
if {$cs_units > 0} {set s_pins [concat [pigtail::part_pins $part_of(cs) s] $s_pins]}
pigtail::bus $placed left 3 $s_pins $route

# Label the ports on their buses, and ground on its plate
pigtail::label_buses [list in $in_bus vref $vref_bus vdd $vdd_bus nb $nb_bus] $route
pigtail::label_box vss metal5 $ground
select clear
