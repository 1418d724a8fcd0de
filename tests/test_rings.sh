#!/usr/bin/env bash
# Ring and dummy check tests
set -u
cd "$(dirname "$0")/.."

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
python=${PYTHON_EXE:-python3}
magicrc=$PDK_ROOT/$PDK/libs.tech/magic/ihp-sg13g2.magicrc
check=check/rings.py
inputs=tests/cases/rings
work=build/tests/rings
source tests/common.sh

# Start from a fresh work folder
rm -rf "$work"
mkdir -p "$work"
echo "rings: building cases in $work with $python"

# Copy the generators, apply a patch (or none) and draw cells in the copy
build_case() {
    local name=$1 patch=$2
    shift 2
    local copy=$work/$name cell
    mkdir -p "$copy"
    cp -r layout sizing "$copy/"
    if [ -n "$patch" ]; then
        echo "rings: $name: applying $patch"
        if ! patch -d "$copy" -p1 --batch --forward --quiet < "$patch"; then
            echo "   $patch does not apply"
            return 1
        fi
    fi
    for cell in "$@"; do
        echo "rings: $name: drawing $cell"
        if ! (cd "$copy" && PIGTAIL_CELL=$cell PIGTAIL_OUT=out \
                timeout 120 magic -dnull -noconsole -rcfile "$magicrc" layout/build.tcl \
                > "$cell.build.log" 2>&1 < /dev/null); then
            echo "   Magic failed on $cell:"
            tail -20 "$copy/$cell.build.log" | sed 's/^/   /'
            return 1
        fi
        if [ ! -s "$copy/out/$cell.gds" ]; then
            echo "   no GDS written for $cell"
            return 1
        fi
        "$python" layout/post_gds.py "$copy/out/$cell.gds" | sed 's/^/   /'
        [ "${PIPESTATUS[0]}" -eq 0 ] || return 1
    done
}

# Escape text for a pattern
literal() {
    printf '%s' "$1" | sed 's/[][\.*^$()+?{}|]/\\&/g'
}

# Run the check once and match its exit status and output; a crash fails
expect() {
    local want=$1 gds=$2 rules=$3 log status result
    shift 3
    log=$(mktemp)
    echo "rings: $check $gds $rules (want exit $want)"
    "$python" "$check" "$gds" "$rules" > "$log" 2>&1
    status=$?
    sed 's/^/   /' "$log"
    matches "$log" "$status" "$want" "$@"
    result=$?
    if grep -q '^Traceback' "$log"; then
        echo "   the check crashed"
        result=1
    fi
    rm -f "$log"
    return $result
}

# Draw one broken cell and expect its one problem: name, patch, cell, problem
broken() {
    local name=$1 patch=$2 cell=$3 problem=$4 total=${5:-2} part=${6:-$3}
    if ! build_case "$name" "$patch" "$cell"; then
        verdict "$name" 1
        return
    fi
    expect 1 "$work/$name/out/$cell.gds" "check/rules/$part.toml" \
        "^rings: $part: $(literal "$problem")$" "^rings: $part failed: $total problem\(s\)$"
    verdict "$name" $?
}

