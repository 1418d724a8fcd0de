# Specification limits from the locked limits file

namespace eval limits {}

# A bound (min or max) of a [[spec]] row of a limits TOML file; a missing
# file, row or bound, or a bound that is no number, stops the caller
proc limits::bound {path row key} {
    if {![file isfile $path]} {error "limits: no limits file $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Split the file into its [[spec]] blocks and find the row
    set found ""
    foreach block [lrange [regexp -all -inline -indices -line {^\[\[spec\]\]\s*$} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        if {[regexp -indices -line {^\[} $rest next]} {
            set rest [string range $rest 0 [expr {[lindex $next 0] - 1}]]
        }
        if {[regexp -line "^name\\s*=\\s*\"$row\"\\s*$" $rest]} {
            if {$found ne ""} {error "limits: row $row stands twice in $path"}
            set found $rest
        }
    }
    if {$found eq ""} {error "limits: no row $row in $path"}

    # Read the bound
    if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*$" $found -> value]} {
        error "limits: row $row in $path has no $key"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "limits: $key of row $row in $path is not a number: $value"
    }
    return $value
}
