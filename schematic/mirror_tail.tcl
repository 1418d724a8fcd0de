# Schematic of mirror_tail
source [file join [file dirname [info script]] netlist.tcl]

# Tail mirror of one balun as the balun draws it, with the balun's net
# names: the reference current enters the replica's drain nb, M9 sits under
# the replica on y, and M8's drain is the tail node s
subckt mirror_tail "nb s vref y vss" [list \
    [mos MR nb vref y vss mrep] \
    [mos M9 y nb vss vss m9] \
    [mos M8 s nb vss vss m8]]
