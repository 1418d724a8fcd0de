# Schematic of track_hold
source [file join [file dirname [info script]] netlist.tcl]

# Clock inverter and the buffer after it
set body [list \
    [mos IN sample_n sample vss vss hin] \
    [mos IP sample_n sample vdd vdd hip] \
    [mos BN sample_d sample_n vss vss hbn] \
    [mos BP sample_d sample_n vdd vdd hbp]]

# Transmission gate from det_out to det_held
lappend body \
    [mos SN det_held sample det_out vss hsn] \
    [mos SP det_held sample_n det_out vdd hsp]

# Half-size dummies on det_held, each turning on after its switch has
# turned off: the PMOS dummy waits for the buffer, since the PMOS switch
# turns off one inverter after the NMOS switch
lappend body \
    [mos DN det_held sample_n det_held vss hdn] \
    [mos DP det_held sample_d det_held vdd hdp]

# Hold capacitor
set body [concat $body [cmim CH det_held vss hch [dict get $sizes hch units]]]

subckt track_hold "det_out sample det_held vdd vss" $body
