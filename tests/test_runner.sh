#!/usr/bin/env bash
# Own test runner against made-up test scripts
set -u
cd "$(dirname "$0")/.."

work=build/tests/runner
source tests/common.sh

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

# Run the runner on one case folder; match its exit status and every pattern
expect() {
    local case_name=$1 want=$2 folder=$work/$1
    shift 2
    echo "runner: $case_name (want exit $want)"
    TESTS_DIR=$folder PENDING=$folder/pending tests/run > "$folder.log" 2>&1
    local status=$?
    grep -E '^(failed:|own tests:)' "$folder.log" | sed 's/^/   /'
    matches "$folder.log" "$status" "$want" "$@"
    verdict "$case_name" $?
}

rm -rf "$work"

# A clean script passes
script $work/clean demo 0 "PASS one" "PASS two" "CASES 2"
: > $work/clean/pending
expect clean 0 "^own tests: 2 passed, 0 failed, 0 listed misses$"

# An unlisted failing case fails
script $work/unlisted demo 1 "PASS one" "FAIL two" "CASES 2"
: > $work/unlisted/pending
expect unlisted 1 "^failed: demo:two$" "^own tests: 1 passed, 1 failed, 0 listed misses$"

# A listed failing case is a miss, and so its script may exit non-zero
script $work/listed demo 1 "PASS one" "FAIL two" "CASES 2"
echo "misses:demo:two  reason" > $work/listed/pending
expect listed 0 "^own tests: 1 passed, 0 failed, 1 listed misses$"

# A listed case that passes is a stale row
script $work/stale demo 0 "PASS one" "PASS two" "CASES 2"
echo "misses:demo:two  reason" > $work/stale/pending
expect stale 1 "stale miss: demo:two passes" "^failed: demo:two \(stale miss\)$" \
    "^own tests: 1 passed, 1 failed, 0 listed misses$"

# A listed case that the script never reports fails
script $work/unreported demo 0 "PASS one" "CASES 1"
echo "misses:demo:two  reason" > $work/unreported/pending
expect unreported 1 "^failed: demo:two \(listed, not reported\)$" \
    "^own tests: 1 passed, 1 failed, 0 listed misses$"

# A non-zero exit with only passing cases fails
script $work/bad_exit demo 3 "PASS one" "CASES 1"
: > $work/bad_exit/pending
expect bad_exit 1 "demo exited 3 without a failing case" "^failed: demo \(exit 3\)$" \
    "^own tests: 1 passed, 1 failed, 0 listed misses$"

# A listed miss of one script does not excuse the exit of another
script $work/other_exit first 1 "FAIL two" "CASES 1"
script $work/other_exit second 3 "PASS one" "CASES 1"
echo "misses:first:two  reason" > $work/other_exit/pending
expect other_exit 1 "^failed: second \(exit 3\)$" "^own tests: 1 passed, 1 failed, 1 listed misses$"

# A script that crashes after a listed miss fails on its missing CASES line
script $work/crash demo 1 "PASS one" "FAIL two"
echo "misses:demo:two  reason" > $work/crash/pending
expect crash 1 "demo did not end with a line CASES n \(exit 1\)" "^failed: demo \(no CASES line\)$" \
    "^own tests: 1 passed, 1 failed, 1 listed misses$"

# A CASES line that is not the last line counts as missing
script $work/cases_early demo 0 "PASS one" "CASES 1" "PASS two"
: > $work/cases_early/pending
expect cases_early 1 "^failed: demo \(no CASES line\)$" "^own tests: 2 passed, 1 failed, 0 listed misses$"

# A CASES count that disagrees with the cases printed fails
script $work/cases_wrong demo 0 "PASS one" "PASS two" "CASES 3"
: > $work/cases_wrong/pending
expect cases_wrong 1 "demo ended with CASES 3 but printed 2 cases" "^failed: demo \(CASES 3, 2 printed\)$" \
    "^own tests: 2 passed, 1 failed, 0 listed misses$"

# A script that reports nothing fails
script $work/silent demo 0 "CASES 0"
: > $work/silent/pending
expect silent 1 "demo reported no case \(exit 0\)" "^failed: demo \(no case reported\)$" \
    "^own tests: 0 passed, 1 failed, 0 listed misses$"

# A script that is not executable fails, named, beside one that runs
script $work/not_executable demo 0 "PASS one" "CASES 1"
script $work/not_executable other 0 "PASS one" "CASES 1"
chmod -x $work/not_executable/test_demo.sh
: > $work/not_executable/pending
expect not_executable 1 "test_demo.sh is not an executable file" "^failed: demo \(not executable\)$" \
    "^own tests: 1 passed, 1 failed, 0 listed misses$"

# An empty tests folder fails
mkdir -p $work/empty
: > $work/empty/pending
expect empty 1 "^failed: no test script ran$" "^own tests: 0 passed, 1 failed, 0 listed misses$"

# A missing pending list fails
script $work/no_pending demo 0 "PASS one" "CASES 1"
expect no_pending 1 "no pending list at $work/no_pending/pending" \
    "^own tests: 0 passed, 1 failed, 0 listed misses$"

finish
