#!/usr/bin/env bash
# Rerun check tests
set -u
cd "$(dirname "$0")/.."

python=${PYTHON_EXE:-python3}
check=check/gds_xor.py
cases=build/tests/rerun
source tests/common.sh

# Start from a fresh case folder
rm -rf "$cases"
mkdir -p "$cases"

# Write the GDS cases
echo "rerun: writing cases into $cases with $python"
if ! "$python" tests/cases/rerun/make_cases.py "$cases"; then
    echo "rerun: make_cases.py failed, so the cases that need its files fail"
fi

# Write the garbage, empty and truncated files
printf 'not a layout\000\001\002\377\376 garbage %.0s' 1 2 3 4 5 6 > "$cases/garbled.gds"
: > "$cases/empty.gds"
if [ -s "$cases/base.gds" ]; then
    head -c 200 "$cases/base.gds" > "$cases/truncated.gds"
fi

# Run the check once and match its exit status and output
expect() {
    local want=$1 pattern=$2
    shift 2
    local log
    log=$(mktemp)
    echo "rerun: $check $* (want exit $want)"
    "$python" "$check" "$@" > "$log" 2>&1
    local status=$?
    sed 's/^/   /' "$log"
    matches "$log" "$status" "$want" "$pattern"
    status=$?
    rm -f "$log"
    return $status
}

# Compare equal drawings
expect 0 "^xor: pair_case identical \(7 layers\)$" "$cases/base.gds" "$cases/same.gds"
verdict identical_pair $?
expect 0 "^xor: pair_case identical" "$cases/base.gds" "$cases/split_shape.gds"
verdict split_shape $?

# Compare drawings that differ
expect 1 "layer 30/0: 1 XOR polygon\(s\) within \(7\.000, 0\.000; 7\.200, 0\.200\)" \
    "$cases/base.gds" "$cases/extra_shape.gds"
verdict extra_shape $?
expect 1 "label\(s\) only in $cases/extra_label.gds.*'VSS' on 30/25" \
    "$cases/base.gds" "$cases/extra_label.gds"
verdict extra_label $?
expect 1 "top cells differ" "$cases/base.gds" "$cases/renamed_top.gds"
verdict renamed_top $?

# Catch a layer present in one file only, in either order
expect 1 "layer 50/0 has shapes only in $cases/layer_only_in_one.gds" \
    "$cases/base.gds" "$cases/layer_only_in_one.gds"
first=$?
expect 1 "layer 50/0 has shapes only in $cases/layer_only_in_one.gds" \
    "$cases/layer_only_in_one.gds" "$cases/base.gds"
second=$?
verdict layer_only_in_one $((first + second))

# Refuse files that cannot be compared
expect 2 "$cases/missing.gds: file does not exist" "$cases/base.gds" "$cases/missing.gds"
verdict missing_file $?
expect 2 "$cases/garbled.gds: cannot read" "$cases/garbled.gds" "$cases/base.gds"
verdict garbled_file $?
expect 2 "$cases/empty.gds: file is empty" "$cases/base.gds" "$cases/empty.gds"
verdict empty_file $?
expect 2 "$cases/truncated.gds: cannot read" "$cases/base.gds" "$cases/truncated.gds"
verdict truncated_file $?
expect 2 "$cases/no_top_cell.gds: no top cell" "$cases/base.gds" "$cases/no_top_cell.gds"
verdict no_top_cell $?
expect 2 "$cases/two_top_cells.gds: 2 top cells" "$cases/base.gds" "$cases/two_top_cells.gds"
verdict two_top_cells $?

finish
