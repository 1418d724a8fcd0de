# Cell detector: residual envelope detector
set route {}

# Step each string's tap stubs by a 0.6 um pad and the Metal3 space, so
# that a run from one tap passes clear of its neighbour's pad
set stagger 0.9

# Pick a mirror's rows: the fewest that divide both counts and hold at
# most the given units each
proc detector_mirror_rows {sizes reference output most} {
    set ref [dict get $sizes $reference units]
    set out [dict get $sizes $output units]
    for {set rows 1} {$rows <= $ref} {incr rows} {
        if {$ref % $rows || $out % $rows} continue
        set ref_row [expr {$ref / $rows}]
        set out_row [expr {$out / $rows}]
        if {$ref_row % 2 && $out_row % 2} continue
        if {$ref_row + $out_row <= $most} {return $rows}
    }
    error "detector: no row count holds $reference and $output in rows of $most units"
}

# Draw one rppd string of a size-table bar in its ring, with stubs at the
# taps that part_taps names for its nets only
proc detector_string {sizes name device units part_taps stagger} {
    pigtail::rppd_string [dict merge [dict get $sizes $device] [list \
        name $name mode string units $units ports [dict values $part_taps] stub_stagger $stagger]]
    pigtail::guard_ring [list name $name]
}

# Draw the preamplifier pairs, their tracks spaced wide, since each pair's
# gates and drains are the two sides of one RF signal
set spaced {track_space 1.2 drain_space 1.2}
foreach {stage gate_a gate_b drain_a drain_b} {
    1 outp outn an ap
    2 ap an bn bp
    3 bp bn pn pp
} {
    pigtail::cc_pair [dict merge [dict get $sizes dm$stage] $spaced [list \
        name detector_m$stage \
        nets [list \
            A [list g $gate_a d $drain_a s s${stage}a] \
            B [list g $gate_b d $drain_b s s${stage}b]]]]
    pigtail::guard_ring [list name detector_m$stage]
}

# Draw the rectifier, and its replica as two halves of one device
pigtail::cc_pair [dict merge [dict get $sizes dq] $spaced {
    name detector_q
    nets {
        A {g pp d rect s ss}
        B {g pn d rect s ss}
    }
}]
pigtail::guard_ring {name detector_q}

set replica [dict get $sizes dqr]
if {[dict get $replica units] % 2} {
    error "detector: dqr units [dict get $replica units] do not split into two halves"
}
dict set replica units [expr {[dict get $replica units] / 2}]
pigtail::cc_pair [dict merge $replica {
    name detector_qr
    nets {
        A {g pcm d rref s ss}
        B {g pcm d rref s ss}
    }
}]
pigtail::guard_ring {name detector_qr}

# Draw the DC gain stage's input pair
pigtail::cc_pair [dict merge [dict get $sizes do1] {
    name detector_o1
    nets {
        A {g rect d o1n s to}
        B {g rref d o1 s to}
    }
}]
pigtail::guard_ring {name detector_o1}

# Draw the tails, each pair of outputs under the bias's gate ng, a stage's
# two tails as a mirror of one to one
foreach {part reference output nets} {
    tail_1 dt1 dt1 {gate ng ref s1a out s1b source vss}
    tail_2 dt2 dt2 {gate ng ref s2a out s2b source vss}
    tail_3 dt3 dt3 {gate ng ref s3a out s3b source vss}
    tail_s dsn dts {gate ng ref su out ss source vss}
    tail_o dto dt6 {gate ng ref to out det_out source vss}
} {
    set rows [detector_mirror_rows $sizes $reference $output 28]
    pigtail::table_mirror $sizes $reference $output [list name detector_$part row_count $rows nets $nets]
    pigtail::guard_ring [list name detector_$part]
}

# Draw the bias core and the start-up's pull-down
pigtail::table_quad $sizes dma dmk {
    name detector_core
    nets {
        A {g ng d ng s vss}
        B {g ng d pg s ns}
    }
}
pigtail::guard_ring {name detector_core}

pigtail::table_device $sizes dsu {name detector_su nets {g su d pg s vss}}
pigtail::guard_ring {name detector_su}

# Draw the PMOS parts
pigtail::table_mirror $sizes dpo dpo {name detector_o3 nets {ref o1n out o1 source vdd}}
pigtail::guard_ring {name detector_o3}

pigtail::table_device $sizes dp5 {name detector_o5 nets {g o1 d det_out s vdd}}
pigtail::guard_ring {name detector_o5}

pigtail::table_mirror $sizes dpa dpb {name detector_pb nets {ref pg out ng source vdd}}
pigtail::guard_ring {name detector_pb}

