# Schematic of detector
source [file join [file dirname [info script]] netlist.tcl]

# Bias: a beta multiplier whose current follows absolute temperature over
# its rppd resistor, so that the gains below hold over corners
set body [list \
    [mos MA ng ng vss vss dma] \
    [mos MK pg ng ns vss dmk] \
    [mos PA pg pg vdd vdd dpa] \
    [mos PB ng pg vdd vdd dpb]]
set body [concat $body [rppd_series RS ns vss vss drs]]

# Start-up and enable: the sense inverter runs from det_en, so that a
# disabled detector draws nothing
lappend body \
    [mos SP su ng det_en vdd dsp] \
    [mos SN su ng vss vss dsn] \
    [mos SU pg su vss vss dsu] \
    [mos EN pg det_en vdd vdd den]

# Tails, mirrored from the bias
lappend body \
    [mos T1A s1a ng vss vss dt1] \
    [mos T1B s1b ng vss vss dt1] \
    [mos T2A s2a ng vss vss dt2] \
    [mos T2B s2b ng vss vss dt2] \
    [mos T3A s3a ng vss vss dt3] \
    [mos T3B s3b ng vss vss dt3] \
    [mos TS ss ng vss vss dts] \
    [mos TO to ng vss vss dto] \
    [mos T6 det_out ng vss vss dt6]

# Preamplifier: three stages with rppd loads, each with its sources split
# by a resistor that a capacitor bypasses at the tone, so that the chain's
# gain at DC, which amplifies the input pairs' offsets, stays small
lappend body \
    [mos M1A an outp s1a vss dm1] \
    [mos M1B ap outn s1b vss dm1] \
    [mos M2A bn ap s2a vss dm2] \
    [mos M2B bp an s2b vss dm2] \
    [mos M3A pn bp s3a vss dm3] \
    [mos M3B pp bn s3b vss dm3]
foreach stage {1 2 3} {
    set body [concat $body [rppd_series RD$stage s${stage}a s${stage}b vss drd] \
        [cmim CD$stage s${stage}a s${stage}b dcd [dict get $sizes dcd units]]]
}
set body [concat $body \
    [rppd_series RL1A vdd an vss drl1] [rppd_series RL1B vdd ap vss drl1] \
    [rppd_series RL2A vdd bn vss drl2] [rppd_series RL2B vdd bp vss drl2] \
    [rppd_series RL3A vdd pn vss drl3] [rppd_series RL3B vdd pp vss drl3] \
    [rppd_series RCA pn pcm vss drcm] [rppd_series RCB pp pcm vss drcm]]

# Square-law rectifier against its replica on one sink, each with its
# load and filter capacitor
lappend body \
    [mos QA rect pp ss vss dq] \
    [mos QB rect pn ss vss dq] \
    [mos QR rref pcm ss vss dqr]
set body [concat $body \
    [rppd_series RRA vdd rect vss drr] [rppd_series RRB vdd rref vss drr] \
    [cmim CFA rect vss dcf [dict get $sizes dcf units]] \
    [cmim CFB rref vss dcf [dict get $sizes dcf units]]]

# DC gain stage: a two-stage amplifier holding rect on rref through R2,
# with R3 setting the output's level at no residual
lappend body \
    [mos O1A o1n rect to vss do1] \
    [mos O1B o1 rref to vss do1] \
    [mos O3A o1n o1n vdd vdd dpo] \
    [mos O3B o1 o1n vdd vdd dpo] \
    [mos O5 det_out o1 vdd vdd dp5]
set body [concat $body \
    [cmim CM o1 mz cunit [dict get $sizes dcm units]] \
    [rppd_series RZ mz det_out vss drz] \
    [rppd_series R2 det_out rect vss dr2] \
    [rppd_series R3 vdd rect vss dr3]]

subckt detector "outp outn det_en det_out vdd vss" $body
