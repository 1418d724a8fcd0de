# Sizing targets of the balun and its bias cell
# sizing/study.tcl reads these and writes sizing/sizes.tcl.

set targets [dict create]

# Supply and signal
dict set targets vdd 1.2
dict set targets frequency 1e9
dict set targets control 0.7

# Specification rows that the study reads from the locked limits file;
# the gm/ID limit is the one in sizing/gmid_check.tcl
dict set targets limits_file signoff/vva.limits.toml

# Architecture budgets
dict set targets budget {
    max_gain_db -4
    coupling_loss_db 0.5
    bandwidth_ss_ghz 2.5
    phase_error_deg 2.5
    imbalance_db 0.3
    supply_current_ff_ma 7
    balun_current_ma 2.8
    tail_margin_v 0.1
    output_margin_v 0.15
    gds_id_tail 0.2
}

# Tail current and mirror ratios; the balun draws I8 (1 + 1/8 + 1/16)
dict set targets tail_current 2.3e-3
dict set targets tail_ratio 8
dict set targets bias_ratio 2

# Common mode from equal rppd bars, vdd * bottom / (top + bottom)
dict set targets cm_bars {top 1 bottom 2}

# Margin held above the gm/ID row when picking current densities
dict set targets gmid_margin 0.3

# Operating points assumed before the first simulation (V)
dict set targets guess {vs 0.29 vout 0.66 vsrc 0.24}

# Units: finger width (um), length (um), fingers of a unit, units. The
# auxiliary unit is narrow so that M5 and M7 both come in even counts,
# since their quad draws each device as two diagonal halves.
dict set targets units {
    main {w 4.0 l 0.13 units 2}
    aux  {w 2.0 l 0.13 nf 2 units 4}
    load {w 5.0 l 0.13 units 2}
    tail {w 5.0 l 1.0 units 16 gmid 8.5}
    replica {w 4.0 l 0.13 units 1}
    vtoi {w 5.0 l 0.5 units 1 gmid 11}
    pmirror {w 4.0 l 2.0 units 1}
}

# rppd bars (um) and cap_cmim unit (um)
dict set targets bars {
    rd4 {w 0.5}
    rvi {w 1.0}
    cm {w 0.5 l 20.0}
    rbias {w 0.5 l 20.0}
    rladder {w 0.5 l 80.0}
    rdivider {w 2.0 l 2.1}
}
dict set targets cunit {w 5.0 l 5.0}

# Trim DAC: transmission-gate halves and bit inverters drawn from one unit
# of each type, and the VB5 filter in cap_cmim units. The ladder bar is
# long and the divider bar short, so that the ladder's code-dependent
# current barely moves the taps (doc/trim_dac.md, Sizing).
dict set targets trim_dac {
    switch_n {w 2.0 l 0.13 nf 4 units 2}
    switch_p {w 8.0 l 0.13 nf 4 units 6}
    inverter_units 1
    filter_units 2
}

# Active-inductor zero of the load, as a fraction of the signal frequency,
# for the first pick of RD4
dict set targets load_zero 0.2

# Gate-source capacitor of each load (cap_cmim, w and l in um). It raises
# the active inductor's impedance at 1 GHz, as the gate-source coupling of
# the first drawn layout did, so that a shorter RD4 can keep the gain.
dict set targets load_gate_cap {units 1 w 5.0 l 4.0}

# Choices made on the extracted baluns (bench/baluns.sp and bench/balun.sp
# at tt, ss and ff), which take the place of the schematic's picks; the
# trials are listed in doc/sizing.md. RVI gives the extracted balun its
# 2.3 mA at tt, and the tail capacitor's unit length centres the phase
# between the balun alone and the tile.
dict set targets extracted {
    m7 {units 12}
    rd4 {l 2.5}
    rvi {l 6.2}
    cs {units 6 l 4.65}
}

# Reference ripple: gate capacitance on vref over the decoupling. The
# extracted baluns showed that ripple on vref costs 0.3 deg and 0.2 dB at
# maximum gain, so the decoupling is held well above the gate load.
dict set targets vref_ripple 0.03

# Mirror gate decoupling (design review U4). The wiring couples the tail
# node s to the mirror gate nb, whose ripple then moves M8's current like
# a tail conductance. The schematic carries M8's own Cgd but not the
# wiring, so the study adds the wiring's coupling (nb_coupling_ff, read
# from the extracted balun) and takes the fewest cap_cmim units at which
# it moves the imbalance by at most this share of the imbalance budget, at
# every corner.
dict set targets cnb_units {8 16 32 64 128}
dict set targets nb_coupling_ff 28
dict set targets nb_ripple_share 0.333

# Ratioed section of the cap_cmim test cell, in units
dict set targets cratio {a 1 b 4}

# Candidates tried by simulation
dict set targets aux_ratio_units {8 10 12 14}
dict set targets cs_units {0 1 2 3 4 5 6 7 8 9 10}
dict set targets rd4_lengths {2 3 4 6 8}