pigtail::table_device $sizes den {name detector_en nets {g det_en d pg s vdd}}
pigtail::guard_ring {name detector_en}

# Draw the start-up's sense device. Its source is det_en, so its ring
# reaches vdd only through the bridge to the enable device's ring, and its
# dummies take a single finger, since its long gates would triple the row.
pigtail::table_device $sizes dsp {name detector_sp dummy_nf 1 nets {g ng d su s det_en}}
pigtail::guard_ring {name detector_sp}

# Draw the resistors: each load as a string of its own, the common-mode
# pair, and the feedback string from det_out through rect to vdd
set taps [dict create]
foreach {part device net} {
    rl1a drl1 an
    rl1b drl1 ap
    rl2a drl2 bn
    rl2b drl2 bp
    rl3a drl3 pn
    rl3b drl3 pp
} {
    set bars [dict get $sizes $device bars]
    if {$bars % 2 == 0} {
        error "detector: $device has $bars bars, which would put its vdd tap beside its signal tap"
    }
    dict set taps $part [list $net t0 vdd t$bars]
    detector_string $sizes detector_$part $device $bars [dict get $taps $part] $stagger
}

foreach {part device first middle last} {
    rc drcm pn pcm pp
    rr drr rect vdd rref
} {
    set bars [dict get $sizes $device bars]
    dict set taps $part [list $first t0 $middle t$bars $last t[expr {2 * $bars}]]
    detector_string $sizes detector_$part $device [expr {2 * $bars}] [dict get $taps $part] $stagger
}

foreach key {w l} {
    if {[dict get $sizes dr2 $key] != [dict get $sizes dr3 $key]} {
        error "detector: R2 and R3 are one string, so dr2 and dr3 must share their bar"
    }
}
set r2_bars [dict get $sizes dr2 bars]
set feedback_bars [expr {$r2_bars + [dict get $sizes dr3 bars]}]
dict set taps rf [list det_out t0 rect t$r2_bars vdd t$feedback_bars]
detector_string $sizes detector_rf dr2 $feedback_bars [dict get $taps rf] $stagger

set bars [dict get $sizes drz bars]
dict set taps rz [list mz t0 det_out t$bars]
detector_string $sizes detector_rz drz $bars [dict get $taps rz] $stagger

set bars [dict get $sizes drs bars]
dict set taps rs [list ns t0 vss t$bars]
detector_string $sizes detector_rs drs $bars [dict get $taps rs] $stagger

# Draw the stages' source resistors as separate bars of one string, each
# stage's drd bars in series from its a source to its b source
set bars [dict get $sizes drd bars]
set bar_nets {}
set source_nets {}
foreach stage {1 2 3} {
    set nodes [list s${stage}a]
    for {set bar 1} {$bar < $bars} {incr bar} {lappend nodes rd${stage}_$bar}
    lappend nodes s${stage}b
    for {set bar 0} {$bar < $bars} {incr bar} {
        set low [lindex $nodes $bar]
        set high [lindex $nodes [expr {$bar + 1}]]
        lappend bar_nets [expr {$bar % 2 ? [list top $low bottom $high] : [list top $high bottom $low]}]
    }
    lappend source_nets s${stage}a s${stage}b
}
pigtail::rppd_string [dict merge [dict filter [dict get $sizes drd] key w l] [list \
    name detector_rd mode list bar_nets $bar_nets ports $source_nets stub_stagger $stagger]]
pigtail::guard_ring {name detector_rd}

# Draw the stages' source capacitors, a row for each stage
set units [dict get $sizes dcd units]
pigtail::cmim_array [dict merge [dict filter [dict get $sizes dcd] key w l] [list \
    name detector_cd map [list [string repeat a $units] [string repeat b $units] [string repeat c $units]] \
    nets {a {top s1a bot s1b} b {top s2a bot s2b} c {top s3a bot s3b}} \
    units [list a $units b $units c $units]]]
pigtail::guard_ring {name detector_cd}

# Draw the filter capacitors, the replica's in the middle of the row
set units [dict get $sizes dcf units]
set row [string repeat b $units]
if {$units % 2} {
    set row [string repeat a $units]$row
} else {
    set row [string repeat a [expr {$units / 2}]]$row[string repeat a [expr {$units / 2}]]
}
pigtail::cmim_array [dict merge [dict filter [dict get $sizes dcf] key w l] [list \
    name detector_cf map [list $row] \
    nets {a {top rect bot vss} b {top rref bot vss}} units [list a $units b $units]]]
pigtail::guard_ring {name detector_cf}

