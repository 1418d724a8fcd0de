# Operating-point table lookups

namespace eval tables {
    # Columns every table must hold
    variable required {vgs vds vsb id_per_um gm_id gds_id gmb_gm ft_ghz
        cgd_per_um_ff cgg_per_um_ff cdb_per_um_ff vth vdsat}

    # Grid values closer than this count as one, in volts
    variable tolerance 1e-6
}

# Read one table written by sizing/sweep.tcl
proc tables::load {path} {
    variable required

    # Read the text
    if {![file isfile $path]} {
        error "tables: no table file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "tables: $path is empty"
    }
    set lines [split [string trimright $text \n] \n]

    # Check the generator line
    if {![string match "#*" [lindex $lines 0]]} {
        error "tables: $path does not begin with a line naming its generator"
    }

    # Read the column names
    if {[llength $lines] < 2} {
        error "tables: $path has no column names"
    }
    set columns {}
    foreach name [split [lindex $lines 1] ,] {
        lappend columns [string trim $name]
    }
    set index [dict create]
    foreach name $columns {
        if {[dict exists $index $name]} {
            error "tables: $path names column $name twice"
        }
        dict set index $name [llength [dict keys $index]]
    }
    foreach name $required {
        if {![dict exists $index $name]} {
            error "tables: $path has no column $name"
        }
    }

    # A file cut between two VDS blocks still holds a whole grid, so only
    # its closing line shows that it is short.
    if {![regexp {^# end: (\d+) rows$} [string trim [lindex $lines end]] -> expected]} {
        error "tables: $path is short: it lacks the closing line '# end: N rows'"
    }

    # Read the rows
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end-1] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "tables: line $number of $path has [llength $fields] fields, the header names [llength $columns]"
        }
        set row {}
        foreach field $fields name $columns {
            set field [string trim $field]
            if {![is_number $field]} {
                error "tables: line $number of $path, column $name, is not a number: '$field'"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows [list $number $row]
    }
    if {[llength $rows] == 0} {
        error "tables: $path has no rows"
    }
    if {[llength $rows] != $expected} {
        error "tables: $path holds [llength $rows] rows, its closing line says $expected"
    }

    # Collect the grid values
    set position [list [dict get $index vgs] [dict get $index vds] [dict get $index vsb]]
    foreach axis {vgs vds vsb} column $position {
        set values {}
        foreach entry $rows {
            lappend values [lindex $entry 1 $column]
        }
        set grid($axis) [distinct $values]
    }
    if {[llength $grid(vgs)] < 2} {
        error "tables: $path holds fewer than two VGS points"
    }

    # Refuse a VGS left out on every line
    set step [expr {[lindex $grid(vgs) 1] - [lindex $grid(vgs) 0]}]
    foreach a [lrange $grid(vgs) 0 end-1] b [lrange $grid(vgs) 1 end] {
        if {abs($b - $a - $step) > 1e-3 * $step} {
            error "tables: $path has uneven VGS steps between $a and $b"
        }
    }

    # Place each row on the grid
    set data [dict create]
    foreach entry $rows {
        lassign $entry number row
        set key {}
        foreach axis {vgs vds vsb} column $position {
            lappend key [locate $grid($axis) [lindex $row $column]]
        }
        if {[dict exists $data $key]} {
            error "tables: line $number of $path repeats a grid point"
        }
        dict set data $key $row
    }

    # Refuse a grid with holes
    for {set i 0} {$i < [llength $grid(vgs)]} {incr i} {
        for {set j 0} {$j < [llength $grid(vds)]} {incr j} {
            for {set k 0} {$k < [llength $grid(vsb)]} {incr k} {
                if {![dict exists $data [list $i $j $k]]} {
                    error [format "tables: %s has no row at vgs %g, vds %g, vsb %g" $path \
                        [lindex $grid(vgs) $i] [lindex $grid(vds) $j] [lindex $grid(vsb) $k]]
                }
            }
        }
    }

    return [dict create path $path columns $columns index $index \
        vgs $grid(vgs) vds $grid(vds) vsb $grid(vsb) data $data]
}

# True for a finite decimal number
proc tables::is_number {text} {
    if {![string is double -strict $text]} {return 0}
    if {[regexp -nocase {nan|inf} $text]} {return 0}

    # Tcl reads 1e999 as a number and makes it Inf
    return [expr {abs(double($text)) < 1e300}]
}

# Sorted values with near-equal ones merged
proc tables::distinct {values} {
    variable tolerance
    set result {}
    foreach value [lsort -real $values] {
        if {[llength $result] == 0 || $value - [lindex $result end] > $tolerance} {
            lappend result $value
        }
    }
    return $result
}

# Index of a grid value
proc tables::locate {grid value} {
    variable tolerance
    set i 0
    foreach point $grid {
        if {abs($point - $value) <= $tolerance} {return $i}
        incr i
    }
    error "tables: $value is not on the grid {$grid}"
}

# Neighbours and weight of a point on one axis: {low high fraction}
proc tables::bracket {table axis value} {
    variable tolerance
    set grid [dict get $table $axis]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {![is_number $value]} {
        error "tables: $axis '$value' is not a number"
    }
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "tables: $axis $value is off the grid of [dict get $table path] ($first to $last)"
    }

    # Take a single value exactly
    if {[llength $grid] == 1} {
        return {0 0 0.0}
    }

    # Find the interval
    set low 0
    set high [expr {[llength $grid] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set span [expr {[lindex $grid $high] - [lindex $grid $low]}]
    set fraction [expr {($value - [lindex $grid $low]) / $span}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [list $low $high $fraction]
}

# Value of a column at a point, linear in VGS, VDS and VSB
proc tables::at {table column vgs vds vsb} {
    if {![dict exists $table index $column]} {
        error "tables: no column $column in [dict get $table path]"
    }
    set position [dict get $table index $column]
    set data [dict get $table data]
    lassign [bracket $table vgs $vgs] i0 i1 along_vgs
    lassign [bracket $table vds $vds] j0 j1 along_vds
    lassign [bracket $table vsb $vsb] k0 k1 along_vsb

    # Weigh the eight neighbours
    set sum 0.0
    foreach i [list $i0 $i1] weight_vgs [list [expr {1 - $along_vgs}] $along_vgs] {
        foreach j [list $j0 $j1] weight_vds [list [expr {1 - $along_vds}] $along_vds] {
            foreach k [list $k0 $k1] weight_vsb [list [expr {1 - $along_vsb}] $along_vsb] {
                set weight [expr {$weight_vgs * $weight_vds * $weight_vsb}]
                if {$weight == 0} continue
                set value [lindex [dict get $data [list $i $j $k]] $position]
                set sum [expr {$sum + $weight * $value}]
            }
        }
    }
    return $sum
}

# VGS at which a column reaches a target, at one VDS and VSB
proc tables::solve_vgs {table column target vds vsb} {
    if {![is_number $target]} {
        error "tables: target '$target' of $column is not a number"
    }
    set grid [dict get $table vgs]

    # Sample the line at the grid points
    set line {}
    foreach vgs $grid {
        lappend line [at $table $column $vgs $vds $vsb]
    }
    set low [tcl::mathfunc::min {*}$line]
    set high [tcl::mathfunc::max {*}$line]
    if {$target < $low || $target > $high} {
        error [format "tables: %s = %g is outside the range %g to %g of %s at vds %g, vsb %g" \
            $column $target $low $high [dict get $table path] $vds $vsb]
    }

    # Find every crossing
    set crossings {}
    set last [expr {[llength $grid] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        set here [expr {[lindex $line $i] - $target}]
        if {$here == 0} {
            lappend crossings [list $i $i]
            continue
        }
        if {$i == $last} break
        set next [expr {[lindex $line [expr {$i + 1}]] - $target}]
        if {$here * $next < 0} {
            lappend crossings [list $i [expr {$i + 1}]]
        }
    }

    # A column that is not monotonic can cross more than once; a choice
    # between the crossings is left to the caller.
    if {[llength $crossings] > 1} {
        set places {}
        foreach crossing $crossings {
            lappend places [format "%g-%g" [lindex $grid [lindex $crossing 0]] [lindex $grid [lindex $crossing 1]]]
        }
        error "tables: $column = $target is reached more than once at vds $vds, vsb $vsb (VGS intervals [join $places {, }])"
    }

    # Bisect the interval
    lassign [lindex $crossings 0] i j
    set left [lindex $grid $i]
    set right [lindex $grid $j]
    if {$i == $j} {return $left}
    set rising [expr {[lindex $line $j] > [lindex $line $i]}]
    for {set step 0} {$step < 60 && $right - $left > 1e-12} {incr step} {
        set middle [expr {0.5 * ($left + $right)}]
        set value [at $table $column $middle $vds $vsb]
        if {($value < $target) == $rising} {
            set left $middle
        } else {
            set right $middle
        }
    }
    return [expr {0.5 * ($left + $right)}]
}
