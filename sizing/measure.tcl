# Study measurements of the balun and the tile
# Source after sizing/ngspice.tcl and sizing/decks.tcl. Each procedure
# runs its deck in its own folder under the given work folder and returns
# the figures as a dict.

namespace eval measure {}

# Phase error lines: outp against outn, less 180 degrees, wrapped
proc measure::phase_lines {name} {
    return [join [list \
        "let ${name}_raw = 180 / pi * (cph(v(outp)) - cph(v(outn))) - 180" \
        "let ${name}_wrap = ${name}_raw - 360 * floor((${name}_raw + 180) / 360)" \
        "let $name = ${name}_wrap"] \n]
}

# One balun alone at 1 GHz, control at full scale, with extra deck lines
# where given
proc measure::balun {work condition {sizes_file ""} {extra {}}} {
    set control [join [list \
        "op" \
        "let idd_ma = -i(vdd) * 1000" \
        "let vs_v = v(xa.s)" \
        "let vsrc_v = v(xba.src)" \
        "let vout_v = v(outp)" \
        "let vgs_load_v = [decks::op xa.xm10 vgs]" \
        "let tail_margin_v = v(xa.s) - [decks::op xa.xm8 vdss]" \
        "let vds_main_v = v(outn) - v(xa.s)" \
        "let output_margin_v = v(outn) - v(xa.s) - [decks::op xa.xm4 vdss]" \
        "let replica_margin_v = v(nba) - v(xa.y) - [decks::op xa.xmr vdss]" \
        "let gds_id_tail = [decks::op xa.xm8 gds] / [decks::op xa.xm8 ids]" \
        "let tail_ma = [decks::op xa.xm8 ids] * 1000" \
        "let gmid_main = [decks::op xa.xm4 gm] / [decks::op xa.xm4 ids]" \
        "let gmid_aux = [decks::op xa.xm5 gm] / [decks::op xa.xm5 ids]" \
        "let gmid_load = [decks::op xa.xm10 gm] / [decks::op xa.xm10 ids]" \
        "print gmid_main gmid_aux gmid_load" \
        "let mirror_error_pct = ([decks::op xa.xm8 ids] / (8 * [decks::op xa.xm9 ids]) - 1) * 100" \
        "print idd_ma vs_v vsrc_v vout_v vgs_load_v vds_main_v tail_margin_v output_margin_v replica_margin_v gds_id_tail tail_ma mirror_error_pct" \
        "ac lin 1 1e9 1e9" \
        "let gain_p = db(v(outp) / v(in))" \
        "let gain_n = db(v(outn) / v(in))" \
        "let ratio_db = gain_p - gain_n" \
        [phase_lines phase_deg] \
        "let gp = gain_p" \
        "let gn = gain_n" \
        "let imbalance_db = ratio_db" \
        "print gp gn imbalance_db phase_deg"] \n]
    set figures {idd_ma vs_v vsrc_v vout_v vgs_load_v vds_main_v tail_margin_v output_margin_v replica_margin_v
        gds_id_tail tail_ma mirror_error_pct gmid_main gmid_aux gmid_load gp gn imbalance_db phase_deg}
    return [spice::run [file join $work balun_$condition] \
        [decks::balun $condition 1.0 $control $sizes_file 0 $extra] $figures]
}

# The tile at maximum gain: gain and phase at 1 GHz, bandwidth, coupling
# Note that < and > redirect in ngspice's let, so the least and greatest
# are written with abs()
proc measure::tile_max {work condition {sizes_file ""}} {
    set control [join [list \
        "op" \
        "let idd_max_ma = -i(vdd) * 1000" \
        "print idd_max_ma" \
        "ac dec 40 1e7 2e10" \
        "let gain_p = db(v(outp) / v(in))" \
        "let gain_n = db(v(outn) / v(in))" \
        "meas ac gp find gain_p at=1e9" \
        "meas ac gn find gain_n at=1e9" \
        "meas ac peak_p max gain_p" \
        "meas ac peak_n max gain_n" \
        "let drop_p = gain_p - peak_p" \
        "let drop_n = gain_n - peak_n" \
        "meas ac bw_p when drop_p=-3 fall=last" \
        "meas ac bw_n when drop_n=-3 fall=last" \
        "let gain_max_db = (gp + gn - abs(gp - gn)) / 2" \
        "let bw_ghz = (bw_p + bw_n - abs(bw_p - bw_n)) / 2e9" \
        "let coupling = db(v(x1.g) / v(in))" \
        "meas ac coupling_db find coupling at=1e9" \
        "let loss_db = -coupling_db" \
        "print gain_max_db bw_ghz loss_db" \
        "ac lin 1 1e9 1e9" \
        [phase_lines phase_deg] \
        "print phase_deg"] \n]
    set figures {idd_max_ma gain_max_db bw_ghz loss_db phase_deg}
    return [spice::run [file join $work tile_max_$condition] \
        [decks::tile $condition 1.0 0.0 $control $sizes_file] $figures]
}

