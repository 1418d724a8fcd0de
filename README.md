# Pigtail RF primitives

Pigtail is a Tcl library of Magic layout generators for the IHP SG13G2 process. It draws the matched structures that receiver tiles keep needing: common-centroid pairs, cross-coupled quads, ratioed mirrors, rppd strings, and substrate and n-well guard rings. A cap_cmim array generator is planned and not built yet. Every generator takes a parameter dictionary and draws exactly one cell, and drawing it again gives the same cell.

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
| `pigtail::mirror` | a reference of `ref_units` units and an output of `out_units`, 1 to 8 times as many, interleaved in one symmetric row about one centroid, dummies at both row ends; NMOS in a substrate ring, PMOS in an n-well ring. `pigtail::table_mirror` takes both devices and their unit counts from the size table |
| `pigtail::rppd_string` | unit rppd bars in a row with a dummy bar at each end, as a plain string with taps or as the legs of an R-2R ladder, inside a substrate ring |
| `pigtail::ring` | a closed ptap ring (substrate) or ntap ring in n-well on Metal1 around a given box, contacted on every side, labelled `vss` or `vdd` |
| `pigtail::guard_ring` | the ring of a cell drawn by the generators above, where the generator left room for it, tied to the cell's tracks of the same net |

A generator refuses, with an error that names it, the parameter and the value, any size that it cannot draw exactly: a unit count that is not a whole number of 1 or more, an odd count in a quad or a pair, a pair row count that is odd or does not divide the pair's units, a mirror output that is not 1 to 8 whole times its reference or two odd counts, an odd finger count, and a transistor or rppd w or l below the kit's minimum or off the 0.005 um grid. Transistor units also need w of 0.3 um or more, since below it the kit's device generator dogbones the diffusion and moves the contacts off the columns that the routing uses. `tests/test_refusals.sh` tries each limit with its drawable neighbour.

Each row of units has its own source track group below it and its own gate and drain group above it, on Metal3. Gate and drain tracks are ordered as gate A, drain A, drain B, gate B, so each drain sees its own gate on one side and the other drain on the other. Every vertical wire spans its whole group, so all units of a device see the same wire lengths and crossings. Tracks of one net in different groups are joined by Metal4 straps at both ends. Each source column rises to its track through a via1 cut every 0.42 um along the finger and a column of via2 cuts across the track, and a mirror's source track is 2 um wide, since it carries the cell's whole supply current.

Ports are labelled on their track at the cell's centre line, with two exceptions. A supply net that has a source track is labelled on that track, not on the guard ring, so that no supply current flows through the ring and the ring's few cuts. In a pair whose devices have their own drains, each drain port is moved along its track until the A and B units see the same mean resistance to it, counting both the track and the risers (the outer A units are farther along the track, the B drain track is one pitch higher).

A cell is built by a script in `layout/cells/` that reads its sizes from `sizing/sizes.tcl`. Schematics in `schematic/` are written apart from the layout and read the same size table.

## Test cells and their figures

| Cell | Contents | Offset (limit 200 uV) | Drain capacitance mismatch (limit 2 %) |
|---|---|---|---|
| `quad_core` | M4 and M6 of one balun, 96 um each, shared source `s` | 2.6 uV | 0.47 % |
| `pair_load` | the two active-inductor loads, 40 um each, sources at the outputs | 3.0 uV | 0.22 % |

| Cell | Contents | Figure | Worst | Limit |
|---|---|---|---|---|
| `mirror_tail` | tail mirror of a bias cell, M9 to M8 at 1:8, L 1 um | ratio error, output on the quad's tail node | 15.6 % (ss), not met | 1 % |
| `mirror_bias_p` | PMOS mirror of a bias cell, 1:2, in an n-well ring | ratio error, output into M9's diode | 1.09 % (ss), not met | 1 % |
| both mirrors | | largest source-terminal drop from the supply pin | 1.09 mV | 2 mV (own row) |
| `rppd_string` | the five R-2R legs of the trim DAC, one bar a 2R leg | INL against the line through codes 0 and 31 | 0.0006 LSB | 0.25 LSB |

The figures are the worst of tt, ss and ff from `signoff run signoff/primitives.toml` on 2026-12-22, on netlists extracted with R and C. The pair's offset of 3 uV is what is left after its drain ports were balanced; with both ports on the centre line it was 70 uV, from the A units' longer path along their output track.

The mirror bench measures each mirror where the tile uses it. The bias mirror feeds M9's diode, and the tail mirror's output is the tail node of `quad_core`, whose gates sit at the input common mode and drains at the output common mode, with a stand-in for the auxiliary pair taking its share of the current. The tail node then sits at 0.216 to 0.243 V, and the tail mirror delivers 8.2 % (ff) to 15.6 % (ss) less than its drawn ratio. The row `mirror_ratio_error` stays in `signoff/pending` with these figures until the sizing study resizes M8, M9 and the bias mirror. The same bench prints the source-terminal drop through `check/source_drop.tcl`, and the fault `ring_port_label` in `signoff/primitives.toml` moves the supply port back onto the ring, which the drop row must catch. The cap_cmim array and its ratio figure are not built yet.

## Folders

| Folder | Contents |
|---|---|
| `layout/lib/` | the generator library |
| `layout/cells/` | one build script for each cell |
| `schematic/` | schematic scripts, one subcircuit each |
| `sizing/` | the size table, the first gm/ID sweep, the ngspice helpers and the crossing probe of a V-to-I device |
| `bench/` | ngspice decks that signoff runs |
| `check/` | own checks: GDS XOR, extracted-netlist reading, and the source-terminal drop of a bench run |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table |
| `tests/` | own tests, each ending with a `CASES` line that `tests/run` checks; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
