#!/usr/bin/env tclsh
# Detector step against the hand calculation
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests common.tcl]
source [file join $root sizing ngspice.tcl]
source [file join $root sizing det_hand.tcl]
source [file join $root sizing sizes.tcl]
set work [file join $root build tests det_hand]
file delete -force $work
file mkdir $work
set models [spice::models tt]

# Bench drive from the deck
set handle [open [file join $root bench det.sp]]
set deck [read $handle]
close $handle
foreach name {cm rout lsb} {
    regexp -line "^\\.param $name = (\\S+)\\s*$" $deck -> value
    set $name [string map {m e-3} $value]
}
set cells [exec tclsh [file join $root schematic detector.tcl]]\n[exec tclsh [file join $root schematic track_hold.tcl]]

# The calibration tone, and the bench's own averaging window
set tone 1e9
set window 2n

# Operating point, preamplifier gain at the tone, and the gain stage's
# transimpedance from a current drawn out of rect and out of rref, tt
puts "-- operating point of the detector"
set probed [string map [list ".ends detector" \
    "Iprobe_rect rect vss dc 0 ac 0\nIprobe_rref rref vss dc 0 ac 0\n.ends detector"] $cells]
set op [spice::run [file join $work op] [join [list "* detector operating point" $models ".temp 27" $probed \
    "Vdd vdd 0 1.2" "Ven en 0 1.2" "Vcm cm 0 $cm" \
    "Vp sp cm dc 0 ac 0.5" "Vn cm sn dc 0 ac 0.5" "Rp sp outp $rout" "Rn sn outn $rout" \
    "Xdet outp outn en out vdd 0 detector" \
    ".control" "op" \
    "let vgs = v(xdet.pp) - v(xdet.ss)" "let vds = v(xdet.rect) - v(xdet.ss)" "let vsb = v(xdet.ss)" \
    "print vgs vds vsb" \
    "ac lin 1 $tone $tone" "let gain = mag(v(xdet.pp) - v(xdet.pn))" "print gain" \
    "alter vp acmag = 0" "alter vn acmag = 0" "alter @i.xdet.iprobe_rect\[acmag\] = 1" \
    "ac lin 1 1e3 1e3" "let z_rect = real(v(out))" "print z_rect" \
    "alter @i.xdet.iprobe_rect\[acmag\] = 0" "alter @i.xdet.iprobe_rref\[acmag\] = 1" \
    "ac lin 1 1e3 1e3" "let z_rref = real(v(out))" "print z_rref" \
    ".endc" ".end"] \n] {vgs vds vsb gain z_rect z_rref}]

# Second derivative of one rectifier device over 5 mV either side
puts "-- second derivative of a lone rectifier device"
set size [dict get $sizes dq]
set width [expr {[dict get $size w] * [dict get $size nf] * [dict get $size units]}]
set fingers [expr {[dict get $size nf] * [dict get $size units]}]
set lone [spice::run [file join $work lone] [join [list "* lone rectifier device" $models ".temp 27" \
    "Vd d 0 [expr {[dict get $op vds] + [dict get $op vsb]}]" "Vs s 0 [dict get $op vsb]" \
    "Vg g 0 [expr {[dict get $op vgs] + [dict get $op vsb]}]" \
    "X1 d g s 0 sg13_lv_nmos w=${width}u l=[dict get $size l]u ng=$fingers m=1" \
    ".control" "op" "let i_mid = -i(vd)" "print i_mid" \
    "alter vg dc = [expr {[dict get $op vgs] + [dict get $op vsb] + 0.005}]" "op" "let i_up = -i(vd)" "print i_up" \
    "alter vg dc = [expr {[dict get $op vgs] + [dict get $op vsb] - 0.005}]" "op" "let i_down = -i(vd)" "print i_down" \
    ".endc" ".end"] \n] {i_mid i_up i_down}]
dict set lone second [expr {([dict get $lone i_up] - 2 * [dict get $lone i_mid] + [dict get $lone i_down]) / 25e-6}]

# The shared sink hands the pair half the gain that it would have on a
# fixed source and takes as much from the replica
set transimpedance [expr {([dict get $op z_rect] - [dict get $op z_rref]) / 2}]
set hand [det_hand::step2_mv [dict get $lone second] [dict get $op gain] $lsb $transimpedance]
puts [format "-- hand: I'' %.4g A/V2, gain %.2f, transimpedance %.0f ohm, step %.3f mV" \
    [dict get $lone second] [dict get $op gain] $transimpedance $hand]

# The bench on the schematic cells at tt, near-null step only
puts "-- bench at tt"
set lines [split [string trimright $deck] \n]
set bench [join [concat [list "* det at tt" $models ".temp 27" ".param vdd=1.2" $cells] \
    [string map [list ".param range = 1" ".param range = 0" ".param ftone = 1e9" ".param ftone = $tone" \
        ".param twindow = 2n" ".param twindow = $window"] [lrange $lines 1 end]]] \n]
set figures [spice::run [file join $work bench] $bench {step2_mv}]
set step [dict get $figures step2_mv]
puts [format "-- bench step %.3f mV against hand %.3f mV" $step $hand]

# Agreement within 15 %, which a factor of 2 either way or a swapped
# sense is outside
set share 0.15
verdict [det_hand::agrees $step $hand $share] hand_step2 [format "(%.3f mV against %.3f mV)" $step $hand]
verdict [expr {![det_hand::agrees [expr {2 * $step}] $hand $share]}] doubled_step_caught
verdict [expr {![det_hand::agrees [expr {0.5 * $step}] $hand $share]}] halved_step_caught
verdict [expr {![det_hand::agrees [expr {-$step}] $hand $share]}] falling_output_caught
verdict [det_hand::agrees [expr {$hand * 1.14}] $hand $share] just_inside
verdict [expr {![det_hand::agrees [expr {$hand * 1.16}] $hand $share]}] just_outside
verdict [expr {![det_hand::agrees [expr {$hand * 0.84}] $hand $share]}] just_outside_low
verdict [fails {det_hand::agrees nan $hand $share}] garbled_bench
verdict [fails {det_hand::step2_mv {} 2.0 $lsb $transimpedance}] missing_second
finish
