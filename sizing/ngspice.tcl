# ngspice runs from Tcl
# Source this file; it defines the namespace spice.

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Model lines for a corner of the kit (tt, ss, ff)
proc spice::models {corner} {
    set process [dict get {tt mos_tt ss mos_ss ff mos_ff} $corner]
    set passive [dict get {tt typ ss wcs ff bcs} $corner]
    return [join [list \
        ".lib cornerMOSlv.lib $process" \
        ".lib cornerRES.lib res_$passive" \
        ".lib cornerCAP.lib cap_$passive"] \n]
}

# Run one deck in its own folder and return the figures it printed as a
# dict. Names in repeated may be printed more than once and come back as a
# list. Any error line, a non-zero exit or a missing figure stops the
# caller with an error; the log stays in the folder.
proc spice::run {folder deck figures {repeated {}}} {
    global env
    file delete -force $folder
    file mkdir $folder
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy $kit [file join $folder .spiceinit]
    set handle [open [file join $folder deck.sp] w]
    puts $handle $deck
    close $handle

    # Run with one thread, from the run folder
    set env(OMP_NUM_THREADS) 1
    set env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
    cd $here
    set log [read_file [file join $folder run.log]]
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $message \n] 0]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice error in $folder: $line"
        }
    }
    return [parse_figures $log $figures $folder $repeated]
}

# Pick "name = number" lines for the names asked for; each must appear
# once, or at least once when it is listed in repeated
proc spice::parse_figures {log figures where {repeated {}}} {
    set result [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figures && $name ni $repeated} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "figure $name in $where is not a number: $value"
        }
        if {$name in $repeated} {
            dict lappend result $name $value
            continue
        }
        if {[dict exists $result $name]} {
            error "figure $name is printed twice in $where"
        }
        dict set result $name $value
    }
    foreach name [concat $figures $repeated] {
        if {![dict exists $result $name]} {
            error "figure $name is missing in $where"
        }
    }
    return $result
}

proc spice::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A bench deck with its title line replaced by a header
proc spice::wrap_bench {bench header} {
    set lines [split [read_file $bench] \n]
    return [join [concat [list "* [file tail $bench], standalone"] [split $header \n] [lrange $lines 1 end]] \n]
}

# A .param of one section of a kit model file
proc spice::kit_param {text section name} {
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$section\$" $line]} {set inside 1; continue}
        if {[regexp -nocase "^\\.endl" $line]} {set inside 0; continue}
        if {$inside && [regexp "^\\.param\\s+$name\\s*=\\s*(\\S+)\$" $line -> value]} {
            if {![string is double -strict $value]} {error "kit value of $name is not a number: $value"}
            return $value
        }
    }
    error "no $name in section $section"
}
