# Own test reporting
# Sourced by the Tcl test scripts; each case prints PASS or FAIL, and
# finish prints the case count that tests/run checks.

set status 0
set count 0

# Report one case
proc verdict {ok name {detail ""}} {
    global status count
    incr count
    puts [string trimright "[expr {$ok ? "PASS" : "FAIL"}] $name $detail"]
    if {!$ok} {set status 1}
}

# True when the script raises an error
proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# Close with the count of cases printed
proc finish {} {
    global status count
    puts "CASES $count"
    exit $status
}

# Run a bench of bench/ on stand-in subcircuits in a folder of its own and
# return the figures it printed. What signoff voids a run on (an error
# line, an aborted analysis, ngspice's index warnings, after which it reads
# the last element) shows as the key error.
proc bench_on_stand_in {bench folder subckts {vdd 1.2}} {
    global root
    file mkdir $folder
    set handle [open [file join $root bench $bench]]
    set lines [split [string trimright [read $handle]] \n]
    close $handle
    set deck [join [concat [list "* $bench on a stand-in" ".param vdd=$vdd" $subckts] [lrange $lines 1 end]] \n]
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle
    catch {exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1"}
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    set figures [dict create]
    if {[regexp -line -nocase {^\s*(error|fatal)\M|simulation\(s\) aborted|^Warning: (upper|lower) limit} $log]} {
        dict set figures error 1
    }
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

