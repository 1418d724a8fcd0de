#!/usr/bin/env bash
# Generator refusal tests
set -u
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
magicrc=$PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc
script=$PWD/tests/cases/refusals/refusals.tcl
work=build/tests/refusals
log=$work/magic.log

# Fail at once without the kit's magicrc
if [ ! -r "$magicrc" ]; then
    echo "FAIL magic_run no magicrc at $magicrc"
    echo "CASES 1"
    exit 1
fi

# Start from a fresh work folder
rm -rf "$work"
mkdir -p "$work"

# Run every case in one Magic session, showing each verdict as it comes
echo "refusals: running $script in Magic, log in $log"
(cd "$work" && timeout 600 magic -dnull -noconsole -rcfile "$magicrc" "$script" < /dev/null 2>&1) \
    | tee "$log" | grep --line-buffered -E '^(PASS|FAIL|refusals:) '
status=${PIPESTATUS[0]}

# Fail a crash or a run cut short
cases=$(grep -cE '^(PASS|FAIL) ' "$log")
failed=$(grep -cE '^FAIL ' "$log")
if [ "$status" -ne 0 ]; then
    echo "FAIL magic_run Magic exited $status after $cases cases"
    failed=$((failed + 1))
elif ! grep -qx "refusals: finished $cases cases" "$log"; then
    echo "FAIL magic_run Magic stopped after $cases cases without finishing"
    failed=$((failed + 1))
else
    echo "PASS magic_run Magic finished all $cases cases"
fi
echo "CASES $((cases + 1))"
[ "$failed" -eq 0 ]
