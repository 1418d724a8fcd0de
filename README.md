# Pigtail RF primitives

Pigtail is a Tcl library of Magic layout generators for the IHP SG13G2 process. It draws the matched structures that receiver tiles keep needing: common-centroid pairs, cross-coupled quads, ratioed mirrors, rppd strings, cap_cmim arrays, and substrate and n-well guard rings. Every generator takes a parameter dictionary and draws exactly one cell, and drawing it again gives the same cell.

The library is proved on a phase-cancellation attenuator tile built from the low-voltage devices at 1.2 V: two matched active baluns, a 5-bit rppd trim DAC, a residual detector with a track-and-hold, and a sign-sign calibration search. The tile follows the attenuator of "A 0.4–3.3 GHz low-noise variable gain amplifier with 35 dB tuning range, 4.9 dB NF, and 40 dBm IIP2" (Sections 2.1 and 2.3).

## Set-up

You need Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), ngspice, tclsh, and the sign-off command `signoff`, with the IHP SG13G2 kit under `$PDK_ROOT`. The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another.

| Command | What it does |
|---|---|
| `make` | builds every layout, netlist and view from source into `build/`, then runs `signoff` on what it built |
| `make test` | runs the whole test suite: the own tests in `tests/`, then `signoff run` on every configuration |

A design counts as signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is still unmet. CI prints it on every run.

Other targets are `make rerun` (draws every primitive test cell twice and compares the GDS files with an XOR), `make signoff` and `make clean`.

## Generators

The library lives in `layout/lib/` as the Tcl package `pigtail`, which Magic loads after the kit's magicrc. Unit transistors come from the kit's own device generator. The library places, routes, ties off and surrounds them.

| Procedure | Draws |
|---|---|
| `pigtail::cc_pair` | devices A and B in ABBA order, one tied-off dummy at each row end, shared or separate sources, inside a substrate ring |
| `pigtail::quad` | two devices, each split into halves on the diagonals (A B over B A), with dummies and a substrate ring |
| `pigtail::mirror` | a reference and an output of 1 to 8 times its units, interleaved about one centroid, dummies at both row ends; NMOS in a substrate ring, PMOS in an n-well ring |
| `pigtail::rppd_string` | unit rppd bars in a row with a dummy bar at each end, as a plain string with taps or as the legs of an R-2R ladder, inside a substrate ring |
| `pigtail::ring` | a closed ptap ring (substrate) or ntap ring in n-well on Metal1 around a given box, contacted on every side, labelled `vss` or `vdd` |
| `pigtail::guard_ring` | the ring of a cell drawn by the generators above, where the generator left room for it, tied to the cell's tracks of the same net |

Each row of units has its own source track group below it and its own gate and drain group above it, on Metal3. Gate and drain tracks are ordered as gate A, drain A, drain B, gate B, so each drain sees its own gate on one side and the other drain on the other. Every vertical wire spans its whole group, so all units of a device see the same wire lengths and crossings. Tracks of one net in different groups are joined by Metal4 straps at both ends. Ports are labelled on their track at the cell's centre line.

A cell is built by a script in `layout/cells/` that reads its sizes from `sizing/sizes.tcl`. Schematics in `schematic/` are written apart from the layout and read the same size table.

## Test cells and their figures

| Cell | Contents | Offset (limit 200 uV) | Drain capacitance mismatch (limit 2 %) |
|---|---|---|---|
| `quad_core` | M4 and M6 of one balun, 96 um each, shared source `s` | 2.6 uV | 0.58 % |
| `pair_load` | the two active-inductor loads, 40 um each, sources at the outputs | 85 uV | 0.53 % |

| Cell | Contents | Figure | Worst | Limit |
|---|---|---|---|---|
| `mirror_tail` | tail mirror of a bias cell, M9 to M8 at 1:8, L 1 um | ratio error, output at the reference's voltage | 0.53 % | 1 % |
| `mirror_bias_p` | PMOS mirror of a bias cell, 1:2, in an n-well ring | ratio error, output at the reference's voltage | 0.02 % | 1 % |
| `rppd_string` | the five R-2R legs of the trim DAC, one bar a 2R leg | INL against the line through codes 0 and 31 | 0.0006 LSB | 0.25 LSB |

The figures are the worst of tt, ss and ff from `signoff run signoff/primitives.toml` on 2026-12-22, on netlists extracted with R and C. The pair's offset comes from the source track, where the outer A units sit farther from the `vdd` port than the inner B units.

The mirror bench holds each output at its reference's voltage. In the balun the tail mirror's output sits at the tail node, near 0.24 V, and there its ratio is off by 10.9 % at tt (the own test `tail_ratio_at_tail_node`, a listed miss in `signoff/pending`). The cap_cmim array and its ratio figure are not built yet.

## Folders

| Folder | Contents |
|---|---|
| `layout/lib/` | the generator library |
| `layout/cells/` | one build script for each cell |
| `schematic/` | schematic scripts, one subcircuit each |
| `sizing/` | the size table, the first gm/ID sweep, the ngspice helpers and the crossing probe of a V-to-I device |
| `bench/` | ngspice decks that signoff runs |
| `check/` | own checks: GDS XOR and extracted-netlist reading |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | own tests; `tests/cases/` holds their inputs |
