# Schematic of vva_tile
source [file join [file dirname [info script]] netlist.tcl]

# Input network, then two baluns with crossed outputs, each with its own
# bias cell
subckt vva_tile "in outp outn vctrl vb5 vdd vss" [list \
    "XN in g vcm vdd vss input_bias" \
    "XA g vcm outp outn nba vdd vss balun" \
    "XB g vcm outn outp nbb vdd vss balun" \
    "XBA vb5 vcm nba vdd vss bias" \
    "XBB vctrl vcm nbb vdd vss bias"]
