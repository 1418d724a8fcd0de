#!/usr/bin/env bash
# Own test runner against made-up test scripts
set -u
cd "$(dirname "$0")/.."

work=build/tests/runner
failed=0

# Write one made-up test script: its lines, then its exit status
script() {
    local folder=$1 name=$2 status=$3
    shift 3
    mkdir -p "$folder"
    {
        echo '#!/usr/bin/env bash'
        for line in "$@"; do echo "echo '$line'"; done
        echo "exit $status"
    } > "$folder/test_$name.sh"
    chmod +x "$folder/test_$name.sh"
}

# Run the runner on one case folder and compare its exit status
expect() {
    local case_name=$1 want=$2 folder=$work/$1
    echo "runner: $case_name (want exit $want)"
    TESTS_DIR=$folder PENDING=$folder/pending tests/run > "$folder.log" 2>&1
    local status=$?
    sed 's/^/   /' "$folder.log" | grep -E 'failed:|stale|not reported|own tests:'
    if [ "$status" -eq "$want" ]; then
        echo "PASS $case_name"
    else
        echo "FAIL $case_name (exit $status)"
        failed=1
    fi
}

rm -rf "$work"

# A clean script passes
script $work/clean demo 0 "PASS one" "PASS two"
: > $work/clean/pending
expect clean 0

# An unlisted failing case fails
script $work/unlisted demo 1 "PASS one" "FAIL two"
: > $work/unlisted/pending
expect unlisted 1

# A listed failing case is a miss
script $work/listed demo 1 "PASS one" "FAIL two"
echo "misses:demo:two  reason" > $work/listed/pending
expect listed 0

# A listed case that passes is a stale row
script $work/stale demo 0 "PASS one" "PASS two"
echo "misses:demo:two  reason" > $work/stale/pending
expect stale 1

# A listed case that the script never reports fails, also on a crash
script $work/unreported demo 1 "PASS one"
echo "misses:demo:two  reason" > $work/unreported/pending
expect unreported 1

# A non-zero exit with no failing case fails
script $work/bad_exit demo 3 "PASS one"
: > $work/bad_exit/pending
expect bad_exit 1

# A script that reports nothing fails
script $work/silent demo 0
: > $work/silent/pending
expect silent 1

# A missing pending list fails
script $work/no_pending demo 0 "PASS one"
expect no_pending 1

exit $failed
