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
