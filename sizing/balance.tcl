#!/usr/bin/env tclsh
# Balun balance model

namespace eval balance {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Devices read from the operating point, and their figures
    variable devices {m4 m5 m6 m7 m8 m10 m11}
    variable quantities {gm gmb gds cgg cgd cgs cgb cdg cdd cds cdb csg csd css csb cgsol cgdol cjd cjs}

    # Drain, gate and source of each device on the model's nodes; bulk is
    # vss, and vdd and vss are both ground here
    variable terminals {
        m4  {outn in s}
        m6  {outp ref s}
        m5  {ground ref s}
        m7  {ground in s}
        m8  {s tail_gate ground}
    }

    # Loads: device, gate resistor, output
    variable loads {
        outp {m10 rd4p}
        outn {m11 rd4n}
    }

    # Nodes the model solves for; in, ref and tail_gate are driven from
    # the .ac's own v(g), v(vcm) and v(nba)
    variable unknowns {s outp outn}

    # Frequency and the limits of the extended prediction against .ac
    variable frequency 1e9
    variable limit_db 0.5
    variable limit_deg 1.0

    # Mapping of the symbols of equations (6) and (7) of "A 0.4-3.3 GHz
    # low-noise variable gain amplifier with 35 dB tuning range, 4.9 dB
    # NF, and 40 dBm IIP2" (Section 2.3) onto this balun. Each row: the
    # paper's symbol, where it stands in the equations, this balun's
    # devices, and how close the mapping is.
    variable mapping {
        {gm4 {leading factor of (6)} {gm4 (M4, gate in, drain outn)} exact}
        {{gm4 gm6} {numerator of (7)} {gm6 (gm4 + gm7): outp device times input side at s}
            {product exact; the factors trade roles}}
        {gm5 {(6), and the zero of (7)} {gm5 + gm6: reference side at s}
            {approximate: gm only, gmb and gds of the four devices left out;
                nodal analysis puts gm4 + gm7 in the zero of (7)}}
        {{gm4 + gm5 + gs} {common denominator} {gm4 + gm5 + gm6 + gm7 + gds8}
            {cancels in outp/outn}}
        {gs {tail conductance} {gds8} {M8's gate is taken as AC ground}}
        {Cs {tail capacitance} {Cs + Cjd8 + Cgd8 + Cjs4..7}
            {approximate: source junctions of the four devices lumped in}}
        {Cgs {zero of (6)} {Cgs5 + Cgs6 (intrinsic plus overlap)} {sum of the reference side}}
        {Cgs {zero of (7)} {Cgs4 + Cgs7} {sum of the input side}}
        {{2 Cgs} {common denominator} {Cgs4 + Cgs5 + Cgs6 + Cgs7} {cancels in outp/outn}}
        {Y_L {load of each output}
            {M10 or M11 reduced at its source with RD4, plus the output load,
                the main device's drain junction and its Cgd to ground}
            {approximate: one per side; M4's Cgd feedthrough left out}}
        {{gm5 + gs = gm6} {balance} {gm4 + gm7 = gm5 + gm6 + gs with gm4 = gm6} {body effect moves gs to gs/n}}
    }
}

# Complex numbers as {real imaginary}

proc balance::add {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    return [list [expr {$a_real + $b_real}] [expr {$a_imaginary + $b_imaginary}]]
}

proc balance::subtract {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    return [list [expr {$a_real - $b_real}] [expr {$a_imaginary - $b_imaginary}]]
}

proc balance::multiply {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    return [list [expr {$a_real * $b_real - $a_imaginary * $b_imaginary}] \
        [expr {$a_real * $b_imaginary + $a_imaginary * $b_real}]]
}

proc balance::divide {a b} {
    lassign $a a_real a_imaginary
    lassign $b b_real b_imaginary
    set norm [expr {double($b_real * $b_real + $b_imaginary * $b_imaginary)}]
    if {$norm == 0} {error "balance: division by a complex zero"}
    return [list [expr {($a_real * $b_real + $a_imaginary * $b_imaginary) / $norm}] \
        [expr {($a_imaginary * $b_real - $a_real * $b_imaginary) / $norm}]]
}

proc balance::magnitude {a} {
    lassign $a real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# Admittance of a capacitance at an angular frequency
proc balance::susceptance {omega capacitance} {
    return [list 0.0 [expr {$omega * $capacitance}]]
}

# Solve a complex system by Gaussian elimination with partial pivoting;
# matrix is a list of rows
proc balance::solve {matrix vector} {
    set size [llength $vector]
    if {$size == 0 || [llength $matrix] != $size} {
        error "balance: a system of [llength $matrix] rows and $size right-hand values"
    }
    foreach row $matrix {
        if {[llength $row] != $size} {error "balance: a row of [llength $row] values in a system of $size"}
    }

    # Eliminate below each pivot
    for {set column 0} {$column < $size} {incr column} {

        # Take the largest pivot of the column
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[magnitude [lindex $matrix $row $column]] > [magnitude [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        set largest [magnitude [lindex $matrix $pivot $column]]
        if {!($largest > 0 && $largest < Inf)} {
            error "balance: singular system at column $column"
        }
        if {$pivot != $column} {
            set swapped [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swapped
            set swapped [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swapped
        }

        # Subtract the pivot row from the rows below
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [divide [lindex $matrix $row $column] [lindex $matrix $column $column]]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [subtract [lindex $matrix $row $index] \
                    [multiply $factor [lindex $matrix $column $index]]]
            }
            lset vector $row [subtract [lindex $vector $row] [multiply $factor [lindex $vector $column]]]
        }
    }

    # Substitute back
    set solution [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [subtract $sum [multiply [lindex $matrix $row $index] [lindex $solution $index]]]
        }
        lset solution $row [divide $sum [lindex $matrix $row $row]]
    }
    return $solution
}

# Wrap an angle in degrees to -180 up to 180
proc balance::wrap {degrees} {
    return [expr {$degrees - 360.0 * floor(($degrees + 180.0) / 360.0)}]
}

# Amplitude ratio |outp/outn| in dB and phase(outp) - phase(outn) - 180
# deg, wrapped
proc balance::figure {outp outn} {
    lassign [divide $outp $outn] real imaginary
    if {$real == 0 && $imaginary == 0} {error "balance: outp is zero"}
    set degrees [expr {atan2($imaginary, $real) * 180.0 / acos(-1)}]
    return [dict create \
        ratio_db [expr {20.0 * log10(hypot($real, $imaginary))}] \
        phase_deg [wrap [expr {$degrees - 180.0}]]]
}

# Errors of a prediction against a reference, and the verdict
proc balance::compare {prediction reference} {
    variable limit_db
    variable limit_deg
    set ratio [expr {[dict get $prediction ratio_db] - [dict get $reference ratio_db]}]
    set phase [wrap [expr {[dict get $prediction phase_deg] - [dict get $reference phase_deg]}]]
    return [dict create ratio_error_db $ratio phase_error_deg $phase \
        pass [expr {abs($ratio) <= $limit_db && abs($phase) <= $limit_deg}]]
}

# Deck and its figures

# Names the deck prints
proc balance::names {} {
    variable devices
    variable quantities
    set names {}
    foreach device $devices {
        foreach quantity $quantities {lappend names ${quantity}_$device}
    }
    lappend names rd4p_ohm rd4n_ohm cs_f load_p_f load_n_f
    foreach node {in ref tail_gate outp outn} {lappend names ${node}_re ${node}_im}
    return $names
}

# Units of a size-table element inside the balun subcircuit of a deck
proc balance::units {deck prefix} {
    if {![regexp {(?s)\n\.subckt balun [^\n]*\n(.*?)\n\.ends balun} $deck -> body]} {
        error "balance: the deck has no balun subcircuit"
    }
    set count [regexp -all -line -nocase "^X${prefix}\\d+ " $body]
    if {$count == 0} {error "balance: no $prefix elements in the balun"}
    return $count
}

# Balun deck at a condition, tt unless named, control at full scale: one
# .op, then one .ac point
proc balance::deck {{sizes_file ""} {condition tt}} {
    variable devices
    variable quantities
    variable frequency
    set marker "* balance control"
    set deck [decks::balun $condition 1.0 $marker $sizes_file]

    # Sum the units the deck really holds, since the size table may be
    # rewritten between two reads of it. The kit's r_ac leaves out the
    # bar's end resistance, about 10 % of a short bar; r_dc at zero bias is
    # the resistance that .ac sees.
    set sums {}
    foreach {name prefix form} {
        rd4p_ohm RDP {@n.xa.xrdp%d.nr1[r_dc]}
        rd4n_ohm RDN {@n.xa.xrdn%d.nr1[r_dc]}
        cs_f     CS  {@c.xa.xcs%d.c1[capacitance]}
    } {
        set terms {}
        for {set unit 1} {$unit <= [units $deck $prefix]} {incr unit} {
            lappend terms [format $form $unit]
        }
        lappend sums "let $name = [join $terms { + }]"
    }

    # Copy the operating point out of the device vectors
    set lines [list op]
    foreach device $devices {
        foreach quantity $quantities {
            lappend lines "let ${quantity}_$device = [decks::op xa.x$device $quantity]"
        }
        lappend lines "print [lmap quantity $quantities {format %s_%s $quantity $device}]"
    }

    # Read the passives
    lappend lines {*}$sums
    lappend lines "let load_p_f = @cloadp\[capacitance\]" "let load_n_f = @cloadn\[capacitance\]"
    lappend lines "print rd4p_ohm rd4n_ohm cs_f load_p_f load_n_f"

    # Take the drives and the outputs at one frequency
    lappend lines "ac lin 1 $frequency $frequency"
    foreach {name node} {in g ref vcm tail_gate nba outp outp outn outn} {
        lappend lines "let ${name}_re = real(v($node))" "let ${name}_im = imag(v($node))"
        lappend lines "print ${name}_re ${name}_im"
    }

    set index [string first $marker $deck]
    if {$index < 0} {error "balance: the balun deck lost its control marker"}
    return [string replace $deck $index [expr {$index + [string length $marker] - 1}] [join $lines \n]]
}

# The operating point and drives of an ngspice log as a dict. A missing,
# doubled or unreadable figure stops the caller, and so does a value that
# no working balun has.
proc balance::parse {log {where log}} {
    variable devices
    variable quantities
    set figures [spice::parse_figures $log [names] $where]

    # Group the device figures
    set point [dict create]
    foreach device $devices {
        foreach quantity $quantities {
            dict set point devices $device $quantity [dict get $figures ${quantity}_$device]
        }
        if {!([dict get $point devices $device gm] > 0)} {
            error "balance: gm of $device in $where is not positive"
        }
    }

    # Refuse passives that are not positive
    foreach name {rd4p_ohm rd4n_ohm cs_f load_p_f load_n_f} key {rd4p rd4n cs load_p load_n} {
        set value [dict get $figures $name]
        if {!($value > 0)} {error "balance: $name in $where is not positive: $value"}
        dict set point $key $value
    }

    # Keep the drives and the outputs as complex numbers
    foreach name {in ref tail_gate outp outn} {
        dict set point nodes $name [list [dict get $figures ${name}_re] [dict get $figures ${name}_im]]
    }
    if {[magnitude [dict get $point nodes in]] == 0} {error "balance: no input drive in $where"}
    return $point
}

# A copy of an operating point with one figure scaled, such as
# {devices m8 gds} or {cs}
proc balance::scaled {point path factor} {
    if {![dict exists $point {*}$path]} {error "balance: no figure '$path' to scale"}
    dict set point {*}$path [expr {[dict get $point {*}$path] * $factor}]
    return $point
}

# Run the deck in a folder and return the log text; the log stays there
proc balance::run {folder {sizes_file ""} {condition tt}} {
    spice::run $folder [deck $sizes_file $condition] [names]
    return [spice::read_file [file join $folder run.log]]
}

# Models

# Admittance of one device between drain, gate and source with its bulk at
# ground: a dict keyed "d g" and so on, each the current into the first
# terminal per volt on the second. Form matrix takes the intrinsic charge
# matrix; form pairs takes two-terminal Cgs, Cgd and Cgb instead. In
# saturation the drain charge follows the gate (Cdg near a third of Cgs,
# Cgd near zero), which no two-terminal capacitance can show; at tt the
# pairs form is off by about 0.6 deg for that alone.
proc balance::device_admittance {figures omega form} {
    dict with figures {}
    set conductance [expr {$gm + $gmb + $gds}]
    set admittance [dict create]
    foreach row {d g s} {
        foreach column {d g s} {dict set admittance "$row $column" {0.0 0.0}}
    }

    # Add drain current, gm vgs - gmb vs + gds vds
    foreach {row column value} [list \
        d g $gm  d d $gds  d s [expr {-$conductance}] \
        s g [expr {-$gm}]  s d [expr {-$gds}]  s s $conductance] {
        dict set admittance "$row $column" [add [dict get $admittance "$row $column"] [list $value 0.0]]
    }

    # Add intrinsic charge; cXY is -dQX/dVY and cXX is dQX/dVX
    set pairs {}
    if {$form eq "matrix"} {
        foreach row {d g s} {
            foreach column {d g s} {
                set value [set c$row$column]
                if {$row ne $column} {set value [expr {-$value}]}
                dict set admittance "$row $column" \
                    [add [dict get $admittance "$row $column"] [susceptance $omega $value]]
            }
        }
    } elseif {$form eq "pairs"} {
        lappend pairs g s $cgs g d $cgd g ground $cgb
    } else {
        error "balance: no capacitance form '$form'"
    }

    # Add overlaps and junctions as two-terminal capacitances
    lappend pairs g s $cgsol g d $cgdol d ground $cjd s ground $cjs
    foreach {one other value} $pairs {
        set part [susceptance $omega $value]
        foreach {row column sign} [list $one $one 1 $one $other -1 $other $other 1 $other $one -1] {
            if {$row eq "ground" || $column eq "ground"} continue
            dict set admittance "$row $column" \
                [add [dict get $admittance "$row $column"] [list 0.0 [expr {$sign * [lindex $part 1]}]]]
        }
    }
    return $admittance
}

# Load admittance seen at a load's source: drain at vdd, gate through RD4
# to vdd, the gate node eliminated
proc balance::load_admittance {figures resistance omega form} {
    set admittance [device_admittance $figures $omega $form]
    set gate [add [dict get $admittance "g g"] [list [expr {1.0 / $resistance}] 0.0]]
    set through [divide [multiply [dict get $admittance "s g"] [dict get $admittance "g s"]] $gate]
    return [subtract [dict get $admittance "s s"] $through]
}

# Extended model: nodal analysis of s, outp and outn at the .ac's own
# drives, with Cgd feedthrough, the body effect, the tail gate and every
# device capacitance. Returns the outputs as a dict outp, outn.
proc balance::nodal {point {form matrix}} {
    variable frequency
    variable terminals
    variable loads
    variable unknowns
    set omega [expr {2 * acos(-1) * $frequency}]
    set size [llength $unknowns]
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set vector [lrepeat $size {0.0 0.0}]
    set drives [dict create ground {0.0 0.0}]
    foreach name {in ref tail_gate} {dict set drives $name [dict get $point nodes $name]}

    # Stamp the pair, the auxiliary pair and the tail
    dict for {device nodes} $terminals {
        set admittance [device_admittance [dict get $point devices $device] $omega $form]
        foreach row {d g s} row_node $nodes {
            set line [lsearch -exact $unknowns $row_node]
            if {$line < 0} continue
            foreach column {d g s} column_node $nodes {
                set value [dict get $admittance "$row $column"]
                set place [lsearch -exact $unknowns $column_node]
                if {$place >= 0} {
                    lset matrix $line $place [add [lindex $matrix $line $place] $value]
                } else {
                    set known [multiply $value [dict get $drives $column_node]]
                    lset vector $line [subtract [lindex $vector $line] $known]
                }
            }
        }
    }

    # Add the tail capacitor, its 55 mOhm plate resistance left out
    set line [lsearch -exact $unknowns s]
    lset matrix $line $line [add [lindex $matrix $line $line] [susceptance $omega [dict get $point cs]]]

    # Add each output's load and bench capacitance
    dict for {output load} $loads {
        lassign $load device resistor
        set line [lsearch -exact $unknowns $output]
        set admittance [load_admittance [dict get $point devices $device] [dict get $point $resistor] $omega $form]
        set bench [susceptance $omega [dict get $point [dict get {outp load_p outn load_n} $output]]]
        lset matrix $line $line [add [lindex $matrix $line $line] [add $admittance $bench]]
    }

    set solution [solve $matrix $vector]
    return [dict create \
        outp [lindex $solution [lsearch -exact $unknowns outp]] \
        outn [lindex $solution [lsearch -exact $unknowns outn]]]
}

# Equations (6) and (7) as printed, through the mapping table above, for a
# unit input. Returns the outputs as a dict outp, outn.
proc balance::printed {point} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set device [dict get $point devices]
    foreach name {m4 m5 m6 m7 m8} {
        dict with device $name {
            set gm_$name $gm
            set cgs_$name [expr {$cgs + $cgsol}]
            set cgd_$name [expr {$cgd + $cgdol}]
            set cjs_$name $cjs
            set cjd_$name $cjd
        }
    }

    # Map the paper's symbols onto this balun
    set input_side [expr {$gm_m4 + $gm_m7}]
    set reference_side [expr {$gm_m5 + $gm_m6}]
    set tail [dict get $device m8 gds]
    set tail_capacitance [expr {[dict get $point cs] + $cjd_m8 + $cgd_m8
        + $cjs_m4 + $cjs_m5 + $cjs_m6 + $cjs_m7}]
    set input_gates [expr {$cgs_m4 + $cgs_m7}]
    set reference_gates [expr {$cgs_m5 + $cgs_m6}]

    # Load of each side, the main device's Cgd taken to ground
    set load [dict create]
    foreach output {outp outn} loader {m10 m11} resistor {rd4p rd4n} main {m6 m4} bench {load_p load_n} {
        set other [expr {[dict get $point $bench] + [set cjd_$main] + [set cgd_$main]}]
        dict set load $output [add \
            [load_admittance [dict get $device $loader] [dict get $point $resistor] $omega matrix] \
            [susceptance $omega $other]]
    }

    # Take the common denominator of (6) and (7)
    set sum [expr {$input_side + $reference_side + $tail}]
    set denominator [list $sum [expr {$omega * ($input_gates + $reference_gates + $tail_capacitance)}]]

    # Evaluate (6): zero at (Cgs + Cs) / (gm5 + gs)
    set zero [list [expr {$reference_side + $tail}] [expr {$omega * ($reference_gates + $tail_capacitance)}]]
    set numerator [multiply [list [expr {-$gm_m4}] 0.0] $zero]
    set outn [divide $numerator [multiply [dict get $load outn] $denominator]]

    # Evaluate (7): zero at Cgs / gm5 as printed, where nodal analysis
    # gives the input side's conductance instead
    set zero [list 1.0 [expr {$omega * $input_gates / $reference_side}]]
    set numerator [multiply [list [expr {$input_side * $gm_m6}] 0.0] $zero]
    set outp [divide $numerator [multiply [dict get $load outp] $denominator]]
    return [dict create outp $outp outn $outn]
}

# Figures of every prediction and of the .ac, with errors against the .ac
proc balance::predict {point} {
    set reference [figure [dict get $point nodes outp] [dict get $point nodes outn]]
    set result [dict create ac $reference]
    foreach {name outputs} [list \
        printed [printed $point] \
        pairs [nodal $point pairs] \
        extended [nodal $point matrix]] {
        set figures [figure [dict get $outputs outp] [dict get $outputs outn]]
        dict set result $name [dict merge $figures [compare $figures $reference]]
    }
    return $result
}

# Script: run at tt, print the table, exit 1 when the extended prediction
# misses the .ac. Usage: tclsh sizing/balance.tcl ?sizes_file?
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sizes_file [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : ""}]
    cd $balance::root
    source sizing/ngspice.tcl
    source sizing/decks.tcl
    set folder build/sizing/balance

    # Run the balun
    puts "balance: balun at tt, control 0.7 V, run in $folder"
    flush stdout
    set point [balance::parse [balance::run $folder $sizes_file] $folder]
    set result [balance::predict $point]

    # Print the mapping
    puts "balance: symbols of equations (6) and (7) on this balun"
    foreach row $balance::mapping {
        lassign [lmap field $row {regsub -all {\s+} $field " "}] symbol place devices note
        puts [format "  %-16s %-28s %s; %s" $symbol $place $devices $note]
    }

    # Print one row per prediction
    puts [format "%-34s %9s %9s %9s %9s" prediction ratio_dB phase_deg error_dB error_deg]
    foreach {name label} {
        printed  "equations (6), (7) as printed"
        pairs    "nodal, two-terminal capacitances"
        extended "nodal, charge matrix (extended)"
    } {
        set row [dict get $result $name]
        puts [format "%-34s %+9.3f %+9.3f %+9.3f %+9.3f" $label [dict get $row ratio_db] \
            [dict get $row phase_deg] [dict get $row ratio_error_db] [dict get $row phase_error_deg]]
    }
    set ac [dict get $result ac]
    puts [format "%-34s %+9.3f %+9.3f" ".ac" [dict get $ac ratio_db] [dict get $ac phase_deg]]

    # Judge the extended prediction
    set extended [dict get $result extended]
    puts "balance_extended_ratio_error_db = [dict get $extended ratio_error_db]"
    puts "balance_extended_phase_error_deg = [dict get $extended phase_error_deg]"
    if {![dict get $extended pass]} {
        puts "balance: the extended prediction is off by more than $balance::limit_db dB or $balance::limit_deg deg"
        exit 1
    }
    puts "balance: the extended prediction is within $balance::limit_db dB and $balance::limit_deg deg"
    exit 0
}