# Differential residual of the tile at vctrl full scale, over VB5
# fractions; returns {fraction re im worse_db} points
proc measure::tile_sweep {work condition fractions {sizes_file ""} {seed ""}} {
    set vdd [dict get [decks::condition $condition] vdd]
    set scale [expr {[decks::control $condition 1.0]}]
    set control [join [list \
        "foreach fraction $fractions" \
        "  let vb = \$fraction * $scale" \
        "  alter vvb5 dc = \$&vb" \
        "  ac lin 1 1e9 1e9" \
        "  let residual = (v(outp) - v(outn)) / v(in)" \
        "  let re = real(residual)" \
        "  let im = imag(residual)" \
        "  let gp = db(v(outp) / v(in))" \
        "  let gn = db(v(outn) / v(in))" \
        "  let worse = (gp + gn + abs(gp - gn)) / 2" \
        "  echo point \$fraction \$&re \$&im \$&worse" \
        "end"] \n]
    set deck [decks::tile $condition 1.0 1.0 $control $sizes_file [expr {$seed ne ""}]]
    if {$seed ne ""} {set deck [seeded $deck $seed]}
    set folder [file join $work sweep_$condition[expr {$seed ne "" ? "_$seed" : ""}]]
    spice::run $folder $deck {}
    set points {}
    foreach line [split [spice::read_file [file join $folder run.log]] \n] {
        if {[regexp {^point (\S+) (\S+) (\S+) (\S+)\s*$} $line -> fraction re im worse]} {
            foreach value [list $fraction $re $im $worse] {
                if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                    error "measure: garbled sweep point in $folder: $line"
                }
            }
            lappend points [list $fraction $re $im $worse]
        }
    }
    if {[llength $points] != [llength $fractions]} {
        error "measure: $folder gave [llength $points] of [llength $fractions] sweep points"
    }
    return $points
}

# Fix a mismatch deck's seed
proc measure::seeded {deck seed} {
    return [string map [list "\n.temp " "\n.option seed=$seed\n.temp "] $deck]
}

# VB5 fraction where the differential residual changes sign, by linear
# interpolation of its component along the first point's phase
proc measure::null_of {points} {
    lassign [lindex $points 0] f0 r0 i0
    set norm [expr {hypot($r0, $i0)}]
    if {$norm == 0} {error "measure: residual is zero at the sweep's first point"}
    set previous ""
    foreach point $points {
        lassign $point fraction re im
        set along [expr {($re * $r0 + $im * $i0) / $norm}]
        if {$previous ne ""} {
            lassign $previous pf pa
            if {$pa > 0 && $along <= 0} {
                return [expr {$pf + ($fraction - $pf) * $pa / ($pa - $along)}]
            }
        }
        set previous [list $fraction $along]
    }
    error "measure: the residual does not change sign between [lindex $points 0 0] and [lindex $points end 0]"
}

# The tile at the detector's calibration point, vctrl at full scale and
# VB5 at code 16: output common mode, differential residual per LSB for a
# tone of tone_v at in (from the residual two LSB either side of code 16),
# and the differential-mode output impedance at 1 GHz (a current into outp
# with in quiet, less what it couples to outn)
proc measure::detector_drive {work condition lsb_v tone_v {sizes_file ""}} {
    set scale [decks::control $condition 1.0]
    set vdd [dict get [decks::condition $condition] vdd]
    set delta [expr {$lsb_v * $vdd / 1.2 / $scale}]
    set control [join [list \
        "op" \
        "let cm_v = (v(outp) + v(outn)) / 2" \
        "print cm_v" \
        "foreach fraction [expr {1 - 2 * $delta}] [expr {1 + 2 * $delta}]" \
        "  alter vvb5 dc = \$fraction * $scale" \
        "  ac lin 1 1e9 1e9" \
        "  let residual = (v(outp) - v(outn)) / v(in)" \
        "  let re = real(residual)" \
        "  let im = imag(residual)" \
        "  echo point \$&re \$&im" \
        "end" \
        "alter vvb5 dc = $scale" \
        "alter vsrc ac = 0" \
        "alter iprobe ac = 1" \
        "ac lin 1 1e9 1e9" \
        "let zdm = v(outp) - v(outn)" \
        "let zout_re = real(zdm)" \
        "let zout_im = imag(zdm)" \
        "print zout_re zout_im"] \n]
    set deck [decks::tile $condition 1.0 1.0 $control $sizes_file]
    set deck [string map [list "\nX1 in outp" "\nIprobe 0 outp dc 0 ac 0\nX1 in outp"] $deck]
    set folder [file join $work drive_$condition]
    set figures [spice::run $folder $deck {cm_v zout_re zout_im}]
    set points {}
    foreach line [split [spice::read_file [file join $folder run.log]] \n] {
        if {[regexp {^point (\S+) (\S+)\s*$} $line -> re im]} {lappend points [list $re $im]}
    }
    if {[llength $points] != 2} {error "measure: $folder gave [llength $points] of 2 residual points"}
    lassign $points low high
    set span [expr {hypot([lindex $high 0] - [lindex $low 0], [lindex $high 1] - [lindex $low 1])}]
    dict set figures lsb_mv [expr {$span / 4 * $tone_v * 1000}]
    return $figures
}