# Check every cell drawn from clean sources
good_cells=$(for script in layout/cells/*.tcl; do basename "$script" .tcl; done)
build_case good "" $good_cells
built=$?
for cell in $good_cells; do
    if [ "$built" -ne 0 ]; then
        verdict "good_$cell" 1
        continue
    fi

    # A cell built of parts has one rule file for each part
    rules=$(ls check/rules/$cell.toml check/rules/${cell}_*.toml 2>/dev/null)
    if [ -z "$rules" ]; then
        echo "   no rule file for $cell"
        verdict "good_$cell" 1
        continue
    fi
    result=0
    for rule in $rules; do
        part=$(sed -n 's/^cell = "\(.*\)"$/\1/p' "$rule")
        expect 0 "$work/good/out/$cell.gds" "$rule" "^rings: $part ok: " || result=1
    done
    verdict "good_$cell" $result
done
good_gds=$work/good/out/pair_load.gds

# Break rings: a cut of one grid step on either side, no contacts, no ring
broken ring_cut_top "$inputs/ring_cut_top.patch" quad_core \
    "nmos group: substrate ring is not closed: gap on the top side"
broken ring_cut_left "$inputs/ring_cut_left.patch" mirror_bias_p \
    "pmos group: n-well ring is not closed: gap on the left side"
broken ring_uncontacted_left "$inputs/ring_uncontacted_left.patch" pair_load \
    "nmos group: substrate ring has no contact on the left side" 1
broken ring_missing "$inputs/ring_missing.patch" quad_core \
    "nmos group: no substrate ring around the group"

# Break dummies: missing at either end, longer, shorter, narrower, wider,
# upside down, gate or resistor end loose
broken dummy_missing_left "$inputs/dummy_missing_left.patch" pair_load \
    "nmos row 1: no dummy at the left end" 1
broken dummy_missing_right "$inputs/dummy_missing_right.patch" quad_core \
    "nmos row 1: no dummy at the right end" 1
broken dummy_long "$inputs/dummy_long.patch" quad_core \
    "nmos row 2: dummy at the right end has L 0.23 um, its neighbour 0.13 um" 4
broken dummy_short "$inputs/dummy_short.patch" mirror_tail \
    "nmos row 1: dummy at the left end has L 0.9 um, its neighbour 1 um" 4 mirror_tail_array
broken dummy_narrow "$inputs/dummy_narrow.patch" pair_load \
    "nmos row 1: dummy at the left end has W 4.5 um, its neighbour 5 um" 4
broken dummy_wide "$inputs/dummy_wide.patch" quad_core \
    "nmos row 2: dummy at the left end has W 4.5 um, its neighbour 4 um" 8
broken dummy_flipped "$inputs/dummy_flipped.patch" mirror_bias_p \
    "pmos row 1: dummy at the left end is vertical, gate contacts at the bottom, its neighbour vertical, gate contacts at the top"
broken dummy_gate_loose "$inputs/dummy_gate_loose.patch" pair_load \
    "nmos row 1: dummy at the left end has its gate not tied to the substrate ring"
broken rppd_dummy_loose "$inputs/rppd_dummy_loose.patch" rppd_string \
    "rppd row 1: dummy bar at the left end has its bottom end not tied to the substrate ring"
# Read the ladder bar's length from the size table, which the test cell uses
bar_l=$(echo 'source sizing/sizes.tcl; set l [dict get $sizes rladder l]; puts "[format %g [expr {$l + 1}]] [format %g $l]"' | tclsh)
read -r long_l bar_l <<< "$bar_l"
broken rppd_dummy_long "$inputs/rppd_dummy_long.patch" rppd_string \
    "rppd row 1: dummy bar at the right end has L $long_l um, its neighbour $bar_l um"

# Plant the fault that sign-off runs, and find the fragment it looks for
says=$(awk '/^\[\[fault\]\]/ {ours = 0} /^name = "ring_removed"$/ {ours = 1}
    ours && /^says = / {sub(/^says = "/, ""); sub(/"$/, ""); print}' signoff/primitives.toml)
echo "rings: the fault ring_removed must print '$says'"
if [ -z "$says" ]; then
    echo "   signoff/primitives.toml gives no says for ring_removed"
    verdict fault_ring_removed 1
elif build_case fault_ring_removed tests/faults/ring_removed.patch pair_load; then
    expect 1 "$work/fault_ring_removed/out/pair_load.gds" check/rules/pair_load.toml "$(literal "$says")"
    verdict fault_ring_removed $?
else
    verdict fault_ring_removed 1
fi

# Check a drawn GDS against a rule file: name, GDS, rules, exit, problem
drawn() {
    local name=$1 gds=$2 rules=$3 want=$4 problem=$5 cell
    cell=$(sed -n 's/^cell = "\(.*\)"$/\1/p' "$rules")
    expect "$want" "$gds" "$rules" "^rings: $cell$(literal "$problem")$"
    verdict "$name" $?
}

# Ask clean cells for what they do not have
drawn two_dummies "$good_gds" "$inputs/two_dummies.toml" 1 \
    ": nmos row 1: only 1 of 2 dummies at the right end"
# Count pair_load's gates from the size table; its two dummies hold two
# fingers each
pair_gates=$(tclsh <<'EOF_GATES'
source sizing/sizes.tcl
set count 4
foreach device {m10 m11} {incr count [expr {[dict get $sizes $device nf] * [dict get $sizes $device units]}]}
puts $count
EOF_GATES
)
drawn wrong_device "$good_gds" "$inputs/wrong_device.toml" 1 \
    ": holds $pair_gates gates that no group names"
drawn too_few_units "$work/good/out/quad_core.gds" "$inputs/too_few_units.toml" 1 \
    ": nmos row 2: 4 unit(s), too few for 2 dummies at each end and a device between"

# Draw the small odd rows: turned a quarter, fingers or heads amiss, rings
# open wider than a bridge closes
echo "rings: drawing odd rows with $inputs/odd_rows.py"
"$python" "$inputs/odd_rows.py" "$work" | sed 's/^/   /'
odd() {
    drawn "odd_$1" "$work/odd_row_$1.gds" "$inputs/odd_$2.toml" "$3" "$4"
}
odd mos_turned mos 0 " ok: nmos: substrate ring, dummies 1 deep"
odd mos_turned_missing mos 1 ": nmos row 1: no dummy at the top end"
odd mos_mixed_fingers mos 1 ": nmos unit at (0.73, 0.5) um has fingers of unequal size"
odd rppd_turned rppd 0 " ok: rppd: substrate ring, dummies 1 deep"
odd rppd_one_head rppd 1 ": rppd bar at (2.5, 2) um has 1 poly head(s), not two"
odd ring_open_top mos 1 ": nmos group: substrate ring is not closed: gap on the top side"
odd ring_wide_gap mos 1 ": nmos group: substrate ring is not closed: gap on the top side"
odd ring_overlap mos 1 ": nmos group: substrate ring is not closed, though every side looks whole from the devices"

# Draw the small cap_cmim grids
echo "rings: drawing cap_cmim grids with $inputs/cmim_grid.py"
"$python" "$inputs/cmim_grid.py" "$work" | sed 's/^/   /'
grid() {
    drawn "cmim_$1" "$work/cmim_grid_$1.gds" "$inputs/cmim_grid.toml" "$2" "$3"
}
grid good 0 " ok: cmim: substrate ring, dummies 1 deep"

# Break the grids: a device on the border, loose plates, sizes either way,
# units missing, outside the ring or crowded into one place
grid not_dummy 1 ": cmim group: no dummy at row 1, column 3: the unit there shares a plate net with inner units"
grid loose_top 1 ": cmim group: dummy at row 4, column 2 has its top plate not tied to the substrate ring"
grid loose_bottom 1 ": cmim group: dummy at row 3, column 5 has its bottom plate not tied to the substrate ring"
grid dummy_wide 1 ": cmim group: dummy at row 1, column 1 is 2.4 x 2 um, its neighbours 2 x 2 um"
grid dummy_short 1 ": cmim group: dummy at row 4, column 5 is 2 x 1.6 um, its neighbours 2 x 2 um"
grid inner_unequal 1 ": cmim group: inner units differ in size (2 x 2, 2 x 2.4 um), so the dummies have no one size to match"
grid no_unit 1 ": cmim group: no dummy at row 2, column 1: no unit there"
grid unit_outside 1 ": cmim group: substrate ring leaves 1 of 21 cap_cmim units outside"
grid crowded 1 ": cmim group: row 2, column 1 holds 2 units"
drawn cmim_two_deep "$work/cmim_grid_good.gds" "$inputs/cmim_two_deep.toml" 1 \
    ": cmim group: 4 rows by 5 columns leave no unit inside a border 2 unit(s) deep"

# Write the unusable GDS files
printf 'not a layout\000\001\002\377\376 garbage %.0s' 1 2 3 4 5 6 > "$work/garbled.gds"
: > "$work/empty.gds"
head -c 200 "$good_gds" > "$work/truncated.gds"
"$python" -c "import sys, klayout.db as db; db.Layout().write(sys.argv[1])" "$work/cellless.gds"

# Refuse GDS files that cannot be read
unreadable() {
    local name=$1 problem=$2
    expect 2 "$work/$name.gds" check/rules/pair_load.toml "^rings: $work/$name.gds: $problem"
    verdict "${name}_gds" $?
}
unreadable empty "GDS file is empty$"
unreadable missing "GDS file does not exist$"
unreadable garbled "cannot read as GDS: "
unreadable truncated "cannot read as GDS: "
unreadable cellless "GDS file holds no cell$"

# Refuse rule files that cannot be read or name what is not there
refused() {
    local name=$1 problem=$2
    expect 2 "$good_gds" "$inputs/$name.toml" "^rings: $inputs/$name.toml:? $problem"
    verdict "rules_$name" $?
}
refused garbled "rule file is not valid TOML: "
refused missing "rule file does not exist$"
refused no_cell "cell must name the cell to check$"
refused no_group "needs at least one \\[\\[group\\]\\]$"
refused group_not_table "group 1: must be a table, got 'nmos'$"
refused unknown_key "group 1: unknown key dummy_count$"
refused duplicate_group "group 2: device nmos has a group already$"
refused bad_device "group 1: device must be one of nmos, pmos, rppd, cmim, got 'npn'$"
refused bad_ring "group 1: ring must be one of sub, nwell, got 'deep_nwell'$"
refused negative_dummies "group 1: dummies must be a whole number, 0 or more, got -1$"
refused wrong_cell "names cell pair_loads, but $good_gds holds pair_load$"

# Refuse a call without both files
echo "rings: $check $good_gds (want exit 2)"
"$python" "$check" "$good_gds" > "$work/usage.log" 2>&1
matches "$work/usage.log" $? 2 "^usage: rings.py CELL.gds RULES.toml$"
verdict one_argument $?

# Check that every patch begins by saying it is a deliberate test bug
echo "rings: reading the first line of every patch"
status=0
for patch in "$inputs"/*.patch tests/faults/ring_removed.patch; do
    if ! head -1 "$patch" | grep -qi "deliberate test bug"; then
        echo "   $patch does not begin by saying it is a deliberate test bug"
        status=1
    fi
done
verdict patch_headers $status

finish
