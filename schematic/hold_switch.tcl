# Schematic of hold_switch
source [file join [file dirname [info script]] netlist.tcl]

# NMOS halves of the clock inverter and buffer, switch and dummy
subckt hold_switch "det_held det_out sample sample_d sample_n vss" [list \
    [mos IN sample_n sample vss vss hin] \
    [mos BN sample_d sample_n vss vss hbn] \
    [mos SN det_held sample det_out vss hsn] \
    [mos DN det_held sample_n det_held vss hdn]]