# Draw the Miller capacitor in rows of at most eight units
set units [dict get $sizes dcm units]
pigtail::cmim_array [dict merge [dict get $sizes cunit] [list \
    name detector_cm map [pigtail::cmim_rows c $units 8] \
    nets {c {top o1 bot mz}} units [list c $units]]]
pigtail::guard_ring {name detector_cm}

# Place a part with its lowest edge at bottom and its left edge at left,
# mirrored about the x axis for orientation v
proc detector_place {name left bottom {orient 0}} {
    global part_of placed
    lassign [pigtail::cell_extent detector_$name] x1 y1 x2 y2
    set y [expr {$orient eq "v" ? $bottom + $y2 : $bottom - $y1}]
    set part [pigtail::place_part detector detector_$name $name \
        [pigtail::snap [expr {$left - $x1}]] [pigtail::snap $y] $orient]
    set part_of($name) $part
    lappend placed $part
    return $part
}

proc detector_width {name} {
    lassign [pigtail::cell_extent detector_$name] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc detector_top {names} {
    global part_of
    return [tcl::mathfunc::max {*}[lmap name $names {lindex [dict get $part_of($name) extent] 3}]]
}

pigtail::new_cell detector
set params [pigtail::compose_params $route]
set gap [dict get $params part_gap]
set clear [expr {[dict get $params bus_clear] + [dict get $params bus_w] / 2.0}]
set placed {}
set chain {}

# Stack the stages' tails, source resistors and capacitors lowest
set y_next 0.0
foreach name {tail_3 tail_2 tail_1 rd cd} {
    detector_place $name [expr {-[detector_width $name] / 2.0}] $y_next
    lappend chain $part_of($name)
    set y_next [expr {[detector_top $name] + $gap}]
}

# Stack the preamplifier over them, gates down, each stage's loads beside
# the next pair, so that an output net spans one gap. The RF nets take
# lanes of their own just outside the pairs; the rectifier's lanes clear
# its wider pair, and the loads beside them clear the lanes.
set pair_half [expr {[detector_width m1] / 2.0}]
set lane_b [pigtail::snap [expr {$pair_half + $clear}]]
set lane_p [pigtail::snap [expr {[detector_width q] / 2.0 + $clear}]]
foreach {centre loads lane} [list m1 {} $lane_b m2 {rl1a rl1b} $lane_b m3 {rl2a rl2b} $lane_p q {rl3a rl3b} $lane_p] {
    detector_place $centre [expr {-[detector_width $centre] / 2.0}] $y_next v
    lappend chain $part_of($centre)
    set level [list $centre]
    if {[llength $loads]} {
        lassign $loads west east
        set inner [expr {$lane + $clear}]
        detector_place $west [expr {-$inner - [detector_width $west]}] $y_next
        detector_place $east $inner $y_next
        lappend level $west $east
    }
    set y_next [expr {[detector_top $level] + $gap}]
}
# Centre the common-mode string's middle tap over the rectifier, and
# raise the replica beside it and the resistor strings over its taps'
# pads. The reference string stands outermost and above the replica, so
# that the replica's runs and the feedback string's det_out run pass
# under its taps.
lassign [pigtail::cell_extent detector_rc] cx1 cy1 cx2 cy2
set middle [lsearch -inline -index 0 [cellname list property detector_rc pigtail_pins] [dict get $taps rc pcm]]
set middle_x [expr {([lindex $middle 3] + [lindex $middle 5]) / 2.0}]
set rc_part [detector_place rc [expr {$cx1 - $middle_x}] $y_next]
lappend chain $rc_part
lassign [cellname list property detector_rc pigtail_ring] kind rx1 ry1 rx2 ry2 ring_w
set rc_origin [dict get $rc_part dy]
lassign [dict get $rc_part extent] rc_left rc_bottom rc_right rc_top
set left $rc_left
set right $rc_right
set raised [pigtail::snap [expr {$rc_origin + $ry1 - $ring_w + 1.0}]]
foreach {name side orient} {qr east v rf west 0 rr west 0} {
    lassign [pigtail::cell_extent detector_$name] sx1 sy1 sx2 sy2
    set width [expr {$sx2 - $sx1}]
    set bottom $raised
    if {$name eq "rr"} {set bottom [pigtail::snap [expr {[detector_top qr] + 0.5}]]}
    if {$side eq "west"} {
        set left [expr {$left - $gap - $width}]
        detector_place $name $left $bottom $orient
    } else {
        detector_place $name [expr {$right + $gap}] $bottom $orient
        set right [expr {$right + $gap + $width}]
    }
}
set y_next [expr {[detector_top {rc qr rr rf}] + $gap}]

# Stack the gain stage, the bias and the start-up above
foreach name {cf o1 cm rz tail_o tail_s core rs su o3 o5 pb en sp} {
    detector_place $name [expr {-[detector_width $name] / 2.0}] $y_next
    lappend chain $part_of($name)
    set y_next [expr {[detector_top $name] + $gap}]
}
load detector

# Tie neighbouring rings of one kind together
pigtail::bridge_stack $chain {-2.0 2.0} $route

# Tie the sense ground's tap to its ring
set rs_vss [dict get $taps rs vss]
pigtail::tie_pin_to_ring $part_of(rs) [lindex [pigtail::part_pins $part_of(rs) $rs_vss] 0]

# Gather a net's pins over parts: a pair or mirror names the net's track,
# a string its tap
proc detector_pins {net members} {
    global part_of taps
    set pins {}
    foreach name $members {
        set pin $net
        if {[dict exists $taps $name $net]} {set pin [dict get $taps $name $net]}
        set pins [concat $pins [pigtail::part_pins $part_of($name) $pin]]
    }
    return $pins
}

# Join a net's pins on a bus at the nearest place on a side that no other
# bus holds over its span
proc detector_bus {side net members} {
    global placed route taken
    set pins [detector_pins $net $members]
    set low 1e9
    set high -1e9
    foreach pin $pins {
        lassign $pin name layer exit x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    set low [expr {$low - 1.5}]
    set high [expr {$high + 1.5}]
    set index 0
    while {1} {
        set free 1
        foreach held $taken($side) {
            lassign $held other from to
            if {$other == $index && $from < $high && $to > $low} {set free 0}
        }
        if {$free} break
        incr index
    }
    lappend taken($side) [list $index $low $high]
    return [pigtail::bus $placed $side $index $pins $route]
}
# Join a net's pins on a lane at x, clear of the global buses
proc detector_lane {net x members} {
    global route
    set runs {}
    foreach pin [detector_pins $net $members] {
        set run [pigtail::run_to_bus $pin $x $route]
        lappend runs $run

        # Close the run around its cuts when the pin lies under the lane
        lassign $run y half
        pigtail::rect metal3 [expr {$x - 0.7}] [expr {$y - $half}] [expr {$x + 0.7}] [expr {$y + $half}]
    }
    return [pigtail::draw_bus $x $runs $route]
}
set taken(left) {}
set taken(right) {}

# Join the inputs and the preamplifier's nodes first, nearest the parts
set ports {}
lappend ports outp [detector_bus left outp {m1}]
lappend ports outn [detector_bus right outn {m1}]

# Join the preamplifier's nodes on their own lanes, and the replica's gate
# straight up to the common-mode string's middle tap
detector_lane an -$lane_b {m1 rl1a m2}
detector_lane ap $lane_b {m1 rl1b m2}
detector_lane bn -$lane_b {m2 rl2a m3}
detector_lane bp $lane_b {m2 rl2b m3}
detector_lane pn -$lane_p {m3 rl3a q rc}
detector_lane pp $lane_p {m3 rl3b q rc}
detector_lane pcm [expr {$rc_right + $gap / 2.0}] {qr rc}

# Join the rectifier's outputs, the gain stage and its compensation
detector_bus left rect {q rr cf rf o1}
detector_bus left rref {qr rr cf o1}
detector_bus left o1 {o1 cm o3 o5}
detector_bus right o1n {o1 o3}
detector_bus right mz {cm rz}

# Join each stage's sources, its tails, resistor and capacitor
foreach stage {1 2 3} {
    detector_bus left s${stage}a [list m$stage cd rd tail_$stage]
    detector_bus right s${stage}b [list m$stage cd rd tail_$stage]
}

# Join the other tails to their pairs
detector_bus right ss {q qr tail_s}
detector_bus right to {o1 tail_o}

# Join the bias, the start-up and the enable
detector_bus left ng {tail_3 tail_2 tail_1 tail_o tail_s core pb sp}
detector_bus right pg {core su pb en}
detector_bus left ns {core rs}
detector_bus left su {tail_s su sp}
lappend ports det_en [detector_bus left det_en {en sp}]

# Join the output and the supplies
lappend ports det_out [detector_bus left det_out {rf rz tail_o o5}]
lappend ports vdd [detector_bus right vdd {rl1a rl1b rl2a rl2b rl3a rl3b rr rf o3 o5 pb en}]
lappend ports vss [detector_bus right vss {cf cm cd tail_1 tail_2 tail_3 tail_o tail_s core rs su}]

# Label the ports on their buses
pigtail::label_buses $ports $route
select clear
