# Schematic of vva_tile
source [file join [file dirname [info script]] netlist.tcl]

# Input network, then two baluns with crossed outputs, each with its own
# bias cell; the sizing study drives this core's vb5 from an ideal source
subckt vva_core "in outp outn vctrl vb5 vdd vss" [list \
    "XN in g vcm vdd vss input_bias" \
    "XA g vcm outp outn nba vdd vss balun" \
    "XB g vcm outn outp nbb vdd vss balun" \
    "XBA vb5 nba vdd vss bias" \
    "XBB vctrl nbb vdd vss bias"]

# Tile: the core with balun A's VB5 from the trim DAC
subckt vva_tile "in outp outn vctrl trim0 trim1 trim2 trim3 trim4 vdd vss" [list \
    "XC in outp outn vctrl vb5 vdd vss vva_core" \
    "XT trim0 trim1 trim2 trim3 trim4 vb5 vdd vss trim_dac"]