# Bandwidth held above the ss budget when RD4 is chosen, because Cs and
# M7 are chosen again after it
dict set targets rd4_bandwidth_margin 1.05

# Coupling loss aimed at when the coupling capacitor is resized from the
# simulated input capacitance
dict set targets coupling_aim_db 0.3

# Trim DAC: the R-2R ladder runs between two taps of a divider of at most
# this many equal rppd bars, with code 16 at the control voltage; the LSB
# is held this far above six sigma of the null over the codes' room
dict set targets dac_max_bars 48
dict set targets dac_lsb_margin 1.2

# Mismatch samples and seeds of the study
dict set targets samples 40

# Residual detector: a beta-multiplier bias (dma, dmk, dpa, dpb, drs) with
# its start-up (dsp, dsn, dsu) and enable (den), tails mirrored from it
# (dt1, dt2, dt3 for each half of a stage, dts, dto, dt6), a three-stage
# preamplifier (dm1, dm2, dm3 over drl1, drl2, drl3, each stage's sources
# split by drd and joined at the tone by dcd, with drcm to the last
# stage's common mode), the rectifier and its replica (dq, dqr over drr,
# filter dcf) and the DC gain stage (do1, dpo, dp5, Miller dcm in cunit
# units with drz, feedback dr2 and level dr3). Chosen on the detector's
# bench (doc/detector.md, Sizing).
dict set targets detector {
    dma {type nmos w 2.0 l 1.0 nf 1 units 2}
    dmk {type nmos w 2.0 l 1.0 nf 1 units 16}
    dpa {type pmos w 2.0 l 1.0 nf 2 units 2}
    dpb {type pmos w 2.0 l 1.0 nf 2 units 2}
    dsp {type pmos w 0.5 l 20.0 nf 1 units 1}
    dsn {type nmos w 2.0 l 1.0 nf 1 units 2}
    dsu {type nmos w 0.5 l 2.0 nf 1 units 1}
    den {type pmos w 1.0 l 0.13 nf 1 units 1}
    dt1 {type nmos w 2.0 l 1.0 nf 1 units 16}
    dt2 {type nmos w 2.0 l 1.0 nf 1 units 24}
    dt3 {type nmos w 2.0 l 1.0 nf 1 units 24}
    dts {type nmos w 2.0 l 1.0 nf 1 units 8}
    dto {type nmos w 2.0 l 1.0 nf 1 units 4}
    dt6 {type nmos w 2.0 l 1.0 nf 1 units 8}
    dm1 {type nmos w 2.0 l 0.13 nf 2 units 2}
    dm2 {type nmos w 2.0 l 0.13 nf 2 units 2}
    dm3 {type nmos w 2.0 l 0.13 nf 2 units 2}
    dq {type nmos w 2.0 l 0.13 nf 1 units 8}
    dqr {type nmos w 2.0 l 0.13 nf 1 units 16}
    do1 {type nmos w 2.0 l 0.5 nf 2 units 2}
    dpo {type pmos w 2.0 l 0.5 nf 1 units 2}
    dp5 {type pmos w 2.0 l 0.5 nf 1 units 8}
    drs {w 0.5 l 38.0 bars 1}
    drl1 {w 0.5 l 18.0 bars 1}
    drl2 {w 0.5 l 10.0 bars 1}
    drl3 {w 0.5 l 10.0 bars 1}
    drd {w 0.5 l 38.0 bars 1}
    drcm {w 0.5 l 77.0 bars 2}
    drr {w 0.5 l 45.0 bars 1}
    dr2 {w 0.5 l 77.0 bars 6}
    dr3 {w 0.5 l 77.0 bars 5}
    drz {w 0.5 l 9.5 bars 1}
    dcf {units 2 w 4.0 l 4.0}
    dcm {units 1}
    dcd {units 6 w 5.0 l 5.0}
}

# Track-and-hold: the transmission gate (hsn, hsp), its half-size dummies
# on the held node (hdn, hdp), the clock inverter (hin, hip) and the buffer
# after it that drives the PMOS dummy (hbn, hbp), and the hold capacitor
# hch. The capacitor is well under the 1 pF allowed: at this switch size a
# larger one gave no smaller pedestal and lost the tracking margin at ss.
dict set targets track_hold {
    hsn {type nmos w 0.5 l 0.13 nf 2 units 2}
    hdn {type nmos w 0.5 l 0.13 nf 2 units 1}
    hin {type nmos w 0.5 l 0.13 nf 2 units 4}
    hbn {type nmos w 0.5 l 0.13 nf 2 units 4}
    hsp {type pmos w 0.5 l 0.13 nf 2 units 2}
    hdp {type pmos w 0.5 l 0.13 nf 2 units 1}
    hip {type pmos w 0.5 l 0.13 nf 2 units 8}
    hbp {type pmos w 0.5 l 0.13 nf 2 units 8}
    hch {units 16 w 6.5 l 6.5}
}
