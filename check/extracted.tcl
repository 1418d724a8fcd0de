# Extracted netlist reading and drain capacitance from drawn sizes
# Source this file; it defines the namespace extracted.

namespace eval extracted {
    # Junction and overlap parameters of sg13_lv_nmos at tt, from the kit's
    # sg13g2_moslv_parm.lib (JUNCAP2 bottom, STI edge and gate edge; overlap
    # length with pre_layout = 0, as signoff sets it on extracted devices)
    variable nmos {
        cjorbot 9.7636e-4 vbirbot 0.70829 pbot 0.31309
        cjorsti 2.5279e-11 vbirsti 0.79368 psti 0.27362
        cjorgat 3e-11 vbirgat 2.0 pgat 0.5424
        toxovo 2.2404e-9 lov 2.0423e-8
    }
    variable epsilon_ox 3.4531e-11
}

# Read a flat extracted subcircuit: devices, resistors and capacitors.
# A line that is none of these stops with an error.
proc extracted::read {path cell} {
    if {![file readable $path]} {error "extracted netlist $path is missing"}
    set handle [open $path r]
    set text [string map [list "\n+" " "] [::read $handle]]
    close $handle

    set inside 0
    set found 0
    set devices {}
    set capacitors {}
    set resistors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {set found 1; set ports [lrange $words 2 end]}
            continue
        }
        if {$head eq ".ends"} {set inside 0; continue}
        if {!$inside} continue
        switch -glob -- $head {
            x* {
                if {[llength $words] < 6} {error "short device line in $path: $line"}
                set params [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
                        error "unreadable parameter '$word' in $path: $line"
                    }
                    dict set params $key [number $value]
                }
                lappend devices [dict create name [lindex $words 0] \
                    d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
                    model [lindex $words 5] params $params]
            }
            c* {
                if {[llength $words] != 4} {error "unreadable capacitor in $path: $line"}
                lappend capacitors [list [lindex $words 1] [lindex $words 2] [number [lindex $words 3]]]
            }
            r* {
                if {[llength $words] != 4} {error "unreadable resistor in $path: $line"}
                lappend resistors [list [lindex $words 1] [lindex $words 2] [number [lindex $words 3]]]
            }
            default {error "unexpected line in $path: $line"}
        }
    }
    if {!$found} {error "no subcircuit $cell in $path"}
    if {[llength $devices] == 0} {error "subcircuit $cell in $path has no device"}
    return [dict create ports $ports devices $devices capacitors $capacitors resistors $resistors]
}

# A SPICE number with an optional scale suffix
proc extracted::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {set value [expr {$value * [dict get $scales [string tolower $suffix]]}]}
    return $value
}

# A node belongs to a net when it is the net or one of its pieces (NET__*)
proc extracted::on_net {node net} {
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# Drain junction, overlap and wiring capacitance of a net (fF), with every
# other net taken as AC ground, at reverse bias vr on the junctions
proc extracted::drain_cap {netlist net vr} {
    variable nmos
    variable epsilon_ox
    set p $nmos
    set bottom 0.0
    set edge 0.0
    set gate_edge 0.0
    set overlap_width 0.0
    set terminals 0
    foreach device [dict get $netlist devices] {
        if {![string match sg13_lv_nmos [dict get $device model]]} {
            error "drain_cap knows only sg13_lv_nmos, found [dict get $device model]"
        }
        set params [dict get $device params]
        set w [dict get $params w]
        foreach side {d s} area {ad as} perimeter {pd ps} {
            if {![on_net [dict get $device $side] $net]} continue
            incr terminals
            set a [dict get $params $area]
            set pe [dict get $params $perimeter]
            set bottom [expr {$bottom + $a}]
            set edge [expr {$edge + max(0.0, $pe - $w)}]
            set gate_edge [expr {$gate_edge + $w}]
            set overlap_width [expr {$overlap_width + $w}]
        }
    }
    if {$terminals == 0} {error "no device terminal on net $net"}

    set c_bottom [expr {[dict get $p cjorbot] * $bottom * pow(1 + $vr / [dict get $p vbirbot], -[dict get $p pbot])}]
    set c_edge [expr {[dict get $p cjorsti] * $edge * pow(1 + $vr / [dict get $p vbirsti], -[dict get $p psti])}]
    set c_gate_edge [expr {[dict get $p cjorgat] * $gate_edge * pow(1 + $vr / [dict get $p vbirgat], -[dict get $p pgat])}]
    set c_overlap [expr {$epsilon_ox / [dict get $p toxovo] * [dict get $p lov] * $overlap_width}]

    set c_wiring 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        if {[on_net $a $net] != [on_net $b $net]} {
            set c_wiring [expr {$c_wiring + $value}]
        }
    }
    set total [expr {($c_bottom + $c_edge + $c_gate_edge + $c_overlap + $c_wiring) * 1e15}]
    return [dict create total_ff $total terminals $terminals \
        junction_ff [expr {($c_bottom + $c_edge + $c_gate_edge) * 1e15}] \
        overlap_ff [expr {$c_overlap * 1e15}] wiring_ff [expr {$c_wiring * 1e15}]]
}

# Relative agreement of a figure with its expected value
proc extracted::agrees {measured expected tolerance} {
    if {![string is double -strict $measured] || ![string is double -strict $expected]} {
        error "agrees: not a number ($measured, $expected)"
    }
    if {$expected == 0} {error "agrees: expected value is zero"}
    return [expr {abs($measured - $expected) <= $tolerance * abs($expected)}]
}
