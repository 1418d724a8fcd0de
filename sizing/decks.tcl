# Study decks of the balun and the tile
# Source after sizing/ngspice.tcl.

namespace eval decks {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The specification's corners, and the crossings that its ranges allow
    variable conditions {
        tt        {process tt temp 27  vdd 1.2  passive typ}
        ss        {process ss temp 85  vdd 1.2  passive wcs}
        ff        {process ff temp -40 vdd 1.2  passive bcs}
        ss_cold   {process ss temp -40 vdd 1.14 passive wcs}
        ff_hot    {process ff temp 85  vdd 1.14 passive bcs}
        ss_bcs    {process ss temp -40 vdd 1.14 passive bcs}
        ff_wcs    {process ff temp 85  vdd 1.2  passive wcs}
    }

    # Output load of the specification, and the allowance for the detector
    # input and the wiring on each output until the tile is extracted
    variable load 200e-15
    variable allowance 70e-15

    # Control voltages at 1.2 V; both scale with vdd
    variable control_full 0.7
}

# Settings of a named condition
proc decks::condition {name} {
    variable conditions
    if {![dict exists $conditions $name]} {
        error "decks: no condition '$name' (known: [dict keys $conditions])"
    }
    return [dict get $conditions $name]
}

# Model, temperature and supply lines of a condition; mismatch adds the
# kit's mismatch sections
proc decks::header {name {mismatch 0}} {
    set c [condition $name]
    set suffix [expr {$mismatch ? "_mismatch" : ""}]
    set process [dict get $c process]
    set passive [dict get $c passive]
    return [join [list \
        ".lib cornerMOSlv.lib mos_$process$suffix" \
        ".lib cornerRES.lib res_$passive$suffix" \
        ".lib cornerCAP.lib cap_$passive$suffix" \
        ".temp [dict get $c temp]" \
        ".param vdd=[dict get $c vdd]"] \n]
}

# Control voltage for a fraction of full scale, ratiometric to vdd
proc decks::control {name fraction} {
    variable control_full
    set vdd [dict get [condition $name] vdd]
    return [expr {$fraction * $control_full * $vdd / 1.2}]
}

# Subcircuits written by the schematic scripts from a size table
proc decks::netlists {cells {sizes_file ""}} {
    variable root
    global env
    set saved [expr {[info exists env(PIGTAIL_SIZES)] ? $env(PIGTAIL_SIZES) : ""}]
    if {$sizes_file ne ""} {set env(PIGTAIL_SIZES) [file normalize $sizes_file]}
    set text ""
    set status [catch {
        foreach cell $cells {
            append text [exec tclsh [file join $root schematic $cell.tcl]] \n
        }
    } message]
    if {$saved ne ""} {set env(PIGTAIL_SIZES) $saved} else {unset -nocomplain env(PIGTAIL_SIZES)}
    if {$status} {error "decks: schematic failed: $message"}
    return $text
}

# Source, supply and loads shared by both benches
proc decks::frame {} {
    variable load
    variable allowance
    return [join [list \
        "Vdd vdd 0 {vdd}" \
        "Vss vss 0 0" \
        "Vsrc src 0 dc 0 ac 1" \
        "Rsrc src in 50" \
        "Cloadp outp 0 [expr {$load + $allowance}]" \
        "Cloadn outn 0 [expr {$load + $allowance}]"] \n]
}

# One balun with its bias cell and the input network, control at a
# fraction of full scale, with extra deck lines where given. Device paths:
# xa.xm4, xa.xm9, xba.xmvi, xn.
proc decks::balun {name fraction control {sizes_file ""} {mismatch 0} {extra {}}} {
    set cells [netlists {input_bias balun bias} $sizes_file]
    return [join [list \
        "* balun alone, [string map {\n " "} [condition $name]]" \
        [header $name $mismatch] \
        $cells \
        [frame] \
        "Vctl ctl 0 [control $name $fraction]" \
        "XN in g vcm vdd vss input_bias" \
        "XA g vcm outp outn nba vdd vss balun" \
        "XBA ctl nba vdd vss bias" \
        {*}$extra \
        ".control" $control ".endc" ".end"] \n]
}

# The tile: two baluns, VB5 and vctrl as fractions of full scale. Device
# paths: x1.xa.xm4 for balun A, x1.xb.xm4 for balun B.
proc decks::tile {name vb5_fraction vctrl_fraction control {sizes_file ""} {mismatch 0}} {
    set cells [netlists {input_bias balun bias vva_tile} $sizes_file]
    return [join [list \
        "* tile, [string map {\n " "} [condition $name]]" \
        [header $name $mismatch] \
        $cells \
        [frame] \
        "Vvb5 vb5 0 [control $name $vb5_fraction]" \
        "Vvctrl vctrl 0 [control $name $vctrl_fraction]" \
        "X1 in outp outn vctrl vb5 vdd vss vva_core" \
        ".control" $control ".endc" ".end"] \n]
}

# Operating-point vector of one device instance, such as xa.xm4 gm
proc decks::op {path quantity} {
    return "@n.$path.nsg13_lv_nmos\[$quantity\]"
}

proc decks::op_p {path quantity} {
    return "@n.$path.nsg13_lv_pmos\[$quantity\]"
}
