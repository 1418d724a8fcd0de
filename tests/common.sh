# Own test reporting for the bash test scripts
# Sourced; each case prints PASS or FAIL, and finish prints the case count
# that tests/run checks.

count=0
failed=0

# Report one case: NAME STATUS (0 passes)
verdict() {
    count=$((count + 1))
    if [ "$2" -eq 0 ]; then
        echo "PASS $1"
    else
        echo "FAIL $1"
        failed=1
    fi
}

# Match a run's exit status and output: LOG STATUS WANT PATTERN...
matches() {
    local log=$1 status=$2 want=$3 ok=0
    shift 3
    if [ "$status" -ne "$want" ]; then
        echo "   got exit $status"
        ok=1
    fi
    for pattern in "$@"; do
        if ! grep -Eq -- "$pattern" "$log"; then
            echo "   output lacks /$pattern/"
            ok=1
        fi
    done
    return $ok
}

# Close with the count of cases printed
finish() {
    echo "CASES $count"
    exit "$failed"
}
